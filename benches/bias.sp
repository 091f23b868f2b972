* bias: the constant-gm bias (anicor_bias) alone, loaded as in the amplifier.
* Its unit current Iu is read in two copies of its references, each as the amplifier's
* consumers copy them: a pfet_01v8 w=8 l=2 on IBP and an nfet_01v8 w=4 l=2 on IBN, each
* into a zero-volt probe at VDD/2 (the level the consumers' drains sit near). The lines
* IBP and IBN carry the gate capacitance of the amplifier's consumers (~34 pfet and ~12
* nfet units, about 2 pF and 0.6 pF as drawn in the first cut: bench capacitors).
*   iu_p_ua, iu_n_ua: Iu at the operating point, from the two copies;
*   t_us: start-up on a supply ramp of {tramp}: the time from the ramp's end until the
*         IBN copy holds within 2 % of the operating point's Iu to the end of the run
*         (200 us after the ramp); 0 if earlier; no value if it never holds;
*   ivdd_ua: the cell's own supply current (without the copies) at the operating point.
.param tramp=1u
* the .op reads the running bias: a 20 nA kick into the beta multiplier's diode node, as
* the startup bench does for its reference (off for the ramp)
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vcell vdd vddc 0
Xbias ibp ibn vddc 0 anicor_bias
Cibp ibp vdd 2p
Cibn ibn 0 0.6p
Xcp dp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcn dn ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpp dp hv 0
Vpn hv dn 0
Vhv hv 0 DC {vdd/2} PWL(0 0 {tramp} {vdd/2})
Vtr ntr 0 {tramp}
Ikick 0 xbias.nb DC 20n
.option rshunt=1e12
* Gear integration: the probes Vpp/Vpn feed only a drain's capacitance, and with the
* trapezoidal rule their current rang from step to step (1.737 / 1.822 uA at every step
* to the end at ss, 1.98 V, -40 C), which read as a start-up that never settled
.option method=gear
.control
set num_threads=1
optran 1 1 1 100n 200u 0
op
let iu_p_ua = i(Vpp) * 1e6
let iu_n_ua = i(Vpn) * 1e6
let ivdd_ua = i(Vcell) * 1e6
echo "iu_p_ua = $&iu_p_ua"
echo "iu_n_ua = $&iu_n_ua"
echo "ivdd_ua = $&ivdd_ua"
set iu_ref = "$&i(Vpn)"
alter Ikick dc = 0
let tr = v(ntr)
let tend = tr + 200u
save i(Vpn)
* max step 0.5 us: the start-up time is read to about one step, the bias settles in
* tens of us
tran 0.1u $&tend 0 0.5u uic
let e = abs(i(Vpn) / $iu_ref - 1) - 0.02
let n = length(e)
let elast = e[n - 1]
if elast < 0
  meas tran t_bad when e=0 cross=LAST
  let t_us = (t_bad - op1.tr) * 1e6
  if t_us < 0
    let t_us = 0
  end
  echo "t_us = $&t_us"
end
.endc
