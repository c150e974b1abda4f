TDC bench: fb against ref on the 2 ps grid from -84 to +94 ps, and a dither sweep on request
* ----------------------------------------------------------------------------
* tdc.sp -- TDC step, linearity, offset and dither
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sweep
* Every reference cycle the divider stage's clock puts one fb edge at a chosen
* phase from ref, and the phase error is read at the TDC pins. lead is the
* source-to-pin delay of the fb path less that of the ref path at tt, which
* centres the sweep on zero error there. The sweep reads the grid of cycles
* points grid apart from start + grid in two passes. The first reads every
* coarse-th point and one past the end. The second reads the coarse - 1 points
* inside each interval of the first whose code differs at its two ends, so
* every threshold is read on the whole grid in about half the cycles of a
* pass over every point. With dither set to 1 (make tdc-dither, tt) two more
* runs cover only the threshold between codes 3 and 4, 0.5 ps a cycle from -6
* to +14 ps, without dither and with both dither bits set, so that the dither
* step is read between two thresholds on one fine grid. No row judges it, so
* sign-off runs the sweep alone.
* The sweep must read every threshold of a 15 ps step whose zero has moved 25 ps
* either way, from q0 at -70 ps to q7 at +85 ps of pin error, because tap
* imbalance moves step and zero together. The pin error is the source error
* plus about 0.5 ps at tt, 9 ps at ss and -4 ps at ff (extracted TDC), so ss
* sets the start and ff the end. 90 points from -84 ps read from -75.1 ps at ss
* to +89.8 ps at ff, two points or more past either end. Moved along the grid,
* a threshold reads up to one 2 ps bin off (tt sample 4: offset -2.10 ps from
* -56 ps against -0.51 ps from -82 ps), so the figures are as fine as a bin.
* Against the whole grid, read as the first passes of three runs from -86, -84
* and -82 ps at ff and at tt sample 5, the two passes read every threshold
* within one bin.
.param tref        = 10n
.param first       = 7n
.param trel        = 1n
.param lead        = 59p
.param dither      = 0
.param bits        = 0
.param start       = -86p
.param cycles      = 90
.param grid        = 2p
.param coarse      = 3
.param tclk        = {tref / 2}
.csparam dither    = {dither}
.csparam cycles    = {cycles}
.csparam first     = {first}
.csparam tref      = {tref}
.csparam tclk      = {tclk}
.csparam lead      = {lead}
.csparam start     = {start}
.csparam grid      = {grid}
.csparam coarse    = {coarse}
.csparam vsupply   = {vdd}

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
* from then on. The control section writes the clock's edges for each run:
* for cycle j, a fall at first + j*tref + phase - lead that makes the fb edge,
* the one tclk before it, and 50 ps edges with the clock low for tclk/2.
vsclk  sclk   0 pwl(0 {vdd} 1 {vdd})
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
* to 14 % long at this tmax. KLU took 8 % less time than the default solver
* on 20 cycles at tt.
.options method=trap trtol=1 klu

* ---------------------------------------------------------------- runs
* Each run writes its phases into ph, one a reference cycle from the first,
* whose cycle follows power-up and is not read. Every vector is made in the
* constants plot before the first run, because a let reaches it from every
* later plot, while a vector made under a run's plot is lost with that plot.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vmeas) i(vrbm)

