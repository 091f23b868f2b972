"""The attenuation model's long records (issue 7, section 1), written to docs/records.md.

Each record reads the run folders that `make records` fills under build/records/ (one
`signoff sim` each; the folder names are fixed below) and writes its table into the
document and a CSV beside the runs.

1. Loss against the chopping frequency.  For each locked corner, the held closed loop's
   AC table (model bench, model_ac.txt) gives

       e(f_chop) = 1 - (8/pi^2) sum_{k odd} Re H(k f_chop) / H(0) / k^2

   (anicor.attenuation.e_from_table) at 25 chopping frequencies, 1 to 100 kHz, log;
   beside it the transistors' loss at 10 kHz from the same run,
   e_tr = 1 - G_chopped,DC / G_held (the model bench's e_tr_pct), and the two-pole fit's
   loss (anicor.twopole), which the modelled dies of record 2 use.

2. The production trim on modelled dies (anicor.dies): the die-to-die spread of the
   mismatch run and the process groups at the trim's condition, each die trimmed by
   anicor.trim; the trimmed gain error's distribution.

3. The gain at code 32 held across -40 to 105 C at 1.62, 1.8 and 1.98 V.  The model's
   chopped gain is

       G(T, V) = G_held(T, V) (1 - e(T, V)),

   G_held the held closed loop's gain at 1 Hz and e its loss at 10 kHz, both from the model
   bench at -40, 27, 65 and 105 C at each supply; between those temperatures each of
   G_held and e is the cubic through the four (Lagrange), never extrapolated; model runs
   at -5 and 85 C (1.8 V) check it.  Transistor points: the gain bench (chopped, 1 mV at
   100 Hz) at -40 and 105 C at each supply.

    python3 -m anicor.records ron   --runs build/records    (Ron/R of the trim gates)
    python3 -m anicor.records write --runs build/records --out docs/records.md
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from anicor import attenuation, dies, trim, twopole
from anicor.bench import BenchError, deck, figures, simulate
from anicor.model_bench import read_table

# ---- the runs (Makefile target `records`) -----------------------------------------------
CONFIG = "signoff/anicor.toml"
TEMPS = (-40.0, 27.0, 65.0, 105.0)
VDDS = (1.62, 1.8, 1.98)
CHECK_TEMPS = (-5.0, 85.0)   # model runs between the grid's temperatures, at 1.8 V
RUNS = {
    "model_temp": "model --corner tt --at temp=-40,27,65,105 --at vdd=1.62,1.8,1.98",
    "model_checks": "model --corner tt --at temp=-5,85 --at vdd=1.8",
    "model_corners": "model --corner ss_cold,ff_hot",
    "model_groups": "model --corner ss_cold,ff_hot --at temp=27 --at vdd=1.8",
    "gain_ends": "gain --corner tt --at temp=-40,105 --at vdd=1.62,1.8,1.98",
}
CORNERS = ("tt", "ss_cold", "ff_hot")
F_CHOPS = np.logspace(3, 5, 25)          # 1 to 100 kHz, 12 points a decade
F_MODEL = 10e3

# ---- record 2: the die-to-die spread ----------------------------------------------------
# trim bench at tt, 27 C, 1.8 V, extracted core, the production trim's a and e32 on 20
# mismatch samples: `signoff sim signoff/anicor.toml trim --corner tt --samples 20 --seed 1`
# (/tmp/rec/trim20_d1, on the tails of design notes 80, commit 6416de2). sigma_a includes
# the divider's unit mismatch, which the dies draw themselves: the rest is
# sigma_alpha = sqrt(sigma_a^2 - sigma_div^2).
MISMATCH_RUN = "trim --corner tt --samples 20 --seed 1"
MISMATCH_FOLDER = "/tmp/rec/trim20_d1"   # 98 CPU minutes: not part of `make records`
SIGMA_A = 0.0029218        # 20 samples: a = 0.99445 .. 1.00648, mean 0.99954
SIGMA_E32 = 0.00160449     # e32 = 0.046935 .. 0.053353
E32_TT = 0.0498772         # their mean; correlation of a and e32 -0.056
# (a, e32) of the nominal die and of each sample of that run; resampled as measured dies,
# alpha = a / a_nom and s = e32_nom / e32 (e falls as 1/f1), a check on the normal draws
TRIM20_NOMINAL = (1.00033, 0.049824)
TRIM20 = ((1.001043, 0.049290), (1.006480, 0.050636), (0.999053, 0.050915),
          (1.003248, 0.049153), (0.999979, 0.049641), (0.996383, 0.053353),
          (0.998447, 0.049106), (0.994447, 0.049962), (0.998509, 0.046935),
          (0.998647, 0.049939), (1.004508, 0.051942), (0.996707, 0.051240),
          (0.997123, 0.048316), (1.000181, 0.049712), (1.000775, 0.048987),
          (0.998479, 0.050028), (0.997458, 0.048853), (0.997332, 0.052877),
          (0.999629, 0.047716), (1.002334, 0.048943))
# the same run's trimmed dies on transistors (gain bench, 100 Hz, at the trim's code)
TRIM20_ERR_PCT = {"mean": 0.0243, "sigma": 0.0409, "min": -0.0258, "max": 0.0922}
SIGMA_READ = 2e-4          # each reading: trim_dc moves ~0.02 % with the step at 0.2 us (note 57)
N_DIES = 10_000
SEED = 1
GROUP_RUNS = {             # group: (folder, run) at 27 C and 1.8 V
    "tt": ("model_temp", "tt_temp_27.0_vdd_1.8"),
    "ss": ("model_groups", "ss_cold_temp_27.0_vdd_1.8"),
    "ff": ("model_groups", "ff_hot_temp_27.0_vdd_1.8"),
}
PERCENTILES = (0.1, 1, 5, 50, 95, 99, 99.9)
LIMIT_PCT = 0.3


class RecordError(RuntimeError):
    """A run folder, table or figure that a record needs and cannot read."""


# ---- reading the runs -------------------------------------------------------------------
def run_folder(runs: Path, folder: str, bench: str, name: str) -> Path:
    """runs/folder/spec/bench/name, which must exist."""
    p = Path(runs) / folder / "spec" / bench / name
    if not p.is_dir():
        raise RecordError(f"no run folder {p} (run `make records`, or: signoff sim "
                          f"{CONFIG} {RUNS.get(folder, bench)} --out {Path(runs) / folder})")
    return p


def run_name(corner: str, temp=None, vdd=None) -> str:
    """signoff's folder name of a run: tt, tt_temp_-40.0_vdd_1.62, ..."""
    name = corner
    if temp is not None:
        name += f"_temp_{float(temp):.1f}"
    if vdd is not None:
        name += f"_vdd_{vdd:g}"
    return name


