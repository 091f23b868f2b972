* pairs: input offset of the held amplifier (CLK held low, so the choppers stay in one
* phase and neither pair's offset is chopped away), on one mismatch sample. With both
* inputs at the bridge common mode VDD/2 through 1 k and code 32, the core output is
* OP - ON = G * Vos, G the held closed-loop DC gain. Both come from one transient, in which
* the bridge's differential source steps 0, +1 mV, -1 mV (0.2 ms each, after 0.1 ms):
* Vos from the average output of the 0 window, G = d(OP - ON) / d(SP - SN) from the other
* two. One transient, not an .op followed by an AC analysis or a DC sweep: each of those
* solves its operating point afresh, and at ss_cold and ff_hot some samples' solutions
* landed in different divider states or unsettled CMFB states from one analysis (or sweep
* point) to the next (design notes 65), so the figures came from several solutions. In a
* transient the held divider keeps its state, as on a die.
* G is referred to SP - SN, the signal pair's gates behind the input chopper, so that G has
* the same sign in either held phase (the divider's rail state at the .op differs from
* sample to sample, and the chopper then crosses the inputs or not).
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
* the bridge's differential source, split symmetrically about the common mode
Vsp bp bcm PWL(0 0 0.3m 0 0.31m 1m 0.5m 1m 0.51m -1m 0.7m -1m)
Esn bcm bn bp bcm 1
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(xdut.op) v(xdut.on) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.ph1) v(xdut.ph2) v(vdd)
* max step 2 us: the held amplifier settles in tens of us after each 10 us ramp and the
* windows' averages are read over 0.1 ms of flat output
tran 1u 0.7m 0 2u
let vo = v(xdut.op) - v(xdut.on)
let vi = v(xdut.xcore.sp) - v(xdut.xcore.sn)
meas tran vo0 avg vo from=0.2m to=0.3m
meas tran vop avg vo from=0.4m to=0.5m
meas tran von avg vo from=0.6m to=0.7m
meas tran vip avg vi from=0.4m to=0.5m
meas tran vin avg vi from=0.6m to=0.7m
* exactly one chopper phase on, the same one, from 0.1 ms to the end (both phases off or
* on, or a divider that changes state there, gives no figure and the run fails; a state
* that resolves before 0.1 ms is a held die after its power-up)
let late = time ge 0.1m
let on1 = (v(xdut.ph1) gt v(vdd) / 2) + (v(xdut.ph2) gt v(vdd) / 2)
let p1 = v(xdut.ph1) gt v(vdd) / 2
let fl = mean(late)
let f1 = mean(late * (on1 = 1))
let fp = mean(late * p1)
let phases_ok = (f1 = fl) * ((fp = 0) + (fp = fl))
* settled: the 0 window's output on the line through the other two to 1 % of their
* difference
let bow = abs(vo0 - (vop + von) / 2) / abs(vop - von)
if phases_ok = 1 & bow < 0.01
  let g = (vop - von) / (vip - vin)
  let vos_mv = vo0 / g * 1e3
  let g_vv = g
  echo "g_pairs_vv = $&g_vv"
  echo "vos_mv = $&vos_mv"
else
  echo "pairs bench: no figures (phases_ok $&phases_ok, bow $&bow)"
end
.endc
