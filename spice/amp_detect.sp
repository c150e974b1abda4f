* ----------------------------------------------------------------------------
* amp_detect.sp -- DCO swing detector for the tail calibration
* ----------------------------------------------------------------------------
.subckt amp_detect p1 p2 en amp_ok vdd vss

* ---------------------------------------------------------------- enable
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhead top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15        $ drops about 60 mV at 0.2 mA, common to ladder and comparator
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwen  en_b vss 1f     $ local net
cwtop top  vss 3f     $ ladder and comparator bias feed

* ---------------------------------------------------------------- reference ladder
* The threshold is a fraction of vdd set by 1 um strips of one resistor type,
* so it holds over process and temperature and moves 5 % with the supply.
* The ladder runs 30 uA because it charges both coupling capacitors to nbase
* after en rises, and must settle within 10 ns. xrl2 and xrl3 are split into
* parallel strips for matching, xrl2 being the trim of the 0.66 V threshold.
xrl1  top   nref  vss sky130_fd_pr__res_xhigh_po w=1 l=1.71     $ 3.7 kohm, nref at 0.94 of top
xrl2a nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5     $ four strips, 6.6 kohm, 1.1 % of gap a sigma
xrl2b nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5
xrl2c nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5
xrl2d nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5
xrl3a nbase vss   vss sky130_fd_pr__res_xhigh_po w=1 l=45.3     $ two strips, 48 kohm, nbase at 0.82 of top
xrl3b nbase vss   vss sky130_fd_pr__res_xhigh_po w=1 l=45.3
cwnref  nref  vss 2f
cwnbase nbase vss 2f

* ---------------------------------------------------------------- coupling
* The MIM bottom plate sits on the primary, where its parasitic only adds to
* the tank. The 4 um2 rectifier gates take about 18 fF at the crest, so 50 fF
* passes 0.74 of the swing, which keeps the MIM corners to about 3 % of the
* threshold. Each side loads the primary with 15 fF and 38 kohm at 3.2 GHz,
* 13 fF more than with the minimum rectifiers (AC analysis of this block at
* tt, schematic). nbase biases the gates through 5 kohm, a 470 MHz corner.
xcc1 g1 p1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc2 g2 p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrg1 nbase g1 vss sky130_fd_pr__res_xhigh_po w=1 l=2.4
xrg2 nbase g2 vss sky130_fd_pr__res_xhigh_po w=1 l=2.4
cwg1 g1 vss 1.5f     $ MIM bottom plate to gate
cwg2 g2 vss 1.5f

* ---------------------------------------------------------------- rectifier and replica
* Each rectifier conducts on its own half cycle near the crest. The replica is
* the same device run at three times a rectifier's mean current, about its
* current at the crest, so the rectifier's drop above the replica's does not
* grow with kT/q and the threshold holds within 1 % from -40 to 125 C.
xmr1 vdd g1   peak vss sky130_fd_pr__nfet_01v8 w=4 l=1            $ 4 um2 for about 3 mV of Vth sigma, 0.75 uA/um mean, gm/ID above 20 (gmid_nfet_01v8 l=0.5 at twice the density)
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 vdd g2   peak vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3 vdd nref rep  vss sky130_fd_pr__nfet_01v8 w=4 l=1            $ replica, 2.3 uA/um
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xch  peak vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                    $ 50 fF hold with 30 fF of comparator gate, 10 mV ripple
xrbp peak vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=18            $ 133 kohm, 6 uA bleed, 1.5 ns settling near threshold
xrbr rep  vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=12            $ 88 kohm, 1.5 times the peak bleed
xmrst peak en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ empties the hold while disabled
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwpeak peak vss 2f
cwrep  rep  vss 2f

* ---------------------------------------------------------------- comparator
* The inputs sit near 0.75 V, so the pair is low-Vt to leave the tail out of
* deep triode, which makes a 5 % overdrive resolve in about 5 ns.
xrcb  top  nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.7         $ 12 kohm, about 70 uA
xmcb  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmct  tailc nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmca  mir  peak tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1     $ 4 um2 against offset, gm/ID about 20 (gmid_nfet_01v8_lvt l=0.5)
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb2 cmp  rep  tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla  mir  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1            $ load at the pair's area, gm/ID about 10 (gmid_pfet_01v8 l=0.5)
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb  cmp  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcoff cmp  en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ holds cmp low while disabled
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwnbias nbias vss 1f
cwtailc tailc vss 1f
cwmir   mir   vss 1f
cwcmp   cmp   vss 1f

* ---------------------------------------------------------------- output
* amp_ok is held low while en is low.
xmna1 okb  cmp  mid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna2 mid  en   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa1 okb  cmp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa2 okb  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon  amp_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmop  amp_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwokb okb vss 1f
cwmid mid vss 0.5f
.ends amp_detect
