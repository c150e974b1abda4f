* ----------------------------------------------------------------------------
* tail_dac.sp -- binary tail current mirror of the oscillator
* ----------------------------------------------------------------------------
.subckt tail_dac tail iref dco_en tail0 tail1 tail2 tail3 tail4 vss

* ---------------------------------------------------------------- reference diode
* 5.1 um gives 0.25 mA a step from the 32 uA reference with tail at 0.6 V.
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=0.5    $ 32 uA, 6.3 uA/um, gm/ID about 13 (gmid_targets nfet_01v8 l=0.5)
+ ad=1.479 as=1.479 pd=10.78 ps=10.78
cwref iref vss 20f      $ gate line along the mirror row

* ---------------------------------------------------------------- binary mirror
xmb0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=40  l=0.5 ad=11.6  as=11.6  pd=80.58   ps=80.58
xmb1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=80  l=0.5 ad=23.2  as=23.2  pd=160.58  ps=160.58
xmb2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4  as=46.4  pd=320.58  ps=320.58
xmb3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 ad=92.8  as=92.8  pd=640.58  ps=640.58
xmb4 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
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
* The enable cuts the output rather than the gate line, so the 4 pF mirror
* gate stays charged and the tail restarts within a nanosecond.
xmen common dco_en tail vss sky130_fd_pr__nfet_01v8 w=192 l=0.15
+ ad=55.68 as=55.68 pd=384.58 ps=384.58
.ends tail_dac
