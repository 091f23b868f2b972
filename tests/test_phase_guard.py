"""The chopper-phase guard of the held-clock AC benches (benches/phase_guard.inc), run in
ngspice on phase lines held by plain sources (tests/cases/phase_guard.sp).

Review of gain on every die, E5: the former guard counted a phase as on above VDD/2, so a
clock stuck near mid-rail with both choppers half on would pass. Known answers: the two
rail states pass; a half-on clock, both phases on, both off and a PHB that is not its
PH's complement are refused; each line's 10 % window holds on both sides of its edge, for
PH1 and for PH2 (both orders) and at both ends of the supply; a prefix that names no node
reads 0 even right after a true held state."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/phase_guard.sp"
GUARD = ROOT / "benches/phase_guard.inc"


def guard(tmp_path, ph1, ph1b, ph2, ph2b, vdd=1.8, prefix="xdut."):
    """phase_ok for the four levels, given as fractions of vdd."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    text = CASE.read_text()
    for key, value in (("{VDD}", vdd), ("{PH1}", ph1 * vdd), ("{PH1B}", ph1b * vdd),
                       ("{PH2}", ph2 * vdd), ("{PH2B}", ph2b * vdd)):
        text = text.replace(key, f"{value:.6g}")
    text = text.replace("{PREFIX}", prefix).replace("{GUARD}", str(GUARD))
    deck = tmp_path / "guard.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^phase_ok = (\S+)$", proc.stdout)
    assert len(found) == 1, proc.stdout[-2000:] + proc.stderr[-2000:]
    return int(float(found[0]))


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_rail_states_pass(tmp_path, vdd):
    assert guard(tmp_path, 1, 0, 0, 1, vdd) == 1
    assert guard(tmp_path, 0, 1, 1, 0, vdd) == 1


def test_half_on_clock_refused(tmp_path):
    # one line just above VDD/2, its complement just below: both choppers half on
    assert guard(tmp_path, 0.55, 0.45, 0, 1) == 0
    assert guard(tmp_path, 0, 1, 0.55, 0.45) == 0
    # both phases and both complements at mid-rail
    assert guard(tmp_path, 0.5, 0.5, 0.5, 0.5) == 0


def test_both_on_both_off_refused(tmp_path):
    assert guard(tmp_path, 1, 0, 1, 0) == 0
    assert guard(tmp_path, 0, 1, 0, 1) == 0


def test_broken_complement_refused(tmp_path):
    assert guard(tmp_path, 1, 1, 0, 1) == 0
    assert guard(tmp_path, 0, 1, 1, 1) == 0
    assert guard(tmp_path, 1, 0, 0, 0) == 0


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_ten_percent_windows_both_orders(tmp_path, vdd):
    # high lines at 0.92 / 0.88 VDD, low lines at 0.08 / 0.12 VDD, on PH1 and on PH2
    assert guard(tmp_path, 0.92, 0.08, 0.08, 0.92, vdd) == 1
    assert guard(tmp_path, 0.88, 0, 0, 1, vdd) == 0
    assert guard(tmp_path, 1, 0.12, 0, 1, vdd) == 0
    assert guard(tmp_path, 0.08, 0.92, 0.92, 0.08, vdd) == 1
    assert guard(tmp_path, 0, 1, 0.88, 0, vdd) == 0
    assert guard(tmp_path, 0, 1, 1, 0.12, vdd) == 0


def test_missing_nodes_read_zero(tmp_path):
    # the deck runs the guard on a true held state first, then with a prefix naming no node
    assert guard(tmp_path, 1, 0, 0, 1, prefix="xnone.") == 0
