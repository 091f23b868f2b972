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
| 1 | 0.457 | 0.455 | 0.623 | 0.620 | 0.339 | 0.340 |
| 1.21 | 0.553 | 0.551 | 0.755 | 0.752 | 0.410 | 0.412 |
| 1.47 | 0.670 | 0.668 | 0.915 | 0.911 | 0.497 | 0.500 |
| 1.78 | 0.812 | 0.809 | 1.108 | 1.103 | 0.602 | 0.605 |
| 2.15 | 0.984 | 0.980 | 1.342 | 1.337 | 0.730 | 0.734 |
| 2.61 | 1.192 | 1.187 | 1.626 | 1.620 | 0.884 | 0.889 |
| 3.16 | 1.444 | 1.438 | 1.970 | 1.962 | 1.071 | 1.077 |
| 3.83 | 1.750 | 1.743 | 2.387 | 2.377 | 1.298 | 1.304 |
| 4.64 | 2.120 | 2.111 | 2.892 | 2.880 | 1.573 | 1.580 |
| 5.62 | 2.568 | 2.558 | 3.504 | 3.489 | 1.905 | 1.915 |
| 6.81 | 3.112 | 3.099 | 4.245 | 4.227 | 2.308 | 2.320 |
| 8.25 | 3.770 | 3.755 | 5.143 | 5.122 | 2.797 | 2.810 |
| 10 | 4.567 | 4.549 | 6.231 | 6.205 | 3.388 | 3.405 |
| 12.1 | 5.533 | 5.511 | 7.549 | 7.518 | 4.105 | 4.125 |
| 14.7 | 6.703 | 6.677 | 9.145 | 9.108 | 4.975 | 4.998 |
| 17.8 | 8.120 | 8.089 | 11.079 | 11.034 | 6.029 | 6.055 |
| 21.5 | 9.836 | 9.800 | 13.421 | 13.368 | 7.307 | 7.335 |
| 26.1 | 11.912 | 11.873 | 16.256 | 16.196 | 8.857 | 8.887 |
| 31.6 | 14.425 | 14.384 | 19.684 | 19.621 | 10.736 | 10.767 |
| 38.3 | 17.467 | 17.427 | 23.829 | 23.765 | 13.015 | 13.044 |
| 46.4 | 21.148 | 21.111 | 28.817 | 28.761 | 15.777 | 15.804 |
| 56.2 | 25.592 | 25.563 | 34.760 | 34.721 | 19.122 | 19.146 |
| 68.1 | 30.930 | 30.909 | 41.704 | 41.681 | 23.174 | 23.191 |
| 82.5 | 37.243 | 37.232 | 49.533 | 49.526 | 28.059 | 28.069 |
| 100 | 44.509 | 44.507 | 57.939 | 57.938 | 33.893 | 33.898 |

At 10 kHz, the same runs:

| corner | e model (%) | e transistors (%) | model - transistors (points) | held (V/V) | chopped DC (V/V) | fit f1 (kHz) | fit f2 (MHz) | fit - table, 1 to 100 kHz (points) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.5671 | 4.5190 | +0.0481 | 105.079 | 100.331 | 140.0 | 5.27 | 0.041 |
| ss_cold | 6.2307 | 6.0319 | +0.1988 | 104.908 | 98.580 | 102.6 | 2.38 | 0.063 |
| ff_hot | 3.3882 | 3.3519 | +0.0363 | 104.775 | 101.263 | 187.0 | 4.94 | 0.031 |

The transistors' loss e_tr = 1 - chopped DC / held is known at 10 kHz only: the model bench reads it at the benches' 20 kHz CLK, which the clock generator divides by two. Off 10 kHz the table is the model alone (a gain-bench run at another CLK was not made).

## 2. The production trim on 10,000 modelled dies

