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
| 1 | 0.458 | 0.459 | 0.623 | 0.625 | 0.344 | 0.345 |
| 1.21 | 0.555 | 0.556 | 0.755 | 0.757 | 0.417 | 0.418 |
| 1.47 | 0.672 | 0.674 | 0.915 | 0.918 | 0.505 | 0.506 |
| 1.78 | 0.814 | 0.817 | 1.109 | 1.112 | 0.612 | 0.613 |
| 2.15 | 0.987 | 0.989 | 1.343 | 1.347 | 0.741 | 0.743 |
| 2.61 | 1.196 | 1.199 | 1.627 | 1.632 | 0.898 | 0.900 |
| 3.16 | 1.448 | 1.452 | 1.971 | 1.977 | 1.088 | 1.090 |
| 3.83 | 1.755 | 1.759 | 2.388 | 2.395 | 1.318 | 1.320 |
| 4.64 | 2.126 | 2.131 | 2.894 | 2.902 | 1.597 | 1.600 |
| 5.62 | 2.576 | 2.582 | 3.506 | 3.515 | 1.934 | 1.938 |
| 6.81 | 3.121 | 3.128 | 4.247 | 4.259 | 2.344 | 2.348 |
| 8.25 | 3.781 | 3.790 | 5.146 | 5.160 | 2.839 | 2.845 |
| 10 | 4.580 | 4.592 | 6.234 | 6.251 | 3.440 | 3.447 |
| 12.1 | 5.549 | 5.563 | 7.553 | 7.573 | 4.168 | 4.176 |
| 14.7 | 6.723 | 6.740 | 9.151 | 9.175 | 5.049 | 5.059 |
| 17.8 | 8.145 | 8.166 | 11.086 | 11.116 | 6.117 | 6.129 |
| 21.5 | 9.868 | 9.893 | 13.431 | 13.468 | 7.411 | 7.426 |
| 26.1 | 11.956 | 11.986 | 16.272 | 16.316 | 8.979 | 8.996 |
| 31.6 | 14.484 | 14.521 | 19.713 | 19.767 | 10.878 | 10.899 |
| 38.3 | 17.548 | 17.593 | 23.880 | 23.942 | 13.179 | 13.205 |
| 46.4 | 21.260 | 21.312 | 28.909 | 28.976 | 15.967 | 15.998 |
| 56.2 | 25.748 | 25.807 | 34.918 | 34.984 | 19.344 | 19.381 |
| 68.1 | 31.151 | 31.206 | 41.961 | 42.006 | 23.436 | 23.476 |
| 82.5 | 37.560 | 37.597 | 49.916 | 49.930 | 28.377 | 28.414 |
| 100 | 44.952 | 44.957 | 58.455 | 58.438 | 34.292 | 34.314 |

At 10 kHz, the same runs:

| corner | e model (%) | e transistors (%) | model - transistors (points) | held (V/V) | chopped DC (V/V) | fit f1 (kHz) | fit f2 (MHz) | fit - table, 1 to 100 kHz (points) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.5803 | 4.5356 | +0.0447 | 105.080 | 100.314 | 138.6 | 3.40 | 0.059 |
| ss_cold | 6.2341 | 6.0418 | +0.1923 | 104.913 | 98.574 | 101.8 | 1.88 | 0.068 |
| ff_hot | 3.4399 | 3.3910 | +0.0489 | 104.763 | 101.210 | 184.7 | 3.81 | 0.040 |

The transistors' loss e_tr = 1 - chopped DC / held is known at 10 kHz only: the model bench reads it at the benches' 20 kHz CLK, which the clock generator divides by two. Off 10 kHz the table is the model alone (a gain-bench run at another CLK was not made).

## 2. The production trim on 10,000 modelled dies

