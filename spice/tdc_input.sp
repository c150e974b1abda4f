* ----------------------------------------------------------------------------
* tdc_input.sp -- input cell of either TDC line
* ----------------------------------------------------------------------------
* Drawn inside the tdc cell. It has a file of its own because the loop's start
* phase and the divider benches load clk_ref and fb with it alone, and the
* extracted tdc netlist is flat.

* Only the rising pin edge is timed. The 4 um lvt NMOS, wide against the NOR
* gate it drives, pulls inb down soon after the pin passes its low threshold.
* That cancels most of the delay change with the pin's edge rate. On the
* schematic, the divider's edge into fb and a 25 ps edge reached ft1 3 ps apart
* at tt and 8 ps apart at ss, where a NAND gate on the pin put them 19 and 25 ps
* apart.
* With armb high the line rests low, no flop is clocked and q keeps its code.
.subckt tdc_input in armb out vdd vss
xin  inb   in   vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum, the falling pin edge has the half period
xip  inb   in   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 um in series gives ft0 an 83 ps edge (20 to 80 %) at tt on the extracted
* layout, where a line tap has 52 ps. Cell 0 still steps 11.9 ps against the
* mean 10.0 ps there, read on the tdc bench's 2 ps grid.
xpa  out   inb  stack vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb  stack armb vdd  vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* light pull-downs, which only reset the line
xna  out   inb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb  out   armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tdc_input
