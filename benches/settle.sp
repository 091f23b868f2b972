* settle: settling of the chopped output after a differential input step, 0 -> +1 mV
* across the bridge (10 ns edge), applied 25 us into a chopper phase at t0 = 0.325 ms, after
* the start from the held-clock operating point has settled.
* OUTP - OUTN carries the offset's 10 kHz square wave and a glitch at each phase change,
* so the quantity that settles is the mean over one whole chopper period: the sliding
* mean m(t) = mean of OUTP - OUTN over [t - 100 us, t] (time-weighted), taken
* every 0.5 us from t0 to t0 + 300 us. Its final value mf is the mean over the four whole
* periods t0 + 0.4 ms .. t0 + 0.8 ms, its start m0 the mean over the period before t0.
*   t_1pct_us, t_0p1pct_us  time from t0 after which m(t) stays within 1 % / 0.1 % of the
*                 step (mf - m0) around mf
* A window of one period cannot hold within tol before (1 - tol) x 100 us even for an ideal
* amplifier (99 us for 1 %, 99.9 us for 0.1 %): what the amplifier adds is the excess,
*   x_1pct_us, x_0p1pct_us  t - (1 - tol) x 100 us
*   drift_pct     (mean over t0 + 0.6 .. 0.8 ms - mean over t0 + 0.4 .. 0.6 ms) / step, in %:
*                 a slow tail that the final window would hide
*   step_gain_vv  (mf - m0) / 1 mV
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm PWL(0 0 0.325m 0 0.32501m 0.5m)
Vsn bcm bn PWL(0 0 0.325m 0 0.32501m 0.5m)
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(outp) v(outn)
* max step 0.2 us, as the dc bench (design notes 57). Checked at tt: t_1pct_us 100.5 and
* t_0p1pct_us 103 at 0.2 us, at 0.1 us, and at reltol 1e-4
tran 0.2u 1.13m 0 0.2u
let vd = v(outp) - v(outn)
* every mean from the running integral of OUTP - OUTN, read at the window's ends by
* interpolation: meas avg takes the data points at or past its ends, which moved the
* sliding mean by up to 0.4 % where an end met a phase change (design notes 75)
let cvd = integ(vd)
meas tran ca find cvd at=0.225m
meas tran cb find cvd at=0.325m
meas tran cc find cvd at=0.725m
meas tran cd find cvd at=0.925m
meas tran ce find cvd at=1.125m
let m0 = (cb - ca) / 0.1m
let mf = (ce - cc) / 0.4m
let ma = (cd - cc) / 0.2m
let mb = (ce - cd) / 0.2m
let stp = mf - m0
let drift_pct = (mb - ma) / stp * 100
let step_gain_vv = stp / 1m
* sliding one-period mean, every 0.5 us from t0 to t0 + 300 us; t_tol is the last time at
* which it lies outside the band (the band is never left again after it, by definition)
let nk = 601
let dev = vector(nk)
let k = 0
while k < nk
  let tb = 0.325m + k * 0.5u
  let ta = tb - 0.1m
  meas tran cka find cvd at=$&ta
  meas tran ckb find cvd at=$&tb
  let mk = (ckb - cka) / 0.1m
  let dev[k] = abs(mk - mf) / abs(stp)
  let k = k + 1
end
let t1 = 0
let t01 = 0
let k = 0
while k < nk
  if dev[k] > 0.01
    let t1 = (k + 1) * 0.5
  end
  if dev[k] > 0.001
    let t01 = (k + 1) * 0.5
  end
  let k = k + 1
end
* a band still left at the last point is not settled within the 300 us looked at
if t01 > 300
  echo "settle bench: the mean has not held within 0.1 % by t0 + 300 us"
  quit 1
end
let t_1pct_us = t1
let t_0p1pct_us = t01
let x_1pct_us = t1 - 99
let x_0p1pct_us = t01 - 99.9
echo "step_gain_vv = $&step_gain_vv"
echo "t_1pct_us = $&t_1pct_us"
echo "t_0p1pct_us = $&t_0p1pct_us"
echo "x_1pct_us = $&x_1pct_us"
echo "x_0p1pct_us = $&x_0p1pct_us"
echo "drift_pct = $&drift_pct"
.endc
