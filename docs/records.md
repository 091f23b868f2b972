# Anicor: the attenuation model's long records

Written by `make records` (`python3 -m anicor.records write`) from the runs it makes under `build/records/`; every figure below names the run it comes from. The core is the extracted layout, the other blocks schematics (signoff's default with the GDS built). Model figures come from the model (anicor.attenuation, anicor.twopole, anicor.dies) parameterised by those runs; transistor figures are the runs' own. CSVs for plots: `build/records/`.

Runs:
- model_temp: `signoff sim signoff/anicor.toml model --corner tt --at temp=-40,27,65,105 --at vdd=1.62,1.8,1.98 -j 2 --out build/records/model_temp`
- model_checks: `signoff sim signoff/anicor.toml model --corner tt --at temp=-5,85 --at vdd=1.8 -j 2 --out build/records/model_checks`
- model_corners: `signoff sim signoff/anicor.toml model --corner ss_cold,ff_hot -j 2 --out build/records/model_corners`
- model_groups: `signoff sim signoff/anicor.toml model --corner ss_cold,ff_hot --at temp=27 --at vdd=1.8 -j 2 --out build/records/model_groups`
- gain_ends: `signoff sim signoff/anicor.toml gain --corner tt --at temp=-40,105 --at vdd=1.62,1.8,1.98 -j 2 --out build/records/gain_ends`
- ron: `python3 -m anicor.records ron --runs build/records` (benches/ron_tg.sp with each process group's signoff header: models, 27 C, 1.8 V)

## 1. Loss e against the chopping frequency, code 32

e from each locked corner's AC table of the held closed loop (model bench, model_ac.txt; tt: the model_temp run at 27 C and 1.8 V, the tt corner's conditions; ss_cold and ff_hot: model_corners), by the harmonic sum of anicor.attenuation. Beside it, `fit`: the two-pole loop fitted to the same table (anicor.twopole, table up to 100 kHz), which the modelled dies of record 2 use.

| f_chop (kHz) | e tt (%) | fit tt (%) | e ss_cold (%) | fit ss_cold (%) | e ff_hot (%) | fit ff_hot (%) |
|---|---|---|---|---|---|---|
| 1 | 0.462 | 0.462 | 0.636 | 0.636 | 0.345 | 0.345 |
| 1.21 | 0.560 | 0.560 | 0.771 | 0.771 | 0.418 | 0.418 |
| 1.47 | 0.678 | 0.678 | 0.934 | 0.934 | 0.506 | 0.506 |
| 1.78 | 0.821 | 0.821 | 1.132 | 1.131 | 0.613 | 0.613 |
| 2.15 | 0.995 | 0.995 | 1.371 | 1.371 | 0.743 | 0.743 |
| 2.61 | 1.206 | 1.205 | 1.661 | 1.661 | 0.900 | 0.900 |
| 3.16 | 1.461 | 1.460 | 2.012 | 2.012 | 1.090 | 1.090 |
| 3.83 | 1.770 | 1.769 | 2.438 | 2.438 | 1.321 | 1.321 |
| 4.64 | 2.144 | 2.144 | 2.954 | 2.953 | 1.600 | 1.600 |
| 5.62 | 2.597 | 2.597 | 3.579 | 3.578 | 1.938 | 1.938 |
| 6.81 | 3.147 | 3.146 | 4.336 | 4.335 | 2.348 | 2.348 |
| 8.25 | 3.812 | 3.812 | 5.253 | 5.252 | 2.845 | 2.845 |
| 10 | 4.619 | 4.618 | 6.364 | 6.363 | 3.447 | 3.447 |
| 12.1 | 5.596 | 5.595 | 7.710 | 7.709 | 4.176 | 4.176 |
| 14.7 | 6.779 | 6.779 | 9.341 | 9.339 | 5.060 | 5.059 |
| 17.8 | 8.213 | 8.213 | 11.316 | 11.315 | 6.130 | 6.129 |
| 21.5 | 9.951 | 9.950 | 13.711 | 13.708 | 7.426 | 7.426 |
| 26.1 | 12.056 | 12.055 | 16.611 | 16.608 | 8.997 | 8.997 |
| 31.6 | 14.605 | 14.605 | 20.123 | 20.119 | 10.900 | 10.900 |
| 38.3 | 17.695 | 17.694 | 24.373 | 24.368 | 13.206 | 13.205 |
| 46.4 | 21.436 | 21.434 | 29.492 | 29.486 | 16.000 | 15.998 |
| 56.2 | 25.954 | 25.953 | 35.586 | 35.582 | 19.382 | 19.382 |
| 68.1 | 31.379 | 31.377 | 42.687 | 42.680 | 23.478 | 23.476 |
| 82.5 | 37.788 | 37.785 | 50.651 | 50.645 | 28.414 | 28.411 |
| 100 | 45.145 | 45.144 | 59.139 | 59.136 | 34.303 | 34.302 |

At 10 kHz, the same runs:

| corner | e model (%) | e transistors (%) | model - transistors (points) | held (V/V) | chopped DC (V/V) | fit f1 (kHz) | fit f2 (MHz) | fit - table, 1 to 100 kHz (points) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.6187 | 4.5715 | +0.0472 | 105.097 | 100.293 | 137.8 | 4.36 | 0.003 |
| ss_cold | 6.3638 | 6.1827 | +0.1811 | 104.931 | 98.443 | 100.1 | 2.08 | 0.007 |
| ff_hot | 3.4470 | 3.3994 | +0.0476 | 104.915 | 101.349 | 184.7 | 4.99 | 0.002 |

The transistors' loss e_tr = 1 - chopped DC / held is known at 10 kHz only: the model bench reads it at the benches' 20 kHz CLK, which the clock generator divides by two. Off 10 kHz the table is the model alone (a gain-bench run at another CLK was not made).

## 2. The production trim on 10,000 modelled dies

anicor.dies: each die's true chopped gain is G(c) = A_g alpha G_div(c) (1 - e(c)); the trim reads it at codes 0 and 63 with a reading error, anicor.trim computes the code, and the die is left with G(code). Its law is not the trim's: the divider has unit mismatch (kit's Pelgrom figures: main unit sigma 0.326 %, trim unit 0.293 %) and the group's gate resistance, the loss comes from the group's two-pole loop with the first pole at f1 G(32)/G_div(c), and each reading is off by a normal error.

Process groups, trimmed at 27 C and 1.8 V, one third of the dies each at random (a choice: ss and ff are corners, so this is pessimistic against a process spread):

| group | run | f1 (kHz) | f2 (MHz) | e two-pole, 10 kHz (%) | e table (%) | e transistors (%) | chopped DC, code 32 (V/V) | Ron/R of the gates (%) |
|---|---|---|---|---|---|---|---|---|
| tt | model_temp/tt_temp_27.0_vdd_1.8 | 137.8 | 4.36 | 4.618 | 4.619 | 4.572 | 100.293 | 0.926 |
| ss | model_groups/ss_cold_temp_27.0_vdd_1.8 | 110.2 | 3.72 | 5.777 | 5.777 | 5.715 | 99.093 | 1.211 |
| ff | model_groups/ff_hot_temp_27.0_vdd_1.8 | 178.1 | 5.01 | 3.574 | 3.574 | 3.534 | 101.368 | 0.781 |

Spread: from the trim bench's mismatch run `signoff sim signoff/anicor.toml trim --corner tt --samples 20 --seed 1` (/tmp/rec/trim20, extracted core; not part of `make records`, its figures are typed into anicor/records.py; `python3 -m anicor.records spread --trim-run FOLDER` reads them again): sigma of a 0.01192, of e32 0.00220 about e32 = 0.05127 (the 5-sample run of the gain_trimmed_mismatch row read a sigma of a of 0.0029; of these 20, five read a = 0.974 to 0.987 and fifteen 0.997 to 1.016). The dies draw their divider units themselves (sigma of G_div(32) 0.100 %, 20,000 dividers), so the rest of the gain scale is alpha ~ N(1, 1.188 %) = sqrt(sigma_a^2 - sigma_div^2); the first pole is scaled by s ~ N(1, 4.29 %) = sigma_e32 / e32. Each reading: N(0, 0.020 %), the trim_dc reading's move with the simulator step (design notes 57). Normal draws, independent; numpy default_rng(1), 10,000 dies.

Trimmed gain error G(code)/100 - 1 (%), and the share within +-0.3 %:

| dies | mean | sigma | min | max | p0.1 | p1 | p5 | p50 | p95 | p99 | p99.9 | within | refused |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| groups only: nominal dies of each group | -0.0239 | 0.0361 | -0.0532 | +0.0270 | -0.0532 | -0.0532 | -0.0532 | -0.0453 | +0.0270 | +0.0270 | +0.0270 | 100.00 % | 0 |
| + divider unit mismatch | +0.0007 | 0.0391 | -0.0781 | +0.0820 | -0.0759 | -0.0697 | -0.0603 | +0.0011 | +0.0620 | +0.0721 | +0.0780 | 100.00 % | 0 |
| + gain scale and first pole spread | -0.0003 | 0.0397 | -0.0903 | +0.0980 | -0.0832 | -0.0737 | -0.0617 | -0.0004 | +0.0616 | +0.0755 | +0.0853 | 99.26 % | 74 |
| + reading error (all, normal draws) | +0.0002 | 0.0424 | -0.1120 | +0.1196 | -0.1037 | -0.0842 | -0.0667 | +0.0001 | +0.0679 | +0.0862 | +0.1027 | 99.24 % | 76 |
| all, the 20 measured dies resampled for alpha and s | +0.0001 | 0.0422 | -0.1172 | +0.1155 | -0.1034 | -0.0832 | -0.0670 | -0.0007 | +0.0672 | +0.0852 | +0.1011 | 99.73 % | 27 |

By group (all of the spread, normal draws):

| group | dies | mean | sigma | min | max | codes | within | refused |
|---|---|---|---|---|---|---|---|---|
| tt | 3329 | +0.0004 | 0.0421 | -0.1079 | +0.1035 | 5..63 | 99.91 % | 3 |
| ss | 3296 | -0.0015 | 0.0380 | -0.0970 | +0.1013 | 11..63 | 97.88 % | 70 |
| ff | 3375 | +0.0016 | 0.0465 | -0.1120 | +0.1196 | 0..63 | 99.91 % | 3 |

Refused by the trim: 76 dies (normal draws), each one whose 100 V/V lies beyond the trim's range; first: target 100.0 V/V is above the trim range (91.194 .. 99.252 V/V): the code would be outside 0..63. A refused die counts as outside +-0.3 %. Design notes 72.

Quantisation alone is +-half a step (about +-0.09 %). On transistors, the 20 dies of the mismatch run, each trimmed and read by the gain bench at 100 Hz: mean +0.0302, sigma 0.0461, -0.0392 to +0.0994 % (the rows gain_trimmed and gain_trimmed_mismatch judge five). The true gain here is the chopped DC gain; the gain bench's 100 Hz fit reads 0.005 to 0.056 % above it (record 3, transistor points), which the transistor figures include.

## 3. Gain at code 32 from -40 to 105 C, 1.62 / 1.8 / 1.98 V (tt process)

Model: G = G_held (1 - e); G_held and e from the model bench (model_temp) at -40, 27, 65 and 105 C at each supply, each interpolated between them by the cubic through the four temperatures (Lagrange; nothing extrapolated). Block runs:

| T (C) | VDD (V) | held (V/V) | e model (%) | G model (V/V) | chopped DC, transistors (V/V) | e transistors (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 105.006 | 4.9259 | 99.833 | 99.920 | 4.8435 |
| 27 | 1.62 | 105.036 | 4.7052 | 100.094 | 100.168 | 4.6341 |
| 65 | 1.62 | 104.998 | 4.5809 | 100.188 | 100.264 | 4.5082 |
| 105 | 1.62 | 104.870 | 4.5414 | 100.107 | 100.189 | 4.4641 |
| -40 | 1.8 | 105.084 | 4.8020 | 100.038 | 100.094 | 4.7481 |
| 27 | 1.8 | 105.097 | 4.6187 | 100.243 | 100.293 | 4.5715 |
| 65 | 1.8 | 105.062 | 4.5019 | 100.332 | 100.386 | 4.4507 |
| 105 | 1.8 | 104.954 | 4.4570 | 100.276 | 100.338 | 4.3976 |
| -40 | 1.98 | 105.103 | 4.7205 | 100.142 | 100.200 | 4.6654 |
| 27 | 1.98 | 105.128 | 4.5555 | 100.339 | 100.377 | 4.5193 |
| 65 | 1.98 | 105.095 | 4.4412 | 100.428 | 100.473 | 4.3979 |
| 105 | 1.98 | 104.996 | 4.3913 | 100.385 | 100.441 | 4.3387 |

Model gain (V/V) and its error against 100 V/V (%):

| T (C) | 1.62 V | err (%) | 1.8 V | err (%) | 1.98 V | err (%) |
|---|---|---|---|---|---|---|
| -40 | 99.833 | -0.167 | 100.038 | +0.038 | 100.142 | +0.142 |
| -25 | 99.881 | -0.119 | 100.069 | +0.069 | 100.172 | +0.172 |
| -10 | 99.939 | -0.061 | 100.113 | +0.113 | 100.215 | +0.215 |
| 5 | 100.003 | +0.003 | 100.165 | +0.165 | 100.265 | +0.265 |
| 20 | 100.066 | +0.066 | 100.219 | +0.219 | 100.316 | +0.316 |
| 35 | 100.122 | +0.122 | 100.268 | +0.268 | 100.364 | +0.364 |
| 50 | 100.165 | +0.165 | 100.308 | +0.308 | 100.403 | +0.403 |
| 65 | 100.188 | +0.188 | 100.332 | +0.332 | 100.428 | +0.428 |
| 80 | 100.186 | +0.186 | 100.335 | +0.335 | 100.433 | +0.433 |
| 95 | 100.151 | +0.151 | 100.310 | +0.310 | 100.414 | +0.414 |
| 105 | 100.107 | +0.107 | 100.276 | +0.276 | 100.385 | +0.385 |

Over -40 to 105 C and the three supplies (5 C grid): 99.833 to 100.434 V/V, error -0.167 to +0.434 %.

Transistor points, the gain bench (gain_ends: chopped, 1 mV at 100 Hz, fitted over one signal period) against the model at the same point, and the chopped DC gain of the model bench's trim_dc reading (the DC against 100 Hz difference). The model sits below the bench by its excess loss over the transistors' (model - transistors at 10 kHz, the model row's dev_pts) plus the 100 Hz - DC difference:

| T (C) | VDD (V) | gain bench (V/V) | model (V/V) | model - bench (%) | chopped DC (V/V) | 100 Hz - DC (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 99.925 | 99.833 | -0.092 | 99.920 | +0.005 |
| 105 | 1.62 | 100.206 | 100.107 | -0.098 | 100.189 | +0.017 |
| -40 | 1.8 | 100.133 | 100.038 | -0.095 | 100.094 | +0.038 |
| 105 | 1.8 | 100.368 | 100.276 | -0.091 | 100.338 | +0.029 |
| -40 | 1.98 | 100.256 | 100.142 | -0.114 | 100.200 | +0.056 |
| 105 | 1.98 | 100.482 | 100.385 | -0.096 | 100.441 | +0.041 |

Interpolation check, model runs between the grid's temperatures at 1.8 V (model_checks) against the cubic:

| T (C) | held run (V/V) | held cubic (V/V) | e run (%) | e cubic (%) | G run (V/V) | G cubic (V/V) | cubic - run (%) | chopped DC, transistors (V/V) |
|---|---|---|---|---|---|---|---|---|
| -5 | 105.098 | 105.096 | 4.7339 | 4.7251 | 100.123 | 100.130 | +0.0074 | 100.176 |
| 85 | 105.021 | 105.019 | 4.4665 | 4.4649 | 100.330 | 100.330 | -0.0002 | 100.388 |

## Not run, and open

- The transistors' loss is known at 10 kHz only: the model bench chops at the clock generator's 10 kHz, so record 1 off 10 kHz is the model alone.
- Record 2 is a model of dies, not a transistor yield: three equal process groups (ss and ff are corners, not a distribution), normal and independent draws (the mismatch run's correlation of a and e32 is not carried), sigmas from trim --corner tt --samples 20 --seed 1 (a sigma from 20 samples is known to about +-16 %); the gates' own mismatch and any reading offset (it cancels in the trim's difference of two inputs) are left out; the true gain is the chopped DC gain, not the 100 Hz fit.
- Record 3 is at tt process only; ss and ff across temperature were not run.

