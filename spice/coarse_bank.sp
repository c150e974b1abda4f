* ----------------------------------------------------------------------------
* coarse_bank.sp -- thermometer switched-capacitor bank on both windings
* ----------------------------------------------------------------------------
.subckt coarse_bank p1 p2 s1 s2
+ coarse_th0 coarse_th1 coarse_th2 coarse_th3 coarse_th4 coarse_th5 coarse_th6 coarse_th7 coarse_th8 coarse_th9 coarse_th10 coarse_th11 coarse_th12 coarse_th13 coarse_th14 coarse_th15
+ coarse_th16 coarse_th17 coarse_th18 coarse_th19 coarse_th20 coarse_th21 coarse_th22 coarse_th23 coarse_th24 coarse_th25 coarse_th26 coarse_th27 coarse_th28 coarse_th29 coarse_th30
+ vdd vss

* ---------------------------------------------------------------- rails
* 250 um rails along the 31 units, 2 um of metal 4 on the primary and 1.5 um
* on the secondary.
cwrp1 p1 vss 20f
cwrp2 p2 vss 20f
cwrs1 s1 vss 14f
cwrs2 s2 vss 14f

* ---------------------------------------------------------------- units
* Band b asserts coarse_th0 to coarse_th(b-1). vdd is not used inside the bank.
xunit0  p1 p2 s1 s2 coarse_th0  vss coarse_bank_unit
xunit1  p1 p2 s1 s2 coarse_th1  vss coarse_bank_unit
xunit2  p1 p2 s1 s2 coarse_th2  vss coarse_bank_unit
xunit3  p1 p2 s1 s2 coarse_th3  vss coarse_bank_unit
xunit4  p1 p2 s1 s2 coarse_th4  vss coarse_bank_unit
xunit5  p1 p2 s1 s2 coarse_th5  vss coarse_bank_unit
xunit6  p1 p2 s1 s2 coarse_th6  vss coarse_bank_unit
xunit7  p1 p2 s1 s2 coarse_th7  vss coarse_bank_unit
xunit8  p1 p2 s1 s2 coarse_th8  vss coarse_bank_unit
xunit9  p1 p2 s1 s2 coarse_th9  vss coarse_bank_unit
xunit10 p1 p2 s1 s2 coarse_th10 vss coarse_bank_unit
xunit11 p1 p2 s1 s2 coarse_th11 vss coarse_bank_unit
xunit12 p1 p2 s1 s2 coarse_th12 vss coarse_bank_unit
xunit13 p1 p2 s1 s2 coarse_th13 vss coarse_bank_unit
xunit14 p1 p2 s1 s2 coarse_th14 vss coarse_bank_unit
xunit15 p1 p2 s1 s2 coarse_th15 vss coarse_bank_unit
xunit16 p1 p2 s1 s2 coarse_th16 vss coarse_bank_unit
xunit17 p1 p2 s1 s2 coarse_th17 vss coarse_bank_unit
xunit18 p1 p2 s1 s2 coarse_th18 vss coarse_bank_unit
xunit19 p1 p2 s1 s2 coarse_th19 vss coarse_bank_unit
xunit20 p1 p2 s1 s2 coarse_th20 vss coarse_bank_unit
xunit21 p1 p2 s1 s2 coarse_th21 vss coarse_bank_unit
xunit22 p1 p2 s1 s2 coarse_th22 vss coarse_bank_unit
xunit23 p1 p2 s1 s2 coarse_th23 vss coarse_bank_unit
xunit24 p1 p2 s1 s2 coarse_th24 vss coarse_bank_unit
xunit25 p1 p2 s1 s2 coarse_th25 vss coarse_bank_unit
xunit26 p1 p2 s1 s2 coarse_th26 vss coarse_bank_unit
xunit27 p1 p2 s1 s2 coarse_th27 vss coarse_bank_unit
xunit28 p1 p2 s1 s2 coarse_th28 vss coarse_bank_unit
xunit29 p1 p2 s1 s2 coarse_th29 vss coarse_bank_unit
xunit30 p1 p2 s1 s2 coarse_th30 vss coarse_bank_unit
.ends coarse_bank

* ---------------------------------------------------------------- unit
* A unit switches 26 fF on the primary and 13 fF on the secondary.
* The switch nodes return to vss through 100 kohm in both states, which saves
* an inverter a unit. An open switch then sees only the part of the winding
* swing that its plates couple onto these nodes.
.subckt coarse_bank_unit p1 p2 s1 s2 en vss

* ---------------------------------------------------------------- primary
xcpa p1 pa sky130_fd_pr__cap_mim_m3_1 w=4.99 l=4.99    $ 53 fF
xcpb p2 pb sky130_fd_pr__cap_mim_m3_1 w=4.99 l=4.99
xmsp pa en pb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15    $ 35 ohm at 845 ohm um, unit Q about 50 at 3.2 GHz
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xrpa pa vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xrpb pb vss vss sky130_fd_pr__res_high_po w=0.35 l=100
cwpa pa vss 1f
cwpb pb vss 1f

* ---------------------------------------------------------------- secondary
xcsa s1 sa sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47    $ 26 fF
xcsb s2 sb sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47
xmss sa en sb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15    $ 70 ohm, same unit Q as the primary
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsa sa vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=100
cwsa sa vss 1f
cwsb sb vss 1f
.ends coarse_bank_unit
