#!/usr/bin/env python3
"""anicor_core, drawn: both choppers, both input pairs and their matched tails (SKY130).

Draws cells/anicor_core.sp device by device (LVS merges the fingers of a device):
  python3 layout/anicor_core.py [--out build/gds/anicor_core.gds]

Floorplan, top to bottom (x = 0 is the axis of symmetry of everything that matches):
  choppers   one NMOS row (PH1/PH2 gates) over one PMOS row (PH1B/PH2B) in a VDD well;
             the input chopper centred on x = 0, the output chopper to its right.
  pair array four rows of LVT PMOS, 20 um fingers, gates on top, bus tracks below, a well
             tie strip above and below each row (LU.3 with 20 um fingers):
               r3  TA well  M1A M1B M1B M1A
               r2  TB well  M2A M2B M2B M2A
               r1  TB well  M2B M2A M2A M2B
               r0  TA well  M1B M1A M1A M1B
             with a dummy finger at each row end. Each device has two units in a TA (or
             TB) row and two in the other one, mirrored about x = 0 and about the middle
             of the array, so all four devices share one centroid (the array centre): a
             linear gradient in x or y shifts them alike. The signal pair's two rows are
             the outer ones and the feedback pair's the inner ones, so both pairs span the
             same height about the same centre. Each pair sits in its own n-well tied to
             its tail node (TA: r0 and r3, TB: r1 and r2 in one well), the schematic's body.
  tails      eight rows of drain-sharing finger pairs, gate IBP, in one VDD well, one TA
             pair (a) and one TB pair (b) a row: a b / b a / b a / a b, twice, bottom to
             top, dummies at the row ends, so both tails again share one centroid (the
             block's centre) in x and in y. An n-tap strip under the lowest row ties the
             well there (LU.3: the 21 um fingers' lower half is otherwise over 15 um from
             a tie; each higher row has the strip of the row below within 3 um).
Routing: every source/drain column is a vertical metal1 strap down to horizontal metal2
tracks under its row; gates are joined in poly and metal1 bars above the diffusion and
strapped up to metal2 tracks; vertical metal3 trunks join a net's tracks across rows.
The trunks sit in mirrored pairs about x = 0: FBP/FBN at -/+0.645, SP/SN at -/+1.935,
D1/D2 at -/+3.225, TA and TB each on both sides (+-5.805, +-7.095). SP and SN, FBP and FBN,
D1 and D2 are thus mirror images: equal tracks, equal trunk lengths, equal via counts.
Which of a row's two gate tracks (or two drain tracks) lies nearer the diffusion
alternates from row to row, so each net of a pair has one near and one far track.
The input chopper is itself mirror-symmetric: its columns are INP | SP | INN | SN | INP
(switches PH1, PH2, PH1, PH2), so SP and SN are inner columns, mirrored about the INN
column at x = 0, each between one PH1 and one PH2 switch; their track is split at x = 0
into an SP half and an SN half.
Rules are the kit's (Magic's sky130A.tech full rules and the KLayout deck); the numbers
below keep each rule with a margin. All sizes in um, snapped to the 5 nm grid.
"""
import argparse
import pathlib

import gdstk

# ---- device sizes (cells/anicor_core.sp). A change of the tails is one line here. ----
PAIR_W, PAIR_L, PAIR_UNITS = 120.0, 1.0, 4     # pfet_01v8_lvt, 4 units a device
PAIR_NF = 6                                    # fingers a unit: 20 um each
TAIL_W, TAIL_L, TAIL_UNITS, TAIL_NF = 42.0, 8.0, 8, 2  # pfet_01v8 units a tail, fingers a unit
TAIL_PAIRS_ROW = 2                             # drain-sharing finger pairs a tail row (a, b)
TG_WN, TG_LN, TG_WP, TG_LP = 2.0, 0.15, 2.0, 0.35      # LVT transmission gates

