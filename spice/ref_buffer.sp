* ----------------------------------------------------------------------------
* ref_buffer.sp -- reference input buffer to the TDC and controller
* ----------------------------------------------------------------------------
.subckt ref_buffer ref_in en ref vdd vss

* ---------------------------------------------------------------- gate
* ref_in sits next to the output, so the static en device keeps its node
* discharged and only one transistor switches in the stack. 2 um in series
* turns the driver on 25 ps after the pin at tt and puts 3 fF on the pin.
xna refb ref_in stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb stack en    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um pull-ups, since nothing times the falling edge of ref
xpa refb ref_in vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb refb en     vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- driver
* About 30 fF on ref, from 20 fF of route, the controller's clock pin and the
* TDC input. 4 um of PMOS gives ref the rising edge of the divider's last stage
* into fb (107 and 110 ps at tt), so both TDC pins see alike edges at every
* corner. The falling edge is not timed.
xdn ref refb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- local nets
crefb  refb  vss 1f
cstack stack vss 0.5f
.ends ref_buffer
