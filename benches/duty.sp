duty bench: clock driver outputs at the 3.2 GHz input
* ----------------------------------------------------------------------------
* duty.sp -- duty of clk1600 and clk800 into the clock tree
* ----------------------------------------------------------------------------
.include benches/divider_fixture.sp

* ---------------------------------------------------------------- run
* One point at fin = 3.2 GHz, 50 steps an input period. The run ends 15 ns
* after the release: 2 ns for the chain to settle and 16 clk1600 or 8 clk800
* periods after it, with room for the driver latency.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 6.25p 19n 0 6.25p
let vin    = v(srcp) - v(srcn)
let v_rail = v(vdd_drv)
wrdata duty.txt vin v(rst) v(clk1600) v(clk800) v_rail

shell cp /proc/$$/stat ngspice_stat.txt
.endc

.end
