TDC bench: fb swept against ref over +-80 ps, then a dither sweep
* ----------------------------------------------------------------------------
* tdc.sp -- TDC step, linearity, offset and dither
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sweep
* fb runs at a period longer than ref by the slip, so its edge walks by the slip
* every cycle. The dither run covers only the threshold between codes 3 and 4.
.param tref   = 10n
.param first  = 2n
.param dither = 0
.param start  = {dither > 0 ? -21.5p : -82p}
.param slip   = {dither > 0 ? 1.5p : 2p}

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vtdc  vsup  0 {vdd}
vmeas vsup  vtdc 0

* ---------------------------------------------------------------- clock drivers
* Pulse sources through 200 ohm into a two-inverter buffer stand in for the
* reference buffer and the divider's last stage.
.subckt tb_inv in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tb_inv

vsref sref 0 pulse(0 {vdd} {first} 60p 60p {tref/2 - 60p} {tref})
rsref sref gref 200
xbr1  gref refb vdd 0 tb_inv wn=1 wp=2
xbr2  refb ref  vdd 0 tb_inv wn=2 wp=4
cref  ref  0 5f

vsfb  sfb  0 pulse(0 {vdd} {first + start} 60p 60p {tref/2 - 60p} {tref + slip})
rsfb  sfb  gfb  200
xbf1  gfb  fbb  vdd 0 tb_inv wn=1 wp=2
xbf2  fbb  fb   vdd 0 tb_inv wn=2 wp=4
cfb   fb   0 5f

* ---------------------------------------------------------------- controls
varm  sarm  0 {vdd}
rarm  sarm  arm  1k
vd0   sd0   0 {dither > 0 ? vdd : 0}
rd0   sd0   dither0 1k
vd1   sd1   0 {dither > 0 ? vdd : 0}
rd1   sd1   dither1 1k

* ---------------------------------------------------------------- TDC
xdut ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vtdc 0 tdc

* ---------------------------------------------------------------- controller inputs
xl0 q0 l0 vdd 0 tb_inv wn=0.42 wp=0.84
xl1 q1 l1 vdd 0 tb_inv wn=0.42 wp=0.84
xl2 q2 l2 vdd 0 tb_inv wn=0.42 wp=0.84
xl3 q3 l3 vdd 0 tb_inv wn=0.42 wp=0.84
xl4 q4 l4 vdd 0 tb_inv wn=0.42 wp=0.84
xl5 q5 l5 vdd 0 tb_inv wn=0.42 wp=0.84
xl6 q6 l6 vdd 0 tb_inv wn=0.42 wp=0.84
xl7 q7 l7 vdd 0 tb_inv wn=0.42 wp=0.84
cw0 q0 0 5f
cw1 q1 0 5f
cw2 q2 0 5f
cw3 q3 0 5f
cw4 q4 0 5f
cw5 q5 0 5f
cw6 q6 0 5f
cw7 q7 0 5f

* Edge timing needs trtol=1, because with the default the line delays read up
* to 14 % long at this tmax.
.options method=trap trtol=1

* ---------------------------------------------------------------- runs
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 10p 820n 0 100p
wrdata tdc_sweep.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
meas tran supply_a avg i(vmeas) from=2n to=812n
let supply_ua = supply_a * 1e6
print supply_ua

alterparam dither = 3
reset
tran 10p 320n 0 100p
wrdata tdc_dither.txt v(vdd) v(ref) v(fb) v(q3)

rusage totalcputime
.endc

.end
