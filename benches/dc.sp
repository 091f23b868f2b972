* dc: residual offset and CMRR of one mismatch sample (signoff draws the sample).
* One transient from the held-chopper operating point (CLK low at the .op), four segments
* of five chopper periods (0.5 ms) each: 0, +1 mV, -1 mV differential, then CM + 0.1 V.
* Means are time-weighted (meas avg) over the last four whole chopper periods of each
* segment, so the ripple of the chopped offset averages out.
*   gain        = (mean(+1 mV) - mean(-1 mV)) / 2 mV
*   residual_uv = mean(0) / gain, input-referred, in uV
*   cmrr_db     = 20 log10(gain / A_cm), A_cm = |mean(CM) - mean(0)| / 0.1 V, with A_cm
*                 floored at gain * 1e-7 (so cmrr_db reads at most 140 dB, and log10 never
*                 sees zero)
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 PWL(0 {vdd/2} 1.5m {vdd/2} 1.501m {vdd/2+0.1})
Vsp bp bcm PWL(0 0 0.5m 0 0.501m 0.5m 1m 0.5m 1.001m -0.5m 1.5m -0.5m 1.501m 0)
Vsn bcm bn PWL(0 0 0.5m 0 0.501m 0.5m 1m 0.5m 1.001m -0.5m 1.5m -0.5m 1.501m 0)
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(outp) v(outn)
* max step 0.2 us, for the residual offset's accuracy: at 1 us the residual of tt sample 2
* read -7.45 uV against 0.03 uV at 0.2 us (the chopped gain moved by 0.02 %), a spread
* the offset row's +-100 uV could absorb but the 20-sample figures should not carry
* (`signoff sim signoff/anicor.toml dc --corner tt`, both steps)
tran 0.2u 2m 0 0.2u
let vd = v(outp) - v(outn)
meas tran m0 avg vd from=0.1m to=0.5m
meas tran mp avg vd from=0.6m to=1.0m
meas tran mn avg vd from=1.1m to=1.5m
meas tran mc avg vd from=1.6m to=2.0m
let gain_vv = (mp - mn) / 2m
let residual_uv = m0 / gain_vv * 1e6
let acm = abs(mc - m0) / 0.1
let acmf = acm
if acm < gain_vv * 1e-7
  let acmf = gain_vv * 1e-7
end
let cmrr_db = 20 * log10(gain_vv / acmf)
echo "gain_vv = $&gain_vv"
echo "residual_uv = $&residual_uv"
echo "cmrr_db = $&cmrr_db"
.endc
