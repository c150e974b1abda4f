* ----------------------------------------------------------------------------
* tail_dac.sp -- binary tail current mirror of the oscillator
* ----------------------------------------------------------------------------
.subckt tail_dac tail iref dco_en tail_fast tail0 tail1 tail2 tail3 tail4 vss

* ---------------------------------------------------------------- reference diode
* 3.9 um, 1.6 % wider than the bit ratio, keeps the first tail DAC's step of
* about 0.26 mA at tt with the tail at 0.6 V.
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=1.5      $ 32 uA, 8.2 uA/um, gm/ID 4.8 at ss to 6 at tt
+ ad=1.131 as=1.131 pd=8.38 ps=8.38
cwref iref vss 20f      $ route to the filter

* ---------------------------------------------------------------- reference filter
* The mirror multiplies the reference's noise current about 100 times at
* the calibrated codes, so its gate line sits behind an RC with its corner
* near 8 kHz. Above the corner the resistor's own noise at the gate falls
* as C*sqrt(R), which is about 1.8e-8 here with 7.3 pF of MIM and about
* 10 pF of mirror gates. The resistor carries no DC current, so its spread
* only moves the corner.
xrf  iref gate vss sky130_fd_pr__res_high_po w=0.35 l=1000     $ 1 Mohm at 325 ohm/sq
xcf0 gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30             $ 1.8 pF a plate
xcf1 gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail_fast shorts the resistor whenever the loop is not locked, so a code
* step or a restart settles through the diode in a few hundred ns rather
* than the filter's 20 us. Both its terminals sit at the diode's 0.9 V, so
* a low-Vt device keeps enough overdrive against its body effect.
xmfast iref tail_fast gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
cwgate gate vss 20f     $ gate line along the mirror row

* ---------------------------------------------------------------- binary mirror
* Behind the filter the mirror's own noise sets the tail's share. At 1.5 um
* its 1/f current noise is about a fifth of that at 0.5 um, and a quarter
* of the first W/L puts it in strong inversion, which halves its thermal
* noise and holds the gate area, and so the charge that a restart pushes
* onto the gate line, to about twice the first mirror's. The drains then
* need 0.27 V (tt) to 0.35 V (ss) above vss.
xmb0 d0 gate vss vss sky130_fd_pr__nfet_01v8 w=30  l=1.5 ad=8.7   as=8.7   pd=60.58  ps=60.58
xmb1 d1 gate vss vss sky130_fd_pr__nfet_01v8 w=60  l=1.5 ad=17.4  as=17.4  pd=120.58 ps=120.58
xmb2 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=1.5 ad=34.8  as=34.8  pd=240.58 ps=240.58
xmb3 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=240 l=1.5 ad=69.6  as=69.6  pd=480.58 ps=480.58
xmb4 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=480 l=1.5 ad=139.2 as=139.2 pd=960.58 ps=960.58
cwd0 d0 vss 2f
cwd1 d1 vss 2f
cwd2 d2 vss 3f
cwd3 d3 vss 4f
cwd4 d4 vss 6f

* ---------------------------------------------------------------- bit switches
* Switch widths scale with the bit current.
xms0 d0 tail0 common vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
xms1 d1 tail1 common vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58
xms2 d2 tail2 common vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96  as=6.96  pd=48.58  ps=48.58
xms3 d3 tail3 common vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58  ps=96.58
xms4 d4 tail4 common vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
cwcommon common vss 10f  $ strap joining the bit switches

* ---------------------------------------------------------------- enable switch
* The enable cuts the output rather than the gate line, so the mirror gate
* stays charged and the tail restarts without recharging the filter.
xmen common dco_en tail vss sky130_fd_pr__nfet_01v8 w=192 l=0.15
+ ad=55.68 as=55.68 pd=384.58 ps=384.58
.ends tail_dac
