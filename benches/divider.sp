divider bench: CML buffer, converter, TSPC chain and clock drivers
* ----------------------------------------------------------------------------
* divider.sp -- divide-by-32 testbench swept from 2.8 to 4 GHz
* ----------------------------------------------------------------------------
.include benches/divider_fixture.sp

* ---------------------------------------------------------------- sweep
* Each point runs 164 input periods after the release: 32 to the first fb
* rising edge, four fb periods to check, and room for the chain latency.
.control
set wr_singlescale
set wr_vecnames
set sweep = ( 2.8 3.2 3.6 4.0 )
echo $sweep > sweep.txt

foreach f $sweep
  alterparam fin = $f
  reset
  let tstep = 1e-9/(50*$f)
  let tstop = 4e-9 + 164e-9/$f + 1e-9
  tran $&tstep $&tstop 0 $&tstep
  let vin   = v(srcp) - v(srcn)
  let i_bias = -i(vbias)
  let i_buf  = -i(vbuf)
  let i_conv = -i(vconv)
  let i_div  = -i(vdiv)
  let i_drv  = -i(vdrv)
  let v_rail = v(vdd_div)
  wrdata divider_{$f}.txt vin v(clk) v(rst) v(d1) v(d2) v(clk1600) v(clk800) v(fb)
+ i_bias i_buf i_conv i_div i_drv v_rail
  destroy all
end

* ---------------------------------------------------------------- buffer input capacitance
* Small-signal, one side, with the 2 fF of cwp1 included.
alterparam fin = 3.2
reset
ac lin 1 3.2e9 3.2e9
let cin_ff = real(1e15 * imag(-i(vinp) / v(p1)) / (2 * pi * 3.2e9))
print cin_ff

shell cp /proc/$$/stat ngspice_stat.txt
.endc

.end
