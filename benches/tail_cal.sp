* DCO amplitude calibration at mid band and in the final band
* ----------------------------------------------------------------------------
* tail_cal.sp -- tail code calibration on the DCO's transistors
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- setting
* Python sets these from the controller's registers and the bench's band.
.param band      = 13
.param midband   = 16
.param startcode = 4
.param fine      = 32
.param tick      = 6n
.param tfirst    = 10n
.param step      = 6.25p
.param tstop     = {tfirst + (2*(32 - startcode) + 3)*tick}

* ---------------------------------------------------------------- controller emulation
* The controller raises the tail code from startcode one step a tick while
* amp_ok is low, first at mid band (phase 0). On amp_ok it moves to the final
* band and loads startcode again (phase 1, one tick), then raises the code in
* the final band (phase 2) until amp_ok ends the run (phase 3). A miss at code
* 31 ends it in phase 5.
*
* The chip reads amp_ok 20 reference cycles after each step, by which time
* the 26 ns hold of amp_detect has bled down to the lower swing of the new
* band and start code. The deck's ticks are far shorter, so the hold is
* emptied by a low pulse on amp_detect's enable at the change of band.
.func edge(x)      = {min(1, max(0, x/100p))}
.func since(t)     = {max(0, t - tfirst)}
.func within(t)    = {since(t) - tick*floor(since(t)/tick)}
.func tickon(t)    = {(t >= tfirst) * (within(t) < 80p)}
.func sampleon(t)  = {(t >= tfirst) * (within(t) > tick/2) * (within(t) < tick/2 + 200p)}
.func kickon(t)    = {(t >= tfirst) * (within(t) > 300p) * (within(t) < 350p)}
.func ph0()        = {v(phase_s) < 0.5}
.func ph1()        = {(v(phase_s) > 0.5) * (v(phase_s) < 1.5)}
.func ph2()        = {(v(phase_s) > 1.5) * (v(phase_s) < 2.5)}
.func low()        = {v(amp_ok) < vdd/2}
.func top()        = {startcode + v(count_s) > 30.5}
.func rounded(x)   = {floor(x + 0.5) - x}
.func final()      = {min(1, max(0, 2*(v(phase) - 0.25)))}
.func code()       = {min(31, startcode + floor(v(count) + 0.5))}
.func bit(x, k)    = {floor(x/2^k) - 2*floor(x/2^(k + 1))}

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- calibration registers
* A tick moves a register by exactly its 80 ps charge into 1 pF. Between
* ticks each register is pulled onto the nearest integer, and phase_s and
* count_s take the registers' values half a tick later, so every tick reads
* values that stay still while it acts.
cphase   phase   vss 1p
bphase   vss phase   i = {12.5m * tickon(time) * (ph0()*(1 - low()) + ph1() + ph2()*(1 - low())
+                         + (5 - v(phase_s))*(ph0() + ph2())*low()*top())
+                         + 10m * (1 - tickon(time)) * rounded(v(phase))}
ccount   count   vss 1p
bcount   vss count   i = {12.5m * tickon(time) * ((ph0() + ph2())*low()*(1 - top()) - ph0()*(1 - low())*v(count_s))
+                         + 10m * (1 - tickon(time)) * rounded(v(count))}
cmid     mid     vss 1p
bmid     vss mid     i = {12.5m * tickon(time) * ph0()*(1 - low())*(startcode + v(count_s))
+                         + 10m * (1 - tickon(time)) * rounded(v(mid))}
cphase_s phase_s vss 1p
bphase_s vss phase_s i = {50m * sampleon(time) * (floor(v(phase) + 0.5) - v(phase_s))
+                         + 10m * (1 - sampleon(time)) * rounded(v(phase_s))}
ccount_s count_s vss 1p
bcount_s vss count_s i = {50m * sampleon(time) * (floor(v(count) + 0.5) - v(count_s))
+                         + 10m * (1 - sampleon(time)) * rounded(v(count_s))}

