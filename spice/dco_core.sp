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

* ---------------------------------------------------------------- fixed tank capacitance
* With every bank switch open these set the top of band 0 (3.52 GHz at tt).
xcp1 p1 p2 sky130_fd_pr__cap_mim_m3_1 w=19.11 l=19.11    $ 742 fF across the primary
xcs1 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=13.6  l=13.6     $ 378 fF across the secondary
.ends dco_core
