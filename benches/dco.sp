* DCO bands, tail calibration, fine extremes, start-up and pair stress
* ----------------------------------------------------------------------------
* dco.sp -- DCO bands, tail calibration and pair stress
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- schedule
* Every slot starts with the tail off until the tank has rung down, then
* restarts, runs at fine 0 and then at fine 63. Slots 0 to 31 are the bands in
* order, each calibrated as the final band would be. Slot 32 is band 0 and
* slot 33 is band 31, both at the mid-band code, as during band search.
* Slot 34 is the lock band at the code calibrated at the other end of the
* temperature range, one code higher for its last 8 ns at fine 0.
.param toff     = 7n
.param tstart   = 16n
.param tfine    = 3n
.param tband    = 26n
.param tstart0  = 118n
.param tband0   = {toff + tstart0 + tfine}
.param tstartr  = 24n
.param tloop    = {tband0 + 31*tband}
.param tramp    = {tloop + 2*tband}
.param tstop    = {tramp + toff + tstartr + tfine + 0.5n}
.csparam tloop  = {tloop}

* ---------------------------------------------------------------- calibration
* The controller's calibration is emulated here. It starts from startcode
* in band 0 and raises the tail code by one at each tick while amp_ok is low,
* 18 ticks 6 ns apart in band 0 and one in every later band, the first 10 ns
* after the restart. The swing at one code falls from band to band, so the
* code that band b - 1 ends on is never too high for band b, and each band
* ends on its own lowest passing code.
.param startcode = 6
.param midband   = 16
.csparam startcode = {startcode}
.csparam midband   = {midband}

* ---------------------------------------------------------------- temperature ramp
* Lock band at this corner and temperature, and the lock-band tail code
* calibrated at the other end of the range (-40 C for 27 and 125 C runs,
* 125 C for -40 C runs), each from the run of this bench named beside it.
.param rampband_ss_cold = 5     $ ss, -40 C run
.param rampband_ss_room = 5     $ ss, 27 C run
.param rampband_ss_hot  = 4     $ ss, 125 C run
.param rampband_tt_cold = 14    $ tt, -40 C run
.param rampband_tt_room = 13    $ tt, 27 C run
.param rampband_tt_hot  = 13    $ tt, 125 C run
.param rampband_ff_cold = 25    $ ff, -40 C run
.param rampband_ff_room = 25    $ ff, 27 C run
.param rampband_ff_hot  = 24    $ ff, 125 C run
.param rampcode_ss_cold = 13    $ ss, -40 C run
.param rampcode_ss_hot  = 13    $ ss, 125 C run
.param rampcode_tt_cold = 11    $ tt, -40 C run
.param rampcode_tt_hot  = 11    $ tt, 125 C run
.param rampcode_ff_cold = 9     $ ff, -40 C run
.param rampcode_ff_hot  = 10    $ ff, 125 C run

