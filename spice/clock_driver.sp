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
xm1n s1 gated vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1p s1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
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
