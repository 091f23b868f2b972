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
* max step 0.2 us: a die's offset times 100 sits at the core output, and at each chopper
* edge the output chopper swaps the 5 pF loads between OP and ON, a transient of up to
* ~0.5 V (tt sample 2: 3.6 mV of offset). The means over whole chopper periods integrate
* those edges; at 1 us that sample's code-0 gain read 95.40 V/V against 95.18 / 95.04 /
* 95.01 / 95.02 at 0.5 / 0.2 / 0.1 / 0.05 us, and the trim chose code 29 for 32
* (design notes 57)
tran 0.2u 1.2m 0 0.2u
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
