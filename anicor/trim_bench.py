"""Production trim of Anicor in simulation: the `trim` and `trim_supply` command benches.

At this corner (signoff sets 27 C for the row gain_trimmed), for each of two codes (0 and 63)
the deck benches/trim_dc.sp applies two known DC inputs and reads the demodulated outputs;
anicor.trim computes the code from the two readings; benches/gain.sp then fits the chopped
gain at that code (1 mV at 100 Hz, one signal period). Prints

    code = N
    gain_vv = G
    err_pct = E        (G / 100 - 1, in %)

With --read-vdd V1,V2 the die, trimmed at the corner's supply as above, is read again by
benches/gain.sp at the found code at each supply Vi (the same die: same corner, seed and
temperature), and each reading prints as err_<V>v_pct (err_1v62_pct at 1.62 V): a die
trimmed once in production test is used across the supply range.

With --read-temp=T1,T2 the trimmed die is read the same way at each temperature Ti (the
same die: corner, seed and supply), printed as err_<T>c_pct (err_m40c_pct at -40 C,
err_105c_pct at 105 C): a die trimmed at 27 C in production test drifts over the
temperature range (the datasheet's trimmed-gain drift, review of the built specification
D5).

Decks, runs and the reading of figures are anicor.bench's. Any ngspice error, a missing or
non-finite figure, or a trim error ends the run with a non-zero exit; nothing is defaulted.

    python3 -m anicor.trim_bench [--read-vdd 1.62,1.98] [--read-temp=-40,105]  (the = keeps argparse from taking -40 for an option)
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from anicor import trim
from anicor.bench import BenchError, deck, figures, signoff_environment, simulate

CODES = (0, 63)
BY = "anicor.trim_bench"


def trim_reading(code: int, header: str, netlist: str, folder: Path, by: str = BY) -> trim.Reading:
    """One production-trim reading (benches/trim_dc.sp) at a code, checked: the deck must
    have run at that code, and every figure must be finite."""
    text = deck("benches/trim_dc.sp", {"code": code}, header, netlist, by)
    log = simulate(f"trim_dc_{code}", text, folder)
    f = figures(log, ("trim_code", "trim_v1", "trim_y1", "trim_v2", "trim_y2"))
    if f["trim_code"] != code:
        raise BenchError(f"the deck ran at code {f['trim_code']}, not {code}")
    return trim.reading(code, f["trim_v1"], f["trim_y1"], f["trim_v2"], f["trim_y2"])


def _values(text: str, what: str, lo: float, hi: float, unit: str) -> list[float]:
    """A comma-separated list of values, each within lo..hi, none twice; anything else
    raises argparse.ArgumentTypeError naming `what`."""
    try:
        values = [float(v) for v in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of {what}: {text!r}") from None
    if not values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"empty or repeated {what}: {text!r}")
    for v in values:
        if not lo <= v <= hi:
            raise argparse.ArgumentTypeError(f"{v} {unit} is outside {lo:g} to {hi:g} {unit}")
    return values


def supplies(text: str) -> list[float]:
    """The supplies of --read-vdd, '1.62,1.98' -> [1.62, 1.98]; each within the
    specification's 1.62 to 1.98 V, none twice."""
    return _values(text, "supplies", 1.62, 1.98, "V")


def temperatures(text: str) -> list[float]:
    """The temperatures of --read-temp, '-40,105' -> [-40.0, 105.0]; each within the
    specification's -40 to 105 C, none twice."""
    return _values(text, "temperatures", -40, 105, "C")


def temp_name(temp: float) -> str:
    """The figure name of a reading at a temperature: -40 -> err_m40c_pct, 105 ->
    err_105c_pct (whole degrees; a fraction is refused, as the name would lose it)."""
    if temp != round(temp):
        raise ValueError(f"{temp} C is not a whole degree")
    t = round(temp)
    return f"err_{'m' if t < 0 else ''}{abs(t)}c_pct"


def vdd_name(vdd: float) -> str:
    """The figure name of a reading at a supply: 1.62 -> err_1v62_pct."""
    volts, hundredths = divmod(round(vdd * 100), 100)
    return f"err_{volts}v{hundredths:02d}_pct"


def gain_at(code: int, params: dict, name: str, header: str, netlist: str, folder: Path) -> dict:
    """The chopped gain (benches/gain.sp) at a code and parameters: gain_vv and err_pct."""
    text = deck("benches/gain.sp", {"code": code, **params}, header, netlist, BY)
    return figures(simulate(name, text, folder), ("gain_vv", "err_pct"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="anicor.trim_bench", description=__doc__.splitlines()[0])
    ap.add_argument("--read-vdd", type=supplies, default=[],
                    help="read the trimmed die again at these supplies, commas between")
    ap.add_argument("--read-temp", type=temperatures, default=[],
                    help="read the trimmed die again at these temperatures (C), commas between")
    args = ap.parse_args(argv)
    for t in args.read_temp:
        try:
            temp_name(t)
        except ValueError as exc:
            ap.error(str(exc))
    env = signoff_environment(BY)
    if env is None:
        return 2
    header, netlist, folder = env
    try:
        readings = []
        for code in CODES:
            readings.append(trim_reading(code, header, netlist, folder))
            print(f"gain_code{code}_vv = {trim.chopped_gain(readings[-1]):.6f}")
        code, predicted, die = trim.trim(readings)
        print(f"a = {die.a:.6f}")
        print(f"e32 = {die.e32:.6f}")
        print(f"predicted_vv = {predicted:.6f}")
        f = gain_at(code, {}, f"gain_{code}", header, netlist, folder)
        again = {vdd: gain_at(code, {"vdd": vdd}, f"gain_{code}_{vdd_name(vdd)}", header, netlist, folder)
                 for vdd in args.read_vdd}
        warm = {t: gain_at(code, {"temp": t}, f"gain_{code}_{temp_name(t)}", header, netlist, folder)
                for t in args.read_temp}
    except (BenchError, trim.TrimError, OSError) as exc:
        print(f"{BY}: error: {exc}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"gain_vv = {f['gain_vv']:.6f}")
    print(f"err_pct = {f['err_pct']:.6f}")
    for vdd, g in again.items():
        print(f"{vdd_name(vdd)} = {g['err_pct']:.6f}")
    for t, g in warm.items():
        print(f"{temp_name(t)} = {g['err_pct']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
