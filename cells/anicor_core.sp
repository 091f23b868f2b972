* anicor_core: the chopped heart of Anicor, the part that is drawn.
* Input chopper (4 TGs) -> signal pair M1 ; feedback pair M2 ; their two matched tails ;
* output chopper (4 TGs). Both pairs drive the shared load in anicor_amp through D1/D2:
*   I(D1) = I(M1A) + I(M2B), I(D2) = I(M1B) + I(M2A)
*   so D1 - D2 ~ -(SP - SN) + (FBP - FBN): the feedback pair closes the loop with
*   FBP - FBN = (OP - ON) / G_dc taken from the chopped core output, inside the chopped loop.
* PH1 high: INP->SP, INN->SN, OP->OUTP, ON->OUTN. PH2 high: crossed.
* Hand-written.
.subckt anicor_core INP INN FBP FBN D1 D2 OP ON OUTP OUTN PH1 PH1B PH2 PH2B IBP VDD VSS

* ---- input chopper: small LVT TGs (nfet_01v8_lvt 2/0.15 || pfet_01v8_lvt 2/0.35, the LVT
* ---- minimum lengths): at a mid-rail CM of 0.81 V and -40 C a pfet_01v8 (|Vth| 1.16 V) is
* ---- off and an nfet_01v8 barely on, whose Ron's thermal noise doubled the input noise at
* ---- ss_cold. Small gates keep the injected charge, times the 1 k source, low.
XTI1N INP PH1 SP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI1P INP PH1B SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI2N INN PH1 SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI2P INN PH1B SN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI3N INP PH2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI3P INP PH2B SN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI4N INN PH2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTI4P INN PH2B SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- matched tails: 8 units each (pfet_01v8 w=42 l=8 from the IBP line) = 16 uA a pair.
* ---- The pairs run in weak inversion, so gm follows the tail current and the DDA's gain
* ---- follows I_TA / I_TB: the tails' match sets the die's gain scale (review D1). The
* ---- architecture budgets that ratio at sigma <= 0.4 %; at w=8 l=2 (128 um^2 a tail) it
* ---- read 1.0 % at tt and 1.2 % at ss_cold. Area 2688 um^2 a tail (21x) at about the same
* ---- W/L (5.25 against 4: l=8 carries a higher |Vth| than the l=2 IBP diode, and w=42
* ---- brings the current back to ~16 uA): ratio sigma ~0.24 / 0.28 % (tt / ss_cold, 40
* ---- samples, scratch), the held gain's 0.21 / 0.29 % over the 20 samples of the rows
* ---- (design notes 80). Vdsat 0.09 V at ss, 1.62 V, -40 C, R and C low, where the tail
* ---- keeps 0.22 V of Vsd with the bridge at VDD/2 and 0.17 V at VDD/2 + 50 mV (design notes
* ---- 99: below ~0.15 V its output conductance rises steeply, and TB's is a positive path
* ---- of the common-mode loop).
XTA1 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA2 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA3 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA4 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA5 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA6 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA7 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTA8 TA IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB1 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB2 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB3 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB4 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB5 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB6 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB7 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58
XTB8 TB IBP VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=8 ad=12.18 as=12.18 pd=84.58 ps=84.58

* ---- the two pairs, one common-centroid array: each device is 4 units of
* ---- pfet_01v8_lvt w=120 l=1 (W = 480, W*L = 480 um^2: Avt 10.9 mV.um / sqrt(480) = 0.50 mV
* ---- a device), drawn as 6 fingers of 20 um a unit. LVT, because pfet_01v8's |Vth| is
* ---- ~1.04 V at tt (simulated): at a CM of VDD/2 = 0.81 V it cannot conduct 8 uA below the
* ---- tail. W/L = 480 puts 8 uA deep in weak inversion, so that the pair's Vsg leaves its
* ---- tail room at the top of the input range: at ss, 1.62 V, -40 C, R and C low, with the
* ---- bridge at VDD/2 + 50 mV the pair takes 0.592 V of the 0.76 V above the common mode
* ---- and the tail keeps 0.170 V, above the ~0.15 V below which its output conductance (in
* ---- TB's tail, a positive path of the common-mode loop) rises steeply (design notes 99).
* ---- gm ~165 uS a device at ss, -40 C, R and C low (8 uA).
* ---- Each pair's body is its own tail node (one n-well a pair): no body effect on Vsg.
* signal pair, SP -> D1
XM1A1 D1 SP TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM1A2 D1 SP TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM1A3 D1 SP TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM1A4 D1 SP TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* signal pair, SN -> D2
XM1B1 D2 SN TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM1B2 D2 SN TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM1B3 D2 SN TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM1B4 D2 SN TA TA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* feedback pair, FBP -> D2 (crossed drains give the DDA's difference)
XM2A1 D2 FBP TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2A2 D2 FBP TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2A3 D2 FBP TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2A4 D2 FBP TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* feedback pair, FBN -> D1
XM2B1 D1 FBN TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2B2 D1 FBN TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2B3 D1 FBN TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2B4 D1 FBN TB TB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* ---- output chopper: the same LVT TGs into the 5 pF next stage; Ron of a few k gives
* ---- tens of ns, far below the 50 us half period; injection here is divided by the gain
XTO1N OP PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO1P OP PH1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO2N ON PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO2P ON PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO3N OP PH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO3P OP PH2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO4N ON PH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTO4P ON PH2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends anicor_core