def log_figures(path: Path, names) -> dict:
    """The figures 'name = number' of a run's log (anicor.bench.figures); a missing log,
    a missing or non-finite figure or an error line raises RecordError."""
    if not path.is_file():
        raise RecordError(f"no log {path}")
    try:
        return figures(path.read_text(errors="replace"), names)
    except BenchError as exc:
        raise RecordError(f"{path}: {exc}") from None


MODEL_FIGURES = ("held_vv", "chopped_vv", "e_model_pct", "e_tr_pct")


def model_run(folder: Path) -> dict:
    """A model-bench run: its printed figures and its AC table (freqs, H)."""
    f = log_figures(folder / "command.log", MODEL_FIGURES)
    try:
        f["table"] = read_table(folder / "model_ac.txt")
    except BenchError as exc:
        raise RecordError(str(exc)) from None
    return f


def loss_from_table(table, f_chop) -> float:
    """e from a model run's AC table (anicor.attenuation.e_from_table)."""
    try:
        return attenuation.e_from_table(table[0], table[1], f_chop)
    except ValueError as exc:
        raise RecordError(f"attenuation model: {exc}") from None


def checked_loss(run: dict, where: str) -> float:
    """e at 10 kHz from the table, which must agree with the bench's own print (a table
    from another run, or a changed model, shows here)."""
    e = loss_from_table(run["table"], F_MODEL)
    if abs(100 * e - run["e_model_pct"]) > 2e-4:
        raise RecordError(f"{where}: e at 10 kHz {100 * e:.5f} % from the table, "
                          f"{run['e_model_pct']:.4f} % printed by the run")
    return e


# ---- record 1 ---------------------------------------------------------------------------
def corner_run(runs: Path, corner: str) -> Path:
    """The model run of a locked corner: tt is the temperature grid's 27 C, 1.8 V point
    (the same conditions), ss_cold and ff_hot are model_corners."""
    if corner == "tt":
        return run_folder(runs, "model_temp", "model", run_name("tt", 27.0, 1.8))
    return run_folder(runs, "model_corners", "model", corner)


