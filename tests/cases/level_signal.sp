* level_signal: a known OUTP - OUTN for the level bench's measurement (benches/level.sp;
* tests/test_level.py appends the bench's own control lines after the tran line, from
* "let vd" to ".endc"). The staircase's ten segments of 0.4 ms carry the outputs that
* the test writes into the PWL {STAIRS} (a 1 us ramp between segments, 3 mV of offset in
* each), plus a 10 kHz ripple of 50 mV, whose mean over any two whole periods is zero. The
* ripple is a sine: with a square wave of 5 ns edges, ngspice put its first point after
* the edge at 2.301 ms 0.2 us late (max step 2 us), and that window's mean read 50 uV
* low. {TSTOP} is the run's length (4 ms, or shorter to leave the last windows without
* data).
Vst st 0 PWL({STAIRS})
Vrp outp st SIN(0 0.05 10k 1u)
Rp outp 0 1k
Vn outn 0 0
.control
set num_threads=1
tran 0.2u {TSTOP} 0 0.2u
