* ----------------------------------------------------------------------------
* clock_path.sp -- bias, DCO, buffer, converter, divider and drivers
* ----------------------------------------------------------------------------
.subckt clock_path fb p1 p2 clk1600 clk800
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15 coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ tail0 tail1 tail2 tail3 tail4 tail_fast
+ bias_en dco_en div_rst out_en amp_ok vdd vss

* ---------------------------------------------------------------- bias
Xbias    iref_tail iref_cml vg bias_en vdd vss bias
Cw_vg    vg        vss 5f      $ vg route to the centre tap
Cw_itail iref_tail vss 5f      $ reference route to the tail mirror
Cw_icml  iref_cml  vss 5f      $ reference route to the buffer

* ---------------------------------------------------------------- oscillator
Xxfmr    p1 vdd p2 s1 vg s2 vss xfmr
Xcore    p1 p2 s1 s2 tail vss dco_core
Xcoarse  p1 p2 s1 s2
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15 coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ vdd vss coarse_bank
Xfine    p1 p2
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ vdd vss fine_bank
Xtail    tail iref_tail dco_en tail_fast tail0 tail1 tail2 tail3 tail4 vss tail_dac
Cw_tail  tail vss 10f          $ common-source strap under the pair
Xamp     p1 p2 dco_en amp_ok vdd vss amp_detect
Cw_amp   amp_ok vss 10f        $ route to the controller

* ---------------------------------------------------------------- buffer and converter
Xcml     p1 p2 cml_p cml_n iref_cml dco_en vdd vss cml_buffer
Cw_cmlp  cml_p vss 5f
Cw_cmln  cml_n vss 5f
Xconv    cml_p cml_n clk3200 dco_en vdd vss cml2cmos
Cw_clk   clk3200 vss 5f

* ---------------------------------------------------------------- divider and drivers
Xdiv     clk3200 div_rst d1 d2 fb vdd vss divider
Cw_d1    d1 vss 5f
Cw_d2    d2 vss 5f
Xdrv1600 d1 out_en clk1600 vdd vss clock_driver
Xdrv800  d2 out_en clk800 vdd vss clock_driver
Cw_fb    fb vss 15f            $ feedback route from the divider to the TDC
.ends clock_path
