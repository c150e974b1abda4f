foscholder behavioural closed loop with the controller in d_cosim

* ----------------------------------------------------------------------------
* loop_behavioural.sp -- behavioural loop around the controller
* ----------------------------------------------------------------------------
* Run from the project root after building the controller:
*   python3 -m benches.cosim.build
*   ngspice -b benches/loop_behavioural.sp
* Waveforms and the CPU script go to build/loop_behavioural/.

* ---------------------------------------------------------------- settings

* A direct run takes the supply from this line. Under signoff the corner sets it.
.param vdd         = 1.8
.param start_ps    = 40
.param f_offset    = 0
.param cycles      = 150
.param ref_delay   = 5n
.param ref_period  = 10n
* From the reference edge to the divider release: cosim delay, bridge, 2 kOhm
.param release_lag = 130p
.param tstop       = {ref_delay + cycles*ref_period}
.csparam tstop     = {tstop}
.csparam ref_period = {ref_period}

.options method = trap

* ---------------------------------------------------------------- supply

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- reference
* The reference reaches the TDC and the controller through a gate input.

vref   ref_source 0 pulse(0 {vdd} {ref_delay} 30p 30p {ref_period/2 - 30p} {ref_period})
rref   ref_source ref 200
cref   ref 0 50f

vreset rst_n 0 pwl(0 0 12n 0 12.1n {vdd})

* ---------------------------------------------------------------- controller

.include build/cosim/foscholder_ctrl_cosim.sp

xcontroller
+ ref rst_n q0 q1 q2 q3 q4 q5 q6 q7 coarse_th0 coarse_th1 coarse_th2
+ coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8
+ coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14
+ coarse_th15 coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20
+ coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26
+ coarse_th27 coarse_th28 coarse_th29 coarse_th30 fine_seg0 fine_seg1
+ fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8
+ fine_seg9 tail0 tail1 tail2 tail3 tail4 tail_fast dither0 dither1 bias_en
+ dco_en div_rst tdc_arm out_en lock
+ foscholder_ctrl_cosim

* ---------------------------------------------------------------- control loads
* About 10 fF of wire and switch gate on every line.

cload_coarse_th0  coarse_th0  0 10f
cload_coarse_th1  coarse_th1  0 10f
cload_coarse_th2  coarse_th2  0 10f
cload_coarse_th3  coarse_th3  0 10f
cload_coarse_th4  coarse_th4  0 10f
cload_coarse_th5  coarse_th5  0 10f
cload_coarse_th6  coarse_th6  0 10f
cload_coarse_th7  coarse_th7  0 10f
cload_coarse_th8  coarse_th8  0 10f
cload_coarse_th9  coarse_th9  0 10f
cload_coarse_th10 coarse_th10 0 10f
cload_coarse_th11 coarse_th11 0 10f
cload_coarse_th12 coarse_th12 0 10f
cload_coarse_th13 coarse_th13 0 10f
cload_coarse_th14 coarse_th14 0 10f
cload_coarse_th15 coarse_th15 0 10f
cload_coarse_th16 coarse_th16 0 10f
cload_coarse_th17 coarse_th17 0 10f
cload_coarse_th18 coarse_th18 0 10f
cload_coarse_th19 coarse_th19 0 10f
cload_coarse_th20 coarse_th20 0 10f
cload_coarse_th21 coarse_th21 0 10f
cload_coarse_th22 coarse_th22 0 10f
cload_coarse_th23 coarse_th23 0 10f
cload_coarse_th24 coarse_th24 0 10f
cload_coarse_th25 coarse_th25 0 10f
cload_coarse_th26 coarse_th26 0 10f
cload_coarse_th27 coarse_th27 0 10f
cload_coarse_th28 coarse_th28 0 10f
cload_coarse_th29 coarse_th29 0 10f
cload_coarse_th30 coarse_th30 0 10f
cload_fine_seg0   fine_seg0   0 10f
cload_fine_seg1   fine_seg1   0 10f
cload_fine_seg2   fine_seg2   0 10f
cload_fine_seg3   fine_seg3   0 10f
cload_fine_seg4   fine_seg4   0 10f
cload_fine_seg5   fine_seg5   0 10f
cload_fine_seg6   fine_seg6   0 10f
cload_fine_seg7   fine_seg7   0 10f
cload_fine_seg8   fine_seg8   0 10f
cload_fine_seg9   fine_seg9   0 10f
cload_tail0       tail0       0 10f
cload_tail1       tail1       0 10f
cload_tail2       tail2       0 10f
cload_tail3       tail3       0 10f
cload_tail4       tail4       0 10f
cload_tail_fast   tail_fast   0 10f
cload_dither0     dither0     0 10f
cload_dither1     dither1     0 10f
cload_bias_en     bias_en     0 10f
cload_dco_en      dco_en      0 10f
cload_div_rst     div_rst     0 10f
cload_tdc_arm     tdc_arm     0 10f
cload_out_en      out_en      0 10f
cload_lock        lock        0 10f

