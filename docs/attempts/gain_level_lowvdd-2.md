# gain_level_lowvdd, attempt 2: longer NMOS drivers in stage 2

Row: the chopped gain at 12 mV in within +-0.1 % of its 1 mV value at ff, 1.62 V, 105 C
(bench `level`, `--corner ff_hot --at vdd=1.62`). Before: -0.143 % (dev_12mv_pct, on the
circuits with the common-mode neutralisation and the start-up of design notes 94 and 96;
held .dc sweep -0.213 %).

Why: the NMOS end of the swing (0.18 V at 105 C) limits stage 2 at 12 mV in: the driver's
gds/Id is ~0.3 /V there against 0.1 /V at mid swing, for every w=64..256 at l=1..2 at the
same current; only a longer driver at the same W/L lowers it (characterised alone: w=256
l=4 -27 %). The neutralisation of note 94 raised pm_cm to 56 deg at least, so the gate
capacitance on G1 that the first attempt could not afford was tried.

Change tried (cells/anicor_amp.sp, XM6A/XM6B): w=128 l=2 and w=256 l=4 in place of w=64
l=1.

Result (scratch decks of the signoff run's deck, extracted core, chopped / held
dev_12mv_pct): w=128 l=2 -0.189 / -0.227 %; w=256 l=4 -0.308 / -0.226 %. Worse: G1 falls
30 / 39 mV, so the first-stage loads lose what the driver gains (held no better), and
the driver's gate (~1.5 / ~6 pF on G1) divides the chopper-edge kick that the coupler
hands to PGA/PGB, so the push of design notes 84 weakens (chopped share +0.07 -> +0.04 ->
-0.08 points).
