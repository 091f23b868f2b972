* swing: the differential output at 1 % gain compression, mid code, the bridge's common
* mode at VDD/2.
* 1. Held clock (the choppers held in one phase, clkrun=0). The small-signal gain G0 is the
*    held gain at 0.1 Hz about the operating point (as in the cmgain bench). One transient
*    then ramps the bridge's differential input slowly from 0 to +20 mV (5 ms), returns it
*    to 0 (0.1 ms) and holds it there (0.4 ms), then ramps it to -20 mV (5 ms). Along each
*    ramp the large-signal gain (OUTP - OUTN - its value at rest) / (BP - BN) is compared
*    with G0:
*      swing_pos_v, swing_neg_v  OUTP - OUTN where that gain has first fallen 1 % below G0,
*                                on the rising and on the falling ramp (the latter negative)
*      swing_v                   the smaller magnitude of the two
*      g0_vv                     G0
*      back_mv                   OUTP - OUTN at the end of the hold at 0 between the ramps,
*                                less its value at rest: the amplifier has come back from
*                                the positive overdrive before the negative ramp
*    The ramps are quasi-static: the output moves 0.4 V/ms, so the closed loop (~130 kHz,
*    1.2 us) lags by ~0.5 mV, < 0.05 % of the output near the compression point.
* 2. Chopped (clkrun=1), a staircase of DC inputs, each held three chopper periods and
*    read as the mean of OUTP - OUTN over its last two (time-weighted, from the running
*    integral): 0, +1 mV, -1 mV (the small-signal chopped gain Gc = (m(+1) - m(-1)) / 2 mV),
*    then +f and -f times the held compression input Vs = swing_v / G0, f = 0.5, 0.7, 0.8,
*    0.9, 1.0, 1.05, 1.1. The chopped gain at each level, (m(L) - m(0)) / L, against Gc:
*      cswing_pos_v, cswing_neg_v  mean output where the chopped gain has fallen 1 % below
*                                  Gc, interpolated between the levels either side (not
*                                  printed if no level reaches it: then it lies beyond
*                                  1.1 Vs; the output at 0.5 Vs if that level is already
*                                  below)
*      cgain_peak_pct             the chopped gain's largest rise above Gc at the levels
*                                 up to +-Vs, in % (negative where it never rises): it
*                                 rose by up to 0.58 % before it fell until stage 2
*                                 became push-pull at the chopper edges (design notes 77,
*                                 78); the row gain_level (bench `level`) now holds the
*                                 chopped gain within 0.1 % up to 1.2 V of output
.include benches/drive.inc
.param clkrun=0 chop=0 vsw=10m
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
* two sources in series in each leg: the held ramps (chop=0) and the chopped staircase
* (chop=1), the other one at zero
Vsp bp xp PWL(0 0 0.1m 0 5.1m {10m*(1-chop)} 5.2m 0 5.6m 0 10.6m {-10m*(1-chop)}) AC 1
Vsn xn bn PWL(0 0 0.1m 0 5.1m {10m*(1-chop)} 5.2m 0 5.6m 0 10.6m {-10m*(1-chop)})
Vcp xp bcm PWL(0 0 0.3m 0 0.301m {0.5m*chop} 0.6m {0.5m*chop} 0.601m {-0.5m*chop}
+ 0.9m {-0.5m*chop} 0.901m {0.25*vsw*chop} 1.2m {0.25*vsw*chop} 1.201m {0.35*vsw*chop}
+ 1.5m {0.35*vsw*chop} 1.501m {0.4*vsw*chop} 1.8m {0.4*vsw*chop} 1.801m {0.45*vsw*chop}
+ 2.1m {0.45*vsw*chop} 2.101m {0.5*vsw*chop} 2.4m {0.5*vsw*chop} 2.401m {0.525*vsw*chop}
+ 2.7m {0.525*vsw*chop} 2.701m {0.55*vsw*chop} 3m {0.55*vsw*chop}
+ 3.001m {-0.25*vsw*chop} 3.3m {-0.25*vsw*chop} 3.301m {-0.35*vsw*chop}
+ 3.6m {-0.35*vsw*chop} 3.601m {-0.4*vsw*chop} 3.9m {-0.4*vsw*chop}
+ 3.901m {-0.45*vsw*chop} 4.2m {-0.45*vsw*chop} 4.201m {-0.5*vsw*chop}
+ 4.5m {-0.5*vsw*chop} 4.501m {-0.525*vsw*chop} 4.8m {-0.525*vsw*chop}
+ 4.801m {-0.55*vsw*chop} 5.1m {-0.55*vsw*chop})
Vcn bcm xn PWL(0 0 0.3m 0 0.301m {0.5m*chop} 0.6m {0.5m*chop} 0.601m {-0.5m*chop}
+ 0.9m {-0.5m*chop} 0.901m {0.25*vsw*chop} 1.2m {0.25*vsw*chop} 1.201m {0.35*vsw*chop}
+ 1.5m {0.35*vsw*chop} 1.501m {0.4*vsw*chop} 1.8m {0.4*vsw*chop} 1.801m {0.45*vsw*chop}
+ 2.1m {0.45*vsw*chop} 2.101m {0.5*vsw*chop} 2.4m {0.5*vsw*chop} 2.401m {0.525*vsw*chop}
+ 2.7m {0.525*vsw*chop} 2.701m {0.55*vsw*chop} 3m {0.55*vsw*chop}
+ 3.001m {-0.25*vsw*chop} 3.3m {-0.25*vsw*chop} 3.301m {-0.35*vsw*chop}
+ 3.6m {-0.35*vsw*chop} 3.601m {-0.4*vsw*chop} 3.9m {-0.4*vsw*chop}
+ 3.901m {-0.45*vsw*chop} 4.2m {-0.45*vsw*chop} 4.201m {-0.5*vsw*chop}
+ 4.5m {-0.5*vsw*chop} 4.501m {-0.525*vsw*chop} 4.8m {-0.525*vsw*chop}
+ 4.801m {-0.55*vsw*chop} 5.1m {-0.55*vsw*chop})
.control
set num_threads=1
* ---- 1. held
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
op
* the chopper-phase guard of the held-clock benches, on the macro's phase nodes
set php = "xdut."
.include benches/phase_guard.inc
if phase_ok = 0
  echo "swing bench: the held clock is not at its rails with one phase on"
  quit 1
