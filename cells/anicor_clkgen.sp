* anicor_clkgen: chopper clock generator (hand-written)
*
* CLK (20 kHz bench clock, any duty 30..70 %) -> Schmitt input buffer -> static
* master-slave toggle flip-flop clocked on the rising CLK edge only (each chopper phase
* lasts exactly one CLK period, so the phases are 50 % whatever CLK's duty) ->
* cross-coupled NOR non-overlap generator with long-L delay chains -> drivers for
* PH1/PH1B/PH2/PH2B. Each line carries about 75 fF: four LVT TG gates of w=2 in the core
* (nfet 2/0.15 on PH1/PH2, pfet 2/0.35 on PH1B/PH2B), 12 to 14 fF of switching charge over
* VDD with the drawn core's own wiring at tt, plus ~60 fF of wiring (the 20 fF estimate
* below and the top level's 40 fF; design notes 90).
*
* Ports: CLK in; PH1 PH2 non-overlapping phases (TG NMOS gates); PH1B PH2B their
* complements (TG PMOS gates); VDD VSS.
*
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8, l in um (kit scale=1u).
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), one finger each.
*
* Start-up: the flip-flop has no reset.  The slave latch is deliberately skewed (its
* inverter has a strong PMOS, its keeper a stronger NMOS leg), so the operating point is
* the rail state S = 0, not the metastable midpoint (checked at five corners); any start
* state is a valid phase anyway, since the divider only has to toggle.
*
* Storage: each latch of the divider holds its state as charge on a 0.2 pF MIM, restored by
* a slow keeper. Regenerating latches of full-strength clocked inverters, in three
* arrangements of the local clocks (design notes 41 to 47), had their held state flipped
* inside one ngspice time step at some CLK edges (a Newton solve that lands in the other
* state of a bistable loop), so the divider skipped or added toggles at tt and on most
* mismatch samples. A node of 0.2 pF with a 0.5 to 3 uA keeper cannot move by more than
* ~40 mV in an 8 ns step, the longest seen at a CLK edge (C/h of 25 uS against the
* keeper's ~1 uS), so no solve can flip it, and the keeper holds it against leakage (nA at
* ff_hot) over the 50 us of a held phase. Costs: 2 x 100 um2 of MIM, and ~60 to 400 ns for
* a keeper to restore a disturbed node.

.subckt anicor_clkgen CLK PH1 PH1B PH2 PH2B VDD VSS

