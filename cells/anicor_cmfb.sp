* anicor_cmfb: common-mode feedback amplifier. MID (the divider's centre tap, the core
* output's common mode) against the input common mode, sensed at the gates of split
* devices on CMP/CMN (the macro's INP/INN); output VCMFB, the gate line of the 12 uA a side
* of CMFB-controlled load in anicor_amp.
* Why the input common mode and not VCM: the feedback pair's common mode is MID's, the
* signal pair's is the bridge's; the DDA's gain follows the ratio of the two pairs' tail
* currents, and with ~0.19 V of tail Vsd at ss_cold a 50 mV difference of the two common
* modes moved the held gain by 1.4 % (design notes 50). Holding MID at the input common
* mode keeps both tails at one Vsd whatever the bridge's common mode. The core output's
* (and OUTP/OUTN's) common mode is then the bridge's, not VCM.
* The fast pair's currents meet in one PMOS load (DA, DB); DB's current is mirrored 1:1
* onto VCMFB, the slow path adds its own bounded current there, and a fixed 2.5 uA sink
* takes some off, so the VCMFB diode carries 4 + 2.5 - 2.5 = 4 uA at balance:
*   MID up -> I(MB) down and VI up -> VCMFB down -> less load -> D1, D2 up -> OP, ON down.
* - fast pair MA/MB: two 4 uA tails joined by RDEG = 121 k, gm_eff ~7.2 uS; it alone sets
*   the CM crossover (~0.6..1.1 MHz), below the VCMFB and stage-2 poles.
* - slow path: an integrator (pair MIA/MIB into the high-impedance node VI on CI) whose
*   output steers at most 3.5 uA (about 2.5 uA at balance) into the VCMFB diode. Its DC
*   gain removes the systematic current errors (tails at Vds 0.2..0.4 V against the IBN
*   diode at 0.64 V, P tails against N loads). Its PI zero (~40 kHz) sits far below the
*   CM crossover.
* Large signal, MID above the input CM: at +0.1 V of bridge CM and ss_cold both core tails
* keep only 0.10 V of Vsd, so 0.1 V of MID above the input CM cuts the feedback pair off,
* and the common-mode loop has a second, latched balance unless the CMFB has taken off
* the feedback pair's whole share (~5.6 uA a side there, 1.9 uA on VCMFB) by then. The
* fast pair gives ~0.7 uA of it in 0.1 V; the integrator, which runs to its rail for any
* lasting error, gives the rest by cutting MCT's 2.5 uA (1.7 uA at ss_cold), and with
* the sink the CMFB load can fall to zero, leaving the fixed 4 uA a side (design notes
* 55, 56). MID far below: 8 + 3.5 - 2.5 = 9 uA, 4 + 27 = 31 uA of load a side.
* Authority: the fast pair steers +-4 uA, the slow path +1 / -2.5 uA, so with the fast
* pair fully steered one way and the lagging integrator the other, the load still moves
* the fast pair's way. With equal authority (an earlier slow pair with a 4 uA tail) the
* two cancelled at the extremes and a mismatch sample at ss_cold ran a 180 kHz
* common-mode relaxation oscillation (design notes 26).
* Hand-written.
.subckt anicor_cmfb MID CMP CMN VCMFB IBN VDD VSS

* ---- fast pair tails: 2 IBN units (nfet w=8 l=2, 4 uA) a side: the fast pair's authority
* ---- (+-4 uA) stays above the slow path's 2.5 uA cut (design notes 26, 56)
XTA1 SA IBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTB1 SB IBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- degeneration between the sources: 121 k of res_high_po (w=1, 370 squares) keeps
* ---- gm_eff = 1 / (R + 2 / gm) at the 2 uA tails' 100 k value at ff_hot, where pm_cm is
* ---- thinnest (the 4 uA pair's 2/gm is ~21 k smaller); 200 k lowered the crossover but
* ---- the MID and slow-path lags ate the gain; 30 k doubled it (pm_cm 17 deg at ff_hot)
XRDEG SA SB VSS sky130_fd_pr__res_high_po w=1 l=370

* ---- pair: LVT w=4 l=1 (Vgs ~0.6 V at ss_cold leaves its tail 0.2 V below a 0.81 V CM);
* ---- its offset moves the output CM only
* ---- each side two halves w=2: the reference side's gates on CMP and CMN average the input
* ---- common mode (the 1 mV differential cancels to first order); the MID side is split the
* ---- same way so that both sides are the same devices
XMA1 DA MID SA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 DA MID SA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 DB CMP SB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 DB CMN SB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- slow path: an integrator with bounded authority (replaces the slow pair behind a
* ---- 2 M / 5 pF low-pass, whose DC gain left MID 9 mV low at ss_cold, see design notes).
* ---- Integrating pair MIA (MID) / MIB (CMP, CMN), 0.25 uA tail, PMOS mirror load: VI is a
* ---- high-impedance node on CI, so MID holds at the input CM to within its offset.
* ---- MID up -> MIA takes more -> PIB sources more -> VI up -> MCT steers less into VCMFB.
* ---- tail: nfet w=1 l=4 against the IBN unit w=4 l=2 (1/8): 0.25 uA; slews CI at 0.05 V/us
XTI  SI  IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- pair: LVT w=2 l=16 (W/L 1/8, moderate inversion at 0.125 uA): gm ~1 uS (an
* ---- estimate) keeps the PI zero near 40 kHz, far below the ~1 MHz CM crossover;
* ---- WL 32 um2 for its offset
* ---- split in halves w=1 like the fast pair, the reference side on CMP and CMN
XMIA1 DI MID SI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIA2 DI MID SI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB1 VI CMP SI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB2 VI CMN SI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- mirror load: LVT w=2 l=16 at 0.125 uA, near MCT's current density, so at balance
* ---- VI ~ DI and the pair's drains match: a first cut with an NMOS steering device left
* ---- VI 0.7 V below DI and MID 5 mV high at ff_hot
XPIA DI  DI  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPIB VI  DI  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- CI: 4 pF MIM plus MCT's gate (~1.5 pF); gm / C ~ 2*pi * 30 kHz. 0.3 of it to VDD
* ---- (24.5 x 24.5 um), 0.7 to VSS (40 x 35 um), alike for the loop: a fast supply ramp
* ---- leaves VI near 0.3 VDD + 0.1 V (0.60 V at ss_cold, balance 0.59 V), where with all of
* ---- CI to VSS it started at 0.16 V, MCT steered its whole 3.5 uA, and MID stayed high
* ---- until the 0.25 uA tail had slewed VI 0.4 V (design notes 96)
XCIT VI VDD sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCI VI VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=35
* ---- bounded steering into the VCMFB diode: MCT (gate VI, LVT w=16 l=16) in series with
* ---- MLM, a 7:4 copy of the local PMOS bias diode PBD, at most 3.5 uA. At balance ~2.5 uA
* ---- flows, 2.5x the mirror load's density: VI sits below DI (0.39 V at ff, 1.62 V, 105 C)
* ---- and MID 2 to 3 mV below the input CM (design notes 56, open); the slow path moves
* ---- VCMFB by +1 / -2.5 uA, less than the fast pair's +-4 uA either way
XMLM SLP PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMCT VCMFB VI SLP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- local PMOS bias (the cell has no IBP port): one IBN unit (2 uA) into diode PBD
XBN  PB  IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBD PB  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- PMOS loads: MA's a plain diode, MB's a diode mirrored 1:1 into the VCMFB branch.
* ---- LVT, w=20 l=4 (Vsg ~0.5 V at ss_cold): a pfet_01v8 diode (|Vth| ~1.04 V) pulled DA
* ---- down to the pair's source with MID at VDD, MA went triode and MB stayed on: the
* ---- CMFB could not let go.
XPA DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB DB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC VCMFB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- fixed sink on VCMFB, 1.25 IBN units (nfet w=5 l=2, 2.5 uA): the offset that lets the
* ---- CMFB load fall to zero when MB and MCT are both off (design notes 56)
XSV VCMFB IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- VCMFB diode: 2 units of the CMFB load (nfet w=1.5 l=6), so 4 uA here gives 2 uA a
* ---- unit, 12 uA in each side's 6 load units. w=1.5 l=6: the VCMFB gate area sets the CM
* ---- loop's second pole (design notes 53)
XNC1 VCMFB VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNC2 VCMFB VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- estimated wire loads ----
Cw_SA SA VSS 5f
Cw_SB SB VSS 5f
Cw_SI SI VSS 5f
Cw_SLP SLP VSS 5f
Cw_PB PB VSS 5f
Cw_DI DI VSS 5f
Cw_VI VI VSS 10f
Cw_DA DA VSS 5f
Cw_DB DB VSS 5f
Cw_VCMFB VCMFB VSS 20f
.ends anicor_cmfb
