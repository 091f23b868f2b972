* model_ac: closed-loop response of the held amplifier (CLK held low), differential input
* through the bridge's 1 k legs to OUTP - OUTN, at code {code}: the relative magnitude and
* phase at the chopping harmonics parameterise the attenuation model (anicor.attenuation).
* Writes model_ac.txt (frequency, real, imaginary) in the working folder; prints the held
* gain at 1 Hz. Run by anicor.model_bench; a plain deck, also usable alone.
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
ac dec 100 1 1g
let h = v(outp) - v(outn)
let held_vv = mag(h[0])
echo "held_vv = $&held_vv"
wrdata model_ac.txt h
.endc
