* DCO bands, fine extremes, start-up and pair stress
* ----------------------------------------------------------------------------
* dco.sp -- DCO bands, fine extremes, start-up and pair stress
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- schedule
* Each band starts with the tail off until the tank has rung down, then
* restarts, runs at fine 0 and then at fine 63. Coarse line b-1 is asserted
* at the start of band b, while the tail is off.
.param tailcode = 7
.csparam tailcode = {tailcode}
.param tband    = 24n
.param toff     = 9n
.param tstart   = 12n
.param tfine    = 3n

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- enables and codes
* Every control reaches its block through 2 kohm, about a small standard-cell
* driver, with 100 ps edges.
vbias_en drv_bias_en vss {vdd}
rbias_en drv_bias_en bias_en 2k
vdco_en  drv_dco_en  vss pulse(0 {vdd} {toff} 100p 100p {tstart+tfine} {tband})
rdco_en  drv_dco_en  dco_en 2k
vfine    drv_fine    vss pulse(0 {vdd} {toff+tstart} 100p 100p {tfine+1n} {tband})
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
vtail0 drv_tail0 vss {vdd*(floor(tailcode/1) - 2*floor(tailcode/2))}
rtail0 drv_tail0 tail0 2k
vtail1 drv_tail1 vss {vdd*(floor(tailcode/2) - 2*floor(tailcode/4))}
rtail1 drv_tail1 tail1 2k
vtail2 drv_tail2 vss {vdd*(floor(tailcode/4) - 2*floor(tailcode/8))}
rtail2 drv_tail2 tail2 2k
vtail3 drv_tail3 vss {vdd*(floor(tailcode/8) - 2*floor(tailcode/16))}
rtail3 drv_tail3 tail3 2k
vtail4 drv_tail4 vss {vdd*(floor(tailcode/16) - 2*floor(tailcode/32))}
rtail4 drv_tail4 tail4 2k
vcoarse0  drv_coarse0  vss pulse(0 {vdd} {1*tband} 100p 100p 1 2)
rcoarse0  drv_coarse0  coarse_th0  2k
vcoarse1  drv_coarse1  vss pulse(0 {vdd} {2*tband} 100p 100p 1 2)
rcoarse1  drv_coarse1  coarse_th1  2k
vcoarse2  drv_coarse2  vss pulse(0 {vdd} {3*tband} 100p 100p 1 2)
rcoarse2  drv_coarse2  coarse_th2  2k
vcoarse3  drv_coarse3  vss pulse(0 {vdd} {4*tband} 100p 100p 1 2)
rcoarse3  drv_coarse3  coarse_th3  2k
vcoarse4  drv_coarse4  vss pulse(0 {vdd} {5*tband} 100p 100p 1 2)
rcoarse4  drv_coarse4  coarse_th4  2k
vcoarse5  drv_coarse5  vss pulse(0 {vdd} {6*tband} 100p 100p 1 2)
rcoarse5  drv_coarse5  coarse_th5  2k
vcoarse6  drv_coarse6  vss pulse(0 {vdd} {7*tband} 100p 100p 1 2)
rcoarse6  drv_coarse6  coarse_th6  2k
vcoarse7  drv_coarse7  vss pulse(0 {vdd} {8*tband} 100p 100p 1 2)
rcoarse7  drv_coarse7  coarse_th7  2k
vcoarse8  drv_coarse8  vss pulse(0 {vdd} {9*tband} 100p 100p 1 2)
rcoarse8  drv_coarse8  coarse_th8  2k
vcoarse9  drv_coarse9  vss pulse(0 {vdd} {10*tband} 100p 100p 1 2)
rcoarse9  drv_coarse9  coarse_th9  2k
vcoarse10 drv_coarse10 vss pulse(0 {vdd} {11*tband} 100p 100p 1 2)
rcoarse10 drv_coarse10 coarse_th10 2k
vcoarse11 drv_coarse11 vss pulse(0 {vdd} {12*tband} 100p 100p 1 2)
rcoarse11 drv_coarse11 coarse_th11 2k
vcoarse12 drv_coarse12 vss pulse(0 {vdd} {13*tband} 100p 100p 1 2)
rcoarse12 drv_coarse12 coarse_th12 2k
vcoarse13 drv_coarse13 vss pulse(0 {vdd} {14*tband} 100p 100p 1 2)
rcoarse13 drv_coarse13 coarse_th13 2k
vcoarse14 drv_coarse14 vss pulse(0 {vdd} {15*tband} 100p 100p 1 2)
rcoarse14 drv_coarse14 coarse_th14 2k
vcoarse15 drv_coarse15 vss pulse(0 {vdd} {16*tband} 100p 100p 1 2)
rcoarse15 drv_coarse15 coarse_th15 2k
vcoarse16 drv_coarse16 vss pulse(0 {vdd} {17*tband} 100p 100p 1 2)
rcoarse16 drv_coarse16 coarse_th16 2k
vcoarse17 drv_coarse17 vss pulse(0 {vdd} {18*tband} 100p 100p 1 2)
rcoarse17 drv_coarse17 coarse_th17 2k
vcoarse18 drv_coarse18 vss pulse(0 {vdd} {19*tband} 100p 100p 1 2)
rcoarse18 drv_coarse18 coarse_th18 2k
vcoarse19 drv_coarse19 vss pulse(0 {vdd} {20*tband} 100p 100p 1 2)
rcoarse19 drv_coarse19 coarse_th19 2k
vcoarse20 drv_coarse20 vss pulse(0 {vdd} {21*tband} 100p 100p 1 2)
rcoarse20 drv_coarse20 coarse_th20 2k
vcoarse21 drv_coarse21 vss pulse(0 {vdd} {22*tband} 100p 100p 1 2)
rcoarse21 drv_coarse21 coarse_th21 2k
vcoarse22 drv_coarse22 vss pulse(0 {vdd} {23*tband} 100p 100p 1 2)
rcoarse22 drv_coarse22 coarse_th22 2k
vcoarse23 drv_coarse23 vss pulse(0 {vdd} {24*tband} 100p 100p 1 2)
rcoarse23 drv_coarse23 coarse_th23 2k
vcoarse24 drv_coarse24 vss pulse(0 {vdd} {25*tband} 100p 100p 1 2)
rcoarse24 drv_coarse24 coarse_th24 2k
vcoarse25 drv_coarse25 vss pulse(0 {vdd} {26*tband} 100p 100p 1 2)
rcoarse25 drv_coarse25 coarse_th25 2k
vcoarse26 drv_coarse26 vss pulse(0 {vdd} {27*tband} 100p 100p 1 2)
rcoarse26 drv_coarse26 coarse_th26 2k
vcoarse27 drv_coarse27 vss pulse(0 {vdd} {28*tband} 100p 100p 1 2)
rcoarse27 drv_coarse27 coarse_th27 2k
vcoarse28 drv_coarse28 vss pulse(0 {vdd} {29*tband} 100p 100p 1 2)
rcoarse28 drv_coarse28 coarse_th28 2k
vcoarse29 drv_coarse29 vss pulse(0 {vdd} {30*tband} 100p 100p 1 2)
rcoarse29 drv_coarse29 coarse_th29 2k
vcoarse30 drv_coarse30 vss pulse(0 {vdd} {31*tband} 100p 100p 1 2)
rcoarse30 drv_coarse30 coarse_th30 2k