end
ac lin 1 0.1 0.1
let g0 = mag(v(outp) - v(outn))
set sg0 = "$&g0"
destroy
save v(outp) v(outn) v(bp) v(bn)
* max step 2 us: the held circuit has no clock edge. Checked at tt: swing_v 1.6895 V at
* 2 us and at 1 us, 1.6898 at reltol 1e-4
tran 2u 10.61m 0 2u
let vd = v(outp) - v(outn)
let vin = v(bp) - v(bn)
meas tran vd0 find vd at=0.1m
let g0_vv = $sg0
* the gain relative to G0 along the ramps, read from 0.5 ms on (|vin| > 1.6 mV), as near
* zero it is the ratio of two small numbers
let rel = (vd - vd0) / (vin + 1e-12) / g0_vv
meas tran tpos when rel=0.99 fall=1 from=0.5m to=5.1m
meas tran tneg when rel=0.99 fall=1 from=6.0m to=10.6m
meas tran swing_pos_v find vd at=tpos
meas tran swing_neg_v find vd at=tneg
meas tran vback find vd at=5.6m
let back_mv = (vback - vd0) * 1e3
let swing_v = abs(swing_pos_v)
if abs(swing_neg_v) < swing_v
  let swing_v = abs(swing_neg_v)
end
echo "g0_vv = $&g0_vv"
echo "swing_pos_v = $&swing_pos_v"
echo "swing_neg_v = $&swing_neg_v"
echo "swing_v = $&swing_v"
echo "back_mv = $&back_mv"
* ---- 2. chopped staircase, the levels scaled by the held compression input Vs
let vs = swing_v / g0_vv
set svs = "$&vs"
alterparam vsw = $svs
alterparam chop = 1
alterparam clkrun = 1
reset
optran 1 0 1 100n 200u 0
save v(outp) v(outn)
* max step 0.2 us, as the dc bench (design notes 57). Checked at tt, before design notes
* 78: cswing_pos_v 1.6473, cgain_peak_pct 0.557; 1.6474 and 0.560 at 0.1 us, 1.6475 and
* 0.556 at reltol 1e-4
tran 0.2u 5.11m 0 0.2u
let vd = v(outp) - v(outn)
let cvd = integ(vd)
* window k (0..16) spans 0.3 ms from k * 0.3 ms; its mean is read over the last 0.2 ms
let lev = vector(17)
let lev[1] = 1m
let lev[2] = -1m
let fr = vector(7)
let fr[0] = 0.5
let fr[1] = 0.7
let fr[2] = 0.8
let fr[3] = 0.9
let fr[4] = 1.0
let fr[5] = 1.05
let fr[6] = 1.1
let j = 0
while j < 7
  let lev[3 + j] = fr[j] * $svs
  let lev[10 + j] = -fr[j] * $svs
  let j = j + 1
end
let mw = vector(17)
let k = 0
while k < 17
  let ta = k * 0.3m + 0.1m
  let tb = k * 0.3m + 0.3m
  meas tran cka find cvd at=$&ta
  meas tran ckb find cvd at=$&tb
  let mw[k] = (ckb - cka) / 0.2m
  let k = k + 1
end
let gc = (mw[1] - mw[2]) / 2m
echo "gc_vv = $&gc"
* relative gain at each level, then the 1 % crossing on each side by interpolation
let rg = vector(17)
let k = 3
while k < 17
  let rg[k] = (mw[k] - mw[0]) / lev[k] / gc
  let k = k + 1
end
* largest rise up to +-Vs (windows 3..7 and 10..14)
let dmax = rg[3] - 1
let k = 3
while k < 15
  if rg[k] - 1 > dmax
    let dmax = rg[k] - 1
  end
  let k = k + 1
  if k = 8
    let k = 10
  end
end
let cgain_peak_pct = dmax * 100
echo "cgain_peak_pct = $&cgain_peak_pct"
let s = 0
while s < 2
  let k0 = 3 + 7 * s
  let found = 0
  let j = 0
  while j < 7
    let k = k0 + j
    if found = 0
      if rg[k] < 0.99
        let found = 1
        if j = 0
          let cs = mw[k] - mw[0]
        else
          let w = (rg[k - 1] - 0.99) / (rg[k - 1] - rg[k])
          let cs = (mw[k - 1] - mw[0]) + w * (mw[k] - mw[k - 1])
        end
        if s = 0
          echo "cswing_pos_v = $&cs"
        else
          echo "cswing_neg_v = $&cs"
        end
      end
    end
    let j = j + 1
  end
  let s = s + 1
end
let k = 3
while k < 17
  let gk = rg[k]
  let lk = lev[k] * 1e3
  echo "level $&lk mV: chopped gain / Gc = $&gk"
  let k = k + 1
end
.endc
