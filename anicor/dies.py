"""Modelled dies for the production-trim record: each die's true chopped gain, its two
trim readings, the production trim (anicor.trim) and the gain it is left with.

A die of process group g (tt, ss or ff process, trimmed at 27 C and 1.8 V) has at code c
the true chopped (demodulated DC) gain

    G(c) = A_g alpha G_div(c) (1 - e(c))

with
    G_div(c) = 1 + (R2p + R2n) / (R1p(c) + R1n(c))          (both halves: MID floats)
    R1x(c)   = R1a + 1 / (1/R1b + sum_b bit_b(c) / (R_b (1 + rho_g)))
               R2x: 33 main units in series; R1a: 4 in parallel; R1b: 12 in parallel
               (the tap at K = 1/4); R_b: bit b's trim units, 2^(3-b) in series or
               2^(b-3) in parallel; rho_g = Ron/R of the trim gates at the group
               (benches/ron_tg.sp), each unit r (1 + sigma_unit z), z ~ N(0, 1)
    e(c)     = twopole.loss(f1_g s G_nom(32) / G_div(c), f2_g, f_chop)
               the group's closed loop fitted to its AC table (anicor.twopole); the noise
               gain G_div(c) moves the first pole, the second stays
    A_g      = G_tr,g(32) / (G_nom,g(32) (1 - e_g(32)))
               so that the group's nominal die reads the transistors' chopped gain at
               code 32 (the model bench's chopped_vv)
    alpha ~ N(1, sigma_alpha), s ~ N(1, sigma_s): the rest of the die-to-die spread (or
    (alpha, s) pairs of measured dies, resampled)

The trim reads the chopped gain at codes 0 and 63 with a reading error,
g_read(c) = G(c) (1 + sigma_read z), computes the code (anicor.trim, whose law is
G_ch = a G_dc (1 - e32 G_dc / G_dc(32)) on the nominal tt divider), and the die is left
with G(code); its error is G(code) / 100 - 1.

This is not the trim's own law: the divider carries unit mismatch (the bits' weights
depart from binary) and the group's switch resistance; the loss comes from two poles, not
from e32 G/G32; and the readings carry error.

Unit mismatch from the kit's resistor model (libs.tech/combined/continuous:
models_global.spice, models_resistors.spice): body sigma 0.0206 / sqrt(w l) of the body,
head sigma 0.063 / sqrt(w) of the head, so a unit's relative sigma is
sqrt(((1 - h) s_body)^2 + (h s_head)^2), h the head's share of the unit.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from anicor import trim, twopole

F_CHOP = 10e3
TARGET = trim.TARGET
N_BITS = 6

# ---- the kit's res_high_po (typed in from the combined models, tt) ----------------------
RSH_BODY = 325.0          # ohm/sq, sw_sky130_fd_pr__res_high_po_rs at tt
RSH_HEAD = 345.8312       # ohm/sq, rhead_ps, head l = 1, w = weff + 0.1558
DW = -0.001               # um, rbody_dw
DL = 0.247                # um, leff = l + 0.247
MM_BODY = 2.060e-2        # sw_mm_sky130_fd_pr__res_high_po (per sqrt(um^2))
MM_HEAD = 6.300e-2        # sw_mm_sky130_fd_pr__res_generic_po_head (per sqrt(um))
MAIN_L, TRIM_L, UNIT_W = 45.01, 54.785, 1.0   # um, cells/anicor_divider.sp


def unit_sigma(w, l):
    """Relative sigma of one res_high_po unit: body and head draws, each weighted by its
    share of the unit's resistance."""
    weff = w + DW
    r_body = RSH_BODY * (l + DL) / weff
    r_head = RSH_HEAD / (weff + 0.1558)
    h = r_head / (r_body + r_head)
    return math.hypot((1.0 - h) * MM_BODY / math.sqrt(w * l), h * MM_HEAD / math.sqrt(w))


SIGMA_MAIN = unit_sigma(UNIT_W, MAIN_L)   # 0.326 %
SIGMA_TRIM = unit_sigma(UNIT_W, TRIM_L)   # 0.293 %

