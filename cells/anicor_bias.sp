* anicor_bias: constant-gm bias (beta multiplier, NMOS core in weak inversion), start-up
* that turns itself off, and the two reference diodes IBP and IBN.
*
* Interface: IBP = gate/drain of a diode pfet_01v8 w=8 l=2 (source VDD) carrying Iu;
*            IBN = gate/drain of a diode nfet_01v8 w=4 l=2 (source VSS) carrying Iu;
*            Iu = 2 uA at tt. Consumers copy those devices to get Iu per unit.
* Core law:  M1 (w=20 l=4, Iu/2) and M2 (w=320 l=4, Iu) differ in current density by
*            Keff = (320/20)*(1/2) = 8, so Iu*R = n*UT*ln(8): gm(M2)*R = ln(8) = 2.08 in
*            pure weak inversion (1.91 simulated, tt), gm(M1)*R = ln(8)/2 (1.02 simulated).
*            Iu follows n*UT/R over corners: 2.00 / 1.47 / 2.75 uA at tt / ss_cold / ff_hot.
*            Supply: 1.962 / 1.983 / 2.003 uA at 1.62 / 1.8 / 1.98 V, tt (before l=118).
* Supply:    core 2 + 1 uA, IBN leg 2 uA, start-up pull-down MS2A-H 0.3 to 0.65 uA: about
*            5.6 uA at tt (budget 6 uA; 6.3 uA at ff, 1.62 V, 105 C, where Iu is 2.3 uA);
*            MSG ~1.3 nA at ff_hot.
* gm/ID references: build/gmid tables (anicor.gmid), W=10 um, |Vds|=0.4 V.
.subckt anicor_bias IBP IBN VDD VSS
* ---- core ----
* M3: the IBP reference diode (contract device). pfet_01v8 tt L=2 at 0.25 uA/um sits at
* gm/ID ~13, Vsg ~1.13 V (ss_cold L=2: gm/ID ~15 -> Vsg ~1.25 V, leaves >= 0.3 V for M2).
XM3 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M4: half copy of M3 (1 uA into M1) so the M1 branch costs 1 uA, not 2 (supply budget).
XM4 nb IBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M1: diode, 1.2 uA on w=20 l=4 = 6e-8 A/um: gm/ID 21.9 simulated at tt, the weak-inversion
* edge; area 80 um^2 keeps sigma(Vt) ~0.4 mV against n*UT*ln8 ~ 78 mV. l=4 with M2 (both
* were l=2): M2's drain is IBP, VDD - Vsg(M3), so it moves 1:1 with the supply, and at l=2
* its gds/gm of 0.0075 (DIBL) moved Iu by -1.3 / +1.7 % at 1.62 / 1.98 V; at l=4 gds/gm
* is 0.0047 and Iu moves -1.1 / +1.0 % (design notes 54).
XM1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M2: 16 fingers of M1's width, 2 uA = 6.25e-9 A/um: gm/ID simulated 24.6 / 31.0 / 19.6 at
* tt / ss_cold / ff_hot; current density 8x below M1's sets Keff = 8.
XM2 IBP nb nr VSS sky130_fd_pr__nfet_01v8 w=320 l=4 nf=16 ad=49.4 as=49.4 pd=180 ps=180
* R: Iu*R = n*UT*ln(8) ~ 78 mV at 2 uA -> 39 k (l=118 trimmed to Iu = 2.00 uA at tt),
* res_high_po w=1 (~325 ohm/sq body, ~120 squares).
XR1 nr VSS VSS sky130_fd_pr__res_high_po w=1 l=118
* ---- IBN reference leg ----
* M5: unit copy of M3 (2 uA) into the IBN diode.
XM5 IBN IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M6: the IBN reference diode (contract device). nfet_01v8 tt L=2 at 0.5 uA/um: gm/ID ~17.
XM6 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- start-up ----
* Zero state: IBP ~ VDD, nb = 0, so MS1 is off, the pull-down MS2A-H (and MSK, MSG) hold x
* low, su is high, MST drives current into the M1 diode and MSP pulls IBP down. Once the
* core runs, MS1 (a copy of M3) overpowers MS2A-H and x goes high; su falls to 0 and MST
* and MSP turn off.
* MS2A-H is always on (gate at VDD): x stays high only while MS1 carries more than MS2A-H's
* 0.28 to 0.65 uA (ff 1.62 V 105 C to ss 1.98 V -40 C), i.e. while the core runs at more
* than ~12 to 37 % of Iu, so no DC solution has the start-up off and the core nearly dead
* (design notes 58). Its 0.28 to 0.65 uA flows for good (`bias` bench at the crossings).
* MS1: unit copy of M3 (2 uA at tt, 1.75 uA at ss, 1.98 V, -40 C), >= 2.7x MS2A-H, so x
* rises once M3 carries 12 to 37 % of Iu. The double copy let the start-up go at 6 to 19 %,
* with IBP still ~70 mV above its value at ss_cold; the 45 pF of the core's tails on IBP
* then took the bias ~6 us from there to 2 % (design notes 96).
XMS1 x IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MS2A-H: the pull-down, eight w=0.5 l=20 in series (l = 160 in all; the kit's bins stop at
* l = 20, and w=0.42 l=20 gives NaN at ss -40 C): small against a running MS1, strong
* against a dead one; a strong-inversion nfet at Vgs = VDD varies only ~1.5x over corners.
XMS2A x VDD xk1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2B xk1 VDD xk2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2C xk2 VDD xk3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2D xk3 VDD xk4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2E xk4 VDD xk5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2F xk5 VDD xk6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2G xk6 VDD xk7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2H xk7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MSK: off nfet (gate at VSS); its leakage keeps x low against MS1's when no bias flows.
XMSK x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSG: dead-core detector. With the core off IBP ~ VDD and nb = 0, so MSG (Vgs ~ VDD) pulls
* x low (and feeds nb) whatever x was; once running its Vgs = V(IBP) -
* V(nb) is 0.45 V at ff_hot (~Vth plus body effect), -0.2 V at ss_cold: < 10 nA leg.
XMSG x IBP nb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* CX: holds x at VSS while VDD ramps (x's junction and overlap capacitance to VDD via MS1
* is ~15 fF and once coupled x up to ~0.5 VDD, a false 'running' state); 128 fF MIM.
XCX x VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* MS3/MS4: inverter x -> su; no static current with x at a rail.
XMS3 su x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4 su x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MST: injector, a source follower from VDD into the M1 diode while su is high (drain at
* VDD, not at IBP: tied to IBP it clamped IBP to nb and held a 0.2 uA state at ss_cold).
XMST VDD su nb VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSP: IBP pull-down while su is high. MST alone lifts the core through M2, whose current R
* holds to ~2.4 uA, and that slewed the ~45 pF of the core's tails on IBP from VDD at
* ~0.18 V/us: the bias ran only 7 to 8 us after a 1 us ramp at ss_cold. w=1 l=2 sinks tens
* of uA, so IBP falls within ~0.3 us until MS1 turns x over and su off; IBP then stops
* 30 to 110 mV below its value (0.367 / 0.838 V against 0.40 / 0.95 V at ss_cold /
* ff_hot), from where M3 pulls it back up (design notes 96). No current once su is low.
XMSP IBP su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads ----
Cw_nb nb VSS 10f
Cw_nr nr VSS 5f
Cw_x x VSS 5f
Cw_su su VSS 5f
Cw_xk1 xk1 VSS 2f
Cw_xk2 xk2 VSS 2f
Cw_xk3 xk3 VSS 2f
Cw_xk4 xk4 VSS 2f
Cw_xk5 xk5 VSS 2f
Cw_xk6 xk6 VSS 2f
Cw_xk7 xk7 VSS 2f
.ends anicor_bias
