# gain_level_lowvdd, attempt 3: more first-stage gain, with the low-density sources

Row: the chopped gain at 12 mV in within +-0.1 % of its 1 mV value at ff, 1.62 V, 105 C
(bench `level`, `--corner ff_hot --at vdd=1.62`). Before: -0.143 % (the circuits of design
notes 94 and 96).

Why: the compression's share goes as one over the first stage's gain; G1's 1.0 to 1.2 uS
is mostly the CMFB-controlled loads (six nfet w=1.5 l=6 a side). Longer loads at the same
W/L raise stage 1.

Changes tried (cells/anicor_amp.sp and the VCMFB diode in cells/anicor_cmfb.sp): the CMFB
loads and the diode at w=3 l=12, alone and with attempt 1's quarter-density sources; then
at w=2 l=8 with the quarter-density sources.

Result (scratch decks and, for the last, `signoff sim signoff/anicor.toml level --corner
ff_hot --at vdd=1.62` on that tree; extracted core): w=3 l=12 alone -0.122 % (held
-0.182, stage 1 +1.5 dB: aol at ff, 1.62 V 82.37 dB, but pm_cm at ss_cold_lowrc 32.7 deg
on a scratch loop run); with the sources -0.099 %; w=2 l=8 with the sources -0.0913 %
(held -0.129 %, aol_ff_lowvdd 81.87 dB) with pm_cm at ss_cold_lowrc code 63 45.19 deg
(`loop --corner ss_cold_lowrc,ff_hot --samples 0`), at its limit with nothing left for
the mismatch samples (the sources' 4x gate area on PGA/PGB reaches G1 through the coupler,
and the longer loads put 1.8x the gate area on the VCMFB line, the CM loop's second pole,
design notes 53). Not taken: the row's 0.1 % would be met by 0.009 points on the nominal
die while the locked pm_cm row would stand on 0.19 deg.
