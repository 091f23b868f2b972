* anicor_amp: the shared first-stage load and the second stage of the DDA.
* Load per side 16 uA = 4 uA fixed + 12 uA set by VCMFB. The fixed part is small (a
* quarter) so that the CMFB alone can cut each load to 4 uA, well below the 8 uA that
* the signal pair alone delivers when the outputs sit at VDD and the feedback pair is
* off: the outputs then come back (second design review, case 1).
* Load devices are long (l = 16 fixed, l = 6 CMFB; strong inversion, gm/ID ~ 5..8) so that
* their gm, and with it their referred offset, 1/f and thermal noise, stay below the pairs'
* (review R12).
* Stage 2: CS NMOS with a PMOS source per side, Miller Cc with a nulling resistor; each
* PMOS source's gate is coupled to its driver's gate (push-pull above ~180..210 kHz, the
* ~300 k return with the ~2.8 pF on PG, design notes 84, 96) and held at IBP for DC by a
* poly resistor, so its DC current stays a mirror copy.
* The fixed load is re-mirrored in strong inversion from IBP, since a copy of the
* weak-inversion IBN unit would carry gm/ID ~ 25 and 4x the pairs' offset; IBN only sinks
* the cascode-gate follower's 0.25 uA. VCM (VDD/2 from the chip) sets the cascode gate.
* FBP/FBN (the feedback pair's gates, the divider taps) feed only the common-mode
* neutralisation capacitors onto D1/D2 (below).
* Hand-written.
.subckt anicor_amp D1 D2 FBP FBN OP ON VCMFB VCM IBP IBN VDD VSS

* ---- cascodes on the summed pair drains (D1, D2 -> G1, G2): the two pair drains and the
* ---- l=1 LVT pairs give only ~60..170 k on each node, ~28 dB; the cascode multiplies that
* ---- by its gm*ro so that stage 1 reaches ~43 dB at ff, 1.62 V, 105 C (design review R2).
* ---- pfet_01v8_lvt w=320 l=2 (0.07 uA/um at 21 uA, ff_hot: weak inversion, so it needs
* ---- little Vsd), body at its source; l=2 for its ro (gds 7.5 uS at 0.23 V of Vsd): stage 1
* ---- 42.7 dB at ff, 1.62 V, 105 C, where the pair and the cascode share ~0.43 V between the
* ---- pairs' sources (~0.96 V) and G1 (~0.53 V) (design notes 52, 99)
XMCA G1 VC D1 D1 sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
XMCB G2 VC D2 D2 sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
* ---- common-mode neutralisation of the feedback pair (review E1, design notes 94): the
* ---- feedback pair's gates follow the outputs' common mode, its common source TB follows
* ---- them, and the current TB's capacitance takes (the tails' gate-drain charge near the
* ---- triode edge, ~80 fF a unit at ss_cold, and the pair's n-well) is lost from D1 + D2:
* ---- a positive common-mode path through both stages. Four equal MIMs, FBP and FBN onto
* ---- each of D1 and D2, give D1 + D2 back that current: the taps' differential signal
* ---- cancels on each drain node (one cap from each tap), so the differential loop is
* ---- untouched but for 2 x 0.43 pF of load on the ~4 k cascode sources.
* ---- w=l=14.5 (0.43 pF at tt, 1.7 pF in all): with the divider's 1.5 pF MID bypass the
* ---- common-mode return ratio at ss_cold_lowrc, code 63, bridge at VDD/2 + 50 mV reads
* ---- 54.8 deg (0.36 pF: 53.2; 0.49 pF: 56.1; none: 41.8 with a gain margin of 8 dB), and
* ---- the gain margin at ff_hot, code 0, 20.0 dB (0.49 pF: 19.5) (extracted core, scratch
* ---- runs of the loop bench; design notes 99).
* ---- Bottom plate (c1, the first terminal) on the low-impedance D1/D2.
XCNP1 D1 FBP sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCNN1 D1 FBN sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCNP2 D2 FBP sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCNN2 D2 FBN sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* ---- cascode gate VC: an LVT NMOS follower from VCM (VDD/2, the bridge's common mode) in
* ---- weak inversion (w=25 l=0.5 at 0.25 uA, 1/8 of an IBN unit): VC = VCM - 0.32 V at ff,
* ---- 1.62 V, 105 C (D1 0.77 V: pair Vsd 0.19, cascode 0.24 at the bridge's VDD/2) and
* ---- VCM - 0.48 V at ss_cold (D1 1.02 V: pair 0.37, cascode 0.38), so D1 follows the
* ---- supply and the pairs' sources, not ground. w=25, not wider: the W/L = 480 pairs' Vsg
* ---- falls to 0.15 V at ff, 105 C, and D1 must sit low enough to leave them their Vsd
* ---- (design notes 99); wide and short with a small current so that its Vgs stays low and
* ---- moves little over the corners (design notes 52)
XNCF VDD VCM VC VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNCS VC IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- VC pull-down while G1 and G2 are both low. With the cascodes off (D1 below VC + |Vt|,
* ---- as at every start-up) their gates' accumulation capacitance to their bodies (D1/D2,
* ---- ~5 pF each) dragged VC up with D1 to VDD; XNCS alone (0.25 uA) let it fall at
* ---- ~0.05 V/us: both outputs stayed at VDD 4 to 10 us after the bias ran (notes 96). Two
* ---- pfet_01v8_lvt in series, gates G1 and G2, bodies at VDD: on only when both G are low
* ---- (that latch, or a bias not yet running), off at a chopper edge, where one G is kicked
* ---- down and the other up; they pull VC down to ~|Vt| and carry no current otherwise.
* ---- w=4 l=0.5: VC back below D1 - |Vt| within ~0.8 us (w=1 l=1: ~2 us)
XVHA VCH G1 VC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVHB VSS G2 VCH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- local strong-inversion bias for the fixed load: one IBP unit (2 uA) into a long diode
XPF NF IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNF NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- fixed load, 2 units of the NF diode (w=4 l=16, 2 uA a unit) a side: 4 uA
XLF1A G1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF1B G1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF2A G2 NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF2B G2 NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- CMFB load, 6 units of the CMFB diode (w=1.5 l=6, 2 uA a unit at balance) a side: 12 uA;
* ---- the VCMFB line's gate area sets the CM loop's second pole: w=1.5 l=6 keeps that area
* ---- small enough for pm_cm 50.3 deg at ff_hot, and long enough for the loads' ro; the
* ---- l=2 cascodes carry the open-loop gain (aol 83.8 dB at ff_hot) (design notes 53)
XLC1A G1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC1B G1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC1C G1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC1D G1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC1E G1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC1F G1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC2A G2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC2B G2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC2C G2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC2D G2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC2E G2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLC2F G2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- stage 2 drivers: nfet_01v8 W/L = 64 at 16 uA (gm ~300 uS at ff_hot); G1/G2 sit at Vgs,
* ---- ~0.55 V at ff, 1.62 V, 105 C, which leaves stage 1 its room: at W/L 32 the held gain
* ---- there moved 0.21 % with the bridge's common mode 50 mV low (the pairs' Vsd fell to
* ---- 0.13 V), 0.145 % at W/L 64; the long loads (Vdsat 0.33 V at ff_hot) stay saturated,
* ---- and the loads' lower Vds costs 0.4 dB of open-loop gain there (80.9 dB). l=1, since a
* ---- longer driver gives no more ro here (gds ~1.6 uS at ff_hot) for its larger gate
* ---- (design notes 52, 59)
XM6A OP G1 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=129.16 ps=129.16
XM6B ON G2 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=129.16 ps=129.16
* ---- stage 2 sources, 8 IBP units a side = 16 uA at DC (the divider draws < 1 uA of it),
* ---- gates PGA/PGB: IBP at DC, pushed with G1/G2 at the chopper edges (below)
XM7A1 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A2 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A3 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A4 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A5 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A6 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A7 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A8 OP PGA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B1 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B2 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B3 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B4 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B5 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B6 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B7 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B8 ON PGB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- push-pull at the chopper edges (review D3): at each phase change the output chopper
* ---- puts the other side's 5 pF, charged up to ~1.2 V away, on each core output; through Cc
* ---- the side pulled down kicks its G below the driver's threshold, and a class-A 16 uA
* ---- source alone cannot pull it back in time (design notes 84). A 2 pF MIM (31.6 x 31.6
* ---- um) couples each G onto its source's gates (~0.8 pF): a G kicked down turns its
* ---- source on hard while the other side's driver sinks. 2 pF for ff_hot, where the push
* ---- counts most (0.05 % left at 12 mV in; 1 pF left 0.08 %, design notes 84, 85)
XCBA G1 PGA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCBB G2 PGB sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* ---- DC return PGA/PGB -> IBP: res_high_po w=0.35 l=300, linear, so it conducts alike both
* ---- ways over PG's whole swing (the four nfet w=0.5 l=20 with gates at VDD before it
* ---- carried 896 nA at 0.6 V below IBP but at most 206 nA above it at ss_cold, 68 nA at
* ---- ff_hot: body effect, design notes 96). ~300 k (320 / 277 k at ss_cold / ff_hot), so
* ---- ~0.9 us with the ~2.8 pF on PG: long against a chopper edge's kick (gain_level as with
* ---- the 1.1 to 2.7 Mohm chain), short against a start-up, where the common-mode swing of
* ---- G1/G2 puts ~0.5 pC a side on PG that the return hands to IBP (the bias's 2 % came
* ---- 4 us later at ss_cold with 1 Mohm). At 100 k the coupling's corner (~570 kHz) sat
* ---- near the loops' crossovers: 1.2 deg less pm_diff, 1.7 less pm_cm (design notes 96)
XRBA PGA IBP VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBB PGB IBP VSS sky130_fd_pr__res_high_po w=0.35 l=300

* ---- Miller compensation: f_cl = beta gm_fb / (2 pi Cc) ~ 127 kHz with beta = 1/105 and
* ---- gm_fb ~ 120 uS -> Cc ~ 1.45 pF (MIM 27 x 27 um, 2 fF/um^2). Nulling resistor ~ 1/gm6
* ---- (~4 k) moves the RHP zero out: 6 k of res_high_po (w=1, 18 squares).
XCCA OP ZA sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRZA ZA G1 VSS sky130_fd_pr__res_high_po w=1 l=18
XCCB ON ZB sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRZB ZB G2 VSS sky130_fd_pr__res_high_po w=1 l=18

* ---- estimated wire loads ----
Cw_NF NF VSS 10f
Cw_VC VC VSS 10f
Cw_G1 G1 VSS 15f
Cw_G2 G2 VSS 15f
Cw_OP OP VSS 30f
Cw_ON ON VSS 30f
Cw_ZA ZA VSS 5f
Cw_ZB ZB VSS 5f
Cw_PGA PGA VSS 10f
Cw_PGB PGB VSS 10f
Cw_VCH VCH VSS 2f
.ends anicor_amp
