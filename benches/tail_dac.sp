tail DAC bench: output current at every code
* ----------------------------------------------------------------------------
* tail_dac.sp -- tail DAC current at every code
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- settings
* The tail node is held where the pair's common source sits in lock.
.param code  = 0
.param vtail = 0.6

* ---------------------------------------------------------------- supplies and controls
vdd   vdd       0 {vdd}
ven   en        0 {vdd}
vfast tail_fast 0 {vdd}
vbit0 tail0     0 {vdd * (floor(code/1)  - 2*floor(code/2))}
vbit1 tail1     0 {vdd * (floor(code/2)  - 2*floor(code/4))}
vbit2 tail2     0 {vdd * (floor(code/4)  - 2*floor(code/8))}
vbit3 tail3     0 {vdd * (floor(code/8)  - 2*floor(code/16))}
vbit4 tail4     0 {vdd * (floor(code/16) - 2*floor(code/32))}

* ---------------------------------------------------------------- reference and DAC
xbias iref_tail iref_cml vg en vdd 0 bias
vcml  iref_cml  0 0.6      $ the buffer's reference diode, as a sink
cvg   vg        0 2f
xdac  tail iref_tail en tail_fast tail0 tail1 tail2 tail3 tail4 0 tail_dac
vtail tail      0 {vtail}

* ---------------------------------------------------------------- codes
* One operating point a code. The lines carry no '=', so that only the post
* script's figures are read as figures.
.control
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let current = -i(vtail)
  echo "tail code $&k current $&current A"
  let k = k + 1
end
shell cp /proc/$$/stat ngspice_stat.txt
.endc

.end