# ---- kit layers (GDS layer, datatype) ----
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# ---- rule-derived dimensions ----
GRID = 0.005
SD = 0.29          # source/drain column: licon 0.17 + 2 x 0.06 to the gates (licon.11 0.055)
ENDCAP = 0.2       # poly past the diffusion (poly.8 0.13)
GB = 0.30          # diffusion edge to the gate bar (licon.14 0.19 to the bar's licon)
BAR = 0.35         # gate bar height: licon 0.17 + 2 x 0.09 of poly (licon.8a 0.08)
STRAP = 0.26       # metal1 strap: via 0.15 + 2 x 0.055 (via.4a); mcon needs 0.23
TRACK = 0.30       # metal2 track width
PITCH = 0.60       # metal2 track pitch
TRUNK = 0.40       # metal3 trunk width (via2 0.2 + 2 x 0.065 is 0.33)
IMPLANT = 0.125    # nsdm/psdm past the diffusion (nsd.5a / psd.5a)
WELL = 0.30        # n-well past a p diffusion or an n tap (nwell.5 0.18)
TAPW = 0.41        # tap column: licon 0.17 + 2 x 0.12 (licon.7)
TAPGAP = 0.30      # tap to diffusion (difftap.3 0.27)
LVT = 0.18         # lvtn past the gates (lvtn.4b)


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """A cell and the few primitives that the floorplan needs."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def label(self, metal, text, x, y):
        """A port (or probed inner net) on metal: the text on the label purpose over a small pin."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[metal][0], texttype=LABEL[metal][1]))
        self.cell.add(gdstk.rectangle((snap(x - 0.07), snap(y - 0.07)), (snap(x + 0.07), snap(y + 0.07)),
                                      layer=PIN[metal][0], datatype=PIN[metal][1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred in it."""
        def place(a, b):
            n = max(1, int((b - a + space + 1e-9) // (size + space)))
            start = a + (b - a - (n * size + (n - 1) * space)) / 2
            start = GRID * round(start / GRID)
            return [start + i * (size + space) for i in range(n)]
        for x in place(x0, x1):
            for y in place(y0, y1):
                self.box(layer, x, y, x + size, y + size)

    # -- contacts and vias
    def contact_column(self, xc, y0, y1, active=True):
        """licons on [y0, y1] (already inside their diffusion or tap), li over them, mcons on
        the li and a metal1 strap over the mcons. Returns the metal1 strap's y range."""
        self.cuts("licon", xc - 0.085, y0, xc + 0.085, y1, 0.17, 0.17 if active else 0.17)
        self.box("li", xc - 0.085, y0 - 0.08, xc + 0.085, y1 + 0.08)
        self.cuts("mcon", xc - 0.085, y0, xc + 0.085, y1, 0.17, 0.19)
        self.box("met1", xc - STRAP / 2, y0 - 0.06, xc + STRAP / 2, y1 + 0.06)
        return y0 - 0.06, y1 + 0.06

    def strap(self, x, y0, y1):
        self.box("met1", x - STRAP / 2, y0, x + STRAP / 2, y1)

    def via(self, x, y):
        """metal1 to metal2, with the enclosures on both metals (via.4a/5a, m2.4/5)."""
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        """metal2 to metal3 (via2.4 0.04/0.085, m3.4 0.065)."""
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y):
        """metal1 to metal3 at one point."""
        self.via(x, y)
        self.via2(x, y)

    def track(self, x0, x1, y):
        self.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)

    def trunk(self, x, y0, y1):
        self.box("met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)

    # -- transistors
    def mos_row(self, x0, y0, w, l, sd, ngates, ptype, lvt, bar_side):
        """ngates gates over one diffusion strip [x0, ...] x [y0, y0 + w], columns of width sd
        between and outside them, contacted; implant and lvtn drawn. Poly runs from the
        endcap on one side to the gate bars on bar_side (+1 above, -1 below).
        Returns (column centres, gate (x0, x1) spans, metal1 y range of the columns)."""
        pitch = sd + l
        x1 = x0 + ngates * pitch + sd
        self.box("diff", x0, y0, x1, y0 + w)
        self.box("psdm" if ptype else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + w + IMPLANT)
        cols = [x0 + sd / 2 + k * pitch for k in range(ngates + 1)]
        gates = [(x0 + sd + k * pitch, x0 + sd + k * pitch + l) for k in range(ngates)]
        far = y0 - ENDCAP if bar_side > 0 else y0 + w + ENDCAP
        near = y0 + w + GB if bar_side > 0 else y0 - GB
        for g0, g1 in gates:
            self.box("poly", g0, far, g1, near)
        if lvt:
            self.box("lvtn", gates[0][0] - LVT, y0 - LVT, gates[-1][1] + LVT, y0 + w + LVT)
        m1 = None
        for xc in cols:
            m1 = self.contact_column(xc, y0 + 0.06, y0 + w - 0.06)
        return cols, gates, m1

    def gate_bar(self, spans, y_edge, side, metal=True):
        """Join the gates in spans (x0, x1) with a poly bar GB beyond the diffusion edge y_edge
        on side (+1 above, -1 below); a licon over each gate, li over them, and (metal) an
        mcon over each licon and a metal1 bar. Returns the bar's centre y."""
        b0 = y_edge + side * GB
        b1 = b0 + side * BAR
        yc = (b0 + b1) / 2
        centres = [(g0 + g1) / 2 for g0, g1 in spans]
        x0 = min(spans[0][0], centres[0] - 0.165)
        x1 = max(spans[-1][1], centres[-1] + 0.165)
        self.box("poly", x0, b0, x1, b1)
        for xc in centres:
            self.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box("npc", centres[0] - 0.185, yc - 0.185, centres[-1] + 0.185, yc + 0.185)
        self.box("li", centres[0] - 0.165, yc - 0.1, centres[-1] + 0.165, yc + 0.1)
        if metal:
            for xc in centres:
                self.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            self.box("met1", centres[0] - 0.145, yc - 0.13, centres[-1] + 0.145, yc + 0.13)
        return yc

    def tie_dummy(self, x_col, gate, yc, col_li_edge):
        """Tie a dummy gate's bar (li at yc) to its outer column in li: gate = drain."""
        xg = (gate[0] + gate[1]) / 2
        self.box("li", min(x_col, xg) - 0.085, yc - 0.1, max(x_col, xg) + 0.085, yc + 0.1)
        self.box("li", x_col - 0.085, col_li_edge, x_col + 0.085, yc)

    def tap_column(self, x0, y0, y1, ntype):
        """A tap column [x0, x0 + TAPW] x [y0, y1] with its implant; returns its centre x."""
        self.box("tap", x0, y0, x0 + TAPW, y1)
        self.box("nsdm" if ntype else "psdm", x0 - IMPLANT, y0 - IMPLANT, x0 + TAPW + IMPLANT, y1 + IMPLANT)
        xc = x0 + TAPW / 2
        self.contact_column(xc, y0 + 0.12, y1 - 0.12)
        return xc

    def tap_strip(self, x0, x1, y0, ntype):
        """A horizontal tap strip (height TAPW) with licons, li, mcons and metal1 along it."""
        y1 = y0 + TAPW
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if ntype else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.box("li", x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        self.box("met1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        return (y0 + y1) / 2


# ---- blocks of the floorplan ----

def finger_row(d, y0, w, l, gate_nets, col_nets, body, lvt, tracks, gate_tracks, stubs,
               bottom_tie=False):
    """A row of PMOS fingers centred on x = 0 with a dummy finger at each end (gate and outer
    column on body), tap columns on body, source/drain straps down to `tracks` (nets, nearest
    first) and gate bars up to `gate_tracks`. gate_nets: one net a gate (None for a dummy);
    col_nets: one net a column. stubs(group) -> x of its strap up to its track. bottom_tie:
    a second tap strip along the diffusion's lower edge, for a row in a well of its own whose
    fingers are too long for the strip above alone (LU.3). Returns {net: [track y]} and the
    row's x extent (well included)."""
    ngates = len(gate_nets)
    x0 = -(ngates * (SD + l) + SD) / 2
    cols, gates, m1 = d.mos_row(x0, y0, w, l, SD, ngates, True, lvt, +1)
    x1 = x0 + ngates * (SD + l) + SD
    yt = y0 + w
    # tracks under the row, nearest first; straps from each column down to its net's track
    ys = {net: y0 - 0.5 - PITCH * i for i, net in enumerate(tracks)}
    taps = [d.tap_column(x0 - TAPGAP - TAPW, y0, yt, True), d.tap_column(x1 + TAPGAP, y0, yt, True)]
    # the well tie also runs along the row above the gate bars (no point of the diffusion
    # farther than 15 um from a tie, LU.3): the tap columns rise to a tap strip, which the
    # gate straps cross in metal1; its licons and li join it to the columns
    ys0 = yt + GB + BAR + 0.3
    for xt in (x0 - TAPGAP - TAPW, x1 + TAPGAP):
        d.box("tap", xt, yt, xt + TAPW, ys0 + TAPW)
        d.box("nsdm", xt - IMPLANT, yt, xt + TAPW + IMPLANT, ys0 + TAPW + IMPLANT)
    d.box("tap", x0 - TAPGAP - TAPW, ys0, x1 + TAPGAP + TAPW, ys0 + TAPW)
    d.box("nsdm", x0 - TAPGAP - TAPW - IMPLANT, ys0 - IMPLANT, x1 + TAPGAP + TAPW + IMPLANT, ys0 + TAPW + IMPLANT)
    d.cuts("licon", x0 - TAPGAP - TAPW + 0.12, ys0 + 0.12, x1 + TAPGAP + TAPW - 0.12, ys0 + TAPW - 0.12, 0.17, 0.17)
    d.box("li", x0 - TAPGAP - TAPW + 0.04, ys0 + 0.12, x1 + TAPGAP + TAPW - 0.04, ys0 + TAPW - 0.12)
    xl, xr = x0 - TAPGAP - TAPW - WELL, x1 + TAPGAP + TAPW + WELL
    # the lower strip: tap and li only (the columns' metal1 straps cross it to the tracks),
    # joined to the tap columns, which run down to it
    well_bottom = y0 - 0.4
    if bottom_tie:
        yb0 = y0 - TAPGAP - TAPW
        for xt in (x0 - TAPGAP - TAPW, x1 + TAPGAP):
            d.box("tap", xt, yb0, xt + TAPW, y0)
            d.box("nsdm", xt - IMPLANT, yb0 - IMPLANT, xt + TAPW + IMPLANT, y0)
        d.box("tap", x0 - TAPGAP - TAPW, yb0, x1 + TAPGAP + TAPW, yb0 + TAPW)
        d.box("nsdm", x0 - TAPGAP - TAPW - IMPLANT, yb0 - IMPLANT, x1 + TAPGAP + TAPW + IMPLANT, yb0 + TAPW + IMPLANT)
        d.cuts("licon", x0 - TAPGAP - TAPW + 0.12, yb0 + 0.12, x1 + TAPGAP + TAPW - 0.12, yb0 + TAPW - 0.12, 0.17, 0.17)
        d.box("li", x0 - TAPGAP - TAPW + 0.04, yb0 + 0.12, x1 + TAPGAP + TAPW - 0.04, yb0 + TAPW - 0.12)
        well_bottom = yb0 - WELL
    for net in tracks:
        d.track(xl, xr, ys[net])
    for xc, net in list(zip(cols, col_nets)) + [(t, body) for t in taps]:
        d.strap(xc, ys[net] - 0.16, m1[1])
        d.via(xc, ys[net])
    # gates: runs of equal nets become one bar; dummies are tied to their outer column
    gys = {net: yt + 1.1 + PITCH * i for i, net in enumerate(gate_tracks)}
    for net in gate_tracks:
        d.track(xl, xr, gys[net])
    g = 0
    while g < ngates:
        h = g
        while h + 1 < ngates and gate_nets[h + 1] == gate_nets[g] and gate_nets[g] is not None:
            h += 1
        if gate_nets[g] is None:
            yc = d.gate_bar([gates[g]], yt, +1, metal=False)
            outer = cols[0] if g == 0 else cols[-1]
            d.tie_dummy(outer, gates[g], yc, yt - 0.06 + 0.08)
        else:
            yc = d.gate_bar(gates[g:h + 1], yt, +1)
            xs = stubs(gates[g:h + 1])
            ty = gys[gate_nets[g]]
            d.strap(xs, yc - 0.13, ty + 0.16)
            d.via(xs, ty)
        g = h + 1
    # the row's well, from below the diffusion to past the gate bars
    d.box("nwell", xl, well_bottom, xr, ys0 + TAPW + WELL)
    return ys, gys, (xl, xr)


def pair_row(d, y0, order, tail, tracks, gate_tracks):
    """One row of the input-pair array: four units (order), PAIR_NF fingers each."""
    gate_of = {"M1A": "SP", "M1B": "SN", "M2A": "FBP", "M2B": "FBN"}
    drain_of = {"M1A": "D1", "M1B": "D2", "M2A": "D2", "M2B": "D1"}
    gate_nets = [None] + [gate_of[u] for u in order for _ in range(PAIR_NF)] + [None]
    col_nets = [tail]
    for u in order:
        col_nets += [tail if f % 2 == 0 else drain_of[u] for f in range(PAIR_NF)]
    col_nets += [tail, tail]
    # a unit's bar is strapped up at its middle (a drain column's x: no trunk lands there)
    stub = lambda spans: (spans[0][0] + spans[-1][1]) / 2
    return finger_row(d, y0, PAIR_W / PAIR_NF, PAIR_L, gate_nets, col_nets, tail, True,
                      tracks, gate_tracks, stub, bottom_tie=True)


def tail_row(d, y0, pattern, tracks):
    """One row of tail fingers: pattern is a string of 'a' (TA) and 'b' (TB), one letter a
    drain-sharing finger pair (source, gate, drain, gate, source)."""
    gate_nets = [None] + ["IBP"] * (2 * len(pattern)) + [None]
    col_nets = ["VDD"]
    for p in pattern:
        col_nets += ["VDD", "TA" if p == "a" else "TB"]
    col_nets += ["VDD", "VDD"]
    # one bar for all gates; strap up left of x = 0, where the IBP trunk lands
    half = len(pattern)
    stub = lambda spans: (spans[half - 1][0] + spans[half - 1][1]) / 2
    return finger_row(d, y0, TAIL_W / TAIL_NF, TAIL_L, gate_nets, col_nets, "VDD", False,
                      tracks, ["IBP"], stub)


def chopper(d, xc, y_nb, columns, gates_n, gates_p):
    """Four transmission gates on two shared diffusions, NMOS over PMOS, columns at xc - 2 ..
    xc + 2 (pitch 1 um). columns: the five column nets, the first and last equal;
    gates_n / gates_p: the NMOS / PMOS gate net of each switch. y_nb: the NMOS diffusion's
    bottom. Each NMOS column is strapped to the PMOS column under it; three metal2 tracks
    between the rows take the outer net (full width), the second and fourth column's nets
    (one track split at xc into two mirrored halves) and the centre net (full width).
    Returns (mid-track y, {gate net: gate-track y})."""
    pitch, half = 1.0, 2.5
    sdn, sdp = pitch - TG_LN, pitch - TG_LP
    y_pt = y_nb - 2.2                  # PMOS diffusion top: three mid tracks between the rows
    cols, ng, nm1 = d.mos_row(xc - 2 * pitch - sdn / 2, y_nb, TG_WN, TG_LN, sdn, 4, False, True, +1)
    _, pg, pm1 = d.mos_row(xc - 2 * pitch - sdp / 2, y_pt - TG_WP, TG_WP, TG_LP, sdp, 4, True, True, -1)
    mid = [y_nb - 0.5 - PITCH * i for i in range(3)]
    d.track(xc - half, xc + half, mid[0])
    d.track(xc - half, xc - 0.35, mid[1])
    d.track(xc + 0.35, xc + half, mid[1])
    d.track(xc - half, xc + half, mid[2])
    for x, net, ty in zip(cols, columns, (mid[0], mid[1], mid[2], mid[1], mid[0])):
        d.strap(x, pm1[0], nm1[1])
        d.via(x, ty)
    for net, x, ty in ((columns[0], xc - half + 0.2, mid[0]), (columns[1], xc - half + 0.2, mid[1]),
                       (columns[2], xc - half + 0.2, mid[2]), (columns[3], xc + half - 0.2, mid[1])):
        d.label("met2", net, x, ty)
    # gates: single-gate pads strapped out to two gate tracks a row (outside the rows)
    gy = {}
    for spans, nets, edge, side in ((ng, gates_n, y_nb + TG_WN, +1), (pg, gates_p, y_pt - TG_WP, -1)):
        for i, net in enumerate(dict.fromkeys(nets)):     # first switch's net on the nearer track
            gy[net] = edge + side * (1.1 + PITCH * i)
        for span, net in zip(spans, nets):
            yc = d.gate_bar([span], edge, side)
            x = (span[0] + span[1]) / 2
            d.strap(x, min(yc, gy[net]) - 0.16, max(yc, gy[net]) + 0.16)
            d.via(x, gy[net])
    return mid, gy


def build():
    d = Drawing("anicor_core")
    # ---- floorplan heights (diffusion bottoms), bottom to top
    wp, wt = PAIR_W / PAIR_NF, TAIL_W / TAIL_NF
    row_gap = 4.0                        # diff top to next diff bottom: 2 gate + 3 drain tracks
    # finger pairs of both tails, TAIL_PAIRS_ROW a row, half of them TA
    n_rows = 2 * TAIL_UNITS * TAIL_NF // 2 // TAIL_PAIRS_ROW
    assert TAIL_PAIRS_ROW == 2 and n_rows % 4 == 0, "tail rows come in groups a b / b a / b a / a b"
    y_t = [i * (wt + row_gap) for i in range(n_rows)]
    y_r = [y_t[-1] + wt + row_gap + i * (wp + row_gap) for i in range(4)]
    y_nb = y_r[3] + wp + 5.85 + 2.2 + TG_WP + 0.4     # chopper NMOS bottom (its well 1.0 above r3)

    # ---- matched tails: a b / b a / b a / a b (a = TA, b = TB), one VDD well; the tail
    # ---- track of a row's left pair lies nearest the row, so each tail has as many near
    # ---- tracks as far ones
    tails = []
    for i, y0 in enumerate(y_t):
        pattern = "ab" if i % 4 in (0, 3) else "ba"
        near = "TA" if pattern[0] == "a" else "TB"
        far = "TB" if near == "TA" else "TA"
        tails.append(tail_row(d, y0, pattern, [near, far, "VDD"]))
    tx = tails[0][2]
    # n-tap strip under the lowest row, below its tracks (its metal1 clear of the straps)
    y_ntb = y_t[0] - 0.5 - 2 * PITCH - 0.16 - 0.3 - TAPW
    ntap_bot = d.tap_strip(tx[0] + WELL, tx[1] - WELL, y_ntb, True)
    d.box("nwell", tx[0], y_ntb - WELL, tx[1], y_t[-1])

    # ---- the pair array (rows r0..r3 bottom to top)
    # drain tracks nearest the diffusion (D1 first in r0 and r2, D2 in r1 and r3), the tail
    # track outermost: a row's gate tracks then border only the next row's tail track
    rows = [("M1B M1A M1A M1B", "TA", ["D1", "D2", "TA"], ["SP", "SN"]),
            ("M2B M2A M2A M2B", "TB", ["D2", "D1", "TB"], ["FBP", "FBN"]),
            ("M2A M2B M2B M2A", "TB", ["D1", "D2", "TB"], ["FBN", "FBP"]),
            ("M1A M1B M1B M1A", "TA", ["D2", "D1", "TA"], ["SN", "SP"])]
    tracks, ext = [], None
    for y0, (order, tail, trk, gtrk) in zip(y_r, rows):
        ys, gys, ext = pair_row(d, y0, order.split(), tail, trk, gtrk)
        tracks.append(ys | gys)
    # rows r1 and r2 share one TB well: fill the gap between their two wells
    d.box("nwell", ext[0], y_r[1] + wp, ext[1], y_r[2])

    # ---- choppers: input on x = 0 (mirror-symmetric, see the top), output to its right
    x_out, half = 10.0, 2.5
    mid, gy = chopper(d, 0.0, y_nb, ["INP", "SP", "INN", "SN", "INP"],
                      ["PH1", "PH2", "PH1", "PH2"], ["PH1B", "PH2B", "PH1B", "PH2B"])
    chopper(d, x_out, y_nb, ["OP", "OUTP", "ON", "OUTN", "OP"],
            ["PH1", "PH2", "PH1", "PH2"], ["PH1B", "PH2B", "PH1B", "PH2B"])
    # clock tracks across both choppers
    # the core's x extent (the tail rows are the widest): supply trunks there
    xl, xr = min(ext[0], tx[0]) - 1.5, max(ext[1], tx[1]) + 1.5
    for net, y in gy.items():
        d.track(-half, x_out + half, y)
        d.label("met2", net, x_out + half - 0.2, y)
    # substrate ties over the NMOS row (VSS) and an n-well tie under the PMOS row (VDD)
    y_ptap = y_nb + TG_WN + 2.3
    y_pt = y_nb - 2.2
    y_ntap = y_pt - TG_WP - 2.3 - TAPW
    vss_top = d.tap_strip(xl + 0.5, xr - 0.5, y_ptap, False)
    vdd_top = d.tap_strip(xl + 0.5, xr - 0.5, y_ntap, True)
    d.box("nwell", xl + 0.2, y_ntap - WELL, xr - 0.2, y_pt + WELL)

    # ---- substrate tie under the tails (VSS), 2 um below their well
    y_sub = y_ntb - WELL - 2.0 - TAPW
    vss_bot = d.tap_strip(xl + 0.5, xr - 0.5, y_sub, False)

    # ---- metal3 trunks, mirrored pairs about x = 0
    trunks = {"FBP": -0.645, "FBN": 0.645, "SP": -1.935, "SN": 1.935, "D1": -3.225, "D2": 3.225}
    for net, x in trunks.items():
        ys_ = [t[net] for t in tracks if net in t]
        if net in ("SP", "SN"):
            ys_.append(mid[1])
        for y in ys_:
            d.via2(x, y)
        d.trunk(x, min(ys_) - 0.2, max(ys_) + 0.2)
        d.label("met3", net, x, (min(ys_) + max(ys_)) / 2)
    for net, xs in (("TA", (-5.805, 5.805)), ("TB", (-7.095, 7.095))):
        for x in xs:
            ys_ = [t[net] for t in tracks if net in t] + [t[0][net] for t in tails]
            for y in ys_:
                d.via2(x, y)
            d.trunk(x, min(ys_) - 0.2, max(ys_) + 0.2)
        d.label("met3", net, xs[0], (min(ys_) + max(ys_)) / 2)
    # IBP: one trunk on x = 0 joining the tail rows' gate tracks
    gys = [t[1]["IBP"] for t in tails]
    for y in gys:
        d.via2(0.0, y)
    d.trunk(0.0, gys[0] - 0.2, gys[-1] + 0.2)
    d.label("met3", "IBP", 0.0, (gys[0] + gys[1]) / 2)
    # supplies: VDD trunk on the left (tail tracks, chopper n-well tie), VSS on the right
    xv, xs = xl + 0.8, xr - 0.8                       # over the tap strips' ends
    for ty in [t[0]["VDD"] for t in tails]:
        d.track(xv - 0.3, tx[0], ty)
        d.via2(xv, ty)
    d.stack(xv, vdd_top)
    d.stack(xv, ntap_bot)
    d.box("met1", xv, ntap_bot - 0.145, tx[0] + WELL + 0.5, ntap_bot + 0.145)   # to the strip
    d.trunk(xv, ntap_bot - 0.2, vdd_top + 0.2)
    d.label("met3", "VDD", xv, vdd_top)
    d.stack(xs, vss_top)
    d.stack(xs, vss_bot)
    d.trunk(xs, vss_bot - 0.2, vss_top + 0.2)
    d.label("met3", "VSS", xs, vss_top)
    return d.cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/anicor_core.gds")
    args = ap.parse_args()
    lib = gdstk.Library("anicor_core", unit=1e-6, precision=1e-9)
    lib.add(build())
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
