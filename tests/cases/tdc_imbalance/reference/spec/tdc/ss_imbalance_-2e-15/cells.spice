* tdc
.subckt tdc_flop clk d db q vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ctail tail vss 1f
.ends tdc_flop

.subckt tdc ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xs0 ft0 rt0 rm0 q7 vdd vss tdc_flop
cft0  ft0  vss 2.75f
.ends tdc
