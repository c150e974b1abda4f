* ----------------------------------------------------------------------------
* fine_bank.sp -- fine switched-capacitor bank on the primary
* ----------------------------------------------------------------------------
.subckt fine_bank p1 p2
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ vdd vss

* ---------------------------------------------------------------- rails
* 100 um rails along an 8 x 8 array of unit cells.
cwrp1 p1 vss 10f
cwrp2 p2 vss 10f

* ---------------------------------------------------------------- lines
* Every line is built of whole unit cells, each with its own switch,
* resistors and local wire, so a line's change of capacitance is its unit
* count times the unit's at every corner. vdd is not used inside the bank.
xline0 p1 p2 fine_seg0 vss fine_bank_unit
xline1 p1 p2 fine_seg1 vss fine_bank_line2
xline2 p1 p2 fine_seg2 vss fine_bank_line4
xline3 p1 p2 fine_seg3 vss fine_bank_line8
xline4 p1 p2 fine_seg4 vss fine_bank_line8
xline5 p1 p2 fine_seg5 vss fine_bank_line8
xline6 p1 p2 fine_seg6 vss fine_bank_line8
xline7 p1 p2 fine_seg7 vss fine_bank_line8
xline8 p1 p2 fine_seg8 vss fine_bank_line8
xline9 p1 p2 fine_seg9 vss fine_bank_line8
.ends fine_bank


* ---------------------------------------------------------------- 2-unit line
.subckt fine_bank_line2 p1 p2 en vss
xunit0 p1 p2 en vss fine_bank_unit
xunit1 p1 p2 en vss fine_bank_unit
.ends fine_bank_line2

* ---------------------------------------------------------------- 4-unit line
.subckt fine_bank_line4 p1 p2 en vss
xunit0 p1 p2 en vss fine_bank_unit
xunit1 p1 p2 en vss fine_bank_unit
xunit2 p1 p2 en vss fine_bank_unit
xunit3 p1 p2 en vss fine_bank_unit
.ends fine_bank_line4

* ---------------------------------------------------------------- 8-unit line
.subckt fine_bank_line8 p1 p2 en vss
xunit0 p1 p2 en vss fine_bank_unit
xunit1 p1 p2 en vss fine_bank_unit
xunit2 p1 p2 en vss fine_bank_unit
xunit3 p1 p2 en vss fine_bank_unit
xunit4 p1 p2 en vss fine_bank_unit
xunit5 p1 p2 en vss fine_bank_unit
xunit6 p1 p2 en vss fine_bank_unit
xunit7 p1 p2 en vss fine_bank_unit
.ends fine_bank_line8

* ---------------------------------------------------------------- unit
* A single 1.5 fF MIM would be under the kit's 1 um minimum side, so a unit
* is two plates in series through the switch, about 2.4 fF differential
* closed and 0.85 fF open at tt. The switch nodes return to vss through
* 46 kohm in both states, which saves an inverter a unit.
.subckt fine_bank_unit p1 p2 en vss
xca p1 na sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39    $ 4.7 fF, a 1.5 fF step (0.8 MHz) at tt
xcb p2 nb sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39
xms na en nb vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15    $ 735 ohm, unit Q about 29 at 3.2 GHz
+ ad=0.334 as=0.334 pd=2.88 ps=2.88
xra na vss vss sky130_fd_pr__res_high_po w=0.35 l=50    $ linear; res_xhigh_po nearly doubled a DCO transient
xrb nb vss vss sky130_fd_pr__res_high_po w=0.35 l=50
cwna na vss 0.5f     $ plate to switch, local
cwnb nb vss 0.5f
.ends fine_bank_unit
