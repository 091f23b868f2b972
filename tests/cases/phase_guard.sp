* A held clock's four phase lines as plain sources, for the chopper-phase guard of the
* held-clock AC benches (benches/phase_guard.inc). The test fills in the supply, the four
* levels, the prefix of the guard's nodes and the guard's path. The lines sit inside an
* instance xdut, as in the benches around the top level.
Vdd vdd 0 {VDD}
Xdut vdd xdut_phases
.subckt xdut_phases vdd
V1 ph1 0 {PH1}
V2 ph1b 0 {PH1B}
V3 ph2 0 {PH2}
V4 ph2b 0 {PH2B}
R1 ph1 0 1meg
R2 ph1b 0 1meg
R3 ph2 0 1meg
R4 ph2b 0 1meg
.ends xdut_phases
.control
op
* an earlier, true held state: the guard must not keep its verdict for the state below
set php = "xdut."
.include {GUARD}
set php = "{PREFIX}"
.include {GUARD}
echo "phase_ok = $&phase_ok"
.endc
.end
