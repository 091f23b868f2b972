# Runs outside CI

## Crossings (`make sweeps`, `sweeps/crossings.toml`), core extracted, 2026-12-25

Each block's shortest bench once at the crossings of the specification's ranges, code 32,
no mismatch unless said: `make sweeps` runs `signoff sim sweeps/crossings.toml BENCH` for
clkgen, bias, power, latch, trimstep, dc, loop, startup, noise, gain and cmgain, with the
core simulated from its extracted layout (as in `signoff/anicor.toml`) and the other
blocks as schematics. Each figure below is read from that run's printout
(`build/sweeps/BENCH.log`). They ran on commit 8bf6a78, before the CMFB change of design
notes 56 (the slow path's larger cut, which removed a latched state after a +0.1 V common-
mode step); that change moves the common-mode figures (pm_cm about 1 deg lower at ff_hot,
MID about 2 mV lower) and has not been run at the crossings. `cmgain` was stopped before it
reached the first crossing, and `dc` (five samples) ran at ss_hot_hv only: neither has
figures here.

| crossing | name |
|---|---|
| ss, 1.98 V, 105 C, R/C high | ss_hot_hv |
| ff, 1.62 V, -40 C, R/C low | ff_cold_lv |
| ss, 1.62 V, -40 C, R/C low (passives against transistors) | ss_lowrc |
| ff, 1.98 V, 105 C, R/C high (passives against transistors) | ff_highrc |
| ff, 1.62 V, 105 C, R/C typical | ff_hot_lv |
| ss, 1.98 V, -40 C, R/C typical | ss_cold_hv |

### Blocks alone: clock generator (`clkgen`) and bias (`bias`)

| crossing | missed toggles, 2 us / 20 ns step | least gap | duty PH1 / PH2 | bias unit current P / N | bias start-up |
|---|---|---|---|---|---|
| ss_hot_hv | 0 / 0 | 18 ns | 49.98 / 49.98 % | 2.10 / 2.17 uA | 1.35 us |
| ff_cold_lv | 0 / 0 | 20 ns | 49.98 / 49.98 % | 1.94 / 1.98 uA | 3.32 us |
| ss_lowrc | 0 / 0 | 25 ns | 49.97 / 49.97 % | 1.98 / 2.01 uA | 1.97 us |
| ff_highrc | 0 / 0 | 14 ns | 49.98 / 49.99 % | 2.07 / 2.14 uA | 1.30 us |
| ff_hot_lv | 0 / 0 | 20.7 ns | 49.98 / 49.98 % | 2.31 / 2.36 uA | 1.42 us |
| ss_cold_hv | 0 / 0 | 14 ns | 49.98 / 49.99 % | 1.73 / 1.80 uA | 1.42 us |

The clock generator alone also ran on 20 mismatch samples at ff_hot with 1.62 V and at
ss_cold with 1.98 V, and at tt with a 30 % CLK duty: no missed toggle at the 2 us step on
any sample, none at either step on the nominal die, least gap 21 / 14 / 17 ns
(`signoff sim signoff/anicor.toml clkgen --corner ff_hot --at vdd=1.62`, `--corner ss_cold
--at vdd=1.98`, `--corner tt --at duty=0.3`, schematic core).

### The whole amplifier

| crossing | power | latch recovery | trim steps max / min | aol (stage 1) | pm_diff | pm_cm | start-up (1 us ramp) | noise at 10 kHz |
|---|---|---|---|---|---|---|---|---|
| ss_hot_hv | 172.4 uW | 26.0 us | 0.209 / 0.098 % | 85.9 dB (47.6) | 87.6 deg | 58.2 deg | 42.2 us | 63.8 nV/rtHz |
| ff_cold_lv | 130.0 uW | 17.0 us | no figure (see below) | 86.6 dB (48.9) | 87.6 deg | 50.6 deg | 24.8 us | 60.1 nV/rtHz |
| ss_lowrc | 131.0 uW | 22.2 us | 0.202 / 0.094 % | 87.3 dB (49.5) | 87.6 deg | 48.9 deg | 25.8 us | 60.9 nV/rtHz |
| ff_highrc | 171.3 uW | 19.9 us | 0.209 / 0.098 % | 84.4 dB (46.1) | 87.8 deg | 58.2 deg | 36.0 us | 65.5 nV/rtHz |
| ff_hot_lv | 155.7 uW | 17.4 us | 0.207 / 0.096 % | 81.9 dB (44.0) | 87.7 deg | 54.3 deg | 27.7 us | 63.6 nV/rtHz |
| ss_cold_hv | 141.1 uW | 26.8 us | 0.208 / 0.098 % | 87.4 dB (49.3) | 87.8 deg | 55.5 deg | 35.4 us | 62.7 nV/rtHz |

| crossing | chopped gain (code 32) |
|---|---|
| ss_hot_hv | 99.46 V/V |
| ff_cold_lv | 101.21 V/V |
| ss_lowrc | 101.07 V/V |
| ff_highrc | 99.16 V/V |
| ff_hot_lv | 99.93 V/V |
| ss_cold_hv | 100.29 V/V |

dc at ss_hot_hv, five samples: residual offset 0.19 to 0.66 uV, chopped gain 99.36 to
99.77 V/V, CMRR 109.5 to 140 dB.

What they show. Every figure meets the row it would have at a locked corner except one:
the trim-step bench at ff, 1.62 V, -40 C with low passives gives no valid step (largest
and smallest step 7.7e14 and -100 %, so one code's held gain read near zero). There every
code's operating point fell to ngspice's transient fallback after source stepping failed;
the cause is not found yet, and it stands in `signoff/pending` under `crossings`. The
open-loop gain at fast, hot and low supply, which missed 80 dB on the first cut (78.2 dB),
reads 81.9 dB (design notes 52). The lowest common-mode margin is 48.9 deg at slow, cold,
low supply with low passives. Power at the high-supply crossings (172.4 uW at ss, 1.98 V,
105 C) is above the tt row's figure but inside its 180 uW, which the specification asks at
tt only.
