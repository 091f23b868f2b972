* level: the chopped gain against the level (review of the built specification, D3).
* Chopping (clkrun=1), code {code} (32), the bridge's common mode at VDD/2. One transient,
* a staircase of DC inputs, each held 0.4 ms (four chopper periods): -12, -9, -6, -3, -1,
* +1, +3, +6, +9, +12 mV, segment k from k * 0.4 ms. Each segment's output is the mean of
* OUTP - OUTN over its last two whole chopper periods (0.2 to 0.4 ms into it): the
* difference of the running integral read at the window's exact ends (meas avg snaps its
* ends to data points, design notes 75). The staircase climbs in steps of at most 3 mV, so
* each segment settles from a small step: at tt the means over its third and its fourth
* chopper period agree within 3e-5 of each other. The fix behind the row: design notes 84.
*   gain(L)          = (m(+L) - m(-L)) / 2L, so that a die's offset cancels
*   gain_1mv_vv      gain(1 mV), the small-signal chopped gain
*   dev_Lmv_pct      gain(L) / gain(1 mV) - 1, in %, L = 3, 6, 9, 12 mV (12 mV gives about
*                    1.2 V of differential output; vout_12mv_v prints it)
*   level_dev_pct    the largest |dev_Lmv_pct| over the four levels
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
* each leg carries half of the differential level
Vsp bp bcm PWL(0 -6m 0.4m -6m 0.401m -4.5m 0.8m -4.5m 0.801m -3m 1.2m -3m 1.201m -1.5m
+ 1.6m -1.5m 1.601m -0.5m 2.0m -0.5m 2.001m 0.5m 2.4m 0.5m 2.401m 1.5m 2.8m 1.5m 2.801m 3m
+ 3.2m 3m 3.201m 4.5m 3.6m 4.5m 3.601m 6m)
Vsn bcm bn PWL(0 -6m 0.4m -6m 0.401m -4.5m 0.8m -4.5m 0.801m -3m 1.2m -3m 1.201m -1.5m
+ 1.6m -1.5m 1.601m -0.5m 2.0m -0.5m 2.001m 0.5m 2.4m 0.5m 2.401m 1.5m 2.8m 1.5m 2.801m 3m
+ 3.2m 3m 3.201m 4.5m 3.6m 4.5m 3.601m 6m)
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(outp) v(outn)
* max step 0.2 us, as the dc bench. Checked at tt: level_dev_pct 0.0260 (dev_12mv_pct
* -0.0260, gain_1mv_vv 100.210) at 0.2 us, 0.0272 (-0.0272, 100.210) at 0.1 us
tran 0.2u 4m 0 0.2u
let vd = v(outp) - v(outn)
let cvd = integ(vd)
* the segments' levels in mV, in the order of the staircase: -12 -9 -6 -3 -1 1 3 6 9 12
let mw = vector(10)
let k = 0
while k < 10
  let ta = k * 0.4m + 0.2m
  let tb = k * 0.4m + 0.4m
* a failed meas keeps its old value: start each from a mark and check it. meas keeps 7
* significant digits of the integral (about 0.5 uV on a window's mean, 0.0005 % at 1 mV)
  let cka = 1e30
  let ckb = 1e30
  meas tran cka find cvd at=$&ta
  meas tran ckb find cvd at=$&tb
  if cka > 1e29
    echo "level bench: no reading at $&ta s"
    quit 1
  end
  if ckb > 1e29
    echo "level bench: no reading at $&tb s"
    quit 1
  end
  let mw[k] = (ckb - cka) / 0.2m
  let k = k + 1
end
* segment 9 - j holds +L and segment j holds -L (j = 0 for 12 mV .. 4 for 1 mV)
let g1 = (mw[5] - mw[4]) / 2m
let vout_12mv_v = (mw[9] - mw[0]) / 2
echo "gain_1mv_vv = $&g1"
echo "vout_12mv_v = $&vout_12mv_v"
let dev = vector(4)
let dev[0] = ((mw[6] - mw[3]) / 6m / g1 - 1) * 100
let dev[1] = ((mw[7] - mw[2]) / 12m / g1 - 1) * 100
let dev[2] = ((mw[8] - mw[1]) / 18m / g1 - 1) * 100
let dev[3] = ((mw[9] - mw[0]) / 24m / g1 - 1) * 100
let d3 = dev[0]
let d6 = dev[1]
let d9 = dev[2]
let d12 = dev[3]
echo "dev_3mv_pct = $&d3"
echo "dev_6mv_pct = $&d6"
echo "dev_9mv_pct = $&d9"
echo "dev_12mv_pct = $&d12"
let worst = 0
let j = 0
while j < 4
  if abs(dev[j]) > worst
    let worst = abs(dev[j])
  end
  let j = j + 1
end
let level_dev_pct = worst
echo "level_dev_pct = $&level_dev_pct"
.endc
