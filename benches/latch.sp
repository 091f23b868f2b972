* latch: recovery from both core outputs at VDD (second design review, case 1: after a
* supply dip that turned the PMOS pairs off, OP = ON = VDD with the feedback pair off; the
* CMFB must cut each load below the signal pair's 8 uA for the outputs to come back).
* The transient starts from an operating point with OP and ON held at VDD (.ic), then
* releases them. Target as in startup: MID within {window} (10 mV) of VCM, holding until
* 200 us. A mismatch row widens the window to 50 mV: a sample's MID dips up to ~30 mV for
* ~1 us at each chopper phase change (ss_cold), which a 10 mV window reads as a miss at
* the last phase change; 50 mV is still far inside the failures it looks for: outputs
* held at VDD (MID ~0.8 V high) or a common-mode oscillation (MID swinging rail to rail).
* t_us: time of the last miss (0 if never missed); no value if still missed at the end.
.include benches/drive.inc
.param window=10m
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm 0
Vsn bcm bn 0
* the window as a node voltage, so that the control section can read the parameter
Vwin win 0 {window}
.ic v(xdut.op)={vdd} v(xdut.on)={vdd}
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
save v(xdut.mid) v(vcm) v(xdut.op) v(xdut.on) v(win)
* max step 0.5 us: t_us is read to about one step against a limit of 100 us (the step is
* not set by the clock generator, whose toggle no longer depends on it: rows clk_*)
tran 0.2u 200u 0 0.5u
let mid0 = v(xdut.mid)[0]
echo "mid_start = $&mid0"
let em = abs(v(xdut.mid) - v(vcm)) - v(win)
let n = length(em)
let elast = em[n - 1]
if elast < 0
  meas tran t_bad when em=0 cross=LAST
  let t_us = t_bad * 1e6
  echo "t_us = $&t_us"
end
.endc