* ---------------------------------------------------------------- DCO and divider
* A phase integrator in feedback cycles. The oscillator runs at
* f_center at band 16 and fine code 32, and every asserted line lowers it.
* While div_rst is high the phase is held at hold_phase, which puts the
* first feedback edge start_ps after the reference edge that follows the
* release.

.subckt dco_divider_behavioural
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5
+ coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11
+ coarse_th12 coarse_th13 coarse_th14 coarse_th15 coarse_th16 coarse_th17
+ coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23
+ coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29
+ coarse_th30 fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5
+ fine_seg6 fine_seg7 fine_seg8 fine_seg9 tail0 tail1 tail2 tail3 tail4
+ dco_en div_rst fb vdd vss
+ f_center = 3.2e9  band_step = 26e6  fine_step = 0.8e6  f_offset = 0
+ hold_phase = 0

* Band and fine code from the line levels
bband band vss v = (
+   v(coarse_th0) + v(coarse_th1) + v(coarse_th2) + v(coarse_th3) +
+   v(coarse_th4) + v(coarse_th5) + v(coarse_th6) + v(coarse_th7) +
+   v(coarse_th8) + v(coarse_th9) + v(coarse_th10) + v(coarse_th11) +
+   v(coarse_th12) + v(coarse_th13) + v(coarse_th14) + v(coarse_th15) +
+   v(coarse_th16) + v(coarse_th17) + v(coarse_th18) + v(coarse_th19) +
+   v(coarse_th20) + v(coarse_th21) + v(coarse_th22) + v(coarse_th23) +
+   v(coarse_th24) + v(coarse_th25) + v(coarse_th26) + v(coarse_th27) +
+   v(coarse_th28) + v(coarse_th29) + v(coarse_th30))/v(vdd)
bfine fine vss v = (
+   8*(v(fine_seg3) + v(fine_seg4) + v(fine_seg5) + v(fine_seg6) +
+      v(fine_seg7) + v(fine_seg8) + v(fine_seg9)) +
+   4*v(fine_seg2) + 2*v(fine_seg1) + v(fine_seg0))/v(vdd)

* Enables as 0 ... 1
benable enable vss v = 0.5*(1 + tanh((v(dco_en) - v(vdd)/2)/50m))
breset  held   vss v = 0.5*(1 + tanh((v(div_rst) - v(vdd)/2)/50m))

* Frequency in GHz
bfrequency frequency vss v = v(enable)*1e-9*({f_center} + {f_offset}
+   - {band_step}*(v(band) - 16) - {fine_step}*(v(fine) - 32))

* Divider phase in feedback cycles (1 nF, so 1 A gives one cycle a ns)
bphase vss phase i = (1 - v(held))*v(frequency)/32 + v(held)*({hold_phase} - v(phase))
cphase phase vss 1n

* Feedback edges of about 20 ps
bfb fb_source vss v = v(vdd)*0.5*(1 + tanh(175*sin(2*pi*v(phase))))
rfb fb_source fb 100
cfb fb vss 20f
.ends dco_divider_behavioural

xdco
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5
+ coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11
+ coarse_th12 coarse_th13 coarse_th14 coarse_th15 coarse_th16 coarse_th17
+ coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23
+ coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29
+ coarse_th30 fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5
+ fine_seg6 fine_seg7 fine_seg8 fine_seg9 tail0 tail1 tail2 tail3 tail4
+ dco_en div_rst fb vdd 0
+ dco_divider_behavioural
+ f_offset = {f_offset}
+ hold_phase = {1 - (3.2e9 + f_offset)/32*(ref_period + start_ps*1p - release_lag)}

