"""The attenuation model against the transistors: the `model` command bench of signoff.

At this corner and code 32:
  model:       benches/model_ac.sp gives the held closed loop's response H(f); its relative
               magnitude and phase at the odd harmonics of f_chop = 10 kHz give
               e_model = 1 - (8/pi^2) sum alpha_n cos(phi_n) / (2n-1)^2 (anicor.attenuation);
  transistors: e_tr = 1 - G_ch / G_held, with G_ch the chopped DC gain from two DC inputs
               (benches/trim_dc.sp) and G_held the held gain at 1 Hz (benches/model_ac.sp).
Prints e_model_pct, e_tr_pct and dev_pts = e_model_pct - e_tr_pct. Any failed simulation,
missing figure or unreadable response table exits non-zero.

    python3 -m anicor.model_bench
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from anicor import attenuation, trim
from anicor.bench import BenchError, deck, figures, signoff_environment, simulate
from anicor.trim_bench import trim_reading

F_CHOP = 10e3
CODE = 32
BY = "anicor.model_bench"


def read_table(path: Path):
    """(freqs, complex H) from ngspice's wrdata of a complex vector: frequency, re, im."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"response table {path} is missing or empty")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"response table {path}: {exc}") from None
    if rows.shape[1] < 3 or rows.shape[0] < 3:
        raise BenchError(f"response table {path} has shape {rows.shape}, not (points, 3)")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def main() -> int:
    env = signoff_environment(BY)
    if env is None:
        return 2
    header, netlist, folder = env
    try:
        text = deck("benches/model_ac.sp", {"code": CODE}, header, netlist, BY)
        log = simulate("model_ac", text, folder, cwd=folder)
        held = figures(log, ("held_vv",))["held_vv"]
        freqs, h = read_table(folder / "model_ac.txt")
        try:
            e_model = attenuation.e_from_table(freqs, h, F_CHOP)
        except ValueError as exc:
            raise BenchError(f"attenuation model: {exc}") from None
        chopped = trim.chopped_gain(trim_reading(CODE, header, netlist, folder, BY))
    except (BenchError, trim.TrimError) as exc:
        print(f"{BY}: error: {exc}", file=sys.stderr)
        return 1
    e_tr = 1.0 - abs(chopped) / held
    print(f"held_vv = {held:.6f}")
    print(f"chopped_vv = {chopped:.6f}")
    print(f"e_model_pct = {100 * e_model:.4f}")
    print(f"e_tr_pct = {100 * e_tr:.4f}")
    print(f"dev_pts = {100 * (e_model - e_tr):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
