"""The datasheet's typical curves, drawn from the runs' own outputs (`make datasheet`).

Reads the run folders that `make datasheet` writes under build/datasheet/ (signoff's run
folders: each bench's printed figures in its run.log or command.log, and the tables that
some decks write beside them) and draws, into docs/plots/:

  gain_vs_code.png   chopped gain against the trim code at tt: the gain bench's transistor
                     points over the trim's law G_ch(c) = a G_dc(c) (1 - e32 G_dc(c)/G_dc(32)),
                     with a and e32 of the same die from the trim bench's two DC readings;
  attenuation.png    the loss e against the chopping frequency at each corner (model, from
                     the corner's held-loop AC response: build/records/e_vs_fchop.csv of
                     make records, docs/records.md), with the transistors' figure at
                     10 kHz (e_tr of the same runs of the model bench);
  noise.png          input-referred noise density at each corner, the held .noise estimate;
  waveform.png       OUTP - OUTN and MID from power-up with 1 mV at 100 Hz: the start-up and
                     the demodulated output with its chopper spikes (benches/wave.sp).

Any missing folder, table or figure stops the script with an error naming it: no plot is
drawn from a default.

    python3 docs/plots/datasheet_plots.py --runs build/datasheet --out docs/plots
"""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from anicor import trim  # noqa: E402
from anicor.records import RecordError, log_figures as printed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# the model bench's run at each corner's conditions within make records (docs/records.md)
MODEL_RUNS = {"tt": "model_temp/spec/model/tt_temp_27.0_vdd_1.8",
              "ss_cold": "model_corners/spec/model/ss_cold",
              "ff_hot": "model_corners/spec/model/ff_hot"}


class PlotError(RuntimeError):
    pass


def table(path: Path, columns: int) -> np.ndarray:
    """A whitespace table of at least `columns` columns and 3 rows, all finite."""
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"missing or empty table {path}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise PlotError(f"{path}: {exc}") from None
    if rows.shape[0] < 3 or rows.shape[1] < columns or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path}: shape {rows.shape} or non-finite values")
    return rows


def one(folder: Path, pattern: str) -> Path:
    hits = sorted(folder.glob(pattern))
    if len(hits) != 1:
        raise PlotError(f"{folder}/{pattern}: {len(hits)} matches, expected one")
    return hits[0]


