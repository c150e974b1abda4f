* ----------------------------------------------------------------------------
* fine_bank.sp -- fine switched-capacitor bank on the primary
* ----------------------------------------------------------------------------
.subckt fine_bank p1 p2
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4 fine_seg5 fine_seg6 fine_seg7 fine_seg8 fine_seg9
+ vdd vss

* ---------------------------------------------------------------- rails
* 60 um rails along the ten lines.
cwrp1 p1 vss 6f
cwrp2 p2 vss 6f

* ---------------------------------------------------------------- lines
* Each line is one switched element scaled to its unit count, which keeps
* the transient light. Layout repeats the unit cell. vdd is not used inside
* the bank.
xline0 p1 p2 fine_seg0 vss fine_bank_line units=1 side=1.25
xline1 p1 p2 fine_seg1 vss fine_bank_line units=2 side=1.83
xline2 p1 p2 fine_seg2 vss fine_bank_line units=4 side=2.65
xline3 p1 p2 fine_seg3 vss fine_bank_line units=8 side=3.81
xline4 p1 p2 fine_seg4 vss fine_bank_line units=8 side=3.81
xline5 p1 p2 fine_seg5 vss fine_bank_line units=8 side=3.81
xline6 p1 p2 fine_seg6 vss fine_bank_line units=8 side=3.81
xline7 p1 p2 fine_seg7 vss fine_bank_line units=8 side=3.81
xline8 p1 p2 fine_seg8 vss fine_bank_line units=8 side=3.81
xline9 p1 p2 fine_seg9 vss fine_bank_line units=8 side=3.81
.ends fine_bank

* ---------------------------------------------------------------- line
* A line holds n units of 3.9 fF a side and 1 um of switch.
* A single 1.4 fF MIM would be under the kit's 1 um minimum side, so a unit is
* two 3.9 fF plates in series through the switch (1.96 fF when closed, about
* 1.5 fF of change once the open switch's own capacitance is counted). The
* switch nodes return to vss through 50 kohm in both states.
.subckt fine_bank_line p1 p2 en vss units=1 side=1.25

* ---------------------------------------------------------------- switched pair
xca p1 na sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcb p2 nb sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xms na en nb vss sky130_fd_pr__nfet_01v8 w={units} l=0.15    $ 845 ohm a unit, unit Q about 30 at 3.2 GHz
+ ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58}
xra na vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb nb vss vss sky130_fd_pr__res_high_po w=0.35 l=50
cwna na vss 0.5f     $ plate to switch, local
cwnb nb vss 0.5f
.ends fine_bank_line