* ---------------------------------------------------------------- schedule functions
* The corner is told by its coil Q (ss 10, tt 11, ff 12).
.func edge(x)      = {min(1, max(0, x/100p))}
.func slot(t)      = {(t >= tband0) * (1 + floor((t - tband0)/tband))}
.func slotstart(t) = {(t >= tband0) * (t < tramp) * (tband0 + (slot(t) - 1)*tband) + (t >= tramp) * tramp}
.func tau(t)       = {t - slotstart(t)}
.func tson(t)      = {(t < tband0)*tstart0 + (t >= tband0)*(t < tramp)*tstart + (t >= tramp)*tstartr}
.func ticks(t)     = {(t < tband0)*18 + (t >= tband0)*(t < tloop)}
.func phase(t)     = {tau(t) - toff - 10n}
.func tickon(t)    = {(phase(t) >= 0) * (floor(phase(t)/6n) < ticks(t)) * (phase(t) - 6n*floor(phase(t)/6n) < 80p)}
.func midwin(t)    = {(t > tband0 + (midband - 1)*tband + toff + tstart - 2n) * (t < tband0 + (midband - 1)*tband + toff + tstart - 0.1n)}
.func pick(cold, room, hot) = {(temper < -10)*cold + (temper >= -10)*(temper < 76)*room + (temper >= 76)*hot}
.func bycorner(ss, tt, ff)  = {(qcoil < 10.5)*ss + (qcoil >= 10.5)*(qcoil < 11.5)*tt + (qcoil >= 11.5)*ff}
.func rampband()   = {bycorner(pick(rampband_ss_cold, rampband_ss_room, rampband_ss_hot),
+                              pick(rampband_tt_cold, rampband_tt_room, rampband_tt_hot),
+                              pick(rampband_ff_cold, rampband_ff_room, rampband_ff_hot))}
.func rampcode()   = {bycorner(pick(rampcode_ss_hot, rampcode_ss_cold, rampcode_ss_cold),
+                              pick(rampcode_tt_hot, rampcode_tt_cold, rampcode_tt_cold),
+                              pick(rampcode_ff_hot, rampcode_ff_cold, rampcode_ff_cold))}
.func line(k, t)   = {(t < tloop)*edge(t - tband0 - k*tband) + (t >= tloop + tband)*(t < tramp) + (t >= tramp)*(k < rampband())}

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- enables and codes
* Every control reaches its block through 2 kohm, about a small standard-cell
* driver, with 100 ps edges. amp_detect is enabled 4 ns before each restart,
* once the tank has rung down, so its bias has settled by the first tick.
vbias_en drv_bias_en vss {vdd}
rbias_en drv_bias_en bias_en 2k
* Every step of this run is a calibration, which the chip runs with the tail filter bypassed.
vtail_fast drv_tail_fast vss {vdd}
rtail_fast drv_tail_fast tail_fast 2k
bdco_en  drv_dco_en  vss v = {vdd * (edge(tau(time) - toff) - edge(tau(time) - toff - tson(time) - tfine + 200p))}
rdco_en  drv_dco_en  dco_en 2k
bamp_en  drv_amp_en  vss v = {vdd * (edge(tau(time) - toff + 4n) - edge(tau(time) - toff - tson(time) - tfine + 200p))}
ramp_en  drv_amp_en  amp_en 2k
bfine    drv_fine    vss v = {vdd * (edge(tau(time) - toff - tson(time)) - edge(tau(time) - toff - tson(time) - tfine + 100p))}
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
bcoarse0  drv_coarse0  vss v = {vdd * line(0, time)}
rcoarse0  drv_coarse0  coarse_th0  2k
bcoarse1  drv_coarse1  vss v = {vdd * line(1, time)}
rcoarse1  drv_coarse1  coarse_th1  2k
bcoarse2  drv_coarse2  vss v = {vdd * line(2, time)}
rcoarse2  drv_coarse2  coarse_th2  2k
bcoarse3  drv_coarse3  vss v = {vdd * line(3, time)}
rcoarse3  drv_coarse3  coarse_th3  2k
bcoarse4  drv_coarse4  vss v = {vdd * line(4, time)}
rcoarse4  drv_coarse4  coarse_th4  2k
bcoarse5  drv_coarse5  vss v = {vdd * line(5, time)}
rcoarse5  drv_coarse5  coarse_th5  2k
bcoarse6  drv_coarse6  vss v = {vdd * line(6, time)}
rcoarse6  drv_coarse6  coarse_th6  2k
bcoarse7  drv_coarse7  vss v = {vdd * line(7, time)}
rcoarse7  drv_coarse7  coarse_th7  2k
bcoarse8  drv_coarse8  vss v = {vdd * line(8, time)}
rcoarse8  drv_coarse8  coarse_th8  2k
bcoarse9  drv_coarse9  vss v = {vdd * line(9, time)}
rcoarse9  drv_coarse9  coarse_th9  2k
bcoarse10 drv_coarse10 vss v = {vdd * line(10, time)}
rcoarse10 drv_coarse10 coarse_th10 2k
bcoarse11 drv_coarse11 vss v = {vdd * line(11, time)}
rcoarse11 drv_coarse11 coarse_th11 2k
bcoarse12 drv_coarse12 vss v = {vdd * line(12, time)}
rcoarse12 drv_coarse12 coarse_th12 2k
bcoarse13 drv_coarse13 vss v = {vdd * line(13, time)}
rcoarse13 drv_coarse13 coarse_th13 2k
bcoarse14 drv_coarse14 vss v = {vdd * line(14, time)}
rcoarse14 drv_coarse14 coarse_th14 2k
bcoarse15 drv_coarse15 vss v = {vdd * line(15, time)}
rcoarse15 drv_coarse15 coarse_th15 2k
bcoarse16 drv_coarse16 vss v = {vdd * line(16, time)}
rcoarse16 drv_coarse16 coarse_th16 2k
bcoarse17 drv_coarse17 vss v = {vdd * line(17, time)}
rcoarse17 drv_coarse17 coarse_th17 2k
bcoarse18 drv_coarse18 vss v = {vdd * line(18, time)}
rcoarse18 drv_coarse18 coarse_th18 2k
bcoarse19 drv_coarse19 vss v = {vdd * line(19, time)}
rcoarse19 drv_coarse19 coarse_th19 2k
bcoarse20 drv_coarse20 vss v = {vdd * line(20, time)}
rcoarse20 drv_coarse20 coarse_th20 2k
bcoarse21 drv_coarse21 vss v = {vdd * line(21, time)}
rcoarse21 drv_coarse21 coarse_th21 2k
bcoarse22 drv_coarse22 vss v = {vdd * line(22, time)}
rcoarse22 drv_coarse22 coarse_th22 2k
bcoarse23 drv_coarse23 vss v = {vdd * line(23, time)}
rcoarse23 drv_coarse23 coarse_th23 2k
bcoarse24 drv_coarse24 vss v = {vdd * line(24, time)}
rcoarse24 drv_coarse24 coarse_th24 2k
bcoarse25 drv_coarse25 vss v = {vdd * line(25, time)}
rcoarse25 drv_coarse25 coarse_th25 2k
bcoarse26 drv_coarse26 vss v = {vdd * line(26, time)}
rcoarse26 drv_coarse26 coarse_th26 2k
bcoarse27 drv_coarse27 vss v = {vdd * line(27, time)}
rcoarse27 drv_coarse27 coarse_th27 2k
bcoarse28 drv_coarse28 vss v = {vdd * line(28, time)}
rcoarse28 drv_coarse28 coarse_th28 2k
bcoarse29 drv_coarse29 vss v = {vdd * line(29, time)}
rcoarse29 drv_coarse29 coarse_th29 2k
bcoarse30 drv_coarse30 vss v = {vdd * line(30, time)}
rcoarse30 drv_coarse30 coarse_th30 2k