* ---------------------------------------------------------------- enables and codes
* Every control reaches its block through 2 kohm, about a small standard-cell
* driver.
vbias_en drv_bias_en vss {vdd}
rbias_en drv_bias_en bias_en 2k
vdco_en  drv_dco_en  vss {vdd}
rdco_en  drv_dco_en  dco_en 2k
bamp_en  drv_amp_en  vss v = {vdd * (1 - (v(phase) > 0.5)*(v(phase_s) < 0.5))}
ramp_en  drv_amp_en  amp_en 2k
bfine0 drv_fine0 vss v = {vdd * bit(fine, 0)}
rfine0 drv_fine0 fine_seg0 2k
bfine1 drv_fine1 vss v = {vdd * bit(fine, 1)}
rfine1 drv_fine1 fine_seg1 2k
bfine2 drv_fine2 vss v = {vdd * bit(fine, 2)}
rfine2 drv_fine2 fine_seg2 2k
bfine3 drv_fine3 vss v = {vdd * (floor(fine/8) > 0)}
rfine3 drv_fine3 fine_seg3 2k
bfine4 drv_fine4 vss v = {vdd * (floor(fine/8) > 1)}
rfine4 drv_fine4 fine_seg4 2k
bfine5 drv_fine5 vss v = {vdd * (floor(fine/8) > 2)}
rfine5 drv_fine5 fine_seg5 2k
bfine6 drv_fine6 vss v = {vdd * (floor(fine/8) > 3)}
rfine6 drv_fine6 fine_seg6 2k
bfine7 drv_fine7 vss v = {vdd * (floor(fine/8) > 4)}
rfine7 drv_fine7 fine_seg7 2k
bfine8 drv_fine8 vss v = {vdd * (floor(fine/8) > 5)}
rfine8 drv_fine8 fine_seg8 2k
bfine9 drv_fine9 vss v = {vdd * (floor(fine/8) > 6)}
rfine9 drv_fine9 fine_seg9 2k
.func coarse(k)    = {vdd * ((k < midband)*(1 - final()) + (k < band)*final())}
bcoarse0  drv_coarse0  vss v = {coarse(0)}
rcoarse0  drv_coarse0  coarse_th0  2k
bcoarse1  drv_coarse1  vss v = {coarse(1)}
rcoarse1  drv_coarse1  coarse_th1  2k
bcoarse2  drv_coarse2  vss v = {coarse(2)}
rcoarse2  drv_coarse2  coarse_th2  2k
bcoarse3  drv_coarse3  vss v = {coarse(3)}
rcoarse3  drv_coarse3  coarse_th3  2k
bcoarse4  drv_coarse4  vss v = {coarse(4)}
rcoarse4  drv_coarse4  coarse_th4  2k
bcoarse5  drv_coarse5  vss v = {coarse(5)}
rcoarse5  drv_coarse5  coarse_th5  2k
bcoarse6  drv_coarse6  vss v = {coarse(6)}
rcoarse6  drv_coarse6  coarse_th6  2k
bcoarse7  drv_coarse7  vss v = {coarse(7)}
rcoarse7  drv_coarse7  coarse_th7  2k
bcoarse8  drv_coarse8  vss v = {coarse(8)}
rcoarse8  drv_coarse8  coarse_th8  2k
bcoarse9  drv_coarse9  vss v = {coarse(9)}
rcoarse9  drv_coarse9  coarse_th9  2k
bcoarse10 drv_coarse10 vss v = {coarse(10)}
rcoarse10 drv_coarse10 coarse_th10 2k
bcoarse11 drv_coarse11 vss v = {coarse(11)}
rcoarse11 drv_coarse11 coarse_th11 2k
bcoarse12 drv_coarse12 vss v = {coarse(12)}
rcoarse12 drv_coarse12 coarse_th12 2k
bcoarse13 drv_coarse13 vss v = {coarse(13)}
rcoarse13 drv_coarse13 coarse_th13 2k
bcoarse14 drv_coarse14 vss v = {coarse(14)}
rcoarse14 drv_coarse14 coarse_th14 2k
bcoarse15 drv_coarse15 vss v = {coarse(15)}
rcoarse15 drv_coarse15 coarse_th15 2k
bcoarse16 drv_coarse16 vss v = {coarse(16)}
rcoarse16 drv_coarse16 coarse_th16 2k
bcoarse17 drv_coarse17 vss v = {coarse(17)}
rcoarse17 drv_coarse17 coarse_th17 2k
bcoarse18 drv_coarse18 vss v = {coarse(18)}
rcoarse18 drv_coarse18 coarse_th18 2k
bcoarse19 drv_coarse19 vss v = {coarse(19)}
rcoarse19 drv_coarse19 coarse_th19 2k
bcoarse20 drv_coarse20 vss v = {coarse(20)}
rcoarse20 drv_coarse20 coarse_th20 2k
bcoarse21 drv_coarse21 vss v = {coarse(21)}
rcoarse21 drv_coarse21 coarse_th21 2k
bcoarse22 drv_coarse22 vss v = {coarse(22)}
rcoarse22 drv_coarse22 coarse_th22 2k
bcoarse23 drv_coarse23 vss v = {coarse(23)}
rcoarse23 drv_coarse23 coarse_th23 2k
bcoarse24 drv_coarse24 vss v = {coarse(24)}
rcoarse24 drv_coarse24 coarse_th24 2k
bcoarse25 drv_coarse25 vss v = {coarse(25)}
rcoarse25 drv_coarse25 coarse_th25 2k
bcoarse26 drv_coarse26 vss v = {coarse(26)}
rcoarse26 drv_coarse26 coarse_th26 2k
bcoarse27 drv_coarse27 vss v = {coarse(27)}
rcoarse27 drv_coarse27 coarse_th27 2k
bcoarse28 drv_coarse28 vss v = {coarse(28)}
rcoarse28 drv_coarse28 coarse_th28 2k
bcoarse29 drv_coarse29 vss v = {coarse(29)}
rcoarse29 drv_coarse29 coarse_th29 2k
bcoarse30 drv_coarse30 vss v = {coarse(30)}
rcoarse30 drv_coarse30 coarse_th30 2k
btail0 drv_tail0 vss v = {vdd * bit(code(), 0)}
rtail0 drv_tail0 tail0 2k
btail1 drv_tail1 vss v = {vdd * bit(code(), 1)}
rtail1 drv_tail1 tail1 2k
btail2 drv_tail2 vss v = {vdd * bit(code(), 2)}
rtail2 drv_tail2 tail2 2k
btail3 drv_tail3 vss v = {vdd * bit(code(), 3)}
rtail3 drv_tail3 tail3 2k
btail4 drv_tail4 vss v = {vdd * bit(code(), 4)}
rtail4 drv_tail4 tail4 2k

* ---------------------------------------------------------------- start-up seed
* Devices are silent in a transient, so a 20 fC differential kick starts the
* tank, and 2 fC after every tick stands in for the noise that restarts a
* tank that a low start code has let die.
bkick p1 p2 i = {400u * (time >= 300p) * (time < 350p) + 40u * kickon(time)}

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
* The run stops half a tick after the calibration ends, once its registers
* have settled, so its length follows the codes it steps through.
.options method=trap klu
.tran {step} {tstop} 0 {step}

.control
set num_threads=1
stop when v(phase_s) > 2.5
run
set wr_singlescale
set wr_vecnames
wrdata tail_cal.txt v(phase) v(count) v(mid) v(amp_ok) v(p1) v(p2)
shell cp /proc/$$/stat ngspice_stat.txt
.endc
.end
