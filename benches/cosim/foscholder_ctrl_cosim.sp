* ----------------------------------------------------------------------------
* foscholder_ctrl_cosim.sp -- controller in d_cosim with its bridges
* ----------------------------------------------------------------------------
.subckt foscholder_ctrl_cosim
+ ref rst_n q0 q1 q2 q3 q4 q5 q6 q7 coarse_th0 coarse_th1 coarse_th2
+ coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8
+ coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14
+ coarse_th15 coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20
+ coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26
+ coarse_th27 coarse_th28 coarse_th29 coarse_th30 fine_seg0 fine_seg1
+ fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8
+ fine_seg9 tail0 tail1 tail2 tail3 tail4 dither0 dither1 bias_en dco_en
+ div_rst tdc_arm out_en lock

* ---------------------------------------------------------------- inputs
* Every input is read at half supply. The adc_bridge adds up to one time
* step of jitter, so only the clock and the TDC code pass through it.

aread
+ [ref rst_n q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_ref d_rst_n d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ read_half_supply
.model read_half_supply adc_bridge
+ in_low = {vdd/2}  in_high = {vdd/2}  rise_delay = 1p  fall_delay = 1p

* ---------------------------------------------------------------- controller
* The model reads build/cosim/foscholder_ctrl_cosim.vvp from the directory
* that ngspice runs in (python3 -m benches.cosim.build writes it). Nodes
* follow the module's ports, inputs before outputs, most significant bit
* first. The output delay stands for a flop's clock-to-output time.
* Every output reads 0 until the first input edge reaches the Verilog side,
* so div_rst is low until then.

acontroller
+ [d_ref d_rst_n d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [ d_coarse_th30 d_coarse_th29 d_coarse_th28 d_coarse_th27 d_coarse_th26
+ d_coarse_th25 d_coarse_th24 d_coarse_th23 d_coarse_th22 d_coarse_th21
+ d_coarse_th20 d_coarse_th19 d_coarse_th18 d_coarse_th17 d_coarse_th16
+ d_coarse_th15 d_coarse_th14 d_coarse_th13 d_coarse_th12 d_coarse_th11
+ d_coarse_th10 d_coarse_th9 d_coarse_th8 d_coarse_th7 d_coarse_th6
+ d_coarse_th5 d_coarse_th4 d_coarse_th3 d_coarse_th2 d_coarse_th1
+ d_coarse_th0 d_fine_seg9 d_fine_seg8 d_fine_seg7 d_fine_seg6 d_fine_seg5
+ d_fine_seg4 d_fine_seg3 d_fine_seg2 d_fine_seg1 d_fine_seg0 d_tail4 d_tail3
+ d_tail2 d_tail1 d_tail0 d_dither1 d_dither0 d_bias_en d_dco_en d_div_rst
+ d_tdc_arm d_out_en d_lock ]
+ controller
.model controller d_cosim
+ simulation = "ivlng"
+ sim_args   = ["build/cosim/foscholder_ctrl_cosim.vvp"]
+ delay      = 100p

* ---------------------------------------------------------------- outputs
* Each line leaves through 2 kOhm, the output resistance of a standard
* cell, into the load of the block it drives.

adrive
+ [ d_coarse_th30 d_coarse_th29 d_coarse_th28 d_coarse_th27 d_coarse_th26
+ d_coarse_th25 d_coarse_th24 d_coarse_th23 d_coarse_th22 d_coarse_th21
+ d_coarse_th20 d_coarse_th19 d_coarse_th18 d_coarse_th17 d_coarse_th16
+ d_coarse_th15 d_coarse_th14 d_coarse_th13 d_coarse_th12 d_coarse_th11
+ d_coarse_th10 d_coarse_th9 d_coarse_th8 d_coarse_th7 d_coarse_th6
+ d_coarse_th5 d_coarse_th4 d_coarse_th3 d_coarse_th2 d_coarse_th1
+ d_coarse_th0 d_fine_seg9 d_fine_seg8 d_fine_seg7 d_fine_seg6 d_fine_seg5
+ d_fine_seg4 d_fine_seg3 d_fine_seg2 d_fine_seg1 d_fine_seg0 d_tail4 d_tail3
+ d_tail2 d_tail1 d_tail0 d_dither1 d_dither0 d_bias_en d_dco_en d_div_rst
+ d_tdc_arm d_out_en d_lock ]
+ [ o_coarse_th30 o_coarse_th29 o_coarse_th28 o_coarse_th27 o_coarse_th26
+ o_coarse_th25 o_coarse_th24 o_coarse_th23 o_coarse_th22 o_coarse_th21
+ o_coarse_th20 o_coarse_th19 o_coarse_th18 o_coarse_th17 o_coarse_th16
+ o_coarse_th15 o_coarse_th14 o_coarse_th13 o_coarse_th12 o_coarse_th11
+ o_coarse_th10 o_coarse_th9 o_coarse_th8 o_coarse_th7 o_coarse_th6
+ o_coarse_th5 o_coarse_th4 o_coarse_th3 o_coarse_th2 o_coarse_th1
+ o_coarse_th0 o_fine_seg9 o_fine_seg8 o_fine_seg7 o_fine_seg6 o_fine_seg5
+ o_fine_seg4 o_fine_seg3 o_fine_seg2 o_fine_seg1 o_fine_seg0 o_tail4 o_tail3
+ o_tail2 o_tail1 o_tail0 o_dither1 o_dither0 o_bias_en o_dco_en o_div_rst
+ o_tdc_arm o_out_en o_lock ]
+ drive_full_supply
.model drive_full_supply dac_bridge
+ out_low = 0  out_high = {vdd}  out_undef = 0  t_rise = 20p  t_fall = 20p

r_coarse_th0   o_coarse_th0   coarse_th0   2k
r_coarse_th1   o_coarse_th1   coarse_th1   2k
r_coarse_th2   o_coarse_th2   coarse_th2   2k
r_coarse_th3   o_coarse_th3   coarse_th3   2k
r_coarse_th4   o_coarse_th4   coarse_th4   2k
r_coarse_th5   o_coarse_th5   coarse_th5   2k
r_coarse_th6   o_coarse_th6   coarse_th6   2k
r_coarse_th7   o_coarse_th7   coarse_th7   2k
r_coarse_th8   o_coarse_th8   coarse_th8   2k
r_coarse_th9   o_coarse_th9   coarse_th9   2k
r_coarse_th10  o_coarse_th10  coarse_th10  2k
r_coarse_th11  o_coarse_th11  coarse_th11  2k
r_coarse_th12  o_coarse_th12  coarse_th12  2k
r_coarse_th13  o_coarse_th13  coarse_th13  2k
r_coarse_th14  o_coarse_th14  coarse_th14  2k
r_coarse_th15  o_coarse_th15  coarse_th15  2k
r_coarse_th16  o_coarse_th16  coarse_th16  2k
r_coarse_th17  o_coarse_th17  coarse_th17  2k
r_coarse_th18  o_coarse_th18  coarse_th18  2k
r_coarse_th19  o_coarse_th19  coarse_th19  2k
r_coarse_th20  o_coarse_th20  coarse_th20  2k
r_coarse_th21  o_coarse_th21  coarse_th21  2k
r_coarse_th22  o_coarse_th22  coarse_th22  2k
r_coarse_th23  o_coarse_th23  coarse_th23  2k
r_coarse_th24  o_coarse_th24  coarse_th24  2k
r_coarse_th25  o_coarse_th25  coarse_th25  2k
r_coarse_th26  o_coarse_th26  coarse_th26  2k
r_coarse_th27  o_coarse_th27  coarse_th27  2k
r_coarse_th28  o_coarse_th28  coarse_th28  2k
r_coarse_th29  o_coarse_th29  coarse_th29  2k
r_coarse_th30  o_coarse_th30  coarse_th30  2k
r_fine_seg0    o_fine_seg0    fine_seg0    2k
r_fine_seg1    o_fine_seg1    fine_seg1    2k
r_fine_seg2    o_fine_seg2    fine_seg2    2k
r_fine_seg3    o_fine_seg3    fine_seg3    2k
r_fine_seg4    o_fine_seg4    fine_seg4    2k
r_fine_seg5    o_fine_seg5    fine_seg5    2k
r_fine_seg6    o_fine_seg6    fine_seg6    2k
r_fine_seg7    o_fine_seg7    fine_seg7    2k
r_fine_seg8    o_fine_seg8    fine_seg8    2k
r_fine_seg9    o_fine_seg9    fine_seg9    2k
r_tail0        o_tail0        tail0        2k
r_tail1        o_tail1        tail1        2k
r_tail2        o_tail2        tail2        2k
r_tail3        o_tail3        tail3        2k
r_tail4        o_tail4        tail4        2k
r_dither0      o_dither0      dither0      2k
r_dither1      o_dither1      dither1      2k
r_bias_en      o_bias_en      bias_en      2k
r_dco_en       o_dco_en       dco_en       2k
r_div_rst      o_div_rst      div_rst      2k
r_tdc_arm      o_tdc_arm      tdc_arm      2k
r_out_en       o_out_en       out_en       2k
r_lock         o_lock         lock         2k
.ends foscholder_ctrl_cosim
