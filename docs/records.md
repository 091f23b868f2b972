# Anicor: the attenuation model's long records

Written by `make records` (`python3 -m anicor.records write`) from the runs it makes under `build/records/`; every figure below names the run it comes from. The core is the extracted layout, the other blocks schematics (signoff's default with the GDS built). Model figures come from the model (anicor.attenuation, anicor.twopole, anicor.dies) parameterised by those runs; transistor figures are the runs' own. CSVs for plots: `build/records/`.

Runs:
- model_temp: `signoff sim signoff/anicor.toml model --corner tt --at temp=-40,27,65,105 --at vdd=1.62,1.8,1.98 --out build/records/model_temp`
- model_checks: `signoff sim signoff/anicor.toml model --corner tt --at temp=-5,85 --at vdd=1.8 --out build/records/model_checks`
- model_corners: `signoff sim signoff/anicor.toml model --corner ss_cold,ff_hot --out build/records/model_corners`
- model_groups: `signoff sim signoff/anicor.toml model --corner ss_cold,ff_hot --at temp=27 --at vdd=1.8 --out build/records/model_groups`
- gain_ends: `signoff sim signoff/anicor.toml gain --corner tt --at temp=-40,105 --at vdd=1.62,1.8,1.98 --out build/records/gain_ends`
- ron: `python3 -m anicor.records ron --runs build/records` (benches/ron_tg.sp with each process group's signoff header: models, 27 C, 1.8 V)

## 1. Loss e against the chopping frequency, code 32

e from each locked corner's AC table of the held closed loop (model bench, model_ac.txt; tt: the model_temp run at 27 C and 1.8 V, the tt corner's conditions; ss_cold and ff_hot: model_corners), by the harmonic sum of anicor.attenuation. Beside it, `fit`: the two-pole loop fitted to the same table (anicor.twopole, table up to 100 kHz), which the modelled dies of record 2 use.

| f_chop (kHz) | e tt (%) | fit tt (%) | e ss_cold (%) | fit ss_cold (%) | e ff_hot (%) | fit ff_hot (%) |
|---|---|---|---|---|---|---|
| 1 | 0.437 | 0.438 | 0.612 | 0.614 | 0.322 | 0.323 |
| 1.21 | 0.529 | 0.531 | 0.742 | 0.744 | 0.391 | 0.391 |
| 1.47 | 0.641 | 0.643 | 0.899 | 0.901 | 0.473 | 0.474 |
| 1.78 | 0.777 | 0.779 | 1.089 | 1.092 | 0.573 | 0.574 |
| 2.15 | 0.941 | 0.944 | 1.319 | 1.323 | 0.695 | 0.696 |
| 2.61 | 1.140 | 1.143 | 1.598 | 1.603 | 0.841 | 0.843 |
| 3.16 | 1.381 | 1.385 | 1.936 | 1.942 | 1.019 | 1.022 |
| 3.83 | 1.673 | 1.678 | 2.345 | 2.352 | 1.235 | 1.238 |
| 4.64 | 2.027 | 2.033 | 2.841 | 2.850 | 1.496 | 1.499 |
| 5.62 | 2.456 | 2.463 | 3.442 | 3.453 | 1.813 | 1.817 |
| 6.81 | 2.975 | 2.984 | 4.171 | 4.183 | 2.196 | 2.201 |
| 8.25 | 3.605 | 3.615 | 5.053 | 5.068 | 2.661 | 2.667 |
| 10 | 4.367 | 4.379 | 6.122 | 6.140 | 3.224 | 3.231 |
| 12.1 | 5.291 | 5.306 | 7.416 | 7.439 | 3.906 | 3.914 |
| 14.7 | 6.410 | 6.428 | 8.985 | 9.013 | 4.732 | 4.742 |
| 17.8 | 7.766 | 7.788 | 10.886 | 10.919 | 5.732 | 5.745 |
| 21.5 | 9.408 | 9.435 | 13.189 | 13.229 | 6.945 | 6.960 |
| 26.1 | 11.399 | 11.431 | 15.979 | 16.027 | 8.414 | 8.432 |
| 31.6 | 13.809 | 13.849 | 19.358 | 19.416 | 10.194 | 10.216 |
| 38.3 | 16.731 | 16.778 | 23.451 | 23.519 | 12.350 | 12.377 |
| 46.4 | 20.270 | 20.326 | 28.394 | 28.469 | 14.963 | 14.995 |
| 56.2 | 24.554 | 24.618 | 34.316 | 34.389 | 18.128 | 18.166 |
| 68.1 | 29.724 | 29.786 | 41.282 | 41.333 | 21.964 | 22.007 |
| 82.5 | 35.893 | 35.936 | 49.201 | 49.214 | 26.606 | 26.647 |
| 100 | 43.079 | 43.086 | 57.764 | 57.742 | 32.191 | 32.217 |

At 10 kHz, the same runs:

| corner | e model (%) | e transistors (%) | model - transistors (points) | held (V/V) | chopped DC (V/V) | fit f1 (kHz) | fit f2 (MHz) | fit - table, 1 to 100 kHz (points) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.3669 | 4.3189 | +0.0480 | 105.096 | 100.557 | 145.4 | 3.00 | 0.064 |
| ss_cold | 6.1215 | 5.8852 | +0.2363 | 104.914 | 98.740 | 103.7 | 1.68 | 0.075 |
| ff_hot | 3.2236 | 3.1855 | +0.0381 | 104.803 | 101.465 | 197.1 | 3.38 | 0.042 |

The transistors' loss e_tr = 1 - chopped DC / held is known at 10 kHz only: the model bench reads it at the benches' 20 kHz CLK, which the clock generator divides by two. Off 10 kHz the table is the model alone (a gain-bench run at another CLK was not made).

## 2. The production trim on 10,000 modelled dies

anicor.dies: each die's true chopped gain is G(c) = A_g alpha G_div(c) (1 - e(c)); the trim reads it at codes 0 and 63 with a reading error, anicor.trim computes the code, and the die is left with G(code). Its law is not the trim's: the divider has unit mismatch (kit's Pelgrom figures: main unit sigma 0.326 %, trim unit 0.293 %) and the group's gate resistance, the loss comes from the group's two-pole loop with the first pole at f1 G(32)/G_div(c), and each reading is off by a normal error.

Process groups, trimmed at 27 C and 1.8 V, one third of the dies each at random (a choice: ss and ff are corners, so this is pessimistic against a process spread):

| group | run | f1 (kHz) | f2 (MHz) | e two-pole, 10 kHz (%) | e table (%) | e transistors (%) | chopped DC, code 32 (V/V) | Ron/R of the gates (%) |
|---|---|---|---|---|---|---|---|---|
| tt | model_temp/tt_temp_27.0_vdd_1.8 | 145.4 | 3.00 | 4.379 | 4.367 | 4.319 | 100.557 | 0.926 |
| ss | model_groups/ss_cold_temp_27.0_vdd_1.8 | 117.8 | 2.68 | 5.402 | 5.384 | 5.331 | 99.511 | 1.211 |
| ff | model_groups/ff_hot_temp_27.0_vdd_1.8 | 186.1 | 3.33 | 3.422 | 3.414 | 3.376 | 101.527 | 0.781 |

Spread: from the trim bench's mismatch run `signoff sim signoff/anicor.toml trim --corner tt --samples 20 --seed 1` (/tmp/rec/trim20_d1, extracted core; not part of `make records`, its figures are typed into anicor/records.py; `python3 -m anicor.records spread --trim-run FOLDER` reads them again): sigma of a 0.00292, of e32 0.00160 about e32 = 0.04988 (a = 0.9944 to 1.0065 over the 20; with the tails of design notes 80, against a sigma of 0.0119 and a = 0.974 to 1.016 with the earlier 128 um^2 tails, design notes 72). The dies draw their divider units themselves (sigma of G_div(32) 0.100 %, 20,000 dividers), so the rest of the gain scale is alpha ~ N(1, 0.275 %) = sqrt(sigma_a^2 - sigma_div^2); the first pole is scaled by s ~ N(1, 3.22 %) = sigma_e32 / e32. Each reading: N(0, 0.020 %), the trim_dc reading's move with the simulator step (design notes 57). Normal draws, independent; numpy default_rng(1), 10,000 dies.

Trimmed gain error G(code)/100 - 1 (%), and the share within +-0.3 %:

| dies | mean | sigma | min | max | p0.1 | p1 | p5 | p50 | p95 | p99 | p99.9 | within | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| groups only: nominal dies of each group | -0.0059 | 0.0313 | -0.0498 | +0.0172 | -0.0498 | -0.0498 | -0.0498 | +0.0155 | +0.0172 | +0.0172 | +0.0172 | 100.00 % | 0 |
| + divider unit mismatch | +0.0002 | 0.0404 | -0.0814 | +0.0823 | -0.0766 | -0.0712 | -0.0617 | -0.0000 | +0.0628 | +0.0727 | +0.0789 | 100.00 % | 0 |
| + gain scale and first pole spread | +0.0003 | 0.0398 | -0.0832 | +0.0845 | -0.0781 | -0.0716 | -0.0615 | +0.0005 | +0.0620 | +0.0729 | +0.0791 | 100.00 % | 0 |
| + reading error (all, normal draws) | -0.0001 | 0.0423 | -0.1098 | +0.1140 | -0.0997 | -0.0838 | -0.0674 | +0.0002 | +0.0672 | +0.0847 | +0.1007 | 100.00 % | 0 |
| all, the 20 measured dies resampled for alpha and s | +0.0001 | 0.0423 | -0.1091 | +0.1217 | -0.0987 | -0.0836 | -0.0674 | -0.0005 | +0.0677 | +0.0838 | +0.1024 | 100.00 % | 0 |

By group (all of the spread, normal draws):

| group | dies | mean | sigma | min | max | codes | within | refused |
|---|---|---|---|---|---|---|---|---|
| tt | 3329 | -0.0013 | 0.0420 | -0.1098 | +0.1047 | 19..38 | 100.00 % | 0 |
| ss | 3296 | -0.0016 | 0.0381 | -0.0983 | +0.1012 | 27..47 | 100.00 % | 0 |
| ff | 3375 | +0.0027 | 0.0463 | -0.1069 | +0.1140 | 15..29 | 100.00 % | 0 |

Quantisation alone is +-half a step (about +-0.09 %). On transistors, the 20 dies of the mismatch run, each trimmed and read by the gain bench at 100 Hz: mean +0.0243, sigma 0.0409, -0.0258 to +0.0922 % (the rows gain_trimmed and gain_trimmed_mismatch judge five). The true gain here is the chopped DC gain; the gain bench's 100 Hz fit reads 0.005 to 0.056 % above it (record 3, transistor points), which the transistor figures include.

## 3. Gain at code 32 from -40 to 105 C, 1.62 / 1.8 / 1.98 V (tt process)

Model: G = G_held (1 - e); G_held and e from the model bench (model_temp) at -40, 27, 65 and 105 C at each supply, each interpolated between them by the cubic through the four temperatures (Lagrange; nothing extrapolated). Block runs:

| T (C) | VDD (V) | held (V/V) | e model (%) | G model (V/V) | chopped DC, transistors (V/V) | e transistors (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 104.979 | 4.8384 | 99.900 | 100.029 | 4.7148 |
| 27 | 1.62 | 105.036 | 4.4632 | 100.348 | 100.425 | 4.3899 |
| 65 | 1.62 | 104.975 | 4.3121 | 100.448 | 100.525 | 4.2391 |
| 105 | 1.62 | 104.786 | 4.2543 | 100.328 | 100.412 | 4.1737 |
| -40 | 1.8 | 105.109 | 4.6990 | 100.170 | 100.206 | 4.6652 |
| 27 | 1.8 | 105.096 | 4.3669 | 100.507 | 100.557 | 4.3189 |
| 65 | 1.8 | 105.039 | 4.2258 | 100.600 | 100.654 | 4.1742 |
| 105 | 1.8 | 104.868 | 4.1685 | 100.497 | 100.562 | 4.1061 |
| -40 | 1.98 | 105.119 | 4.6019 | 100.281 | 100.325 | 4.5605 |
| 27 | 1.98 | 105.126 | 4.2938 | 100.612 | 100.651 | 4.2568 |
| 65 | 1.98 | 105.070 | 4.1579 | 100.701 | 100.748 | 4.1139 |
| 105 | 1.98 | 104.907 | 4.0996 | 100.606 | 100.667 | 4.0417 |

Model gain (V/V) and its error against 100 V/V (%):

| T (C) | 1.62 V | err (%) | 1.8 V | err (%) | 1.98 V | err (%) |
|---|---|---|---|---|---|---|
| -40 | 99.900 | -0.100 | 100.170 | +0.170 | 100.281 | +0.281 |
| -25 | 100.014 | +0.014 | 100.245 | +0.245 | 100.357 | +0.357 |
| -10 | 100.124 | +0.124 | 100.324 | +0.324 | 100.436 | +0.436 |
| 5 | 100.225 | +0.225 | 100.404 | +0.404 | 100.513 | +0.513 |
| 20 | 100.313 | +0.313 | 100.476 | +0.476 | 100.583 | +0.583 |
| 35 | 100.383 | +0.383 | 100.537 | +0.537 | 100.641 | +0.641 |
| 50 | 100.429 | +0.429 | 100.580 | +0.580 | 100.682 | +0.682 |
| 65 | 100.448 | +0.448 | 100.600 | +0.600 | 100.701 | +0.701 |
| 80 | 100.435 | +0.435 | 100.591 | +0.591 | 100.693 | +0.693 |
| 95 | 100.385 | +0.385 | 100.548 | +0.548 | 100.653 | +0.653 |
| 105 | 100.328 | +0.328 | 100.497 | +0.497 | 100.606 | +0.606 |

Over -40 to 105 C and the three supplies (5 C grid): 99.900 to 100.702 V/V, error -0.100 to +0.702 %.

Transistor points, the gain bench (gain_ends: chopped, 1 mV at 100 Hz, fitted over one signal period) against the model at the same point, and the chopped DC gain of the model bench's trim_dc reading (the DC against 100 Hz difference). The model sits below the bench by its excess loss over the transistors' (model - transistors at 10 kHz, the model row's dev_pts) plus the 100 Hz - DC difference:

| T (C) | VDD (V) | gain bench (V/V) | model (V/V) | model - bench (%) | chopped DC (V/V) | 100 Hz - DC (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 100.046 | 99.900 | -0.146 | 100.029 | +0.016 |
| 105 | 1.62 | 100.436 | 100.328 | -0.107 | 100.412 | +0.023 |
| -40 | 1.8 | 100.259 | 100.170 | -0.089 | 100.206 | +0.053 |
| 105 | 1.8 | 100.584 | 100.497 | -0.087 | 100.562 | +0.022 |
| -40 | 1.98 | 100.385 | 100.281 | -0.103 | 100.325 | +0.060 |
| 105 | 1.98 | 100.694 | 100.606 | -0.087 | 100.667 | +0.027 |

Interpolation check, model runs between the grid's temperatures at 1.8 V (model_checks) against the cubic:

| T (C) | held run (V/V) | held cubic (V/V) | e run (%) | e cubic (%) | G run (V/V) | G cubic (V/V) | cubic - run (%) | chopped DC, transistors (V/V) |
|---|---|---|---|---|---|---|---|---|
| -5 | 105.125 | 105.104 | 4.5341 | 4.5217 | 100.358 | 100.351 | -0.0073 | 100.393 |
| 85 | 104.974 | 104.971 | 4.1849 | 4.1826 | 100.581 | 100.581 | -0.0001 | 100.644 |

## Not run, and open

- The transistors' loss is known at 10 kHz only: the model bench chops at the clock generator's 10 kHz, so record 1 off 10 kHz is the model alone.
- Record 2 is a model of dies, not a transistor yield: three equal process groups (ss and ff are corners, not a distribution), normal and independent draws (the mismatch run's correlation of a and e32 is not carried), sigmas from trim --corner tt --samples 20 --seed 1 (a sigma from 20 samples is known to about +-16 %); the gates' own mismatch and any reading offset (it cancels in the trim's difference of two inputs) are left out; the true gain is the chopped DC gain, not the 100 Hz fit.
- Record 3 is at tt process only; ss and ff across temperature were not run.

