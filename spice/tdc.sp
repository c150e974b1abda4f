* ----------------------------------------------------------------------------
* tdc.sp -- eight-stage vernier TDC with sense-amplifier flops
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- delay cells
* Line inverters are 2 / 4 um, twice the tt inverter of tables/inverter_delay.csv.
* On the schematic, the flop's 2/0.3 um input pair on every fast tap slowed a
* 1 / 2 um line by about 22 ps a cell and reversed the step, and the wider
* devices cut the delay mismatch of a cell by about 1.4.
.subckt tdc_fast in out mid vdd vss
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tdc_fast

* A gate load on mid tracks the line devices over corners. On the extracted
* layout it adds about 2.1 ps a um of gate at tt and 2.5 ps at ss.
.subckt tdc_slow in out mid vdd vss
xcell in out mid vdd vss tdc_fast
* Two 2.7 um fingers set the step to 10.0 ps at tt, 12.0 ps at ss and 8.1 ps
* at ff (tdc bench of signoff/tdc.toml, extracted). The drawn taps match, so
* this load alone makes the step.
xloada vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=6.38 ps=6.38
xloadb vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=6.38 ps=6.38
.ends tdc_slow

* The first inverter keeps the 1 / 2 um of the first line, which sets the
* dither and trim per um of gate on rom. The second drives tap 0 like every
* other ref tap. With 1 / 2 um there, the extracted tap 0 wire put the zero
* 30 ps later at tt and cut cell 0 from 6 to 4 ps.
.subckt tdc_offset in out mid vdd vss
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Two 2.75 um fingers, trimmed on the extracted layout to put the threshold
* between codes 3 and 4 at zero error. The tdc bench of signoff/tdc.toml reads
* -0.8 ps at tt, and the trim moves it about 4.5 ps a um.
xloada vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xloadb vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
.ends tdc_offset

* ---------------------------------------------------------------- NAND2
* 0.84 um throughout, a light load on the latch outputs
.subckt tdc_nand a b y vdd vss
xna y  a vss_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb vss_a b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tdc_nand

* ---------------------------------------------------------------- sense-amplifier flop
* StrongARM latch sampling d against db on the rising edge of clk, then an SR
* latch that holds q while the latch precharges.
.subckt tdc_flop clk d db q vdd vss
* 1 um tail. The input, cross and bypass pairs have four times the gate area
* of the first cut, because their mismatch sets each threshold's offset. On the
* schematic that was about 2.9 ps rms at 1/0.15 um and about half that here,
* and with the lines the step scattered about 2.1 ps rms over eight tt samples.
xtail tail clk vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1  x1   d   tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2  x2   db  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.68/0.3 um cross pairs. On the extracted layout the code is valid 1.47 ns
* after the reference edge at tt and 1.88 ns at ss, well before the sample 5 ns
* after it.
xnc1  outn outp x1  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnc2  outp outn x2  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc1  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc2  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94

* The data edge lands inside the evaluation near a threshold and turns off the
* input device of the side that was falling. These clocked bypasses keep both
* sides of the latch regenerating, or it can hang for nanoseconds.
xby1  x1   clk tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xby2  x2   clk tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge, minimum width with 5 ns to settle
xpr1  outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2  outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr3  x1   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr4  x2   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold latch
xsr1 outn qb q  vdd vss tdc_nand
xsr2 outp q  qb vdd vss tdc_nand
.ends tdc_flop

* ---------------------------------------------------------------- TDC
.subckt tdc ref fb arm dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* inputs
* Both pins go through the same cell, so the lines see edges set inside the TDC.
xar armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir ref armb r0  vdd vss tdc_input
xif fb  armb ft0 vdd vss tdc_input

* offset delay
xoff r0 rt0 rom vdd vss tdc_offset

* Dither switches with no load behind them. Their own gate and drain on rom
* give one and two quarter steps, 2.30 ps a unit at tt on the extracted layout
* (tdc bench of signoff/tdc.toml at dither = 1). On the schematic, a minimum
* gate load behind each switch gave a third of a step.
xsw0 rom dither0 dl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw1 rom dither1 dl1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vernier lines, fast on ref and slow on fb
* xr7 and xf7 only load tap 7 like the taps before it, and xr7 also gives rm7.
xr0 rt0 rt1 rm0 vdd vss tdc_fast
xr1 rt1 rt2 rm1 vdd vss tdc_fast
xr2 rt2 rt3 rm2 vdd vss tdc_fast
xr3 rt3 rt4 rm3 vdd vss tdc_fast
xr4 rt4 rt5 rm4 vdd vss tdc_fast
xr5 rt5 rt6 rm5 vdd vss tdc_fast
xr6 rt6 rt7 rm6 vdd vss tdc_fast
xr7 rt7 rend rm7 vdd vss tdc_fast
xf0 ft0 ft1 fm0 vdd vss tdc_slow
xf1 ft1 ft2 fm1 vdd vss tdc_slow
xf2 ft2 ft3 fm2 vdd vss tdc_slow
xf3 ft3 ft4 fm3 vdd vss tdc_slow
xf4 ft4 ft5 fm4 vdd vss tdc_slow
xf5 ft5 ft6 fm5 vdd vss tdc_slow
xf6 ft6 ft7 fm6 vdd vss tdc_slow
xf7 ft7 fend fm7 vdd vss tdc_slow

* flops, q0 on the last tap so that q fills from q0 as fb lags further
xs7 ft7 rt7 rm7 q0 vdd vss tdc_flop
xs6 ft6 rt6 rm6 q1 vdd vss tdc_flop
xs5 ft5 rt5 rm5 q2 vdd vss tdc_flop
xs4 ft4 rt4 rm4 q3 vdd vss tdc_flop
xs3 ft3 rt3 rm3 q4 vdd vss tdc_flop
xs2 ft2 rt2 rm2 q5 vdd vss tdc_flop
xs1 ft1 rt1 rm1 q6 vdd vss tdc_flop
xs0 ft0 rt0 rm0 q7 vdd vss tdc_flop
.ends tdc
