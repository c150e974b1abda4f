* DCO lock band at the tail code calibrated at the other temperature end
* ----------------------------------------------------------------------------
* dco_ramp.sp -- DCO swing and stress after a temperature ramp
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- schedule
* One start from rest in the lock band of this corner and temperature, at
* the lock-band tail code calibrated at the other end of the temperature
* range, one code higher from tstep on, and at fine 63 from tswitch on.
.param tkick   = 300p
.param tstep   = 16n
.param tswitch = 24n
.param tfine   = 3n
.param tstop   = {tswitch + tfine}

* ---------------------------------------------------------------- temperature ramp
* Lock band at this corner and temperature, and the lock-band tail code
* calibrated at the other end of the range (-40 C for 27 and 125 C runs,
* 125 C for -40 C runs), each from the run of the dco bench named beside it.
.param rampband_ss_cold = 5     $ ss, -40 C run
.param rampband_ss_room = 4     $ ss, 27 C run
.param rampband_ss_hot  = 4     $ ss, 125 C run
.param rampband_tt_cold = 13    $ tt, -40 C run
.param rampband_tt_room = 13    $ tt, 27 C run
.param rampband_tt_hot  = 13    $ tt, 125 C run
.param rampband_ff_cold = 25    $ ff, -40 C run
.param rampband_ff_room = 24    $ ff, 27 C run
.param rampband_ff_hot  = 24    $ ff, 125 C run
.param rampcode_ss_cold = 12    $ ss, -40 C run
.param rampcode_ss_hot  = 12    $ ss, 125 C run
.param rampcode_tt_cold = 11    $ tt, -40 C run
.param rampcode_tt_hot  = 11    $ tt, 125 C run
.param rampcode_ff_cold = 10    $ ff, -40 C run
.param rampcode_ff_hot  = 10    $ ff, 125 C run

