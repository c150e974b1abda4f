* DCO bands, tail calibration, fine extremes, start-up and pair stress
* ----------------------------------------------------------------------------
* dco.sp -- DCO bands, tail calibration and pair stress
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- schedule
* At a corner every slot is its own transient, started at rest from the
* operating point of its band and code with the tail on, so the mode that
* the oscillator starts in is seen in every band. Slots 0 to 31 are the
* bands in order, each calibrated as the final band would be, at fine 0 and
* then at fine 63. Slot 32 is band 0 and slot 33 is band 31, both at the
* mid-band code, as during band search. A slot's fine-0 span ends as its
* calibration ends, as the controller moves on then, and the slot stops
* tfine after it. Slot 34 weighs the fine lines in the mid band at the
* mid-band code with no ticks. It holds fine code 0 for tzero, then codes
* 1, 2, 4 and 8 (lines 0, 1, 2 and 3 alone) and 63 for tline each, and
* lines 0 to 3 get their own drives there. measure/dco.py reads each code
* over the last 4 ns of its span. After a start from rest fine 0 reads a
* few hundredths of an LSB high until about 12 ns, hence tzero, and a later
* code settles within about 1 ns of its switch.
*
* A mismatch sample (the kit's mismatch section sets MC_MM_SWITCH) runs one
* transient, because only the band overlap and the pair stress are judged
* there. Slot 0 calibrates the mid band from rest, as the controller does
* before its band search, and slots 1 to 32 step through bands 0 to 31 at
* that code under the running tank, each at fine 0 and then at fine 63.
* The search in band 0 swings more than any band at its own code, so these
* slots hold the pair's peak stress.
.param sample   = {MC_MM_SWITCH > 0.5}
.param bands    = 32
.param tkick    = 300p
.param ttick    = 12n
.param tcal     = 6n
.param tfine    = 3n
.param calticks = 12
.param tfirst   = {ttick + calticks*tcal + tfine}
.param tsweep0  = 14n
.param tsweep   = 8n
.param tstop    = {tfirst + tsweep0 + (bands - 1)*tsweep}
.param tzero    = 14n
.param tline    = 5.2n
.param tweight  = {tzero + 5*tline}
.csparam sample = {sample}
.csparam ttick  = {ttick}
.csparam tcal   = {tcal}
.csparam tfine  = {tfine}
.csparam bands  = {bands}
.csparam calticks = {calticks}
.csparam tweight = {tweight}

* ---------------------------------------------------------------- calibration
* The controller's calibration is emulated here. It raises the tail code by
* one at each tick while amp_ok is low, up to 12 ticks 6 ns apart from
* startcode in the first slot and one tick in every later band of a corner
* run. Twelve ticks reach code 18. The first slot ended at code 11 or below in
* band 0 of the tt, ss and ff corner runs and at 14 or below in the mid band
* of the mismatch samples at tt, ss and ff, and a first slot that needed more
* than twelve ticks would fail the settled check of measure/dco.py. In a
* corner run the calibration ends at the first tick that finds amp_ok high,
* or one interval after the last tick, and in a search slot at the first
* tick's time. A mismatch sample keeps a fixed schedule of 12 intervals in
* its first slot, because its band sweep runs on time functions. The first
* tick comes 12 ns after a start from rest, when the swing has settled within
* about 1 %. The swing at one code falls from band to band, so the code that
* band b - 1 ends on is never too high for band b, and each band ends on its
* own lowest passing code.
*
* amp_detect must see the swing rise to its threshold, as it does after a
* start from rest and in the controller's search from a low code. Stepped
* down under a running tank, it held amp_ok high down to about 0.64 V at tt
* against a trip near 0.70 V from rest, so one transient does not carry the
* calibration from band to band.
.param startcode = 6
.param midband   = 16
.csparam startcode = {startcode}
.csparam midband   = {midband}

* ---------------------------------------------------------------- schedule functions
* slot and tau serve the one transient of a mismatch sample.
.func edge(x)       = {min(1, max(0, x/100p))}
.func slot(t)       = {(t >= tfirst) * (1 + (t >= tfirst + tsweep0) * (1 + floor((t - tfirst - tsweep0)/tsweep)))}
.func slotstart(s)  = {(s >= 1)*tfirst + (s >= 2)*(tsweep0 + (s - 2)*tsweep)}
.func slotlength(s) = {(s < 1)*tfirst + (s >= 1)*(s < 2)*tsweep0 + (s >= 2)*tsweep}
.func tau(t)        = {t - slotstart(slot(t))}
.func bandof(s)     = {(s < 1)*midband + (s >= 1)*(s - 1)}
.func tickon(x, n)  = {(x >= 0) * (floor(x/tcal) < n) * (x - tcal*floor(x/tcal) < 80p)}
.func lookon(x, n)  = {(x >= 0) * (floor(x/tcal) < n) * (x - tcal*floor(x/tcal) < 200p)}

* Span k of the weight slot holds codes 0, 1, 2, 4, 8 and 63 for k = 0 to 5.
.func spanstart(k)  = {(k >= 1) * (tzero + (k - 1)*tline)}
.func held(t, k)    = {edge(t - spanstart(k)) - edge(t - spanstart(k + 1))}

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- slot settings
* band is the coarse code and base the tail code that a slot starts from.
* A restarted slot takes its band, base and number of ticks from the
* parameters that the control section alters before each reset. Its marks
* fall at every tick's time and one interval after the last tick, or at the
* first tick's time if it has none. ok_s samples amp_ok from 250 to 50 ps
* before each mark, so the tick and done act on one reading. done rises at
* the first mark whose reading is high, or at the last mark, and switches the
* fine bank; no tick acts after it.
.param bandset  = 0
.param ticksset = {calticks}
.param baseset  = {startcode}
.param weightset = 0
vband_set  band_set  vss {bandset}
vticks_set ticks_set vss {ticksset}
vbase      base      vss {baseset}
bband band vss v = {sample * (bandof(slot(time))*edge(tau(time)) + bandof(slot(time) - 1)*(1 - edge(tau(time))))
+                   + (1 - sample) * v(band_set)}
btick tick vss v = {sample * tickon(time - ttick, calticks * (slot(time) < 1))
+                   + (1 - sample) * tickon(time - ttick, floor(v(ticks_set) + 0.5))}
bmark mark vss v = {(1 - sample) * tickon(time - ttick, floor(v(ticks_set) + 0.5) + 1)}
blook look vss v = {(1 - sample) * lookon(time - ttick + 250p, floor(v(ticks_set) + 0.5) + 1)}
blast last vss v = {(1 - sample) * tickon(time - ttick - floor(v(ticks_set) + 0.5)*tcal, 1)}
bfine drv_fine vss v = {vdd * sample * (edge(tau(time) - slotlength(slot(time)) + tfine) + (slot(time) >= 1)*(1 - edge(tau(time))))
+                       + vdd * (1 - sample) * ((1 - weightset) * min(1, max(0, v(done))) + weightset * edge(time - spanstart(5)))}
bfine0 drv_fine0 vss v = {(1 - weightset) * v(drv_fine) + weightset * vdd * (held(time, 1) + edge(time - spanstart(5)))}
bfine1 drv_fine1 vss v = {(1 - weightset) * v(drv_fine) + weightset * vdd * (held(time, 2) + edge(time - spanstart(5)))}
bfine2 drv_fine2 vss v = {(1 - weightset) * v(drv_fine) + weightset * vdd * (held(time, 3) + edge(time - spanstart(5)))}
bfine3 drv_fine3 vss v = {(1 - weightset) * v(drv_fine) + weightset * vdd * edge(time - spanstart(4))}

* ---------------------------------------------------------------- enables and codes
* Every control reaches its block through 2 kohm, about a small standard-cell
* driver, with 100 ps edges.
vbias_en drv_bias_en vss {vdd}
rbias_en drv_bias_en bias_en 2k
* Every step of this run is a calibration, which the chip runs with the tail filter bypassed.
vtail_fast drv_tail_fast vss {vdd}
rtail_fast drv_tail_fast tail_fast 2k
vdco_en  drv_dco_en  vss {vdd}
rdco_en  drv_dco_en  dco_en 2k
vamp_en  drv_amp_en  vss {vdd}
ramp_en  drv_amp_en  amp_en 2k
rfine0 drv_fine0 fine_seg0 2k
rfine1 drv_fine1 fine_seg1 2k
rfine2 drv_fine2 fine_seg2 2k
rfine3 drv_fine3 fine_seg3 2k
rfine4 drv_fine fine_seg4 2k
rfine5 drv_fine fine_seg5 2k
rfine6 drv_fine fine_seg6 2k
rfine7 drv_fine fine_seg7 2k
rfine8 drv_fine fine_seg8 2k
rfine9 drv_fine fine_seg9 2k
bcoarse0  drv_coarse0  vss v = {vdd * min(1, max(0, v(band) - 0))}
rcoarse0  drv_coarse0  coarse_th0  2k
bcoarse1  drv_coarse1  vss v = {vdd * min(1, max(0, v(band) - 1))}
rcoarse1  drv_coarse1  coarse_th1  2k
bcoarse2  drv_coarse2  vss v = {vdd * min(1, max(0, v(band) - 2))}
rcoarse2  drv_coarse2  coarse_th2  2k
bcoarse3  drv_coarse3  vss v = {vdd * min(1, max(0, v(band) - 3))}
rcoarse3  drv_coarse3  coarse_th3  2k
bcoarse4  drv_coarse4  vss v = {vdd * min(1, max(0, v(band) - 4))}
rcoarse4  drv_coarse4  coarse_th4  2k
bcoarse5  drv_coarse5  vss v = {vdd * min(1, max(0, v(band) - 5))}
rcoarse5  drv_coarse5  coarse_th5  2k
bcoarse6  drv_coarse6  vss v = {vdd * min(1, max(0, v(band) - 6))}
rcoarse6  drv_coarse6  coarse_th6  2k
bcoarse7  drv_coarse7  vss v = {vdd * min(1, max(0, v(band) - 7))}
rcoarse7  drv_coarse7  coarse_th7  2k
bcoarse8  drv_coarse8  vss v = {vdd * min(1, max(0, v(band) - 8))}
rcoarse8  drv_coarse8  coarse_th8  2k
bcoarse9  drv_coarse9  vss v = {vdd * min(1, max(0, v(band) - 9))}
rcoarse9  drv_coarse9  coarse_th9  2k
bcoarse10 drv_coarse10 vss v = {vdd * min(1, max(0, v(band) - 10))}
rcoarse10 drv_coarse10 coarse_th10 2k
bcoarse11 drv_coarse11 vss v = {vdd * min(1, max(0, v(band) - 11))}
rcoarse11 drv_coarse11 coarse_th11 2k
bcoarse12 drv_coarse12 vss v = {vdd * min(1, max(0, v(band) - 12))}
rcoarse12 drv_coarse12 coarse_th12 2k
bcoarse13 drv_coarse13 vss v = {vdd * min(1, max(0, v(band) - 13))}
rcoarse13 drv_coarse13 coarse_th13 2k
bcoarse14 drv_coarse14 vss v = {vdd * min(1, max(0, v(band) - 14))}
rcoarse14 drv_coarse14 coarse_th14 2k
bcoarse15 drv_coarse15 vss v = {vdd * min(1, max(0, v(band) - 15))}
rcoarse15 drv_coarse15 coarse_th15 2k
bcoarse16 drv_coarse16 vss v = {vdd * min(1, max(0, v(band) - 16))}
rcoarse16 drv_coarse16 coarse_th16 2k
bcoarse17 drv_coarse17 vss v = {vdd * min(1, max(0, v(band) - 17))}
rcoarse17 drv_coarse17 coarse_th17 2k
bcoarse18 drv_coarse18 vss v = {vdd * min(1, max(0, v(band) - 18))}
rcoarse18 drv_coarse18 coarse_th18 2k
bcoarse19 drv_coarse19 vss v = {vdd * min(1, max(0, v(band) - 19))}
rcoarse19 drv_coarse19 coarse_th19 2k
bcoarse20 drv_coarse20 vss v = {vdd * min(1, max(0, v(band) - 20))}
rcoarse20 drv_coarse20 coarse_th20 2k
bcoarse21 drv_coarse21 vss v = {vdd * min(1, max(0, v(band) - 21))}
rcoarse21 drv_coarse21 coarse_th21 2k
bcoarse22 drv_coarse22 vss v = {vdd * min(1, max(0, v(band) - 22))}
rcoarse22 drv_coarse22 coarse_th22 2k
bcoarse23 drv_coarse23 vss v = {vdd * min(1, max(0, v(band) - 23))}
rcoarse23 drv_coarse23 coarse_th23 2k
bcoarse24 drv_coarse24 vss v = {vdd * min(1, max(0, v(band) - 24))}
rcoarse24 drv_coarse24 coarse_th24 2k
bcoarse25 drv_coarse25 vss v = {vdd * min(1, max(0, v(band) - 25))}
rcoarse25 drv_coarse25 coarse_th25 2k
bcoarse26 drv_coarse26 vss v = {vdd * min(1, max(0, v(band) - 26))}
rcoarse26 drv_coarse26 coarse_th26 2k
bcoarse27 drv_coarse27 vss v = {vdd * min(1, max(0, v(band) - 27))}
rcoarse27 drv_coarse27 coarse_th27 2k
bcoarse28 drv_coarse28 vss v = {vdd * min(1, max(0, v(band) - 28))}
rcoarse28 drv_coarse28 coarse_th28 2k
bcoarse29 drv_coarse29 vss v = {vdd * min(1, max(0, v(band) - 29))}
rcoarse29 drv_coarse29 coarse_th29 2k
bcoarse30 drv_coarse30 vss v = {vdd * min(1, max(0, v(band) - 30))}
rcoarse30 drv_coarse30 coarse_th30 2k

* ---------------------------------------------------------------- calibration register
* count holds the steps taken. A tick adds one while amp_ok reads low (in a
* mismatch sample, during the tick itself) and done is low, and between
* ticks count is pulled onto the nearest integer. done charges to 0.75 in a
* mark and is then pulled onto 1; after counts the nanoseconds since, which
* stop the slot at tfine.
ccount count vss 1p
cok_s ok_s vss 1p
bok_s vss ok_s i = {50m * v(look) * ((v(amp_ok) > vdd/2) - v(ok_s))
+                   + 10m * (1 - v(look)) * (floor(v(ok_s) + 0.5) - v(ok_s))}
.func low() = {sample * (v(amp_ok) < vdd/2) + (1 - sample) * (v(ok_s) < 0.5)}
bcount vss count i = {12.5m * v(tick) * low() * (v(done) < 0.5) * (v(count) < 30.5 - floor(v(base) + 0.5))
+                     + 10m * (1 - v(tick)) * (floor(v(count) + 0.5) - v(count))}
cdone done vss 1p
bdone vss done i = {12.5m * v(mark) * (v(done) < 0.75) * max(1 - low(), v(last) > 0.5)
+                   + 10m * (1 - v(mark)) * (floor(v(done) + 0.5) - v(done))}
cafter after vss 1p
bafter vss after i = {1m * (v(done) > 0.5)}
.func code() = {min(31, floor(v(base) + 0.5) + floor(v(count) + 0.5))}
btail0 drv_tail0 vss v = {vdd * (floor(code()/1)  - 2*floor(code()/2))}
rtail0 drv_tail0 tail0 2k
btail1 drv_tail1 vss v = {vdd * (floor(code()/2)  - 2*floor(code()/4))}
rtail1 drv_tail1 tail1 2k
btail2 drv_tail2 vss v = {vdd * (floor(code()/4)  - 2*floor(code()/8))}
rtail2 drv_tail2 tail2 2k
btail3 drv_tail3 vss v = {vdd * (floor(code()/8)  - 2*floor(code()/16))}
rtail3 drv_tail3 tail3 2k
btail4 drv_tail4 vss v = {vdd * (floor(code()/16) - 2*floor(code()/32))}
rtail4 drv_tail4 tail4 2k

* ---------------------------------------------------------------- start-up seed
* Devices are silent in a transient, so a 20 fC differential kick just after
* each start stands in for the noise that starts a real oscillator.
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
.save v(p1) v(p2) v(s1) v(s2) v(tail) v(dco_en) v(fine_seg9) v(amp_ok)
+ v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(count) v(after)
+ v(fine_seg0) v(fine_seg1) v(fine_seg2) v(fine_seg3) v(fine_seg4) v(fine_seg5) v(fine_seg6) v(fine_seg7) v(fine_seg8)
.tran 6.25p {tstop} 0 6.25p

.control
set wr_singlescale
set wr_vecnames

if sample
  echo "schedule: one transient"
  run
  let midcode = startcode + floor(v(count)[length(v(count)) - 1] + 0.5)
  echo "setting: tail code $&midcode at mid band $&midband"
  wrdata dco_wave.txt v(dco_en) v(fine_seg9) v(p1) v(p2) v(s1) v(s2) v(tail) v(amp_ok)
  + v(tail0) v(tail1) v(tail2) v(tail3) v(tail4)
else
  echo "schedule: restart in every slot"

  * Each band starts from the code the band before ended on, and the
  * search slots from the code that the mid band ended on. A second
  * transient of the same circuit starts from the first one's inductor
  * currents, not from its operating point, so each slot is reset first.
  let tfine_ns = tfine * 1e9
  let slotnumber = 0
  let slotcode = startcode
  let midcode = startcode
  while slotnumber < bands + 3
    let slotband = slotnumber
    let slotticks = 1
    let slotweight = 0
    if slotnumber = 0
      let slotticks = calticks
    end
    if slotnumber >= bands
      let slotband = (bands - 1) * (slotnumber - bands)
      let slotticks = 0
      let slotcode = midcode
    end
    if slotnumber = bands + 2
      let slotband = midband
      let slotweight = 1
    end
    * The last mark ends the calibration at the latest; the stop comes
    * tfine after the end, and slotstop only bounds the run.
    let slotstop = ttick + tcal * slotticks + tfine + 1n
    alterparam bandset = $&slotband
    alterparam baseset = $&slotcode
    alterparam ticksset = $&slotticks
    alterparam weightset = $&slotweight
    reset
    if slotweight = 0
      stop when v(after) > $&tfine_ns
      tran 6.25p $&slotstop 0 6.25p
      wrdata dco_slot{$&slotnumber}.txt v(dco_en) v(fine_seg9) v(p1) v(p2) v(s1) v(s2) v(tail) v(amp_ok)
      + v(tail0) v(tail1) v(tail2) v(tail3) v(tail4)
    else
      tran 6.25p $&tweight 0 6.25p
      wrdata dco_slot{$&slotnumber}.txt v(dco_en) v(fine_seg9) v(p1) v(p2) v(s1) v(s2) v(tail) v(amp_ok)
      + v(tail0) v(tail1) v(tail2) v(tail3) v(tail4)
      + v(fine_seg0) v(fine_seg1) v(fine_seg2) v(fine_seg3) v(fine_seg4) v(fine_seg5) v(fine_seg6) v(fine_seg7) v(fine_seg8)
    end
    let slotcode = slotcode + floor(v(count)[length(v(count)) - 1] + 0.5)
    if slotnumber = midband
      let midcode = slotcode
    end
    delete all
    destroy all
    let slotnumber = slotnumber + 1
  end
  echo "setting: tail code $&midcode at mid band $&midband"
end

shell cp /proc/$$/stat ngspice_stat.txt
.endc
.end
