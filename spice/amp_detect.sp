* ----------------------------------------------------------------------------
* amp_detect.sp -- DCO swing detector for the tail calibration
* ----------------------------------------------------------------------------
.subckt amp_detect p1 p2 en amp_ok vdd vss

* ---------------------------------------------------------------- enable
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhead top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15        $ drops 90 mV at the block's 0.15 mA, common to ladder and comparator
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cwen  en_b vss 1f     $ local net
cwtop top  vss 3f     $ ladder and comparator bias feed

* ---------------------------------------------------------------- reference ladder
* The threshold is a fraction of vdd set by 1 um strips of one resistor type,
* so it holds over process and temperature and moves 5 % with the supply.
* The ladder runs 30 uA because it charges both coupling capacitors to nbase
* after en rises. With a swing 5 % above threshold, amp_ok then rises 12 ns
* after en at tt and 16 ns at ss. xrl2 and xrl3 are split into parallel strips
* for matching, and xrl2 trims the threshold to 0.65 V at tt.
xrl1  top   nref  vss sky130_fd_pr__res_xhigh_po w=1 l=1.71     $ 3.7 kohm, nref at 0.94 of top
xrl2a nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5     $ four strips, 6.6 kohm, 0.7 % sigma
xrl2b nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5
xrl2c nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5
xrl2d nref  nbase vss sky130_fd_pr__res_xhigh_po w=1 l=12.5
xrl3a nbase vss   vss sky130_fd_pr__res_xhigh_po w=1 l=45.3     $ two strips, 48 kohm, nbase at 0.82 of top
xrl3b nbase vss   vss sky130_fd_pr__res_xhigh_po w=1 l=45.3
cwnref  nref  vss 2f
cwnbase nbase vss 2f

* ---------------------------------------------------------------- coupling
* The MIM bottom plate sits on the primary, where its parasitic only adds to
* the tank. The 4 um2 rectifier gates take about 19 fF at the crest, so 50 fF
* passes 0.72 of the swing (0.76 at ss, 0.68 at ff). Each side loads the
* primary with 16 fF and 10 kohm at 3.2 GHz, against 2.5 fF and 25 kohm with
* the minimum rectifiers (AC analysis of this block at tt, schematic). nbase
* biases the gates through 5 kohm, a 450 MHz corner, which sets most of that
* loss and lets nbase settle in time.
xcc1 g1 p1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc2 g2 p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrg1 nbase g1 vss sky130_fd_pr__res_xhigh_po w=1 l=2.4
xrg2 nbase g2 vss sky130_fd_pr__res_xhigh_po w=1 l=2.4
cwg1 g1 vss 1.5f     $ MIM bottom plate to gate
cwg2 g2 vss 1.5f

* ---------------------------------------------------------------- rectifier and replica
* Each rectifier conducts on its own half cycle near the crest. The replica is
* the same device run at 2.9 times a rectifier's mean current, 0.7 of its
* crest current, so the rectifier's drop below the replica's does not grow
* with kT/q and the threshold holds within 2 % from -40 to 125 C.
xmr1 vdd g1   peak vss sky130_fd_pr__nfet_01v8 w=4 l=1            $ 4 um2 against offset, 0.7 uA/um mean, gm/ID about 18 (gmid_nfet_01v8 l=0.5 at twice the density)
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 vdd g2   peak vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3 vdd nref rep  vss sky130_fd_pr__nfet_01v8 w=4 l=1            $ replica, 8.5 uA, gm/ID 14 (operating point of this block at tt)
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xch  peak vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                    $ 50 fF hold beside the comparator gate, 12 mV ripple
xrbp peak vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=18            $ 133 kohm, 6 uA bleed
xrbr rep  vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=12            $ 88 kohm, 1.5 times the peak bleed
xmrst peak en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ empties the hold while disabled
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwpeak peak vss 2f
cwrep  rep  vss 2f

* ---------------------------------------------------------------- comparator
* The inputs sit near 0.76 V, so the pair is low-Vt. The tail still runs in
* triode (tailc at 85 mV, 37 uA at tt), and a swing step from 5 % below to 5 %
* above the threshold sets amp_ok within 4.6 ns at tt and 5.8 ns at ss.
xrcb  top  nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.7         $ 12 kohm, about 70 uA
xmcb  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmct  tailc nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmca  mir  peak tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1     $ 4 um2 against offset, 18 uA, gm/ID about 10 (gmid_nfet_01v8_lvt l=0.5 at twice the density)
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb2 cmp  rep  tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla  mir  mir  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1            $ load at the pair's area, gm/ID about 5 (operating point of this block at tt)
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
