# Runs outside CI

## Crossings (`make sweeps`, `sweeps/crossings.toml`), core extracted

Each block's shortest bench once at the crossings of the specification's ranges, code 32,
no mismatch unless said: `make sweeps` runs `signoff sim sweeps/crossings.toml BENCH` for
clkgen, bias, power, latch, trimstep, loop, startup, noise, gain, cmgain, level and chopdc,
and `dc` (five mismatch samples) at each crossing with `--corner NAME`, with the core
simulated from its extracted layout (as in `signoff/anicor.toml`) and the other blocks as
schematics. Each figure below is read from that run's printout (`build/sweeps/BENCH.log`,
`build/sweeps/dc_CROSSING.log`). The latest run is the whole of `make sweeps` on commit
79c19eb (2026-12-26); the earlier tables name their commits.

| crossing | name |
|---|---|
| ss, 1.98 V, 105 C, R/C high | ss_hot_hv |
| ff, 1.62 V, -40 C, R/C low | ff_cold_lv |
| ss, 1.62 V, -40 C, R/C low (passives against transistors) | ss_lowrc |
| ff, 1.98 V, 105 C, R/C high (passives against transistors) | ff_highrc |
| ff, 1.62 V, 105 C, R/C typical | ff_hot_lv |
| ss, 1.98 V, -40 C, R/C typical | ss_cold_hv |

### Issue 21's circuits (the common-mode margin over the input range), whole

`make sweeps` whole on commit 79c19eb (the pairs twice as wide, the lower cascode gate,
the 1.5 pF MID bypass and the 0.43 pF neutralisation of design notes 99; core extracted),
with `loop` at diag=1, so that it also prints the CMFB path's own margin. Figures from
build/sweeps/BENCH.log and build/sweeps/dc_CROSSING.log of that run; the common-mode
margin over the input range from `signoff sim sweeps/crossings.toml loop --at
bcm=-0.05,0.05 --at code=0,63` on the same tree (build/sweeps/loop_bcm.log). pm_cm is the
loop bench's return ratio at the core outputs, where every common-mode path passes (issue
21); the tables further down give the former figure, the sum of the two paths' loop gains.
`make sweeps` took 54 min 41 s of wall time and 176 CPU-minutes (10579 s of user time) on
this machine, beside `make datasheet` and `make datasheet-runs`.

| crossing | missed 2 us / 20 ns | edge / skew / gap (ns) | bias P / N (uA) | power (uW) | latch (us) | trim steps max / min (%) | start-up (us) | noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_hv | 0 / 0 | 0.163 / 0.054 / 19.61 | 2.10 / 2.17 | 187.9 | 32.1 | 0.208 / 0.098 | 12.0 | 58.9 |
| ff_cold_lv | 0 / 0 | 0.144 / 0.060 / 21.52 | 1.94 / 1.98 | 139.9 | 23.0 | 0.208 / 0.098 | 9.4 | 58.1 |
| ss_lowrc | 0 / 0 | 0.194 / 0.090 / 27.35 | 1.98 / 2.01 | 144.6 | 29.6 | 0.200 / 0.096 | 11.9 | 58.1 |
| ff_highrc | 0 / 0 | 0.140 / 0.045 / 15.30 | 2.07 / 2.14 | 183.3 | 24.7 | 0.209 / 0.098 | 13.3 | 60.8 |
| ff_hot_lv | 0 / 0 | 0.167 / 0.055 / 23.21 | 2.31 / 2.36 | 166.4 | 25.9 | 0.207 / 0.098 | 11.9 | 58.7 |
| ss_cold_hv | 0 / 0 | 0.132 / 0.057 / 15.15 | 1.73 / 1.80 | 155.8 | 23.8 | 0.209 / 0.098 | 8.8 | 59.8 |