* ---------------------------------------------------------------- calibration register
* count holds the steps taken. A tick adds one while amp_ok is low, and
* between ticks count is pulled onto the nearest integer.
ccount count vss 1p
bcount vss count i = {12.5m * tickon(time) * (v(amp_ok) < vdd/2) * (v(count) < 30.5 - startcode)
+                     + 10m * (1 - tickon(time)) * (floor(v(count) + 0.5) - v(count))}
cmid   mid   vss 1p
rmid   mid   vss 1g
bmid   vss mid   i = {10m * midwin(time) * (v(count) - v(mid))}
.func code(t) = {min(31, (t < tloop)*(startcode + floor(v(count) + 0.5))
+                + (t >= tloop)*(t < tramp)*(startcode + floor(v(mid) + 0.5))
+                + (t >= tramp)*(rampcode() + (tau(t) >= toff + tstartr - 8n)))}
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
* each restart stands in for the noise that starts a real oscillator.
bkick p1 p2 i = {400u * (tau(time) >= toff + 300p) * (tau(time) < toff + 350p)}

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
.options method=trap
.save v(p1) v(p2) v(s1) v(s2) v(tail) v(dco_en) v(fine_seg9) v(amp_ok)
+ v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(mid)
.tran 6.25p {tstop} 0 6.25p

.control
run
rusage time
meas tran midcode find v(mid) at=tloop
let midtail = floor(midcode + 0.5) + startcode
echo "setting: tail code $&midtail at mid band $&midband"
set wr_singlescale
set wr_vecnames
wrdata dco_wave.txt v(dco_en) v(fine_seg9) v(p1) v(p2) v(s1) v(s2) v(tail) v(amp_ok)
+ v(tail0) v(tail1) v(tail2) v(tail3) v(tail4)
.endc
.end
