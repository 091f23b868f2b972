* ron_tg: on-resistance of the divider's bit-0 trim switch against its resistor, at the
* corner's process, temperature and supply: the gate (nfet_01v8_lvt 2/0.15 with
* pfet_01v8_lvt 2/0.35, well on the tap, as cells/anicor_divider.sp) with its 8 trim units,
* and the 8 units alone, each 1 mV across about VDD/2 (the tap's level). Prints the ratio
* Ron/R in %, which the modelled dies of the production-trim record take (anicor.dies).
* Run by anicor.records with a signoff header (models, temperature, vdd); a plain deck.
Vdd vdd 0 {vdd}
Vt tap 0 {vdd/2 + 0.5m}
Vm mid 0 {vdd/2 - 0.5m}
Vt2 tap2 0 {vdd/2 + 0.5m}
XMN tap vdd tp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP tap 0 tp tap sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 tp r1 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR2 r1 r2 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR3 r2 r3 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR4 r3 r4 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR5 r4 r5 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR6 r5 r6 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR7 r6 r7 0 sky130_fd_pr__res_high_po w=1 l=54.785
XR8 r7 mid 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS1 tap2 s1 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS2 s1 s2 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS3 s2 s3 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS4 s3 s4 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS5 s4 s5 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS6 s5 s6 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS7 s6 s7 0 sky130_fd_pr__res_high_po w=1 l=54.785
XS8 s7 mid 0 sky130_fd_pr__res_high_po w=1 l=54.785
.control
set num_threads=1
op
let r_branch = 1m / abs(i(Vt))
let r_units = 1m / abs(i(Vt2))
let ron_ratio_pct = (r_branch / r_units - 1) * 100
let rlsb_kohm = r_branch / 1k
echo "rlsb_kohm = $&rlsb_kohm"
echo "ron_ratio_pct = $&ron_ratio_pct"
.endc