| crossing | aol (stage 1) | pm_diff | pm_cm, return ratio at the core outputs (CMFB path alone) | MID - input CM | chopped gain, 100 Hz (DC, chopdc) | held gain change at +-50 mV of bridge CM (at +-100 mV) | level at 12 mV in | dc, 5 samples: residual offset / CMRR (+0.1 V) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_hv | 85.0 dB (46.6) | 87.1 deg | 76.5 deg (69.1) | -2.58 mV | 99.79 (99.75) V/V | +0.004 / -0.015 % (+0.001 / -0.057 %) | +0.020 % | +0.12 to +0.85 uV / 111.3 dB |
| ff_cold_lv | 86.6 dB (48.7) | 87.0 deg | 69.6 deg (62.0) | -2.05 mV | 101.21 (101.19) V/V | -0.027 / +0.010 % (-0.062 / +0.005 %) | -0.063 % | -0.06 to +0.33 uV / 111.4 dB |
| ss_lowrc | 87.5 dB (49.5) | 86.9 deg | 64.4 deg (64.3) | -2.33 mV | 101.30 (101.30) V/V | -0.097 / +0.084 % (-0.221 / +0.119 %) | -0.061 % | +0.40 to +2.15 uV / 95.5 dB |
| ff_highrc | 83.6 dB (45.3) | 87.3 deg | 76.1 deg (68.0) | -2.51 mV | 99.39 (99.27) V/V | +0.018 / -0.047 % (+0.025 / -0.188 %) | +0.035 % | -0.15 to +0.49 uV / 107.9 dB |
| ff_hot_lv | 81.2 dB (43.3) | 87.2 deg | 73.4 deg (64.8) | -2.91 mV | 100.12 (100.10) V/V | +0.059 / -0.175 % (+0.076 / -0.747 %) | -0.121 % | -0.02 to +0.71 uV / 112.1 dB |
| ss_cold_hv | 87.6 dB (49.3) | 87.2 deg | 73.6 deg (67.0) | -1.84 mV | 100.51 (100.48) V/V | -0.008 / +0.003 % (-0.025 / +0.001 %) | -0.021 % | +0.16 to +0.97 uV / 109.5 dB |

| crossing | pm_cm at VDD/2 - 50 mV, codes 0 / 63 | at VDD/2 + 50 mV, codes 0 / 63 | aol at VDD/2 - 50 / + 50 mV |
|---|---|---|---|
| ss_hot_hv | 77.4 / 75.8 deg | 77.3 / 75.5 deg | 84.6 / 85.2 dB |
| ff_cold_lv | 70.4 / 68.8 deg | 70.1 / 68.3 deg | 86.4 / 86.7 dB |
| ss_lowrc | 67.6 / 66.8 deg | 55.7 / 54.8 deg | 87.4 / 87.5 dB |
| ff_highrc | 77.5 / 75.3 deg | 77.1 / 74.9 deg | 82.8 / 84.0 dB |
| ff_hot_lv | 74.9 / 72.7 deg | 74.3 / 72.2 deg | **79.4** / 82.1 dB (below) |
| ss_cold_hv | 74.4 / 73.3 deg | 73.9 / 72.7 deg | 87.5 / 87.7 dB |

What this run shows.

- The common-mode margin is 64.4 deg at worst with the bridge at VDD/2 (ss_lowrc, code
  32) and 54.8 deg over the whole input range (ss_lowrc, VDD/2 + 50 mV, code 63), where it
  read 26.4 deg before issue 21 on the locked corner ss_cold_lowrc. With the bridge at VDD/2
  + 0.1 V, beyond the stated range, ss_lowrc now holds: `cmgain` reads a held gain there
  (+0.119 %), and the five `dc` samples' CMRR for the +0.1 V step is 95.5 dB at worst (80.0
  dB on 56ca213, 74.7 dB on 47f4e0e).
- At ff, 1.62 V, 105 C (R and C typical) with the bridge at VDD/2 - 50 mV the open-loop
  gain is 79.4 dB, below the specification's 80 dB (78.69 dB with R and C low; open,
  signoff/pending aol_input_cm, design notes 99); there the held gain moves 0.175 % at -50
  mV (0.144 % on 56ca213; the own row gain_vs_input_cm's 0.2 % runs at the locked corners,
  0.097 % at worst).
- The chopped gain at 12 mV in falls 0.121 % at ff_hot_lv (0.111 % on 56ca213; the own row
  gain_level_lowvdd, at R and C low, reads 0.156 % in CI): stage 2 at the low supply and
  hot (design notes 97), and the 1.5 pF MID bypass loads the core outputs (design notes
  99).
- Every other figure meets the row it would have at a locked corner. Power at the
  high-supply crossings (187.9 and 183.3 uW) is above the 180 uW that the power row asks
  at tt, 1.8 V, 27 C only (162.3 uW there).

### The circuits of issue 16 (review of gain on every die, E1 to E5), whole

