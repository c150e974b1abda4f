* ----------------------------------------------------------------------------
* dco_core.sp -- cross-coupled pair and fixed tank capacitors
* ----------------------------------------------------------------------------
.subckt dco_core p1 p2 s1 s2 tail vss

* ---------------------------------------------------------------- pair
* Each gate sits on the secondary end in antiphase with its own drain. Low-Vt
* devices leave the common source high enough for the tail mirror.
xm1 p1 s2 tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15    $ 1 mA a side, 6 uA/um, gm/ID about 18 (gmid_targets nfet_01v8_lvt l=0.15)
+ ad=46.4 as=46.4 pd=320.58 ps=320.58
xm2 p2 s1 tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15
+ ad=46.4 as=46.4 pd=320.58 ps=320.58

* ---------------------------------------------------------------- pair routing
* Drain straps over the 160 um fingers and the gate feeds from the secondary.
cwd1 p1 vss 6f
cwd2 p2 vss 6f
cwg1 s1 vss 4f
cwg2 s2 vss 4f

* ---------------------------------------------------------------- fixed tank capacitance
* With every bank switch open these set the top of band 0. They are smaller by
* the routing and detector load added on each winding, so the bands keep
* their place.
xcp1 p1 p2 sky130_fd_pr__cap_mim_m3_1 w=18.86 l=18.86    $ 723 fF across the primary
xcs1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=13.41 l=13.41    $ 367 fF across the secondary
.ends dco_core
