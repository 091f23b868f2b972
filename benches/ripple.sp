* ripple: the output ripple at the chopping frequency, zero input, on a mismatch sample.
* The core's input offset times the closed-loop gain sits at the core output OP - ON as a
* DC level; the output chopper turns it into a 10 kHz square wave at OUTP - OUTN (its
* mean, the residual offset, is what the dc bench reads). Printed over five whole chopper
* periods (0.2 to 0.7 ms, after the start from the held-clock operating point):
*   ripple_pp_mv  peak-to-peak of OUTP - OUTN, phase-change glitches included
*   ripple_f1_mv  amplitude (peak) of its 10 kHz fundamental: projections on sin and cos
*                 by time-weighted integrals over the five periods, a = 2/T * integral
*   ripple_sq_mv  the square wave's level, half the difference of the two phases' means
*                 (4/pi of it is the fundamental of an ideal square)
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm DC 0
Vsn bcm bn DC 0
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(outp) v(outn) v(xdut.ph1) v(xdut.ph2)
* max step 0.2 us, as the dc bench (design notes 57). Checked on tt sample 2 (3.7 mV of
* offset): ripple_pp_mv 779.24, ripple_f1_mv 479.65; at 0.1 us and reltol 1e-4 777.84 and
* 479.67
tran 0.2u 0.71m 0 0.2u
let vd = v(outp) - v(outn)
meas tran vmax max vd from=0.2m to=0.7m
meas tran vmin min vd from=0.2m to=0.7m
let ripple_pp_mv = (vmax - vmin) * 1e3
let ps = vd * sin(2*pi*10k*time)
let pc = vd * cos(2*pi*10k*time)
* integrals as differences of running integrals (integ), read at the window's ends by
* interpolation (meas integ takes the data points at or past its ends: design notes 75)
let cps = integ(ps)
let cpc = integ(pc)
meas tran cps2 find cps at=0.2m
meas tran cps7 find cps at=0.7m
meas tran cpc2 find cpc at=0.2m
meas tran cpc7 find cpc at=0.7m
let ips = cps7 - cps2
let ipc = cpc7 - cpc2
let ripple_f1_mv = sqrt(ips^2 + ipc^2) * 2 / 0.5m * 1e3
* the two phases' means: vd weighted by PH1 high (1) or low (0)
let w1 = v(xdut.ph1) gt v(xdut.ph2)
let vd1 = vd * w1
let c1 = integ(vd1)
let cw = integ(w1)
let ca = integ(vd)
meas tran c12 find c1 at=0.2m
meas tran c17 find c1 at=0.7m
meas tran cw2 find cw at=0.2m
meas tran cw7 find cw at=0.7m
meas tran ca2 find ca at=0.2m
meas tran ca7 find ca at=0.7m
let i1 = c17 - c12
let iw1 = cw7 - cw2
let ia = ca7 - ca2
let m1 = i1 / iw1
let m2 = (ia - i1) / (0.5m - iw1)
let ripple_sq_mv = abs(m1 - m2) / 2 * 1e3
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "ripple_f1_mv = $&ripple_f1_mv"
echo "ripple_sq_mv = $&ripple_sq_mv"
.endc
