* psrr: power-supply rejection, input-referred, on a mismatch sample (a symmetric nominal
* die shows none: its supply moves OUTP and OUTN alike).
* The supply steps are applied to the macro's VDD together with the bench supply VB, so VCM
* (VDD/2 from the chip) and the trim pins follow the supply as on the chip; the bridge and
* its common mode do not move.
* 1. DC, chopped: one transient from the held-clock operating point, four segments of five
*    chopper periods (0.5 ms): 0; +1 mV differential; 0 with VDD + 50 mV; 0 with VDD - 50 mV
*    (1 us supply edges). Means of OUTP - OUTN over the last four whole chopper periods of
*    each segment, time-weighted: differences of its running integral (integ), read at the
*    windows' ends by interpolation.
*      gain_vv      = (mean(+1 mV) - mean(0)) / 1 mV, the chopped gain
*      psrr_dc_db   = 20 log10(0.1 V / |dVin|), dVin = (mean(+50 mV) - mean(-50 mV)) / gain,
*                     the input-referred change for the 100 mV step, floored at 1e-7 of
*                     the step (the figure reads at most 140 dB)
*      psrr_pos_db, psrr_neg_db: each 50 mV step alone against mean(0)
*    At ss_cold (1.62 V) the -50 mV step, and at ff_hot (1.98 V) the +50 mV step, leave
*    the rated supply range by 50 mV; psrr_pos_db and psrr_neg_db show each side alone.
* 2. DC to 10 kHz, held-clock estimate: an .ac with the choppers held in one phase (CLK held
*    low, clkrun=0), AC on VDD and VB, divided by the held differential gain (AC on the
*    bridge) at the same frequency. This is the unchopped amplifier: at DC chopping moves
*    the core's supply-induced error to 10 kHz, so the chopped DC figure above is the one
*    that holds at DC. The held figure near 10 kHz is what the chopper demodulates into the
*    signal band: supply ripple at 10 kHz +- f lands at f, scaled by 2/pi (the fundamental
*    of the square-wave demodulation).
*      psrr_ac_1_db, psrr_ac_100_db, psrr_ac_1k_db, psrr_ac_10k_db at 1 Hz .. 10 kHz,
*      psrr_ac_min_db, the least over 1 Hz .. 10 kHz
.include benches/drive.inc
* reltol 1e-4: at ngspice's default 1e-3 the chopped means carry ~0.3 uV (input-referred)
* of solver error, which read psrr_dc_db as 110.3 dB on tt sample 1 against 134.8 dB at
* 1e-4 (design notes 76)
.option reltol=1e-4
Vdd vdd 0 PWL(0 {vdd} 1m {vdd} 1.001m {vdd+0.05} 1.5m {vdd+0.05} 1.501m {vdd-0.05}) AC 0
Vb vb 0 PWL(0 {vdd} 1m {vdd} 1.001m {vdd+0.05} 1.5m {vdd+0.05} 1.501m {vdd-0.05}) AC 0
Vbcm bcm 0 {vdd/2}
Vsp bp bcm PWL(0 0 0.5m 0 0.501m 0.5m 1m 0.5m 1.001m 0) AC 0
Vsn bcm bn PWL(0 0 0.5m 0 0.501m 0.5m 1m 0.5m 1.001m 0)
.control
set num_threads=1
* ---- 2. held clock first (a run keeps its mismatch across alterparam and reset)
alterparam clkrun = 0
reset
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
op
let phases_on = (v(xdut.ph1) gt v(vdd) / 2) + (v(xdut.ph2) gt v(vdd) / 2)
if phases_on <> 1
  echo "psrr bench: held clock with $&phases_on phases on"
  quit 1
end
alter @Vdd[acmag] = 1
alter @Vb[acmag] = 1
ac dec 10 1 10k
let hs = mag(v(outp) - v(outn))
set acs = "$curplot"
alter @Vdd[acmag] = 0
alter @Vb[acmag] = 0
alter @Vsp[acmag] = 1
ac dec 10 1 10k
let hg = mag(v(outp) - v(outn))
let psrr_ac = db(hg / {$acs}.hs)
meas ac psrr_ac_1_db find psrr_ac at=1
meas ac psrr_ac_100_db find psrr_ac at=100
meas ac psrr_ac_1k_db find psrr_ac at=1k
meas ac psrr_ac_10k_db find psrr_ac at=10k
let psrr_ac_min_db = vecmin(psrr_ac)
let g_held_vv = hg[0]
* carried into the transient's plot as strings (a vector stays with its own plot)
set s1 = "$&psrr_ac_1_db"
set s100 = "$&psrr_ac_100_db"
set s1k = "$&psrr_ac_1k_db"
set s10k = "$&psrr_ac_10k_db"
set smin = "$&psrr_ac_min_db"
set sg = "$&g_held_vv"
* ---- 1. chopped
alterparam clkrun = 1
reset
optran 1 0 1 100n 200u 0
save v(outp) v(outn)
* max step 0.2 us, as the dc bench (design notes 57). Checked: psrr_dc_db of tt sample 1
* 134.83 dB, 134.83 at 0.1 us, 134.95 at 0.05 us, 134.83 at 0.1 us and reltol 1e-5; of
* ss_cold sample 4 (the least) 114.57 dB, 114.62 at 0.1 us, 114.69 at reltol 1e-5
tran 0.2u 2.01m 0 0.2u
let vd = v(outp) - v(outn)
* window means from the running integral, read at the window's ends by interpolation
* (meas avg takes the data points at or past its ends: design notes 75)
let cvd = integ(vd)
meas tran c01 find cvd at=0.1m
meas tran c05 find cvd at=0.5m
meas tran c06 find cvd at=0.6m
meas tran c10 find cvd at=1.0m
meas tran c11 find cvd at=1.1m
meas tran c15 find cvd at=1.5m
meas tran c16 find cvd at=1.6m
meas tran c20 find cvd at=2.0m
let m0 = (c05 - c01) / 0.4m
let mg = (c10 - c06) / 0.4m
let mh = (c15 - c11) / 0.4m
let ml = (c20 - c16) / 0.4m
let gain_vv = (mg - m0) / 1m
let dvin = abs(mh - ml) / gain_vv
let dvf = dvin
if dvf < 0.1 * 1e-7
  let dvf = 0.1 * 1e-7
end
let psrr_dc_db = 20 * log10(0.1 / dvf)
let dvp = abs(mh - m0) / gain_vv
if dvp < 0.05 * 1e-7
  let dvp = 0.05 * 1e-7
end
let psrr_pos_db = 20 * log10(0.05 / dvp)
let dvn = abs(ml - m0) / gain_vv
if dvn < 0.05 * 1e-7
  let dvn = 0.05 * 1e-7
end
let psrr_neg_db = 20 * log10(0.05 / dvn)
let vos_uv = m0 / gain_vv * 1e6
echo "gain_vv = $&gain_vv"
echo "vos_uv = $&vos_uv"
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_pos_db = $&psrr_pos_db"
echo "psrr_neg_db = $&psrr_neg_db"
echo "g_held_vv = $sg"
echo "psrr_ac_1_db = $s1"
echo "psrr_ac_100_db = $s100"
echo "psrr_ac_1k_db = $s1k"
echo "psrr_ac_10k_db = $s10k"
echo "psrr_ac_min_db = $smin"
.endc
