* ----------------------------------------------------------------------------
* cml_buffer.sp -- AC-coupled CML buffer on the DCO primary
* ----------------------------------------------------------------------------
.subckt cml_buffer p1 p2 outp outn iref en vdd vss

* ---------------------------------------------------------------- enable inverter
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwen en_b vss 1f     $ local net

* ---------------------------------------------------------------- reference diode
* The diode closes through xmdiode, so with en low the gate line is pulled to
* vss and iref rises to vdd, which stops the 25 uA from the bias block.
xmref  iref   nbias vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.5   $ 12.5 uA/um, gm/ID about 9 (gmid_targets nfet_01v8 l=0.5)
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdiode iref  en    nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  $ carries gate current only
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff  nbias  en_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwiref  iref  vss 3f     $ route from the bias block
cwnbias nbias vss 4f     $ gate line along tail and replica

* ---------------------------------------------------------------- tail and replica
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5      $ 40:1, 1 mA
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
xmrep  vcm  nbias vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.5      $ 1:1, 25 uA
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcm   vdd  vcm   vss sky130_fd_pr__res_high_po w=0.35 l=16        $ 17 k, gate common mode 0.42 V below vdd
cwtail tail vss 4f     $ pair sources to tail drain
cwvcm  vcm  vss 2f     $ local net

* ---------------------------------------------------------------- input coupling
* The MIM bottom plate sits on the gate side, so p1 and p2 see only the
* series path. Each side loads the primary with about 18 fF at 3.2 GHz.
xcc1 p1 g1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7                       $ 98 fF, 0.83 of the swing reaches the gate
xcc2 p2 g2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg1 vcm g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5               $ 37 k, 44 MHz corner with xcc1
xrg2 vcm g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
cwg1 g1 vss 5f     $ MIM bottom plate and gate route
cwg2 g2 vss 5f

* ---------------------------------------------------------------- pair and loads
xm1 outn g1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15           $ 50 uA/um, gm/ID about 8 (gmid_targets nfet_01v8 l=0.15)
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outp g2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=1 l=0.75               $ 610 ohm, 0.6 V single-ended swing
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=1 l=0.75
.ends cml_buffer
