* clkgen: the chopper clock generator alone, on the real chopper gates, counting its toggles
* Load: an anicor_core instance on PH1/PH1B/PH2/PH2B (its 16 TG gates, at the channel
* levels of a running chopper) plus the top level's 40 fF of routing a line. The core, not
* the whole amplifier: the gates and their channel levels are what loads the clock, and
* the core alone runs the three 2 ms transients (one of them at 20 ns steps) several times
* faster than the whole amplifier would. Its other ports get sane DC: IBP from an
* anicor_bias instance; INP/INN at VDD/2 through the bridge's 1 k; FBP/FBN at VDD/2
* through 5 k (the divider's tap resistance); OP/ON at VDD/2 through 10 k (stage 2's
* output resistance, order of magnitude); OUTP/OUTN with the next stage's 5 pF; D1/D2,
* the summed pair drains, each into 30 k to VSS (16 uA: ~0.5 V, the level at which the
* cascodes of anicor_amp hold them).
* CLK as in benches/drive.inc: 20 kHz, 5 ns edges, duty {duty}, through 100 ohm.
* Two transients of 40 CLK periods (the counting runs): at the benches' ordinary maximum
* step (2 us) and at 20 ns. In each, the window of CLK rising edge k (k = 1..39; edge 0 at
* 1 us, from the .op state, is not counted) runs from 0.2 T before that edge to 0.2 T
* before the next one, so it holds the rising edge and the falling edge of that CLK period
* whatever the duty (30..70 %). PH1 and PH2 must each cross VDD/2 exactly once in each
* window.
*   missed_2us, missed_20ns = sum over the 39 windows of max(|n1 - 1|, |n2 - 1|), n1 and n2
*     the crossings of PH1 and PH2 in the window (a missed toggle and an extra one both
*     count)
*   delay_ns = PH1's crossing of VDD/2 after CLK rising edge 2, 2 us run (an analog figure
*     that mismatch moves, printed beside the count)
*   duty1_pct, duty2_pct = share of time PH1 (PH2) is above VDD/2, 20 ns run, over the
*     last 38 CLK periods (19 whole chopper periods)
* A third transient of the same 40 periods, at a 2 us maximum step, reltol 1e-4 and trtol 1 (the
* edge run), measures the phase lines' edges and the non-overlap gap at each of the 39
* phase changes. In window k each of PH1, PH1B, PH2 and PH2B must cross VDD/2 exactly once
* (counted as above) and each phase must move against its complement, or neither edge_ns
* nor skew_ns is printed; PH1 and PH2 must each cross once, one falling and the other
* rising, or gap_ns is not printed.
*   edge_ns  = the slowest 10-90 % transition of PH1, PH1B, PH2 and PH2B over the 156
*     edges, rise or fall: the line's level at the window's start gives the direction, and
*     the edge runs from the first crossing of 10 % (rising; 90 % falling) after the
*     window's start to the first crossing of 90 % (10 %)
*   skew_ns  = the largest |t(PH at VDD/2) - t(PHB at VDD/2)| of PH1 against PH1B and PH2
*     against PH2B over the 78 pairs (PH1 rising against PH1B falling, and so on)
*   gap_ns   = the smallest non-overlap gap (PH1 and PH2 both below VDD/2) over the 39
*     phase changes: in each window, from the falling phase's crossing of VDD/2 to the
*     rising one's (PH1 falling to PH2 rising, or PH2 falling to PH1 rising); with one
*     crossing of each line in the window, both are below VDD/2 exactly between the two.
*     An overlap reads as a negative gap (both above VDD/2 for that long).
*   All three come from `meas tran ... trig ... targ`, each end a crossing interpolated
*     linearly between the two data points around it, the difference taken before the
*     result is rounded: a meas result keeps 7 significant digits, so a `when` time past
*     1 ms is rounded to 1 ns (design notes 83).
*   Why a run of its own: the edges take 0.1 to 0.2 ns, and at ngspice's default
*     tolerances (reltol 1e-3, trtol 7) one step of 1 to 1.5 ns spans a whole edge of both
*     lines, whatever the maximum step: measured in the 20 ns run, ss_cold read skew_ns
*     1.23 and edge_ns 3.03 (0.090 and 0.196 here), and a 1 ns maximum step still 0.84 ns
*     of skew (design notes 82); the gap, read there as the difference of two `when`
*     times, came out 18 / 25.7 / 14 ns at tt / ss_cold / ff_hot, where this run reads
*     19.30 / 27.32 / 15.29 (design notes 83). The two counting runs keep ngspice's
*     defaults, since their large steps across the CLK edges are what their rows test.
*   Step check, edge_ns / skew_ns of this run (at trtol 7, before note 89) against the same
*     run at a 20 ns maximum step: tt 0.1489 / 0.05701 against 0.1492 / 0.05700; ss_cold
*     0.1960 / 0.08983 against 0.1960 / 0.09005 (0.1959 / 0.09000 at 200 ns); ff_hot
*     0.1409 / 0.04514 against 0.1409 / 0.04514. Tolerance check: at reltol 1e-5, ss_cold
*     0.1941 / 0.08983. At trtol 1: tt 0.1478 / 0.05686, ss_cold 0.1942 / 0.08984, ff_hot
*     0.1398 / 0.04521 (`signoff sim signoff/anicor.toml clkgen --corner tt`, and
*     `--corner ss_cold,ff_hot --samples 0`).
*     gap_ns, count = 0: tt 19.300 against 19.300; ss_cold 27.321 against 27.325; ff_hot
*     15.292 against 15.296; at reltol 1e-5, ss_cold 27.352. Its 39 gaps in a run agree
*     within 17 ps.
*     The edge run costs 50 to 70 CPU-s, ~280 at a 20 ns maximum step.
*   trtol 1 (design notes 89): at ngspice's trtol 7, on some mismatch samples one step of
*     ~3 ns across the start of a few CLK edges (those of note 45) switched the whole chain
*     inside it, so that window's edge read the step, its skew low and its gap wrong.
* fine = 0 leaves the 20 ns run and the edge run out (20 mismatch samples in minutes); the
* gap, duty, edge and skew figures then are not printed. count = 0 leaves the two counting
* runs out, so the edge run alone runs (56 CPU-s a sample at tt, for the rows of skew and
* gap on mismatch samples); the missed counts, delay and duty are then not printed.
* Each transient starts from the .op of benches/drive.inc's recipe (Newton, then source
* stepping, then a 200 us transient), CLK low. In a counting run it must be a rail state:
* if at t = 0 one phase is not above 0.9 VDD and the other below 0.1 VDD (the divider's
* metastable point leaves both low), that run's count is not printed. The edge run needs
* no such check: its figures need one crossing of every line in each of the 39 windows.
* A figure that cannot be computed is not printed.
.param duty=0.5 fclk=20k fine=1 count=1
* the two run switches, for the control section (before its first analysis)
.csparam fine={fine}
.csparam count={count}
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
* half the supply and the CLK period as node voltages, for the control section
Vh nh 0 {vdd/2}
Vt nt 0 {1/fclk}
.control
set num_threads=1
let nwin = 39
optran 1 0 1 100n 200u 0
if count > 0.5
* ---- the two counting runs: max step 2 us, then 20 ns (fine = 0: the first alone) ----
foreach step 2u 20n
 let st = $step
 if st > 1u | fine > 0.5
  save v(ph1) v(ph2) v(nh) v(nt)
  tran $step 2.001m 0 $step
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
* ---- duty from the 20 ns run (the current plot) ----
let t1 = 1u + 2 * tclk
let t2 = 1u + 40 * tclk
meas tran h1 avg b1 from=$&t1 to=$&t2
meas tran h2 avg b2 from=$&t1 to=$&t2
let duty1_pct = h1 * 100
let duty2_pct = h2 * 100
echo "duty1_pct = $&duty1_pct"
echo "duty2_pct = $&duty2_pct"
end
end
if fine > 0.5
* ---- the edge run: edges, skew and gap at each of the 39 phase changes ----
* reltol 1e-4 resolves the edges; trtol 1 keeps ngspice from taking one ~3 ns step across
* the start of a CLK edge that switches the whole chain inside it on some mismatch samples
* (design notes 89)
option reltol=1e-4 trtol=1
save v(ph1) v(ph1b) v(ph2) v(ph2b) v(nh) v(nt)
tran 2u 2.001m 0 2u
let vh = v(nh)[0]
let tclk = v(nt)[0]
let v10 = 0.2 * vh
let v90 = 1.8 * vh
let np = length(time)
let tc = time[1,np-1]
let edgemax = 0
let skewmax = 0
let gapmin = 1
let nedge = 0
let nskew = 0
let ngap = 0
let k = 1
repeat 39
  let lo = 1u + (k - 0.2) * tclk
  let hi = lo + tclk
  let inw = (tc gt lo) * (tc le hi)
  foreach ln ph1 ph1b ph2 ph2b
    * n: the line's crossings of VDD/2 in the window; dir: +1 rising, -1 falling
    let b = v($ln) gt vh
    let c = abs(b[1,np-1] - b[0,np-2])
    let n = floor(mean(c * inw) * length(inw) + 0.5)
    let tr = -1
    let dir = 0
    if n = 1
      meas tran vs find v($ln) at=$&lo
      if vs < vh
        meas tran tr trig v($ln) val=$&v10 rise=1 td=$&lo targ v($ln) val=$&v90 rise=1 td=$&lo
        let dir = 1
      else
        meas tran tr trig v($ln) val=$&v90 fall=1 td=$&lo targ v($ln) val=$&v10 fall=1 td=$&lo
        let dir = -1
      end
      if tr > 0
        if tr > edgemax
          let edgemax = tr
        end
        let nedge = nedge + 1
      end
    end
    let dir_$ln = dir
  end
  * each phase against its own complement; 1 s (no skew) stands for a measure not taken
  let sk1 = 1
  let sk2 = 1
  if dir_ph1 * dir_ph1b < 0
    meas tran sk1 trig v(ph1) val=$&vh cross=1 td=$&lo targ v(ph1b) val=$&vh cross=1 td=$&lo
  end
  if dir_ph2 * dir_ph2b < 0
    meas tran sk2 trig v(ph2) val=$&vh cross=1 td=$&lo targ v(ph2b) val=$&vh cross=1 td=$&lo
  end
  foreach sk sk1 sk2
    if abs($sk) < tclk
      if abs($sk) > skewmax
        let skewmax = abs($sk)
      end
      let nskew = nskew + 1
    end
  end
  * the gap: the falling phase's crossing of VDD/2 to the rising one's (signed: an
  * overlap is negative); 1 s stands for a measure not taken
  let gp = 1
  if dir_ph1 < 0 & dir_ph2 > 0
    meas tran gp trig v(ph1) val=$&vh fall=1 td=$&lo targ v(ph2) val=$&vh rise=1 td=$&lo
  end
  if dir_ph2 < 0 & dir_ph1 > 0
    meas tran gp trig v(ph2) val=$&vh fall=1 td=$&lo targ v(ph1) val=$&vh rise=1 td=$&lo
  end
  if abs(gp) < tclk
    if gp < gapmin
      let gapmin = gp
    end
    let ngap = ngap + 1
  end
  let k = k + 1
end
if nedge = 156
  let edge_ns = edgemax * 1e9
  echo "edge_ns = $&edge_ns"
end
if nskew = 78
  let skew_ns = skewmax * 1e9
  echo "skew_ns = $&skew_ns"
end
if ngap = 39
  let gap_ns = gapmin * 1e9
  echo "gap_ns = $&gap_ns"
end
end
.endc
