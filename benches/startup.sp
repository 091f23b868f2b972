* startup: the supply ramps from 0 to vdd in {tramp}; the clock runs from the start.
* Fixed targets, each taken from a forced-on .op of this same deck (not the run's own end):
*   bias: the voltage on the beta multiplier's resistor (its current times R) within 2 % of
*         the .op value;
*   output common mode: MID within {window} (10 mV) of VCM.
* Both must hold from t_ok until 200 us after the ramp ends. t_us = t_ok - tramp (0 if
* earlier). No value is printed if either target is missed at the end of the run.
* A mismatch row widens the MID window to 50 mV, as the latch bench's does: a sample's
* offset times the gain sits on the core outputs, and MID dips by up to ~14 mV for ~1 us
* at each chopper phase change (ss_cold sample 3), which a 10 mV window reads as a miss at
* the last phase change before the run's end (150 us); 50 mV is still far inside the
* failures it looks for (outputs at a rail: MID ~0.8 V off; a latched CM loop).
.include benches/drive.inc
.param tramp=1u window=10m
* DC values serve the forced-on .op; the transient starts from all nodes at zero (uic)
* and follows the ramps
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vb vb 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vbcm bcm 0 DC {vdd/2} PWL(0 0 {tramp} {vdd/2})
Vsp bp bcm 0
Vsn bcm bn 0
* the ramp time and the MID window as node voltages, for the control section
Vtr ntr 0 {tramp}
Vwin win 0 {window}
* forcing the bias on for the reference .op: 20 nA into the beta multiplier's diode node,
* so that the reference is the running bias even for a circuit whose start-up fails (a
* dead circuit must not set its own target). The kick raises the reference by 0.6 to
* 1.0 % (tt: 0.07889 against 0.07829 V without it), inside the 2 % target; it is off for
* the ramp.
Ikick 0 xdut.xbias.nb DC 20n
.control
set num_threads=1
* .op: Newton, then gmin stepping, then source stepping, then a 200 us transient. Here
* gmin stepping stays on (the other benches skip it: it can stop on the clock divider's
* metastable point, which does not move the bias voltage read here): with the CMFB's
* integrator, source stepping failed at ss_cold and the transient fallback stopped on the
* bias's zero-current state (5e-5 V) in spite of the kick
optran 1 1 1 100n 200u 0
op
let vr_op = v(xdut.xbias.nr)
alter Ikick dc = 0
let tr = v(ntr)
let mwin = v(win)
* the kick stays off for the ramp
echo "vr_op = $&vr_op"
let tend = tr + 200u
save v(xdut.xbias.nr) v(xdut.mid) v(vcm)
* max step 0.5 us: t_us is read to about one step against a limit of 100 us (the step is
* not set by the clock generator, whose toggle no longer depends on it: rows clk_*)
tran 0.2u $&tend 0 0.5u uic
* op1 is the plot of the forced-on .op above
let eb = abs(v(xdut.xbias.nr) / op1.vr_op - 1) - 0.02
let em = abs(v(xdut.mid) - v(vcm)) - op1.mwin
* the larger of the two errors, elementwise
let e = (eb + em + abs(eb - em)) / 2
let n = length(e)
let elast = e[n - 1]
let bias_end_pct = (v(xdut.xbias.nr)[n - 1] / op1.vr_op - 1) * 100
let mid_end_mv = (v(xdut.mid)[n - 1] - v(vcm)[n - 1]) * 1e3
echo "bias_end_pct = $&bias_end_pct"
echo "mid_end_mv = $&mid_end_mv"
if elast < 0
  meas tran t_bad when e=0 cross=LAST
  let t_us = (t_bad - op1.tr) * 1e6
  if t_us < 0
    let t_us = 0
  end
  echo "t_us = $&t_us"
end
.endc
