# Review table

The faults found in the plan's design review (one round, three reviewers; titled "Design
review of the plan" in the project's shared documents), and the cases of the second review
of the plan (issue 4), each with the run or test that shows it fixed. The figures in the
first two tables are from the first cut's `signoff run signoff/anicor.toml` on the
schematic (before the review of the first cut); today's figures of the same rows, with the
core extracted, are in the README's results table.

## Plan review

| id | finding | fix in the project | shown by | state |
|---|---|---|---|---|
| R1 | the single-pole closed form was inverted | `anicor.attenuation` computes the coherent harmonic sum; tested against the closed form, the four locked figures and tau -> 0 | rows model_30k..model_100k; `tests/test_attenuation.py` | met |
| R2 | open-loop gain budget unreachable with the divider on stage 2 | LVT pairs with PMOS cascodes on the summed drains, long-L loads; the loop bench prints each stage's gain | row aol at every corner | met at every corner (nominal); see R5 for mismatch |
| R3 | a start-up bench that passes a dead circuit | fixed targets from a forced-on .op (bias resistor voltage within 2 %, MID within 10 mV of VCM), held to 200 us after the ramp, no value otherwise | row startup (ramps of 1 us and 1 ms at every corner); fault no_startup_leg (without the start-up leg, startup gives no value) | met (first cut 40.3 us worst, ss_cold; today 14.50 us at ss_cold after a 1 us ramp, also held to the architecture's 20 us by row startup_budget, CI on 79c19eb; design notes 96) |
| R4 | trim law ignoring that e grows with the gain | chopped law with two die parameters measured at codes 0 and 63, the divider's real R1_eff law with its switch term | row gain_trimmed at 27 C at each corner; `tests/test_trim.py` | see the results table |
| R5 | headroom row blind to partial saturation | locked row judges Aol of each sample at ss_cold, codes 32 and 63 | row headroom | met (83.09 dB worst, ss_cold code 63); the latched samples of the first cut went with the CMFB's integrator (design notes 19, 26, 27) |
| R6 | the CMFB's worst pole at MID | trim at a tap, bypass capacitors OP-MID and ON-MID; the CM loop is broken at the core outputs, where every CM path passes; the MID pole is printed | row pm_cm at codes 0 and 63 | met at every corner (46.2 deg worst, ff_hot code 0) |
| R7 | fit weighting raw points; a magnitude hiding a sign error | trapezoidal projections over exactly 10 ms, signed in-phase gain, quadrature printed | row amplify_tt; `tests/test_gain_fit.py` (uneven grid, inverted sign, factor 2) | met |
| R8 | sign and wrap limits of bench figures | power printed positive; unwrapped phase, DC sign checked, no value without a crossover; CMRR with abs() and a floor at gain x 1e-7 | rows power, pm_diff, pm_cm, cmrr | built |
| R9 | input headroom from a wrong common mode | the ss_cold gm/ID table shows pfet_01v8 cannot serve at all (|Vth| 1.16 V); LVT pairs with W*L for their mismatch coefficient | `make gmid`; row offset samples | built (the review's premise did not hold; see the design notes) |
| R10 | code 32 off centre; e untracked over corners | weak-inversion constant-gm bias; code 32 centred on the held gain of the first cut (105.6 V/V; today 105.10 V/V at tt, `trimstep` in CI on 79c19eb) | row gain_corners; e at each corner in the README | met (within +-3 %) |
| R11 | CI time | dc as one transient a sample; each bench timed | README, bench times | built |
| R12 | noise budget without the load | the noise bench prints the load's share | row noise | met at every corner; the load dominates (50.0 of 57.3 nV/rtHz at tt) |

## Second review of the plan (issue 4)

| case | finding | held for the plan? | what was done | shown by |
|---|---|---|---|---|
| 1 | the core can latch with both outputs at VDD | yes: the first cut's operating point sat at OP = ON = VDD until the CMFB's diodes were made LVT | fixed load 4 uA, CMFB part 12 uA that the CMFB can cut to 3 uA a side; LVT CMFB diodes; 1 pF bypass capacitors OP-MID and ON-MID; the CMFB's slow path an integrator whose authority is half the fast pair's | own rows recover_from_vdd (bench `latch`: both outputs started at VDD, every corner) and recover_from_vdd_mismatch (20 samples at ss_cold; it failed on an earlier CMFB whose slow path had the fast pair's authority) |
| 2 | residual offset follows the CLK duty | yes (the plan passed CLK's duty to the phases) | CLK is 20 kHz and the clock generator divides it by two on one edge, so each phase lasts one CLK period | own row offset_clk_duty30 (five samples, 30 % duty) |
| 3 | the trim law assumed R1_eff linear in code | yes (the tapped trim's step falls from 0.21 to 0.10 %) | `anicor.trim` uses R1_eff = (1 - k) R1 + (k R1 \|\| RLSB/c) with the switch resistance in RLSB; the trim measures at codes 0 and 63 | `tests/test_trim.py`; row gain_trimmed |

## Review of the first cut (issue 6)

The review of the first cut (titled "Review of the first cut" in the project's shared
documents, C1 to C5): each finding with the change and the row or run that shows it. The
rows' figures are in the README's results table, from `signoff run signoff/anicor.toml`
of this revision, with the core extracted.

| id | finding | what was done | shown by |
|---|---|---|---|
| C1 | the chopper clock stalls: the divide-by-two toggled or not with the simulator's step, and the production trim stopped on 4 of 18 mismatch dies | the divider's latches keep their state as charge on a 0.2 pF MIM each, restored by a slow keeper, so no ngspice time step at a CLK edge can flip a held latch; three arrangements of regenerating latches (full-strength clocked-inverter feedback), which the review suggested, had their held state flipped inside one time step and missed toggles at tt and on most samples (design notes 40 to 47); the request for regenerating storage is therefore not met, for the reason given there. `dc` keeps a 0.2 us step for its residual offset's accuracy; the other benches' steps say why they are what they are | own rows clk_no_missed_toggle (2 us step) and clk_no_missed_toggle_fine (20 ns), every corner; clk_no_missed_toggle_mismatch (20 samples, tt); clk_gap (>= 10 ns); gain_trimmed_mismatch (the production trim on five samples at tt); at the crossings and at a 30 % CLK duty in docs/sweeps.md |
| C2 | the held gain follows the bridge's common mode (-1.42 % at +50 mV, ss_cold) | the CMFB holds MID at the input common mode sensed on INP/INN, so both pairs sit at one common mode (design notes 50); the cascode gate follows VCM (note 52) | own row gain_vs_input_cm (bench `cmgain`, +-50 mV, every corner, <= 0.2 %) |
| C3 | the trimmed gain moves with the supply (-0.41 % at 1.62 V for a die trimmed at 1.8 V) | the bias cell's beta-multiplier devices at l=4, so the unit current moves less with the supply (design notes 54) | own rows gain_trimmed_supply_1v62 and _1v98 (bench `trim_supply`, tt) |
| C4 | common-mode stability unshown under mismatch | the `loop` bench breaks the CM loop where it is single-ended (the VCMFB line and the feedback pair's gates, design notes 51); smaller CMFB load gates for margin (note 53) | own row pm_cm_mismatch (10 samples, ff_hot, >= 45 deg); row pm_cm |
| C5 | open-loop gain 77.6 dB at ff, 1.62 V, 105 C | cascodes w=320 l=2 with their gate from a VCM follower, stage-2 drivers W/L 32, since W/L 64 (design notes 52, 59) | own row aol_ff_lowvdd (ff_hot at 1.62 V, >= 80 dB); every loop row run again |

Found in this round and closed: after a +0.1 V step of the bridge's common mode at ss_cold
some mismatch samples latched with the feedback pair cut off (design notes 55, closed by
the CMFB's larger slow-path cut of note 56); the production trim missed on one tt sample
after that change, a DC reading's simulator step on a die with 3.6 mV of offset (note 57);
the trim-step bench found a second DC solution of the bias at ff, 1.62 V, -40 C (note 58,
the start-up's pull-down always on); the held gain moved 0.21 % with the bridge 50 mV low
at ff, 1.62 V, 105 C (note 59, stage-2 drivers at W/L 64). Beyond the input common-mode
range that the datasheet states (+-50 mV), at +0.1 V and ss, 1.62 V, -40 C with low
passives the common-mode loop does not hold (docs/sweeps.md).
## The model's records, its circuit fault and the datasheet (issue 7)

| item | what was done | shown by |
|---|---|---|
| the model at every corner | the `model` bench runs at tt, ss_cold and ff_hot; the locked model_match stays at tt, the own row model_match_corners holds ss_cold and ff_hot within 1.5 points | rows model_match, model_match_corners (CI) |
| the model's long records | `make records` (anicor.records, anicor.twopole, anicor.dies): the loss against the chopping frequency at each corner, the production trim on 10,000 modelled dies, the gain over -40 to 105 C at three supplies with transistor points at the ends | docs/records.md, with each figure's run; `tests/test_records.py` (known answers, a factor of 2, a swapped sign, missing and garbled inputs) |
| the circuit fault that moves a figure of the model | `miller_cap_doubled`: both Miller capacitors drawn at twice their area (tests/faults/miller_cap_doubled.patch), which halves the closed-loop bandwidth and takes the model's loss e at 10 kHz from 4.62 to 9.14 % at tt (`signoff sim signoff/anicor.toml model --corner tt` on the patched copy) | own row attenuation_trim_range (e within 2 to 7 %, the range the trim can absorb) fails with it; the `faults` check of `signoff run signoff/anicor.toml` (CI on 4b6ea35: 2 of 2 faults caught) |
| the datasheet | docs/datasheet.md: pins, operating conditions, electrical characteristics with each figure's run and level, the figures the specification does not bound, the production trim, typical curves and the drawn core | `make datasheet` (plots from build/datasheet and build/records), `make datasheet-runs` (sweeps/datasheet.toml) |

Datasheet figures and their runs: electrical characteristics from the CI run on 4b6ea35
and `make records`; supply rejection (`psrr`), input impedance (`zin`), output ripple
(`ripple`), settling (`settle`) and swing (`swing`) from `make datasheet-runs` on 87d3204;
the curves from `make datasheet` on 87d3204 (gain against code, loss against chopping
frequency, noise density, waveform and start-up) and the drawn core from `make plot`.
Found while building them: the chopped gain rose up to 0.58 % at large outputs (design
notes 77, closed by note 84 under D3 below) and 0.81 % of modelled dies lay beyond the
trim's range (design notes 72, closed by note 80 under D1 below).

## Review of the built specification (issue 11)

The review of the built specification (titled "Review of the built specification" in the
project's shared documents), D1 to D5: each finding with the change and the row or run
that shows it. Row figures are from the CI run named in the README's results table (core
extracted); the figures in the "what was done" column are from the development runs named
in the design notes.

| id | finding | what was done | shown by |
|---|---|---|---|
| D1 | the two tails' current ratio sets the gain: held-gain sigma 0.98 % at tt, 1.24 % at ss_cold over 20 samples; two ss_cold samples at -3.71 and -3.85 % with code 32 held; the cause of design notes 72 | each tail 8 units of pfet_01v8 w=42 l=8 (2688 um^2, 21x the former 128 um^2) at about the same W/L, redrawn in eight common-centroid rows with dummies (DRC, LVS, extraction, picture again); the tails' ratio sigma ~0.24 / 0.28 % at tt / ss_cold, Vsd at ss_cold unchanged at 0.19 V (design notes 80, 81) | own rows gain_scale_sigma (bench `cmgain` with cases = 1, sigma/mean of the held gain over 20 samples at tt and ss_cold, <= 0.004): 0.00215 / 0.00277, and gain_corners_mismatch (bench `chopdc`, the chopped gain at code 32 from DC readings, 5 samples at ss_cold and ff_hot, +-3 %): -2.08 to +1.34 %; gain_vs_input_cm 0.085 %, aol_ff_lowvdd 80.80 dB and pair_offset 1.511 mV stay met (CI on 59bcfba); `make records` on e61f27a (docs/records.md, record 2): none of 10,000 modelled dies beyond the trim's range (81 before), all within -0.110 to +0.110 % |
| D3 | the chopped gain rises with the level (+0.58 % at 1.3 to 1.45 V of output, ss_cold), gone with 0.1 pF on OUTP/OUTN | cause: at each phase change the output chopper puts the charged 5 pF loads on the core outputs; through Cc the side pulled down kicks its stage-2 driver off, and its class-A 16 uA source alone pulls the output back, which at large levels shortens the transient's loss (design notes 84). Fix: stage 2 push-pull at the chopper edges, each source's gates coupled to its driver's gate by a 2 pF MIM and held at IBP for DC by a MOS resistor (cells/anicor_amp.sp; no current, the core untouched). What remains at ss_cold (-0.074 % at 12 mV) is there with 0.1 pF too (note 85) | own row gain_level (bench `level`, every corner, <= 0.1 %): 0.029 / 0.079 / 0.046 % at tt / ss_cold / ff_hot in CI on 59bcfba (0.026 / 0.074 / 0.052 % in the development runs of design notes 84), against 0.526 / 0.545 / 0.423 % before; `swing` (sweeps/datasheet.toml) cgain_peak_pct -0.011 % at tt (+0.566 before); tests/test_level.py for the bench's measurement |
| D4 | the clock's edge and skew budgets are unmeasured | the `clkgen` bench's edge run (its own 2 ms transient at reltol 1e-4, since the counting runs' steps do not resolve 0.1 to 0.2 ns edges, design notes 82, 83) prints the slowest 10-90 % edge of PH1, PH1B, PH2, PH2B and the largest PH-to-PHB skew over all 39 phase changes; no cell changed | own rows clk_edge (< 5 ns) and clk_skew (< 1 ns) at every corner: 0.194 and 0.090 ns worst (ss_cold); clk_skew_mismatch and clk_gap_mismatch on 5 samples at tt: 0.063 ns, 18.96 ns (CI on 59bcfba) |
| D5 | a trimmed die's drift with temperature is unmeasured on mismatch dies | `anicor.trim_bench --read-temp=-40,105` reads the die trimmed at 27 C and 1.8 V again with the gain bench at -40 and 105 C (the same die: a later `.temp` line; tests in tests/test_bench.py) | datasheet rows "gain error, trimmed at 27 C and 1.8 V, read at -40 C" and "same, read at 105 C" (bench `trim_temp` of sweeps/datasheet.toml on 7bae9af: five tt samples and the three corners' nominal dies): -0.364 to -0.076 % at -40 C, -0.239 to +0.183 % at 105 C; against its own 27 C reading a tt die reads 0.15 to 0.32 % lower at -40 C |
| D2 | the output carries the core's offset times 100 as a 10 kHz square wave | not in this issue: the ripple-reduction loop is the next later mode (its own issue) | - |

Open after this round (signoff/pending, keys without a colon): on large-offset ss_cold
dies the chopped gain at 12 mV in falls by up to 0.75 % (five samples, design notes 92),
since the die's offset times the gain takes the core outputs past compression; its row
comes with the ripple-reduction loop (D2), which removes that offset. The larger tails of
D1 cost common-mode margin at the crossing ss, 1.62 V, -40 C with low R and C: 39.4 deg,
48.2 before (design notes 93; the locked corners read 50.7 deg at worst), closed in issue 16
by the neutralisation of design notes 94 (below).

## Review of gain on every die (issue 16)

The review titled "Review of gain on every die" in the project's shared documents, E1 to
E5: each finding with the change and the row, run or test that shows it. Row figures are
from the CI run named in the README's results table (core extracted, the other blocks as
schematics); the figures in the "what was done" column are from the development runs
named in the design notes.

| id | finding | what was done | shown by |
|---|---|---|---|
| E1 | the common-mode margin falls to 39.4 deg at ss, 1.62 V, -40 C with R and C low | the locked file's fourth corner ss_cold_lowrc copied in unchanged (`signoff lock` passes), so every row without its own corner list runs there. Cause: the feedback pair's common source TB follows the outputs' common mode, and what the tails' gate-drain charge near the triode edge (~0.67 pF at that corner) and the pair's well take is lost from D1 + D2, a positive CM path through both stages (T_b -7 dB at +93 deg against T_a +2.5 dB at -124 deg at the crossover). Fix: four equal 0.36 pF MIMs from FBP and FBN onto D1 and D2 give that current back; the taps' differential signal cancels on each drain node (design notes 94). The tails, their area and D1's spread are unchanged, so the core was not redrawn | locked pm_cm at four corners and both codes: 55.99 deg at worst (ss_cold_lowrc, code 63; the bench then summed the two paths' loop gains, and the return ratio at the core outputs read 46.96 deg on that circuit, issue 21); pm_cm_mismatch on ten samples at ff_hot and at ss_cold_lowrc: 54.95 deg at worst; gain_scale_sigma 0.00229 / 0.00292, gain_vs_input_cm 0.154 % (ss_cold_lowrc), aol_ff_lowvdd 80.80 dB, pair_offset met (CI on ee97b13) |
| E2 | the chopped gain at 12 mV in falls -0.142 % at ff, 1.62 V, 105 C | cause found: stage 2 loses its gain at both ends of a 1.21 V swing on a 1.62 V supply (PMOS sources 0.186 V below VDD against 0.153 V of Vdsat; the NMOS driver at 0.18 V, gds/I_D 0.3 /V at 105 C; the divider's fixed 2 uS), held -0.213 %. Three attempts (lower-density sources, longer drivers, more first-stage gain) missed the row or spent the locked CM margin (best -0.091 % with pm_cm 45.19 deg at ss_cold_lowrc); design notes 97, docs/attempts/ | own row gain_level_lowvdd (level at ff_hot with vdd = 1.62, <= 0.1 %): 0.143 % at ff_hot with 1.62 V, unmet, out of reach after three recorded attempts, in signoff/pending; gain_level at the four corners 0.024 / 0.071 / 0.039 / 0.050 % at tt / ss_cold / ff_hot / ss_cold_lowrc (CI on ee97b13) |
| E3 | stage 2's PG return conducts one way; start-up 38.1 us at ss_cold against the architecture's 20 us | four causes found in the start-up waveforms: the cascode gate VC dragged to VDD through the cascodes' accumulation capacitance, the CMFB integrator starting at its rail, PG's kicked charge returned into IBP through a one-way return, and a bias whose start-up let go early with 45 pF of tail gate on IBP. Fix: a linear 300 k poly return (I-V both ways at ss_cold and ff_hot in design notes 96), a VC pull-down on while both G are low, the integrator's capacitor split between the rails, an IBP pull-down in the bias start-up; the cell's comments state the return's ~0.9 us | own row startup_budget (<= 20 us, both ramps, every corner): 13.35 us at worst (ss_cold, 1 us ramp); startup_budget_mismatch (five samples at ss_cold and five at ss_cold_lowrc, MID within 50 mV, design notes 98): 8.07 to 13.25 us; startup_budget_lowvdd (ff_hot at 1.62 V): 11.94 us; recover_from_vdd 42.05 us, 48.49 us on the 20 ss_cold samples; gain_level as E2's column (CI on ee97b13); fault no_startup_leg now removes both start-up legs and is caught |
| E4 | the level's gain falls on large-offset dies | not in this issue: the ripple-reduction loop (the next later mode) takes the die's offset off the core outputs; its row gain_level_mismatch comes with it | signoff/pending, key gain_level_mismatch |
| E5 | the held-clock benches' phase guard accepts a half-on clock | one guard, benches/phase_guard.inc, read by loop, noise, cmgain, trimstep and the datasheet's swing after each .op: every phase line within 10 % of a rail, exactly one phase on, each PHB its PH's complement; a node it cannot read leaves 0 (design notes 95) | tests/test_phase_guard.py: a half-on clock (0.55 / 0.45 VDD), both phases on, both off and a broken complement are refused; 0.92 / 0.08 VDD pass and 0.88 / 0.12 VDD are refused on either phase at 1.62 and 1.98 V; a missing node reads 0 |

The crossings were run again whole on this issue's circuits, with `level` and `chopdc`
added (docs/sweeps.md), and the datasheet's typical curves redrawn on them.


## Common-mode margin over the input range (issue 21)

| finding | what was done | shown by |
|---|---|---|
| CM margin 26.4 deg at ss_cold_lowrc, bridge at VDD/2 + 50 mV; the bench's path sum read 9 deg high | return ratio at the core outputs; wider pairs, lower cascode gate, 1.5 pF MID bypass (notes 99) | pm_cm_input_cm: 54.84 deg |
