* ----------------------------------------------------------------------------
* divider_fixture.sp -- drive and loads of the divider and duty benches
* ----------------------------------------------------------------------------
.include spice/divider.sp
.include spice/tdc.sp

.param fin   = 3.2
.param trel  = 4n
* The least swing of the dco bench runs is 0.565 V (band 31 at the mid-band
* tail code, tt -40 C run of the dco bench). A mismatch sample of amp_detect
* calibrated to 0.471 V. At 0.47 V the chain still divides by 32 up to 4 GHz
* at ss 125 C, tt 27 C and ff -40 C, and at ss 125 C it divides 4 GHz down to
* 0.18 V, so the chain has wide margin below the swing driven here.
.param swing = 0.56    $ V, differential peak

* ---------------------------------------------------------------- supplies
* One source a block, so the post script can split the supply current.
vbias  vdd_bias  0 {vdd}
vbuf   vdd_buf   0 {vdd}
vconv  vdd_conv  0 {vdd}
vdiv   vdd_div   0 {vdd}
vdrv   vdd_drv   0 {vdd}
vbench vdd_bench 0 {vdd}
ven    en        0 {vdd}

* ---------------------------------------------------------------- bias block
xbias iref_tail iref_cml vg en vdd_bias 0 bias
xmtailref iref_tail iref_tail 0 0 sky130_fd_pr__nfet_01v8 w=3.9 l=1.5  $ as the tail_dac reference diode
+ ad=1.131 as=1.131 pd=8.38 ps=8.38
cvg vg 0 2f     $ stub, the secondary centre tap is not in this bench

* ---------------------------------------------------------------- DCO primary
* Sinusoid centred on vdd at the smallest swing that the dco bench shows,
* 150 ohm a side.
vinp srcp 0 dc {vdd} sin({vdd} {swing/2} {fin*1e9} 0 0 0)   ac 1
vinn srcn 0 dc {vdd} sin({vdd} {swing/2} {fin*1e9} 0 0 180) ac 1 180
rsp  srcp p1 150
rsn  srcn p2 150
cwp1 p1 0 2f     $ tap from the primary
cwp2 p2 0 2f

* ---------------------------------------------------------------- converter and chain
xbuf  p1 p2 outp outn iref_cml en vdd_buf 0 cml_buffer
xconv outp outn clk en vdd_conv 0 cml2cmos
xdiv  clk rst d1 d2 fb vdd_div 0 divider
cwoutp outp 0 4f     $ buffer to converter
cwoutn outn 0 4f
cwclk  clk  0 3f     $ converter to first stage

* ---------------------------------------------------------------- clock drivers
xdrv1600 d1 en clk1600 vdd_drv 0 clock_driver
xdrv800  d2 en clk800  vdd_drv 0 clock_driver
ctree1600 clk1600 0 200f
ctree800  clk800  0 200f
cwd1 d1 0 4f     $ tap to driver
cwd2 d2 0 4f

* ---------------------------------------------------------------- feedback load
* The TDC's own input cell, armed, behind 15 fF of route.
cwfb fb 0 15f
xfbload fb 0 fb_tdc vdd_bench 0 tdc_input
cfbtdc fb_tdc 0 3f

* ---------------------------------------------------------------- reset
* Stimulus with real edges: a step through 1 k into two inverters. The release
* waits 4 ns (trel) for the AC coupling and the self-biased converter to settle
* from the operating point.
vrst  rst_src 0 pulse({vdd} 0 {trel} 50p 50p 1 2)
rrst  rst_src rst_in 1k
xrst1 rst_in  rst_b  vdd_bench 0 bench_inverter
xrst2 rst_b   rst    vdd_bench 0 bench_inverter
cwrst   rst   0 8f     $ reset line along the chain
cwrstb  rst_b 0 1f

.subckt bench_inverter in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

.options method=trap
