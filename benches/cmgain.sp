* cmgain: the held gain against the bridge's common mode (review of the first cut, C2).
* Held chopper (CLK low throughout), mid code, VCM = VDD/2 from the chip as in every bench;
* the bridge's common mode is VDD/2, +50 mV and -50 mV (and, printed only, +-100 mV).
* The held gain is the small-signal gain |OUTP - OUTN| / |BP - BN| at 0.1 Hz about each
* case's operating point, as trimstep reads it (a difference of two DC operating points
* carries mV of error at ngspice's tolerances).
* Prints dgain_pos_pct, dgain_neg_pct (the change against the VDD/2 case, in %) and
* dgain_max_pct (the larger magnitude); g_cm0_vv, and dgain_pos100_pct / dgain_neg100_pct.
* cases=1 runs the VDD/2 case alone and prints g_cm0_vv only: the held gain of a die, whose
* spread over mismatch samples is the die-to-die gain scale (row gain_scale_sigma, review
* of the built specification D1: the two tails' current ratio sets it).
.include benches/drive.inc
.param clkrun=0 cases=5
.csparam ncases={cases}
* the small signal depends on the operating point through the open-loop gain: reltol 1e-5
* as in trimstep, where 1e-3 moved G by up to +-0.1 % at ss_cold
.option reltol=1e-5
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
* (source stepping, then the transient), and checked again; at each common mode, before its ac
* the clock is held low throughout (clkrun=0 above)
let vh = @vdd[dc] / 2
let dcm = vector(5)
let dcm[1] = 0.05
let dcm[2] = -0.05
let dcm[3] = 0.1
let dcm[4] = -0.1
let g = vector(5)
let cmout = vector(5)
let k = 0
while k < ncases
  let vb0 = vh + dcm[k]
  alter @Vbcm[dc] = $&vb0
  optran 1 1 1 100n 200u 0
  op
.include benches/phase_guard.inc
  if phase_ok = 0
    optran 1 0 1 100n 200u 0
    op
.include benches/phase_guard.inc
  end
  if phase_ok = 0
    echo "cmgain bench: the held clock is not at its rails with one phase on"
    quit 1
  end
  ac lin 1 0.1 0.1
  let g[k] = mag(v(outp) - v(outn))
  destroy
  let k = k + 1
end
let g_cm0_vv = g[0]
echo "g_cm0_vv = $&g_cm0_vv"
if ncases < 5
  quit 0
end
let dgain_pos_pct = (g[1] / g[0] - 1) * 100
let dgain_neg_pct = (g[2] / g[0] - 1) * 100
let dgain_max_pct = abs(dgain_pos_pct)
if abs(dgain_neg_pct) > dgain_max_pct
  let dgain_max_pct = abs(dgain_neg_pct)
end
let dgain_pos100_pct = (g[3] / g[0] - 1) * 100
let dgain_neg100_pct = (g[4] / g[0] - 1) * 100
echo "dgain_pos_pct = $&dgain_pos_pct"
echo "dgain_neg_pct = $&dgain_neg_pct"
echo "dgain_max_pct = $&dgain_max_pct"
echo "dgain_pos100_pct = $&dgain_pos100_pct"
echo "dgain_neg100_pct = $&dgain_neg100_pct"
.endc
