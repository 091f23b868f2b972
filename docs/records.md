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
| 1 | 0.465 | 0.465 | 0.640 | 0.639 | 0.347 | 0.347 |
| 1.21 | 0.563 | 0.563 | 0.775 | 0.775 | 0.421 | 0.421 |
| 1.47 | 0.682 | 0.682 | 0.939 | 0.939 | 0.510 | 0.510 |
| 1.78 | 0.826 | 0.826 | 1.137 | 1.137 | 0.618 | 0.618 |
| 2.15 | 1.001 | 1.001 | 1.378 | 1.378 | 0.748 | 0.748 |
| 2.61 | 1.213 | 1.213 | 1.669 | 1.669 | 0.907 | 0.906 |
| 3.16 | 1.469 | 1.469 | 2.023 | 2.022 | 1.098 | 1.098 |
| 3.83 | 1.780 | 1.780 | 2.450 | 2.450 | 1.331 | 1.330 |
| 4.64 | 2.157 | 2.156 | 2.969 | 2.968 | 1.612 | 1.612 |
| 5.62 | 2.613 | 2.613 | 3.597 | 3.596 | 1.953 | 1.953 |
| 6.81 | 3.165 | 3.165 | 4.357 | 4.357 | 2.366 | 2.366 |
| 8.25 | 3.835 | 3.835 | 5.279 | 5.278 | 2.867 | 2.866 |
| 10 | 4.646 | 4.646 | 6.396 | 6.395 | 3.473 | 3.473 |
| 12.1 | 5.629 | 5.629 | 7.749 | 7.747 | 4.208 | 4.207 |
| 14.7 | 6.820 | 6.819 | 9.388 | 9.386 | 5.098 | 5.097 |
| 17.8 | 8.262 | 8.262 | 11.373 | 11.371 | 6.176 | 6.176 |
| 21.5 | 10.010 | 10.009 | 13.780 | 13.777 | 7.482 | 7.482 |
| 26.1 | 12.127 | 12.126 | 16.694 | 16.691 | 9.065 | 9.064 |
| 31.6 | 14.692 | 14.691 | 20.224 | 20.220 | 10.982 | 10.982 |
| 38.3 | 17.800 | 17.799 | 24.495 | 24.490 | 13.306 | 13.305 |
| 46.4 | 21.563 | 21.561 | 29.638 | 29.632 | 16.121 | 16.119 |
| 56.2 | 26.107 | 26.106 | 35.759 | 35.754 | 19.529 | 19.528 |
| 68.1 | 31.562 | 31.560 | 42.884 | 42.877 | 23.655 | 23.653 |
| 82.5 | 38.002 | 37.999 | 50.866 | 50.860 | 28.626 | 28.624 |
| 100 | 45.385 | 45.385 | 59.360 | 59.358 | 34.555 | 34.554 |

At 10 kHz, the same runs:

| corner | e model (%) | e transistors (%) | model - transistors (points) | held (V/V) | chopped DC (V/V) | fit f1 (kHz) | fit f2 (MHz) | fit - table, 1 to 100 kHz (points) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.6461 | 4.6015 | +0.0446 | 105.085 | 100.249 | 137.0 | 4.34 | 0.003 |
| ss_cold | 6.3958 | 6.2118 | +0.1840 | 104.932 | 98.414 | 99.6 | 2.08 | 0.007 |
| ff_hot | 3.4730 | 3.4200 | +0.0530 | 104.782 | 101.198 | 183.3 | 4.96 | 0.002 |

The transistors' loss e_tr = 1 - chopped DC / held is known at 10 kHz only: the model bench reads it at the benches' 20 kHz CLK, which the clock generator divides by two. Off 10 kHz the table is the model alone (a gain-bench run at another CLK was not made).

## 2. The production trim on 10,000 modelled dies

