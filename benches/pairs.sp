* pairs: input offset of the held amplifier (CLK held low, so the choppers stay in one
* phase and neither pair's offset is chopped away), on one mismatch sample. With both
* inputs at the bridge common mode VDD/2 through 1 k and code 32, the core output at the
* operating point is OP - ON = G * Vos, G the held closed-loop DC gain; G is taken in the
* same deck as the small-signal gain (OP - ON) / (SP - SN) at 0.1 Hz about that operating
* point (as trimstep takes its gain), with a differential AC source on the bridge. G is
* referred to SP - SN, the signal pair's gates behind the input chopper, so that vos_mv has
* the same sign in either held phase (the divider's rail state at the .op differs from
* sample to sample at ff_hot, and the chopper then crosses the inputs or not).
* The core is the configuration's one cell (anicor_core, drawn and extracted; SP and SN are
* labelled in its top cell); the other leaves are their schematics, wired by the top level
* that benches/drive.inc includes.
.include cells/anicor_amp.sp
.include cells/anicor_cmfb.sp
.include cells/anicor_divider.sp
.include cells/anicor_clkgen.sp
.include cells/anicor_bias.sp
.include benches/drive.inc
.param clkrun=0
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm DC 0 AC 1
Vsn bcm bn DC 0
.control
set num_threads=1
* .op: Newton, then source stepping (not gmin stepping, which can stop on the clock
* divider's metastable point, both phases low), then a 200 us transient (default 10 us),
* long enough for the CMFB's integrator to settle (a start-up takes up to ~40 us)
optran 1 0 1 100n 200u 0
op
* the held clock must leave exactly one chopper phase on; any other .op is false and the
* bench then prints no figure (and the run fails)
let phases_on = (v(xdut.ph1) gt v(vdd) / 2) + (v(xdut.ph2) gt v(vdd) / 2)
if phases_on = 1
  let vout_op = v(xdut.op) - v(xdut.on)
  set vout_v = "$&vout_op"
  ac lin 1 0.1 0.1
  let g = real((v(xdut.op) - v(xdut.on)) / (v(xdut.xcore.sp) - v(xdut.xcore.sn)))
  let vos_mv = $vout_v / g * 1e3
  let g_vv = g
  echo "g_pairs_vv = $&g_vv"
  echo "vos_mv = $&vos_mv"
else
  echo "pairs bench: held clock with $&phases_on phases on, no figures"
end
.endc
