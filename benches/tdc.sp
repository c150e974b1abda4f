TDC bench: fb swept against ref from -86 to +92 ps, and a dither sweep on request
* ----------------------------------------------------------------------------
* tdc.sp -- TDC step, linearity, offset and dither
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sweep
* The divider stage's clock runs at half the period of ref plus the slip, so the
* fb edge walks by the slip every cycle. Phase error is read at the TDC pins.
* lead is the source-to-pin delay of the fb path less that of the ref path at
* tt, which centres the sweep on zero error there. With dither set to 1 (make
* tdc-dither) a second run covers only the threshold between codes 3 and 4,
* with both dither bits set. No row judges it, so sign-off runs the sweep alone.
* The sweep must read every threshold of a 15 ps step whose zero has moved 25 ps
* either way, from q0 at -70 ps to q7 at +85 ps of pin error, because tap
* imbalance moves step and zero together. The pin error is the source error
* plus about 2 ps at tt, 10 ps at ss and -3 ps at ff, so ss sets the start and
* ff the end. 90 cycles from -86 ps on the 2 ps grid read from -75.7 ps at ss
* to +88.9 ps at ff, two points or more past either end. Moved along the grid,
* a threshold read up to one 2 ps bin off (tt sample 4: offset -2.10 ps from
* -56 ps against -0.51 ps from -82 ps), so the figures are as fine as a bin.
.param tref        = 10n
.param first       = 7n
.param trel        = 1n
.param lead        = 59p
.param dither      = 0
.param bits        = 0
.param start       = -86p
.param cycles      = 90
.param slip        = {bits > 0 ? 1.5p : 2p}
.param tclk        = {(tref + slip) / 2}
.csparam dither    = {dither}
.csparam cycles    = {cycles}
.csparam first     = {first}
.csparam tref      = {tref}

* ---------------------------------------------------------------- supplies
* The TDC and the reference buffer have sources of their own, for their currents.
vdd   vdd   0 {vdd}
vtdc  vsup  0 {vdd}
vmeas vsup  vtdc 0
vrb   vrbs  0 {vdd}
vrbm  vrbs  vrb 0

* ---------------------------------------------------------------- bench inverter
.subckt tb_inv in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tb_inv

* ---------------------------------------------------------------- reference
* The reference pin is driven off chip through 200 ohm with 30 ps edges.
vsref  sref   0 pulse(0 {vdd} {first} 30p 30p {tref/2 - 30p} {tref})
rsref  sref   ref_in 200
cwin   ref_in 0 5f     $ pin to buffer
ven    sen    0 {vdd}
ren    sen    en 1k
xrb    ref_in en ref vrb 0 ref_buffer
cwref  ref    0 20f    $ route to the TDC and the controller
cclk   ref    0 5f     $ the controller's clk_ref pin

* ---------------------------------------------------------------- feedback
* A divider stage as the last one of the chain, clocked through an inverter
* sized as the output of the stage before it. rst holds q high until trel,
* so fb rises on the second clock edge after release and on every second one
* from then on.
vsclk  sclk   0 pulse({vdd} 0 {first + (bits > 0 ? -21.5p : start) - lead - tclk} 50p 50p {tclk/2 - 50p} {tclk})
rsclk  sclk   gclk 200
xclk   gclk   clk vdd 0 tb_inv wn=1.5 wp=3
cwclk  clk    0 3f     $ stage to stage
vrst   srst   0 pulse({vdd} 0 {trel} 50p 50p 1 2)
rrst   srst   rst 1k
xdiv   clk    rst fb fbb vdd 0 tspc_div2
cwfb   fb     0 15f    $ feedback route to the TDC
cwfbb  fbb    0 0.5f   $ unused complement

* ---------------------------------------------------------------- controls
varm  sarm  0 {vdd}
rarm  sarm  arm  1k
vd0   sd0   0 {bits > 0 ? vdd : 0}
rd0   sd0   dither0 1k
vd1   sd1   0 {bits > 0 ? vdd : 0}
rd1   sd1   dither1 1k

* ---------------------------------------------------------------- TDC
xdut ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vtdc 0 tdc

* ---------------------------------------------------------------- tap imbalance
* imbalance (F) loads every feedback tap when positive and every reference tap
* by its magnitude when negative (make tdc-imbalance). The other side gets 1 zF
* in place of a zero capacitor, which ngspice may refuse. That is six orders
* below a tap's wire, and at imbalance = 0 every sweep point reads the same
* code as without these capacitors. Only the solver's time points move, which
* shifted a threshold by up to 0.34 ps at tt. The taps are named inside xdut,
* as a flat extracted netlist of the TDC also names them.
.param imbalance = 0
.param fbload    = {max(imbalance, 1e-21)}
.param refload   = {max(-imbalance, 1e-21)}
cift0 xdut.ft0 0 {fbload}
cift1 xdut.ft1 0 {fbload}
cift2 xdut.ft2 0 {fbload}
cift3 xdut.ft3 0 {fbload}
cift4 xdut.ft4 0 {fbload}
cift5 xdut.ft5 0 {fbload}
cift6 xdut.ft6 0 {fbload}
cift7 xdut.ft7 0 {fbload}
cirt0 xdut.rt0 0 {refload}
cirt1 xdut.rt1 0 {refload}
cirt2 xdut.rt2 0 {refload}
cirt3 xdut.rt3 0 {refload}
cirt4 xdut.rt4 0 {refload}
cirt5 xdut.rt5 0 {refload}
cirt6 xdut.rt6 0 {refload}
cirt7 xdut.rt7 0 {refload}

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

let tstop = first + 8n + cycles * tref
tran 10p $&tstop 0 100p
wrdata tdc_sweep.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let meas_stop = tstop - 8n
meas tran supply_a avg i(vmeas) from=7n to=$&meas_stop
let supply_ua = supply_a * 1e6
print supply_ua
meas tran refbuf_a avg i(vrbm) from=7n to=$&meas_stop
let refbuf_ua = refbuf_a * 1e6
print refbuf_ua

if dither > 0
  alterparam bits = 3
  reset
  tran 10p 325n 0 100p
  wrdata tdc_dither.txt v(vdd) v(ref) v(fb) v(q3)
end

shell cp /proc/$$/stat ngspice_stat.txt
.endc

.end
