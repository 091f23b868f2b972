* anicor_clkgen: chopper clock generator (hand-written)
*
* CLK (20 kHz bench clock, any duty 30..70 %) -> Schmitt input buffer -> static
* master-slave toggle flip-flop clocked on the rising CLK edge only (each chopper phase
* lasts exactly one CLK period, so the phases are 50 % whatever CLK's duty) ->
* cross-coupled NOR non-overlap generator with long-L delay chains -> drivers for
* PH1/PH1B/PH2/PH2B (about 0.3 pF of transmission-gate gates on each line).
*
* Ports: CLK in; PH1 PH2 non-overlapping phases (TG NMOS gates); PH1B PH2B their
* complements (TG PMOS gates); VDD VSS.
*
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8, l in um (kit scale=1u).
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), one finger each.
*
* Start-up: the flip-flop has no reset and, with CLK steady, both latches hold, so any
* rail state of M and S is a valid start (the divider only has to toggle). Newton from
* all nodes at 0 V reaches a rail state at tt, ss_cold and ff_hot (design note 44);
* source stepping can stop near the slave's metastable point (S ~ VDD/2): the clkgen
* bench prints no count from such a .op.
*
* Simulation: ngspice's transient does not always cut its step at the CLK edge (at some
* edges its first step after the edge start is 2 to 8 ns, at any maximum step), and
* one Newton solve across the edge then sees the whole causal chain at once.  A latch
* that is already closed can take, in that solve, the value it would only be given later
* (design notes 40 to 45).  Hence each latch here is open only from its CLK edge until
* a delay after it (CW), and closed for microseconds at the other edge.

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

* ---- local two-phase clock of the flip-flop ----
* C = CLK buffered (ST is its complement). CW = C delayed by six l=4 inverters (the
* window: K2 stays high ~38 ns at tt), SW its complement. K1 (master writes) =
* NOR(C, K2D, SW): from the falling CLK edge until CW has followed it; K2 (slave writes) =
* NOR(ST, K1D, CW): from the rising edge until CW has followed it. So at either CLK edge
* the other latch has been closed for microseconds (design note 45); the cross-coupled
* K1D/K2D still keep the two phases apart. No memory: one DC state for each CLK level.
* Minimum inverters; NOR PMOS 2.52 (three in series, 6x the NMOS), NMOS minimum.
XMCP C ST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN C ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDAP DA C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDAN DA C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDBP DB DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDBN DB DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDCP DC DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDCN DC DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDDP DD DC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDDN DD DC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDEP DE DD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDEN DE DD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDFP DF DE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWDFN DF DE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWXP SW DF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWXN SW DF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWYP CW SW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWYN CW SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* K1 = NOR(C, K2D, SW)
XMK1P1 K1P C VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK1P2 K1Q K2D K1P VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK1P3 K1 SW K1Q VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK1N1 K1 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1N2 K1 K2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1N3 K1 SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1BP K1B K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1BN K1B K1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1DP K1D K1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1DN K1D K1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* K2 = NOR(ST, K1D, CW)
XMK2P1 K2P ST VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK2P2 K2Q K1D K2P VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK2P3 K2 CW K2Q VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMK2N1 K2 ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2N2 K2 K1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2N3 K2 CW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2BP K2B K2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2BN K2B K2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2DP K2D K2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2DN K2D K2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- static master-slave toggle flip-flop on K1/K2, D = SF (= S): toggles on rising CLK ----
* Each latch regenerates: a write TG into the storage node, a storage inverter that reads
* it, and a feedback clocked inverter from the inverter's output back onto the node, on
* only while the write TG is off (feedback: PMOS clock K1, NMOS clock K1B; write TG:
* NMOS K1D, PMOS K1B: the feedback's pull-up opens on K1 before the write starts, its
* pull-down closes with the write's PMOS, at equal levels, when the write ends). The
* clock devices sit at the rails, so a held latch has no floating stack node. Nothing
* fights a write and no capacitor holds a state: a held node is driven by its feedback.
* Master: K1 phase M = D; slave: K2 phase S = MO = not M, so S toggles once per K2
* phase, i.e. per rising CLK edge.
* Sizes: storage inverters 2:1 (threshold near VDD/2, equal noise margins for both held
* states); feedback stacks 1.68/0.84 a device, i.e. as strong as the storage inverter, so
* a held node is tied to its rail by a full-strength inverter (a feedback of half this
* width, or a storage inverter skewed 4:1 for start-up, let a held latch flip at ff_hot:
* design note 43).
XMWMN SF  K1D M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWMP SF  K1B M   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMIP MB  M   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMIN MB  M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMP1 MFP K1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMFMP2 M  MB  MFP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMFMN2 M  MB  MFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFMN1 MFN K1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master output buffer MO = not M, outside the master's loop: the slave's write TG (and
* the charge of S) lands on MO, never on the master's storage pair (design note 42)
XMMOP MO  M   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMON MO  M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: written from MO on K2, fed back from SB while K2 is low; SB and SF drive the rest
XMWSN MO  K2D S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWSP MO  K2B S   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSIP SB  S   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSIN SB  S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFSP1 SFP K2  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMFSP2 S  SB  SFP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMFSN2 S  SB  SFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFSN1 SFN K2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output buffer SF = not SB (D of the master, and the non-overlap NOR of phase 2)
XMSFP SF  SB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSFN SF  SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* output drivers: 0.3 pF in 0.65 ns at ss_cold (limit 5 ns; could shrink); PMOS 3x the NMOS,
* l=0.18 on every PMOS: an l=0.15 PMOS leaks ~116 nA/um at ff_hot, l=0.18 ~4 nA/um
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
Cw_CW   CW   VSS 5f
Cw_SW   SW   VSS 5f
Cw_K2   K2   VSS 5f
Cw_K2B  K2B  VSS 5f
Cw_K2D  K2D  VSS 5f
Cw_M    M    VSS 5f
Cw_MB   MB   VSS 5f
Cw_MO   MO   VSS 5f
Cw_S    S    VSS 5f
Cw_SB   SB   VSS 5f
Cw_SF   SF   VSS 5f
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
