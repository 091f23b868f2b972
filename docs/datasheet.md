# Anicor datasheet

Chopper-stabilised instrumentation amplifier, gain 100 V/V trimmed, SKY130 (`sky130A`,
1.8 V devices): a hard macro for the strain-gauge and thermocouple front end of an
industrial sensing chip, 1.62 to 1.98 V, -40 to 105 C.

How to read the figures. Each figure names the run that made it and the level it comes
from: **extracted** (every block as transistors, the core `anicor_core` simulated from its
drawn and extracted layout, the other blocks as schematics), **schematic** (all blocks as
schematics) or **model** (the attenuation model of `anicor.attenuation`, parameterised from
the held loop's AC response at the corner). Corners are the specification's: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, R and C high), ff_hot (ff, 1.98 V, 105 C, R and C
low) and ss_cold_lowrc (ss, 1.62 V, -40 C, R and C low). "Min / typ / max" is the least,
the tt and the largest figure over those four corners unless a row says otherwise; samples are signoff's fixed mismatch draws (sample N
runs ngspice's mismatch with seed N).

## 1. What it is

A fully differential difference amplifier (DDA): two PMOS input pairs share one load, the
signal pair behind a transmission-gate input chopper, the feedback pair on an R2/R1 divider
(495 k over 5 k) of the core output, so both pairs sit inside the chopped loop and both
their offsets and 1/f noise are moved to the chopping frequency by the output chopper. A
two-stage Miller core, a common-mode loop that holds the core output's common mode at the
input's, a divide-by-two non-overlap clock generator (10 kHz chopping from a 20 kHz CLK),
a 6-bit trim of R1 on static pins, and a constant-gm bias with start-up. The two pairs'
tails are large (2688 um2 each), since the pairs run in weak inversion and the DDA's gain
follows the tails' current ratio; the pairs are wide (W 480 um a device), so that their
Vsg leaves the tails their room at the top of the input common-mode range; stage 2's PMOS
sources are pushed with their drivers at the chopper edges, so that the chopped gain does
not move with the level. Four small capacitors from the feedback taps onto the first
stage's drains neutralise the feedback pair's common-mode path, and 1.5 pF capacitors
from the core outputs bypass the CMFB's sense node, so that the common-mode loop keeps
its margin over the whole input common-mode range at every corner, slow transistors,
cold, low supply and low passives included (section 4); the bias start-up also pulls the
tails' bias line down, so the macro starts within 20 us. The macro has no
logic that synthesises: the divide-by-two, the non-overlap generator and the trim switch
drivers are transistor circuits.

The chopped gain is the held gain less the chopping loss e (about 5 % at 10 kHz, set by
the closed-loop bandwidth); the production trim removes it with two DC readings (section 6).

