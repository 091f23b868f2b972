* zin: the input impedance that the input chopper presents, chopping, DC inputs.
* At each phase change the input chopper swaps the signal pair's gates SP/SN between INP
* and INN, so the charge on the pair's gate capacitance reverses twice a chopper period
* and the bridge delivers a mean current I = 2 f_chop Cg Vd (Cg the gate capacitance of
* one side, its gate-source and gate-body parts, the tail TA a differential ground):
* Zin = 1 / (2 f_chop Cg). By hand at tt, from the schematic's operating point (`@m[cgg]`
* of one unit of XM1A1, a scratch `.op` on the deck of `--schematic`): 0.132 pF a unit,
* 0.102 pF of it to the body (the tail: the pair sits in weak inversion), so Cg = 4 x 0.132
* = 0.53 pF a side and 1 / (2 x 10 kHz x 0.53 pF) = 94.5 Mohm. The bench reads 91.2 Mohm
* on the schematic (the TGs' junctions on SP/SN) and 80.8 Mohm with the core extracted
* (0.62 pF: SP's 62 fF of wiring and its coupling).
* One transient from the held-clock operating point, three segments of five chopper
* periods (0.5 ms): 0, +1 mV, -1 mV differential across the bridge, its common mode at
* VDD/2. The currents into INP and INN are the bridge sources' branch currents; their
* means are time-weighted (the running integral's differences) over the last four whole
* chopper periods of each segment, so every phase change's charge counts whole.
*   zin_mohm  = 2 mV / (Id(+1 mV) - Id(-1 mV)), Id = (I(INP) - I(INN)) / 2, the current
*               round the bridge; the 2 k of the legs (in series) is left in (< 1e-4 of it)
*   icm_pa    = I(INP) + I(INN) at zero input, the common-mode (bias) current drawn from
*               the bridge, positive into the macro: the TGs' junction leakage and their
*               charge injection's unbalance
*   id0_pa    = Id at zero input (the differential share of the same)
.include benches/drive.inc
* reltol 1e-4, as the psrr bench (design notes 76): at 1e-3 icm_pa read 39.50 pA at tt,
* 37.96 at 1e-4
.option reltol=1e-4
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm PWL(0 0 0.5m 0 0.501m 0.5m 1m 0.5m 1.001m -0.5m)
Vsn bcm bn PWL(0 0 0.5m 0 0.501m 0.5m 1m 0.5m 1.001m -0.5m)
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save i(Vsp) i(Vsn)
* max step 0.2 us. Checked at tt: zin_mohm 80.757 / 80.825, icm_pa 37.96 / 38.12 at a
* 0.2 / 0.1 us step
tran 0.2u 1.51m 0 0.2u
* Vsp's branch current flows from bp through the source: -i(Vsp) enters INP; Vsn's flows
* out of bn into INN
let iinp = -i(Vsp)
let iinn = i(Vsn)
let id = (iinp - iinn) / 2
let ic = iinp + iinn
* window means from the running integrals (the charge), read at the windows' ends by
* interpolation (meas avg takes the data points at or past its ends: design notes 75)
let qd = integ(id)
let qc = integ(ic)
meas tran qd01 find qd at=0.1m
meas tran qd05 find qd at=0.5m
meas tran qd06 find qd at=0.6m
meas tran qd10 find qd at=1.0m
meas tran qd11 find qd at=1.1m
meas tran qd15 find qd at=1.5m
meas tran qc01 find qc at=0.1m
meas tran qc05 find qc at=0.5m
let id0 = (qd05 - qd01) / 0.4m
let idp = (qd10 - qd06) / 0.4m
let idn = (qd15 - qd11) / 0.4m
let ic0 = (qc05 - qc01) / 0.4m
let zin_mohm = 2m / (idp - idn) / 1e6
let icm_pa = ic0 * 1e12
let id0_pa = id0 * 1e12
echo "zin_mohm = $&zin_mohm"
echo "icm_pa = $&icm_pa"
echo "id0_pa = $&id0_pa"
.endc
