* ----------------------------------------------------------------------------
* bias.sp -- beta-multiplier reference and pair gate bias
* ----------------------------------------------------------------------------
.subckt bias iref_tail iref_cml vg bias_en vdd vss

* ---------------------------------------------------------------- enable inverter
xmeni en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwen en_b vss 1f

* ---------------------------------------------------------------- beta multiplier
* 4:1 NMOS ratio, about 32 uA at tt set by xrs. xrs is N+ diffusion, whose
* temperature coefficient (1.4e-3 /K) makes the current rise 20 % from -40 to
* 125 C, against 52 % with high-resistance poly (DC sweep of this block at tt).
* The tail current then rises about as fast as the tank loss, so a calibrated
* swing holds over temperature.
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pg ng src vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs src vss vss sky130_fd_pr__res_generic_nd w=1 l=30     $ 3.6 kohm at 120 ohm/sq
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
cwng ng vss 2f
cwpg pg vss 3f
cwsrc src vss 1f

* ---------------------------------------------------------------- start-up and shutdown
* A long PMOS charges kick whenever the loop is idle, and xmsu3 then pulls the
* PMOS gate line low. Once ng rises, xmsu2 holds kick at vss.
xmsu1 kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 kick ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu3 pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff1 pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff2 ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
cwkick kick vss 1f

* ---------------------------------------------------------------- reference outputs
xmpt iref_tail pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpc iref_cml pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- gate bias
* vg sits at about 0.7 vdd, above the plain mid-rail value, to cut the off
* device's drain-gate voltage and to give the tail mirror headroom. The 2 pF
* MIM also returns the common-mode current of the pair gates at twice the
* oscillation frequency.
xmvg top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop top mid vss sky130_fd_pr__res_high_po w=1 l=22.8    $ 7.8 kohm
xrbot mid vss vss sky130_fd_pr__res_high_po w=1 l=60      $ 20 kohm
xrfil mid vg vss sky130_fd_pr__res_high_po w=1 l=29.6     $ 10 kohm
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31          $ 1.9 pF
cwtop top vss 1f
cwmid mid vss 2f
.ends bias
