* trim_dc: one production-trim reading at code {code}: two known DC inputs (+1 mV, then
* -1 mV, 0.6 ms each, chopping), and the demodulated outputs, time-weighted means over the
* last four whole chopper periods of each segment. Run by anicor.trim_bench at codes 0 and
* 63; plain deck, also usable alone.
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm PWL(0 0.5m 0.6m 0.5m 0.601m -0.5m)
Vsn bcm bn PWL(0 0.5m 0.6m 0.5m 0.601m -0.5m)
Vcd ncd 0 {code}
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(outp) v(outn) v(ncd)
* max step 1 us: each reading is a mean over 0.4 ms, and the trim takes the difference of
* two readings of one run, so a step-dependent offset cancels; the 20 kHz clock's edges
* are resolved by the source's breakpoints
tran 1u 1.2m 0 1u
let vd = v(outp) - v(outn)
meas tran y1 avg vd from=0.2m to=0.6m
meas tran y2 avg vd from=0.8m to=1.2m
let cd = v(ncd)[0]
echo "trim_code = $&cd"
echo "trim_v1 = 1e-3"
echo "trim_y1 = $&y1"
echo "trim_v2 = -1e-3"
echo "trim_y2 = $&y2"
.endc