let first_points = ceil((cycles - 1)/coarse) + 1
let level = vsupply/2
let code = vector(first_points + 1)*0
let fill_count = 0
let pass = 0
let ph = 0
let pw = 0
let n = 0
let i = 0
let j = 0
let k = 0
let f = 0
let r = 0
let b = 0
let at = 0
let fall = 0
let tstop = 0
while pass lt 4
  setplot const
  if pass eq 0
    * every coarse-th grid point and one past the end
    let ph = start + grid*(1 + coarse*(vector(first_points + 1) - 1))
  end
  if pass eq 1
    * the points inside each interval of the first pass whose ends differ
    if fill_count eq 0
      echo "tdc sweep: no code changes in the first pass, so nothing to fill"
      let pass = pass + 1
      continue
    end
    let ph = vector(fill_count + 1)
    let ph[0] = start + grid
    let f = 1
    let i = 1
    while i lt first_points
      if code[i] ne code[i + 1]
        let r = 1
        while r lt coarse
          let ph[f] = start + grid*(1 + coarse*(i - 1) + r)
          let f = f + 1
          let r = r + 1
        end
      end
      let i = i + 1
    end
  end
  if pass eq 2
    if dither eq 0
      break
    end
    * 0.5 ps a cycle from -6 to +14 ps across the threshold of codes 3 and 4, without dither
    let ph = -6.5p + 0.5p*vector(42)
  end
  if pass eq 3
    * the same phases with both dither bits set
    alterparam bits = 3
    reset
    setplot const
    let ph = -6.5p + 0.5p*vector(42)
  end

  * clock edges: a fall tclk before the one that makes each cycle's fb edge.
  * alter takes under 1000 words, so a run holds at most 61 cycles.
  let n = length(ph)
  if n gt 61
    echo "tdc sweep: $&n cycles in one run, more than the 61 that alter can set"
    quit 1
  end
  let pw = vector(2 + 16*n)
  let pw[0] = 0
  let pw[1] = vsupply
  let j = 0
  while j lt n
    let fall = first + j*tref + ph[j] - lead - tclk
    let b = 2 + 16*j
    let k = 0
    while k lt 2
      let pw[b] = fall
      let pw[b + 1] = vsupply
      let pw[b + 2] = fall + 50p
      let pw[b + 3] = 0
      let pw[b + 4] = fall + tclk/2
      let pw[b + 5] = 0
      let pw[b + 6] = fall + tclk/2 + 50p
      let pw[b + 7] = vsupply
      let fall = fall + tclk
      let b = b + 8
      let k = k + 1
    end
    let j = j + 1
  end
  alter @vsclk[pwl] = [ $&pw ]
  let tstop = first + (n - 1)*tref + 8n
  tran 10p $&tstop 0 100p

  if pass eq 0
    wrdata tdc_sweep.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
    let meas_stop = tstop - 8n
    meas tran supply_a avg i(vmeas) from=7n to=$&meas_stop
    let supply_ua = supply_a * 1e6
    print supply_ua
    meas tran refbuf_a avg i(vrbm) from=7n to=$&meas_stop
    let refbuf_ua = refbuf_a * 1e6
    print refbuf_ua
    * the code of each cycle 4.5 ns after its source edge, inside the time
    * that the outputs hold (valid_ns is under 2 ns at every corner)
    linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
    let i = 1
    while i le first_points
      let at = floor((first + i*tref + 4.5n)/10p + 0.5)
      let code[i] = (v(q0)[at] gt level) + (v(q1)[at] gt level) + (v(q2)[at] gt level) + (v(q3)[at] gt level) + (v(q4)[at] gt level) + (v(q5)[at] gt level) + (v(q6)[at] gt level) + (v(q7)[at] gt level)
      let i = i + 1
    end
    setplot const
    let fill_count = 0
    let i = 1
    while i lt first_points
      let fill_count = fill_count + (coarse - 1)*(code[i] ne code[i + 1])
      let i = i + 1
    end
    echo "tdc sweep: $&first_points points in the first pass, $&fill_count to fill"
  end
  if pass eq 1
    wrdata tdc_fill.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
  end
  if pass eq 2
    wrdata tdc_dither_zero.txt v(vdd) v(ref) v(fb) v(q3)
  end
  if pass eq 3
    wrdata tdc_dither.txt v(vdd) v(ref) v(fb) v(q3)
  end
  setplot const
  let pass = pass + 1
end

shell cp /proc/$$/stat ngspice_stat.txt
.endc

.end