`make sweeps` whole on commit 56ca213 (the CM neutralisation of design notes 94 and the
start-up of note 96; core extracted), with `level` and `chopdc` added to the crossings.
Its pm_cm column is the former figure of the loop bench, the sum of the two common-mode
paths' loop gains, which read 8 to 9 deg above the return ratio at the core outputs
(design notes 99); the pm_cm figures of the earlier tables below are that sum too.
Figures from build/sweeps/BENCH.log and build/sweeps/dc_CROSSING.log of that run. The
crossing ss_lowrc is the locked corner ss_cold_lowrc, at which CI now runs every row
without its own corner list; it stays here for the benches that CI runs at tt only
(power, dc on samples) and for the table.

| crossing | missed 2 us / 20 ns | edge / skew / gap (ns) | bias P / N (uA) | power (uW) | latch (us) | trim steps max / min (%) | start-up (us) | noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_hv | 0 / 0 | 0.163 / 0.054 / 19.61 | 2.10 / 2.17 | 187.8 | 31.6 | 0.208 / 0.098 | 12.2 | 62.7 |
| ff_cold_lv | 0 / 0 | 0.144 / 0.060 / 21.52 | 1.94 / 1.98 | 139.8 | 22.3 | 0.208 / 0.098 | 8.6 | 59.8 |
| ss_lowrc | 0 / 0 | 0.194 / 0.090 / 27.35 | 1.98 / 2.01 | 144.3 | 32.0 | 0.200 / 0.096 | 11.4 | 60.0 |
| ff_highrc | 0 / 0 | 0.140 / 0.045 / 15.30 | 2.07 / 2.14 | 183.2 | 24.3 | 0.209 / 0.098 | 13.4 | 64.9 |
| ff_hot_lv | 0 / 0 | 0.167 / 0.055 / 23.21 | 2.31 / 2.36 | 166.3 | 24.3 | 0.208 / 0.098 | 11.8 | 63.0 |
| ss_cold_hv | 0 / 0 | 0.132 / 0.057 / 15.15 | 1.73 / 1.80 | 155.7 | 25.7 | 0.209 / 0.098 | 9.3 | 61.8 |

| crossing | aol (stage 1) | pm_diff | pm_cm (CMFB path alone) | MID - input CM | chopped gain, 100 Hz (DC, chopdc) | held gain change at +-50 mV of bridge CM (at +-100 mV) | level at 12 mV in | dc, 5 samples: residual offset / CMRR (+0.1 V) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_hv | 84.6 dB (46.2) | 87.4 deg | 72.4 deg (65.0) | -2.56 mV | 99.49 (99.43) V/V | +0.004 / -0.016 % (+0.001 / -0.063 %) | +0.033 % | +0.01 to +0.55 uV / 111.4 dB |
| ff_cold_lv | 86.8 dB (48.9) | 87.3 deg | 64.6 deg (58.4) | -2.04 mV | 101.17 (101.15) V/V | -0.029 / +0.012 % (-0.067 / +0.010 %) | -0.054 % | +0.02 to +0.58 uV / 110.1 dB |
| ss_lowrc | 87.5 dB (49.6) | 87.1 deg | 57.1 deg (59.9) | -2.29 mV | 101.20 (101.20) V/V | -0.154 / +0.097 % (-0.466 / +0.135 %) | -0.050 % | +0.03 to +1.32 uV / **80.0 dB** (below) |
| ff_highrc | 83.2 dB (44.9) | 87.7 deg | 71.9 deg (64.1) | -2.50 mV | 99.02 (98.91) V/V | +0.019 / -0.051 % (+0.026 / -0.212 %) | +0.063 % | -0.07 to +1.10 uV / 112.9 dB |
| ff_hot_lv | 81.5 dB (43.5) | 87.6 deg | 68.9 deg (61.4) | -2.90 mV | 99.88 (99.83) V/V | +0.045 / -0.144 % (+0.054 / -0.643 %) | **-0.111 %** (below) | +0.06 to +0.94 uV / 120.0 dB |
| ss_cold_hv | 87.6 dB (49.3) | 87.4 deg | 68.9 deg (62.6) | -1.82 mV | 100.43 (100.39) V/V | -0.009 / +0.004 % (-0.028 / +0.003 %) | -0.031 % | +0.04 to +0.98 uV / 106.7 dB |

What this run shows.

- The common-mode margin is 57.1 deg at worst (ss_lowrc; 39.4 deg on 59bcfba before the
  neutralisation, design notes 94) and 64.6 to 72.4 deg at the other crossings. Start-up
  after a 1 us ramp is 8.6 to 13.4 us at every crossing (17.2 to 28.8 us on 59bcfba), within
  the architecture's 20 us.
