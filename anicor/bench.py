"""What every command bench of Anicor shares: signoff's environment, the deck, the ngspice
run and the reading of its figures.

A command bench (signoff's `command = ...`) gets from signoff a header ($SIGNOFF_HEADER:
models, corner, seed, `.param vdd`), the cells' netlist ($SIGNOFF_NETLIST) and a folder
($SIGNOFF_DIR). It builds each deck from one of the project's plain benches, with that
header and netlist in front and its own parameters last (a later `.param` overrides an
earlier one), runs ngspice, and reads the "name = number" lines that the deck prints.
Any ngspice error, a non-zero exit, a missing name or a non-finite value raises
BenchError; nothing is defaulted.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I)


class BenchError(RuntimeError):
    """A simulation that failed or did not print what the bench needs."""


def figures(log: str, names) -> dict[str, float]:
    """The values of lines 'name = number' for each of names (the last one printed).

    Raises BenchError for an error line in the log, a missing name, or a value that is
    not a finite number."""
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0][:200]}")
    found: dict[str, str] = {}
    for line in log.splitlines():
        m = _LINE.match(line)
        if m:
            found[m[1].lower()] = m[2]
    out = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no line '{name} = number' in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {value}")
        out[name] = value
    return out


def deck(bench: str, params: dict, header: str, netlist: str, by: str) -> str:
    """The bench's text with signoff's header and netlist in front and params last, so
    that they override the bench's defaults and the header's (code, vdd). The key temp is
    the simulator's temperature: it becomes a `.temp` line, which overrides the header's
    (the last `.temp` of a deck holds); the die's mismatch draw does not depend on it."""
    body = (ROOT / bench).read_text()
    lines = body.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    said = ", ".join(f"{k} {v}" for k, v in params.items())
    last = "".join(f".temp {v}\n" if k == "temp" else f".param {k}={v}\n" for k, v in params.items())
    return f"{title} ({said}, run by {by})\n.include {header}\n.include {netlist}\n{rest}\n{last}.end\n"


def simulate(name: str, text: str, folder: Path, cwd: Path = ROOT) -> str:
    """Run one deck in ngspice (from cwd; the benches' includes resolve from the project's
    root through ngspice's sourcepath) and return its log; a non-zero exit raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=cwd, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {path}")
    return log


def signoff_environment(prog: str):
    """(header, netlist, folder) that signoff gives a command bench, or None after saying
    which one is missing."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        print(f"{prog}: error: {missing} is not set (run it from signoff)", file=sys.stderr)
        return None