* ---------------------------------------------------------------- schedule functions
* The corner is told by its coil Q (ss 10, tt 11, ff 12).
.func edge(x)      = {min(1, max(0, x/100p))}
.func pick(cold, room, hot) = {(temper < -10)*cold + (temper >= -10)*(temper < 76)*room + (temper >= 76)*hot}
.func bycorner(ss, tt, ff)  = {(qcoil < 10.5)*ss + (qcoil >= 10.5)*(qcoil < 11.5)*tt + (qcoil >= 11.5)*ff}
.func rampband()   = {bycorner(pick(rampband_ss_cold, rampband_ss_room, rampband_ss_hot),
+                              pick(rampband_tt_cold, rampband_tt_room, rampband_tt_hot),
+                              pick(rampband_ff_cold, rampband_ff_room, rampband_ff_hot))}
.func rampcode()   = {bycorner(pick(rampcode_ss_hot, rampcode_ss_cold, rampcode_ss_cold),
+                              pick(rampcode_tt_hot, rampcode_tt_cold, rampcode_tt_cold),
+                              pick(rampcode_ff_hot, rampcode_ff_cold, rampcode_ff_cold))}
.func code(t)      = {min(31, rampcode() + (t >= tstep))}

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- enables and codes
* Every control reaches its block through 2 kohm, about a small standard-cell
* driver, with 100 ps edges.
vbias_en drv_bias_en vss {vdd}
rbias_en drv_bias_en bias_en 2k
* The filter resistor carries no DC current, so the locked operating point is
* the same with it bypassed, and bypassed the start settles within the run.
vtail_fast drv_tail_fast vss {vdd}
rtail_fast drv_tail_fast tail_fast 2k
vdco_en  drv_dco_en  vss {vdd}
rdco_en  drv_dco_en  dco_en 2k
vamp_en  drv_amp_en  vss {vdd}
ramp_en  drv_amp_en  amp_en 2k
bfine    drv_fine    vss v = {vdd * edge(time - tswitch)}
rfine0 drv_fine fine_seg0 2k
rfine1 drv_fine fine_seg1 2k
rfine2 drv_fine fine_seg2 2k
rfine3 drv_fine fine_seg3 2k
rfine4 drv_fine fine_seg4 2k
rfine5 drv_fine fine_seg5 2k
rfine6 drv_fine fine_seg6 2k
rfine7 drv_fine fine_seg7 2k
rfine8 drv_fine fine_seg8 2k
rfine9 drv_fine fine_seg9 2k
bband     band         vss v = {rampband()}
bcoarse0  drv_coarse0  vss v = {vdd * (0 < rampband())}
rcoarse0  drv_coarse0  coarse_th0  2k
bcoarse1  drv_coarse1  vss v = {vdd * (1 < rampband())}
rcoarse1  drv_coarse1  coarse_th1  2k
bcoarse2  drv_coarse2  vss v = {vdd * (2 < rampband())}
rcoarse2  drv_coarse2  coarse_th2  2k
bcoarse3  drv_coarse3  vss v = {vdd * (3 < rampband())}
rcoarse3  drv_coarse3  coarse_th3  2k
bcoarse4  drv_coarse4  vss v = {vdd * (4 < rampband())}
rcoarse4  drv_coarse4  coarse_th4  2k
bcoarse5  drv_coarse5  vss v = {vdd * (5 < rampband())}
rcoarse5  drv_coarse5  coarse_th5  2k
bcoarse6  drv_coarse6  vss v = {vdd * (6 < rampband())}
rcoarse6  drv_coarse6  coarse_th6  2k
bcoarse7  drv_coarse7  vss v = {vdd * (7 < rampband())}
rcoarse7  drv_coarse7  coarse_th7  2k
bcoarse8  drv_coarse8  vss v = {vdd * (8 < rampband())}
rcoarse8  drv_coarse8  coarse_th8  2k
bcoarse9  drv_coarse9  vss v = {vdd * (9 < rampband())}
rcoarse9  drv_coarse9  coarse_th9  2k
bcoarse10 drv_coarse10 vss v = {vdd * (10 < rampband())}
rcoarse10 drv_coarse10 coarse_th10 2k
bcoarse11 drv_coarse11 vss v = {vdd * (11 < rampband())}
rcoarse11 drv_coarse11 coarse_th11 2k
bcoarse12 drv_coarse12 vss v = {vdd * (12 < rampband())}
rcoarse12 drv_coarse12 coarse_th12 2k
bcoarse13 drv_coarse13 vss v = {vdd * (13 < rampband())}
rcoarse13 drv_coarse13 coarse_th13 2k
bcoarse14 drv_coarse14 vss v = {vdd * (14 < rampband())}
rcoarse14 drv_coarse14 coarse_th14 2k
bcoarse15 drv_coarse15 vss v = {vdd * (15 < rampband())}
rcoarse15 drv_coarse15 coarse_th15 2k
bcoarse16 drv_coarse16 vss v = {vdd * (16 < rampband())}
rcoarse16 drv_coarse16 coarse_th16 2k
bcoarse17 drv_coarse17 vss v = {vdd * (17 < rampband())}
rcoarse17 drv_coarse17 coarse_th17 2k
bcoarse18 drv_coarse18 vss v = {vdd * (18 < rampband())}
rcoarse18 drv_coarse18 coarse_th18 2k
bcoarse19 drv_coarse19 vss v = {vdd * (19 < rampband())}
rcoarse19 drv_coarse19 coarse_th19 2k
bcoarse20 drv_coarse20 vss v = {vdd * (20 < rampband())}
rcoarse20 drv_coarse20 coarse_th20 2k
bcoarse21 drv_coarse21 vss v = {vdd * (21 < rampband())}
rcoarse21 drv_coarse21 coarse_th21 2k
bcoarse22 drv_coarse22 vss v = {vdd * (22 < rampband())}
rcoarse22 drv_coarse22 coarse_th22 2k
bcoarse23 drv_coarse23 vss v = {vdd * (23 < rampband())}
rcoarse23 drv_coarse23 coarse_th23 2k
bcoarse24 drv_coarse24 vss v = {vdd * (24 < rampband())}
rcoarse24 drv_coarse24 coarse_th24 2k
bcoarse25 drv_coarse25 vss v = {vdd * (25 < rampband())}
rcoarse25 drv_coarse25 coarse_th25 2k
bcoarse26 drv_coarse26 vss v = {vdd * (26 < rampband())}
rcoarse26 drv_coarse26 coarse_th26 2k
bcoarse27 drv_coarse27 vss v = {vdd * (27 < rampband())}
rcoarse27 drv_coarse27 coarse_th27 2k
bcoarse28 drv_coarse28 vss v = {vdd * (28 < rampband())}
rcoarse28 drv_coarse28 coarse_th28 2k
bcoarse29 drv_coarse29 vss v = {vdd * (29 < rampband())}
rcoarse29 drv_coarse29 coarse_th29 2k
bcoarse30 drv_coarse30 vss v = {vdd * (30 < rampband())}
rcoarse30 drv_coarse30 coarse_th30 2k
btail0 drv_tail0 vss v = {vdd * (floor(code(time)/1)  - 2*floor(code(time)/2))}
rtail0 drv_tail0 tail0 2k
btail1 drv_tail1 vss v = {vdd * (floor(code(time)/2)  - 2*floor(code(time)/4))}
rtail1 drv_tail1 tail1 2k
btail2 drv_tail2 vss v = {vdd * (floor(code(time)/4)  - 2*floor(code(time)/8))}
rtail2 drv_tail2 tail2 2k
btail3 drv_tail3 vss v = {vdd * (floor(code(time)/8)  - 2*floor(code(time)/16))}
rtail3 drv_tail3 tail3 2k
btail4 drv_tail4 vss v = {vdd * (floor(code(time)/16) - 2*floor(code(time)/32))}
rtail4 drv_tail4 tail4 2k

