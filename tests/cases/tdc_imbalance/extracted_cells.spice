* tdc
.subckt tdc ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
X0 xs0_tail ft0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xs0_x1 rt0 xs0_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
C0 ft0 vss 3.1f
.ends
