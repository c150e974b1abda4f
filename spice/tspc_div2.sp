* ----------------------------------------------------------------------------
* tspc_div2.sp -- TSPC divide-by-two stage with asynchronous reset
* ----------------------------------------------------------------------------
.subckt tspc_div2 clk rst q qb vdd vss
* q toggles on the rising edge of clk. While rst is high, q is held high and
* qb low whatever clk does, and the first rising clk edge after release brings
* q low.

* reset inverter
xmrn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwrst rst_b vss 1f     $ local net

* stage 1, clocked PMOS latch
* In reset, xmp1r cuts the stack and xmn1r holds n1 low. xmp2r then holds n2
* high and xmn3r pulls state low, so no two devices fight.
xmp1r pa  rst   vdd vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15       $ three in series, sized for n1 to rise in half a 4 GHz period
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1d pb  state pa  vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1c n1  clk   pb  vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1d n1  state vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1r n1  rst   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwpa pa vss 0.5f     $ diffusion between stacked devices
cwpb pb vss 0.5f
cwn1 n1 vss 1f       $ local net

* stage 2, precharged
xmp2  n2  clk   vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a n2  n1    e2  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b e2  clk   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2r n2  rst_b vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwe2 e2 vss 0.5f
cwn2 n2 vss 1f

* stage 3, clocked output
xmp3  state n2  vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3a state clk e3  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3b e3    n2  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3r state rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwe3 e3 vss 0.5f
cwstate state vss 1.5f     $ feedback to stage 1 and output inverter

* outputs
xmqn  q  state vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15     $ next stage clock and a clock driver, about 15 fF
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmqp  q  state vdd vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqbn qb q     vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqbp qb q     vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tspc_div2
