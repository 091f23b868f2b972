#!/usr/bin/env python3
"""Types out cells/anicor_divider.sp, the R2/R1 feedback divider with its 6-bit trim.

The divider is regular (33 + 16 unit resistors a half, 21 trim units a half, six
binary-scaled transmission gates), so this script writes the netlist; the sizes and their
reasons are the constants below and the comments it writes beside each device. Run
`python3 cells/gen_divider.py` from the project root after any change and commit both files.

Gain law (the held loop, per half): G_dc(c) = 1 + R2 / R1_eff(c),
R1_eff(c) = (1 - K) R1 + (K R1 || RLSB / c), c = TRIM[5:0] (TRIM0 the LSB).
RLSB includes the switch: bit b is 2^(3-b) trim units in series (or 2^(b-3) in parallel)
plus 2^b unit gates in parallel, so every bit is RLSB / 2^b with the same Ron/R.
anicor/trim.py carries the same constants (R2, R1, K, RLSB).
"""
import argparse
from pathlib import Path

# ---- sizes ---------------------------------------------------------------------------
W_RES = 1.0        # um, res_high_po width for every resistor (matching vs. parasitic C)
L_UNIT = 45.01     # um, main unit 15.00 k at tt 27 C (head 299 + 324.8 ohm/um body)
L_TRIM = 54.785    # um, trim unit Rt4 = 18.18 k at tt; 8 Rt4 + Ron_unit(tt) = RLSB (fitted in sim)
N_R2 = 33          # R2 = 33 x 15 k = 495 k
N_R1A = 4          # FBP..tap: 4 units in parallel = 3.75 k   (3/4 of R1)
N_R1B = 12         # tap..MID: 12 units in parallel = 1.25 k  (K = 1/4 of R1)
W_SW = 2.0         # um, unit gate finger (nfet_lvt and pfet_lvt each); bit b has 2^b fingers.
#                    Sized against MID's capacitance, not for Ron/R <= 1 %: every gate sits on a
#                    node that follows MID in common mode (through 1.25 k), and a pfet with its
#                    well on the tap adds its whole oxide capacitance there even when off.
#                    W_SW = 12 gives Ron/R 0.44 % at ss_cold but 5.2..8.4 pF on MID (pole
#                    76..121 kHz); W_SW = 2 gives 0.95 % (tt) .. 3.9 % (ss_cold) and 1.5..2.2 pF.
#                    The switch is part of the law (RLSB = 8 Rt4 + Ron_unit at tt); the law error
#                    is 0.16 % at code 63 at ss_cold, 0.08 % at ss 27 C 1.62 V.
L_SWN = 0.15       # um, nfet_01v8_lvt minimum length
L_SWP = 0.35       # um, pfet_01v8_lvt minimum length
PWELL = "tap"      # pfet wells on the tap (no body effect) or on VDD
C_BYP_W = 27.2     # um, MIM side: 27.2 x 27.2 um ~ 1.50 pF at 2.03 fF/um^2

# trim unit arrangement per bit: (count, 'series' | 'parallel') of Rt4 units
TRIM_CHAIN = {5: (4, "parallel"), 4: (2, "parallel"), 3: (1, "series"),
              2: (2, "series"), 1: (4, "series"), 0: (8, "series")}


def mos_geom(w_total: float, nf: int) -> str:
    """ad/as/pd/ps for nf fingers of w_total/nf each; shared inner diffusions halve them."""
    wf = w_total / nf
    regions = (nf + 1) / 2.0          # drain or source regions per terminal, averaged
    a = regions * wf * 0.29
    p = regions * 2.0 * (wf + 0.29)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def res(name: str, a: str, b: str, l: float, why: str) -> str:
    return (f"X{name} {a} {b} VSS sky130_fd_pr__res_high_po w={W_RES:g} l={l:g}"
            f"   $ {why}")