def finish(fig, ax, path: Path, title: str, xlabel: str, ylabel: str) -> None:
    """Labels, grid and legend of a single-panel plot, then save it and close it."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ---- the plots -------------------------------------------------------------------------
def gain_vs_code(runs: Path, out: Path) -> None:
    points = []
    for run in sorted((runs / "gain_codes" / "spec" / "gain").glob("tt_code_*")):
        code = int(float(run.name.rsplit("_", 1)[1]))
        points.append((code, printed(run / "run.log", ("gain_vv",))["gain_vv"]))
    if len(points) < 3:
        raise PlotError(f"{runs}/gain_codes: {len(points)} gain runs, expected a code sweep")
    points.sort()
    die = printed(one(runs / "trim" / "spec" / "trim", "tt*") / "command.log",
                  ("a", "e32", "code", "gain_vv"))
    codes = np.arange(trim.N_CODES)
    law = trim.g_ch(codes, trim.Die(a=die["a"], e32=die["e32"]))
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(codes, law, "-", color="0.4", label="trim law, a and e32 from codes 0 and 63")
    ax.plot(*zip(*points), "o", color="tab:blue", ms=4, label="transistors (gain bench)")
    ax.plot([die["code"]], [die["gain_vv"]], "s", color="tab:red", ms=6,
            label=f"trimmed: code {int(die['code'])}, {die['gain_vv']:.2f} V/V")
    ax.axhline(100, color="0.7", lw=0.8)
    finish(fig, ax, out / "gain_vs_code.png",
           "Chopped gain against trim code, tt, 27 C, extracted core",
           "TRIM code", "chopped gain (V/V)")


def attenuation(runs: Path, records: Path, out: Path) -> None:
    path = records / "e_vs_fchop.csv"
    if not path.is_file():
        raise PlotError(f"missing {path} (make records)")
    with path.open() as f:
        rows = list(csv.DictReader(f))
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} rows")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        try:
            fc = np.array([float(r["f_chop_hz"]) for r in rows])
            e = np.array([float(r[f"e_{corner}_pct"]) for r in rows])
        except (KeyError, ValueError) as exc:
            raise PlotError(f"{path}: {exc}") from None
        ax.semilogx(fc / 1e3, e, "-", color=COLOURS[corner], label=f"{corner} (model)")
        tr = printed(records / MODEL_RUNS[corner] / "command.log", ("e_tr_pct",))
        ax.plot([10], [tr["e_tr_pct"]], "o", color=COLOURS[corner], ms=5)
    ax.plot([], [], "o", color="0.3", label="transistors at 10 kHz")
    finish(fig, ax, out / "attenuation.png",
           "Chopping loss against chopping frequency, code 32",
           "chopping frequency (kHz)", "loss e (%)")


def noise(runs: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        rows = table(one(runs / "noise" / "spec" / "noise", corner) / "noise_spectrum.txt", 2)
        ax.loglog(rows[:, 0], rows[:, 1] * 1e9, color=COLOURS[corner], label=corner)
    ax.axvline(10e3, color="0.6", lw=0.8, ls="--")
    finish(fig, ax, out / "noise.png",
           "Input-referred noise density, choppers held (.noise estimate)",
           "frequency (Hz)", "input noise (nV/rtHz)")


def waveform(runs: Path, out: Path) -> None:
    rows = table(one(runs / "wave" / "spec" / "wave", "tt*") / "wave.txt", 4)
    t, vd, mid = rows[:, 0], rows[:, 1], rows[:, 3]
    fig, axs = plt.subplots(1, 3, figsize=(9, 3.2))
    ax = axs[0]
    m = t <= 60e-6
    ax.plot(t[m] * 1e6, vd[m] * 1e3, lw=0.7, label="OUTP - OUTN (mV)")
    ax.plot(t[m] * 1e6, mid[m] * 1e3, lw=0.7, label="MID (mV)")
    ax.set_xlabel("time (us)")
    ax.set_title("power-up (1 us ramp)", fontsize=9)
    ax.legend(fontsize=6)
    ax = axs[1]
    ax.plot(t * 1e3, vd * 1e3, lw=0.3, color="tab:blue", label="OUTP - OUTN")
    # the mean over one chopper period (100 us), on a uniform 0.5 us grid
    grid = np.arange(t[0], t[-1], 0.5e-6)
    box = np.ones(200) / 200
    mean = np.convolve(np.interp(grid, t, vd), box, mode="valid")
    ax.plot((grid[:mean.size] + 50e-6) * 1e3, mean * 1e3, lw=1.0, color="k",
            label="mean over a chopper period")
    ax.legend(fontsize=6, loc="lower left")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.set_title("1 mV at 100 Hz", fontsize=9)
    ax = axs[2]
    m = (t >= 4.4e-3) & (t <= 4.8e-3)
    ax.plot(t[m] * 1e3, vd[m] * 1e3, lw=0.6)
    ax.set_xlabel("time (ms)")
    ax.set_title("chopper spikes, 4.4 to 4.8 ms", fontsize=9)
    for a in axs:
        a.grid(alpha=0.3)
    fig.suptitle("Demodulated output, tt, 27 C, extracted core (benches/wave.sp)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "waveform.png", dpi=110)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet")
    ap.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "plots")
    args = ap.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        gain_vs_code(args.runs, args.out)
        attenuation(args.runs, args.records, args.out)
        noise(args.runs, args.out)
        waveform(args.runs, args.out)
    except (PlotError, RecordError) as exc:
        print(f"datasheet_plots: error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote gain_vs_code.png attenuation.png noise.png waveform.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
