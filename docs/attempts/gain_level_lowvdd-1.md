# gain_level_lowvdd, attempt 1: stage 2's PMOS sources at a lower current density

Row: the chopped gain at 12 mV in within +-0.1 % of its 1 mV value at ff, 1.62 V, 105 C
(bench `level`, `signoff sim signoff/anicor.toml level --corner ff_hot --at vdd=1.62`).
Before: -0.142 % (dev_12mv_pct, commit f99290a, extracted core).

Cause found (held `.dc` sweep with device probes, scratch): at 12 mV in the core outputs
reach 0.181 and 1.434 V. The PMOS sources (8 units a side, pfet_01v8 w=8 l=2 at 2.7 uA)
sit 0.186 V below VDD against a Vdsat of 0.153 V (gds 1.51 uS a unit against 0.03 at mid
swing); the NMOS driver at 0.181 V reads 8.0 uS (2.2 at mid swing); stage 2's gain falls
from 79 to 24 (high side) and 35 (low side); stage 1 keeps its room. Held -0.213 %.

Change tried (cells/anicor_amp.sp, on f99290a): the PMOS sources at a quarter of IBP's
density, 32 units w=8 l=2 a side, their gates returned to a local diode PS (pfet w=16 l=2
fed 1 uA by an nfet w=2 l=16 from NF) in place of IBP; +1 uA at tt.

Result (signoff, extracted core): dev_12mv_pct -0.122 % at ff, 1.62 V, 105 C; gain_level
0.099 % at ss_cold (0.079 before), 0.017 % at ff_hot; aol_ff_lowvdd 80.75 dB; power
162.6 uW; pm_cm at ss_cold_lowrc 35.8 deg (38.85 on the same parent). Variants on scratch
decks: 16 units at half density -0.120 %; 16 units w=12 l=1.5 -0.126 %; with a w=48 l=1
driver -0.110 %; a 3 pF coupler -0.128 %. Not a fix: the row stays missed, and the 4x
gate area on PGA/PGB weakens the chopper-edge push (design notes 84) at ss_cold and costs
common-mode margin.
