* gain: chopped closed-loop gain, 1 mV at 100 Hz through the bridge's 1 k legs, mid code.
* OUTP-OUTN is projected on sin and cos by trapezoidal (time-weighted) integrals over
* exactly one signal period (10 ms = 100 chopper periods) after 1 ms of settling.
* gain_vv is the signed in-phase term: swapped demodulation reads about -100 and fails.
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm SIN(0 0.5m 100)
Vsn bcm bn SIN(0 0.5m 100)
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(outp) v(outn)
* max step 2 us: the chopped gain reads 100.34 V/V, against 100.37 V/V at 1 us (0.03 %,
* `signoff sim signoff/anicor.toml gain --corner tt`, both steps), far inside its rows
tran 2u 11m 0 2u
let vd = v(outp) - v(outn)
let ps = vd * sin(2*pi*100*time)
let pc = vd * cos(2*pi*100*time)
meas tran ips integ ps from=1m to=11m
meas tran ipc integ pc from=1m to=11m
* amplitude = integral / (T/2); the input amplitude is 1 mV
let gain_vv = ips / 5m / 1m
let quad_vv = ipc / 5m / 1m
let err_pct = (gain_vv / 100 - 1) * 100
echo "gain_vv = $&gain_vv"
echo "quad_vv = $&quad_vv"
echo "err_pct = $&err_pct"
.endc