* ---------------------------------------------------------------- start-up seed
* Devices are silent in a transient, so a 20 fC differential kick just after
* the start stands in for the noise that starts a real oscillator.
bkick p1 p2 i = {400u * (time >= tkick) * (time < tkick + 50p)}

* ---------------------------------------------------------------- oscillator
xbias   iref_tail iref_cml vg bias_en vdd vss bias
xxfmr   p1 vdd p2 s1 vg s2 vss xfmr
xcore   p1 p2 s1 s2 tail vss dco_core
xcoarse p1 p2 s1 s2
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15
+ coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ vdd vss coarse_bank
xfine   p1 p2 fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9 vdd vss fine_bank
xtail   tail iref_tail dco_en tail_fast tail0 tail1 tail2 tail3 tail4 vss tail_dac
xamp    p1 p2 amp_en amp_ok vdd vss amp_detect
cwvg    vg        vss 5f     $ route to the centre tap
cwitail iref_tail vss 5f     $ reference route to the tail mirror
cwicml  iref_cml  vss 5f     $ reference route to the buffer
cwtail  tail      vss 10f    $ common-source strap
cwamp   amp_ok    vss 10f    $ route to the controller

* ---------------------------------------------------------------- next stage
xcml    p1 p2 cml_p cml_n iref_cml dco_en vdd vss cml_buffer
cwcmlp  cml_p vss 5f
cwcmln  cml_n vss 5f
xconv   cml_p cml_n clk3200 dco_en vdd vss cml2cmos
cwclk   clk3200 vss 5f
cdiv    clk3200 vss 5f      $ first divider stage input

* ---------------------------------------------------------------- analysis
.options method=trap noinit
.save v(p1) v(p2) v(s1) v(s2) v(tail) v(dco_en) v(fine_seg9) v(band)
+ v(tail0) v(tail1) v(tail2) v(tail3) v(tail4)
.tran 6.25p {tstop} 0 6.25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata dco_ramp_wave.txt v(dco_en) v(fine_seg9) v(p1) v(p2) v(s1) v(s2) v(tail) v(band)
+ v(tail0) v(tail1) v(tail2) v(tail3) v(tail4)
shell cp /proc/$$/stat ngspice_stat.txt
.endc
.end