def half(side: str, out: str, fb: str, pwell: str) -> list[str]:
    s = side.lower()
    tap = f"tap{s}"
    lines = [f"* ---- half {side}: {out} -R2- {fb} -R1(3/4)- {tap} -R1(1/4)- MID, trim {tap}..MID ----"]
    # R2: 33 units in series
    nodes = [out] + [f"r2{s}_{i}" for i in range(1, N_R2)] + [fb]
    for i in range(N_R2):
        why = ("R2 unit 15 k, same unit as R1 so R2/R1 tracks heads, tc and corners"
               if i == 0 else "R2 unit")
        lines.append(res(f"R2{side}_{i + 1:02d}", nodes[i], nodes[i + 1], L_UNIT, why))
    # R1 upper 3/4
    for i in range(N_R1A):
        lines.append(res(f"R1A{side}_{i + 1}", fb, tap, L_UNIT,
                         "R1 upper: 4 units in parallel = 3.75 k" if i == 0 else "R1 upper"))
    # R1 lower 1/4
    for i in range(N_R1B):
        lines.append(res(f"R1B{side}_{i + 1:02d}", tap, "MID", L_UNIT,
                         "R1 lower: 12 units in parallel = 1.25 k (tap at K = 1/4)"
                         if i == 0 else "R1 lower"))
    # trim bits
    for b in range(6):
        n = 2 ** b
        top = f"t{s}{b}"
        wn = W_SW * n
        lines.append(
            f"XMN{side}{b} {tap} TT{b} {top} VSS sky130_fd_pr__nfet_01v8_lvt w={wn:g} l={L_SWN:g} "
            f"nf={n} {mos_geom(wn, n)}   $ bit {b}: {n} unit fingers of {W_SW:g} um (scaled with "
            f"its conductance); lvt: only ~0.8 V of gate drive at VDD/2")
        lines.append(
            f"XMP{side}{b} {tap} TB{b} {top} {tap if pwell == 'tap' else 'VDD'} sky130_fd_pr__pfet_01v8_lvt w={wn:g} l={L_SWP:g} "
            f"nf={n} {mos_geom(wn, n)}   $ bit {b}: well on the tap (no body effect); "
            f"Ron/R 0.95 % tt, 3.9 % ss_cold, in RLSB")
        count, kind = TRIM_CHAIN[b]
        if kind == "parallel":
            for i in range(count):
                why = (f"bit {b}: {count} trim units in parallel = RLSB/{n} less the gate"
                       if i == 0 else f"bit {b}")
                lines.append(res(f"RT{side}{b}_{i + 1}", top, "MID", L_TRIM, why))
        else:
            chain = [top] + [f"t{s}{b}_{i}" for i in range(1, count)] + ["MID"]
            for i in range(count):
                why = (f"bit {b}: {count} trim unit(s) in series = RLSB/{n} less the gate"
                       if i == 0 else f"bit {b}")
                lines.append(res(f"RT{side}{b}_{i + 1}", chain[i], chain[i + 1], L_TRIM, why))
    return lines


