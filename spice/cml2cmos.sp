* ----------------------------------------------------------------------------
* cml2cmos.sp -- CML to rail-to-rail clock converter
* ----------------------------------------------------------------------------
.subckt cml2cmos inp inn out en vdd vss

* ---------------------------------------------------------------- enable inverter
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwen en_b vss 1f     $ local net

* ---------------------------------------------------------------- first stage supply switches
* Header and footer are shared by both self-biased inverters, so the
* differential current does not flow through them.
xmhead vtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15    $ wide, so the shared node costs little gain at 4 GHz
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmfoot vbot en   vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
cwtop vtop vss 3f     $ strap over both inverters
cwbot vbot vss 3f

* ---------------------------------------------------------------- input coupling
xccp inp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5                      $ 50 fF against about 8 fF at the gate
xccn inn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrfp bp ap vss sky130_fd_pr__res_xhigh_po w=0.35 l=10               $ 74 k, holds the input at the trip point
xrfn bn an vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
cwap ap vss 3f     $ MIM bottom plate and gate route
cwan an vss 3f

* ---------------------------------------------------------------- self-biased inverters
xm1np bp ap vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15   $ low-Vt for gain at 4 GHz, ss and 125 C
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1pp bp ap vtop vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1nn bn an vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1pn bn an vtop vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwbp bp vss 2f     $ local net
cwbn bn vss 2f

* ---------------------------------------------------------------- standby levels
* With the first stage off, bp is held high and bn low, so out rests low and
* no gate input floats in standby.
xmsbp bp en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsbn bn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- second stage
xm2np cp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2pp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2nn cn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2pn cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwcp cp vss 2f     $ local net
cwcn cn vss 2f

* ---------------------------------------------------------------- output stage
* out follows inp. The dummy on cp balances the load of the two paths.
xmon  out   cn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15             $ about 15 fF of first divider stage
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmop  out   cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdn  dummy cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdp  dummy cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
cwdummy dummy vss 15f     $ stands in for the divider stage on out
.ends cml2cmos