anicor.dies: each die's true chopped gain is G(c) = A_g alpha G_div(c) (1 - e(c)); the trim reads it at codes 0 and 63 with a reading error, anicor.trim computes the code, and the die is left with G(code). Its law is not the trim's: the divider has unit mismatch (kit's Pelgrom figures: main unit sigma 0.326 %, trim unit 0.293 %) and the group's gate resistance, the loss comes from the group's two-pole loop with the first pole at f1 G(32)/G_div(c), and each reading is off by a normal error.

Process groups, trimmed at 27 C and 1.8 V, one third of the dies each at random (a choice: ss and ff are corners, so this is pessimistic against a process spread):

| group | run | f1 (kHz) | f2 (MHz) | e two-pole, 10 kHz (%) | e table (%) | e transistors (%) | chopped DC, code 32 (V/V) | Ron/R of the gates (%) |
|---|---|---|---|---|---|---|---|---|
| tt | model_temp/tt_temp_27.0_vdd_1.8 | 138.6 | 3.40 | 4.592 | 4.580 | 4.536 | 100.314 | 0.926 |
| ss | model_groups/ss_cold_temp_27.0_vdd_1.8 | 112.2 | 3.06 | 5.676 | 5.659 | 5.611 | 99.198 | 1.211 |
| ff | model_groups/ff_hot_temp_27.0_vdd_1.8 | 177.4 | 3.75 | 3.588 | 3.580 | 3.541 | 101.344 | 0.781 |

Spread: from the trim bench's mismatch run `signoff sim signoff/anicor.toml trim --corner tt --samples 20 --seed 1` (/tmp/rec/trim20_d1, extracted core; not part of `make records`, its figures are typed into anicor/records.py; `python3 -m anicor.records spread --trim-run FOLDER` reads them again): sigma of a 0.00292, of e32 0.00160 about e32 = 0.04988 (a = 0.9944 to 1.0065 over the 20; with the tails of design notes 80, against a sigma of 0.0119 and a = 0.974 to 1.016 with the earlier 128 um^2 tails, design notes 72). The dies draw their divider units themselves (sigma of G_div(32) 0.100 %, 20,000 dividers), so the rest of the gain scale is alpha ~ N(1, 0.275 %) = sqrt(sigma_a^2 - sigma_div^2); the first pole is scaled by s ~ N(1, 3.22 %) = sigma_e32 / e32. Each reading: N(0, 0.020 %), the trim_dc reading's move with the simulator step (design notes 57). Normal draws, independent; numpy default_rng(1), 10,000 dies.

Trimmed gain error G(code)/100 - 1 (%), and the share within +-0.3 %:

| dies | mean | sigma | min | max | p0.1 | p1 | p5 | p50 | p95 | p99 | p99.9 | within | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| groups only: nominal dies of each group | +0.0217 | 0.0562 | -0.0572 | +0.0726 | -0.0572 | -0.0572 | -0.0572 | +0.0483 | +0.0726 | +0.0726 | +0.0726 | 100.00 % | 0 |
| + divider unit mismatch | +0.0000 | 0.0390 | -0.0790 | +0.0822 | -0.0756 | -0.0695 | -0.0605 | +0.0001 | +0.0609 | +0.0729 | +0.0782 | 100.00 % | 0 |
| + gain scale and first pole spread | +0.0000 | 0.0390 | -0.0819 | +0.0839 | -0.0765 | -0.0696 | -0.0601 | +0.0006 | +0.0608 | +0.0720 | +0.0786 | 100.00 % | 0 |
| + reading error (all, normal draws) | +0.0005 | 0.0415 | -0.1073 | +0.1022 | -0.0951 | -0.0811 | -0.0657 | +0.0010 | +0.0663 | +0.0826 | +0.0965 | 100.00 % | 0 |
| all, the 20 measured dies resampled for alpha and s | -0.0010 | 0.0412 | -0.1052 | +0.1166 | -0.0967 | -0.0823 | -0.0656 | -0.0013 | +0.0649 | +0.0828 | +0.0986 | 100.00 % | 0 |

By group (all of the spread, normal draws):

| group | dies | mean | sigma | min | max | codes | within | refused |
|---|---|---|---|---|---|---|---|---|
| tt | 3329 | +0.0015 | 0.0410 | -0.0970 | +0.1022 | 21..40 | 100.00 % | 0 |
| ss | 3296 | -0.0015 | 0.0385 | -0.1025 | +0.0942 | 29..50 | 100.00 % | 0 |
| ff | 3375 | +0.0015 | 0.0445 | -0.1073 | +0.1017 | 16..30 | 100.00 % | 0 |

Quantisation alone is +-half a step (about +-0.09 %). On transistors, the 20 dies of the mismatch run, each trimmed and read by the gain bench at 100 Hz: mean +0.0243, sigma 0.0409, -0.0258 to +0.0922 % (the rows gain_trimmed and gain_trimmed_mismatch judge five). The true gain here is the chopped DC gain; the gain bench's 100 Hz fit reads 0.005 to 0.056 % above it (record 3, transistor points), which the transistor figures include.

## 3. Gain at code 32 from -40 to 105 C, 1.62 / 1.8 / 1.98 V (tt process)

Model: G = G_held (1 - e); G_held and e from the model bench (model_temp) at -40, 27, 65 and 105 C at each supply, each interpolated between them by the cubic through the four temperatures (Lagrange; nothing extrapolated). Block runs:

| T (C) | VDD (V) | held (V/V) | e model (%) | G model (V/V) | chopped DC, transistors (V/V) | e transistors (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 105.010 | 4.9053 | 99.859 | 99.939 | 4.8286 |
| 27 | 1.62 | 105.025 | 4.6772 | 100.113 | 100.183 | 4.6099 |
| 65 | 1.62 | 104.965 | 4.5522 | 100.187 | 100.255 | 4.4867 |
| 105 | 1.62 | 104.782 | 4.5095 | 100.057 | 100.137 | 4.4330 |
| -40 | 1.8 | 105.102 | 4.7676 | 100.091 | 100.132 | 4.7283 |
| 27 | 1.8 | 105.080 | 4.5803 | 100.267 | 100.314 | 4.5356 |
| 65 | 1.8 | 105.019 | 4.4642 | 100.331 | 100.385 | 4.4130 |
| 105 | 1.8 | 104.845 | 4.4179 | 100.213 | 100.280 | 4.3540 |
| -40 | 1.98 | 105.114 | 4.6713 | 100.204 | 100.250 | 4.6274 |
| 27 | 1.98 | 105.108 | 4.5057 | 100.372 | 100.414 | 4.4659 |
| 65 | 1.98 | 105.048 | 4.3938 | 100.432 | 100.474 | 4.3547 |
| 105 | 1.98 | 104.879 | 4.3435 | 100.324 | 100.380 | 4.2892 |

Model gain (V/V) and its error against 100 V/V (%):

| T (C) | 1.62 V | err (%) | 1.8 V | err (%) | 1.98 V | err (%) |
|---|---|---|---|---|---|---|
| -40 | 99.859 | -0.141 | 100.091 | +0.091 | 100.204 | +0.204 |
| -25 | 99.906 | -0.094 | 100.113 | +0.113 | 100.226 | +0.226 |
| -10 | 99.964 | -0.036 | 100.151 | +0.151 | 100.262 | +0.262 |
| 5 | 100.027 | +0.027 | 100.198 | +0.198 | 100.307 | +0.307 |
| 20 | 100.087 | +0.087 | 100.246 | +0.246 | 100.352 | +0.352 |
| 35 | 100.139 | +0.139 | 100.289 | +0.289 | 100.393 | +0.393 |
| 50 | 100.174 | +0.174 | 100.319 | +0.319 | 100.422 | +0.422 |
| 65 | 100.187 | +0.187 | 100.331 | +0.331 | 100.432 | +0.432 |
| 80 | 100.170 | +0.170 | 100.316 | +0.316 | 100.419 | +0.419 |
| 95 | 100.116 | +0.116 | 100.267 | +0.267 | 100.374 | +0.374 |
| 105 | 100.057 | +0.057 | 100.213 | +0.213 | 100.324 | +0.324 |

Over -40 to 105 C and the three supplies (5 C grid): 99.859 to 100.432 V/V, error -0.141 to +0.432 %.

Transistor points, the gain bench (gain_ends: chopped, 1 mV at 100 Hz, fitted over one signal period) against the model at the same point, and the chopped DC gain of the model bench's trim_dc reading (the DC against 100 Hz difference). The model sits below the bench by its excess loss over the transistors' (model - transistors at 10 kHz, the model row's dev_pts) plus the 100 Hz - DC difference:

| T (C) | VDD (V) | gain bench (V/V) | model (V/V) | model - bench (%) | chopped DC (V/V) | 100 Hz - DC (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 99.964 | 99.859 | -0.105 | 99.939 | +0.024 |
| 105 | 1.62 | 100.193 | 100.057 | -0.136 | 100.137 | +0.056 |
| -40 | 1.8 | 100.193 | 100.091 | -0.102 | 100.132 | +0.060 |
| 105 | 1.8 | 100.307 | 100.213 | -0.094 | 100.280 | +0.027 |
| -40 | 1.98 | 100.305 | 100.204 | -0.101 | 100.250 | +0.055 |
| 105 | 1.98 | 100.420 | 100.324 | -0.096 | 100.380 | +0.039 |

Interpolation check, model runs between the grid's temperatures at 1.8 V (model_checks) against the cubic:

| T (C) | held run (V/V) | held cubic (V/V) | e run (%) | e cubic (%) | G run (V/V) | G cubic (V/V) | cubic - run (%) | chopped DC, transistors (V/V) |
|---|---|---|---|---|---|---|---|---|
| -5 | 105.110 | 105.092 | 4.6950 | 4.6870 | 100.175 | 100.166 | -0.0090 | 100.206 |
| 85 | 104.953 | 104.950 | 4.4286 | 4.4270 | 100.305 | 100.304 | -0.0015 | 100.364 |

## Not run, and open

- The transistors' loss is known at 10 kHz only: the model bench chops at the clock generator's 10 kHz, so record 1 off 10 kHz is the model alone.
- Record 2 is a model of dies, not a transistor yield: three equal process groups (ss and ff are corners, not a distribution), normal and independent draws (the mismatch run's correlation of a and e32 is not carried), sigmas from trim --corner tt --samples 20 --seed 1 (a sigma from 20 samples is known to about +-16 %); the gates' own mismatch and any reading offset (it cancels in the trim's difference of two inputs) are left out; the true gain is the chopped DC gain, not the 100 Hz fit.
- Record 3 is at tt process only; ss and ff across temperature were not run.

