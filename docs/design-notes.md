# Design notes

Each design failure met on the way, with its cause and its fix. Figures come from the
schematic (ngspice through `signoff sim`, or the block's own scratch bench where named).

## Input pairs and first stage

1. **The planned pfet_01v8 input pairs cannot conduct at the input common mode.**
   Cause: in this kit pfet_01v8 has |Vth| of 1.04 V at tt, 1.16 V at ss_cold and 0.92 V at
   ff_hot (L >= 1 um; gm/ID tables of `anicor.gmid`, confirmed by a direct `.op`); with the
   inputs at VDD/2 = 0.81 V (1.62 V, -40 C) an 8 uA pair needs its source above the supply.
   The plan's design review (R9) had kept pfet_01v8 on an assumed |Vth|.
   Fix: pfet_01v8_lvt pairs (|Vth| 0.47 / 0.69 / 0.23 V), 4 units of w=60 l=1 a device,
   W*L = 240 um^2 for the LVT mismatch coefficient (10.9 mV.um: 0.70 mV a device), bodies on
   their own tail: Vsg 0.61 V at ss_cold for 8 uA, leaving the tail 0.20 V.
2. **Stage 1 had 28 dB where 50 dB is needed.** Cause: the l=1 LVT pairs have gm/gds ~50
   and two of them sit on each summed drain (~170 k). Fix: PMOS LVT cascodes on the summed
   drains (w=160 l=1), gate from an LVT NMOS diode at 2 uA (w=2 l=2), chosen so that D1/D2
   stay between the pairs' and the cascodes' saturation limits at ss_cold and at ff_hot
   (w=4 l=2 left the cascode in triode at ff_hot, w=2 l=4 pushed the pairs into triode at
   ss_cold). Open-loop gain 86.3 / 83.4 / 82.6 dB at tt / ss_cold / ff_hot (loop bench,
   schematic, code 32).

## Common-mode feedback

3. **The CMFB could not let go of outputs at VDD.** Cause: the CMFB's PMOS diode loads were
   pfet_01v8 (|Vth| ~1.04 V); with MID at VDD the MID-side diode pulled its drain down to the
   pair's source, that transistor went triode and the VCM-side one stayed on, so VCMFB stayed
   high and the operating point sat with OP = ON = VDD. Fix: LVT diodes w=20 l=4. With it the
   `latch` bench (both outputs started at VDD) recovers in 2.3 us at tt.
4. **A break at MID read the common-mode loop as positive feedback.** Cause: the feedback
   pair's common mode follows the outputs, and its tail's output conductance then closes a
   positive inner common-mode loop that a probe at MID leaves closed (return ratio -193 at
   1 Hz). Fix (measurement): the `loop` bench breaks the common-mode loop at the core
   outputs, where every common-mode path passes, with Middlebrook's double injection.
5. **Common-mode phase margin 10 deg.** Cause: the CMFB-controlled loads (w=4 l=16, 14 gates
   on VCMFB) put about 7 pF on the VCMFB diode, a pole near 0.7 MHz inside a 1.2 MHz
   common-mode crossover. Fix: loads w=2 l=8 and degeneration 40 k -> 100 k: 51 / 61 / 43 deg
   at tt / ss_cold / ff_hot. Still open at ff_hot (see the pending list).

## Choppers and noise

6. **Input noise 99 nV/rtHz at ss_cold.** Cause: the input chopper's TGs were standard-Vt;
   at a 0.81 V common mode and -40 C the pfet_01v8 is off and the nfet_01v8 barely on, and the
   Ron's thermal noise dominated. Fix: LVT TGs (nfet_01v8_lvt 2/0.15, pfet_01v8_lvt 2/0.35):
   57.6 nV/rtHz at ss_cold, 53.2 at tt (noise bench, estimate from `.noise`).

## Bias (anicor_bias)

7. **NaN operating point at ss_cold.** Cause: nfet_01v8 w=0.42 l=20 gives NaN at ss, -40 C.
   Fix: keeper devices w=0.5.
8. **The bias never started on a 1 us ramp.** Cause: the start-up latch node x was coupled
   up to about VDD/2 through MS1's junction and overlap capacitance, a false "running" state
   that only leakage cleared. Fix: 128 fF MIM from x to VSS, plus the dead-core detector MSG.
9. **Stuck at 0.2 uA at ss_cold with the injector on.** Cause: the injector's drain on IBP
   clamped IBP to nb. Fix: injector drain on VDD (a source follower into nb).
10. **A false latch state (x high, core off) held for 200 us.** Cause: nothing pulled x low
   while the latch read "running". Fix: MSG (gate IBP, source nb) discharges x whenever the
   core is dead; under 1.4 nA once running.

## Divider and trim (anicor_divider, anicor.trim)

11. **Switches sized for Ron/R <= 1 % put 5 to 8 pF on MID.** Cause: every trim gate sits on
   a node that follows MID in common mode. Fix: unit switch gate 2 um, the switch resistance
   made part of RLSB at tt; law error <= 0.16 % at ss_cold, trimmed-gain effect <= 0.02 %
   (divider scratch bench, 64 codes).
12. **Ron/R read differently on the two halves.** Cause: default `.op` tolerances cannot
   resolve sub-uV switch drops. Fix: tighter tolerances in that bench.
13. **`anicor.trim` rejected lossless test dies.** Cause: e32 = 0 solved to -1.2e-15 and
   failed the 0..0.5 check. Fix: a 1e-9 rounding allowance; the value is kept, not clamped.

## Clock

14. **Under mismatch the chopper phases lost their 50 % duty.** Cause: in one of four
   mismatch samples at tt, simulated with 1 us maximum steps, PH1 stayed high for 100 us and
   low for 50 us (the divider missed a toggle), which turned the chopped offset into a
   residual of up to 365 uV (`dc`, 20 samples). The same sample with 0.2 us steps toggles
   every period; the block's own runs showed the latches' toggles depending on the
   simulator's step (its note 15). Fix, for now in the bench: `dc` runs at 0.2 us steps
   (residual offset -1.6 to 1.1 uV, 20 samples at tt). Open: a divider whose toggle does not
   depend on the step.
15. **Divider toggled on both CLK edges or missed toggles (clock generator's own bench).**
   Cause: flips that vanished with a 0.2 ns step or reltol 1e-4, i.e. not physical (the
   guess, not checked in ngspice's source: a retried step starts from the rejected step's
   node voltages and strong keepers then hold the flipped state). Fix: long keepers (l=8/4);
   clean at five corners and three CLK duties at steps of 2 to 100 ns.
16. **Clock generator: ff_hot supply 2.8 uA, gap 6 ns at tt, edges reading 3 to 4 ns.**
   Causes: l=0.15 PMOS leakage (116 nA/um at ff_hot); a delay chain too short; a 5 ns
   simulator step jumping across the edges. Fixes: l=0.18 on every PMOS (79 nA), l=4
   delay chain (gap 15.5 to 27.5 ns), edges measured at 0.2 ns steps (0.3 to 0.65 ns).

## Benches

17. **Held gain jumped +-0.2 % between adjacent codes at ss_cold.** Cause: the trimstep
   bench took the difference of two DC operating points, which ngspice solves to ~1e-3 of
   ~1 V nodes. Tighter tolerances made it worse and four times slower. Fix: the held gain
   is the small-signal gain at 0.1 Hz about each code's operating point: largest step
   0.204 % at ss_cold, monotonic.
18. **The start-up bench's forced-on .op read zero.** Cause: the supply's PWL is 0 at
   t = 0, which the .op uses. Fix: DC values on the supplies for the .op and `uic` for the
   ramp.

## Common-mode feedback, second attempt

19. **Common-mode error and latched samples.** Failure: MID - VCM was -7.9 / -20 / +6 mV
   (tt / ss_cold / ff_hot), so startup and latch gave no value at ss_cold, and 2 of 20
   samples at ss_cold sat with the output CM 0.33 V high (feedback pair cut off) and Aol
   63 dB. Causes: systematic current errors (CMFB tails at 0.18 to 0.30 V of Vds against
   their reference at 0.64 V; the core's tails at 0.2 V of Vsd) divided by the weak gm of
   the pair degenerated by 100 k (~8 uS), which also needed ~0.3 V of overdrive to steer
   fully. Fix: a second CMFB pair without degeneration on the same PMOS loads, its MID
   input behind a 2 M / 5 pF low-pass (16 kHz): four times the DC gain, full steering within
   ~0.1 V, the crossover unchanged. Tried and dropped: 30 k of degeneration alone (pm_cm
   17 deg at ff_hot); 3 pF bypass capacitors (pm_cm 4 deg at ff_hot: the MID attenuation
   had held the crossover down); CMFB loads l=4 (aol 79.8 dB at ff_hot); 200 k with the
   slow pair (a latched sample came back at ss_cold); RF 1 M with 10 pF (loaded MID).
20. **Common-mode phase margin 41.5 deg at ff_hot.** Cause: the second pole of the CM loop
   is the VCMFB node (gate area of the CMFB loads). Fix: CMFB loads and their diode
   w=1.75 l=7 (from w=2 l=8).
21. **A false operating point with the filter in.** Cause: at ss_cold the whole deck's .op
   fails (gmin and source stepping) and ngspice's transient fallback stops at 10 us, short
   of the filter's 10 us RC. Fix: `optran 1 1 1 100n 200u 0` in every bench.
22. **The start-up bench's forced-on .op found the dead bias.** Cause: the same failing .op
   at ss_cold, whose fallback settles into the bias's zero-current state. Fix: 20 nA into
   the beta multiplier's diode node for that .op alone (the reference rises 0.6 to 1.0 %,
   inside the 2 % target), off for the ramp.

## Operating points at ss_cold, and the common-mode loop's large signal

24. **Trim steps of 1.1 % and a falling step at ss_cold (`trimstep`).** Cause: at ss_cold
   the .op fails Newton, gmin and source stepping for 6 of 64 codes, and ngspice's
   transient fallback ran with the bench clock pulsing, so it stopped in the chopped state
   at a random instant (supply current 13 uA higher, gain +-1 %). Fix: the held benches
   (`trimstep`, `noise`, the model's AC deck) keep CLK low throughout (`clkrun=0`), and the
   bench surroundings add `.option rshunt=1e12` (1.6 pA at VDD), which gives the nodes
   held only by off transistors (the bias's start-up keeper stack, the flip-flop's keeper
   legs) a DC path: the .op then converges. `trimstep` at ss_cold: 0.202 % largest step,
   0.088 % smallest (`signoff sim ... trimstep --corner ss_cold`).
25. **False .op on the clock divider's metastable point (`loop`, mismatch samples).**
   Cause: gmin stepping stopped with the divider's slave latch at mid-rail (S 0.69 V,
   SB 0.60 V), both phases low, both choppers open: Aol read 38 dB. Seen only under
   signoff's ngspice set-up (`ngbehavior=hsa`); a hand run without it converged elsewhere,
   so by-hand checks now use the same start-up file. Fix: `optran 1 0 1 100n 200u 0` in every
   bench (source stepping follows the skewed latch to its rail state; gmin stepping is
   skipped), and `loop` and `noise` print nothing unless exactly one phase is on.
26. **A common-mode relaxation oscillation (ss_cold, mismatch).** Failure: a transient
   from a supply step with the clock held (ss_cold, code 63, sample 3) ran a 180 kHz
   oscillation with both outputs swinging rail to rail and MID from 0.2 to 1.5 V; in
   `latch` (both outputs started at VDD) samples 3 and 11 of 20 never settled. Cause: at
   the extremes the fast CMFB pair (two 2 uA tails, +-2 uA of steering) and the slow pair
   behind its 10 us filter (4 uA tail, +-2 uA) had equal authority, so with the fast pair
   fully steered one way and the lagging slow pair the other the load current balanced,
   and the state flipped only when the filter caught up. Fix: slow tail 2 uA (+-1 uA), and
   fixed 1 uA sinks on DA and DB so that DB still carries 4 uA at balance. The new own row
   `recover_from_vdd_mismatch` (20 samples at ss_cold, 50 mV window) fails on the old
   CMFB (samples 3 and 11 give no value) and passes on the new one (23.1 to 24.7 us).
   Tried: fast tails 3 uA with a 5:6 mirror (also stable, but MID - VCM -10.9 / -2.3 /
   +7.6 mV at ss_cold / tt / ff_hot against -9.2 / -1.6 / +6.6 for the fix chosen).
   Cost: the slow path's DC gain halves, see note 27.

## Common-mode feedback, third attempt

27. **MID sat 9.1 mV below VCM at ss_cold; startup at ss_cold 101 us.** With the slow
   pair's authority cut to +-1 uA (note 26) its DC gain halved, and the systematic current
   errors left MID - VCM at -9.1 / -1.6 / +6.6 mV (ss_cold / tt / ff_hot). The startup
   bench's fixed 10 mV target then caught MID's small step at each chopper phase change,
   the last at 100 us. Tried: a wider slow pair (w=16: -8.5 mV, w=32: -8.0 mV; in weak
   inversion its gm follows the current, not W). Fix: the slow path is an integrator with
   bounded authority. An LVT pair (0.25 uA tail, w=2 l=16) with a PMOS mirror load charges
   a 4 pF node VI; VI drives a PMOS (w=16 l=16) in series with a 2 uA PMOS limiter into
   the VCMFB diode, so the slow path still moves VCMFB by at most +-1 uA around its ~1 uA
   at balance, half the fast pair's authority. The 2 M / 5 pF filter is gone. First cut
   of the integrator: an NMOS steering device left VI 0.7 V below the mirror's diode node
   at ff_hot, and the pair's unequal drains read as +5.0 mV of MID error; with the PMOS
   steering device at the mirror load's current density VI sits at the diode's voltage.
   Result (`signoff sim signoff/anicor.toml loop`, schematic): MID - VCM -0.90 / -0.88 /
   -0.96 mV at ss_cold / tt / ff_hot, -4.4 to +2.0 mV over 20 mismatch samples at
   ss_cold; -0.76 to -1.11 mV at the six crossings (docs/sweeps.md). From `signoff run
   signoff/anicor.toml` (schematic, 2026-12-25): startup 40.3 us at ss_cold (1 us ramp),
   33.2 tt, 15.9 ff_hot; recover_from_vdd 33.6 us at ss_cold; every latched mismatch case
   recovers (24.9 to 31.8 us). Cost: pm_cm at ff_hot 46.2 deg (50.6
   with note 26's CMFB), and start-up is slower (the integrator's 0.25 uA slews VI
   at ~0.05 V/us): above the plan's 20 us start-up budget at tt, inside the locked 100 us.
29. **The start-up bench's reference .op found the dead bias again (ss_cold).** With the
   integrator, source stepping failed at ss_cold and the transient fallback stopped on
   the bias's zero-current state (5e-5 V on the bias resistor), the 20 nA kick of note 22
   notwithstanding; a DC sweep of the kick down from 1 uA failed the same way at each
   point. Fix: that bench's .op keeps gmin stepping (`optran 1 1 1`), which finds the
   running bias; the divider's metastable point that gmin stepping can stop on (note 25)
   does not move the bias voltage that this .op provides.
30. **Trim steps of 0.02 to 0.29 % again at ss_cold (`trimstep`).** Cause: the small-
   signal gain depends on the operating point through Aol, and at ngspice's default
   reltol (1e-3) Newton stops with node errors that move G by up to +-0.1 % from code to
   code; which fallback converged (source stepping or the transient) decided the sign.
   Fix: `.option reltol=1e-5` in that bench: steps 0.097 to 0.204 % at ss_cold (`signoff
   sim signoff/anicor.toml trimstep --corner ss_cold`, schematic), and the 64 operating
   points ran faster (1 min 40 s against 2 min 8 s).

## Left open by the first cut (both closed since)

28. **The divider's toggle depends on the simulator's step** (notes 14 and 15): the `dc`
   bench ran at 0.2 us steps for it. Closed by notes 40 to 47 (rows clk_no_missed_toggle*).
31. **Open-loop gain 78.2 dB at ff, 1.62 V, 105 C (a crossing, docs/sweeps.md).** Stage 1
   falls to 40.9 dB (44.6 at ff_hot) (`signoff sim sweeps/crossings.toml loop`, schematic;
   the node and device figures below from a by-hand .op of that deck). The input pairs' gates sit at VDD/2 = 0.81 V with
   ~0.19 V of Vsg (LVT, hot), their tail node at ~1.0 V; the first-stage output sits at
   the output device's Vgs (0.61 V), and the 0.39 V between them is shared by the pair
   (Vsd 0.21 V) and its PMOS cascode (Vsd 0.18 V against 0.10 V of vdsat, gm/gds 14).
   The way on: a lower first-stage output level (an LVT output device, or the stage-2
   device's Vgs lowered), which gives the cascode and the pair the room; it moves stage 2
   and the Miller loop, so every loop row must be run again. Closed by note 52 (row
   aol_ff_lowvdd).

## Clock, a divider that must not skip (notes 40 to 47)

Figures from `signoff sim signoff/anicor.toml clkgen` (schematic, out folders /tmp/clk/...)
and from scratch decks of the clock generator alone (0.34 pF on each phase line, the
same kit files and ngspice set-up), named by corner, maximum step and time.

40. **The first redesign held its state on capacitors.** The divider of commit 384ecb5
   kept M and S on 0.2 pF MIM capacitors with l=20 keepers: it counted no missed toggle
   (clkgen, tt: missed_2us 0, missed_20ns 0, gap 17 ns) only because no node could move
   within one step; the storage did not regenerate (review C1). Tried: latches of a write
   TG, a storage inverter and a feedback clocked inverter of ordinary strength, no MIM
   (notes 41 to 45, 47); in the end the capacitor storage came back (note 47).
41. **A closed latch took the value it was about to be written with.** First cut of the
   regenerating latches on the old local clocks (0.5 ns between one latch closing and the
   other opening): missed_2us 38, missed_20ns 37 at tt (/tmp/clk/it1_tt). Scratch, tt,
   20 ns maximum step, falling CLK edge at 26.007 us: one 0.94 ns step spanned the Schmitt
   switching, K2 falling, K1 rising and the master's write; the master, still closed at
   the step's end, kept the written value while the slave was still open, so the output
   toggled on both edges. Tried: 10 ns (tt) delays K1B -> K1E, K2B -> K2E in the
   cross-coupled NORs (kept the fault at other edges, see 45).
42. **The slave's write flipped the master through MB.** The slave was written from the
   master's own storage-inverter output; with the skewed master (NMOS 0.42 against PMOS
   1.68) the charge of S lifted MB past the feedback's threshold when K2 opened (scratch,
   ff_hot, 100 ns step, 51.0095 us). Fix: a separate output inverter MO = not M writes the
   slave; MB drives only the master's own feedback.
43. **Start-up skew made the held states fragile.** Storage inverters 4:1 and a weak
   feedback PMOS stack (for a definite .op) left the held "1" with ~0.9 V of margin on
   two series 0.42 um PMOS; a held latch flipped at ff_hot (20 ns step, 51.0097 us).
   Fix: storage inverters 2:1, feedback stacks 1.68/0.84 (as strong as the storage
   inverter), clock devices at the rails so a held latch has no floating stack node
   (MFP reached 2.2 V, SFN -0.35 V before). Half-width feedback failed the same case.
44. **Source stepping can stop near the metastable point.** With CLK steady both latches
   of the new divider hold. Newton from all nodes at 0 V gives rail states at tt,
   ss_cold and ff_hot (divider alone); source stepping gives S = 0.93 V at ff_hot. Three
   skews tried (storage 1.68/0.42, 1.68/0.84, 2.52/0.84 with feedback 0.84/0.84) moved
   the metastable stop to tt or failed source stepping at ss_cold, and each missed more
   toggles (1.68/0.84: 19 against 1 at tt over seven maximum steps). Kept: symmetric
   latches; the clkgen bench prints no count unless the .op has one phase at each rail.
45. **ngspice steps across some CLK edges in one go (closed by note 47).** At rising edges 5, 7, 23,
   26, 28, 29 and 31 of the 2 ms grid the first step after the edge start is 2 to 8 ns
   instead of the 0.5 ns that the PULSE breakpoint gives elsewhere, for every design and
   corner tried and at maximum steps of 0.1 to 2 us; the misses sit on those edges. In
   that one Newton solve across the Schmitt's switching a closed latch can take its next
   value early; the same happened with method=gear, with maxord=1, with reltol 1e-4 and
   with chgtol 1e-17 (scratch, tt, 500 ns step), and neither a 35 fF input stage nor
   100 fF on ST made the step control cut there. Mitigation in the cell: local clocks
   that open a latch at its own CLK edge and close it ~38 ns later (K1 = NOR(C, K2D, SW),
   K2 = NOR(ST, K1D, CW), CW = C after six l=4 inverters), so the other latch has been
   closed for microseconds at each edge; scratch (divider alone) then missed 1 of 273
   windows at tt and 7 at ff_hot over maximum steps of 2 us to 20 ns (3 to 39 before).
   With the chopper core as load it still misses (clkgen: tt 10 / 8, ff_hot 4 / 0,
   ss_cold 0 / 0 for missed_2us / missed_20ns): an early slave value that reverts within
   the CLK ramp glitches PH1 (tt, 20 ns step, 151.0024 us); 20 samples at tt (seed 1,
   2 us step) read 0 to 16, 14 of them above 0, and the production trim on five samples
   (`trim`, tt, seed 1) read -0.53, +0.10 and -1.58 % and stopped on two (e32 = 2.72 and
   -0.25). Not solved within the eight iterations of the task.
46. **A 1 ns floor on the gap passed a glitch.** At ss_cold, 1.98 V the smallest gap read
   1 ns where the delay chains give 15 to 26 ns: it was a PH glitch. Row clk_gap takes the
   architecture's 10 ns budget.
47. **A held regenerating latch flips inside one time step; the storage went back to
   charge on a capacitor.** Third arrangement of the regenerating latches: write TG on
   K/KB, feedback clocked inverter on K/KB, and K1D/K2D made of three l=8 inverters, so
   that one latch opens ~70 ns (tt) after the other has closed and no latch's data input
   moves near the moment it closes. `clkgen` still missed: tt 1 / 1 (2 us / 20 ns), 13 of
   20 samples at tt, 3 at ss_cold (/tmp/lead/clk_*). Read by hand (tt, 20 ns step, rising
   edge at 951.000 us): in the step from 1.50 to 2.44 ns after the edge start, CLK went
   from 0.54 to 0.88 V, the Schmitt output ST stayed at 1.81 V and both local clocks held
   (K1 1.80, K2 0.00), yet the held slave node S went from 1.80 to 0.09 V, and M, X1 and
   PH1 followed, all within that one Newton solve; nothing in the circuit drives S then.
   Whether it happens changed with the .op recipe (`optran` 1 0 1 and 0 0 1: flip; 0 0 0
   and ngspice's default: none), with method=gear (none at the nominal die, 6 of 20
   samples still missed) and trtol=1 (none at 951 us, 14 of 20 samples missed): a solve
   that lands in the other state of a bistable loop, which full-strength feedback then
   holds. The same latches with 0.2 pF MIMs added on M and S still missed (tt 1 / 0, 13 of
   20 samples). Fix: the first redesign's storage (commit 384ecb5), a write TG into a node
   on a 0.2 pF MIM read by an inverter, restored through a feedback TG by a long-L (l=20)
   keeper of 0.5 to 3 uA, which cannot move the node more than ~40 mV in the longest
   step seen at an edge (8 ns), so no solve can flip it. `clkgen`: 0 / 0 at tt, ss_cold and
   ff_hot, 0 on 20 samples at each of them, gap 17 / 26 / 14 ns
   (`signoff sim signoff/anicor.toml clkgen --corner C`, schematic, /tmp/lead/c3_C).

## Review of the first cut, C2 to C5 (notes 50 to 59)

50. **The held gain followed the bridge's common mode (review C2).** `cmgain` (held clock,
   code 32, 0.1 Hz small signal, bridge CM moved with VCM held at VDD/2) on the first cut:
   104.73 V/V at ss_cold, -1.43 % at +50 mV, +0.24 % at -50 mV (-6.3 % at +100 mV);
   -0.27 / +0.17 % at tt, -0.19 / +0.14 % at ff_hot (`signoff sim signoff/anicor.toml cmgain
   --corner ss_cold`, and `--corner tt,ff_hot`, schematic, run on the first cut's cells).
   Cause: the CMFB held MID, and with it the feedback pair's common mode, at VCM, while the
   signal pair sat at the bridge's. The two tails (pfet w=8 l=2, 0.19 V of Vsd at ss_cold)
   then carried different currents, and the DDA's gain follows the ratio of the two pairs'
   transconductances. Fix: the CMFB compares MID with the input common mode, sensed at the
   gates of split devices on INP and INN (each side of both CMFB pairs in two halves, the
   reference halves on INP and INN), so both pairs sit at one common mode whatever the
   bridge's; VCM no longer sets the output common mode, which is the bridge's.
   Result: 0.033 / 0.179 / 0.041 % at tt / ss_cold / ff_hot (`cmgain`, same commands).
   The ss_cold figure is set by the first stage, not by the tails: at -50 mV the signal
   pair's Vsd falls to 0.11 V against a cascode level set from ground (note 52).
51. **The common-mode loop's measurement, made single-ended (review C4).** The double
   injection at OP/ON (both sides of comparable impedance) was ill-conditioned under
   mismatch. The `loop` bench now breaks the two common-mode paths where each is a gate:
   the VCMFB line (T_a) and the feedback pair's gates in common mode (T_b), each with the
   other held, and T = T_a + T_b (both leave the outputs' CM and meet at G1/G2). First cuts
   of the holds were controlled sources, which every .ac's new .op had to solve: a DC hold of
   VCMFB latched the outputs (the CM loop is open at DC and the inner loop through the
   feedback pair has a gain of -95 at tt, -428 at ss_cold), and DC-transparent holds
   through 1 GF or 1e15 H low-passes made source stepping fail and froze in the transient
   fallback. Fix: four plain AC injections at one operating point, each hold made by
   superposition. Check at tt, nominal: the old break read 52.9 deg at 856 kHz, the new one
   52.1 deg at 887 kHz, the same DC loop gain (7.70e5) (`loop --corner tt`, and the old
   probes by hand on that run's deck).
52. **Open-loop gain 79.9 dB or less at ff, 1.62 V, 105 C (review C5, design notes 31).**
   Cause: there the pairs' sources sit at ~1.0 V (VDD/2 + 0.19 V of Vsg) and G1/G2 at the
   stage-2 driver's Vgs (0.62 V); the pair and its cascode share the 0.39 V between, and
   the cascode gate, an LVT NMOS diode from ground, put the summed drains D1/D2 at 0.79 V
   there (cascode 0.18 V, its gm/gds ~11) but at 1.27 V at ss_cold (pair 0.16 V, 0.11 V
   with the bridge 50 mV low, which also set cmgain's 0.179 % there, note 50). The pair's
   gds doubles between 0.30 and 0.19 V of Vsd (1.07 to 2.0 uS a unit) and the cascode's
   rises 8x between 0.19 and 0.08 V, so stage 1 peaks at ~40.6 dB whatever the split with
   a w=160 l=1 cascode. Tried (`signoff sim signoff/anicor.toml loop --corner ff_hot --at
   vdd=1.62 --samples 0` each, schematic): an LVT stage-2 driver (G1 0.50 V, but stage 2
   fell 37.1 -> 34.9 dB and the loads' gds doubled at 0.50 V of Vds: 65.4 dB with a w=2
   follower, 74.8 dB with w=40); a follower from VCM at w=2 l=2, 2 uA (Vgs 0.57 V at ff:
   cascode in triode, 69.5 dB); w=100 l=0.5 at 0.25 uA (D1 0.81 V, 0.19 V each: 77.6 dB);
   a w=32 l=2 driver (no more ro than l=1). Fix: the cascode gate VC is an LVT NMOS
   follower from VCM in weak inversion (w=100 l=0.5, 0.25 uA), which puts D1 at 0.82 V at
   ff, 1.62 V and 1.05 V at ss_cold; cascodes w=320 l=2 (gds 7.5 against 18.7 uS); drivers
   W/L 32 (G1 0.57 V). Result: aol 81.4 dB at ff, 1.62 V, 105 C (stage 1 43.6, stage 2
   37.8 dB), 87.1 / 86.5 / 83.8 dB at tt / ss_cold / ff_hot (`loop`, schematic); cmgain
   0.006 / 0.071 / 0.069 % at tt / ss_cold / ff_hot, and at +-100 mV -0.020 / -0.024,
   -0.119 / +0.092, +0.034 / -0.280 % (`signoff sim signoff/anicor.toml cmgain --corner
   tt,ss_cold,ff_hot`). VCM is used again inside the macro, for this bias only.
53. **Common-mode phase margin 45.7 deg at ff_hot (review C4: aim >= 50 deg nominal).**
   Cause: the VCMFB line's gate area (12 CMFB loads and the diode, w=1.75 l=7) sets the
   CM loop's second pole, ~1.1 MHz against a ~1.1 MHz crossover; the new loop bench (note
   51) read 45.7 / 46.4 / 46.7 deg at codes 0 / 32 / 63. Fix: the CMFB loads and their
   diode w=1.5 l=6 (same W/L, 27 % less gate area): 50.3 / 50.7 / 50.7 deg at ff_hot,
   55.4 to 55.6 at tt, 57.3 to 57.9 at ss_cold (`loop --samples 0` at each corner,
   schematic); on ten mismatch samples at ff_hot 50.2 to 51.2 deg (`signoff sim
   signoff/anicor.toml loop --corner ff_hot --samples 10 --seed 1`). The loads' lower ro
   (l=6) costs ~1.5 dB of stage 1, paid by the cascodes of note 52. Still thin: the
   crossover is set by the fast CMFB pair's degeneration and the MID pole (~245 kHz at
   ff_hot) lies below it.
   Cost also in noise: 62.8 / 67.5 / 58.8 nV/rtHz at tt / ss_cold / ff_hot (`noise
   --corner tt,ss_cold,ff_hot`; the README's last figure was 62.0 at ss_cold), the loads
   56 / 61 / 51 of it; the smaller CMFB loads' 1/f is the likely share (not separated).
54. **A die trimmed at 1.8 V missed +-0.3 % at 1.62 V (review C3).** First cut: -0.412 /
   +0.028 % at 1.62 / 1.98 V (the review's figures). After notes 50 to 53: trimmed at 1.8 V
   to -0.153 % (code 28), then -0.316 / -0.051 % (`signoff sim signoff/anicor.toml
   trim_supply --corner tt`, schematic). Cause: not the finite loop gain, which now moves
   the held gain by only -0.03 / +0.02 % (aol 86.57 / 87.06 / 87.40 dB at 1.62 / 1.8 /
   1.98 V, tt), but the closed-loop bandwidth (132.4 / 134.7 / 136.9 kHz), which through
   the ~4.8 % attenuation moves the chopped gain by -0.08 / +0.08 %: the bias unit current
   moved -1.3 / +1.7 %. M2's drain is IBP = VDD - Vsg(M3), so its Vds follows the supply
   (0.42 to 0.77 V) and its gds/gm of 0.0075 at l=2 acts as 2.7 mV against the 78 mV of
   Iu*R. Tried: an LVT cascode on M2 with its gate on nb (M2 in triode at 0.04 V of Vds),
   and with its gate on a diode-raised copy of nb (the cascode in triode at 1.62 V): IBP
   sits only 0.49 V above ground at tt, 1.62 V (0.37 V at ss_cold), no room for a cascode
   under the pfet_01v8 diode. Fix: M1 and M2 at l=4 (same W/L; gds/gm 0.0047), R l=118
   for Iu = 2.000 uA at tt (1.468 / 2.750 at ss_cold / ff_hot). Result: trimmed at 1.8 V
   to -0.147 % (code 28), -0.284 % at 1.62 V, -0.086 % at 1.98 V (`trim_supply --corner
   tt`). Thin: half of the 1.62 V figure is the trim's own landing at 1.8 V (predicted
   100.05 V/V at code 28, read 99.853), the rest the remaining bias drift (M4's Vsd also
   follows the supply) and the attenuation. Start-up with the 4x gate area on nb: 32.7 /
   39.3 / 23.9 us at tt / ss_cold / ff_hot on a 1 us ramp (`startup --corner
   tt,ss_cold,ff_hot`), was 33.2 / 40.3 / 15.9.
55. **Closed by note 56: a latched state after a +0.1 V step of the bridge's common mode at ss_cold.**
   Failure: `signoff sim signoff/anicor.toml dc --corner tt,ss_cold,ff_hot` (20 samples,
   schematic) reads the stretch CMRR at 60.7 / 72.7 / 73.6 / 84.1 dB on ss_cold samples
   17 / 15 / 10 / 13 (>= 104.9 dB at tt, >= 107.9 at ff_hot). Sample 17, re-run by hand
   on that run's deck to 2.4 ms: after the CM step (0.81 -> 0.91 V) OP / ON sit at 0.86 /
   1.56 V, MID at 1.21 V, the feedback pair's tail at VDD (the pair off, the differential
   loop open) and the CMFB's integrator at its rail, unchanged from 1.9 to 2.4 ms; the
   chopped mean of OUTP - OUTN hides it (-0.4 mV). With a +50 mV step the same sample
   settles (MID 0.857 V). Cause: since note 50 both pairs follow the bridge's CM, so at
   +0.1 V both tails keep only ~0.10 V of Vsd at ss_cold (the feedback pair's tail had
   0.2 V when MID was held at VCM); once the outputs' CM overshoots, the feedback pair
   cuts off and the starved signal pair delivers less than the CMFB's smallest load (4 + 3
   uA a side, note 26), the latch of notes 19 and 26. The first cut of the analysis
   (the smallest load) was incomplete: see note 56 for the cause in full and the fix.

56. **The CMFB could not take the feedback pair's share off the load before it cut off
   (the latch of note 55, closed).** On the drawn core, `signoff sim signoff/anicor.toml dc
   --corner ss_cold` (20 samples, /tmp/cm/dc0) read cmrr 56.1 / 79.6 / 83.5 dB on samples
   14 / 16 / 10 (87.8 on duty-0.3 sample 2). Probed by hand on sample 14: within 1 us of
   the step (0.81 -> 0.91 V) OP = ON = VDD, MID 1.58 V, the feedback tail at VDD; it then
   held MID at 1.27 V with 5.4 uA a side in the load, MB off and the integrator at its
   rail, i.e. the load at its floor (4 + 3 uA a side, 5.1 uA with ss_cold's 1.47 uA bias
   unit). Cause in full: at +0.1 V and ss_cold both core tails keep 0.10 V of Vsd, so the
   feedback pair's current (5.6 uA a side) falls to nothing as MID rises 0.1 V above the
   input CM, a positive common-mode path (note 4). A second, latched balance exists unless
   the CMFB has taken that share off the load within those 0.1 V: ~1.9 uA off the VCMFB
   diode (x3 a side), against 0.8 uA from the fast pair (gm_eff 7.9 uS) and the
   integrator's cut of MCT's ~1 uA (0.55 uA at ss_cold, +0.1 V). Tried first: a lower
   floor alone (fast tails 3 uA, no 1 uA sinks, RDEG 114 k; floor 4 uA a side): cmrr 63.9
   / 68.3 / 84.3 / 87.6 dB on samples 13 / 14 / 10 / 12 (/tmp/cm/dc1, 15 of 20 samples
   run); the balance only moved up to MID 1.20 V, where the partly steered fast pair held
   the load at the starved signal pair's 5.2 uA a side. Fix: a larger cut for the slow
   path, whose integrator runs to its rail for any lasting error: MCT carries ~2.5 uA at
   balance (limiter MLM 3.5 uA), a fixed 2.5 uA sink on VCMFB keeps the diode at 4 uA,
   and the fast tails go to 4 uA (RDEG 121 k keeps gm_eff at ff_hot), so the fast pair's
   +-4 uA still outweighs the slow path's +1 / -2.5 uA (note 26). Within 0.1 V at ss_cold
   0.7 + 1.7 uA are now taken off, and MB and MCT off leave no CMFB load at all. By hand
   (samples 13, 14, 16 of the new netlist) MID is back at the input CM 10 us after the step.
   Left open: MCT at w=16 l=16 now runs at 2.5x the mirror load's current density, so VI
   sits 0.39 V below DI and MID 3.0 mV below the input CM at ff_hot, 1.62 V (`loop
   --corner ff_hot --at vdd=1.62 --samples 0`, /tmp/cm/loop_ff162; -0.96 mV with the old
   CMFB, note 27; -2.0 / -1.7 mV at tt / ss_cold, `loop --samples 0`). Tried (iteration 3, dropped): MCT w=40 l=16 with CI cut to 0.6 pF (VI
   0.23 V below DI, MID -1.8 mV by a hand .op on that deck), but `dc --corner ss_cold`
   then read 76.5 dB on sample 9 and 92.5 on sample 2 (/tmp/cm/dc3, 10 of 20 samples run;
   106.4 and 98.4 dB with w=16): not analysed for lack of time.
   Result (drawn core): `signoff sim signoff/anicor.toml dc --corner ss_cold` (20
   samples, /tmp/cm/dc2) cmrr 96.6 to 136.8 dB (worst sample 4), 100.9 to 119.1 on the
   five duty-0.3 samples, offset -2.06 to +1.78 uV. `latch --corner ss_cold` (20 samples)
   27.0 to 34.0 us; nominal 22.2 / 34.9 / 15.2 us at tt / ss_cold / ff_hot. `loop --corner
   ff_hot`: pm_cm 49.5 to 50.1 deg on 19 of 20 samples (code 32), 49.7 deg at code 63; aol
   83.8 dB; at 1.62 V aol 81.3 dB, pm_cm 49.4 deg. startup 13.7 / 19.7 / 10.9 us (1 us
   ramp), noise 62.8 / 67.5 / 58.8 nV/rtHz, power 159.5 uW at tt, cmgain 0.006 / 0.093 /
   0.045 % at tt / ss_cold / ff_hot (`--samples 0` runs, /tmp/cm/q2); `dc --corner
   tt,ff_hot --samples 2` cmrr >= 111.9 dB (/tmp/cm/dc_tf).
   Cost: 6 uA more at tt from the supply (fast tails 8 against 6 uA with the sinks, the
   sink 2.5, MCT 2.5 against 1).

57. **The production trim missed on one mismatch sample: the DC reading's window ends
   (closed).** CI run on commit 8a2e6c2 (fresh clone, core extracted):
   gain_trimmed_mismatch read -0.353 % on tt sample 2 (the trim's law predicted 100.05 V/V
   at code 29, the `gain` bench read 99.65 V/V); before the CMFB change of note 56 the five
   samples read 0.002 to 0.055 %. Cause: not the CMFB but the trim's DC reading
   (`trim_dc`) on a die with a large offset. Sample 2 carries 3.6 mV of input offset, so
   its core output sits 357 mV off balance (OP 0.67 V, ON 1.13 V), and the demodulated
   output carries that as a +-0.36 V square wave at 10 kHz, with a ~0.5 V transient at each
   chopper edge where the output chopper swaps the 5 pF loads. `meas avg` takes the data
   points at or past its window's ends (note 75), so at a 1 us step a 0.4 ms mean could
   take up to 1 us of that ripple too much or too little. Read by hand on that run's deck
   (code 0, signoff's .spiceinit, only the step changed), with meas avg: chopped gain
   95.40 / 95.18 / 95.04 / 95.01 / 95.02 V/V at 1 / 0.5 / 0.2 / 0.1 / 0.05 us; code 63
   103.92 V/V at 1 us, 103.49 at 0.1 us; with the 0.1 us readings the trim chooses code
   32, not 29. First fix (commit c8e8b4d): a 0.2 us step, which shrank the error with the
   step (-0.031 to +0.050 % on the five samples, /tmp/trim1). The cause was named by note
   75: with each mean read as a difference of the running integral at the windows' exact
   ends, the same reading is 95.02 / 95.00 / 95.00 / 95.00 V/V at 1 / 0.5 / 0.2 / 0.1 us.
   Fix: exact-end means and a 0.5 us step. The `gain` bench's sine projection over one
   signal period is not bound in the same way (code 29: 99.647 V/V at 2 us, 99.637 at
   0.2 us). A hand run must use signoff's .spiceinit (its `ngbehavior=hsa`): the same
   deck run without it put the core output only 110 mV off balance and read other gains.

58. **The trim-step bench gave no valid figure at ff, 1.62 V, -40 C, low R/C: a second DC
   solution of the bias (closed).** `make sweeps` (crossing ff_cold_lv, commit 8bf6a78):
   largest and smallest step 7.7e14 and -100 %. Per code by hand (that run's deck with an
   echo a code): code 0 read 99.51 V/V, codes 1 to 13 about 1e-8 V/V; code 5 alone also read
   1e-8, so nothing carried over from code to code. Source stepping failed on every code
   and the transient fallback's closing Newton landed on a second DC solution: the bias
   core at 12 nA (M3 7.7 nA, nb 0.35 V, IBP 0.67 V) with the start-up's x high and su low,
   i.e. the start-up released. The keeper MS2A-D had its gate on su, a latch: once x was
   high nothing but MS1's few nA was needed to hold it. The solution is unstable (a
   transient started from it reaches 1.94 uA within 100 us) and a 1 ns supply step from
   zero starts the bias in 1 us, so a die powers up; but a DC solution with the start-up
   off and the core nearly dead is one a solver (or a supply glitch that leaves x high) can
   find. Fix: the pull-down of x always on (gate at VDD), eight w=0.5 l=20 in series
   (0.28 to 0.65 uA over the crossings): x stays high only while MS1 carries more, i.e.
   the core runs at more than ~10 to 20 % of Iu. Result: `signoff sim sweeps/crossings.toml
   trimstep --corner ff_cold_lv` steps 0.208 / 0.097 % (/tmp/ts2; source stepping still
   fails there and the transient fallback now finds the running bias). Cost: 0.28 to 0.65
   uA of supply (`bias` at the crossings: the cell's supply 5.2 to 6.3 uA, was 4.5 to
   6.0). The `bias` bench then read a start-up of 199.9 us at ss, 1.98 V, -40 C: its probe
   current rang between 1.737 and 1.822 uA at every trapezoidal step to the end of the run
   (the probe feeds only a drain's capacitance); the bench now integrates with Gear
   (start-up 0.85 to 2.16 us over the crossings, /tmp/bias2).

59. **The held gain moved 0.21 % with the bridge's common mode 50 mV low at ff, 1.62 V,
   105 C (crossing ff_hot_lv).** `make sweeps` on commit 47f4e0e: `cmgain` read
   dgain_max 0.210 % there (-0.915 % at -100 mV), against the 0.2 % of the own row
   gain_vs_input_cm, which runs at the three locked corners (0.045 % at ff_hot, 1.98 V).
   Cause: the cascode gate follows VCM, so D1/D2 stay put while the pairs' sources fall
   with the input common mode; at 1.62 V the pairs' Vsd falls from 0.18 to 0.13 V at
   -50 mV, their gds rises and the open-loop gain, whose 1/(A beta) error is ~0.8 % of the
   held gain there, drops. Fix: stage-2 drivers at W/L 64 (were 32): G1/G2 sit ~20 mV
   lower, which the cascode's fixed level hands to nothing but the loads' Vds. Result:
   0.145 % at ff_hot_lv (`signoff sim sweeps/crossings.toml cmgain --corner ff_hot_lv`,
   /tmp/x_cm); cost: aol at ff_hot, 1.62 V 80.94 dB against 81.33 (the loads at lower
   Vds), pm_cm 49.4 deg unchanged (`signoff sim signoff/anicor.toml loop --corner ff_hot
   --at vdd=1.62 --samples 0`, /tmp/x_loop). Not tried for lack of time: a cascode gate
   that follows the input common mode (a new common-mode path into the CM loop, whose
   margin is 49.4 deg there).

## Drawn core (anicor_core)

Layout by `layout/anicor_core.py`; checks by `signoff run signoff/anicor_core.toml --only
drc,lvs,pex`; figures from the extracted layout unless named.

60. **3,600 Magic errors licon.1 ("contact width < 0.17 um") and KLayout ct.4 on the first
   draw.** Cause: the script centred its cut arrays and truncated the start to the 5 nm grid
   with `int()`, which rounds towards zero: at negative x every licon and mcon moved 5 nm out
   of its li, and Magic, which builds a contact from licon AND li, read 0.165 um contacts.
   Fix: round to the grid; the cuts then sit exactly inside their li.
61. **LU.3 (p diffusion farther than 15 um from an n-tap) in the middle of the pair rows.**
   Cause: a pair row is 34 um wide and its well ties were tap columns at the row ends only,
   17 um from the centre fingers. Fix: each row's tie is a U, the end columns rising to a
   contacted tap strip above the gate bars, which the gate straps cross in metal1.
62. **LVS refused the schematic: "ideal elements, which can't be drawn".** Cause: the core's
   estimated wire loads (plain capacitors) were still in `cells/anicor_core.sp`. Fix: removed,
   as planned for a drawn block; extraction now gives them, and they are larger than the
   estimate (total C a net, `signoff extract`): D1/D2 98 fF (20 fF estimated; half of it to
   TA/TB, 15 fF each to its own pair gates' fingers), SP/SN 62 fF (20), TA/TB 230 fF (15).
63. **Unequal coupling of the mirrored nets: D1-SN 3.50 fF against D2-SP 1.43 fF.** Cause:
   each row's drain tracks lay below its tail track, so the outermost drain track of one
   row bordered the upper gate track of the row below, and which drain met which gate
   followed the alternation of the track orders, not a mirror. Fix: the drain tracks
   nearest the diffusion and the tail track outermost, so gate tracks border only tail
   tracks: D1-SN 0.87 / D2-SP 1.83 fF, and the totals SP 62.4 / SN 62.1 fF, D1 98.2 /
   D2 98.3 fF, FBP 58.5 / FBN 57.9 fF.
64. **pairs bench: the held gain read -106 on some samples and +106 on others at ff_hot.**
   Cause: the held clock's divider settles in either rail state from sample to sample at
   ff_hot, so the input chopper crosses the inputs or not, and an offset referred to the
   bridge (BP - BN) changed sign with it. Fix: the gain is referred to SP - SN, behind the
   input chopper: g_pairs_vv 102.7 to 106.5 on all 20 samples, sigma of vos_mv 1.31 mV
   (`signoff sim signoff/anicor_core.toml pairs --corner ff_hot`, extracted layout).
65. **pairs bench: its figures came from several solutions of the operating point.**
   Cause: the bench took Vos from an `.op` and G from an AC analysis, which solves its own
   operating point; on 7 of 20 samples at tt the first converged by source stepping and the
   second only by the transient fallback. A DC sweep instead was no cure: with `optran` set,
   ngspice 45 solves every sweep point afresh by source stepping (a two-resistor divider
   does the same), and on ff_hot sample 1 the divider state, and with it the sign of SP - SN,
   differed between the sweep's points; without `optran` the sweep's points at ss_cold fell
   to a 10 us transient fallback with the CMFB unsettled (MID 0.793 / 0.811 V from point to
   point). Fix: one transient with the clock held, the bridge stepped 0 / +1 / -1 mV, the
   figures from window averages, printed only when one phase stays on from 0.1 ms and the
   0 mV window lies on the line of the other two to 1 %. Sigma of vos_mv 1.341 / 1.387 /
   1.311 mV at tt / ss_cold / ff_hot (`signoff sim signoff/anicor_core.toml pairs`,
   extracted layout, 20 samples, first clock generator). ff_hot sample 14 of that run starts
   from an `.op` with the slave latch of the old divider at 1.02 V (metastable), which
   resolves in the transient: the divider's false `.op` is the clock generator's, mended
   with its redesign (notes 40 on).
66. **noise bench: no figure once the core was extracted.** Cause: its contributor groups
   named the core's pair devices (`onoise.m.xdut.xcore.xm1a1...`), which extraction
   renumbers (`signoff sim signoff/anicor.toml noise --corner tt`, extracted core: ngspice
   error on those vectors). Fix: the bench names only anicor_amp's devices (load, cascodes)
   and prints the rest as the root of the difference of squares; vn_nv 57.3 nV/rtHz at tt
   on that run.

## Model records (notes 70 to 74)

`make records` (anicor/records.py, anicor/twopole.py, anicor/dies.py) writes
docs/records.md; runs named below are the development runs in /tmp/rec, the document's own
figures come from the target's runs in build/records.

70. **The two-pole fit of the closed loop was biased by the table's first point and the
   band's top.** First cut of anicor.twopole: x1 = 1/f1 from Im(h0/h - 1) and x2 = 1/(f1 f2)
   from its real part, fitted apart over 3 kHz to 1 MHz, with the table's 1 Hz point taken
   as DC. On an exact two-pole table (137.9 kHz, 4.38 MHz) it returned f1 = 137.92 kHz
   (1.8e-4 high: the 1 Hz point's own phase, f0/f1, is 1e-3 of Im y/f at 1 kHz); on the
   model bench's tt table its loss was 0.033 points below the table's harmonic sum at
   100 kHz, and with the band to 3 MHz 1.0 point below at ss_cold (the loop's third pole and
   the switches' feedthrough above 1 MHz pull the fit; `model --corner tt,ss_cold,ff_hot`,
   /tmp/rec/m_corners). Fix: 1/h = (1 + j f x1 - f^2 x2)/G0 with G0 an unknown, one real
   least-squares solve over real and imaginary parts weighted by |h|, table up to 100 kHz:
   exact on the two-pole table (1e-9), and within 0.003 / 0.007 / 0.002 points of the
   table's loss from 1 to 100 kHz at tt / ss_cold / ff_hot (record 1).
71. **The gain's temperature model, a quadratic through -40, 27 and 105 C, missed a run at
   65 C by 0.045 %.** Model bench at tt, 1.8 V, 65 C (/tmp/rec/m_65c): loss 4.5019 % run
   against 4.5330 % interpolated, held gain 105.062 against 105.049 V/V, chopped gain
   100.332 against 100.287 V/V. Cause: neither is a parabola in T. The loss falls 0.0027 to
   0.0031 points/C from -40 to 65 C and flattens above (4.5019 / 4.4665 / 4.4570 % at 65 /
   85 / 105 C), and the held gain falls faster above 65 C (105.062 / 105.021 / 104.954 V/V;
   /tmp/rec/m_chk, /tmp/rec/m_temp). Fix: 65 C added to the grid at each supply, and the
   cubic through the four temperatures; runs at -5 and 85 C, 1.8 V, check it: chopped gain
   +0.0074 and -0.0002 % off the runs. Cost: five model runs more (about 4 CPU minutes).
72. **Closed by note 80: modelled dies whose 100 V/V lay outside the trim's range (record 2).** With
   the spread of 20 mismatch samples, 76 of 10,000 modelled dies (0.76 %) are refused by
   the trim (target above the range at code 63), 70 of them in the ss group (2.1 % of it);
   with the 20 measured dies resampled in place of normal draws, 27 (0.27 %). Every die the
   trim accepts lands within -0.112 to +0.120 %. Cause: the dies' gain scale a spreads
   1.19 % (a = 0.974 to 1.016, tt dies trimmed to codes 19 to 50; `signoff sim
   signoff/anicor.toml trim --corner tt --samples 20 --seed 1`, /tmp/rec/trim20), against
   the architecture's budget of about 0.45 % (pair gm ratio 0.4 %, R2/R1 0.2 %) and the
   0.29 % of the 5-sample run (/tmp/trim1). Five of the 20 read a = 0.974 to 0.987, the other
   15 0.997 to 1.016. At 27 C and 1.8 V the ss group's nominal die already needs code 41,
   and the trim spans about -4.8 to +3.8 % about 100 V/V (95.24 to 103.77 V/V at tt), so an
   ss die 2.5 sigma low is beyond code 63. Not mended here (the cells are outside this
   task): the trim's range (its step may grow from ~0.17 to 0.25 %) or the gain-scale
   spread, whose cause (the pairs' tail ratio? two operating states?) is not found yet.
   `make records` again on commit 87d3204 (stage-2 drivers of note 59, trim readings of
   note 57): 81 of 10,000 refused (0.81 %), 75 of them in the ss group. The cause was the
   pairs' tail ratio (review D1): with the tails of note 80 the same 20-sample trim run
   reads a = 0.994 to 1.0065, sigma 0.29 % (/tmp/rec/trim20_d1, commit 6416de2), and
   `make records` on commit e61f27a refuses none of 10,000 modelled dies (all within
   -0.110 to +0.110 %, docs/records.md).

## Datasheet benches (notes 75 to 77)

Benches of `sweeps/datasheet.toml` (`make datasheet-runs`, outside CI), core extracted.

75. **Window means read by `meas avg` moved with where the data points fell.** `settle`
   (sliding one-period mean of OUTP - OUTN after a 1 mV step) read t_0p1pct_us = 277.5 us
   at tt, with lone excursions of 0.05 to 0.4 % at 226 and 277 us between readings within
   0.015 % (`signoff sim sweeps/datasheet.toml settle --corner tt`, 0.2 us step,
   /tmp/ds/set0). Cause: `meas
   avg` (and `meas integ`) takes the first data point at or past each end of its window,
   so a window ran up to one step (0.2 us) long or short; where an end met a phase change
   its glitch, or on a die with offset the 10 kHz square wave, counted with it: the sliding
   mean jumped by up to 0.4 % (OUTP - OUTN at 100 mV). At reltol 1e-3 (note 76) the same
   reading put `psrr` on tt sample 2 at 108.3 dB against 114.4 dB with the fix. Fix: every mean of these benches is the difference of
   the running integral (`integ`), read at the window's exact ends by `meas find at`
   (linear between data points of a continuous integral). Result: t_0p1pct_us 103 us at
   tt, the same at 0.1 us and at reltol 1e-4 (/tmp/ds/set1 and hand runs on its deck).
   Not changed here: `dc`, `power` and `trim_dc` use `meas avg` windows too; their ends
   mostly sit on breakpoints (a few ns past), but a start such as 0.1 ms can run up to one
   step past, worth ~0.37 V x 0.2 us / 0.4 ms = 0.19 mV of a window mean on a die with
   3.7 mV of offset (estimate, not run).
76. **Chopped DC supply rejection read at the solver's floor.** `psrr` (supply +-50 mV,
   chopped means) read 110.3 / 111.9 / 116.6 dB on tt sample 1 at a 0.2 / 0.1 / 0.05 us
   step with ngspice's default reltol 1e-3; 134.8 dB at reltol 1e-4 (0.2 and 0.1 us),
   134.95 at 0.05 us, 134.8 at 1e-5 (hand runs on the deck of `signoff sim
   sweeps/datasheet.toml psrr --corner tt --samples 2`, /tmp/ds/psrr1). Cause: the input-
   referred change is ~0.02 uV for the 100 mV step, while at reltol 1e-3 the chopped means
   carry ~0.3 uV of solver error (the residual offset of that sample read 0.65 uV at 1e-3,
   0.18 uV at 1e-4). Fix: `psrr` and `zin` at reltol 1e-4 (zin's common-mode current moved
   4 %, 39.50 -> 37.96 pA at tt). Checked on the least sample, ss_cold sample 4: 114.57 dB,
   114.62 at 0.1 us, 114.69 at 1e-5. The `dc` bench's residual offset carries the same
   ~0.5 uV (not changed here; far inside its +-100 uV row).
77. **Closed by note 84: the chopped gain rises 0.3 to 0.6 % with the level before it compresses.**
   `swing`: against the chopped small-signal gain (+-1 mV), the chopped gain at DC inputs
   of 0.5 to 1.0 times the held 1 %-compression input peaks at +0.557 / +0.583 / +0.425 %
   at tt / ss_cold / ff_hot (near 1.3 to 1.45 V out), +0.444 / +0.326 % at tt / ff_hot
   with 1.62 V (`signoff sim sweeps/datasheet.toml swing --corner tt,ss_cold,ff_hot`,
   /tmp/ds/swF; `--corner tt,ff_hot --at vdd=1.62`, /tmp/ds/swF162). The held gain shows
   no rise (its large-signal gain stays 0.9993 of G0 up to 13 mV in, then falls; a scratch
   read of the same run's held ramp), and with the next stage's 5 pF cut to 0.1 pF on
   OUTP/OUTN the chopped rise is gone (-0.02 % at most up to Vs, a scratch run on the tt
   deck). Cause, as far as run: at each phase change the core output moves by 2 x G x Vin
   and the output chopper connects each 5 pF load, still at the previous phase's value, to
   the other core output; at small levels this transient is linear (Gc is 100.30 V/V with
   either load), at large ones it is not, and what the load gives back shortens the
   transient's loss. Not analysed further (no cell is changed by this task). It means a
   gain trimmed at 1 mV reads up to 0.58 % high at 1.3 to 1.45 V of output, more than the
   +-0.3 % of the trimmed-gain row, which is stated at 1 mV.

## Gain on every die (review of the built specification, D1; notes 80 and 81)

80. **The two tails' current ratio set the die's gain, at 2.5 to 3 times its budget.**
   Failure (review D1): the held gain spread with sigma 0.98 % over the 20 samples at tt
   and 1.24 % at ss_cold (extracted core); two ss_cold samples read -3.71 and -3.85 % at
   code 32. Cause: the pairs run in weak inversion, so each pair's gm follows its tail's
   current and the DDA's gain follows I_TA / I_TB; each tail was 8 units of pfet_01v8 w=8
   l=2 (128 um^2), whose ratio read sigma 1.01 % at tt and 1.20 % at ss_cold (40 samples,
   a scratch deck of the two tails alone on a 2 uA diode, drains at VDD - 0.4 V). A held-
   gain deck that also reads the tails' currents (schematic, the 20 samples of the rows)
   put the gain's spread on the ratio: slope 0.92 % of gain per % of ratio, and 0.067 % of
   residual sigma once the ratio is taken out (R2/R1 mismatch, the pairs' own gm). Fix:
   the same 8 units a tail at w=42 l=8 (2688 um^2 a tail, 21x). The area needed: the gain's
   sigma at ss_cold scales as 1.2 % / sqrt(k) x 0.92, so k = 9 (the review's 6 to 9 times)
   gives 0.37 % expected, inside 0.4 % only by the margin a 20-sample estimate spreads
   (+-16 % of itself at one sigma); k = 21 gives 0.26 %. l=8 at w=32 (W/L 4, as before)
   carried 13.7 uA instead of 16 (a higher |Vth| than the l=2 IBP diode it copies), w=42
   brings it to 15.2 to 16.4 uA over the corners (scratch deck); Vsd,sat stays ~0.15 V
   (the current at Vsd = 0.19 V is 0.984 of that at 0.4 V, as at w=8 l=2). Results, core
   extracted, the rows' 20 samples: held-gain sigma/mean 0.213 % at tt and 0.287 % at
   ss_cold (`signoff sim signoff/anicor.toml cmgain --corner tt` with the row
   gain_scale_sigma, and a scratch deck of the same measurement at ss_cold); the tails'
   Vsd at ss_cold 0.192 to 0.200 V; gain_vs_input_cm 0.081 % at ss_cold; start-up 25 us at
   ss_cold (schematic; 45 pF more of gate on IBP); aol at ff, 1.62 V, 105 C 80.92 dB
   (schematic). Cost: the core grows from 38.5 x 94.5 um to 54.6 x 272.7 um (the tails
   are eight rows of 21 um fingers; note 81), and the bias charges ~45 pF more of tail
   gate on IBP: with the stage 2 of note 84 as well, the CI run on 59bcfba reads start-up
   38.1 us at ss_cold after a 1 us ramp (19.0 us before this round) and recovery from both
   outputs at VDD 42.0 us (34.9), 45.9 us on the 20 ss_cold samples (34.1), against the
   100 us of both rows; the two causes were not separated.
81. **LU.3 under the lowest tail row.** With 21 um fingers the lower half of the lowest
   tail row lay over 15 um from any n-tap (its own tap strip is above its gate bars; each
   higher row has the strip of the row below within 3 um). Fix, before the first DRC run
   (found by reading the rule against the floorplan, not by a failing run): an n-tap strip
   under the lowest row's tracks, tied to the VDD trunk. Magic's DRC and the KLayout deck
   then passed at the first run (`signoff run signoff/anicor_core.toml --only drc,lvs`).

## Clock edges and skew (review of the built specification, D4; notes 82 and 83)

Figures from `signoff sim signoff/anicor.toml clkgen` (schematic clock generator, extracted
core as load) and from scratch decks made of those runs' decks (same kit files and
ngspice set-up), named by corner, maximum step and folder.

82. **clk_skew missed at ss_cold, 1.23 ns: the 20 ns run does not resolve the phase
   edges.** First cut of the D4 figures, taken from the 20 ns counting run: edge_ns 2.17 /
   3.03, skew_ns 0.28 / 1.23 at tt / ss_cold (`--corner tt --samples 0`, /tmp/clkd4/new_tt0;
   `--corner ss_cold --samples 0`, /tmp/clkd4/new_ss0). At ss_cold PH1 against PH1B read
   1.23 ns at most PH1 falling edges but 0.003 ns at edges 5, 7, 23, 29 and 31 (those of
   note 45), PH2 against PH2B 0.03 ns: mirror circuits that differ from edge to edge with
   the step taken. Cause: at ngspice's default tolerances (reltol 1e-3, trtol 7) one step of
   1.0 to 1.5 ns spans the whole edge of both lines (scratch, ss_cold, window 1: PH1 1.61 ->
   0.06 V and PH1B 0.00 -> 1.53 V within two steps, 10.1 to 12.6 ns after the CLK edge's
   start, then a trapezoidal ringing of +-40 mV), and the straight line drawn across those
   steps is what was measured. A smaller maximum step alone does not mend it: 1 ns still read
   0.66 and 0.84 ns of skew (windows 1 to 5, /tmp/clkd4/ssB). With reltol 1e-4, with trtol 1,
   or with reltol 1e-5 or 1e-6 and trtol 1, every window reads edges of 0.11 to 0.20 ns and
   skews of 0.08 to 0.09 ns, all within 4 ps of one another (/tmp/clkd4/ssC to ssG). Fix, in
   the bench: edge_ns and skew_ns come from a third transient of the same 40 CLK periods at
   reltol 1e-4 and a 2 us maximum step (the edge run, 48 CPU-s at ss_cold; at a 20 ns
   maximum step about 240 CPU-s and the same figures within 0.3 ps). The two counting
   runs keep ngspice's defaults, since their large steps across the CLK edges are what
   their rows test. Result (`--corner tt`, `--corner ss_cold`, `--corner ff_hot`, each `-j 2`, folders
   build/clk_tt, build/clk_ss_cold, build/clk_ff_hot): edge_ns 0.149 / 0.196 / 0.141,
   skew_ns 0.057 / 0.090 / 0.045, gap_ns 18 / 25.7 / 14, missed 0 at 2 us and 20 ns and on
   the 20 samples at each corner. No cell changed: the drivers meet the 5 ns edge budget
   25 times over and the 1 ns skew budget 11 times over.
83. **A `meas` result keeps 7 significant digits, so a `when` time past 1 ms is rounded to
   1 ns.** Found on a scratch deck of pulse sources with known edges before the first run:
   edges and skews taken as the difference of two `meas when` times came out 0 or 1 ns past
   1 ms (skews of 0.2 ns read 1 ns; a crossing at 1.0001239567 ms reads 1.000124 ms; `set
   numdgt=15` changes nothing). Fix: each edge and each skew is one `meas trig ... targ`,
   whose difference is taken before the result is rounded (the same deck then gave its
   1.6 ns edge and 0.55 ns skew exactly).
   The gap (closed): gap_ns was still the difference of two `when` times, read in the 20 ns
   run, so it was rounded to 1 ns past 1 ms and read across steps that do not resolve the
   edges (note 82): at ss_cold its windows 1 to 5 read 28.1, 26.0, 28.1, 26.0 and 25.7 ns
   where reltol 1e-4 gives 27.3 ns in each (scratch, /tmp/clkd4/gap_ssA2 and gap_ssD).
   Fix, in the bench: gap_ns is read in the edge run, one `meas trig ... targ` at each of
   the 39 phase changes, from the falling phase's crossing of VDD/2 to the rising one's
   (PH1 falling to PH2 rising, or PH2 falling to PH1 rising; an overlap would read
   negative). gap_ns before / after: tt 18 / 19.30, ss_cold 25.7 / 27.32, ff_hot 14 /
   15.29 ns. Before: the 20 ns run, `signoff sim signoff/anicor.toml clkgen --corner
   tt,ss_cold,ff_hot --samples 0 -j 2 --out build/clk_before` on commit ec0f983 with
   today's layout. After: the edge run, `--corner tt -j 2` (build/clk_tt), `--corner
   ss_cold --samples 0` (build/clk_ss_cold) and `--corner ff_hot --samples 0`
   (build/clk_ff_hot). The 39 gaps of a run agree within 17 ps; the same run at a 20 ns
   maximum step reads 19.300 / 27.325 / 15.296 ns, at reltol 1e-5 ss_cold 27.352 (scratch
   decks of those runs with count = 0, /tmp/clkw/s_tt20, s_ss20, s_ff20, s_ssrt5).
   clk_gap keeps 5.3 ns to its 10 ns limit at ff_hot. Mismatch moves the gap and the skew,
   so each has its own row on 5 samples at tt (clk_gap_mismatch, clk_skew_mismatch), on
   the edge run alone (count = 0, 56 CPU-s a sample): gap_ns 18.15 to 19.37 ns, skew_ns
   0.056 to 0.063 ns (build/clk_tt); the 18.15 ns of sample 4 is a wrong solution at one
   CLK edge (note 89).

## Gain against the level (review of the built specification, D3; notes 84 to 88)

The review of the built specification (finding D3) asked for the cause of note 77 and its
removal, with an own row: the chopped gain within +-0.1 % of its 1 mV value up to 1.2 V of
output at every corner (row gain_level, bench `level`: a staircase of DC inputs, chopping,
code 32, gain(L) = (m(+L) - m(-L)) / 2L at L = 3, 6, 9, 12 mV against L = 1 mV; one run
takes 132 / 113 / 143 CPU seconds at tt / ss_cold / ff_hot). Scratch decks and their
waveforms are in /tmp/lvl (not kept).

84. **The chopped gain rose with the level because stage 2's class-A source could not pull
   the swapped load back (closes note 77).** `signoff sim signoff/anicor.toml level
   --corner tt -j 2 --out build/lvl_tt`, then `--corner ss_cold,ff_hot` (build/lvl_b2):
   dev_12mv_pct +0.526 / +0.545 / +0.423 % at tt / ss_cold / ff_hot (dev_6mv_pct +0.072 /
   +0.028 / +0.174, dev_3mv_pct +0.008 / -0.008 / +0.036). Waveforms (scratch decks on the
   tt deck of `swing`, extracted core, DC inputs from the .op, 50 ns step, one phase change
   at 101 us): at each phase change the output chopper puts each 5 pF load, charged to the
   new phase's value, on the core output that still holds the old one; through Cc that
   kicks G1 up on the side pulled up and G2 down on the side pulled down. With 1 mV in the
   kick is linear (M6B's current dips from 15.8 to 7.5 uA, G2 to 0.545 V) and the stage
   pulls the core output, and the load, back to the old value within ~50 ns, from where the
   loop reverses it (the chopped loss). With 12 mV in G2 fell from 0.571 to 0.068 V, M6B
   stayed below 1 uA for 0.5 us, and ON went back up at the 16 uA of its PMOS source alone,
   while M6A sank 64.6 uA on the other side: OUTP - OUTN 200 ns after the change read
   -0.537 V against -0.985 V from the 1 mV run scaled by 12, i.e. the outputs lingered at
   the new phase's value, the transient's loss shrank and the gain rose; MID dipped 0.20 V
   (0.005 V at 1 mV) from the two sides' unequal strength. Checks of the other suspects
   (scratch, 12 mV against 1 mV, offset from a 0 mV run): stage 2's sources and drivers
   four times wider (64 uA a side) took dev_12mv from +0.523 to +0.021 %; the output
   chopper's TGs replaced by ideal 2 k switches (schematic core) +0.51 % against +0.53 %
   with the TGs, so not their Ron; the DDA's input error (SP - SN less FBP - FBN) peaked at
   19.6 mV against 22.1 mV scaled from 1 mV, so the pairs did not limit; the CMFB's dip is
   a consequence, and the fix below removes the rise without touching it. An ideal
   push-pull (scratch: the sources' gates on a capacitor from G1/G2 and a resistor to IBP)
   read +0.047 / -0.007 / -0.028 % at tt for 0.5 / 1 / 2 pF (10 Mohm), -0.003 / +0.006 %
   for 1 pF at 3 / 1 Mohm and -0.026 % for 2 pF at 1 Mohm. Fix (cells/anicor_amp.sp, the
   core untouched): the gates of each side's eight M7 units are their own node PGA/PGB,
   coupled to G1/G2 by a MIM and held at IBP for DC by four nfet_01v8 w=0.5 l=20 in series
   with their gates at VDD (1.1 / 1.7 / 2.7 Mohm at ss_cold / tt / ff_hot); no DC current
   flows, so every operating point, the supply current and the open-loop gain at 1 Hz stay
   as they were. A G kicked down now turns its source on hard (with 1 pF, ff_hot, 12 mV:
   M7B 65.8 uA, M6B off) while the other side's driver sinks. First cut with 1 pF
   (w=l=22.4): 0.009 / 0.067 / 0.081 % (build/lvl_tt_f1, build/lvl_f1b), ff_hot thin; hand
   runs on those decks with 2 pF and 3 pF read 0.074 / 0.052 and 0.075 / 0.031 % at ss_cold
   / ff_hot (/tmp/lvl/chk). Result with 2 pF (w=l=31.6): gain_level 0.026 / 0.074 / 0.052 %
   at tt / ss_cold / ff_hot (`signoff sim signoff/anicor.toml level -j 3 --out
   build/lvl_f2`; dev_12mv_pct -0.026 / -0.074 / +0.052). The other rows after it (`signoff
   sim signoff/anicor.toml BENCH`, build/f2_*): pm_diff 87.35 deg at least (ff_hot, code
   0), pm_cm 53.14 deg at least (ff_hot, code 63; 49.68 before, `loop --samples 0` on a
   copy of the parent commit, /tmp/lvl/orig: the push-pull raises stage 2's
   transconductance at the CM crossover), pm_cm_mismatch 53.26 to 54.21 deg on its ten
   ff_hot samples (49.46 to 50.14 in the README's CI run; `loop --corner ff_hot -j 3`,
   build/f2_loop_ff), aol 82.36 dB at ff_hot, aol_ff_lowvdd 80.94 dB, noise 62.59 / 67.39 /
   58.26 nV/rtHz, power 160.30 uW, gain at code 32 100.263 V/V at tt (gain_corners -1.617 %
   at ss_cold, +1.233 % at ff_hot; -1.55 / +1.21 before), model: dev_pts 0.046 at tt, e at
   10 kHz 4.69 / 6.47 / 3.46 % (6.40 at ss_cold before: the coupler's share of G1's
   capacitance slows the loop ~1 %). `swing` (sweeps/datasheet.toml): cgain_peak_pct
   -0.011 / -0.024 / +0.060 % at tt / ss_cold / ff_hot (+0.566 at tt before); the chopped 1
   % compression now reads 1.613 / 1.435 / 1.737 V (was 1.655 / 1.478 / 1.762 V, where the
   rise hid part of the fall), the held one 1.699 / 1.545 / 1.788 V as before. Cost:
   start-up after a 1 us ramp 15.4 / 26.9 / 10.3 us at tt / ss_cold / ff_hot (13.8 / 19.0 /
   11.1 before) and recovery from both outputs at VDD 19.7 / 39.6 / 12.8 us (22.1 / 34.9 /
   15.0), 40.0 us at most on the 20 ss_cold samples (34.1) (`startup`, `latch`,
   build/f2_startup, build/f2_latch; before: the same on a copy of the parent commit,
   /tmp/lvl/orig), against the 100 us of both rows; the likely share is PG settling through
   its MOS resistor (time constant ~3 us at ss_cold), not separated. Two MIMs of 1000 um2
   more; no current. On the 20 tt samples of `dc` the residual offset reads -0.16 to +0.65
   uV and the CMRR 110.3 dB at least (-0.73 to +0.83 uV and 110.4 dB in the README's CI
   run; build/f2_dc). Not run after the fix: `trim`, `trim_supply`, `trimstep`, `cmgain`,
   `clkgen` and the crossings.
85. **What stays at ss_cold (-0.074 % at 12 mV) does not come from the load.** With the
   coupler at 1 / 2 / 3 pF ss_cold read -0.067 / -0.074 / -0.075 % at 12 mV, the one corner
   that the coupler does not move. Hand runs on the ss_cold deck of build/lvl_f1b with the
   2 pF coupler (/tmp/lvl/chk): the output chopper's TGs as ideal 2 k switches (schematic
   core) -0.067 %, the next stage's 5 pF cut to 0.1 pF -0.085 %; with the clock held
   (clkrun = 0, the held gain on the same staircase) -0.037 % (ff_hot -0.041 %). About half
   is therefore the held gain's own compression at 1.18 V of output on a 1.62 V supply (the
   open-loop gain falls as OP and ON near the rails), and the rest a chopped loss that
   grows at large inputs with the load or without it (presumably the pairs' gm, which falls
   with their input and slows the loop; not separated); neither comes from the output
   chopper's load. Left as it is: the row holds with 0.026 points to spare; more would take
   more open-loop gain at the swing's ends or more linear pairs, beyond the ~3 uA that this
   task may spend.
86. **A hand run of a signoff deck did not reproduce signoff's figures.** The `level` deck
   of build/lvl_tt_f1, run again by hand with its own cells.spice, read gain_1mv_vv 100.227
   and dev_3mv_pct 0.0000 against signoff's 100.220 and 0.0050; its first window's integral
   differed in the fifth digit. Cause: signoff runs ngspice with its start-up file
   (build/.../spice/.spiceinit: ngbehavior=hsa, numdgt=10), and a plain `ngspice -b` reads
   the kit's models without the HSPICE compatibility mode. Fix: hand runs set
   SPICE_USERINIT_DIR to the run's spice folder; the scratch decks of note 84 before this
   (the waveforms, the suspects, the ideal push-pull) ran without it, which moves their
   figures by about 0.005 points and none of their conclusions. Found on the way: a `meas`
   result keeps 7 significant digits (a test deck read 6.000025e-05 for 6.0000247e-05),
   about 0.5 uV on a window's mean in `level`, 0.0005 % at 1 mV.
87. **The first MOS resistor had no valid model at ss.** nfet_01v8 w=0.42 l=20 (a scratch
   .op at ss, 1.62 V, -40 C with the source at IBP, 0.40 V there) stopped with "Fatal: Pclm
   = -0.00432 is not positive" in its BSIM4 bin; w=0.42 at l=4, 8 and 15 and w=0.5 at l=20
   run. Fix: four w=0.5 l=20 in series (277.8 k each at ss_cold, 425 k at tt, 665 k at
   ff_hot).
88. **The level bench's test read a window 50 uV low.** tests/test_level.py on a synthetic
   staircase with a 10 kHz square ripple (5 ns edges, max step 2 us) read gain_1mv_vv
   99.975 for 100: ngspice's first point after the edge at 2.301 ms fell 0.2 us late, and
   the integral spread the edge over it. Fix: the test's ripple is a sine (its mean over
   whole periods is zero whatever the points), and the test deck runs at the bench's 0.2 us
   step; the known answers then hold within 0.002 points.

## Clock edges and skew on mismatch samples (review D4; notes 89 and 90)

89. **The edge run stepped across some CLK edges in one go on mismatch samples.** On 3
   of the 5 count = 0 samples at tt (build/clk_tt, samples 2 to 4) edge_ns read 1.66, 1.60
   and 2.50 ns against 0.149 on the nominal die, each at the falling edges of PH1 and PH1B
   in windows 29 (sample 2); 5, 7, 23, 29 and 31 (sample 3); 31 (sample 4): the CLK edges
   of note 45. Cause: there ngspice takes one step of 3.3 ns, from 0.2 ns before the CLK
   edge's start to 3.1 ns after it, and its one Newton solve switches the whole chain from
   the Schmitt to the driver: PH1 goes from 1.80 to 0.01 V within it (sample 4, window 31,
   its data points printed by a scratch copy of the deck, /tmp/clkw/m4F), where in the
   other windows PH1 falls about 9 ns after the edge's start. Such a window holds a wrong
   solution, not an unresolved edge: its edge reads the step's length, its PH1 / PH1B skew
   3 to 7 ps (21 to 28 ps elsewhere), and its gap 18.15 ns on sample 4 (18.94 and 19.43 ns
   in its other windows). No verdict changes: the largest skew of each sample (56 to 63 ps)
   is at windows without such a step, the wrong gap is low, not high, and edge_ns has no
   row on samples. The nominal dies at tt, ss_cold and ff_hot show no such window. Each of
   these resolves every window of the samples tried (edges at most 0.149 ns; the 39 gaps of
   a sample within 1 ps of one another in each direction, 5 ps at the 20 ns step): reltol
   1e-5 (sample 4: gap 18.962 ns, 104 CPU-s; samples 2 and 3 also), reltol 1e-4 with trtol
   1 (18.961 ns, 91 CPU-s; samples 2 and 3 also), a 20 ns maximum step (18.942 ns, 289
   CPU-s; sample 4 only), against 63 CPU-s as run (scratch copies of the sample decks:
   /tmp/clkw/m4A, m4B, m4C; m2R, m3R, m2T, m3T). Fix: the edge run at trtol 1 (with
   reltol 1e-4), the cheaper of the two tolerance fixes. Result (`signoff sim
   signoff/anicor.toml clkgen --corner tt -j 3 --out build/clk_tt_trtol`): the five count =
   0 samples read edge_ns 0.1475 to 0.1484 ns, skew_ns 0.0556 to 0.0628 ns and gap_ns
   18.961 to 19.385 ns (sample 4 18.961, as the resolved runs above); the nominal tt die
   edge_ns 0.1478, skew_ns 0.0569, gap_ns 19.317 ns (0.1489, 0.0570 and 19.300 at trtol 7);
   the tt run takes 1270 CPU-s against 1032.
90. **The clock drivers' comments stated a load four times too large.** The cell said each
   phase line carried "about 0.3 pF" and that the drivers moved it in 0.65 ns at ss_cold,
   figures that no bench had checked (none measured the lines' edges before D4, note 82).
   Each line carries four LVT TG gates of w=2 in the core (nfet 2/0.15 on PH1 and PH2, pfet
   2/0.35 on PH1B and PH2B): 12.3, 13.7, 12.7 and 14.1 fF of switching charge over VDD on
   PH1, PH1B, PH2 and PH2B with the drawn core's own 4 fF of wiring (scratch, tt: the core
   alone, its lines driven by 0.2 ns ramps, /tmp/clkw/s_cap), plus the cell's 20 fF
   estimate and the top level's 40 fF: about 75 fF. The edge run measures 0.141 / 0.149 /
   0.196 ns, 10-90 %, at ff_hot / tt / ss_cold (build/clk_ff_hot, clk_tt, clk_ss_cold).
   Fix: the comments say so; no device was resized (the drivers meet the 5 ns budget 25
   times over, and a smaller driver would move the skew and the gap that the rows now
   judge).

## CI time (issue 11, section 4; note 91)

91. **The whole CI took 212 CPU-minutes against the 170 that a 2-core machine allows.**
   `CI=true bash .ci/run` on a fresh clone of commit 980526e (`/usr/bin/time -v`: 12722 s
   of user time, 31 min 55 s of wall time on 8 cores, with a 2-core datasheet run beside it
   for its first ~25 min): SIGNOFF PASS on both configurations, but over budget. The runs'
   spans (first file to last of each run folder, summed over a bench): loop 59 min (60
   runs), dc 39, trim 37, clkgen 28, trimstep 25 (three runs), gain 14, trim_supply 10,
   level 6, cmgain 6, chopdc 5. Cause: the held-clock AC benches find an .op for every
   analysis (loop six a run, trimstep 64, cmgain one a common mode), and the recipe of every
   bench skips gmin stepping, so each .op went through a failing source stepping and the
   200 us transient (12 to 14 s at ss_cold; a scratch copy of a cmgain deck at ss_cold,
   /tmp/opx). Plain Newton fails too, on the schematic core as on the extracted one; dynamic
   gmin stepping converges in ~2 s to the same operating point (IBP and OUTP equal to 7
   digits). It was skipped because it can stop on the clock divider's metastable point
   (note 25). Fix: loop, noise, cmgain and trimstep try gmin stepping first and check that
   the .op leaves exactly one chopper phase on, else they find it again by the recipe of
   every bench (benches/drive.inc). Checked against the CI run's figures: six of its loop
   decks run by hand with the new recipe (tt, ss_cold, ff_hot, ff_hot at 1.62 V, ss_cold
   code 63 sample 7, ff_hot sample 3; /tmp/gt) read aol within 0.002 dB, pm_diff and
   pm_cm within 0.015 deg, cm_err_mv within 5 uV, in 5 to 8 s each against ~59 s;
   `signoff sim signoff/anicor.toml loop --corner ff_hot` (54 runs, every figure within
   0.0125 of the CI run's), `cmgain --corner tt,ss_cold` (42 runs: gain_scale_sigma 0.00215
   / 0.00277, within 0.0045 of the CI run's figures), `noise --corner tt,ss_cold,ff_hot`
   (66.81 against 66.82 nV/rtHz at ss_cold) and `trimstep --corner ss_cold` (0.2026 %
   largest step, 0.0967 % smallest): no run needed the second recipe.

## Gain against the level on mismatch samples (review D3, open; note 92)

92. **Open: on large-offset ss_cold dies the chopped gain falls at 12 mV in.** The gain_level
   row runs on the nominal dies (0.029 / 0.079 / 0.046 % at tt / ss_cold / ff_hot, CI on
   59bcfba). Run on five mismatch samples at ss_cold (`signoff sim signoff/anicor.toml
   level --corner ss_cold -j 3`, a row gain_level_mismatch written for it, /tmp/lvl_mm):
   dev_12mv_pct -0.093 / -0.121 / -0.754 / -0.190 / -0.074 % on samples 1 to 5, while at 3,
   6 and 9 mV every sample stays within 0.031 %: three of five beyond the 0.1 % of the
   nominal row, all at the top level and all falling (compression), not the rise of note
   84. Cause, as far as read (not separated by a run): the core outputs carry the die's
   own offset times the held gain as a 10 kHz square wave on top of the signal (up to
   0.81 V peak to peak over 20 ss_cold samples, datasheet section 5), so at 12 mV in
   (1.18 V of differential output) a die with a few mV of offset takes the core outputs
   past the held 1 % compression point (1.546 V at ss_cold, `swing`) in one of the two
   phases; at 9 mV (0.88 V) no sample gets there. The residual offset of the demodulated
   output stays below 2 uV, so the mean does not show the offset. Not mended here: the
   fix is to take the offset off the core outputs, which is the ripple-reduction loop of
   the next later mode (review D2); its row goes in with that loop (a gate comes with the
   part it guards), and until then the finding stands in signoff/pending under the key
   gain_level_mismatch.

## Crossings after this round (closed by note 94; note 93)

93. **Closed by note 94: the common-mode margin at ss, 1.62 V, -40 C with low R and C fell to 39.4 deg.**
   `make sweeps` on the circuits of commit 59bcfba (stopped after `noise`, for time; gain,
   cmgain and dc not run, docs/sweeps.md): pm_cm 39.36 deg at the crossing ss_lowrc, where
   the run on commit 3c5b4f0 read 48.2 deg; pm_cma (the other break of the CM loop) 56.85
   deg, CM crossover 815 kHz, MID pole 258 kHz; every other crossing 51.5 to 58.6 deg, and
   the locked corners 50.7 deg at worst (CI on 59bcfba). Not the op recipe of note 91: the
   same deck with the recipe of every bench reads 39.358 deg (/tmp/lr). Not the stage-2
   coupler of note 84: with both 2 pF MIMs cut to 1 x 1 um the deck reads 37.86 deg
   (/tmp/lr, cells_nocb.spice). It came with the tails of note 80, through the
   capacitance of their drains: on the same deck with the schematic core (scratch,
   /tmp/lr), the new tails read 41.5 deg and the old w=8 l=2 tails 53.0 deg; the old tails
   with 1 pF added from TA and from TB to VDD read 44.0 deg, with 40 pF added on IBP
   instead 54.5 deg, and tails of w=21 l=4 46.4 deg. The pairs' common source nodes sit in
   the common-mode loop (the feedback pair's common mode follows the outputs, note 4), and
   the larger drains put a pole there. The CMFB's fast-path degeneration is no quick
   mend: RDEG l = 250 / 300 / 370 (today) / 450 / 550 read 43.3 / 42.3 / 39.4 / 34.2 /
   25.7 deg on the extracted deck (scratch, /tmp/lr), the margin falling as the CM
   crossover falls (1.15 MHz to 573 kHz). To mend before the next later mode (less drain
   capacitance on TA and TB at the same area and headroom, or a common-mode loop that
   tolerates it), then keep the case as a row (pending key crossing_ss_lowrc_pm_cm).

## Margins at the crossings (review of gain on every die, E1 to E5; notes 94 to 99)

The locked file now has a fourth corner, `ss_cold_lowrc` (ss, 1.62 V, -40 C, R and C low),
at which every row without its own corner list runs. Scratch decks of this round are in
/tmp/cm (not kept); each is a copy of a `signoff sim` run's deck and cells.spice, run with
SPICE_USERINIT_DIR at that run's spice folder (note 86).

94. **The common-mode loop's margin at ss_cold_lowrc: the feedback pair's common source
   in the loop (E1, closes note 93).** `signoff sim signoff/anicor.toml loop --corner
   ss_cold_lowrc --samples 0` (extracted core, build/loop_lr0): pm_cm 39.85 / 38.85 deg at
   codes 0 / 63, pm_cma (the CMFB path alone) 57.2 / 56.4 deg; with the schematic core
   (build/loop_lr0s) 41.99 / 41.01 deg. The two CM paths read apart at 800 kHz (the
   crossover), code 63, schematic core: T_a (the CMFB) +2.5 dB at -124 deg, T_b (the
   feedback pair) -7.1 dB at +93 deg, their sum +0.1 dB at -139 deg. T_b is a positive
   path: the feedback pair's gates follow the outputs' common mode, its common source TB
   follows them, and what TB's tail and capacitance take is lost from the pair's drains
   D1 + D2. Its share: one tail unit at that corner (pfet_01v8 w=42 l=8, Vsd 0.184 V
   against Vdsat 0.090 V) reads cdd 83 fF, cgd -79 fF (the channel's gate-drain charge
   near the triode edge) and gds 0.36 uS, so the eight units put ~0.67 pF and 2.9 uS on
   TB, besides the pair's n-well (the extracted core: 107 fF from TB to VSS). Scratch
   runs on that deck: 0.5 pF more from TB to VDD read 36.8 deg, -0.2 / -0.6 pF 42.7 / 46.1
   deg, 1 Mohm more from TB to VDD 40.3 deg, 0.5 pF more on TA 41.1 deg (TA is quiet: its
   gates sit at the input common mode). Mends tried on it: the divider's MID bypass at 2 /
   4 pF a side (1 pF today) 47.1 / 44.6 deg (pm_cma 61.0 / 59.2, but each adds its value
   to the outputs' load); four resistors from FBP and FBN to D1 and D2 (1.4 / 2.8 Mohm,
   giving D1 + D2 back the tail's gds) 42.1 / 41.3 deg. Fix (cells/anicor_amp.sp, ports
   FBP/FBN added; the core untouched): four equal MIMs, one from each tap onto each of D1
   and D2, that give D1 + D2 back the current TB's capacitance takes; on each drain node
   the taps' differential signal cancels (one capacitor from each tap), so the
   differential loop keeps its margin (pm_diff 87.4 to 88.2 deg). Ideal capacitors of
   0.15 / 0.25 / 0.35 / 0.5 pF each read 48.9 / 53.2 / 56.8 / 61.4 deg at ss_cold_lowrc
   code 63 and 57.4 / 60.3 / 62.7 / 65.9 deg at ff_hot code 63 (schematic core, scratch);
   the largest |T| above 3 MHz rises with them (-11.5 / -10.0 dB at 0.35 / 0.5 pF at ff_hot
   code 0, the highest of the eight decks) and the gain margin stays 40 dB or more. Chosen: w=l=13.2 MIMs
   (0.356 pF at tt, a scratch AC run). Result, extracted core (`loop -j 3`,
   build/loop_n1, and `loop --corner ss_cold_lowrc`, build/loop_n2): pm_cm 54.18 deg at
   least (ss_cold_lowrc code 63), 67.59 at most; pm_cm_mismatch 61.34 to 62.13 deg on the
   ten ff_hot samples (51.08 to 51.62 in the CI run on 59bcfba) and 52.76 to 56.61 deg on
   ten ss_cold_lowrc samples (37.4 to 42.7 in the review); pm_diff 87.17 deg at least; aol
   82.16 dB at ff_hot and 80.80 dB at ff_hot with 1.62 V, as before (a capacitor moves no
   operating point); headroom 86.19 dB at least. The model, every corner (build/model_n):
   dev_pts 0.046 / 0.193 / 0.055 / 0.182 points and e 4.55 / 6.21 / 3.38 / 3.69 % at tt /
   ss_cold / ff_hot / ss_cold_lowrc. Recovery from both outputs at VDD 26.4 / 44.3 / 17.5
   / 30.4 us (build/latch_n; 42.0 us at ss_cold in the CI run on 59bcfba); gain_level
   0.024 / 0.058 % at tt / ss_cold_lowrc (build/lvl_n). Cost: 4 x 174 um^2 of MIM, no
   current, no noise.
95. **The held-clock benches' phase guard took a half-on clock for a held state (E5).**
   By reading (review E5): loop, noise, cmgain and trimstep counted a phase as on above
   VDD/2, so a divider stuck near mid-rail with one line just above VDD/2 passed, both
   choppers half on. Fix: one guard, benches/phase_guard.inc, read by `.include` inside
   the control section after each .op of those four benches and of the datasheet's
   `swing`: each of PH1, PH1B, PH2 and PH2B within 10 % of a rail, exactly one of PH1 and
   PH2 high, each PHB the complement of its PH; it sets phase_ok to 0 before it reads, so
   a node it cannot read leaves 0 and not an earlier verdict (a failed `let` in ngspice
   keeps the vector's old value: found on a scratch deck, where a wrong node name left a
   guard's earlier 1 standing). tests/test_phase_guard.py runs it on plain sources: the
   two rail states pass at 1.62, 1.8 and 1.98 V; a half-on clock (0.55 / 0.45 VDD), both
   phases on, both off and a broken complement are refused; 0.92 / 0.08 VDD pass and
   0.88 / 0.12 VDD are refused on PH1 and on PH2; a prefix that names no node reads 0
   right after a true held state. The benches' figures do not move (noise 62.20 nV/rtHz
   at tt, trimstep's smallest step 0.098 %: build/noise_g, build/ts_g).
96. **Start-up took 39 us at ss_cold against the architecture's 20 us, and the PG return
   conducted one way (E3).** `signoff sim signoff/anicor.toml startup -j 3` on d1c70e5
   (a scratch copy of main, build/su0): after a 1 us ramp t_us read 25.19 / 39.04 / 14.75 /
   27.37 us at tt / ss_cold / ff_hot / ss_cold_lowrc (15.63 us at ff_hot with 1.62 V,
   build/su0x), and 0 after a 1 ms ramp. Scratch decks: copies of the `startup` runs' decks
   and cells.spice that save more nodes (v(xdut.xamp.vc), g1, pga, xcmfb.vi, xbias.x and
   others), run with SPICE_USERINIT_DIR at the run's spice folder (note 86); the first ones
   ran on the circuits before the neutralisation MIMs of note 94, which move these figures
   by under 1 us (/tmp/e3s, not kept). The waveforms at ss_cold showed four causes, in this
   order:
   - *The cascode gate VC followed D1 to VDD.* From the ramp on, D1 and D2 sit below VC +
     |Vt|. So MCA/MCB are off and their gates are in accumulation: ~5 pF each from VC to the
     cascodes' bodies, which are D1 and D2. When the tails came on at ~7 us, D1 rose to VDD
     and dragged VC with it (1.57 V at 8 us). XNCS, VC's only pull-down (0.25 uA), brought
     it down at ~0.05 V/us. Until VC fell below D1 - |Vt| (0.96 V, 19.5 us), no pair current
     reached G1/G2, and both outputs sat at VDD from 10 to 20 us. Every corner did the same
     (VC 1.75 V at tt, 2.06 V at ff_hot). With PG tied to IBP, so that the coupler had no
     effect (scratch), ss_cold still read 25.5 us. The review's "25.0 us with the coupler
     removed" measured this, not the PG return.
   - *VI started at 0.16 V.* CI went to VSS only, so a ramp left VI near 0.16 V. There MCT
     steers its whole 3.5 uA into VCMFB (VI's balance is 0.59 / 0.85 / 1.08 V at ss_cold /
     tt / ff_hot). Once VC was mended, MID stayed ~1.2 V, in the latched balance of note 55,
     from 10 to 24 us, while the 0.25 uA tail slewed VI 0.4 V at ~0.045 V/us (26.9 us at
     ss_cold).
   - *PG's charge went into IBP.* At each start, once the bias runs, G1 and G2 swing ~0.4 V
     together. The 2 pF couplers put ~0.5 pC a side on PG, and the return hands it to IBP.
     Current into IBP is taken from M3, and the beta multiplier's voltage on R then moves by
     about -0.5 times that current over Iu. From there it settles in ~3 us at ss_cold, with
     the ~45 pF of the core's tails on IBP. The nfet chain (four w=0.5 l=20, gates at VDD)
     conducts poorly above IBP (table below), so PG stayed 0.1 to 0.4 V above IBP for
     ~20 us, and the bias stayed outside its 2 % for as long. With VC and VI mended, ss_cold
     read 26.95 us with the chain, and 25.2 / 21.8 / 21.3 us with a linear res_high_po
     return of 1 M / 300 k / 100 k. With PG returned to an ideal 0.3997 V source instead of
     IBP (scratch) it read 14.6 us.
   - *The bias itself ran late.* MST lifts the core through M2, and R holds M2's current to
     ~2.4 uA. That current slewed IBP's ~45 pF from VDD at ~0.18 V/us, so at ss_cold the
     bias ran only 7 to 8 us after the ramp. x then turned over (MS1, a double copy of M3,
     against the pull-down MS2A-H) with M3 at only 6 to 19 % of Iu and IBP still ~70 mV
     above its value; from there the loop took ~6 us to reach 2 %. The `bias` bench loads
     IBP with 2 pF only (the first cut's figure), so it read 0.5 to 2.2 us and showed none
     of this.

   The return's I-V comes from a scratch .dc deck (/tmp/e3s/iv.py, on the startup runs'
   model headers) that holds IBP and sweeps PG from IBP - 0.6 V to IBP + 0.6 V. The current
   is in nA, counted from PG into IBP; IBP is 0.40 V at ss_cold, 0.95 V at ff_hot and
   0.59 V at ff, 1.62 V, 105 C:

   | return | corner | -0.6 V | -0.4 | -0.2 | -0.1 | +0.1 | +0.2 | +0.4 | +0.6 V | R at 0 |
   |---|---|---|---|---|---|---|---|---|---|---|
   | 4 x nfet w=0.5 l=20, gates at VDD (before) | ss_cold | -896 | -522 | -222 | -101 | 81 | 141 | 200 | 206 | 1.10 M |
   | | ff_hot | -432 | -246 | -100 | -44 | 33 | 54 | 67 | 68 | 2.60 M |
   | | ff, 1.62 V, 105 C | -481 | -276 | -115 | -52 | 40 | 67 | 90 | 92 | 2.19 M |
   | res_high_po w=0.35 l=300 (after) | ss_cold | -1873 | -1248 | -624 | -312 | 312 | 624 | 1248 | 1873 | 320 k |
   | | ff_hot | -2170 | -1447 | -723 | -362 | 362 | 723 | 1447 | 2170 | 277 k |
   | | ff, 1.62 V, 105 C | -2170 | -1447 | -723 | -362 | 362 | 723 | 1447 | 2170 | 277 k |

   Above IBP, the chain's top device sits near PG: its Vgs falls, and its threshold rises
   with its source. The chain saturates at 206 nA at ss_cold and 68 nA at ff_hot, 4.3 and
   6.4 times less than it carries the other way at 0.6 V. The cell's "3 to 8 us" held only
   below IBP.

   Fix (no static current; the core is untouched):
   - cells/anicor_amp.sp: a VC pull-down, XVHA/XVHB: two pfet_01v8_lvt w=4 l=0.5 in series
     from VC to VSS, gates G1 and G2, bodies at VDD. It is on only while both G are low (the
     latch above, or a bias not yet running). It stays off at a chopper edge, where one G is
     kicked down and the other up. VC is back below D1 - |Vt| within ~0.8 us (~2 us with
     w=1 l=1). With the pull-down alone (w=1 l=1, chain, CI to VSS) ss_cold read 26.9 us and
     tt 17.9 us.
   - cells/anicor_amp.sp: the PG return is a res_high_po w=0.35 l=300 a side: 320 / 277 k
     at ss_cold / ff_hot, ~0.9 us with PG's ~2.8 pF, and linear both ways (table). 100 k
     gave 2 us more start-up margin at ss_cold, but its coupling corner (~570 kHz) sits near
     the loops' crossovers: pm_diff fell 1.06 to 1.28 deg below main's, and pm_cm up to
     1.67 deg (ss_cold, code 63). At 300 k pm_diff is 0.22 to 0.41 deg below main's, and
     pm_cm 1.2 to 3.4 deg above it. 1 Mohm read 18.1 us at ss_cold.
   - cells/anicor_cmfb.sp: CI is split, 0.3 to VDD (24.5 x 24.5 um) and 0.7 to VSS (40 x 35
     um), the same 4 pF for the loop. A 1 us ramp now leaves VI at 0.60 / 0.66 / 0.74 V at
     ss_cold / tt / ff_hot (balance 0.59 / 0.85 / 1.08 V). Without the split, but with
     every other part of the fix (100 k return): 21.4 / 14.9 us at ss_cold / tt.
   - cells/anicor_bias.sp: MSP, an nfet_01v8 w=1 l=2 from IBP to VSS with its gate on su.
     IBP falls within ~0.3 us, until MS1 turns x over and su off, and stops 30 to 110 mV
     below its value (0.367 / 0.838 V against 0.40 / 0.95 V at ss_cold / ff_hot); M3 pulls
     it back up from there. The bias now runs within ~0.5 us of the ramp's end. MS1 is now
     a unit copy of M3 (w=8, was 16), so x turns over at 12 to 37 % of Iu; MS1 still carries
     2.7x MS2A-H's current at ss, 1.98 V, -40 C, where the start-up must stay off. With the
     double copy ss_cold read 13.8 against 11.7 us (100 k return). The `bias` crossings read
     the same Iu and cell current to four digits. MSP starts the core by itself, so the
     planted fault tests/faults/no_startup_leg.patch now removes both legs, MST and MSP.
     With both gone every startup run gives no value (checked in a scratch copy: bias
     -100 %, MID -810 mV at ss_cold).

   Result (`signoff sim signoff/anicor.toml BENCH` on this tree): start-up after a 1 us ramp
   8.18 / 13.94 / 7.55 / 11.36 us at tt / ss_cold / ff_hot / ss_cold_lowrc, and 0 after
   1 ms (build/su6). At ff_hot with 1.62 V it reads 11.97 us (build/su5x; 15.63 before).
   Five samples (`--samples 5 --seed 1`, build/su5m) read 12.1 to 16.3 us at ss_cold and
   9.8 to 13.6 us at ss_cold_lowrc. A new own row, startup_budget, holds every corner and
   both ramps to 20 us. At ss_cold the last targets to settle are still the bias's 2 %
   (13.3 us, after the common-mode swing's charge on PG) and MID's 10 mV, which waits on the
   integrator (13.9 us).
   - gain_level: 0.024 / 0.071 / 0.039 / 0.050 % at tt / ss_cold / ff_hot / ss_cold_lowrc
     (build/lv5; main 0.024 / 0.079 / 0.046 / 0.058). At ff_hot with 1.62 V it reads 0.143 %
     (main 0.148 %, E2).
   - recover_from_vdd: 26.50 / 42.05 / 17.90 / 32.00 us (main 26.35 / 44.31 / 17.46 /
     30.37). recover_from_vdd_mismatch: 37.8 to 48.5 us (main 37.5 to 47.0; build/la5).
     Recovery still hangs on the integrator: the forced .op leaves it at VDD, and it slews
     from there at ~0.045 V/us (open).
   - Loop (build/lo6): pm_diff 86.95 deg at least (ff_hot, code 0; main 87.17); pm_cm
     55.99 deg at least (ss_cold_lowrc, code 63; main 54.18); pm_cm_mismatch 54.95 to
     65.13 deg (main 52.76 to 62.13); aol and aol_ff_lowvdd as before.
   - Noise 62.20 / 66.81 / 57.89 nV/rtHz (build/no6), power 162.18 uW at tt (build/pw5),
     both as before.

   Cost: two res_high_po w=0.35 l=300 in place of eight nfet w=0.5 l=20, three small MOS,
   and CI in two MIMs of the same 2000 um^2 in all; no current.
97. **Open (three attempts, out of reach for now): at ff, 1.62 V, 105 C the chopped gain
   falls 0.14 % at 12 mV in, because stage 2 loses its gain at both ends of the swing
   (E2).** `signoff sim signoff/anicor.toml level --corner ff_hot --at vdd=1.62` read
   dev_12mv_pct -0.142 % on f99290a and -0.143 % on the circuits of notes 94 and 96
   (dev_9mv -0.008 %); row gain_level_lowvdd (<= 0.1 %). Scratch decks: that run's deck
   and cells.spice with anicor_amp swapped, extracted core, SPICE_USERINIT_DIR at the
   run's spice folder (note 86; the copy reproduces the signoff figure to the digit);
   held figures from the same staircase with clkrun = 0 and from a `.dc` sweep with
   device probes (/tmp/wt_e2, /tmp/wt_e2b, not kept). Cause: held, the deviation is
   -0.213 % (the chopped loss's own change with the level gives back +0.07 points). At
   12 mV the core outputs reach 0.181 and 1.434 V. Stage 1 keeps its room (cascodes 0.28
   to 0.30 V of Vsd against 0.111 V of Vdsat, pairs 0.19 / 0.076 V, loads 0.52 / 0.327 V,
   all within ~2 to 10 % of their mid-swing gm/gds); the output chopper's TGs carry no DC
   current. Stage 2 does not: the PMOS sources (8 units a side, pfet_01v8 w=8 l=2 at
   2.7 uA) sit 0.186 V below VDD against a Vdsat of 0.153 V, 1.51 uS a unit (0.03 at mid
   swing); the NMOS driver at 0.181 V reads 8.0 uS (2.2 at mid swing). With the divider's
   fixed 2 uS a side, stage 2's single-ended gain falls from 79 to 24..29 on the high side
   and 35..42 on the low one. At 105 C, 0.18 V from a rail is 5.5 U_T: every nfet_01v8
   driver characterised alone at 21.6 uA (w=64 l=1 to w=256 l=2) reads gds/I_D 0.27 to
   0.32 /V there against 0.10 /V at mid swing, whatever its current. Three attempts, each
   recorded in docs/attempts/ (the row's out_of_reach):
   - 1, stage 2's PMOS sources at a lower density (32 units at a quarter, gates on a
     local diode PS): -0.122 % in signoff, gain_level at ss_cold 0.099 %, pm_cm at
     ss_cold_lowrc 35.8 deg (before note 94); the 4x gate area on PGA/PGB weakens the
     chopper-edge push. Variants -0.106 to -0.128 %.
   - 2, longer drivers (w=128 l=2, w=256 l=4, possible once note 94 had raised pm_cm):
     -0.189 / -0.308 %, worse: G1 falls 30 / 39 mV, so the loads lose what the driver
     gains, and the driver's gate divides the kick that the coupler hands to PG.
   - 3, more first-stage gain (the CMFB loads and the VCMFB diode at w=3 l=12 or w=2 l=8),
     alone and with attempt 1's sources: -0.122 % alone; -0.0913 % with both (stage 1 at
     mid swing 172 against 143, aol_ff_lowvdd 81.87 dB), at the price of pm_cm 45.19 deg
     at ss_cold_lowrc code 63 (`loop --corner ss_cold_lowrc --samples 0` on that tree):
     the locked CM margin would stand on 0.19 deg and the samples below it. Not taken.
   What limits it: the NMOS end of stage 2 at 0.18 V and 105 C with the divider's fixed
   2 uS, and the common-mode margin that every way of buying gain back spends (gate area
   on G1 through the coupler, or on the VCMFB line). Still to try: a VCMFB line with less
   gate area for the same load gds (a CMFB load cascoded from its own line, if G1's 0.2 V
   above the loads' Vdsat allows it); the low-density sources with their gate area kept
   off G1 (a separate, smaller coupler onto fewer units); a class-AB stage 2 whose driver
   is not at the rail. Until then the row stands in signoff/pending with its figure.
98. **Start-up on mismatch samples read 150 us: the MID window caught the phase-change
   dips.** The start-up's own row on samples (startup_budget_mismatch, five samples at
   ss_cold and ss_cold_lowrc, 1 us ramp; `signoff sim signoff/anicor.toml startup --corner
   ss_cold,ss_cold_lowrc -j 3`, build/su_mm) read 13.2 to 14.0 us on four samples and
   150.05 us on sample 3 at both corners (the locked startup row, on the nominal die only,
   allows 100 us). A copy of that deck saving more nodes (/tmp/su3, not kept): the bias
   reached its 2 % at 12.3 us and MID sat at 0.808 V (VCM 0.810 V) from ~10 us on, but
   dipped to 13.4 mV below VCM for ~1 us at each chopper phase change (51, 101, 151 us;
   2.8 % of the points after 20 us outside 10 mV): the die's offset times the gain sits on
   the core outputs (OP - ON 0.246 V there), and each swap kicks MID, as the latch bench
   found for recovery on samples (its mismatch row's 50 mV window). So the circuit starts;
   the 10 mV window read the last dip before the run's end. Fix, in the bench: `startup`
   takes a `window` parameter (10 mV by default, the locked row's target) and the mismatch
   row sets 50 mV, still far inside the failures it looks for (an output at a rail puts MID
   ~0.8 V off). Result (build/su_mm2): 8.07 to 13.25 us on the ten samples. Found on the
   way: the nominal ss_cold figure moved from 13.94 to 13.35 us with the bench's added
   window source alone (bias 13.25 -> 12.87 us, MID 14.94 -> 14.35 us from the ramp's
   start; same .op to 6 digits): the transient's steps change with the matrix, and the
   bench reads t_us to about its 0.5 us maximum step, as its comment says.

## Common-mode margin over the input common-mode range (issue 21; note 99)

99. **The common-mode loop's margin fell to 26 deg at ss_cold_lowrc with the bridge's common
   mode at VDD/2 + 50 mV, and the loop bench's figure read 8 to 9 deg high.**
   - *The bench.* `loop`'s pm_cm was the sum T_a + T_b of the two common-mode paths' loop
     gains, each taken at its own break with the other held. Both paths leave the outputs
     through the divider, whose taps carry the feedback pair's gates and the
     neutralisation capacitors of note 94 with MID between them, so they share more than
     stage 2, and holding one changes what the other sees: the sum is not the return
     ratio. `benches/loop.sp` now breaks the loop at the core outputs, between
     anicor_amp's outputs and everything they drive (the output chopper, the divider, the
     wire loads), with a common-mode double injection there (a voltage run and a current
     run), so every common-mode path passes the break; the two paths' own figures are
     still printed for diagnosis with diag=1 (pm_cma_deg, tb1re). Note 51 left this double
     injection for being ill-conditioned under mismatch at ff_hot on the first cut's
     circuit; on today's every one of the 30 sample runs below gives a value; a run whose
     return ratio is not positive at 1 Hz or does not cross 0 dB gives none, and its row
     then fails. The bench takes `bcm`, the bridge's common mode against VDD/2 (VCM stays at
     VDD/2). On the circuits of commit 4e1fe20
     (`signoff sim signoff/anicor.toml loop`, build/loop_f0, extracted core): pm_cm 46.96
     deg at ss_cold_lowrc code 63 (the sum had read 55.99), pm_cm_mismatch 45.17 deg at
     least.
   - *The fault.* New own rows: pm_cm_input_cm (every corner, codes 0 and 63, bridge at
     VDD/2 - 50 mV and + 50 mV) and pm_cm_input_cm_mismatch (ten samples at ss_cold_lowrc,
     code 63, + 50 mV). On those circuits they read 26.37 deg (ss_cold_lowrc, + 50 mV, code
     63; 27.46 at code 0) and 18.55 to 31.91 deg on the samples; every other case holds
     (ss_cold at + 50 mV 49.5 deg on the schematic core). Cause, from the operating point
     (schematic core, scratch deck on that run's deck): the CMFB holds MID, and with it
     the feedback pair's gates, at the bridge's common mode, so its common source TB rises
     with it. At ss, 1.62 V, -40 C the room above a 0.86 V common mode is 0.76 V: the pair's
     Vsg takes 0.626 V and the tail keeps 0.136 V of Vsd (0.184 V at VDD/2) against a Vdsat
     of 0.090 V. There the eight tail units of TB read 8.9 uS of output conductance (2.9 uS
     at VDD/2) and 1.7 pF of drain capacitance (0.67 pF). What TB's tail takes is lost from
     D1 + D2, and its conductance, integrated by the Miller capacitors, is a positive path
     that at the crossover (~0.6 MHz) is about as large as the CMFB's (tb1re -1622 at 1 Hz
     against -507 at VDD/2); the neutralisation capacitors of note 94 cancel only a
     capacitance.
   - *Where the room is.* The tail needs ~0.2 V at the top of the range, and the room above
     the common mode is the supply's. Below the pairs, at ff, 1.62 V, 105 C with the bridge
     at VDD/2 - 50 mV, the pairs' sources sit only 0.43 V above G1 (the drivers' Vgs), for
     the pair's and the cascode's Vsd. The pairs' Vsg is the lever between the two (0.61 V at
     ss, -40 C, 0.20 V at ff, 105 C), and a lower Vsg at cold is a lower one at hot too.
     Scratch runs, each a copy of the tree with one change, `signoff sim signoff/anicor.toml
     loop --schematic --at bcm=...` (schematic core; ss_cold_lowrc, bridge at + 50 mV, code
     63; and aol at ff, 1.62 V, 105 C, bridge at VDD/2):
     | change | pm_cm | aol at ff, 1.62 V, 105 C |
     |---|---|---|
     | none | 29.5 deg | 80.9 dB |
     | MID bypass 2 / 3 pF a side (1 pF) | 42.9 / 44.5 | 80.9 |
     | neutralisation 0.46 / 0.59 pF (0.36) | 30.5 / 31.5 | 80.9 |
     | pairs W 480 / 960 um (240), l = 1 | 45.6 / 53.0 | 80.1 / 78.2 |
     | pairs l = 0.8, W 600 | 52.4 | 77.7 |
     | pairs l = 0.7, W 340, cascode gate 60 mV lower | 49.9 | 78.6 |
     | pairs l = 0.5, W 480 | 57.3 | 76.3 at 1.98 V |
     | CMFB loads w=2 l=8 (w=1.5 l=6), for stage-1 gain, with bypass 2 pF and W 360 | 46.7 (54.0 without) | 81.6 |
     | bypass 2 pF, pairs W 360 / 480 | 54.0 / 59.4 | 80.5 / 80.1 |
     | bypass 2 pF, pairs W 480, cascode follower w=25 (100) | 59.6 | 80.6 |
     The short pairs lose Vsg through the LVT device's threshold roll-off, and their output
     conductance at the same Vsd is 1.6 times the l = 1 pair's (13.5 against 8.7 uS a device
     at ff, 1.62 V, 105 C), which stage 1 loses. A wider pair at l = 1 lowers Vsg in weak
     inversion (34 mV at ss, -40 C, 44 mV at ff, 105 C for twice the width) with the same
     output conductance a current. Tails of a higher W/L were looked at on a tail unit alone
     (ss, -40 C, 2 uA): gds / I_D at 0.13 V of Vsd reads 0.67 / V at w=42 l=8, 0.28 at
     w=84 l=4 and 0.23 at w=168 l=4, still above the 0.19 / V of today's tail at VDD/2, and
     the two tails' current ratio spreads more at the same area (40 samples: 0.27 % at w=42
     l=8, 0.36 % at w=84 l=4), which sets the die's gain (note 80): not taken.
   - *The mend* (the structure unchanged):
     - cells/anicor_core.sp: each pair device W 240 -> 480 um (four units of w=120 l=1; the
       core redrawn, layout/anicor_core.py, units of six 20 um fingers, with a well tie
       strip also under each pair row, since a 20 um finger's far end is otherwise more than
       15 um from a tie of its own well, LU.3). The pairs' Vsg falls by 34 mV at ss, -40 C
       (0.592 V at + 50 mV), and the tail keeps 0.170 V there (0.218 V at VDD/2).
     - cells/anicor_amp.sp: the cascode gate's follower w=100 -> 25, so that D1 comes down
       with the pairs' sources (VC 33 mV lower at ss_cold_lowrc, 51 mV at ff_hot): at ff,
       1.62 V, 105 C the pairs keep 0.19 V of Vsd and the cascodes 0.24 V (0.29 V before).
     - cells/gen_divider.py: the MID bypass MIMs 1 -> 1.5 pF a side, and in anicor_amp the
       neutralisation MIMs 0.36 -> 0.43 pF. Extracted core, ss_cold_lowrc, + 50 mV, code 63
       (copies of the tree, one change each): 1.5 pF with 0.36 / 0.43 / 0.49 pF 53.2 / 54.8 /
       56.1 deg, 1.5 pF without neutralisation 41.8 deg (gain margin 8 dB there), 2 pF with
       0.36 pF 57.1 deg, 1 pF with 0.49 pF 45.1 deg; the gain margin at ff_hot, code 0 (the
       loop's -180 deg now falls near 7 MHz, ~600 MHz before) 20.0 dB with 0.43 pF, 19.5
       with 0.49. The bypass loads OP/ON differentially (MID is a virtual ground), and the
       chopped gain at 12 mV in at ff, 1.62 V, 105 C (row gain_level_lowvdd, out of reach,
       note 97) reads -0.149 / -0.156 / -0.163 % with 1 / 1.5 / 2 pF and the 0.43 pF
       neutralisation (`level --corner ff_hot --at vdd=1.62`), -0.143 % before this issue:
       1.5 pF is the trade taken.
     - CI time: a first layout with twelve 10 um fingers a unit made the whole netlist 25 %
       more transistors and a gain run 12 % slower (238 against 213 s at tt, alone on this
       machine); its development `signoff run` took 292 CPU-minutes, with the loop bench's
       four diagnostic AC runs in every run and scratch runs beside it. Those
       diagnostic runs now need diag=1 (`make sweeps` sets it; no row reads them), and six
       20 um fingers a unit keep the pairs at 96 fingers, as before. Fresh-clone CI runs,
       alone on this machine: 181.3 CPU-minutes on the 15 um fingers (commit 2bbac78), 185.9
       on the 20 um ones (79c19eb), and 184.3 on the circuits before this issue (4e1fe20,
       which took 141 on the previous session's machine): this machine is about 30 % slower,
       and the spread between runs (~2 %) is larger than what this issue adds. Over the
       budget's 180 CPU-minutes either way; signoff/pending lists it as ci_time.
   - *Result* (CI, `CI=true bash .ci/run` on a fresh clone of commit 79c19eb, extracted
     core): pm_cm_input_cm 54.84 deg at worst (ss_cold_lowrc, + 50 mV, code 63; 26.37
     before), its ten samples 51.85 to 56.97 deg (18.55 to 31.91); pm_cm 63.95 deg at worst
     (ss_cold_lowrc, code 63; 46.96), pm_cm_mismatch 63.25 deg at least (45.17); pm_diff
     86.5 deg; aol 82.62 dB at ff_hot, aol_ff_lowvdd 80.55 dB (80.80); gain_vs_input_cm
     0.097 % (0.154); pair_offset sigma 1.093 mV (1.442); noise 64.6 nV/rtHz at ss_cold
     (66.8); gain_level 0.082 % at ss_cold (0.071); gain_level_lowvdd 0.156 % (0.143);
     startup 14.5 us at ss_cold (13.4); every other row met as before. Cost: the core
     17089 um2 (14903), 2 x 0.5 pF of MIM more on the divider and 4 x 0.07 pF in anicor_amp,
     no current. Outside CI (`make datasheet-runs` and `make datasheet` on 79c19eb): the
     input impedance halves with the pairs' gate capacitance (43.6 MOhm at tt, 80.6 before),
     the ripple falls with their offset (median 178 mV at tt, 195 before), and the trimmed
     gain's drift to -40 C grows: a tt die trimmed at 27 C reads 0.33 % lower at -40 C
     (0.19 before), the five samples 0.11 to 0.50 % lower (0.15 to 0.32), since the loss e
     grows by 0.33 points from 27 to -40 C at tt where it grew by 0.19 (`signoff sim
     signoff/anicor.toml model --corner tt --at temp=-40,27 --at vdd=1.8`: 4.37 / 4.70 %
     now, 4.58 / 4.77 % on the circuits of 4e1fe20; with the MID bypass at 1 pF 4.36 / 4.70 %, so it is not
     the bypass; whether the wider pairs or the lower cascode gate, not separated). The
     specification states the trimmed gain at 27 C only.
   - *Found on the way, not this issue's:* at ff, 1.62 V, 105 C with the bridge at VDD/2 -
     50 mV the open-loop gain reads 78.69 dB on this circuit and 78.89 dB on that of commit
     5334db3 (extracted core, `loop --corner ff_hot --at vdd=1.62 --at bcm=-0.05`): below the
     specification's 80 dB, at the bottom of the stated input range, where the pairs' Vsd
     falls to 0.15 V. No row runs there; it stands in signoff/pending as aol_input_cm.
