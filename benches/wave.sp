* wave: the datasheet's waveform. The supply ramps from 0 to vdd in 1 us with the clock
* running and 1 mV at 100 Hz on the bridge from the start; the run follows the start-up
* and then 1.2 signal periods of the demodulated output, chopper spikes included.
* Writes wave.txt (time, OUTP - OUTN, MID) in the working folder; prints the chopped gain
* fitted over the last whole signal period (2 to 12 ms) as a check that the run is the
* amplifier's ordinary one. Outside CI (make datasheet); a plain deck, also usable alone.
.include benches/drive.inc
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vb vb 0 DC {vdd} PWL(0 0 1u {vdd})
Vbcm bcm 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
Vsp bp bcm SIN(0 0.5m 100)
Vsn bcm bn SIN(0 0.5m 100)
.control
set num_threads=1
save v(outp) v(outn) v(xdut.mid)
* from all nodes at zero (uic), as a die powers up; max step 0.5 us: a picture, whose
* fitted gain is read at the gain bench's accuracy (2 us there)
tran 0.2u 12m 0 0.5u uic
let vd = v(outp) - v(outn)
let mid = v(xdut.mid)
let ps = vd * sin(2*pi*100*time)
meas tran ips integ ps from=2m to=12m
let gain_vv = ips / 5m / 1m
echo "gain_vv = $&gain_vv"
wrdata wave.txt vd mid
.endc
