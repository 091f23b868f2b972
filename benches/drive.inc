* Anicor bench surroundings, shared by the benches (architecture, section 5):
* - the bridge: legs BP/BN, each through 1 k into INP/INN; each bench sets BP and BN
* - CLK: 20 kHz square, 5 ns edges, duty {duty}, through 100 ohm (the cell divides by two);
*   a bench of the held (unchopped) amplifier sets clkrun=0 and CLK stays low throughout,
*   so that ngspice's transient fallback for a failed .op settles the held circuit too
* - VCM = VDD/2 from the chip through 10 k (a 20 k / 20 k divider on the bench supply VB)
* - TRIM pins from {code}, bit by bit, 0 or VB through 1 k
* - OUTP/OUTN each loaded with the next stage's 5 pF
* The bench supply VB feeds only the bench's own references, so the macro's supply
* current stays alone in Vdd. Each bench defines node vb and the macro supply vdd.
*
* The .op recipe of every bench, `optran 1 0 1 100n 200u 0` in its control section:
* Newton, then source stepping, then a 200 us transient (ngspice's default is 10 us).
* Gmin stepping is skipped: it can stop on the clock divider's metastable point (both
* phases low, both choppers open; design notes 25). The transient fallback is long enough
* for the CMFB's integrator to settle (a start-up takes up to ~40 us). The start-up bench
* keeps gmin stepping, for the reason it gives. The held-clock AC benches (loop, noise,
* cmgain, trimstep), which find an .op for every analysis, try dynamic gmin stepping first
* (`optran 1 1 1 100n 200u 0`): at ss_cold it converges in ~2 s where source stepping fails
* and the transient takes ~12 s, so a loop run fell from ~59 to ~6 s. Each checks that its
* .op is a true held state (benches/phase_guard.inc: every phase line within 10 % of a
* rail, exactly one phase on) and else finds it again by the recipe above; on
* the CI run's loop decks the two recipes agree within 0.002 dB of open-loop gain, 0.02 deg
* of phase margin and 5 uV of MID (design notes 91).
.include cells/anicor.sp
.param code=32 duty=0.5 fclk=20k clkrun=1
* A 1 Tohm shunt from every node to ground (1.6 pA at VDD, far below the junctions'
* leakage) gives the nodes held only by off transistors (the start-up keeper stack of the
* bias, the flip-flop's keeper legs) a DC path: without it ngspice's .op fails at ss_cold
* and falls back to a transient.
.option rshunt=1e12
Rsp bp inp 1k
Rsn bn inn 1k
Vclk clks 0 PULSE(0 {vdd*clkrun} 1u 5n 5n {duty/fclk-5n} {1/fclk})
Rclk clks clk 100
Rv1 vb vcm 20k
Rv2 vcm 0 20k
Vt0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k
Cnp outp 0 5p
Cnn outn 0 5p
Xdut inp inn outp outn vcm clk trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 anicor
