* noise: input-referred noise density at 10 kHz, an estimate from .noise with the
* choppers held in one phase (CLK held low). ngspice has no periodic noise analysis and its
* devices are silent in transient, so the chopped noise is not simulated: this is the
* held amplifier's density at the chopping frequency, where the chopper moves the signal.
* It includes the bridge's two 1 k legs. Two groups of contributors at 10 kHz are printed,
* the first-stage load and the cascodes of anicor_amp, and the rest (root of the difference
* of squares: the core's pairs and tails, the bridge's legs and every other block). The
* core is simulated extracted, whose devices are renumbered, so its own devices are not
* named here; their shares come from a run on the schematic (`--schematic`, outside CI,
* docs/sweeps.md).
.include benches/drive.inc
.param clkrun=0
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vbcm bcm 0 {vdd/2}
Vsp bp bcm DC 0 AC 1
Vsn bcm bn DC 0
.control
* the phase nodes of the guard (benches/phase_guard.inc) are inside the macro
set php = "xdut."
set num_threads=1
* the .op recipe of the held-clock benches (benches/drive.inc says why): dynamic gmin
* stepping first, then source stepping, then the 200 us transient; if the .op so found is
* not a true held state (benches/phase_guard.inc: gmin stepping can stop on the divider's
* metastable point, design notes 25), the .op is found again by the recipe of every bench
* (source stepping, then the transient), and checked again
optran 1 1 1 100n 200u 0
op
.include benches/phase_guard.inc
if phase_ok = 0
  optran 1 0 1 100n 200u 0
  op
.include benches/phase_guard.inc
end
* the held clock must leave exactly one chopper phase on, every phase line at a rail; any
* other .op is false
if phase_ok = 0
  echo "noise bench: the held clock is not at its rails with one phase on"
  quit 1
end
* 10 Hz to 1 MHz: the datasheet plots the whole density (noise_spectrum.txt, written in
* the working folder); the figures are read at 10 kHz
noise v(outp,outn) Vsp dec 10 10 1meg 1
setplot noise1
* dec 10 from 10 Hz: point 30 is 10 kHz
let f10 = frequency[30]
echo "f_hz = $&f10"
if abs(f10 - 10k) > 1
  echo "noise bench: point 30 is not at 10 kHz"
  quit 1
end
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
let gain = onoise_spectrum[30] / inoise_spectrum[30]
let vn_nv = inoise_spectrum[30] * 1e9
echo "vn_nv = $&vn_nv"
echo "gain_noise_vv = $&gain"
* contributors of anicor_amp, input-referred, in nV/rtHz (root of the summed squares of a group)
let load = sqrt(onoise.m.xdut.xamp.xlc1a.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc1b.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc1c.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc1d.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc1e.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc1f.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc2a.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc2b.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc2c.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc2d.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc2e.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlc2f.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlf1a.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlf1b.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlf2a.msky130_fd_pr__nfet_01v8[30]^2 + onoise.m.xdut.xamp.xlf2b.msky130_fd_pr__nfet_01v8[30]^2) / gain * 1e9
echo "load_nv = $&load"
let cascode = sqrt(onoise.m.xdut.xamp.xmca.msky130_fd_pr__pfet_01v8_lvt[30]^2 + onoise.m.xdut.xamp.xmcb.msky130_fd_pr__pfet_01v8_lvt[30]^2) / gain * 1e9
echo "cascode_nv = $&cascode"
let rest = sqrt(vn_nv^2 - load^2 - cascode^2)
echo "rest_nv = $&rest"

.endc
