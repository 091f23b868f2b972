* clkgen: the chopper clock generator alone, on the real chopper gates, counting its toggles
* Load: an anicor_core instance on PH1/PH1B/PH2/PH2B (its 16 TG gates, at the channel
* levels of a running chopper) plus the top level's 40 fF of routing a line. The core, not
* the whole amplifier: the gates and their channel levels are what loads the clock, and
* the core alone runs the two 2 ms transients (one of them at 20 ns steps) several times
* faster than the whole amplifier would. Its other ports get sane DC: IBP from an
* anicor_bias instance; INP/INN at VDD/2 through the bridge's 1 k; FBP/FBN at VDD/2
* through 5 k (the divider's tap resistance); OP/ON at VDD/2 through 10 k (stage 2's
* output resistance, order of magnitude); OUTP/OUTN with the next stage's 5 pF; D1/D2,
* the summed pair drains, each into 30 k to VSS (16 uA: ~0.5 V, the level at which the
* cascodes of anicor_amp hold them).
* CLK as in benches/drive.inc: 20 kHz, 5 ns edges, duty {duty}, through 100 ohm.
* Two transients of 40 CLK periods: at the benches' ordinary maximum step (2 us) and at
* 20 ns. In each, the window of CLK rising edge k (k = 1..39; edge 0 at 1 us, from the
* .op state, is not counted) runs from 0.2 T before that edge to 0.2 T before the next
* one, so it holds the rising edge and the falling edge of that CLK period whatever the
* duty (30..70 %). PH1 and PH2 must each cross VDD/2 exactly once in each window.
*   missed_2us, missed_20ns = sum over the 39 windows of max(|n1 - 1|, |n2 - 1|), n1 and n2
*     the crossings of PH1 and PH2 in the window (a missed toggle and an extra one both
*     count)
*   gap_ns   = the smallest non-overlap gap (PH1 and PH2 both below VDD/2) of the 20 ns
*     run, from interpolated crossings; ngspice's step control takes steps of well under
*     1 ns through the edges there (checked against a 0.1 ns maximum step)
*   delay_ns = PH1's crossing of VDD/2 after CLK rising edge 2, 2 us run (an analog figure
*     that mismatch moves, printed beside the count)
*   duty1_pct, duty2_pct = share of time PH1 (PH2) is above VDD/2, 20 ns run, over the
*     last 38 CLK periods (19 whole chopper periods)
* fine = 0 leaves the 20 ns run out (20 mismatch samples in minutes); the gap and duty
* figures then are not printed.
* Each transient starts from the .op of benches/drive.inc's recipe (Newton, then source
* stepping, then a 200 us transient), CLK low. It must be a rail state: if at t = 0 one
* phase is not above 0.9 VDD and the other below 0.1 VDD (the divider's metastable point
* leaves both low), that run's count is not printed.
* A figure that cannot be computed is not printed.
.param duty=0.5 fclk=20k fine=1
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n {duty/fclk-5n} {1/fclk})
Rclk clks clk 100
Xclk clk ph1 ph1b ph2 ph2b vdd 0 anicor_clkgen
* the load: the chopper core and the top level's routing on each phase line
Cw1 ph1 0 40f
Cw1b ph1b 0 40f
Cw2 ph2 0 40f
Cw2b ph2b 0 40f
Xcore inp inn fbp fbn d1 d2 op on outp outn ph1 ph1b ph2 ph2b ibp vdd 0 anicor_core
Xbias ibp ibn vdd 0 anicor_bias
Vm vm 0 {vdd/2}
Rinp inp vm 1k
Rinn inn vm 1k
Rfbp fbp vm 5k
Rfbn fbn vm 5k
Rop op vm 10k
Ron on vm 10k
Cop outp 0 5p
Con outn 0 5p
Rd1 d1 0 30k
Rd2 d2 0 30k
* half the supply, the CLK period and the fine switch as node voltages, for the control section
Vh nh 0 {vdd/2}
Vt nt 0 {1/fclk}
Vf nf 0 {fine}
.control
set num_threads=1
let nwin = 39
* ---- the two counting runs: max step 2 us, then 20 ns ----
let fine = 1
optran 1 0 1 100n 200u 0
foreach step 2u 20n
 let st = $step
 if st > 1u | fine > 0.5
  save v(ph1) v(ph2) v(nh) v(nt) v(nf)
  tran $step 2.001m 0 $step
  let fine = v(nf)[0]
  let vh = v(nh)[0]
  let tclk = v(nt)[0]
  let np = length(time)
  let b1 = v(ph1) gt vh
  let b2 = v(ph2) gt vh
  * a crossing between sample i-1 and i, stamped with the time of sample i
  let c1 = abs(b1[1,np-1] - b1[0,np-2])
  let c2 = abs(b2[1,np-1] - b2[0,np-2])
  let tc = time[1,np-1]
  let missed = 0
  let k = 1
  repeat 39
    let lo = 1u + (k - 0.2) * tclk
    let hi = lo + tclk
    let inw = (tc gt lo) * (tc le hi)
    let n1 = floor(mean(c1 * inw) * length(inw) + 0.5)
    let n2 = floor(mean(c2 * inw) * length(inw) + 0.5)
    let e1 = abs(n1 - 1)
    let e2 = abs(n2 - 1)
    if e1 > e2
      let missed = missed + e1
    else
      let missed = missed + e2
    end
    let k = k + 1
  end
  * the .op's state: one phase at a rail high, the other at a rail low
  let p1 = v(ph1)[0]
  let p2 = v(ph2)[0]
  let rail = ((p1 gt 1.8*vh) * (p2 lt 0.2*vh)) + ((p2 gt 1.8*vh) * (p1 lt 0.2*vh))
  let st = $step
  if rail > 0.5
    if st > 1u
      echo "missed_2us = $&missed"
      * an analog figure beside the count: PH1's delay after the third CLK rising edge
      let te2 = 1u + 2 * tclk
      let tp = 0
      meas tran tp when v(ph1)=$&vh cross=1 td=$&te2
      if tp > te2
        let delay_ns = (tp - te2) * 1e9
        echo "delay_ns = $&delay_ns"
      end
    else
      echo "missed_20ns = $&missed"
    end
  else
    echo "no count: the .op is not a rail state (ph1 $&p1, ph2 $&p2)"
  end
 end
