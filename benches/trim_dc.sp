* trim_dc: one production-trim reading at code {code}: two known DC inputs (+1 mV, then
* -1 mV, 0.6 ms each, chopping), and the demodulated outputs, time-weighted means over the
* last four whole chopper periods of each segment. Run by anicor.trim_bench at codes 0 and
* 63; plain deck, also usable alone. As the `chopdc` bench (code 32 held) it also prints
* the chopped DC gain (y1 - y2) / 2 mV as gain_dc_vv and err_dc_pct (against 100 V/V):
* the gain of the `gain` bench at DC, in a ninth of its simulated time (row
* gain_corners_mismatch, review of the built specification D1).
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
* max step 0.5 us: a die's offset times 100 sits at the core output, and at each chopper
* edge the output chopper swaps the 5 pF loads between OP and ON, a transient of up to
* ~0.5 V (tt sample 2: 3.6 mV of offset). With the means read at the windows' exact ends
* (below) that sample's code-0 gain reads 95.02 / 95.00 / 95.00 V/V at 1 / 0.5 / 0.2 us;
* with meas avg's windows it read 95.40 / 95.18 / 95.04 (design notes 57)
tran 0.5u 1.2m 0 0.5u
let vd = v(outp) - v(outn)
* each mean as a difference of the running integral read at the window's ends by
* interpolation: meas avg takes the data points at or past its ends, which on a die's
* +-0.4 V offset ripple moves a 0.4 ms mean by up to ~0.2 mV (design notes 75)
let ci = integ(vd)
meas tran c02 find ci at=0.2m
meas tran c06 find ci at=0.6m
meas tran c08 find ci at=0.8m
meas tran c12 find ci at=1.2m
let y1 = (c06 - c02) / 0.4m
let y2 = (c12 - c08) / 0.4m
let cd = v(ncd)[0]
echo "trim_code = $&cd"
echo "trim_v1 = 1e-3"
echo "trim_y1 = $&y1"
echo "trim_v2 = -1e-3"
echo "trim_y2 = $&y2"
let gain_dc_vv = (y1 - y2) / 2m
let err_dc_pct = (gain_dc_vv / 100 - 1) * 100
echo "gain_dc_vv = $&gain_dc_vv"
echo "err_dc_pct = $&err_dc_pct"
.endc
