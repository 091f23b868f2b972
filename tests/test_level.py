"""The level bench's measurement (benches/level.sp), run in ngspice on a known signal.

tests/cases/level_signal.sp builds OUTP - OUTN as a staircase of known outputs with an
offset and a 10 kHz ripple; the test appends the bench's own control lines, from
"let vd" to ".endc", so the two cannot drift apart. Known answers: a gain of 100 V/V at
1 mV and deviations written into the staircase, read back within 0.002 points; the worst
picked whichever level carries it and whatever its sign; a factor of 2 in the gain and a
swapped sign read as such; a run too short for the last windows prints no figure and
fails."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/level_signal.sp"
LEVELS_MV = (-12, -9, -6, -3, -1, 1, 3, 6, 9, 12)
NAMES = ("gain_1mv_vv", "dev_3mv_pct", "dev_6mv_pct", "dev_9mv_pct", "dev_12mv_pct", "level_dev_pct")


def measurement():
    bench = (ROOT / "benches/level.sp").read_text()
    start = bench.index("let vd = v(outp) - v(outn)")
    return bench[start:bench.index(".endc", start) + len(".endc")] + "\n.end\n"


def stairs(gain, dev_pct):
    """PWL points: segment k holds gain * L * (1 + dev(|L|)) + 3 mV from k * 0.4 ms."""
    points = []
    for k, level in enumerate(LEVELS_MV):
        out = gain * level * 1e-3 * (1 + dev_pct.get(abs(level), 0.0) / 100) + 3e-3
        t0 = k * 0.4e-3 + (1e-6 if k else 0.0)
        points += [f"{t0:.7g} {out:.9g}", f"{(k + 1) * 0.4e-3:.7g} {out:.9g}"]
    return " ".join(points)


def run(tmp_path, gain=100.0, dev_pct=None, tstop="4m"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    deck = tmp_path / "level.sp"
    text = CASE.read_text().replace("{STAIRS}", stairs(gain, dev_pct or {})).replace("{TSTOP}", tstop)
    deck.write_text(text + measurement())
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    found = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", proc.stdout) if k in NAMES}
    return proc.returncode, found, proc.stdout


def test_known_gain_and_deviations(tmp_path):
    rc, f, out = run(tmp_path, dev_pct={3: 0.3, 6: 0.1, 9: -0.2, 12: -0.5})
    assert rc == 0 and set(NAMES) <= set(f), out[-2000:]
    assert f["gain_1mv_vv"] == pytest.approx(100.0, rel=2e-5)
    for name, dev in (("dev_3mv_pct", 0.3), ("dev_6mv_pct", 0.1), ("dev_9mv_pct", -0.2), ("dev_12mv_pct", -0.5)):
        assert f[name] == pytest.approx(dev, abs=2e-3), name
    assert f["level_dev_pct"] == pytest.approx(0.5, abs=2e-3)


def test_worst_in_the_other_order(tmp_path):
    rc, f, out = run(tmp_path, dev_pct={3: -0.5, 6: 0.1, 9: -0.2, 12: 0.3})
    assert rc == 0, out[-2000:]
    assert f["dev_3mv_pct"] == pytest.approx(-0.5, abs=2e-3)
    assert f["level_dev_pct"] == pytest.approx(0.5, abs=2e-3)


def test_factor_of_two_and_swapped_sign(tmp_path):
    rc, f, _ = run(tmp_path, gain=200.0, dev_pct={12: 0.2})
    assert f["gain_1mv_vv"] == pytest.approx(200.0, rel=2e-5)
    assert f["level_dev_pct"] == pytest.approx(0.2, abs=2e-3)
    rc, f, _ = run(tmp_path, gain=-100.0, dev_pct={12: 0.2})
    assert f["gain_1mv_vv"] == pytest.approx(-100.0, rel=2e-5)
    assert f["dev_12mv_pct"] == pytest.approx(0.2, abs=2e-3)


def test_flat_gain_reads_zero(tmp_path):
    rc, f, _ = run(tmp_path)
    assert f["level_dev_pct"] == pytest.approx(0.0, abs=2e-3)


def test_short_run_fails(tmp_path):
    rc, f, out = run(tmp_path, tstop="3.9m")
    assert rc != 0
    assert "level_dev_pct" not in f
    assert "no reading" in out
