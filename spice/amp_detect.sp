* ----------------------------------------------------------------------------
* amp_detect.sp -- DCO swing detector for the tail calibration
* ----------------------------------------------------------------------------
.subckt amp_detect p1 p2 en amp_ok vdd vss

* ---------------------------------------------------------------- enable
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhead top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15        $ 120 ohm against the 130 kohm ladder
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwen  en_b vss 1f     $ local net
cwtop top  vss 3f     $ ladder and comparator bias feed

* ---------------------------------------------------------------- reference ladder
* The threshold is a fraction of vdd set by resistors of one type and width,
* so it holds over process and temperature and moves 5 % with the supply.
xrl1 top   nref  vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.75     $ nref at 0.96 vdd
xrl2 nref  nbase vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.9      $ sets the 0.67 V threshold
xrl3 nbase vss   vss sky130_fd_pr__res_xhigh_po w=0.35 l=15       $ nbase at 0.85 vdd, for the comparator's common mode
cwnref  nref  vss 2f
cwnbase nbase vss 2f

* ---------------------------------------------------------------- coupling
* The MIM bottom plate sits on the primary, where its parasitic only adds to
* the tank. nbase biases the rectifier gates through 20 kohm, a 380 MHz corner
* with the 21 fF MIM, so the gates settle within a few ns of en rising. Each
* side loads the primary with 2.5 fF and 25 kohm at 3.2 GHz (AC analysis of
* this block at tt, schematic).
xcc1 g1 p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcc2 g2 p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xrg1 nbase g1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
xrg2 nbase g2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
cwg1 g1 vss 1.5f     $ MIM bottom plate to gate
cwg2 g2 vss 1.5f

* ---------------------------------------------------------------- rectifier and replica
* Each rectifier conducts on its own half cycle, so the replica is the same
* device at half the bleed current and the two sources agree at threshold.
xmr1 vdd g1   peak vss sky130_fd_pr__nfet_01v8 w=1 l=0.15          $ subthreshold at 1.5 uA, gm/ID about 25 (gmid_targets nfet_01v8 l=0.15)
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 vdd g2   peak vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 vdd nref rep  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xch  peak vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 98 fF hold, 5 mV droop a half cycle
xrbp peak vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=36            $ 270 kohm, 3 uA bleed
xrbr rep  vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=72            $ twice the peak bleed
xmrst peak en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ empties the hold while disabled
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwpeak peak vss 2f
cwrep  rep  vss 2f

* ---------------------------------------------------------------- comparator
xrcb  top  nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.3         $ 25 kohm, about 38 uA, so a 10 mV overdrive is resolved in a few ns
xmcb  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct  tailc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca  mir  peak tailc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5        $ gm/ID about 10 at 19 uA (gmid_targets nfet_01v8 l=0.5)
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb2 cmp  rep  tailc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla  mir  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb  cmp  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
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