def main() -> None:
    global W_SW
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--wsw", type=float, default=W_SW, help="unit gate finger, um")
    ap.add_argument("--pwell", choices=("tap", "vdd"), default=PWELL)
    ap.add_argument("--out", default=str(Path(__file__).resolve().parent / "anicor_divider.sp"))
    args = ap.parse_args()
    W_SW = args.wsw
    L = []
    L.append("* anicor_divider: R2/R1 feedback divider of the core output with 6-bit R1 trim")
    L.append("* GENERATED by cells/gen_divider.py -- edit the script, not this file.")
    L.append("*")
    L.append("* Per half: R2 = 495 k (OP..FBP), R1 = 5 k (FBP..MID) split at a tap K = 1/4 of R1")
    L.append("* from MID; binary conductances RLSB/2^b, each behind a transmission gate, sit from")
    L.append("* the tap to MID. Differentially the tap is a ~1 k node; in common mode it follows")
    L.append("* MID through 1.25 k, so the gate capacitance loads the MID sense pole (W_SW).")
    L.append("*   G_dc(c) = 1 + R2/R1_eff(c), R1_eff(c) = 3750 + (1250 || RLSB/c),")
    L.append("*   RLSB = 8 Rt4 + Ron_unit = 145.40 k + 1.38 k = 146.79 k at tt (G_dc(32) = 105.6);")
    L.append("*   the gates are part of the law: Ron/R 0.95 % at tt, 3.6..3.9 % at ss_cold.")
    L.append("* One main unit (res_high_po w=1 l=45.01, 15 k) builds R2 and R1, so heads, tc and")
    L.append("* process corners cancel in R2/R1; the trim unit (l=54.785, 18.2 k) is as long, so")
    L.append("* its head fraction (1.6 % vs 2.0 %) tracks too. TRIM pins are static levels;")
    L.append("* two inverters a bit make the true (TT) and complementary (TB) gate drive.")
    L.append("* Bypass MIMs OP..MID and ON..MID (1.5 pF each) let MID follow the output common")
    L.append("* mode above the MID sense pole (CMFB phase margin), so that the CMFB path keeps its")
    L.append("* phase where the feedback pair's tail conductance, a positive common-mode path, is")
    L.append("* largest: at ss, 1.62 V, -40 C, R and C low, bridge at VDD/2 + 50 mV, code 63 the")
    L.append("* common-mode return ratio reads 54.8 deg with 1.5 pF and the 0.43 pF neutralisation")
    L.append("* of anicor_amp (1 pF with 0.49 pF: 45.1 deg; 2 pF with 0.36 pF: 57.1 deg).")
    L.append("* Differentially MID is a virtual ground, so each adds 1.5 pF to OP/ON's load, which")
    L.append("* costs chopped gain at the largest levels at ff, 1.62 V, 105 C: -0.156 % at 12 mV in,")
    L.append("* against -0.149 % with 1 pF and -0.163 % with 2 pF (extracted core; design notes 99).")
    L.append(".subckt anicor_divider OP ON FBP FBN MID TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS")
    L += half("P", "OP", "FBP", args.pwell)
    L += half("N", "ON", "FBN", args.pwell)
    L.append("* ---- gate drive: TRIMb -> TBb (complement, pfet gates) -> TTb (true, nfet gates) ----")
    for b in range(6):
        L.append(f"XIAN{b} TB{b} TRIM{b} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                 f"{mos_geom(0.42, 1)}   $ static inverter, minimum size: no speed needed")
        L.append(f"XIAP{b} TB{b} TRIM{b} VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                 f"{mos_geom(0.84, 1)}   $ 2x nfet width for a mid-rail threshold")
        L.append(f"XIBN{b} TT{b} TB{b} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                 f"{mos_geom(0.42, 1)}   $ second inverter: true drive, pin sees one gate")
        L.append(f"XIBP{b} TT{b} TB{b} VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                 f"{mos_geom(0.84, 1)}")
    L.append("* ---- common-mode bypass of the MID sense node ----")
    L.append(f"XCBP MID OP sky130_fd_pr__cap_mim_m3_1 w={C_BYP_W:g} l={C_BYP_W:g}"
             "   $ 1.5 pF, bottom plate (c1) on the driven output")
    L.append(f"XCBN MID ON sky130_fd_pr__cap_mim_m3_1 w={C_BYP_W:g} l={C_BYP_W:g}"
             "   $ matched to XCBP so the differential signal cancels at MID")
    L.append("* ---- estimated wire loads ----")
    for s in "pn":
        for i in range(1, N_R2):
            L.append(f"Cw_r2{s}_{i} r2{s}_{i} VSS 5f")
        L.append(f"Cw_tap{s} tap{s} VSS 20f")
        if args.pwell == "tap":
            cwell = 10 + 12.5 * W_SW   # fF: nwell ~ (W_SW + 2) x 1 um a finger plus edges, 63 fingers
            L.append(f"Cw_tap{s}_well tap{s} VSS {cwell:.0f}f   $ pfet nwells on the tap, to substrate")
        for b in range(6):
            L.append(f"Cw_t{s}{b} t{s}{b} VSS 10f")
            count, kind = TRIM_CHAIN[b]
            if kind == "series":
                for i in range(1, count):
                    L.append(f"Cw_t{s}{b}_{i} t{s}{b}_{i} VSS 5f")
    for b in range(6):
        L.append(f"Cw_tb{b} TB{b} VSS 10f")
        L.append(f"Cw_tt{b} TT{b} VSS 10f")
    L.append(".ends anicor_divider")
    out = Path(args.out)
    out.write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    main()