end
if fine > 0.5
* ---- gap and duty from the 20 ns run (the current plot) ----
* g < 0 while both phases are below VDD/2; each gap is one fall of g through 0 followed by
* one rise. Over windows 1..39 (each holds one phase change) the smallest gap is kept.
let g = v(ph1) - vh
let g2 = v(ph2) - vh
let gm = (g + g2 + abs(g - g2)) / 2
let gapmin = 1
let ngap = 0
let k = 1
repeat 39
  let lo = 1u + (k - 0.2) * tclk
  let ts = -1
  let te = -1
  meas tran ts when gm=0 fall=1 td=$&lo
  if ts > lo
    meas tran te when gm=0 rise=1 td=$&ts
    if te > ts
      if te - ts < gapmin
        let gapmin = te - ts
      end
      let ngap = ngap + 1
    end
  end
  let k = k + 1
end
if ngap = 39
  let gap_ns = gapmin * 1e9
  echo "gap_ns = $&gap_ns"
end
let t1 = 1u + 2 * tclk
let t2 = 1u + 40 * tclk
meas tran h1 avg b1 from=$&t1 to=$&t2
meas tran h2 avg b2 from=$&t1 to=$&t2
let duty1_pct = h1 * 100
let duty2_pct = h2 * 100
echo "duty1_pct = $&duty1_pct"
echo "duty2_pct = $&duty2_pct"
end
.endc