* ---------------------------------------------------------------- TDC
* The charge of (ref - fb) over a window around the reference edge gives
* e = t(fb) - t(ref) in ps on err. Each code line tracks its threshold
* late in the window and holds until the next one. Dither shifts every
* threshold by a quarter step a count.

.subckt tdc_behavioural
+ ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 window clear track vdd vss
+ step_ps = 10

* Dither offset in ps
boffset offset vss v = {step_ps}/4*(v(dither0) + 2*v(dither1))/v(vdd)

* Phase error in ps (1 pF, so 1 A gives 1 ps a ps)
berr vss err i = v(window)*(v(ref) - v(fb))/v(vdd) - v(clear)*v(err)*20m
cerr err vss 1p

* Thresholds from -3 to +4 steps, tracked late in the window
bq0 vss q0 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {-3*step_ps})/0.2)) - v(q0))
bq1 vss q1 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {-2*step_ps})/0.2)) - v(q1))
bq2 vss q2 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {-1*step_ps})/0.2)) - v(q2))
bq3 vss q3 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {0*step_ps})/0.2)) - v(q3))
bq4 vss q4 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {1*step_ps})/0.2)) - v(q4))
bq5 vss q5 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {2*step_ps})/0.2)) - v(q5))
bq6 vss q6 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {3*step_ps})/0.2)) - v(q6))
bq7 vss q7 i = v(track)*20m*(v(arm)*0.5*(1 + tanh((v(err) - v(offset) - {4*step_ps})/0.2)) - v(q7))
cq0 q0 vss 1p
cq1 q1 vss 1p
cq2 q2 vss 1p
cq3 q3 vss 1p
cq4 q4 vss 1p
cq5 q5 vss 1p
cq6 q6 vss 1p
cq7 q7 vss 1p
.ends tdc_behavioural

* Windows (0 or 1 V) stay at the bench edge
vwindow window 0 pulse(0 1 {ref_delay - 3n} 50p 50p 4.4n {ref_period})
vtrack  track  0 pulse(0 1 {ref_delay + 1.5n} 50p 50p 0.3n {ref_period})
vclear  clear  0 pulse(0 1 {ref_delay + 3n} 50p 50p 3.4n {ref_period})

xtdc
+ ref fb tdc_arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 window clear track vdd 0
+ tdc_behavioural

* ---------------------------------------------------------------- run

.control
shell mkdir -p build/loop_behavioural
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(lock) v(div_rst) v(xtdc.err) v(xdco.fine) v(xdco.frequency)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 6.25p $&tstop 0 6.25p uic

* Divider release and the first measured edge
let waiting = (v(div_rst) gt 0.9) + (time lt 20n)
let t_release = vecmin(time + (waiting gt 0))
let t_first = t_release + ref_period + 1.3n
meas tran start_error_ps find v(xtdc.err) at = $&t_first

* Lock declared and held to the end. Loop cycles count filter updates, the
* first one on the second reference edge after the release. Lock rises just
* after a reference edge, so its distance from the release is rounded.
let lock_high = v(lock) gt 0.9
let t_lock = vecmin(time + (1 - lock_high))
let held = vecmin(lock_high + (time lt t_lock))
let locked = (t_lock lt tstop) * (held ge 1)
let lock_cycle = floor((t_lock - t_release)/ref_period + 0.5) - 1
let loop_cycles = floor((tstop - t_release)/ref_period) - 1

* Largest phase error over the last 32 cycles
let error_peak_ps = vecmax(abs(v(xtdc.err))*(time ge tstop - 32*ref_period))

print locked lock_cycle loop_cycles error_peak_ps
wrdata build/loop_behavioural/loop_behavioural.txt v(ref) v(fb) v(lock) v(xtdc.err)
+ v(xdco.fine) v(xdco.frequency)

* CPU time of this ngspice process
shell sh benches/cosim/cpu_seconds.sh build/loop_behavioural/cpu_seconds.cir
source build/loop_behavioural/cpu_seconds.cir
.endc

.end
