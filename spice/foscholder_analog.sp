* ----------------------------------------------------------------------------
* foscholder_analog.sp -- analog top: reference buffer, clock path, TDC
* ----------------------------------------------------------------------------
.subckt foscholder_analog ref_pin clk_ref fb p1 p2 clk1600 clk800
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15 coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ tail0 tail1 tail2 tail3 tail4 tail_fast dither0 dither1
+ q0 q1 q2 q3 q4 q5 q6 q7
+ bias_en dco_en div_rst tdc_arm out_en amp_ok vdd vss

* ---------------------------------------------------------------- reference
* The controller runs on clk_ref in every state, standby included, so the
* buffer is never turned off.
Xref     ref_pin vdd clk_ref vdd vss ref_buffer
Cw_ref   clk_ref vss 20f       $ route to the TDC and the controller's clock pin

* ---------------------------------------------------------------- clock path
Xclock   fb p1 p2 clk1600 clk800
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15 coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ tail0 tail1 tail2 tail3 tail4 tail_fast
+ bias_en dco_en div_rst out_en amp_ok vdd vss clock_path

* ---------------------------------------------------------------- tdc
Xtdc     clk_ref fb tdc_arm dither0 dither1
+ q0 q1 q2 q3 q4 q5 q6 q7
+ vdd vss tdc
.ends foscholder_analog
