* loop: stability of the differential and common-mode loops, and the open-loop gain, by
* .ac at the held-chopper operating point (CLK held low; with a mismatch sample, that
* sample's offset times the closed-loop gain sets the operating point).
* The leaves are wired as in cells/anicor.sp, with zero-volt probes in the loops:
*   differential: divider taps FBPD/FBND -> feedback-pair gates FBP/FBN, antisymmetric
*     voltage injection (Middlebrook); the load side is a gate, so T = -v(return)/v(gate)
*     is the loop gain itself (the impedance ratio is > 30 at the crossover).
*   common mode: the return ratio at the core outputs OP/ON, broken between anicor_amp's
*     outputs (OPA/ONA, the return side) and everything they drive (OP/ON: the core's output
*     chopper, the divider, the wire loads). Every common-mode path leaves the outputs there
*     through the divider and comes back to the first-stage outputs G1/G2 inside anicor_amp:
*     (a) the CMFB: divider -> MID -> anicor_cmfb -> VCMFB -> the CMFB-controlled loads;
*     (b) the feedback pair, whose common mode is the divider taps': its common source TB
*         follows them, and what TB's tail takes (its output conductance, its capacitance)
*         is lost from D1 + D2 (a positive inner path, design notes 4, 94);
*     (c) the neutralisation capacitors from the taps onto D1/D2 (design notes 94).
*     Only stage 2's own loops (the Miller capacitors, the PG couplers) stay inside
*     anicor_amp, closed. Both injections are common mode (equal on both sides), so the
*     differential loop stays closed through the break. Middlebrook's double injection, a
*     voltage run and a current run at one operating point: T = (Tv Ti - 1) / (Tv + Ti + 2).
*     With diag=1 (the crossings' runs; CI leaves it at 0, as no row reads them) four more
*     AC runs print, for diagnosis only: the CMFB path's own margin (pm_cma_deg) with
*     the feedback pair's common mode held, and path (b)'s loop gain at 1 Hz (tb1re,
*     negative: the positive inner path) with VCMFB held, each a double injection at its
*     own break (VCMFBC -> VCMFBL; the taps -> the feedback pair's gates). A hold uses no
*     source that changes the circuit: it is a second AC injection at the same operating
*     point, weighted by superposition so that the held quantity is zero. E.g. path (a)'s
*     voltage run is R1 + alpha R2, R1 the injection at the VCMFB line, R2 a common-mode
*     injection in series with the feedback pair's gates, alpha = -CM(FBP, FBN)[R1] /
*     CM(FBP, FBN)[R2] (a controlled source that held a node would change the .op that each
*     .ac solves again; design notes 51 gives the cases). These two paths' figures do not
*     add up to the return ratio: both leave the outputs through the divider, whose taps
*     carry the feedback pair's gates and path (c) with MID between them (design notes 99).
* A margin is reported only if T is positive at 1 Hz (negative feedback), crosses 0 dB
* going down, and the margin lies in 0..180 deg; the phase is unwrapped (cph).
* bcm: the bridge's common mode against VDD/2 (V); VCM stays at VDD/2. The CMFB holds MID at
* the bridge's common mode, so both pairs' common sources move with it (design notes 50).
* aol_db: (OP - ON) / (FBP - FBN) at 1 Hz, the two-stage core's open-loop gain with the
* divider as its load. Also printed: each stage's gain, the MID node's pole
* (|MID / CM(OP, ON)| 3 dB down, from the common-mode voltage run) and the common-mode error
* MID - BCM (the bridge's common mode) at the operating point, since the CMFB holds MID at
* the input common mode.
.param code=32 bcm=0 diag=0
.csparam diag={diag}
* 1 Tohm from every node to ground: a DC path for nodes held only by off transistors, so the
* .op converges at ss_cold (as in the shared bench surroundings)
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2+bcm}
Rsp bcm inp 1k
Rsn bcm inn 1k
Rclk 0 clk 100
Rv1 vb vcm 20k
Rv2 vcm 0 20k
Vt0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k
Cnp outp 0 5p
Cnn outn 0 5p
Xcore inp inn fbp fbn d1 d2 op on outp outn ph1 ph1b ph2 ph2b ibp vdd 0 anicor_core
Xamp d1 d2 fbp fbn opa ona vcmfbl vcm ibp ibn vdd 0 anicor_amp
Xcmfb mid inp inn vcmfbc ibn vdd 0 anicor_cmfb
Xdiv op on fbpd fbnd mid trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 anicor_divider
Xclk clk ph1 ph1b ph2 ph2b vdd 0 anicor_clkgen
Xbias ibp ibn vdd 0 anicor_bias
* the top level's estimated wire loads on the same nets
Cw_fbp fbp 0 20f
Cw_fbn fbn 0 20f
Cw_op op 0 40f
Cw_on on 0 40f
Cw_mid mid 0 30f
Cw_vcmfb vcmfbc 0 30f
* probes (each a zero-volt source in series, with a current source at its return side)
* the divider taps FBPD/FBND (return) -> the feedback-pair gates FBP/FBN (forward)
Vpp fbp fbpd DC 0 AC 0.5
Vpn fbn fbnd DC 0 AC -0.5
Ibp 0 fbpd DC 0 AC 0
Ibn 0 fbnd DC 0 AC 0
* anicor_amp's outputs OPA/ONA (return) -> the core outputs OP/ON (forward)
Vop op opa DC 0 AC 0
Von on ona DC 0 AC 0
Iop 0 opa DC 0 AC 0
Ion 0 ona DC 0 AC 0
* the CMFB's output VCMFBC (return) -> the CMFB-controlled loads' gates VCMFBL (forward)
Vcb vcmfbl vcmfbc DC 0 AC 0
Icb 0 vcmfbc DC 0 AC 0
.control
set num_threads=1
* the .op recipe of the held-clock benches (benches/drive.inc says why): dynamic gmin
* stepping first, then source stepping, then the 200 us transient; if the .op so found is
* not a true held state (benches/phase_guard.inc: gmin stepping can stop on the divider's
* metastable point, design notes 25), the .op is found again by the recipe of every bench
* (source stepping, then the transient), and checked again
optran 1 1 1 100n 200u 0
op
* the phase nodes are this deck's own (it wires the leaves)
set php = ""
.include benches/phase_guard.inc
if phase_ok = 0
  optran 1 0 1 100n 200u 0
  op
.include benches/phase_guard.inc
end
* the held clock must leave exactly one chopper phase on, every phase line at a rail (the
* divider's rail state); any other .op is false and the bench then prints no figure. Each
* ac below finds its .op again by the recipe now set, which gives the .op checked here
if phase_ok = 1
  let cm_err_mv = (v(mid) - v(bcm)) * 1e3
  echo "cm_err_mv = $&cm_err_mv"
* ---- differential loop
  ac dec 40 1 1g
  let t = -(v(fbpd) - v(fbnd)) / (v(fbp) - v(fbn))
  let a = (v(op) - v(on)) / (v(fbp) - v(fbn))
  let a1 = (v(xamp.g1) - v(xamp.g2)) / (v(fbp) - v(fbn))
  let a2 = (v(op) - v(on)) / (v(xamp.g1) - v(xamp.g2))
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let tre = real(t)
  meas ac t1re find tre at=1
  meas ac aol_db find vdb(a) at=1
  meas ac stage1_db find vdb(a1) at=1
  meas ac stage2_db find vdb(a2) at=1
  meas ac fc_diff_hz when tdb=0 fall=1
  meas ac ph_diff find tph when tdb=0 fall=1
  let pmd = 180 + ph_diff
  echo "aol_db = $&aol_db"
  if t1re > 0
    if pmd > 0
      if pmd < 180
        echo "pm_diff_deg = $&pmd"
      end
    end
  end
* ---- common-mode loop: the return ratio at the core outputs, two AC runs
* voltage run: common-mode voltage in series at OP/ON
  alter @Vpp[acmag] = 0
  alter @Vpn[acmag] = 0
  alter @Vop[acmag] = 1
  alter @Von[acmag] = 1
  ac dec 40 1 1g
  let tv = -(v(opa) + v(ona)) / (v(op) + v(on))
  let hmid = db(v(mid) / (0.5 * (v(op) + v(on))))
  meas ac hmid0 find hmid at=1
  let hmid3 = hmid0 - 3
  meas ac mid_pole_hz when hmid=hmid3 fall=1
  set rv = "$curplot"
* current run: common-mode current into the amplifier's side
  alter @Vop[acmag] = 0
  alter @Von[acmag] = 0
  alter @Iop[acmag] = 1
  alter @Ion[acmag] = 1
  ac dec 40 1 1g
  let ix = -0.5 * (i(Vop) + i(Von))
  let ti = (1 - ix) / ix
  let tc = ({$rv}.tv * ti - 1) / ({$rv}.tv + ti + 2)
  let tcdb = db(tc)
  let tcph = cph(tc) * 180 / pi
  let tcre = real(tc)
  meas ac tc1re find tcre at=1
  meas ac fc_cm_hz when tcdb=0 fall=1
  meas ac ph_cm find tcph when tcdb=0 fall=1
  let pmc = 180 + ph_cm
  if tc1re > 0
    if pmc > 0
      if pmc < 180
        echo "pm_cm_deg = $&pmc"
      end
    end
  end
  alter @Iop[acmag] = 0
  alter @Ion[acmag] = 0
* ---- diagnosis (diag=1): the two paths at their own breaks, four AC runs at the same
* ---- operating point
  if diag = 1
* R1: voltage at the VCMFB line
  alter @Vpp[acmag] = 0
  alter @Vpn[acmag] = 0
  alter @Vcb[acmag] = 1
  ac dec 40 1 1g
  let gcm = 0.5 * (v(fbp) + v(fbn))
  let tcm = 0.5 * (v(fbpd) + v(fbnd))
  let vl = v(vcmfbl)
  let vc = v(vcmfbc)
  let ia = -i(Vcb)
  let ib = -0.5 * (i(Vpp) + i(Vpn))
  set r1 = "$curplot"
* R2: common-mode voltage in series with the feedback pair's gates
  alter @Vcb[acmag] = 0
  alter @Vpp[acmag] = 1
  alter @Vpn[acmag] = 1
  ac dec 40 1 1g
  let gcm = 0.5 * (v(fbp) + v(fbn))
  let tcm = 0.5 * (v(fbpd) + v(fbnd))
  let vl = v(vcmfbl)
  let vc = v(vcmfbc)
  let ia = -i(Vcb)
  let ib = -0.5 * (i(Vpp) + i(Vpn))
  set r2 = "$curplot"
* R3: current into the VCMFB line's return side
  alter @Vpp[acmag] = 0
  alter @Vpn[acmag] = 0
  alter @Icb[acmag] = 1
  ac dec 40 1 1g
  let gcm = 0.5 * (v(fbp) + v(fbn))
  let tcm = 0.5 * (v(fbpd) + v(fbnd))
  let vl = v(vcmfbl)
  let vc = v(vcmfbc)
  let ia = -i(Vcb)
  let ib = -0.5 * (i(Vpp) + i(Vpn))
  set r3 = "$curplot"
* R4: common-mode current into the taps (the gates' return side)
  alter @Icb[acmag] = 0
  alter @Ibp[acmag] = 1
  alter @Ibn[acmag] = 1
  ac dec 40 1 1g
  let gcm = 0.5 * (v(fbp) + v(fbn))
  let tcm = 0.5 * (v(fbpd) + v(fbnd))
  let vl = v(vcmfbl)
  let vc = v(vcmfbc)
  let ia = -i(Vcb)
  let ib = -0.5 * (i(Vpp) + i(Vpn))
* path (a), the gates' common mode held by R2: voltage run R1 + al R2, current run R3 + be R2
  let al = -{$r1}.gcm / {$r2}.gcm
  let be = -{$r3}.gcm / {$r2}.gcm
  let tva = -({$r1}.vc + al * {$r2}.vc) / ({$r1}.vl + al * {$r2}.vl)
  let ixa = {$r3}.ia + be * {$r2}.ia
  let tia = (1 - ixa) / ixa
  let ta = (tva * tia - 1) / (tva + tia + 2)
* path (b), VCMFBL held by R1: voltage run R2 + ga R1, current run R4 + de R1
  let ga = -{$r2}.vl / {$r1}.vl
  let de = -vl / {$r1}.vl
  let tvb = -({$r2}.tcm + ga * {$r1}.tcm) / ({$r2}.gcm + ga * {$r1}.gcm)
  let ixb = ib + de * {$r1}.ib
  let tib = (1 - ixb) / ixb
  let tb = (tvb * tib - 1) / (tvb + tib + 2)
* ---- path (b)'s loop gain at 1 Hz (negative: the positive inner path) and path (a)'s margin
  let tbre = real(tb)
  let tadb = db(ta)
  let taph = cph(ta) * 180 / pi
  meas ac tb1re find tbre at=1
  meas ac ph_cma find taph when tadb=0 fall=1
  let pmca = 180 + ph_cma
  echo "pm_cma_deg = $&pmca"
  end
else
  echo "loop bench: the held clock is not at its rails with one phase on, no figures"
end
.endc
