* noise: input-referred noise density at 10 kHz, an estimate from .noise with the
* choppers held in one phase (CLK held low). ngspice has no periodic noise analysis and its
* devices are silent in transient, so the chopped noise is not simulated: this is the
* held amplifier's density at the chopping frequency, where the chopper moves the signal.
* It includes the bridge's two 1 k legs. The main contributors at 10 kHz are printed by
* group (signal pair, feedback pair, first-stage load, cascodes).
.include benches/drive.inc
.param clkrun=0
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm DC 0 AC 1
Vsn bcm bn DC 0
.control
set num_threads=1
* the .op recipe of every bench (benches/drive.inc says why)
optran 1 0 1 100n 200u 0
op
* the held clock must leave exactly one chopper phase on; any other .op is false
let phases_on = (v(xdut.ph1) gt v(vdd) / 2) + (v(xdut.ph2) gt v(vdd) / 2)
if phases_on <> 1
  echo "noise bench: held clock with $&phases_on phases on"
  quit 1
end
noise v(outp,outn) Vsp dec 10 1k 100k 1
setplot noise1
* dec 10 from 1 kHz: point 10 is 10 kHz
let f10 = frequency[10]
echo "f_hz = $&f10"
if abs(f10 - 10k) > 1
  echo "noise bench: point 10 is not at 10 kHz"
  quit 1
end
let gain = onoise_spectrum[10] / inoise_spectrum[10]
let vn_nv = inoise_spectrum[10] * 1e9
echo "vn_nv = $&vn_nv"
echo "gain_noise_vv = $&gain"
* contributors, input-referred, in nV/rtHz (root of the summed squares of each group)
let pair_sig = sqrt(onoise.m.xdut.xcore.xm1a1.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1a2.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1a3.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1a4.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1b1.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1b2.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1b3.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm1b4.msky130_fd_pr__pfet_01v8_lvt[10]^2) / gain * 1e9
echo "pair_sig_nv = $&pair_sig"
let pair_fb = sqrt(onoise.m.xdut.xcore.xm2a1.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2a2.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2a3.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2a4.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2b1.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2b2.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2b3.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xcore.xm2b4.msky130_fd_pr__pfet_01v8_lvt[10]^2) / gain * 1e9
echo "pair_fb_nv = $&pair_fb"
let load = sqrt(onoise.m.xdut.xamp.xlc1a.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc1b.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc1c.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc1d.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc1e.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc1f.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc2a.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc2b.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc2c.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc2d.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc2e.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlc2f.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlf1a.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlf1b.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlf2a.msky130_fd_pr__nfet_01v8[10]^2 + onoise.m.xdut.xamp.xlf2b.msky130_fd_pr__nfet_01v8[10]^2) / gain * 1e9
echo "load_nv = $&load"
let cascode = sqrt(onoise.m.xdut.xamp.xmca.msky130_fd_pr__pfet_01v8_lvt[10]^2 + onoise.m.xdut.xamp.xmcb.msky130_fd_pr__pfet_01v8_lvt[10]^2) / gain * 1e9
echo "cascode_nv = $&cascode"

.endc