## 2. Pins

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | bridge inputs; common mode within VDD/2 +- 50 mV (section 5), each leg's source impedance ~1 k (the benches' bridge) |
| OUTP, OUTN | analog out | demodulated differential output, common mode that of INP/INN; load up to 5 pF a side (the next stage's sampling capacitor) |
| VCM | analog in | VDD/2 from the chip's divider (the benches: 20 k / 20 k, 10 k source); biases the first stage's cascode gate only, draws no DC current |
| CLK | digital in | 20 kHz clock (divided by two inside: each chopper phase lasts one CLK period, so the phases' duty does not follow CLK's; run at 50 % and 30 % duty) |
| TRIM0 .. TRIM5 | digital in, static | gain trim code, TRIM5 the most significant bit; 0 / VDD levels |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 3. Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| junction temperature | -40 C | 27 C | 105 C |
| CLK frequency | | 20 kHz | |
| input common mode | VDD/2 - 50 mV | VDD/2 | VDD/2 + 50 mV |
| load per output | | 5 pF | 5 pF |

## 4. Electrical characteristics

Conditions: 1 mV differential at 100 Hz (or DC where said) through the bridge's 1 k legs,
5 pF a side, CLK 20 kHz at 50 % duty, code 32 (the typical code) unless trimmed, VCM =
VDD/2. Runs: **CI** is `CI=true bash .ci/run` on a fresh clone of commit 79c19eb
(`signoff run signoff/anicor.toml`, every row at its corners; figures in its
`build/signoff/anicor/spec/values.csv`); **records** is `make records` on commit 79c19eb
(docs/records.md); **crossings** is `make sweeps` (docs/sweeps.md, which names the commit of
each table); other runs are named in
the row. Min / typ / max over the four corners unless the row says otherwise. Figures that
mismatch samples give (rows with "samples") moved in issue 21 with the dies themselves:
the samples' draws follow the netlist's devices, and the pairs' devices changed there
(design notes 99; not separated by a run).

| parameter | conditions | min | typ | max | unit | run, level |
|---|---|---|---|---|---|---|
| chopped gain, untrimmed | code 32 | 98.80 (ss_cold) | 100.60 | 101.47 (ff_hot; ss_cold_lowrc 101.30) | V/V | CI, extracted |
| gain error, untrimmed | code 32 | -1.20 (ss_cold) | +0.60 | +1.47 (ff_hot) | % | CI, extracted |
| gain error, untrimmed, mismatch | code 32, chopped DC gain, five samples at ss_cold and at ff_hot | -1.96 (ss_cold) | | +1.92 (ff_hot) | % | CI (gain_corners_mismatch), extracted |
| held-gain spread over mismatch (the die's gain scale) | sigma / mean of the held gain, 20 samples, code 32 | | 0.170 (tt) | 0.225 (ss_cold) | % | CI (gain_scale_sigma), extracted |
| gain error, trimmed | production trim at 27 C, each corner's nominal die | -0.059 (ss_cold_lowrc; ss_cold -0.020) | +0.056 | +0.046 (ff_hot) | % | CI (gain_trimmed), extracted |
| gain error, trimmed, mismatch | five mismatch samples, tt, 27 C | -0.037 | | +0.086 | % | CI (gain_trimmed_mismatch), extracted |
| gain error, trimmed at 1.8 V, read at 1.62 / 1.98 V | tt die, 27 C | -0.101 (1.62 V) | | +0.155 (1.98 V) | % | CI (trim_supply), extracted |
| gain error, trimmed at 27 C and 1.8 V, read at -40 C | five tt mismatch samples; the nominal dies of the tt, ss (R, C high) and ff (R, C low) processes | -0.478 (ss nominal) | -0.275 (tt nominal); samples -0.413 to -0.142 | -0.220 (ff nominal) | % | `make datasheet-runs` (bench `trim_temp` of sweeps/datasheet.toml) on commit 79c19eb, extracted |
| same, read at 105 C | as above | -0.204 (ff nominal) | +0.046 (tt nominal); samples -0.174 to +0.174 | +0.194 (ss nominal) | % | as above |
| chopped gain against level | code 32, gain(L) / gain(1 mV) - 1 at L = 12 mV in (1.2 V out); the largest over 3 to 12 mV in brackets | -0.082 (0.082) (ss_cold) | -0.023 (0.023) | +0.034 (0.034) (ff_hot); -0.061 (0.061) at ss_cold_lowrc | % | CI (gain_level), extracted |
| same at ff, 1.62 V, 105 C | as above, ff_hot process and temperature at the low supply | -0.156 (0.156) | | | % | CI (gain_level_lowvdd: unmet, out of reach after three attempts, design notes 97; -0.143 before the MID bypass of design notes 99), extracted |
| gain at code 32 over -40 to 105 C and 1.62 to 1.98 V | tt process | 99.90 | 100.51 (27 C, 1.8 V) | 100.70 | V/V | records (model; the gain bench at the six ends reads 0.09 to 0.15 % higher) |
| trim step between adjacent codes | held gain, every code | 0.096 | | 0.209 | % | CI (trim_step, trim_monotonic), extracted |
| trim range | held gain, codes 0 to 63, tt | 99.55 (code 0) | 105.10 (code 32) | 108.93 (code 63) | V/V | CI (trimstep at tt, its g_code figures), extracted |
| chopped residual offset, input-referred | 20 mismatch samples, tt, untrimmed | -0.75 | | +0.82 | uV | CI (offset), extracted |
| same, CLK at 30 % duty | five samples, tt | +0.11 | | +0.53 | uV | CI (offset_clk_duty30), extracted |
| DC CMRR | +0.1 V step of the bridge's common mode, 20 samples, tt | 100.6 | | | dB | CI (cmrr), extracted |
| held-gain change with the input common mode | bridge CM at VDD/2 +- 50 mV | | 0.005 (tt) | 0.097 (ss_cold_lowrc; ss_cold 0.063) | % | CI (gain_vs_input_cm), extracted |
| input-referred noise density at 10 kHz | held .noise estimate (section 7) | 53.8 (ff_hot) | 58.6 | 64.6 (ss_cold) | nV/rtHz | CI (noise), extracted |
| open-loop DC gain | held | 82.6 (ff_hot) | 87.1 | 87.5 (ss_cold_lowrc) | dB | CI (aol), extracted |
| open-loop DC gain at ff, 1.62 V, 105 C | held, bridge at VDD/2; at VDD/2 - 50 mV it reads 78.7 (below the specification's 80 dB; open, aol_input_cm, design notes 99) | 80.5 | | | dB | CI (aol_ff_lowvdd), extracted; the - 50 mV figure from `signoff sim signoff/anicor.toml loop --corner ff_hot --at vdd=1.62 --at bcm=-0.05` on commit 79c19eb |
| differential phase margin | codes 0 and 63 | 86.5 | | | deg | CI (pm_diff), extracted |
| common-mode phase margin (the return ratio at the core outputs) | codes 0 and 63, bridge at VDD/2 (ten samples at ff_hot and ten at ss_cold_lowrc) and at VDD/2 +- 50 mV (ten samples at ss_cold_lowrc, + 50 mV, code 63) | 63.95 (ss_cold_lowrc, code 63); samples 63.25; at + 50 mV 54.84 (ss_cold_lowrc, code 63), samples 51.85 | 74.4 (tt, code 0) | | deg | CI (pm_cm, pm_cm_mismatch, pm_cm_input_cm, pm_cm_input_cm_mismatch), extracted |
| chopping loss e at 10 kHz | code 32 | 3.22 (ff_hot) | 4.37 | 6.12 (ss_cold); ss_cold_lowrc 3.65 | % | CI (attenuation_trim_range), model |
| same, transistors | 1 - chopped / held gain, DC readings | 3.19 (ff_hot) | 4.32 | 5.89 (ss_cold); ss_cold_lowrc 3.48 | % | CI (the model bench's e_tr_pct), extracted |
| closed-loop first pole (two-pole fit of the held loop) | code 32 | 103.7 (ss_cold) | 145.4 | 197.1 (ff_hot) | kHz | records, model fit to the extracted core's AC response |
| supply current | | 66.0 (ss_cold) | 90.2 | 124.4 (ff_hot) | uA | `signoff sim signoff/anicor.toml power --corner tt,ss_cold,ff_hot` on commit 79c19eb, extracted |
| power | 1.8 V, 27 C | | 162.3 | | uW | CI (power), extracted |
| power at the crossings | 1.62 to 1.98 V, -40 to 105 C | 139.9 (ff, 1.62 V, -40 C) | | 187.9 (ss, 1.98 V, 105 C) | uW | crossings (`make sweeps` on commit 79c19eb, docs/sweeps.md), extracted |
| start-up | supply ramp of 1 us (from a 1 ms ramp: settled by the ramp's end), to bias and output CM settled | 7.4 (ff_hot) | 8.1 | 14.5 (ss_cold; ss_cold_lowrc 11.9); five samples at each of ss_cold and ss_cold_lowrc 8.0 to 12.9 (MID within 50 mV); 11.8 at ff_hot with 1.62 V | us | CI (startup, startup_budget, startup_budget_mismatch, startup_budget_lowvdd), extracted |
| recovery from both core outputs at VDD | nominal; 20 samples at ss_cold up to 50.0 | 18.4 (ff_hot) | 27.1 | 43.1 (ss_cold; ss_cold_lowrc 29.6) | us | CI (recover_from_vdd, _mismatch), extracted |
| chopper clock non-overlap gap | smallest, both phases below VDD/2, over 39 phase changes; five samples at tt 18.96 to 19.38 | 15.31 (ff_hot) | 19.32 | 27.35 (ss_cold) | ns | CI (clk_gap, clk_gap_mismatch), edge run, schematic clock generator |
| chopper clock edges | 10-90 %, slowest of PH1, PH1B, PH2, PH2B over 39 phase changes; the core's gates and 40 fF of routing a line | 0.140 (ff_hot) | 0.148 | 0.194 (ss_cold) | ns | CI (clk_edge), schematic clock generator |
| chopper clock skew, each phase against its complement | largest \|t(PH) - t(PHB)\| at VDD/2 over 39 phase changes; five samples at tt 0.056 to 0.063 | 0.045 (ff_hot) | 0.057 | 0.090 (ss_cold) | ns | CI (clk_skew, clk_skew_mismatch), schematic clock generator |
| output common mode against the input's | MID - input CM (OUTP/OUTN's common mode is MID's) | -2.91 (ff_hot) | -2.25 | -1.98 (ss_cold) | mV | CI (loop, cm_err_mv), extracted |

## 5. Figures the specification does not bound

Measured for the chip's integrator by the benches of `sweeps/datasheet.toml` (`make
datasheet-runs`, outside CI; each run's folder is `build/datasheet/BENCH` or
`build/datasheet/BENCH_CORNER`), on mismatch samples where a symmetric nominal die would
hide the figure, extracted core; a column a corner. The runs: the whole of `make
datasheet-runs` on commit 79c19eb (the circuits of issue 21, design notes 99), run beside
`make sweeps` and `make datasheet`.

| parameter | conditions | ss_cold | tt | ff_hot | unit | bench |
|---|---|---|---|---|---|---|
| supply rejection, chopped, at DC | VDD and the bench's VB +-50 mV, change of the chopped output mean / gain; 10 samples, least value | 110.4 (median 116.3) | 130.5 (median 137.4) | >= 140 on all 10 samples (the bench's floor) | dB | psrr |
| supply rejection, DC to 10 kHz | held clock .ac estimate (choppers in one phase), least value over 1 Hz to 10 kHz; 10 samples, least value | 70.5 (median 81.3) | 80.9 (median 89.7) | 77.2 (median 85.7) | dB | psrr |
| differential input impedance | DC +-1 mV, chopping; mean input current | 46.3 | 43.6 | 39.9 | MOhm | zin |
| common-mode input current | chopping, mean | 34.0 | 38.0 | 89.8 | pA | zin |
| output ripple at 10 kHz (offset times gain), peak to peak | zero input, 20 samples: median / largest | 176 / 511 | 178 / 475 | 167 / 443 | mV | ripple |
| settling to 0.1 % after a 0 to 1 mV step | mean over a sliding chopper period (the window itself takes ~100 us of it) | 105 | 103 | 102 | us | settle |
| differential output swing at 1 % compression, held clock | nominal die | 1.546 | 1.701 | 1.790 | V | swing |
| same, chopped | nominal die | 1.440 | 1.618 | 1.737 | V | swing |
| same at 1.62 V, held / chopped | nominal die | (1.62 V is ss_cold's) | 1.514 / 1.437 | 1.404 / 1.363 | V | swing |

Notes to the table.

- The input chopper presents a switched capacitance: each half period it swaps the pair's
  gate capacitance between INP and INN, so the differential input behaves as ~1 / (2
  f_chop C). The pairs of issue 21 are twice as wide as before, and the input impedance
  halved with them (80.6 MOhm at tt on commit 7bae9af, 43.6 MOhm now: ~1.15 pF a side,
  wiring included; design notes of the datasheet benches, 75 to 77, and note 99).
- The output ripple is the core's own offset times the held gain, chopped to 10 kHz: the
  next stage must filter or sample it synchronously. Its size follows the pairs' offset
  (sigma 1.093 mV on the extracted core, row pair_offset, CI on commit 79c19eb), not the
  residual offset, which stays below 2 uV.
- Gain against level: the chopped gain stays within 0.1 % of its 1 mV value up to 1.2 V
  of differential output at every corner (row gain_level, section 4), so the trimmed
  +-0.3 % holds over that range, except at ff, 105 C with a 1.62 V supply, where it falls
  0.156 % at 12 mV in (1.21 V out; 0.017 % at 9 mV; CI on commit 79c19eb): there stage 2
  loses its gain at both ends of the swing (design notes 97; row gain_level_lowvdd, open),
  and the 1.5 pF MID bypass of design notes 99 loads the core outputs (0.143 % before it). Up to the held 1 % compression input it moves by at most
  +0.027 % (ff_hot; -0.013 % at tt, -0.032 % at ss_cold; `swing`, cgain_peak_pct, the
  run named above). It rose by up to +0.58 % before stage 2 was made push-pull at the
  chopper edges (design notes 77, 84); the chopped 1 % compression point now reads 1.440
  to 1.737 V, below the held one, where the rise used to hide part of the fall. On
  mismatch dies with a few mV of offset at ss_cold the gain at 12 mV in falls by up to
  0.75 % (five samples on commit c0c8219, before issue 21: -0.07 to -0.75 %; at 9 mV within
  0.03 %): the die's offset times
  the gain sits on the core outputs as the 10 kHz ripple above and takes them past
  compression in one phase (design notes 92, open until the ripple-reduction loop).
- Input common-mode range: VDD/2 +- 50 mV. Over it the held gain moves by at most 0.097 %
  at the locked corners (CI, gain_vs_input_cm) and 0.175 % at the crossings (ff, 1.62 V,
  105 C at - 50 mV; docs/sweeps.md, `make sweeps` on commit 79c19eb), and the common-mode
  loop keeps 54.8 deg at the locked corners (CI, pm_cm_input_cm; 51.9 deg on ten samples at
  ss_cold_lowrc, + 50 mV) and at the crossings (docs/sweeps.md). At ff, 1.62 V, 105 C with
  the bridge at VDD/2 - 50 mV the open-loop gain falls to 78.7 dB (R and C low; 79.4 dB
  with them typical), below the specification's 80 dB (open; design notes 99). At VDD/2 +
  0.1 V, beyond the range, the common-mode loop holds at the crossings (`dc` CMRR for a
  +0.1 V step 95.5 dB at worst, ss, 1.62 V, -40 C with low passives).
- The production trim on modelled dies: all of 10,000 modelled dies land within +-0.3 %
  (-0.110 to +0.114 %; docs/records.md, record 2, `make records` on commit 79c19eb, with
  ss and ff as a third of the dies each), none beyond the trim's range. With the earlier
  128 um2 tails 81 dies were (design notes 72, closed by note 80).

## 6. Trimming in production

The gain is trimmed once, at 27 C and the supply of the test (1.8 V), by two DC readings
at each of two codes; `anicor.trim` computes the code (`python3 -m anicor.trim --readings
FILE`, FILE a text or JSON list of `code v1 y1 v2 y2`).

1. Set TRIM to code 0. Apply a differential DC input v1 = +1 mV (bridge or test source of
   ~1 k a leg), let the output settle for 0.2 ms (two chopper periods plus the start of the
   reading), and read y1 = OUTP - OUTN as its mean over a whole number of chopper periods
   (four, 0.4 ms). Apply v2 = -1 mV and read y2 the same way.
2. Repeat at code 63.
3. The chopped gain at each code is (y1 - y2) / (v1 - v2); the input offset cancels. The
   trim's law is G_ch(c) = a G_dc(c) (1 - e32 G_dc(c) / G_dc(32)), where G_dc(c) is the
   divider's held gain at code c (1 + R2 / R1_eff(c), R1_eff(c) = (1 - K) R1 + (K R1 ||
   RLSB / c)) and a, e32 are the die's gain scale and chopping loss; the two readings give
   a and e32, and the code is the one whose G_ch is nearest 100 V/V.
4. Write the code to the chip's trim register (TRIM0 .. TRIM5, static).

The readings must be means over whole chopper periods: the core's offset times the gain
sits at the output as a 10 kHz square wave (section 5), and a part period would leave up
to its amplitude in the mean. `anicor.trim` refuses a missing or garbled reading, equal
inputs, two readings at one code, a solution with e32 outside 0 to 0.5 or a <= 0, and a
target outside the trim's range.

Over temperature the trimmed gain drifts (section 4, rows read at -40 and 105 C; bench
`trim_temp`): against its own reading at 27 C a tt die reads 0.33 % lower at -40 C and
0.01 % lower at 105 C on the nominal die, 0.11 to 0.50 % lower at -40 C and 0.14 % lower
to 0.09 % higher at 105 C on the five samples. The common part is the chopping loss e,
which grows at cold (record 3 of docs/records.md): from 27 to -40 C it grows by 0.33
points at tt with the circuits of issue 21 and grew by 0.19 before them; the 1.5 pF MID
bypass makes no difference to it, so it comes with the wider pairs or the lower cascode
gate (`signoff sim signoff/anicor.toml model --corner tt --at temp=-40,27` on copies of
the tree, design notes 99; cause not separated further). The spread between the samples is what the tails'
mismatch leaves (design notes 80). The specification states the trimmed gain at 27 C only.

## 7. Typical curves

Drawn by `make datasheet` (`docs/plots/datasheet_plots.py`) from the outputs of the runs it
makes under `build/datasheet/` and of `make records`; each plot says its conditions. The
four plots below are from `make datasheet` on commit 79c19eb, the circuits of issue 21
(design notes 99).

![Chopped gain against trim code](plots/gain_vs_code.png)

Chopped gain against the TRIM code at tt, 27 C: the `gain` bench at every fourth code
(transistors, extracted core; `signoff sim signoff/anicor.toml gain --corner tt --at
code=...`) over the trim's law with a and e32 of the same die from the `trim` bench's two
DC readings at codes 0 and 63, and the code the trim chose.

![Chopping loss against chopping frequency](plots/attenuation.png)

The chopping loss e against the chopping frequency at each corner, code 32: the model
from each corner's held-loop AC response (docs/records.md, record 1), with the
transistors' loss at 10 kHz (1 - chopped / held gain from the `model` bench's DC readings,
extracted core). The benches chop at 10 kHz only; off 10 kHz the curve is the model's.

![Input-referred noise density](plots/noise.png)

Input-referred noise density at each corner: the `.noise` estimate of the amplifier with
the choppers held in one phase (ngspice has no periodic noise analysis). In operation the
chopper moves the signal to 10 kHz, so the density near 10 kHz (dashed line) is the one
the chopped amplifier sees. The held amplifier's 1/f noise (mostly the first-stage loads')
reaches up to ~50 kHz, so 10 kHz still sits on its slope: chopping faster would lower the
density the signal sees, at the cost of more loss e (the previous plot). Extracted core.

![Demodulated output and start-up](plots/waveform.png)

`benches/wave.sp` at tt: the supply ramps in 1 us with 1 mV at 100 Hz on the bridge; left
the power-up (MID, the output common mode, settles to the input's within ~10 us), middle
OUTP - OUTN with its mean over each chopper period, right the chopper spikes: at each phase
change the core output swaps sign with the signal and the output settles again within a
few microseconds, which is the loss e. Extracted core.

## 8. The drawn core

![anicor_core, drawn](anicor_core.png)

`anicor_core` (both choppers, both input pairs and their tails), 54.6 x 312.7 um, 17089
um2 (`signoff run signoff/anicor_core.toml`, CI on commit 79c19eb): DRC clean in Magic's
full rules and the kit's KLayout deck, LVS matched, extracted; the pairs' offset sigma
1.093 mV over 20 samples at tt on the extracted core (row pair_offset, <= 2 mV). The two
tails, eight rows of 21 um fingers at l = 8 um, take two thirds of it (design notes 80);
the pairs are four rows of 20 um fingers, W 480 um a device (design notes 99). The other
blocks are schematics in this release; their area is not drawn.
