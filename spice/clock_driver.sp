* ----------------------------------------------------------------------------
* clock_driver.sp -- gated tapered driver into the clock tree
* ----------------------------------------------------------------------------
.subckt clock_driver in en out vdd vss

* ---------------------------------------------------------------- gate
* en low leaves out low.
xmgna gated in  na  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgnb na    en  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgpa gated in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgpb gated en  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
cwna    na    vss 0.5f     $ diffusion between stacked devices
cwgated gated vss 1f       $ local net

* ---------------------------------------------------------------- taper, about 3.5 a stage
* The first inverter is skewed. A TSPC output falls one gate later after its
* clock edge than it rises, which gave 59 to 64 % duty at the driver output.
* The weak pull-up of s1 delays the rising output by about that gate delay and
* tracks it over process and temperature.
xm1n s1 gated vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15     $ fast s1 fall, out falls early
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1p s1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15     $ slow s1 rise, out rises one gate delay late
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2n s2 s1    vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2p s2 s1    vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3n out s2   vss vss sky130_fd_pr__nfet_01v8 w=12  l=0.15           $ 200 fF tree, about 4 times its own gate
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3p out s2   vdd vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
cws1 s1 vss 1f     $ local net
cws2 s2 vss 2f
.ends clock_driver