def record_loss_vs_fchop(runs: Path):
    """{corner: {'e': e(F_CHOPS), 'e_fit': two-pole e(F_CHOPS), 'f1', 'f2', 'e_tr',
    'e_model', 'held', 'chopped'}}"""
    out = {}
    for c in CORNERS:
        r = model_run(corner_run(runs, c))
        checked_loss(r, c)
        e = np.array([loss_from_table(r["table"], fc) for fc in F_CHOPS])
        f1, f2 = twopole.fit(*r["table"])
        e_fit = np.array([float(twopole.loss(f1, f2, fc)) for fc in F_CHOPS])
        out[c] = {"e": e, "e_fit": e_fit,
                  "f1": f1, "f2": f2, "e_tr": r["e_tr_pct"] / 100, "e_model": r["e_model_pct"] / 100,
                  "held": r["held_vv"], "chopped": r["chopped_vv"]}
    return out


# ---- record 3 ---------------------------------------------------------------------------
def lagrange(xs, ys, x):
    """The polynomial through the points (xs, ys) at x (xs strictly ascending; x inside
    [xs[0], xs[-1]], nothing extrapolated)."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    x = np.asarray(x, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or xs.size < 2:
        raise ValueError("xs and ys must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys)) and np.all(np.isfinite(x))):
        raise ValueError("NaN or infinity among the points")
    if not np.all(np.diff(xs) > 0):
        raise ValueError("xs must be strictly ascending")
    if np.any(x < xs[0]) or np.any(x > xs[-1]):
        raise ValueError(f"{x} outside {xs[0]:g}..{xs[-1]:g}: not extrapolated")
    total = np.zeros_like(x)
    for i in range(xs.size):
        term = np.full_like(x, ys[i])
        for j in range(xs.size):
            if j != i:
                term = term * (x - xs[j]) / (xs[i] - xs[j])
        total = total + term
    return total


def record_gain_vs_temp(runs: Path):
    """Block runs at the grid, the model's gain on a 5 C grid, the transistor points and
    the checks at CHECK_TEMPS."""
    grid = {}
    for v in VDDS:
        for t in TEMPS:
            r = model_run(run_folder(runs, "model_temp", "model", run_name("tt", t, v)))
            e = checked_loss(r, f"tt {t:g} C {v:g} V")
            grid[(t, v)] = {"held": r["held_vv"], "e": e, "chopped": r["chopped_vv"],
                            "e_tr": r["e_tr_pct"] / 100}
    temps = np.arange(-40.0, 105.0 + 1e-9, 5.0)
    model = {}
    for v in VDDS:
        held = lagrange(TEMPS, [grid[(t, v)]["held"] for t in TEMPS], temps)
        e = lagrange(TEMPS, [grid[(t, v)]["e"] for t in TEMPS], temps)
        model[v] = {"held": held, "e": e, "gain": held * (1.0 - e)}
    ends = {}
    for v in VDDS:
        for t in (TEMPS[0], TEMPS[-1]):
            f = log_figures(run_folder(runs, "gain_ends", "gain", run_name("tt", t, v)) / "run.log",
                            ("gain_vv",))
            g_model = grid[(t, v)]["held"] * (1.0 - grid[(t, v)]["e"])
            ends[(t, v)] = {"gain_tr": f["gain_vv"], "gain_model": g_model,
                            "chopped": grid[(t, v)]["chopped"]}
    checks = {}
    for t in CHECK_TEMPS:
        r = model_run(run_folder(runs, "model_checks", "model", run_name("tt", t, 1.8)))
        e_run = checked_loss(r, f"tt {t:g} C 1.8 V")
        held_i = float(lagrange(TEMPS, [grid[(x, 1.8)]["held"] for x in TEMPS], t))
        e_i = float(lagrange(TEMPS, [grid[(x, 1.8)]["e"] for x in TEMPS], t))
        checks[t] = {"held_run": r["held_vv"], "e_run": e_run, "held_interp": held_i,
                     "e_interp": e_i, "gain_run": r["held_vv"] * (1 - e_run),
                     "gain_interp": held_i * (1 - e_i), "chopped": r["chopped_vv"]}
    return grid, temps, model, ends, checks


# ---- record 2 ---------------------------------------------------------------------------
def ron_ratio(runs: Path, group: str) -> float:
    """Ron/R of the trim gates at a group (benches/ron_tg.sp, run by `ron`)."""
    f = log_figures(Path(runs) / "ron" / f"{group}.log", ("ron_ratio_pct",))
    return f["ron_ratio_pct"] / 100.0


def groups_from_runs(runs: Path):
    """The three process groups at 27 C, 1.8 V (anicor.dies.Group) from their model runs
    and the gates' Ron/R; also each group's printed figures."""
    groups, info = [], {}
    for g, (folder, name) in GROUP_RUNS.items():
        r = model_run(run_folder(runs, folder, "model", name))
        checked_loss(r, g)
        f1, f2 = twopole.fit(*r["table"])
        gr = dies.Group(g, f1, f2, r["chopped_vv"], ron_ratio(runs, g))
        gr.check()
        groups.append(gr)
        info[g] = r
    return groups, info


def spread(sigma_a=SIGMA_A, sigma_e32=SIGMA_E32, e32=E32_TT, sigma_read=SIGMA_READ,
           sigma_div=None):
    """The dies' spread from the measured sigmas: sigma_alpha^2 = sigma_a^2 - sigma_div^2
    (the divider's part, drawn by the dies themselves), sigma_s = sigma_e32 / e32 (e is
    nearly inversely proportional to f1)."""
    if sigma_div is None:
        sigma_div = divider_sigma()
    if sigma_div >= sigma_a:
        raise ValueError(f"divider sigma {sigma_div:.4g} >= measured sigma_a {sigma_a:.4g}")
    return dies.Spread(sigma_alpha=math.sqrt(sigma_a ** 2 - sigma_div ** 2),
                       sigma_s=sigma_e32 / e32, sigma_read=sigma_read)


def spread_from_trim_run(folder: Path) -> dict:
    """a and e32 of each mismatch sample of a trim-bench run (spec/trim/*_sample_N/
    command.log): n, their means, sigmas (n - 1) and correlation. Fewer than 3 samples,
    or any sample without its figures, raises RecordError."""
    logs = sorted((Path(folder) / "spec" / "trim").glob("*_sample_*/command.log"))
    if len(logs) < 3:
        raise RecordError(f"{folder}: {len(logs)} mismatch samples of the trim bench, need 3 or more")
    a, e = [], []
    for p in logs:
        f = log_figures(p, ("a", "e32"))
        a.append(f["a"])
        e.append(f["e32"])
    a, e = np.array(a), np.array(e)
    return {"n": len(logs), "a": float(a.mean()), "sigma_a": float(a.std(ddof=1)),
            "e32": float(e.mean()), "sigma_e32": float(e.std(ddof=1)),
            "corr": float(np.corrcoef(a, e)[0, 1])}


def measured_pairs(nominal=TRIM20_NOMINAL, samples=TRIM20):
    """(alpha, s) of the measured dies: alpha = a / a_nom, s = e32_nom / e32."""
    a0, e0 = nominal
    return tuple((a / a0, e0 / e) for a, e in samples)


def divider_sigma(n=20_000, seed=SEED) -> float:
    """Relative sigma of G_div(32) from the units' mismatch alone (tt gates)."""
    d = dies.dividers(n, dies.RHO_TT, np.random.default_rng(seed))
    g = d.g_div(32)
    return float(np.std(g) / np.mean(g))


def stats(err_pct, limit=LIMIT_PCT):
    """mean, sigma, min, max, percentiles and the share within +-limit of the trimmed
    errors (a refused die, nan, counts as outside)."""
    e = np.asarray(err_pct, dtype=float)
    if e.size == 0:
        raise ValueError("no dies")
    ok = e[np.isfinite(e)]
    if ok.size == 0:
        raise ValueError("every die refused")
    out = {"n": int(e.size), "refused": int(e.size - ok.size), "mean": float(ok.mean()),
           "sigma": float(ok.std(ddof=1)) if ok.size > 1 else 0.0,
           "min": float(ok.min()), "max": float(ok.max()),
           "within": float(np.count_nonzero(np.abs(ok) <= limit) / e.size)}
    for p in PERCENTILES:
        out[f"p{p:g}"] = float(np.percentile(ok, p))
    return out


def record_trim(runs: Path, n=N_DIES, seed=SEED):
    """The trim on n modelled dies: the full spread, and the same dies with parts of the
    spread left out (which part costs what)."""
    groups, info = groups_from_runs(runs)
    sigma_div = divider_sigma()
    full = spread(sigma_div=sigma_div)
    cases = [
        ("groups only: nominal dies of each group", dies.Spread(divider=False)),
        ("+ divider unit mismatch", dies.Spread()),
        ("+ gain scale and first pole spread", dies.Spread(full.sigma_alpha, full.sigma_s, 0.0)),
        ("+ reading error (all, normal draws)", full),
        ("all, the 20 measured dies resampled for alpha and s",
         dies.Spread(sigma_read=full.sigma_read, pairs=measured_pairs())),
    ]
    results = [(name, sp, dies.run(groups, sp, n, seed)) for name, sp in cases]
    return groups, info, sigma_div, full, results


# ---- the document -----------------------------------------------------------------------
def _cmd(folder, runs):
    # the cores (make records: -j $(JOBS)) do not move a figure, so the document omits them
    return f"`signoff sim {CONFIG} {RUNS[folder]} --out {Path(runs) / folder}`"


def write_csv(path: Path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


def document(runs: Path, csv_dir: Path, n=N_DIES, seed=SEED) -> str:
    runs, csv_dir = Path(runs), Path(csv_dir)
    L = []
    add = L.append
    add("# Anicor: the attenuation model's long records")
    add("")
    add("Written by `make records` (`python3 -m anicor.records write`) from the runs it makes "
        f"under `{runs}/`; every figure below names the run it comes from. The core is the "
        "extracted layout, the other blocks schematics (signoff's default with the GDS built). "
        "Model figures come from the model (anicor.attenuation, anicor.twopole, anicor.dies) "
        "parameterised by those runs; transistor figures are the runs' own. CSVs for plots: "
        f"`{csv_dir}/`.")
    add("")
    add("Runs:")
    for k in RUNS:
        add(f"- {k}: {_cmd(k, runs)}")
    add(f"- ron: `python3 -m anicor.records ron --runs {runs}` (benches/ron_tg.sp with each "
        "process group's signoff header: models, 27 C, 1.8 V)")
    add("")

    # 1
    r1 = record_loss_vs_fchop(runs)
    add("## 1. Loss e against the chopping frequency, code 32")
    add("")
    add("e from each locked corner's AC table of the held closed loop (model bench, "
        "model_ac.txt; tt: the model_temp run at 27 C and 1.8 V, the tt corner's conditions; "
        "ss_cold and ff_hot: model_corners), by the harmonic sum of anicor.attenuation. "
        "Beside it, `fit`: the two-pole loop fitted to the same table (anicor.twopole, "
        f"table up to {twopole.FIT_TOP / 1e3:g} kHz), which the modelled dies "
        "of record 2 use.")
    add("")
    add("| f_chop (kHz) | " + " | ".join(f"e {c} (%) | fit {c} (%)" for c in CORNERS) + " |")
    add("|---|" + "---|---|" * len(CORNERS))
    rows = []
    for i, fc in enumerate(F_CHOPS):
        cells = []
        for c in CORNERS:
            cells += [f"{100 * r1[c]['e'][i]:.3f}", f"{100 * r1[c]['e_fit'][i]:.3f}"]
        add(f"| {fc / 1e3:.3g} | " + " | ".join(cells) + " |")
        rows.append([f"{fc:.6g}"] + [f"{100 * r1[c][k][i]:.5f}" for c in CORNERS for k in ("e", "e_fit")])
    write_csv(csv_dir / "e_vs_fchop.csv",
              ["f_chop_hz"] + [f"{k}_{c}_pct" for c in CORNERS for k in ("e", "e_fit")], rows)
    add("")
    add("At 10 kHz, the same runs:")
    add("")
    add("| corner | e model (%) | e transistors (%) | model - transistors (points) | "
        "held (V/V) | chopped DC (V/V) | fit f1 (kHz) | fit f2 (MHz) | fit - table, 1 to 100 kHz (points) |")
    add("|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        d = r1[c]
        dev = 100 * np.max(np.abs(d["e_fit"] - d["e"]))
        add(f"| {c} | {100 * d['e_model']:.4f} | {100 * d['e_tr']:.4f} | "
            f"{100 * (d['e_model'] - d['e_tr']):+.4f} | {d['held']:.3f} | {d['chopped']:.3f} | "
            f"{d['f1'] / 1e3:.1f} | {d['f2'] / 1e6:.2f} | {dev:.3f} |")
    add("")
    add("The transistors' loss e_tr = 1 - chopped DC / held is known at 10 kHz only: the model "
        "bench reads it at the benches' 20 kHz CLK, which the clock generator divides by two. "
        "Off 10 kHz the table is the model alone (a gain-bench run at another CLK was not made).")
    add("")

    # 2
    groups, info, sigma_div, full, results = record_trim(runs, n, seed)
    add(f"## 2. The production trim on {n:,} modelled dies")
    add("")
    add("anicor.dies: each die's true chopped gain is G(c) = A_g alpha G_div(c) (1 - e(c)); "
        "the trim reads it at codes 0 and 63 with a reading error, anicor.trim computes the "
        "code, and the die is left with G(code). Its law is not the trim's: the divider has "
        "unit mismatch (kit's Pelgrom figures: main unit sigma "
        f"{100 * dies.SIGMA_MAIN:.3f} %, trim unit {100 * dies.SIGMA_TRIM:.3f} %) and the group's "
        "gate resistance, the loss comes from the group's two-pole loop with the first pole "
        "at f1 G(32)/G_div(c), and each reading is off by a normal error.")
    add("")
    add("Process groups, trimmed at 27 C and 1.8 V, one third of the dies each at random "
        "(a choice: ss and ff are corners, so this is pessimistic against a process spread):")
    add("")
    add("| group | run | f1 (kHz) | f2 (MHz) | e two-pole, 10 kHz (%) | e table (%) | "
        "e transistors (%) | chopped DC, code 32 (V/V) | Ron/R of the gates (%) |")
    add("|---|---|---|---|---|---|---|---|---|")
    for gr in groups:
        folder, name = GROUP_RUNS[gr.name]
        r = info[gr.name]
        add(f"| {gr.name} | {folder}/{name} | {gr.f1 / 1e3:.1f} | {gr.f2 / 1e6:.2f} | "
            f"{100 * float(twopole.loss(gr.f1, gr.f2, F_MODEL)):.3f} | {r['e_model_pct']:.3f} | "
            f"{r['e_tr_pct']:.3f} | {gr.chopped_vv:.3f} | {100 * gr.rho:.3f} |")
    add("")
    add(f"Spread: from the trim bench's mismatch run `signoff sim {CONFIG} {MISMATCH_RUN}` "
        f"({MISMATCH_FOLDER}, extracted core; not part of `make records`, its figures are typed "
        "into anicor/records.py; `python3 -m anicor.records spread --trim-run FOLDER` reads "
        f"them again): sigma of a {SIGMA_A:.5f}, of e32 {SIGMA_E32:.5f} about e32 = "
        f"{E32_TT:.5f} (a = {min(a for a, _ in TRIM20):.4f} to {max(a for a, _ in TRIM20):.4f} over "
        "the 20; with the tails of design notes 80, against a sigma of 0.0119 and a = 0.974 to "
        "1.016 with the earlier 128 um^2 tails, design notes 72). The dies "
        f"draw their divider units themselves (sigma of G_div(32) {100 * sigma_div:.3f} %, "
        f"{20_000:,} dividers), so the rest of the gain scale is alpha ~ N(1, "
        f"{100 * full.sigma_alpha:.3f} %) = sqrt(sigma_a^2 - sigma_div^2); the first pole is "
        f"scaled by s ~ N(1, {100 * full.sigma_s:.2f} %) = sigma_e32 / e32. Each reading: "
        f"N(0, {100 * full.sigma_read:.3f} %), the trim_dc reading's move with the simulator "
        "step (design notes 57). Normal draws, independent; numpy default_rng"
        f"({seed}), {n:,} dies.")
    add("")
    add(f"Trimmed gain error G(code)/100 - 1 (%), and the share within +-{LIMIT_PCT} %:")
    add("")
    hdr = ["mean", "sigma", "min", "max"] + [f"p{p:g}" for p in PERCENTILES]
    add("| dies | " + " | ".join(hdr) + " | within | refused |")
    add("|---|" + "---|" * (len(hdr) + 2))
    for name, sp, res in results:
        s = stats(res.err_pct)
        add(f"| {name} | " + " | ".join(f"{s[k]:+.4f}" if k != "sigma" else f"{s[k]:.4f}" for k in hdr)
            + f" | {100 * s['within']:.2f} % | {s['refused']} |")
    name, sp, res = results[3]
    add("")
    add("By group (all of the spread, normal draws):")
    add("")
    add("| group | dies | mean | sigma | min | max | codes | within | refused |")
    add("|---|---|---|---|---|---|---|---|---|")
    for gi, gr in enumerate(groups):
        sel = res.group == gi
        s = stats(res.err_pct[sel])
        codes = res.code[sel & (res.code >= 0)]
        add(f"| {gr.name} | {s['n']} | {s['mean']:+.4f} | {s['sigma']:.4f} | {s['min']:+.4f} | "
            f"{s['max']:+.4f} | {codes.min()}..{codes.max()} | {100 * s['within']:.2f} % | "
            f"{s['refused']} |")
    if res.refused:
        add("")
        add(f"Refused by the trim: {len(res.refused)} dies (normal draws), each one whose 100 V/V "
            f"lies beyond the trim's range; first: {res.refused[0][1]}. A refused die counts as "
            "outside +-0.3 %. Design notes 72.")
    write_csv(csv_dir / "trim_dies.csv", ["die", "group", "code", "err_pct"],
              [[i, groups[g].name, int(c), f"{e:.6f}"] for i, (g, c, e)
               in enumerate(zip(res.group, res.code, res.err_pct))])
    add("")
    t = TRIM20_ERR_PCT
    add("Quantisation alone is +-half a step (about +-0.09 %). On transistors, the 20 dies of "
        f"the mismatch run, each trimmed and read by the gain bench at 100 Hz: mean "
        f"{t['mean']:+.4f}, sigma {t['sigma']:.4f}, {t['min']:+.4f} to {t['max']:+.4f} % "
        "(the rows gain_trimmed and gain_trimmed_mismatch judge five). The true gain here is "
        "the chopped DC gain; the gain bench's 100 Hz fit reads 0.005 to 0.056 % above it "
        "(record 3, transistor points), which the transistor figures include.")
    add("")

    # 3
    grid, temps, model, ends, checks = record_gain_vs_temp(runs)
    add("## 3. Gain at code 32 from -40 to 105 C, 1.62 / 1.8 / 1.98 V (tt process)")
    add("")
    add("Model: G = G_held (1 - e); G_held and e from the model bench (model_temp) at -40, 27, "
        "65 and 105 C at each supply, each interpolated between them by the cubic through the "
        "four temperatures (Lagrange; nothing extrapolated). Block runs:")
    add("")
    add("| T (C) | VDD (V) | held (V/V) | e model (%) | G model (V/V) | chopped DC, transistors (V/V) | e transistors (%) |")
    add("|---|---|---|---|---|---|---|")
    for v in VDDS:
        for t in TEMPS:
            g = grid[(t, v)]
            add(f"| {t:g} | {v:g} | {g['held']:.3f} | {100 * g['e']:.4f} | "
                f"{g['held'] * (1 - g['e']):.3f} | {g['chopped']:.3f} | {100 * g['e_tr']:.4f} |")
    add("")
    add("Model gain (V/V) and its error against 100 V/V (%):")
    add("")
    add("| T (C) | " + " | ".join(f"{v:g} V | err (%)" for v in VDDS) + " |")
    add("|---|" + "---|---|" * len(VDDS))
    rows = []
    for i, t in enumerate(temps):
        cells = []
        for v in VDDS:
            g = model[v]["gain"][i]
            cells += [f"{g:.3f}", f"{g - 100:+.3f}"]
        if (t + 40) % 15 == 0 or t == 105.0:       # the document: every 15 C; the CSV: 5 C
            add(f"| {t:g} | " + " | ".join(cells) + " |")
        rows.append([f"{t:g}"] + [f"{model[v][k][i]:.6f}" for v in VDDS for k in ("held", "e", "gain")])
    write_csv(csv_dir / "gain_vs_temp.csv",
              ["temp_c"] + [f"{k}_{v:g}v" for v in VDDS for k in ("held_vv", "e", "gain_vv")], rows)
    allg = np.concatenate([model[v]["gain"] for v in VDDS])
    add("")
    add(f"Over -40 to 105 C and the three supplies (5 C grid): {allg.min():.3f} to "
        f"{allg.max():.3f} V/V, error {allg.min() - 100:+.3f} to {allg.max() - 100:+.3f} %.")
    add("")
    add("Transistor points, the gain bench (gain_ends: chopped, 1 mV at 100 Hz, fitted over one "
        "signal period) against the model at the same point, and the chopped DC gain of the "
        "model bench's trim_dc reading (the DC against 100 Hz difference). The model sits "
        "below the bench by its excess loss over the transistors' (model - transistors at 10 "
        "kHz, the model row's dev_pts) plus the 100 Hz - DC difference:")
    add("")
    add("| T (C) | VDD (V) | gain bench (V/V) | model (V/V) | model - bench (%) | chopped DC (V/V) | 100 Hz - DC (%) |")
    add("|---|---|---|---|---|---|---|")
    for v in VDDS:
        for t in (TEMPS[0], TEMPS[-1]):
            x = ends[(t, v)]
            add(f"| {t:g} | {v:g} | {x['gain_tr']:.3f} | {x['gain_model']:.3f} | "
                f"{100 * (x['gain_model'] / x['gain_tr'] - 1):+.3f} | {x['chopped']:.3f} | "
                f"{100 * (x['gain_tr'] / x['chopped'] - 1):+.3f} |")
    add("")
    add("Interpolation check, model runs between the grid's temperatures at 1.8 V "
        "(model_checks) against the cubic:")
    add("")
    add("| T (C) | held run (V/V) | held cubic (V/V) | e run (%) | e cubic (%) | G run (V/V) | "
        "G cubic (V/V) | cubic - run (%) | chopped DC, transistors (V/V) |")
    add("|---|---|---|---|---|---|---|---|---|")
    for t, c in checks.items():
        add(f"| {t:g} | {c['held_run']:.3f} | {c['held_interp']:.3f} | {100 * c['e_run']:.4f} | "
            f"{100 * c['e_interp']:.4f} | {c['gain_run']:.3f} | {c['gain_interp']:.3f} | "
            f"{100 * (c['gain_interp'] / c['gain_run'] - 1):+.4f} | {c['chopped']:.3f} |")
    add("")
    add("## Not run, and open")
    add("")
    add("- The transistors' loss is known at 10 kHz only: the model bench chops at the clock "
        "generator's 10 kHz, so record 1 off 10 kHz is the model alone.")
    add("- Record 2 is a model of dies, not a transistor yield: three equal process groups "
        "(ss and ff are corners, not a distribution), normal and independent draws "
        "(the mismatch run's correlation of a and e32 is not carried), sigmas from "
        f"{MISMATCH_RUN.split('(')[0].strip()} (a sigma from 20 samples is known to about "
        "+-16 %); the gates' own mismatch and any reading offset (it cancels in the trim's "
        "difference of two inputs) are left out; the true gain is the chopped DC gain, "
        "not the 100 Hz fit.")
    add("- Record 3 is at tt process only; ss and ff across temperature were not run.")
    add("")
    return "\n".join(L) + "\n"


# ---- the gates' Ron/R at each group (benches/ron_tg.sp) ----------------------------------
def run_ron(runs: Path) -> dict:
    """Run benches/ron_tg.sp with each group's signoff header (models, 27 C, 1.8 V) and
    signoff's .spiceinit; logs in runs/ron/GROUP.log."""
    out = Path(runs) / "ron"
    out.mkdir(parents=True, exist_ok=True)
    ratios = {}
    for g, (folder, name) in GROUP_RUNS.items():
        run = run_folder(runs, folder, "model", name)
        header = run / "header.spice"
        init = Path(runs) / folder / "spice"
        if not header.is_file() or not (init / ".spiceinit").is_file():
            raise RecordError(f"no signoff header or .spiceinit for {run}")
        os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())
        text = deck("benches/ron_tg.sp", {}, str(header.resolve()), "/dev/null", "anicor.records")
        try:
            log = simulate(g, text, out, cwd=out)
            ratios[g] = figures(log, ("ron_ratio_pct",))["ron_ratio_pct"]
        except BenchError as exc:
            raise RecordError(f"ron_tg at {g}: {exc}") from None
    return ratios


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m anicor.records", description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=("ron", "write", "spread"))
    ap.add_argument("--trim-run", help="spread: a trim-bench run with mismatch samples")
    ap.add_argument("--runs", default="build/records", help="the run folders of `make records`")
    ap.add_argument("--out", default="docs/records.md")
    ap.add_argument("--csv", default=None, help="folder of the CSVs (default: --runs)")
    ap.add_argument("--dies", type=int, default=N_DIES)
    ap.add_argument("--seed", type=int, default=SEED)
    args = ap.parse_args(argv)
    try:
        if args.step == "spread":
            if not args.trim_run:
                raise RecordError("spread needs --trim-run FOLDER")
            for k, v in spread_from_trim_run(Path(args.trim_run)).items():
                print(f"{k} = {v:.6g}")
            return 0
        if args.step == "ron":
            for g, v in run_ron(Path(args.runs)).items():
                print(f"ron_ratio_{g}_pct = {v:.4f}")
            return 0
        text = document(Path(args.runs), Path(args.csv or args.runs), args.dies, args.seed)
    except (RecordError, ValueError, trim.TrimError) as exc:
        print(f"anicor.records: error: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
