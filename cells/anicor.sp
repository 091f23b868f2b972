* anicor: top level of the chopper-stabilised instrumentation amplifier (not a leaf).
* Wires the six leaves as in the block diagram; estimated wire loads on the top-level nets.
* Hand-written.
.subckt anicor INP INN OUTP OUTN VCM CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
Xcore INP INN FBP FBN D1 D2 OP ON OUTP OUTN PH1 PH1B PH2 PH2B IBP VDD VSS anicor_core
Xamp D1 D2 FBP FBN OP ON VCMFB VCM IBP IBN VDD VSS anicor_amp
* the CMFB holds MID (the core output's common mode) at the input common mode, sensed at
* gates on INP/INN, so that both input pairs sit at one common mode (design notes 50):
* OUTP/OUTN's common mode is the bridge's. VCM (VDD/2 from the chip) no longer sets it; it
* only biases the first stage's cascode gate in anicor_amp, a gate (design notes 52)
Xcmfb MID INP INN VCMFB IBN VDD VSS anicor_cmfb
Xdiv OP ON FBP FBN MID TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS anicor_divider
Xclk CLK PH1 PH1B PH2 PH2B VDD VSS anicor_clkgen
Xbias IBP IBN VDD VSS anicor_bias

* ---- estimated wire loads of the routing between the blocks ----
Cw_FBP FBP VSS 20f
Cw_FBN FBN VSS 20f
Cw_D1 D1 VSS 15f
Cw_D2 D2 VSS 15f
Cw_OP OP VSS 40f
Cw_ON ON VSS 40f
Cw_MID MID VSS 30f
Cw_VCMFB VCMFB VSS 30f
Cw_IBP IBP VSS 60f
Cw_IBN IBN VSS 40f
Cw_PH1 PH1 VSS 40f
Cw_PH1B PH1B VSS 40f
Cw_PH2 PH2 VSS 40f
Cw_PH2B PH2B VSS 40f
Cw_OUTP OUTP VSS 30f
Cw_OUTN OUTN VSS 30f
.ends anicor
