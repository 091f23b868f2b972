* The held-clock AC benches' chopper-phase guard (review of gain on every die, E5), read
* by `.include` in a deck's control section after each .op (loop, noise, cmgain, trimstep).
* The .op is a true held state only if each of the four phase lines lies within 10 % of a
* rail, exactly one of PH1 and PH2 is high, and each PHB is the complement of its PH. A
* divider stuck near mid-rail (both choppers half on), both phases on or both off are
* refused: the former guard counted a phase as on above VDD/2, so a half-on clock passed.
* Reads the nutmeg variable php, the prefix of the phase nodes ("xdut." in a deck around
* the top level, "" in one that wires the leaves itself). Sets phase_ok to 1 for a true
* held state, else 0; it is set to 0 first, so that a line that cannot be evaluated (a
* missing node) leaves 0 and not the value of an earlier .op. Its test:
* tests/test_phase_guard.py.
let phase_ok = 0
let phase_ok = ((v({$php}ph1) gt 0.9 * v(vdd)) * (v({$php}ph1b) lt 0.1 * v(vdd)) + (v({$php}ph1) lt 0.1 * v(vdd)) * (v({$php}ph1b) gt 0.9 * v(vdd))) * ((v({$php}ph2) gt 0.9 * v(vdd)) * (v({$php}ph2b) lt 0.1 * v(vdd)) + (v({$php}ph2) lt 0.1 * v(vdd)) * (v({$php}ph2b) gt 0.9 * v(vdd))) * (((v({$php}ph1) gt 0.9 * v(vdd)) + (v({$php}ph2) gt 0.9 * v(vdd))) eq 1)