* ---- Schmitt trigger input buffer: ST = not CLK (classic six-transistor) ----
* stack devices wider than the feedback devices: thresholds 1.16 V up, 0.67 V down at tt
* (0.49 V of hysteresis); near-minimum sizes since CLK has 5 ns edges
XMSP1 SP  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 ST  CLK SP  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 ST  CLK SN  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN1 SN  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* feedback devices: set the hysteresis (ratio against the stack halves)
XMSPF SP  ST  VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNF SN  ST  VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- local two-phase clock of the flip-flop: K1 (master writes) while CLK is low, K2
* (slave writes) while CLK is high, never both. Cross-coupled NORs, each gated by the other
* phase after two inverters (K1 -> K1B -> K1D), so a phase rises only after the other
* phase's TGs are fully off (NMOS gate K1D low, PMOS gate K1B high). No memory: one DC
* state for each CLK level. C = CLK buffered (ST is its complement). Minimum inverters;
* NOR PMOS 2x for the series pair. The whole chain adds ~0.5 ns at tt.
XMCP  C   ST  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN  C   ST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* K1 = NOR(C, K2D)
XMK1P1 K1P C   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMK1P2 K1  K2D K1P VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMK1N1 K1  C   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1N2 K1  K2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1BP K1B K1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1BN K1B K1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1DP K1D K1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1DN K1D K1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* K2 = NOR(ST, K1D)
XMK2P1 K2P ST  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMK2P2 K2  K1D K2P VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMK2N1 K2  ST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2N2 K2  K1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2BP K2B K2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2BN K2B K2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2DP K2D K2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2DN K2D K2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- static master-slave toggle flip-flop on K1/K2, D = SF (= S): toggles on rising CLK ----
* Each latch: a write TG into a storage node held by a 0.2 pF MIM, a full inverter that
* reads it, and a slow keeper (a long-L inverter, ~0.5 to 3 uA) that closes the loop
* through a feedback TG only while the write TG is off (feedback TG: NMOS K1B, PMOS K1;
* write TG: NMOS K1D, PMOS K1B: the feedback opens before the write starts and closes
* before it ends, at equal levels, so nothing fights). The capacitor, not the feedback,
* holds the state over any step the simulator takes at an edge: the keeper needs 60 to
* 400 ns to move the node halfway, so a held node cannot flip within one step (design
* notes 47); the keeper restores it against leakage (nA at ff_hot).
* Master: K1 phase M = D; slave: K2 phase S = MB = not M, so S toggles once per K2
* phase, i.e. per rising CLK edge.
XMWMN SF  K1D M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWMP SF  K1B M   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCM   M   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMMIP MB  M   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMIN MB  M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMKP MK  MB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMKN MK  MB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFMN MK  K1B M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMP MK  K1  M   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave: written from MB on K2, kept from SB while K2 is low; SB and SF drive the rest
XMWSN MB  K2D S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWSP MB  K2B S   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCS   S   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMSIP SB  S   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSIN SB  S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSFP SF  SB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSFN SF  SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKP SK  SB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKN SK  SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFSN SK  K2B S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFSP SK  K2  S   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- flip-flop outputs: A = SF (= S), AB = SB, both driven by full inverters of the slave
* ---- non-overlap: X1 = NOR(SB, P2D), X2 = NOR(SF, P1D); PH1 follows X1, PH2 follows X2 ----
* series PMOS 8x the NMOS: a fast X rise sets the PH rise edge and the gap; NMOS minimum
XMX1P1 X1P SB  VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMX1P2 X1  P2D X1P VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMX1N1 X1  SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX1N2 X1  P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2P1 X2P SF  VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMX2P2 X2  P1D X2P VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMX2N1 X2  SF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2N2 X2  P1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- phase 1 drivers: Y1 = not X1; PH1 = not Y1 via an always-on TG (matches the extra
* inverter of the PH1B path, skew << 1 ns); PH1B = not (not Y1) ----
XMY1P  Y1  X1  VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMY1N  Y1  X1  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT1N  Y1  VDD Y1T VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT1P  Y1  VSS Y1T VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMB1P  Y1B Y1  VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMB1N  Y1B Y1  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* output drivers: a line's ~75 fF in 0.14 to 0.20 ns, 10-90 % (ff_hot to ss_cold, the edge
* run of benches/clkgen.sp, row clk_edge; limit 5 ns, so they could shrink); PMOS 3x the
* NMOS, l=0.18 on every PMOS: an l=0.15 PMOS leaks ~116 nA/um at ff_hot, l=0.18 ~4 nA/um
XMD1P  PH1  Y1T VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD1N  PH1  Y1T VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1BP PH1B Y1B VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD1BN PH1B Y1B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- phase 2 drivers (mirror of phase 1) ----
XMY2P  Y2  X2  VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMY2N  Y2  X2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT2N  Y2  VDD Y2T VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMT2P  Y2  VSS Y2T VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMB2P  Y2B Y2  VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMB2N  Y2B Y2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMD2P  PH2  Y2T VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD2N  PH2  Y2T VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2BP PH2B Y2B VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD2BN PH2B Y2B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- delay chains PH1 -> P1D, PH2 -> P2D: four long-L inverters each, set the gap ----
* three l=4 stages (~5 ns each at tt) and a short one that squares the edge for the NOR:
* gap 18.5 ns at tt; taken from the driven PH line, so the other phase can only rise
* after this one has actually fallen
XMG1AP G1A PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1AN G1A PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1BP G1B G1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1BN G1B G1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1CP G1C G1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1CN G1C G1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1DP P1D G1C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1DN P1D G1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2AP G2A PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2AN G2A PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2BP G2B G2A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2BN G2B G2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2CP G2C G2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2CN G2C G2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2DP P2D G2C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2DN P2D G2C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- estimated wire loads ----
Cw_ST   ST   VSS 5f
Cw_C    C    VSS 5f
Cw_K1   K1   VSS 5f
Cw_K1B  K1B  VSS 5f
Cw_K1D  K1D  VSS 5f
Cw_K2   K2   VSS 5f
Cw_K2B  K2B  VSS 5f
Cw_K2D  K2D  VSS 5f
Cw_M    M    VSS 5f
Cw_MB   MB   VSS 5f
Cw_MK   MK   VSS 5f
Cw_S    S    VSS 5f
Cw_SB   SB   VSS 5f
Cw_SF   SF   VSS 5f
Cw_SK   SK   VSS 5f
Cw_X1   X1   VSS 5f
Cw_X2   X2   VSS 5f
Cw_Y1   Y1   VSS 5f
Cw_Y2   Y2   VSS 5f
Cw_Y1T  Y1T  VSS 5f
Cw_Y2T  Y2T  VSS 5f
Cw_Y1B  Y1B  VSS 5f
Cw_Y2B  Y2B  VSS 5f
Cw_P1D  P1D  VSS 5f
Cw_P2D  P2D  VSS 5f
Cw_PH1  PH1  VSS 20f
Cw_PH1B PH1B VSS 20f
Cw_PH2  PH2  VSS 20f
Cw_PH2B PH2B VSS 20f
.ends anicor_clkgen