- Two figures are beyond the locked limits' counterparts, each known. At ff, 1.62 V,
  105 C (R and C typical) the chopped gain at 12 mV in falls 0.111 % against 1 mV (the own
  row gain_level_lowvdd, at R and C low, reads 0.143 % in CI): stage 2 loses its gain at
  both ends of the swing at the low supply and hot, open after three attempts (design
  notes 97). At ss_lowrc one of the five `dc` samples reads a CMRR of 80.0 dB for the
  +0.1 V step of the bridge's common mode, beyond the input range of +-50 mV (the
  stretch cmrr row runs at tt; at +-50 mV the held gain moves 0.154 % at most there, the
  own row gain_vs_input_cm's 0.2 %), as on 47f4e0e (74.7 dB, below).
- Every other figure meets the row it would have at a locked corner. Power at the
  high-supply crossings (187.8 and 183.2 uW) is above the 180 uW that the power row asks
  at tt, 1.8 V, 27 C only (162.2 uW there).

### Earlier runs (commits 47f4e0e and 3c5b4f0)

The tables below are the first whole run of the crossings and are kept for the history
of the circuits; this issue's run above supersedes their figures.

### Blocks alone: clock generator (`clkgen`) and bias (`bias`), commit 47f4e0e

| crossing | missed toggles, 2 us / 20 ns step | least gap | duty PH1 / PH2 | bias unit current P / N | bias start-up | bias cell supply |
|---|---|---|---|---|---|---|
| ss_hot_hv | 0 / 0 | 18 ns | 49.98 / 49.98 % | 2.10 / 2.17 uA | 1.18 us | 5.80 uA |
| ff_cold_lv | 0 / 0 | 20 ns | 49.98 / 49.98 % | 1.94 / 1.98 uA | 1.45 us | 5.59 uA |
| ss_lowrc | 0 / 0 | 25 ns | 49.97 / 49.97 % | 1.98 / 2.01 uA | 1.56 us | 5.55 uA |
| ff_highrc | 0 / 0 | 14 ns | 49.98 / 49.99 % | 2.07 / 2.14 uA | 0.95 us | 5.82 uA |
| ff_hot_lv | 0 / 0 | 20 ns | 49.98 / 49.98 % | 2.31 / 2.36 uA | 0.85 us | 6.26 uA |
| ss_cold_hv | 0 / 0 | 14 ns | 49.98 / 49.99 % | 1.73 / 1.80 uA | 2.16 us | 5.19 uA |

The clock generator alone also ran on 20 mismatch samples at ff_hot with 1.62 V and at
ss_cold with 1.98 V, and at tt with a 30 % CLK duty: no missed toggle at the 2 us step on
any sample, none at either step on the nominal die, least gap 21 / 14 / 17 ns
(`signoff sim signoff/anicor.toml clkgen --corner ff_hot --at vdd=1.62`, `--corner ss_cold
--at vdd=1.98`, `--corner tt --at duty=0.3`, schematic core, before note 56).

### The whole amplifier

| crossing | power | latch recovery | trim steps max / min | start-up (1 us ramp) | noise at 10 kHz |
|---|---|---|---|---|---|
| ss_hot_hv | 184.5 uW | 26.5 us | 0.209 / 0.098 % | 18.8 us | 63.9 nV/rtHz |
| ff_cold_lv | 139.2 uW | 18.1 us | 0.208 / 0.097 % | 9.9 us | 60.1 nV/rtHz |
| ss_lowrc | 140.7 uW | 26.1 us | 0.202 / 0.095 % | 12.7 us | 60.9 nV/rtHz |
| ff_highrc | 182.7 uW | 20.8 us | 0.209 / 0.097 % | 18.1 us | 65.6 nV/rtHz |
| ff_hot_lv | 165.6 uW | 19.1 us | 0.208 / 0.096 % | 11.3 us | 63.6 nV/rtHz |
| ss_cold_hv | 152.4 uW | 26.5 us | 0.208 / 0.099 % | 16.7 us | 62.7 nV/rtHz |

(commit 47f4e0e)

