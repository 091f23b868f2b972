* trimstep: held-chopper gain at each of the 64 codes (CLK held low), as the small-signal
* gain |OUTP - OUTN| / |BP - BN| at 0.1 Hz (far below the loop's corner, so the DC gain)
* about each code's operating point. A difference of two DC operating points is not used:
* at ngspice's tolerances the ~1 V nodes carry mV of error, which read as +-0.2 % of gain
* between adjacent codes at ss_cold.
* Prints the largest and the smallest relative step between adjacent codes, in %
* (the smallest must stay above 0: the trim is monotonic), and G at codes 0, 32, 63.
.include benches/drive.inc
.param clkrun=0
* The small-signal gain depends on the operating point through the open-loop gain: at
* ngspice's default reltol (1e-3) Newton stops with node errors that move G by up to
* +-0.1 % from code to code at ss_cold (steps of 0.02..0.29 % read on a smooth law).
* reltol = 1e-5 makes the law smooth (steps 0.097..0.204 % at ss_cold, by hand).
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
* (source stepping, then the transient), and checked again; at each code, before its ac
* the clock is held low throughout (clkrun=0 above)
let g = vector(64)
let c = 0
while c < 64
  alterparam code = $&c
  reset
* reset restores ngspice's default optran (10 us, gmin stepping on): set it again
  optran 1 1 1 100n 200u 0
  op
.include benches/phase_guard.inc
  if phase_ok = 0
    optran 1 0 1 100n 200u 0
    op
.include benches/phase_guard.inc
  end
  if phase_ok = 0
    echo "trimstep bench: the held clock is not at its rails with one phase on at code $&c"
    quit 1
  end
  ac lin 1 0.1 0.1
  let g[c] = mag(v(outp) - v(outn))
  destroy
  let c = c + 1
end
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = (g[k + 1] / g[k] - 1) * 100
  let k = k + 1
end
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let g0 = g[0]
let g32 = g[32]
let g63 = g[63]
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "g_code0_vv = $&g0"
echo "g_code32_vv = $&g32"
echo "g_code63_vv = $&g63"
.endc