anicor.dies: each die's true chopped gain is G(c) = A_g alpha G_div(c) (1 - e(c)); the trim reads it at codes 0 and 63 with a reading error, anicor.trim computes the code, and the die is left with G(code). Its law is not the trim's: the divider has unit mismatch (kit's Pelgrom figures: main unit sigma 0.326 %, trim unit 0.293 %) and the group's gate resistance, the loss comes from the group's two-pole loop with the first pole at f1 G(32)/G_div(c), and each reading is off by a normal error.

Process groups, trimmed at 27 C and 1.8 V, one third of the dies each at random (a choice: ss and ff are corners, so this is pessimistic against a process spread):

| group | run | f1 (kHz) | f2 (MHz) | e two-pole, 10 kHz (%) | e table (%) | e transistors (%) | chopped DC, code 32 (V/V) | Ron/R of the gates (%) |
|---|---|---|---|---|---|---|---|---|
| tt | model_temp/tt_temp_27.0_vdd_1.8 | 137.0 | 4.34 | 4.646 | 4.646 | 4.601 | 100.249 | 0.926 |
| ss | model_groups/ss_cold_temp_27.0_vdd_1.8 | 109.6 | 3.71 | 5.807 | 5.807 | 5.749 | 99.048 | 1.211 |
| ff | model_groups/ff_hot_temp_27.0_vdd_1.8 | 176.9 | 5.00 | 3.598 | 3.598 | 3.556 | 101.334 | 0.781 |

Spread: from the trim bench's mismatch run `signoff sim signoff/anicor.toml trim --corner tt --samples 20 --seed 1` (/tmp/rec/trim20, extracted core; not part of `make records`, its figures are typed into anicor/records.py; `python3 -m anicor.records spread --trim-run FOLDER` reads them again): sigma of a 0.01192, of e32 0.00220 about e32 = 0.05127 (the 5-sample run of the gain_trimmed_mismatch row read a sigma of a of 0.0029; of these 20, five read a = 0.974 to 0.987 and fifteen 0.997 to 1.016). The dies draw their divider units themselves (sigma of G_div(32) 0.100 %, 20,000 dividers), so the rest of the gain scale is alpha ~ N(1, 1.188 %) = sqrt(sigma_a^2 - sigma_div^2); the first pole is scaled by s ~ N(1, 4.29 %) = sigma_e32 / e32. Each reading: N(0, 0.020 %), the trim_dc reading's move with the simulator step (design notes 57). Normal draws, independent; numpy default_rng(1), 10,000 dies.

Trimmed gain error G(code)/100 - 1 (%), and the share within +-0.3 %:

| dies | mean | sigma | min | max | p0.1 | p1 | p5 | p50 | p95 | p99 | p99.9 | within | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| groups only: nominal dies of each group | +0.0249 | 0.0322 | -0.0158 | +0.0628 | -0.0158 | -0.0158 | -0.0158 | +0.0271 | +0.0628 | +0.0628 | +0.0628 | 100.00 % | 0 |
| + divider unit mismatch | +0.0005 | 0.0388 | -0.0788 | +0.0811 | -0.0755 | -0.0695 | -0.0593 | +0.0000 | +0.0614 | +0.0721 | +0.0776 | 100.00 % | 0 |
| + gain scale and first pole spread | +0.0006 | 0.0392 | -0.0929 | +0.0941 | -0.0848 | -0.0725 | -0.0613 | +0.0013 | +0.0614 | +0.0735 | +0.0867 | 99.17 % | 83 |
| + reading error (all, normal draws) | +0.0003 | 0.0420 | -0.1180 | +0.1151 | -0.1028 | -0.0841 | -0.0670 | +0.0010 | +0.0668 | +0.0857 | +0.1017 | 99.19 % | 81 |
| all, the 20 measured dies resampled for alpha and s | -0.0005 | 0.0420 | -0.1203 | +0.1162 | -0.1010 | -0.0842 | -0.0679 | +0.0000 | +0.0666 | +0.0847 | +0.1047 | 99.45 % | 55 |

By group (all of the spread, normal draws):

| group | dies | mean | sigma | min | max | codes | within | refused |
|---|---|---|---|---|---|---|---|---|
| tt | 3329 | +0.0010 | 0.0419 | -0.1105 | +0.1048 | 5..63 | 99.91 % | 3 |
| ss | 3296 | -0.0023 | 0.0375 | -0.1035 | +0.0941 | 11..63 | 97.72 % | 75 |
| ff | 3375 | +0.0020 | 0.0459 | -0.1180 | +0.1151 | 0..63 | 99.91 % | 3 |

Refused by the trim: 81 dies (normal draws), each one whose 100 V/V lies beyond the trim's range; first: target 100.0 V/V is above the trim range (91.152 .. 99.202 V/V): the code would be outside 0..63. A refused die counts as outside +-0.3 %. Design notes 72.

Quantisation alone is +-half a step (about +-0.09 %). On transistors, the 20 dies of the mismatch run, each trimmed and read by the gain bench at 100 Hz: mean +0.0302, sigma 0.0461, -0.0392 to +0.0994 % (the rows gain_trimmed and gain_trimmed_mismatch judge five). The true gain here is the chopped DC gain; the gain bench's 100 Hz fit reads 0.005 to 0.056 % above it (record 3, transistor points), which the transistor figures include.

## 3. Gain at code 32 from -40 to 105 C, 1.62 / 1.8 / 1.98 V (tt process)

Model: G = G_held (1 - e); G_held and e from the model bench (model_temp) at -40, 27, 65 and 105 C at each supply, each interpolated between them by the cubic through the four temperatures (Lagrange; nothing extrapolated). Block runs:

| T (C) | VDD (V) | held (V/V) | e model (%) | G model (V/V) | chopped DC, transistors (V/V) | e transistors (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 105.007 | 4.9550 | 99.804 | 99.890 | 4.8730 |
| 27 | 1.62 | 105.029 | 4.7325 | 100.059 | 100.126 | 4.6678 |
| 65 | 1.62 | 104.973 | 4.6080 | 100.136 | 100.207 | 4.5402 |
| 105 | 1.62 | 104.798 | 4.5686 | 100.010 | 100.091 | 4.4910 |
| -40 | 1.8 | 105.083 | 4.8305 | 100.007 | 100.072 | 4.7691 |
| 27 | 1.8 | 105.085 | 4.6461 | 100.203 | 100.249 | 4.6015 |
| 65 | 1.8 | 105.028 | 4.5291 | 100.271 | 100.328 | 4.4755 |
| 105 | 1.8 | 104.864 | 4.4850 | 100.161 | 100.227 | 4.4224 |
| -40 | 1.98 | 105.136 | 4.7488 | 100.143 | 100.172 | 4.7215 |
| 27 | 1.98 | 105.114 | 4.5827 | 100.297 | 100.337 | 4.5446 |
| 65 | 1.98 | 105.059 | 4.4680 | 100.365 | 100.412 | 4.4232 |
| 105 | 1.98 | 104.899 | 4.4191 | 100.263 | 100.327 | 4.3585 |

Model gain (V/V) and its error against 100 V/V (%):

| T (C) | 1.62 V | err (%) | 1.8 V | err (%) | 1.98 V | err (%) |
|---|---|---|---|---|---|---|
| -40 | 99.804 | -0.196 | 100.007 | +0.007 | 100.143 | +0.143 |
| -25 | 99.850 | -0.150 | 100.036 | +0.036 | 100.157 | +0.157 |
| -10 | 99.908 | -0.092 | 100.079 | +0.079 | 100.188 | +0.188 |
| 5 | 99.971 | -0.029 | 100.129 | +0.129 | 100.231 | +0.231 |
| 20 | 100.033 | +0.033 | 100.180 | +0.180 | 100.276 | +0.276 |
| 35 | 100.085 | +0.085 | 100.226 | +0.226 | 100.319 | +0.319 |
| 50 | 100.122 | +0.122 | 100.258 | +0.258 | 100.351 | +0.351 |
| 65 | 100.136 | +0.136 | 100.271 | +0.271 | 100.365 | +0.365 |
| 80 | 100.120 | +0.120 | 100.258 | +0.258 | 100.355 | +0.355 |
| 95 | 100.068 | +0.068 | 100.213 | +0.213 | 100.313 | +0.313 |
| 105 | 100.010 | +0.010 | 100.161 | +0.161 | 100.263 | +0.263 |

Over -40 to 105 C and the three supplies (5 C grid): 99.804 to 100.365 V/V, error -0.196 to +0.365 %.

Transistor points, the gain bench (gain_ends: chopped, 1 mV at 100 Hz, fitted over one signal period) against the model at the same point, and the chopped DC gain of the model bench's trim_dc reading (the DC against 100 Hz difference). The model sits below the bench by its excess loss over the transistors' (model - transistors at 10 kHz, the model row's dev_pts) plus the 100 Hz - DC difference:

| T (C) | VDD (V) | gain bench (V/V) | model (V/V) | model - bench (%) | chopped DC (V/V) | 100 Hz - DC (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 99.901 | 99.804 | -0.097 | 99.890 | +0.011 |
| 105 | 1.62 | 100.136 | 100.010 | -0.126 | 100.091 | +0.044 |
| -40 | 1.8 | 100.111 | 100.007 | -0.104 | 100.072 | +0.039 |
| 105 | 1.8 | 100.261 | 100.161 | -0.100 | 100.227 | +0.034 |
| -40 | 1.98 | 100.233 | 100.143 | -0.090 | 100.172 | +0.061 |
| 105 | 1.98 | 100.368 | 100.263 | -0.104 | 100.327 | +0.041 |

Interpolation check, model runs between the grid's temperatures at 1.8 V (model_checks) against the cubic:

| T (C) | held run (V/V) | held cubic (V/V) | e run (%) | e cubic (%) | G run (V/V) | G cubic (V/V) | cubic - run (%) | chopped DC, transistors (V/V) |
|---|---|---|---|---|---|---|---|---|
| -5 | 105.095 | 105.090 | 4.7619 | 4.7531 | 100.091 | 100.095 | +0.0047 | 100.142 |
| 85 | 104.966 | 104.962 | 4.4939 | 4.4923 | 100.249 | 100.247 | -0.0019 | 100.310 |

## Not run, and open

- The transistors' loss is known at 10 kHz only: the model bench chops at the clock generator's 10 kHz, so record 1 off 10 kHz is the model alone.
- Record 2 is a model of dies, not a transistor yield: three equal process groups (ss and ff are corners, not a distribution), normal and independent draws (the mismatch run's correlation of a and e32 is not carried), sigmas from trim --corner tt --samples 20 --seed 1 (a sigma from 20 samples is known to about +-16 %); the gates' own mismatch and any reading offset (it cancels in the trim's difference of two inputs) are left out; the true gain is the chopped DC gain, not the 100 Hz fit.
- Record 3 is at tt process only; ss and ff across temperature were not run.