| crossing | aol (stage 1) | pm_diff | pm_cm | MID against the input CM | chopped gain (code 32) | held gain change at +-50 mV of bridge CM (at +-100 mV) |
|---|---|---|---|---|---|---|
| ss_hot_hv | 84.8 dB (46.4) | 87.7 deg | 57.8 deg | -2.27 mV | 99.36 V/V | +0.004 / -0.017 % (+0.001 / -0.067 %) |
| ff_cold_lv | 86.8 dB (48.9) | 87.6 deg | 50.3 deg | -1.96 mV | 101.18 V/V | -0.029 / +0.012 % (-0.069 / +0.011 %) |
| ss_lowrc | 87.4 dB (49.4) | 87.6 deg | 48.2 deg | -1.89 mV | 101.03 V/V | -0.158 / +0.099 % (no valid gain at +100 mV, see below / +0.140 %) |
| ff_highrc | 83.2 dB (44.9) | 87.8 deg | 57.6 deg | -2.47 mV | 99.04 V/V | +0.019 / -0.053 % (+0.025 / -0.221 %) |
| ff_hot_lv | 81.5 dB (43.5) | 87.8 deg | 54.1 deg | -2.83 mV | 99.88 V/V | +0.045 / -0.145 % (+0.053 / -0.648 %) |
| ss_cold_hv | 87.5 dB (49.2) | 87.8 deg | 55.1 deg | -1.54 mV | 100.24 V/V | -0.012 / +0.003 % (-0.031 / +0.003 %) |

(commit 3c5b4f0)

`dc` at each crossing, five mismatch samples (commit 47f4e0e):

| crossing | residual offset | chopped gain | CMRR (+0.1 V step) |
|---|---|---|---|
| ss_hot_hv | -1.02 to +0.73 uV | 99.19 to 99.84 V/V | 117.1 to 132.0 dB |
| ff_cold_lv | -1.13 to +0.70 uV | 100.91 to 101.81 V/V | 120.4 to 140 dB |
| ss_lowrc | -1.85 to +1.11 uV | 100.81 to 101.67 V/V | 74.7 to 115.3 dB (see below) |
| ff_highrc | -0.64 to +0.48 uV | 98.91 to 99.51 V/V | 119.5 to 140 dB |
| ff_hot_lv | -0.62 to +0.55 uV | 99.77 to 100.38 V/V | 115.1 to 129.4 dB |
| ss_cold_hv | +0.33 to +0.99 uV | 99.91 to 100.88 V/V | 98.4 to 132 dB |

What they show.

- Every figure meets the row it would have at a locked corner, with two exceptions that
  lie beyond the rows' conditions, below. The open-loop gain at fast, hot and low supply,
  which missed 80 dB on the first cut (78.2 dB), reads 81.5 dB (design notes 52, 59). The
  lowest common-mode margin is 48.2 deg at slow, cold, low supply with low passives.
- The trim-step bench at ff, 1.62 V, -40 C with low passives gave no valid step on commit
  8bf6a78 (7.7e14 / -100 %): the bias's second DC solution, design notes 58. It now reads
  0.208 / 0.097 %.
- The held gain against the bridge's common mode at ff, 1.62 V, 105 C read 0.210 % at
  -50 mV on the first run (the own row gain_vs_input_cm's 0.2 % at the locked corners);
  the stage-2 drivers at W/L 64 bring it to 0.145 % (design notes 59).
- Power at the high-supply crossings (184.5 uW at ss, 1.98 V, 105 C; 182.7 uW at ff,
  1.98 V, 105 C, R/C high) is above the 180 uW that the specification's power row asks at
  tt, 1.8 V, 27 C (160.3 uW there); the row bounds tt only, and the datasheet gives the
  supply current over the range.
- Beyond the input common-mode range. At ss, 1.62 V, -40 C with low passives (ss_lowrc)
  the bridge's common mode at VDD/2 + 0.1 V leaves the core tails ~0.1 V of Vsd, and the
  common-mode loop does not hold: `cmgain` finds no valid held gain at +100 mV (the .op's
  MID sits at 1.15 V with the input at 0.91 V, the feedback pair's tail at VDD), and in
  `dc` the +0.1 V step leaves sample 2's MID 35 mV above the input CM and still rising at
  2 ms (CMRR 74.7 dB; read by hand on that run's deck). This is the latched state of design
  notes 55 and 56 at a corner where the bias current is higher (low R). At +-50 mV, the
  range the own row gain_vs_input_cm covers and the datasheet states, every crossing holds
  (0.158 % worst, ss_lowrc). The stretch CMRR row (>= 90 dB, locked corners only, gates
  nothing) would read 74.7 dB there.