# ---- the divider's nominal units: the trim law's constants (anicor.trim) ----------------
R_MAIN = trim.R2 / 33.0                   # 15 k
R_TRIM = trim.RLSB_RES / 8.0              # 18.175 k
RHO_TT = trim.RON_UNIT / trim.RLSB_RES    # Ron/R of the gates in the law (0.95 %)


def bit_units(b):
    """(units, 'series' or 'parallel') of trim bit b: RLSB / 2^b from 18.175 k units."""
    return (2 ** (3 - b), "series") if b <= 3 else (2 ** (b - 3), "parallel")


def code_bits(code):
    """bits[..., b] of code(s), 0 or 1."""
    c = np.asarray(code, dtype=int)[..., None]
    return (c >> np.arange(N_BITS)) & 1


# ---- a population of dividers -----------------------------------------------------------
@dataclass
class Dividers:
    """n dividers (both halves): R2 sums, R1a, R1b and the six bit resistors of each half,
    arrays of shape (n,) resp. (n, 6); rho: Ron/R of the gates, shape (n,)."""
    r2: np.ndarray            # R2p + R2n
    r1a: np.ndarray           # (n, 2): each half's upper R1
    r1b: np.ndarray           # (n, 2): each half's lower R1 (tap to MID)
    rbit: np.ndarray          # (n, 2, 6): each half's bit resistors, gates excluded
    rho: np.ndarray           # (n,)

    def g_div(self, code):
        """G_div at code(s): code an int or an array of shape (n,)."""
        bits = code_bits(np.broadcast_to(np.asarray(code), self.rho.shape))   # (n, 6)
        g_trim = np.sum(bits[:, None, :] / (self.rbit * (1.0 + self.rho[:, None, None])),
                        axis=2)                                              # (n, 2)
        r1 = self.r1a + 1.0 / (1.0 / self.r1b + g_trim)
        return 1.0 + self.r2 / np.sum(r1, axis=1)


def dividers(n, rho, rng=None, sigma_main=SIGMA_MAIN, sigma_trim=SIGMA_TRIM):
    """n dividers with unit mismatch drawn from rng (None or sigmas 0: nominal)."""
    rho = np.broadcast_to(np.asarray(rho, dtype=float), (n,)).copy()

    def units(shape, r, sigma):
        if rng is None or sigma == 0:
            return np.full(shape, r)
        return r * (1.0 + sigma * rng.standard_normal(shape))

    r2 = units((n, 2, 33), R_MAIN, sigma_main).sum(axis=(1, 2))
    r1a = 1.0 / (1.0 / units((n, 2, 4), R_MAIN, sigma_main)).sum(axis=2)
    r1b = 1.0 / (1.0 / units((n, 2, 12), R_MAIN, sigma_main)).sum(axis=2)
    rbit = np.empty((n, 2, N_BITS))
    for b in range(N_BITS):
        k, how = bit_units(b)
        u = units((n, 2, k), R_TRIM, sigma_trim)
        rbit[:, :, b] = u.sum(axis=2) if how == "series" else 1.0 / (1.0 / u).sum(axis=2)
    return Dividers(r2, r1a, r1b, rbit, rho)


# ---- process groups and the die-to-die spread -------------------------------------------
@dataclass(frozen=True)
class Group:
    """One process group at the trim's condition (27 C, 1.8 V), from its block runs:
    f1, f2 the closed loop's two poles at code 32 (anicor.twopole.fit of model_ac.txt),
    chopped_vv the transistors' chopped DC gain at code 32 (model bench), rho = Ron/R of
    the trim gates (benches/ron_tg.sp)."""
    name: str
    f1: float
    f2: float
    chopped_vv: float
    rho: float

    def check(self):
        for k in ("f1", "chopped_vv"):
            v = getattr(self, k)
            if not (math.isfinite(v) and v > 0):
                raise ValueError(f"group {self.name}: {k} = {v!r}")
        if not self.f2 > 0:                 # inf: a single pole
            raise ValueError(f"group {self.name}: f2 = {self.f2!r}")
        if not (math.isfinite(self.rho) and 0 <= self.rho < 0.5):
            raise ValueError(f"group {self.name}: Ron/R = {self.rho!r}")