* ---------------------------------------------------------------- start-up seed
* Devices are silent in a transient, so a 20 fC differential kick just after
* each restart stands in for the noise that starts a real oscillator.
ikick p1 p2 pulse(0 400u {toff+300p} 20p 20p 30p {tband})

* ---------------------------------------------------------------- oscillator
xbias   iref_tail iref_cml vg bias_en vdd vss bias
xxfmr   p1 vdd p2 s1 vg s2 vss xfmr
xcore   p1 p2 s1 s2 tail vss dco_core
xcoarse p1 p2 s1 s2
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15
+ coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ vdd vss coarse_bank
xfine   p1 p2 fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9 vdd vss fine_bank
xtail   tail iref_tail dco_en tail0 tail1 tail2 tail3 tail4 vss tail_dac
cwvg    vg        vss 5f     $ route to the centre tap
cwitail iref_tail vss 5f     $ reference route to the tail mirror
cwicml  iref_cml  vss 5f     $ reference route to the buffer
cwtail  tail      vss 10f    $ common-source strap

* ---------------------------------------------------------------- next stage
xcml    p1 p2 cml_p cml_n iref_cml dco_en vdd vss cml_buffer
cwcmlp  cml_p vss 5f
cwcmln  cml_n vss 5f
xconv   cml_p cml_n clk3200 dco_en vdd vss cml2cmos
cwclk   clk3200 vss 5f
cdiv    clk3200 vss 5f      $ first divider stage input

* ---------------------------------------------------------------- analysis
* The stop time is 32 bands and 0.5 ns, so the last turn-off is seen.
.options method=trap
.save v(p1) v(p2) v(s1) v(s2) v(tail) v(dco_en) v(fine_seg9)
.tran 6.25p 768.5n 0 6.25p

.control
echo "setting: tail code $&tailcode"
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata dco_wave.txt v(dco_en) v(fine_seg9) v(p1) v(p2) v(s1) v(s2) v(tail)
.endc
.end