anicor.dies: each die's true chopped gain is G(c) = A_g alpha G_div(c) (1 - e(c)); the trim reads it at codes 0 and 63 with a reading error, anicor.trim computes the code, and the die is left with G(code). Its law is not the trim's: the divider has unit mismatch (kit's Pelgrom figures: main unit sigma 0.326 %, trim unit 0.293 %) and the group's gate resistance, the loss comes from the group's two-pole loop with the first pole at f1 G(32)/G_div(c), and each reading is off by a normal error.

Process groups, trimmed at 27 C and 1.8 V, one third of the dies each at random (a choice: ss and ff are corners, so this is pessimistic against a process spread):

| group | run | f1 (kHz) | f2 (MHz) | e two-pole, 10 kHz (%) | e table (%) | e transistors (%) | chopped DC, code 32 (V/V) | Ron/R of the gates (%) |
|---|---|---|---|---|---|---|---|---|
| tt | model_temp/tt_temp_27.0_vdd_1.8 | 140.0 | 5.27 | 4.549 | 4.567 | 4.519 | 100.331 | 0.926 |
| ss | model_groups/ss_cold_temp_27.0_vdd_1.8 | 113.4 | 4.51 | 5.614 | 5.640 | 5.554 | 99.221 | 1.211 |
| ff | model_groups/ff_hot_temp_27.0_vdd_1.8 | 178.9 | 5.96 | 3.558 | 3.570 | 3.532 | 101.353 | 0.781 |

Spread: from the trim bench's mismatch run `signoff sim signoff/anicor.toml trim --corner tt --samples 20 --seed 1` (/tmp/rec/trim20_d1, extracted core; not part of `make records`, its figures are typed into anicor/records.py; `python3 -m anicor.records spread --trim-run FOLDER` reads them again): sigma of a 0.00292, of e32 0.00160 about e32 = 0.04988 (a = 0.9944 to 1.0065 over the 20; with the tails of design notes 80, against a sigma of 0.0119 and a = 0.974 to 1.016 with the earlier 128 um^2 tails, design notes 72). The dies draw their divider units themselves (sigma of G_div(32) 0.100 %, 20,000 dividers), so the rest of the gain scale is alpha ~ N(1, 0.275 %) = sqrt(sigma_a^2 - sigma_div^2); the first pole is scaled by s ~ N(1, 3.22 %) = sigma_e32 / e32. Each reading: N(0, 0.020 %), the trim_dc reading's move with the simulator step (design notes 57). Normal draws, independent; numpy default_rng(1), 10,000 dies.

Trimmed gain error G(code)/100 - 1 (%), and the share within +-0.3 %:

| dies | mean | sigma | min | max | p0.1 | p1 | p5 | p50 | p95 | p99 | p99.9 | within | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| groups only: nominal dies of each group | -0.0125 | 0.0562 | -0.0677 | +0.0647 | -0.0677 | -0.0677 | -0.0677 | -0.0340 | +0.0647 | +0.0647 | +0.0647 | 100.00 % | 0 |
| + divider unit mismatch | +0.0007 | 0.0391 | -0.0812 | +0.0827 | -0.0759 | -0.0694 | -0.0607 | +0.0011 | +0.0611 | +0.0713 | +0.0782 | 100.00 % | 0 |
| + gain scale and first pole spread | +0.0007 | 0.0391 | -0.0807 | +0.0849 | -0.0767 | -0.0688 | -0.0603 | +0.0009 | +0.0613 | +0.0721 | +0.0792 | 100.00 % | 0 |
| + reading error (all, normal draws) | +0.0007 | 0.0419 | -0.1102 | +0.1096 | -0.0968 | -0.0827 | -0.0666 | +0.0009 | +0.0665 | +0.0847 | +0.1010 | 100.00 % | 0 |
| all, the 20 measured dies resampled for alpha and s | -0.0007 | 0.0413 | -0.1268 | +0.1152 | -0.0948 | -0.0825 | -0.0663 | -0.0008 | +0.0653 | +0.0821 | +0.1013 | 100.00 % | 0 |

By group (all of the spread, normal draws):

| group | dies | mean | sigma | min | max | codes | within | refused |
|---|---|---|---|---|---|---|---|---|
| tt | 3329 | +0.0016 | 0.0415 | -0.0999 | +0.1069 | 21..40 | 100.00 % | 0 |
| ss | 3296 | -0.0017 | 0.0383 | -0.1041 | +0.1023 | 29..50 | 100.00 % | 0 |
| ff | 3375 | +0.0022 | 0.0453 | -0.1102 | +0.1096 | 16..30 | 100.00 % | 0 |

Quantisation alone is +-half a step (about +-0.09 %). On transistors, the 20 dies of the mismatch run, each trimmed and read by the gain bench at 100 Hz: mean +0.0243, sigma 0.0409, -0.0258 to +0.0922 % (the rows gain_trimmed and gain_trimmed_mismatch judge five). The true gain here is the chopped DC gain; the gain bench's 100 Hz fit reads 0.005 to 0.056 % above it (record 3, transistor points), which the transistor figures include.

## 3. Gain at code 32 from -40 to 105 C, 1.62 / 1.8 / 1.98 V (tt process)

Model: G = G_held (1 - e); G_held and e from the model bench (model_temp) at -40, 27, 65 and 105 C at each supply, each interpolated between them by the cubic through the four temperatures (Lagrange; nothing extrapolated). Block runs:

| T (C) | VDD (V) | held (V/V) | e model (%) | G model (V/V) | chopped DC, transistors (V/V) | e transistors (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 104.986 | 4.9041 | 99.837 | 99.941 | 4.8055 |
| 27 | 1.62 | 105.025 | 4.6647 | 100.126 | 100.195 | 4.5989 |
| 65 | 1.62 | 104.965 | 4.5271 | 100.213 | 100.282 | 4.4610 |
| 105 | 1.62 | 104.782 | 4.4550 | 100.114 | 100.192 | 4.3805 |
| -40 | 1.8 | 105.084 | 4.7657 | 100.076 | 100.133 | 4.7115 |
| 27 | 1.8 | 105.079 | 4.5671 | 100.280 | 100.331 | 4.5190 |
| 65 | 1.8 | 105.020 | 4.4373 | 100.360 | 100.413 | 4.3868 |
| 105 | 1.8 | 104.846 | 4.3612 | 100.274 | 100.338 | 4.2996 |
| -40 | 1.98 | 105.117 | 4.6682 | 100.210 | 100.251 | 4.6287 |
| 27 | 1.98 | 105.108 | 4.4905 | 100.388 | 100.427 | 4.4540 |
| 65 | 1.98 | 105.049 | 4.3646 | 100.464 | 100.511 | 4.3199 |
| 105 | 1.98 | 104.879 | 4.2826 | 100.387 | 100.445 | 4.2282 |

Model gain (V/V) and its error against 100 V/V (%):

| T (C) | 1.62 V | err (%) | 1.8 V | err (%) | 1.98 V | err (%) |
|---|---|---|---|---|---|---|
| -40 | 99.837 | -0.163 | 100.076 | +0.076 | 100.210 | +0.210 |
| -25 | 99.897 | -0.103 | 100.107 | +0.107 | 100.234 | +0.234 |
| -10 | 99.964 | -0.036 | 100.151 | +0.151 | 100.272 | +0.272 |
| 5 | 100.033 | +0.033 | 100.203 | +0.203 | 100.318 | +0.318 |
| 20 | 100.098 | +0.098 | 100.256 | +0.256 | 100.367 | +0.367 |
| 35 | 100.154 | +0.154 | 100.305 | +0.305 | 100.411 | +0.411 |
| 50 | 100.194 | +0.194 | 100.341 | +0.341 | 100.446 | +0.446 |
| 65 | 100.213 | +0.213 | 100.360 | +0.360 | 100.464 | +0.464 |
| 80 | 100.205 | +0.205 | 100.354 | +0.354 | 100.460 | +0.460 |
| 95 | 100.163 | +0.163 | 100.318 | +0.318 | 100.428 | +0.428 |
| 105 | 100.114 | +0.114 | 100.274 | +0.274 | 100.387 | +0.387 |

Over -40 to 105 C and the three supplies (5 C grid): 99.837 to 100.465 V/V, error -0.163 to +0.465 %.

Transistor points, the gain bench (gain_ends: chopped, 1 mV at 100 Hz, fitted over one signal period) against the model at the same point, and the chopped DC gain of the model bench's trim_dc reading (the DC against 100 Hz difference). The model sits below the bench by its excess loss over the transistors' (model - transistors at 10 kHz, the model row's dev_pts) plus the 100 Hz - DC difference:

| T (C) | VDD (V) | gain bench (V/V) | model (V/V) | model - bench (%) | chopped DC (V/V) | 100 Hz - DC (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 99.957 | 99.837 | -0.120 | 99.941 | +0.016 |
| 105 | 1.62 | 100.242 | 100.114 | -0.128 | 100.192 | +0.050 |
| -40 | 1.8 | 100.185 | 100.076 | -0.109 | 100.133 | +0.052 |
| 105 | 1.8 | 100.365 | 100.274 | -0.091 | 100.338 | +0.027 |
| -40 | 1.98 | 100.320 | 100.210 | -0.110 | 100.251 | +0.068 |
| 105 | 1.98 | 100.484 | 100.387 | -0.096 | 100.445 | +0.039 |

Interpolation check, model runs between the grid's temperatures at 1.8 V (model_checks) against the cubic:

| T (C) | held run (V/V) | held cubic (V/V) | e run (%) | e cubic (%) | G run (V/V) | G cubic (V/V) | cubic - run (%) | chopped DC, transistors (V/V) |
|---|---|---|---|---|---|---|---|---|
| -5 | 105.068 | 105.085 | 4.6881 | 4.6796 | 100.142 | 100.168 | +0.0255 | 100.209 |
| 85 | 104.953 | 104.951 | 4.3902 | 4.3877 | 100.345 | 100.346 | +0.0005 | 100.406 |

## Not run, and open

- The transistors' loss is known at 10 kHz only: the model bench chops at the clock generator's 10 kHz, so record 1 off 10 kHz is the model alone.
- Record 2 is a model of dies, not a transistor yield: three equal process groups (ss and ff are corners, not a distribution), normal and independent draws (the mismatch run's correlation of a and e32 is not carried), sigmas from trim --corner tt --samples 20 --seed 1 (a sigma from 20 samples is known to about +-16 %); the gates' own mismatch and any reading offset (it cancels in the trim's difference of two inputs) are left out; the true gain is the chopped DC gain, not the 100 Hz fit.
- Record 3 is at tt process only; ss and ff across temperature were not run.

