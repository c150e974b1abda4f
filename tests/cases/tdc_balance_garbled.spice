* tdc, one capacitor value garbled
.subckt tdc ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
Cw0 ft0 vss 9f
Cw1 rt0 vss 9e-15
Cw2 fm0 vss 4fF
Cw3 rm0 vss 4.0f
Cw4 ft0 rt0 0.5f
Cw5 fm0 vdd 0.25f
Cw6 rm0 vdd 2.5e-16
Cw7 ft1 vss 9f
Cw8 rt1 vss 9e-15
Cw9 fm1 vss 4fF
Cw10 rm1 vss 4.0f
Cw11 ft1 rt1 0.5f
Cw12 fm1 vdd 0.25f
Cw13 rm1 vdd 2.5e-16
Cw14 ft2 vss 9f
Cw15 rt2 vss 9e-15
Cw16 fm2 vss 4fF
Cw17 rm2 vss four
Cw18 ft2 rt2 0.5f
Cw19 fm2 vdd 0.25f
Cw20 rm2 vdd 2.5e-16
Cw21 ft3 vss 9f
Cw22 rt3 vss 9e-15
Cw23 fm3 vss 4fF
Cw24 rm3 vss 4.0f
Cw25 ft3 rt3 0.5f
Cw26 fm3 vdd 0.25f
Cw27 rm3 vdd 2.5e-16
Cw28 ft4 vss 9f
Cw29 rt4 vss 9e-15
Cw30 fm4 vss 4fF
Cw31 rm4 vss 4.0f
Cw32 ft4 rt4 0.5f
Cw33 fm4 vdd 0.25f
Cw34 rm4 vdd 2.5e-16
Cw35 ft5 vss 9f
Cw36 rt5 vss 9e-15
Cw37 fm5 vss 4fF
Cw38 rm5 vss 4.0f
Cw39 ft5 rt5 0.5f
Cw40 fm5 vdd 0.25f
Cw41 rm5 vdd 2.5e-16
Cw42 ft6 vss 9f
Cw43 rt6 vss 9e-15
Cw44 fm6 vss 4fF
Cw45 rm6 vss 4.0f
Cw46 ft6 rt6 0.5f
Cw47 fm6 vdd 0.25f
Cw48 rm6 vdd 2.5e-16
Cw49 ft7 vss 9f
Cw50 rt7 vss 9e-15
Cw51 fm7 vss 4fF
Cw52 rm7 vss 4.0f
Cw53 ft7 rt7 0.5f
Cw54 fm7 vdd 0.25f
Cw55 rm7 vdd 2.5e-16
Cw56 ft2 xs2_qb 1.2f
Cw57 rm5 vss 0.8f
.ends tdc