@dataclass(frozen=True)
class Spread:
    """Die-to-die spread besides the divider's units: sigma_alpha of the gain scale,
    sigma_s of the first pole (relative), sigma_read of each reading (relative);
    divider: draw unit mismatch or not; pairs: (alpha, s) of measured dies, resampled in
    place of the two normal draws when given."""
    sigma_alpha: float = 0.0
    sigma_s: float = 0.0
    sigma_read: float = 0.0
    divider: bool = True
    pairs: tuple = ()


@dataclass
class Result:
    group: np.ndarray          # index into the groups, (n,)
    code: np.ndarray           # trimmed code, -1 where the trim refused the die
    err_pct: np.ndarray        # G(code)/target - 1 in %, nan where refused
    refused: list = field(default_factory=list)   # (die, reason)


def group_constants(groups, f_chop=F_CHOP):
    """Per group: G_nom(32) (the nominal divider at its Ron/R), f1, f2 and
    A_g = G_tr(32) / (G_nom(32) (1 - e_g(32))), as arrays over the groups."""
    g32 = np.array([dividers(1, gr.rho).g_div(32)[0] for gr in groups])
    f1 = np.array([gr.f1 for gr in groups])
    f2 = np.array([gr.f2 for gr in groups])
    a_g = np.array([gr.chopped_vv for gr in groups]) / (g32 * (1.0 - twopole.loss(f1, f2, f_chop)))
    return g32, f1, f2, a_g


def die_gain(divs, code, consts, gi, alpha, s, f_chop=F_CHOP):
    """True chopped gain G(c) = A_g alpha G_div(c) (1 - e(c)) of each die at code(s) c
    (an int or an array (n,)); consts from group_constants, gi each die's group."""
    g32, f1, f2, a_g = (x[gi] for x in consts)
    gd = divs.g_div(code)
    e = twopole.loss(f1 * s * g32 / gd, f2, f_chop)
    return a_g * alpha * gd * (1.0 - e)


def run(groups, spread: Spread, n, seed, target=TARGET, f_chop=F_CHOP, n_max=100_000):
    """n modelled dies, equally shared among the groups at random, each trimmed by
    anicor.trim from its two readings; numpy default_rng(seed)."""
    n = int(n)
    if not 1 <= n <= n_max:
        raise ValueError(f"{n} dies: 1 to {n_max}")
    if not groups:
        raise ValueError("no process group")
    for gr in groups:
        gr.check()
    rng = np.random.default_rng(seed)
    gi = rng.integers(len(groups), size=n)
    rho = np.array([gr.rho for gr in groups])[gi]
    divs = dividers(n, rho, rng if spread.divider else None)
    if spread.pairs:
        pairs = np.asarray(spread.pairs, dtype=float)
        if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)) \
                or not np.all(pairs > 0):
            raise ValueError("pairs must be positive, finite (alpha, s) rows")
        alpha, s = pairs[rng.integers(len(pairs), size=n)].T
    else:
        alpha = 1.0 + spread.sigma_alpha * rng.standard_normal(n)
        s = 1.0 + spread.sigma_s * rng.standard_normal(n)
    consts = group_constants(groups, f_chop)
    g_read = {}
    for c in (trim.CODE_A, trim.CODE_B):
        g_read[c] = die_gain(divs, c, consts, gi, alpha, s, f_chop) \
            * (1.0 + spread.sigma_read * rng.standard_normal(n))
    code = np.full(n, -1)
    refused = []
    v = 1e-3
    for i in range(n):
        rs = [trim.reading(c, v, g_read[c][i] * v, -v, -g_read[c][i] * v)
              for c in (trim.CODE_A, trim.CODE_B)]
        try:
            code[i] = trim.trim(rs, target)[0]
        except trim.TrimError as exc:
            refused.append((i, str(exc)))
    ok = code >= 0
    err = np.full(n, np.nan)
    if np.any(ok):
        g = die_gain(divs, np.where(ok, code, 32), consts, gi, alpha, s, f_chop)
        err[ok] = 100.0 * (g[ok] / target - 1.0)
    return Result(gi, code, err, refused)
