* power: supply power at the mid code, chopping, no signal: the macro's supply current
* (Vdd alone; the bench's references run from Vb) averaged over four whole chopper
* periods (time-weighted), times vdd, printed positive in uW.
.include benches/drive.inc
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm 0
Vsn bcm bn 0
* the supply value as a node voltage, for the control section
Vvd nvd 0 {vdd}
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save i(Vdd) v(nvd)
* max step 1 us: the figure is the mean supply current over 0.4 ms (eight CLK periods);
* the CLK edges are resolved by the source's breakpoints whatever the maximum step
tran 1u 0.6m 0 1u
meas tran iavg avg i(Vdd) from=0.2m to=0.6m
let p_uw = -iavg * v(nvd)[0] * 1e6
echo "p_uw = $&p_uw"
.endc
