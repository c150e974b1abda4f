.. ----------------------------------------------------------------------------
.. failures.rst -- design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

==========================
foscholder design failures
==========================

Each entry gives what failed, its cause and its fix. Runs are schematic runs unless an entry says otherwise.

1. Transformer model
====================

1.1 Coil resistance expression rejected
---------------------------------------

The series resistances of spice/xfmr.sp were first written with ``pi`` and stopped the deck with an expression error. ngspice parameter expressions have no ``pi``. The file defines a ``twopi`` parameter instead, and tests/test_xfmr.py runs the coil model through ngspice on every test run.

2. DCO
======

2.1 Bank resistors slowed every transient
-----------------------------------------

The first banks biased their switches through 144 res_xhigh_po resistors, which the kit models as voltage-dependent behavioural resistors. A 30 ns transient took 126 s, about five times longer. The banks now use res_high_po tied to vss, with no inverter in each unit.

2.2 Class-C swing and drain-gate stress
---------------------------------------

The tail DAC's large capacitance made the pair run class-C. At 3.5 mA the primary swing was 1.6 V differential and the off device saw 3.2 V from drain to gate. The tail code was lowered to 7 (1.75 mA).

2.3 Reference spread over corners
---------------------------------

The beta multiplier's current spans about 0.7 to 1.5 times its tt value over corners and temperatures, so one tail code gave 1.46 mA at ss, -40 °C and 3.0 mA at ff, 125 °C, where the drain-gate peak reached 2.03 to 2.12 V in band 0. The gate bias vg was raised to about 0.7 vdd and the code lowered, which brings the worst peak to 1.877 V.

2.4 Weak start at ss, 125 °C
----------------------------

With a 96 µm pair the loop gain in band 31 at ss, 125 °C was only about 1.45, estimated from the growth rate. The pair was widened to 160 µm and the fixed secondary capacitor reduced to re-centre the bands.

2.5 Tail step 12 % high
-----------------------

With a 4 µm reference device the tail step was 0.28 mA, because the narrow device's threshold is higher. A 4.4 µm reference gives 0.250 mA with the tail node at 0.7 V.

2.6 Lower mode not proven at ff, -40 °C
---------------------------------------

With the tail off for 6.5 ns between bands, the tank kept 5 to 6 % of its swing before each restart, so the bench could not show a start from rest and printed lower_mode = 0. The off time is now 9 ns.

2.7 Calibrated swing spread with amp_detect's offset
----------------------------------------------------

The dco bench at tt (signoff sim of 2026-12-22, schematic, 3 mismatch samples) calibrated the least swing over bands to 0.653 to 0.713 V at the three temperatures, but to 0.471 V in mismatch sample 2 and 0.583 V in sample 3. An earlier version of this note said that 0.471 V lay below every swing the divider chain had been run at. That was wrong, because the ss transistor loop had run the chain at 0.38 V (tail code 7), and the divider bench at ss and 125 °C divides by 32 up to 4.0 GHz at 0.47 V, and at 3.2 GHz down to 0.05 V in a noiseless run. The spread came from the offset between amp_detect's minimum-length rectifiers and their replica. The rectifiers, replica and comparator pair are now 4/1 µm and the ladder is 1 µm wide (2.12 to 2.14). The mid-band swing of the three tt samples now reads 0.689 to 0.712 V (CI trial of b7e4237), and at ss and 125 °C 0.625 to 0.685 V, with at most 1.359 V from drain to source and 1.665 V from drain to gate (``make dco-mismatch-ss``, schematic, run beside the CI trial of 9da1290).

2.8 Filtered tail still 4.6 dB above tank and pair
--------------------------------------------------

With 1 MΩ and 20 pF between the reference diode and the tail mirror, the estimated DCO noise at ss and tail code 13 was -121.3 dBc/Hz at 1 MHz against -125.9 for tank and pair (benches/dco_noise.py on a model-bench run folder, schematic). Behind the filter the mirror's own flicker noise at L = 0.5 µm was 85 % of the tail's. The mirror is now L = 1.5 µm at a quarter of its W/L, in strong inversion, with 7.3 pF of MIM beside about 10 pF of mirror gates. The estimate is -123.7 dBc/Hz, 2.2 dB above tank and pair. At tt it is 3.4 dB above at code 13 and 3.1 dB at code 11.

2.9 Device wider than the kit's bins
------------------------------------

A single nfet_01v8 of W = 1280 µm stopped the deck with "could not find a valid modelname", because the kit's bins end at 1010 µm. Wide devices are split into instances within the bins.

2.10 Source degeneration in the tail mirror
-------------------------------------------

Degenerating the mirror (gm·Rs about 2) against its noise made the tail overshoot by 24 % after a restart and take about 500 ns to settle, because the diode's impedance tripled and the source nodes coupled onto the gate line through Cgs. It was dropped in favour of the longer mirror of 2.8.

2.11 Slower tail restart
------------------------

With the filter bypassed, a restart after 0.5 µs off is still 3.4 % high after 200 ns and settles in about 400 ns at ss, against under 100 ns for the first tail DAC (tail DAC alone, ideal reference, schematic). The larger gate line and the lower diode gm cause it. At resume the divider is released 200 ns after dco_en, so the DCO starts about 1 MHz high and recovers in about 150 ns. The model's resume row does not include this. This is open.

The dco bench shows the same slow fall after a start from rest. With the first slot's calibration cut from 18 ticks to 12, band 0 is measured 36 ns earlier, and its swing read 0.718 V against 0.712 V (dco bench at tt, -40 °C, signoff sim of 2026-12-23, schematic). The mismatch samples' mid band read 0.697 V against 0.689 V (tt, sample 1), and every other band kept its code. The other bands are measured about 18 ns after their start, so every band's swing in that bench reads about 1 % above the value it falls to.

2.12 Larger rectifier gates saw half the swing
----------------------------------------------

Behind the 21 fF coupling capacitors the 4/1 µm rectifiers passed 0.535 of the swing, not the 0.65 expected, because their gates take about 18 fF at the crest, and the trip point rose from 0.664 to 0.89 V. The coupling capacitors are now 50 fF, which pass 0.72 of the swing, and the ladder was trimmed again. Each side now loads the primary with 16 fF and 10 kΩ at 3.2 GHz (2.5 fF and 25 kΩ before), and the high end at ss and 125 °C fell about 4 MHz, to 3.324 GHz.

2.13 amp_detect too slow for the calibration tick
-------------------------------------------------

With 1 µm ladder strips at 10 µA and 20 kΩ gate-bias resistors, nbase took about 25 ns to charge the coupling capacitors and gates, and amp_ok rose 29 ns after enable against a first tick at 14 ns. The ladder now runs 30 µA, the gate-bias resistors are 5.1 kΩ, the hold is 50 fF with a 6 µA bleed, and the comparator pair is low-Vt with an 8/1 µm tail. amp_ok now rises 12.0, 16.0 and 9.8 ns after enable at tt, ss and ff, so at ss it is still about 2 ns late for the first tick of the dco bench. The ss runs calibrated normally, but this is open.

2.14 Threshold drift over temperature
-------------------------------------

With the replica at a rectifier's mean current, the threshold rose about 8 % from -40 to 125 °C, because the rectifier's drop below the crest grows with kT/q. The replica now runs at 2.9 times the mean current, about 0.7 of the crest current, and the threshold holds within 2 %. Over the corners the threshold still spreads about -10 % (ss) to +11 % (ff), from the ladder being a fraction of vdd and from the coupling ratio under the MIM corners.

2.15 Repeated transients without a reset
----------------------------------------

A second ``tran`` in one ngspice session started from the first one's inductor currents rather than from a new operating point, so p1 started at 4 to 5 V and vds read 4.75 V. Every slot of the dco bench now runs ``alterparam`` and ``reset`` before its transient.

2.16 ``.if`` breaks the kit's parameters
----------------------------------------

A ``.if`` and ``.else`` in the dco deck broke the kit's parameters in ngspice 45 ("Undefined parameter rrdl"). The deck picks its corner or mismatch schedule by arithmetic on MC_MM_SWITCH instead.

2.17 Calibration carried from band to band in one transient
-----------------------------------------------------------

The short schedule of the mismatch samples first stepped the bands under a running tank and carried the calibration along. amp_detect then held amp_ok high down to about 0.64 V, against a trip near 0.70 V from rest, and the codes came out about one low. Turning amp_detect off for 1 ns at each band step was worse, because it needs 5 to 8 ns to recover. A sample now calibrates the mid band from rest and steps every band at that code, as the band search does, so on samples the overlap is read at one code and each band's own calibrated swing is not measured.

2.18 Restart overshoot in the old dco schedule
----------------------------------------------

Turning the tail off for 7 ns and restarting made the swing overshoot (band 1 at code 9 reached 0.764 V at 10 ns and 0.752 V at 16 ns), so the 10 ns tick passed marginal bands one code early and the stress peaks were read on a settling tank. Each band now starts from its own operating point and the first tick comes 12 ns after the start. At tt the vdg peak fell from 1.760 to 1.701 V and the least calibrated swing from 0.680 to 0.666 V.

2.19 A start from standby overshoots unjudged
---------------------------------------------

Started with dco_en rising from a fully-off operating point (tt, band 13, code 11), the swing reached 0.844 V and vdg 1.676 V 14 to 16 ns after the start, against 0.729 V and 1.440 V settled, because the tail mirror's gate line recovers from the enable edge. The old dco schedule saw part of this in every restart. No bench judges it now. It stays open for the standby deck.

2.20 Fine lines out of proportion
---------------------------------

Each fine line was one switched element scaled to its unit count, but its two 0.35 x 50 µm resistors and two 0.5 fF plate wires were the same on every line, and the kit's MIM edge term made the sides of 1.25 to 3.81 µm give areas of 1 : 2.14 : 4.49 : 9.29. The lines' changes of differential capacitance at 3.2 GHz stood at 1 : 2.29 : 4.91 : 10.30 at tt and 1 : 2.49 : 5.60 : 11.94 at ff (AC, one line each, schematic), so the DCO step from one code to the next varied up to 3 to 1 with the kind of code boundary. The dco bench switched every line at once and the model's DCO was linear in the fine code, so neither saw it. The gain measurement sets Kp for the step at the code where it measures, and drift tracking then carries the loop across codes 12 to 52, so the bandwidth followed the local step. With the dco bench reading each line's weight in the mid band, the fine DNL read 0.914 LSB at ff and -40 °C and 0.529 LSB at tt (090f1d9). With a coefficient for each line in the model's DCO and the die moved in lock from -40 °C, the ff bandwidth read 4.445 MHz at -7.63 °C and 1.035 MHz at -29.62 °C (model bench, 90cebf6).

Every line is now built of whole unit cells, each with its own switch, resistors and wire, which gives exactly 1 : 2 : 4 : 8 at tt, ss and ff in the same AC run. The unit keeps the old bank's mean fine LSB at tt (1.52 fF). The bank's open capacitance rose from about 31 to 58 fF at tt, which lowers both band ends about 15 MHz. A unit with res_xhigh_po cut the open-state loss fourfold but nearly doubled the CPU time of a 20 ns DCO deck (153 s against 75 s for the old bank, 82.6 s with res_high_po), as in 2.1, so the unit keeps res_high_po. The MIM corners now move the unit's step ±26 % from tt, where the old thermometer lines moved about ±15 %, so the coarse step over the fine LSB reads about 20.8 at ss and 26.0 at ff, against 23.1 to 23.6 before.

The model bench's weights first read 0.980, 1.936, 3.889 and 8.028 mean LSB at ff and -40 °C on the new bank, a step of 1.22 LSB where a thermometer line turns on. A deck that read the base code between the toggles showed the tank still creeping down, 0.08 LSB over the first 7 ns segment and 0.03 over each later one, so the lines toggled first read light and the one toggled last read heavy. The base code is now read again after the toggles and the drift between the two reads is taken out.

3. Sizing tables
================

3.1 Transit frequency 1.6 times too high
----------------------------------------

The first gm/ID tables took fT from the model's cgg, which leaves out the gate overlap capacitance (about 40 % of the total at L = 0.15 µm). The generator now adds the three overlap terms, which agrees within 1 % with a gate capacitance measured by AC.

3.2 PMOS target point in leakage
--------------------------------

At L = 0.15 µm the pfet_01v8 gm/ID does not fall steadily with VGS, because leakage lifts it near VGS = 0. The first target search returned a point at 0.002 µA/µm. The search now starts from strong inversion and ignores densities below 1 nA/µm.

4. Divider chain
================

4.1 Converter dead at ss and -40 °C
-----------------------------------

The first CML-to-CMOS converter (standard-Vt self-biased inverters with a weak cross-coupled pair) gave no clock at ss and -40 °C and only 0.47 V of swing at ss, 125 °C and 4 GHz. The gain per stage was too low at the slow corner. Both stages now use low-Vt NMOS, the header and footer are twice as wide, and the cross-coupled pair was removed.

4.2 Buffer tail out of saturation at ss, 125 °C
-----------------------------------------------

The buffer's tail transistor sat at 0.14 V because its 21 kΩ common-mode resistor dropped too much. The resistor is now 17 kΩ, which gives 0.2 V.

4.3 Edges lost after an early reset release
-------------------------------------------

The first divider bench released reset at 1 ns, while the AC-coupled converter was still settling, and lost edges at 3.8 GHz at ss, 125 °C. The bench now releases at 4 ns. The closed loop releases the divider tens of nanoseconds after the enables rise.

4.4 Private subcircuit not found
--------------------------------

A second stage subcircuit in spice/tspc_div2.sp was reported as unknown, because sign-off copies only a cell's own subcircuit and what it instantiates. All five stages now use tspc_div2.

4.5 Output duty 59 to 64 %
--------------------------

The 1.6 GHz output had 59.9 % duty at tt, 27 °C, 64.1 % at ss, 125 °C and 57.6 % at ff, -40 °C, and the 800 MHz output 54 to 57 %, read from the divider bench's waveforms. A TSPC stage's output rises one gate delay earlier after its clock edge than it falls, about 57 ps at tt. A tap with equal gate counts on both edges would need another flop at 3.2 GHz. The first inverter of the clock driver now has a weak pull-up (NMOS 2 µm, PMOS 1.5 µm), which delays the rising output by about one gate delay of the same devices. The divider bench prints duty_1600_pct and duty_800_pct, held to 45 to 55 % by project rows. They read 47.96 to 50.44 % and 49.38 to 50.21 % over every corner at -40, 27 and 125 °C.

4.6 Duty read over an odd number of cycles
------------------------------------------

The clk1600 cycles alternate in length and duty (50.0 and 50.9 % at ss and 125 °C), because each TSPC stage loads its clock differently in its two states. A duty averaged over an odd number of cycles therefore reads up to about 0.4/N % off. The duty deck averages 16 clk1600 cycles and 8 clk800 cycles, which span whole clk800 periods, and a test of alternating cycles holds it.

5. TDC
======

5.1 Sense-amplifier flop hung near threshold
--------------------------------------------

In the first cut the flops took up to 5 ns to decide near each threshold (code valid 4.95 ns after the reference edge at tt, too late for the sample on the falling edge). A data edge arriving during evaluation turned off the input device on the side that had started to fall and left both outputs near mid-rail. A pair of clocked bypass devices across the input pair fixed it, and the code is now valid 0.9 ns after the edge at tt.

5.2 Zero phase 55 ps off
------------------------

Four slow offset cells against four fast ones put zero error about 55 ps away from the 3/4 threshold, because data arriving about 30 ps after the clock still wins the latch. A single loaded offset cell, trimmed in the bench, replaced them.

5.3 Line delays read long
-------------------------

With the default trtol and a 100 ps maximum step, the line delays read up to 14 % long and the step 8 % off. The TDC deck sets trtol=1, which brings the edges within about 0.1 ps.

5.4 Zero moved with the drive
-----------------------------

The TDC's pins went straight into NAND gates, so its zero moved with the edges of what drove them: +0.97 ps with the bench's inverters and -19.6 ps with a 200 Ω reference and a divider stage on fb, about two steps. Identical input cells (tdc_input, a 4 µm low-Vt NMOS into a gated pull-up) now take both pins, the block ref_buffer drives the TDC and the controller's clock, and the tdc bench drives the TDC through ref_buffer and a TSPC stage. The zero now moves 2.8 ps over the same three drives, and the offset cell was trimmed to +0.63 ps at tt. The tt loop read its in-loop zero at -0.55 ps from the recorded codes.

5.5 Mismatch rows missed on a new draw
--------------------------------------

With the reference buffer and a TSPC stage in the tdc bench, the eight mismatch samples draw other values for the line and flop devices. Sample 3 placed the thresholds of taps 0 and 1 within one 2 ps sweep bin, and samples 4 and 6 gave 1.08 and 1.002 LSB of INL. A copy of the bench that gives the line and flop devices the same draws in both designs showed the TDC before its input cells failing alike (worst 0.93 LSB against 0.98 LSB), so the earlier pass depended on the draw. The lines and flops scatter about 3.3 ps a step, of which a flop gives about 2.3 ps. Rows tdc_step_mismatch and tdc_inl_mismatch stood in signoff/pending until the flops and lines were resized (5.6).

5.6 Larger flop reversed the lines' delays
------------------------------------------

The flop's input, cross-coupled and bypass pairs were made four times larger (2/0.3, 1.68/0.3 and 0.84/0.3 µm) to cut their offset of about 2.9 ps a threshold. The input pair loads the fast line and the bypass pair the slow line, so the fast line slowed by 21.6 ps a cell and the slow line by 5 ps, the step fell to 2.3 ps and the thresholds came out of order. Both lines' inverters are now 2/4 µm and the slow line carries a 4 µm load. The tdc bench gives a step of 7.81, 9.77 and 6.36 ps and an INL of 0.22, 0.23 and 0.27 LSB at tt, ss and ff, and on the eight tt mismatch samples steps of 6.97 to 8.60 ps and at most 0.66 LSB of INL (signoff sim, schematic). The scatter of lines and flops together is 2.1 ps a step, against 3.3 ps before.

5.7 Dither unit a third of a step
---------------------------------

With the 2/4 µm lines, the offset cell's second inverter drives a heavier tap 0, and the dither loads behind their switches then moved the zero by a third of a step a unit. The loads were removed and the switches alone (0.42 and 0.84 by 0.3 µm) give 1.87 ps a unit at tt, about a quarter of a step.

5.8 In-loop zero read from a gap
--------------------------------

The whole ff loop read its in-loop TDC zero at -7.95 ps against the tdc bench's -2.64 ps, and with the resized TDC at -7.59 ps against 5.02 ps. No drive of the bench differs from the loop's. A fine sweep with 0.25 ps bins puts the 3/4 threshold at 4.41 ps with the bench's drive and at 4.40 ps with a deck that drives the TDC from the real divider chain and reference buffer as the loop does. The in-loop figure is the midpoint of the gap between the dither-0 cycles on either side of the threshold, and after the start no such cycle read below code 4, so the figure is the middle of a 22 ps gap. Taking every cycle with its dither shift removed puts the threshold at 2.2 ps, which leaves about 2.2 ps (0.35 of a step) unexplained. The tdc bench's zero is itself only as fine as its 2 ps sweep bins. The estimate in measure/loop.py has not been changed yet.

5.9 Extracted zero 23.5 ps off and cell 0 short
-----------------------------------------------

The first extracted TDC put its zero at +23.5 ps at tt and gave cell 0 an increment of 2 to 4 ps against about 8 ps for the others. The offset cell's 1/2 µm output inverter drove rt0, which carries about 9.4 fF of drawn wire against the 1.25 fF that the schematic had estimated, so the reference path ran about 30 ps late and the slow edge on rt0 slowed the first fast cell. The output inverter is now 2/4 µm like every other driver of a reference tap, and the zero was trimmed again with the offset cell's load, two fingers of 2.75 µm (about 4.5 ps a µm at tt).

5.10 Extracted step below the schematic's
-----------------------------------------

The extracted step was 6.4 ps at tt and 7.8 ps at ss, where the schematic with its fan-out estimate of the wire had given about 10 and 12.3 ps. The estimate put 1.5 fF more on each feedback tap than on its reference twin, while the drawn taps are matched within 0.2 fF, so only the slow cell's load sets the step. That load is now two fingers of 2.7 µm in place of 4 µm (about 2.1 ps a µm at tt and 2.5 at ss). The wider devices added columns, which left fm0 0.42 fF and rt0 1.19 fF off their twins, and the dummy met2 was set again until the worst pair of taps differed by 0.08 fF and of mids by 0.06 fF (``make tdc-balance``).

5.11 Input cell lost with the flat extracted TDC
------------------------------------------------

With the TDC's layout named in signoff/foscholder.toml, the loop bench stopped on an unknown subcircuit. Its start phase and the divider fixture load clk_ref and fb with the TDC's input cell alone, and the extracted netlist is flat, so tdc_input no longer existed. The input cell now has a file of its own (spice/tdc_input.sp), which the tdc schematic instantiates and the LVS of the drawn TDC reads.

5.12 INL over mismatch missed on the extracted TDC
-------------------------------------------------

On the extracted TDC the tdc bench's eight tt mismatch samples gave 0.37 to 1.22 LSB of INL, and sample 5 misses the 1 LSB row (CI trial of 03ac0a8). The extracted netlist orders its devices otherwise than the schematic, so each sample draws other values than before (as in 5.5). The nominal tt run already bows by 0.45 LSB (increments of 9.0, 8.3, 8.3, 12.0, 10.3, 10.5 and 11.9 ps from q0 up, read on the 2 ps grid), against 0.22 on the schematic, while ss and ff give 0.22 and 0.29 LSB. Three attempts are recorded:

1. The TDC as drawn (offset cell's output inverter 2/4 µm, its load two fingers of 2.75 µm): nominal 0.45 LSB, samples 5, 6 and 8 at 1.22, 0.73 and 0.62 LSB.
2. The offset cell's output inverter at 1/2 µm, as on the schematic before drawing, tried on the extracted netlist of the CI trial with the two widths edited and the same draws: nominal 0.24 LSB, samples 5 and 6 at 0.57 and 0.67 LSB, but the zero moved to +32.0 ps at tt, more than the offset cell's load can take back (about 4.5 ps a µm of its 5.5 µm). So the sharp edge on rt0 makes the bow, and a weaker driver there needs another trim of the zero.
3. The series pull-up of the input cells at 8 µm in place of 5 µm, to sharpen ft0 in the same way, tried alike: nominal 0.52 LSB, samples 5, 6 and 8 at 0.83, 0.66 and 0.59 LSB, with the zero at +23.4 ps.

Neither edited netlist was drawn or checked against the layout. The row stands in signoff/pending with its best figure on the drawn TDC, 1.22 LSB. With the sweep in two passes (8.7) the same draws read 0.36 to 1.36 LSB, sample 5 at 1.36 LSB and the nominal tt run at 0.26 LSB, its zero one 2 ps bin higher (CI trial of 957c565).

6. Controller and co-simulation
===============================

6.1 d_cosim stalled on a wide port
----------------------------------

With one 54-bit output vector the co-simulation crawled near 40 ns and no output reached ngspice. The Icarus shim holds each port in one 32-bit word. The wrapper now has ports of 31 bits or fewer, and a test checks every port width.

6.2 Lock cycle off by one
-------------------------

Lock rises almost exactly a whole number of reference periods after release, so truncating the time difference gave 67 or 68 for the same run. The cycle is now found by counting reference edges up to the rise of the flag.

6.3 Loop-gain estimate biased, then saturated
---------------------------------------------

The first loop-gain measurement read its zero-error sample at the start of each excursion, so its two intervals were N + 2 and N cycles long and an offset in the integrator did not cancel. Reading that sample two cycles in made the intervals equal. With excursions of four cycles the TDC saturated at twice the tt fine LSB, so they were cut to two cycles, with 32 pairs averaged. In the controller tests the measured K is 0.281 at tt against 0.267 from the phase model, and 0.523 against 0.534 at twice the fine LSB.

6.4 Band one step off at ss
---------------------------

In the logic bench's cold start at ss the band search chose band 4, where the loop locks at fine code 17.8, although band 3 would lock at 41.0, nearer mid range. A 128-cycle count resolves only about one band. Trial 2 read 128 at band 4, where the true count is 127.42, and the last comparison looked only at bands 4 and 5. A seventh trial now counts the band beyond the nearer of the pair over 512 cycles, and the search keeps the nearer of the two, so the search takes 2523 cycles. The ss cold start in the logic bench now ends on band 3 at fine code 41.

6.5 Relock after a loss of lock at normal gains
-----------------------------------------------

With the feedback clock stopped and restarted in lock, the loop relocked 875 cycles after the feedback returned, because only a coarse swap restarted the gear. A loss of lock now also restarts the gear, and the same case relocks in 473 cycles.

6.6 Attempt limit reached only by wrap-around
---------------------------------------------

The gain measurement stopped after 64 attempts only because a six-bit counter wrapped to zero. The counters are now sized from the limit, which is compared explicitly, and a test drops every pair and checks that gain_fail rises after 64 attempts.

6.7 Loop gain read from the bin above zero
------------------------------------------

The excursion of 6.3 moved the DCO two LSB for two cycles, about one TDC step of phase, so it read whether the next threshold up was crossed and not the slope that the locked, dithered loop sees. It loaded Kp 17, 19 and 26/64 at tt, ss and ff and spread the bandwidth to 1.70 to 2.34 MHz. The measurement now correlates a pseudo-random perturbation with the TDC error without opening the loop (6.8 to 6.10).

6.8 A random step every cycle read the mean TDC step
----------------------------------------------------

The first correlation moved the fine code by a random ±1 LSB every cycle. The phase then walked at random, held by the loop to 7.2, 8.1 and 5.7 ps rms at tt, ss and ff, so the correlation averaged the TDC over about a step either side and read K 0.349, 0.323 and 0.367 codes an LSB, close to the mean step. At equal Kp × K the ff bandwidth came out 24 % above tt, and no target held the three corners within ±15 % of their mean (loop model with the blocks of the model bench at 2e6a1b9, 200 seeds a point). The perturbation is now a bounded phase offset, b[n] - b[n-1] for a pseudo-random bit b, so the phase only toggles by one LSB of one cycle, and the sum is of e × (2b - 1) at lag 2. It reads K 0.306, 0.248 and 0.390, and the bandwidth per unit of Kp × K then agrees within ±3 % over the corners.

6.9 Start state set the scatter of the loaded gain
--------------------------------------------------

With the bounded offset and N = 8192 the model bench loaded Kp 17 to 21 at ss over its 20 seeds (6.2 % rms). Noise seeds moved the gain by only 1 to 6 codes within one start phase, so the scatter came from the alignment of the 7-bit dither sequence with the fixed perturbation sequence. The dither value d of each sampled word is now kept beside the sample, and the product is (2e + d) × (2b - 1), the error in quarter steps with the dither's own share removed. Over 24 start states in the twin the rms of the gain read fell from 4.52 to 2.16 % at ss, from 3.51 to 1.80 % at tt and from 2.76 to 1.23 % at ff. The perturbation has its own 15-bit sequence, because a bit of the dither sequence biased the gain read by -224 to +25 %.

6.10 Stuck TDC could load the largest Kp
----------------------------------------

The second half of the perturbation mirrors the first, so a constant error sums to zero and fails. The dither term d does not cancel that way: over the 127 alignments of the dither sequence a stuck TDC rounded to a gain of -7 to +9, and 59 of them would have loaded Kp 127/64. A gain below 19, the least whose Kp still fits seven bits, now fails the measurement.

6.11 Logic bench limits tied to the old measurement
---------------------------------------------------

The logic bench waited 1500 cycles, or about 2000 after lock, for a gain that now takes N + 5 cycles after lock. Its limits now come from the twin's measure_limit.

6.12 Controller misses 100 MHz at the slow corner
--------------------------------------------------

The flow bench (flow/, stock flow, sky130hd, 5 % derate) timed the controller at -23.29 ns of setup slack at ss_100C_1v60 and -4.07 ns at ff_n40C_1v95, with no routing, DRC or antenna violation and hold met (+0.291 and +0.098 ns). The worst path runs from the falling-edge TDC sample through the decode, the Kp product, the clamps and the sigma-delta into the fine code, a 5 ns window. Next come the gear's full-cycle path into the same register (-15.63 ns), the band search's fine preset (-11.62 ns), which compares, multiplies and clamps in one cycle, and the gain measurement's sum and division (-4.54 ns). sky130hd's adders cost about 0.8 ns a bit at ss once the flow's ABC maps them to ripple chains. Two restructures were tried and are not kept yet:

- The loop core prepared the update for each of the nine TDC counts in the full cycle, counted the ones ahead of the falling-edge flop and left the half cycle a one-hot select. Co-simulated against the previous core it gave no mismatch in 13 random runs of 20k to 40k cycles, and the logic bench passed. In a quick synthesis with OpenSTA at ss (no wires) the half cycle came to +0.14 ns, but the full-cycle update missed by 3.6 ns, the cell count grew from 4,031 to 14,644, and the prefix adders had to be kept from ABC by attributes with a separate form for simulation. The flow was not run on it.
- The band search split its decision over four cycles with a bit-serial preset of nine, and the gain measurement pipelined its sum and halved its subtraction. In the quick estimate these paths met at ss, but the logic bench then failed 12 cases, starting with a read-back that differed from the twin, and the cause was not found in the time left.

The flow bench on the controller with the new gain measurement (signoff sim of d8c6ee5) gave -23.90 and -4.23 ns of setup slack, +0.329 and +0.113 ns of hold slack and no violation, in 1361 CPU-s. The setup rows stay in signoff/pending. The fallback of a second cycle of latency with gear at Kp × 2 and Ki × 4 was not tried.

A third attempt cleared the platform's ADDER_MAP_FILE in flow/config.mk and moved the loop core onto the falling edge (6.13 to 6.17). On the unchanged controller, the cleared adder map alone gave -12.68 ns at ss and -0.98 ns at ff (signoff sim of the flow bench on 594f7c3 with the new setting, 5,133 cells). The worst paths were still the half cycle into the fine code, then the gear into the same register (-7.42 ns), the lock detector's drift compare (-7.09 ns) and the band search's preset (-6.90 ns). ABC had mapped the drift compare to a chain of 16 majority gates (6.13). With the core on the falling edge, the TDC word sampled and the fine code registered a full cycle apart, the gains tabulated and the sums on kept prefix adders, the flow bench met every row: +0.011 ns of setup slack at ss, +1.905 ns at ff, hold +0.246 and +0.090 ns, no violation, 7,544 cells (signoff sim of d14faed). The loop latency is now 1.5 reference cycles. The controller's last paths at ss were then given more margin without a change that the twin can see.

6.13 Sums folded back into ripple chains
----------------------------------------

With ADDER_MAP_FILE empty, ABC still built every sum and compare as a ripple chain, because the flow gives ABC no delay target (ABC_CLOCK_PERIOD_IN_PS has no effect with its speed script) and it rewrites each cone toward the depth of the design's deepest one. The lock detector's 19-bit drift compare took 16 majority gates in a row. The sums now go through rtl/foscholder_adder.sv, a Sklansky prefix adder whose levels are kept nets, and the compares are written as parallel compares. Each rewrite of lock detection, drift, the gain measurement's rounding and the band search's decision was proven equal to the block before it with yosys equiv_make and equiv_induct.

6.14 First table too big
------------------------

The first tabulated core registered all nine rows of both sums, with 18 kept adders to form them. It came to 12,683 cells and still missed by about 1 ns at ss in the quick estimate. The table stage now holds only each row's inputs (the Kp term, the Ki shift and the saturated rows' integral terms), and the sampled code's row is formed inside the update, in carry-save levels and one prefix add (7,100 to 7,500 cells).

6.15 Standby reloaded the preset in the twin
--------------------------------------------

The first twin of the falling-edge core loaded the preset whenever run was low, ahead of the hold, so standby lost the integrator and the logic bench's standby_and_resume and reset_in_every_state cases differed from the RTL. Hold now wins over run in the twin's update, as it always has in the RTL, because run is low in standby.

6.16 Every swap's step rejected
-------------------------------

Drift tracking read the gear through its rising-edge copy one edge after the swap, before the restarted gear had reached that copy, so it saw the normal gear, ended its relock at once and rejected every learned step (the logic bench's cooling_ramp case showed step 0 and STEP_REJECT). The swap now waits one SETTLE cycle before RELOCK reads the gear, in the RTL and the twin. The cooling_ramp case now also expects a learned step and no rejection, which it did not check before.

6.17 A stuck TDC loaded a gain at 8,192 cycles
----------------------------------------------

With the offset at half an LSB, the correlation over both signs that reach an error and the shift one less, the dither's residue under a stuck TDC doubled twice. At 8,192 cycles 9 of the 127 dither alignments loaded gains of 19 to 33, above the floor of 19, in place of failing, and the controller case gain_fails_on_a_stuck_tdc failed. At 16,384 cycles none did (worst 15 of the 127).

7. Closed loop
==============

7.1 First whole-loop run stopped by its own time-out
----------------------------------------------------

The first closed loop on transistors at tt ran at about 15 ms of CPU a time point (about 500 MOSFETs with the kit's resistor and MIM subcircuits, 50 steps a DCO cycle), so 100 reference cycles need about 45 CPU-minutes. A 25-minute time-out set for the trial stopped it during the main run. The bench now allows 100 minutes, and its decks use KLU, which saved about a quarter of the analysis time in a 5 ns trial.

7.2 Start phase taken from a stray edge
---------------------------------------

Until the first reference edge reaches the co-simulated controller, every controller output reads 0, so div_rst is low and the divider toggles once near 5 ns. The pilot took that stray edge as the first feedback edge and shifted the start kick by the wrong amount, so the trial main run (on a draft of the DCO) started 1.26 ns off and had not locked after 100 cycles, though it was still pulling in at -20 ps. The bench now measures edges only after the last release of div_rst.

7.3 Divider released before the DCO had settled
-----------------------------------------------

The controller released the divider four reference cycles after the enables rose, but the transistor DCO with its bias, the RC-filtered gate bias and the converter needed about eleven cycles before the feedback clock was regular (first edges 29 ns apart at tt). The loop bench now builds the controller with sixteen cycles of divider reset and kicks the tank 5 ns after dco_en rises. The sequencer will own this wait.

7.4 First feedback edge hundreds of picoseconds late
----------------------------------------------------

The controller releases the divider on a reference edge, and the first chain counted 32 DCO periods before its first feedback edge. Converter, chain and reset delay add about 0.73 ns at tt, so the first edge came 375 to 540 ps after the next reference edge, well beyond the TDC range, and no start kick could bring it within 40 ps because a kick only moves the edge within one DCO period. A chain with a first period of 31 still left at least 108 ps. Stage 3 now clocks on the falling edge of stage 2, which makes the first period 30 DCO periods and every later one 32, and puts 25 ps within reach of the start kick.

7.5 Stage 2 clocked from the fast complement missed 3.6 GHz
-----------------------------------------------------------

The chain with a 31-period first count clocked stage 2 from the complement output of stage 1, which toggles at 1.6 GHz. At ss, -40 °C that complement was too weak to clock stage 2 above 3.4 GHz of input (CI divider bench, row divider_max_frequency). The 30-period chain takes the complement at stage 2 instead, where the clock is 800 MHz, and divides up to the 4.0 GHz end of the sweep at ss, -40 °C.

7.6 Start kick did not move the first edge as predicted
-------------------------------------------------------

The pilot's first feedback edge came 58.1 ps after the reference edge, and the bench moved the start kick by -33 ps to land at 25 ps. The run itself started at 60.7 ps. The kick comes 5 ns after dco_en rises, while the bias and the RC-filtered gate bias are still settling, so moving it changes the start-up itself and not only the DCO phase. The loop bench now starts from the enabled operating point, with the controller's start codes held from time zero, so the bias and vg are settled before the kick. A short run of the loop without its TDC finds the first feedback edge, and moving the kick then moves that edge by the same time. The tt loop run started 29.99 ps late against the 30 ps aimed at.

7.7 Lock never declared
-----------------------

The first tt loop settled within 10 cycles but never declared lock. Gear ended after 32 cycles in codes 3 and 4, whatever the integrator still held. The gear gains keep the phase on the 3/4 threshold for integrator errors up to 0.66 LSB, the normal gains only up to 0.16 LSB, so the phase then sat on the 2/3 threshold and each code 2 restarted the 64-cycle count. A controller test also expected lock with the fine code at a rail. Gear now steps down in two stages (Kp x 2 and Ki x 4, then the normal gains), each after 16 cycles in codes 3 and 4. Lock counts cycles in codes 2 to 5 with the fine code off its rails and the integrator moving less than one LSB over the count, and is never declared at a rail. Against a phase model in Icarus (tests/test_ctrl_phase_model.py and the lock-cycle cases), 100 starts over -60 to +60 ps lock at each corner's loop gain with a median of 66 to 67 cycles, and the tt transistor loop declared lock at cycle 67.

7.8 Controller never left reset at the operating point
-------------------------------------------------------

With rst_n low from time zero, Icarus saw no falling edge on it, so the controller's registers stayed unknown and div_rst never fell. The deck now holds rst_n high in the operating point and pulls it low at 0.5 ns, before releasing it at 2 ns.

7.9 Start race at the divider's release
---------------------------------------

At ss the divider counted a first DCO edge only if it came at least about 130 ps after div_rst crossed half the supply, and 170 ps at ss and -40 °C. An earlier edge was missed, so the first feedback edge came one DCO period late and the loop started 342 ps off in place of the aimed 30 ps. The bench now reruns the start deck with the kick moved 40 ps later after such a miss, up to five times, and starts from the checked kick.

7.10 Start error of 20 to 40 ps out of reach at ss and ff
---------------------------------------------------------

The delay from the divider's release to the first feedback edge, less the reference period, is -50.6 ps at ss, -215.5 ps at tt and -336.0 ps at ff, and the DCO's start phase moves the first edge only within one DCO period. The start errors that the kick could reach began at 79 ps at ss and ended at about -24 ps at ff, so the ten cycles started at 119.5 ps at ss with the TDC saturated, at -33.6 ps at ff with code 0 for three cycles, and at ss and -40 °C 362 ps late with the TDC saturated throughout. The kick now puts the last DCO edge before the first counted one 40 ps ahead of the release, clear of the race of 7.9, and the reference source (a PWL) moves only the reference edges from the first compared one on. The aim is 2.5 of the corner's own TDC steps above the zero that the first compared cycle's dither sets, and the loop bench prints ten_start_error_ps, ten_start_steps and ten_first_code at every corner.

7.11 Start aimed at the undithered zero
---------------------------------------

Aimed 2.5 steps above the undithered zero, the ss ten cycles gave a step_error_pct of 21.03 (tail code 7). The first compared cycle carries dither 3, which moves the thresholds 8.2 ps at ss, so the aim sat 1.7 ps below the model's 5/6 threshold and the model read 5 where the transistors read 6. The aim is now taken from the dithered zero, and the same run gave 13.56 %.

7.12 Fit read while the DCO still drifts
----------------------------------------

At one code at ff the DCO drifts 0.8 MHz between 9 to 15 ns and 54 to 60 ns after the start, and two overlapping fits disagreed by 0.6 codes. Holding the fit's first codes 30 ns longer brought step_error_pct to 10.79 % (tt, ten cycles) and 6.70 % (ss), but at ff the model then fell 1 to 2 ps a cycle behind the transistors and gave 30.15 %. The hold was taken out, and every fit segment is now read 9 to 15 ns after its start or code step, as the loop sees its DCO. The fit's reading still scatters by 0.2 to 0.5 MHz between decks, which keeps step_error_pct at about 5 to 16 % on the ten cycles. Reading each segment just after a code step from a settled DCO, stepping every 10 ns as the loop does, is the next step.

7.13 Pilot compared more edges than it ran
------------------------------------------

``make loop-pilot`` failed in its model comparison, which asked for 61 compared edges from an 11-edge run. The comparison window is now limited to the cycles run.

7.14 Operating point lost at ff with the extracted TDC
------------------------------------------------------

With the extracted TDC, the settling run at ff stopped at its operating point: gmin and source stepping failed, and ngspice named the fitted divider's phase node as singular. The phase node and the lock monitor are bare integrators with no DC path, and with the schematic TDC gmin stepping had still found the point. Each now has 1 TΩ to ground, a time constant of 1000 s on the phase node's 1 nF and of 1 s on the monitor's 1 pF, and source stepping then finds the point.

7.15 Ten-cycle and in-loop zero read at the old latency
-------------------------------------------------------

With the loop core on the falling edge, the loop bench's ten-cycle check read sign_ok 0 in a 10-cycle pilot at tt, because it sampled each cycle's answering fine code at the falling edge, just before the new code arrives. It now reads the code three quarters into the next period. The whole tt loop then locked at cycle 69 (68 before), but it sat in code 4 and crossed into code 3 only in dithered cycles, so the in-loop zero, read from the undithered cycles alone, had no cycle below the threshold and the bench stopped (signoff sim of the loop bench at tt on the falling-edge core). Each cycle's error is now taken back by its dither times the TDC's dither step, and every cycle is used, which gives -1.35 ps on that run's table, as the undithered cycles gave before the change of core. The same run read model_agreement at 21.88 % against 20 % (16.52 % before). The model and the transistors agree within 3.2 ps over the first ten cycles, but in the long code-4 stretches after cycle 15 the model's DCO at fine code 33 drifts about 1.4 ps a cycle where the transistors drift +0.2, about half a fine LSB of fit error, and the loop at 1.5 cycles spends more of its compared cycles in such stretches. The row stands in signoff/pending; no fix has been tried yet.

With the fine lines built of unit cells (2.20), the CI trial of cf34448 read 9.33 % at tt, 5.77 % at ss and 15.98 % at ff, so the row is met and its pending row is removed. No change aimed at this row was made, so the half LSB of fit error at fine code 33 was most likely the old bank's uneven steps, which the model's straight DCO line did not follow.

8. Benches and CI
=================

8.1 Main job left no plot
-------------------------

``make loop`` ran the tt loop and then stopped with make's error and no plot, because ``signoff sim`` exits non-zero when a row is missed and the copy of the plot came after it. The target now keeps the exit status, copies the plot and prints the figures and the table, and then exits with that status.

8.2 Settings printed as figures
-------------------------------

The dco bench printed its tail code, and the loop bench its preset band and fine code, in the form that sign-off judges as figures. They are now printed as settings. The tdc bench's cpu_s was wall time, and the loop bench's covered only the main run. Both are now CPU time, and the loop's covers every deck it runs.


8.3 CI above its CPU target
---------------------------

The CI run of 5da4b2b spent 171 CPU-minutes on bench runs and fault reruns, and the drawn TDC and the flow would add 40 to 60, so the target before the TDC is drawn is 125. The dco bench now starts every band from its own operating point in place of ringing the tank down (245 against 384 CPU-s a corner run at tt) and runs a mismatch sample as one transient (147 against 420 CPU-s), and its ramp slot is a make target. The tdc bench's dither run is a make target (84 against 117 CPU-s at tt). The duty rows have a one-point deck of about 5 CPU-s, which the duty fault reruns in place of the divider sweep, the tail mirror fault is caught by the tail DAC bench (1 CPU-s a run) in place of the model bench's resume row, and the divider sweep has four points in place of six (45 against 65 CPU-s at ss and 125 °C). Against these, the model bench now runs its calibration decks and the DCO's noise at every corner (about 7.3 CPU-minutes a corner, against about 3), and the loop bench runs its own calibration. The CI trial of b7e4237 summed 133.4 CPU-minutes of bench runs and about 1.3 of fault reruns. A second trial of 9da1290, with the divider sweep at four points, gave the same figures for every row and 7.2 CPU-minutes for the divider runs against 10.5, which puts the sum at about 131. Its other CPU times read high, because three loop crossings and the dco bench's mismatch samples at ss ran beside it. The largest shares were then the dco bench's nine corner runs (about 36 CPU-minutes), the whole tt loop (25), the model bench (22) and the tdc bench's eleven runs (15.5). Within the model bench the impulse sensitivity runs take about 2.5 CPU-minutes a corner and the calibration decks 1.6 to 2.1.

Four more cuts followed, measured on the schematic with signoff sim runs of 2026-12-23 (loop, dco and tdc benches):

- The whole transistor loop stops once lock has held 20 cycles, as the settling run does (at most 130). At tt it locked at cycle 69. A run with a 30-cycle hold stopped after 103 simulated cycles in place of 136, and read the same power (12.57 mW, now over the held cycles) and in-loop zero (-1.35 ps). With the 20-cycle hold the CI trial of 23a4f17 stopped after 93 cycles, with the same lock cycle, power and zero.
- The tdc bench sweeps 61 cycles from -62 ps in place of 82 from -82 ps, on the same 2 ps grid. Its thresholds still moved by up to one bin (tt sample 4: offset -2.32 ps against -0.51 ps), so its figures are only as fine as a bin.
- A slot of a dco corner run ends its calibration at the first tick that reads amp_ok high, or one interval after its last tick, and stops 3 ns later. Before, every band waited out its tick interval and the first slot all of its ticks. amp_ok is now read from 250 to 50 ps before each tick, so that the tick and the end act on one reading. At tt and all three temperatures every band kept its code except band 16 at -40 °C; the bands at ss and ff were not compared with the earlier deck. There amp_ok rose 40 ps into the tick, and the tick now raises the code from 12 to 13. The mid-band code, and with it the search slots, moved with it (search peak drain-gate voltage 1.753 V against 1.667 V). Run side by side with the deck before this change, a tt corner run took 209 CPU-s against 250.
- The first slot takes at most 12 ticks in place of 18 (2.11), which shortens the mismatch samples' fixed schedule.

The CI trial of 23a4f17 summed 136.7 CPU-minutes of bench runs (dco 40.7, loop 47.7, model 25.3, tdc 13.4, divider 8.2, the rest 1.5), and the faults check's reruns took 29 s of wall time. That trial missed the target of 125. The same work reads differently from trial to trial on this machine. The model bench, which no cut touched, read 1515 CPU-s against 1302 in the trial of b7e4237, and the loop runs at ss and ff 1289 against 1016. Scaled by the model bench's ratio of 1.16, the sum would read about 118 on the host of that trial. A CI trial of d09cc22, whose benches differ from 23a4f17 only in how the whole loop's hold is judged, gave the same figure for every row and summed 117.0 CPU-minutes (model bench 1297 CPU-s, as in the trial of b7e4237), which meets the target. A trial of 0835c1b, before the dco slots ended with their calibration and with a 30-cycle hold, read 137.5 CPU-minutes. One dco corner run of 23a4f17 took 198 CPU-s alone and 220 in the trial, where eight runs shared the cores. The shares left are the whole loop at tt (26 CPU-minutes, 12.9 CPU-s a cycle in that trial), the dco bench's nine corner runs (34), the loop runs at ss and ff (21.5), the model bench (25) and the tdc bench (13.4). A coarser step limit in the dco bench, 8.33 ps (37.5 points a DCO period) in place of 6.25 ps, saved only 13 % of a tt corner run (172.7 against 198.8 CPU-s at 27 °C, run side by side), because the solver takes shorter steps through much of the run anyway; its figures were not read, and it is not kept.

Three other cuts were tried and not kept:

- A first calibration tick 10 ns after each start in place of 12 moved band 1 at tt, 27 °C from code 9 to 10, because the swing was still 0.5 % short.
- The model bench's TDC sweep from -57.5 ps moved its dither step from 1.99 to 2.07 ps a unit (tt, schematic), and the model's bandwidth follows that step (9.4).
- KLU in the tdc bench saved 6 % and moved the INL by one bin.

Leaving out the model bench's unkicked reference run was not tried, because without it the bias's slow settling would pass for a shift of every kick (measure/isf.py).

8.4 Fanout count crashed the flow's timer
-----------------------------------------

sta::max_fanout_violation_count ended OpenROAD with signal 11 on the routed controller, where no fanout limit is set. The flow bench counts slew and capacitance violations and leaves fanout out.

8.5 Model TDC draws unlike the tdc bench's
------------------------------------------

With the same sample number the model bench's own TDC deck draws other device values than the tdc bench (checked on sample 3), so a model run with samples does not reproduce the tdc bench's mismatch draws. ``make model-mismatch-ff`` therefore passes each tdc bench run's thresholds to the model bench, which keeps its own dither step.

8.6 CI above 180 CPU-minutes with the extracted TDC
---------------------------------------------------

The CI trials of 03ac0a8 and 46f2a62, each alone on the machine, summed 199.8 and 236.8 CPU-minutes of bench runs in signoff/foscholder.toml (and 7.5 more in signoff/tdc.toml in the second), against 139.1 for 629e496 on the schematic, and so miss the 180 that keep CI within 120 minutes on a 2-core machine. In the trial of 03ac0a8 the loop bench read 58.2 CPU-minutes (37.1 before), the tdc bench 28.5 (11.5), the model bench 28.9 (22.0), the dco bench 40.6 (36.0) and the flow 31.9 (23.8). A tdc run took about 63 CPU-s for 61 cycles in the trial of 629e496 (1.0 a cycle, schematic) and about 155 CPU-s for 90 cycles in the trial of 03ac0a8 (1.7 a cycle, extracted), so the wider sweep and the extracted netlist each add about half. A 10-cycle tt loop pilot read 907 CPU-s on the first extracted layout and 872 CPU-s on the schematic with its fan-out wire, run side by side. The flow and the dco bench, which the TDC does not touch, read 34 % and 13 % above the trial of 629e496, and every bench of the second trial read 13 to 25 % above the first, so much of the rise is the host. The whole tt loop, at 15.9 CPU-s a cycle against 12.9 in the trial of 23a4f17, is the largest share. No cut was tried in those trials; 8.7 has the cuts made since.

8.7 Bench CPU timed alone, and the tdc sweep in two passes
---------------------------------------------------------

Timed alone on this machine, a 20-cycle tdc run at tt takes the same time points and Newton iterations on the extracted TDC as on its schematic (7,306 and 7,529 accepted points), so the extracted netlist does not slow the tdc deck. A 12.5-cycle loop deck at tt took 123.7 CPU-s with the extracted TDC and 116.3 with the schematic, 6 % more. The same decks read far more in the CI trial of 46f2a62: a tdc run 1.63 CPU-s a cycle against 1.35 alone, a dco corner run 247 CPU-s against 200, and the whole tt loop 20.9 CPU-s a cycle against 15.1 in a ``signoff sim`` of the loop bench at tt with only small runs beside it. Eight copies of the 12.5-cycle loop deck side by side read 1.27 times their time alone, and a 40-cycle loop deck beside six dco runs 1.17 times, so no load made here explains the rest of the rise in CI. The whole tt loop also costs more a cycle as it runs. Alone, copies of its deck stopped at 300 and 600 ns took 252 and 493 CPU-s, 8.2 CPU-s a cycle, while the whole run, which stops about 945 ns in once lock has held 20 cycles, took 1393 CPU-s in the ``signoff sim`` above, so its last 34 cycles took about 26 CPU-s each. Lock comes at cycle 68, about 700 ns in. The cause of the rise is not measured yet.

Three cuts were made:

- The tdc bench reads its 2 ps grid in two passes (benches/tdc.sp). The first reads every third point and one past the end, 31 cycles from -84 to +96 ps of source error; the second reads the two points inside each interval of the first whose code changes, 16 cycles at tt, ss, ff and tt sample 5. A run at tt took 60 CPU-s alone against about 125 for the 90-cycle pass. The control section now writes the fb clock as a PWL source, because a pulse train can only slip evenly. On one draw, against the whole grid read as the first passes of three runs started 2 ps apart, every threshold of the two passes lies within one bin (ff and tt sample 5). At ff the PWL puts the grid 0.7 ps from where the pulse train put it, so five thresholds moved by about 1.4 ps and the INL read 0.53 LSB against 0.29; at tt the zero read +1.48 ps against -0.79 ps, one bin. measure/tdc.py fails where a threshold is left across an interval of the first pass. ngspice's alter takes under 1000 words, so one run holds at most 61 cycles, and the deck stops with an error beyond that.
- KLU in the tdc deck took 8 % less time over 20 cycles at tt. It was not kept before because it moved the INL by one bin (8.3); the two passes move the figures by as much.
- The loop bench's decks save only the vectors that they write and that their stop condition reads. A 40-cycle loop deck kept about 3,900 vectors, 1.8 GB, and took 401 CPU-s alone; with the save it keeps 0.6 GB and took 375 CPU-s. The whole tt loop with the save gave the same lock cycle (68), power (12.68 mW) and model agreement (16.52 %) as the CI trial of 46f2a62.

The comparisons above ran on copies of the deck assembled by hand, whose tt sample 5 drew other device values than signoff's run of the same sample (thresholds up to 7 ps from those of the CI trial of 46f2a62, where the nominal corners moved by at most a bin), while runs of one copy from three starts read every threshold within a bin of each other. signoff's own runs kept their draws: in the CI trial of 957c565 every tt sample read its step, INL and zero within a bin of the trial of 46f2a62, sample by sample.

``make tdc-dither`` read the dither step against the sweep's zero, which is only as fine as a 2 ps bin, and gave 1.18 ps a unit with the two passes. It now reads both zeros on a 0.5 ps grid, without dither and with both bits set, and gives 1.91 ps a unit at tt on the extracted TDC (run of 957c565), near the 1.97 ps of the static-dither reading in 9.4.

The CI trial of 957c565, alone on the machine with ../shared beside the clone, took 2275 s and summed 179.0 CPU-minutes of bench runs in signoff/foscholder.toml and 3.1 in signoff/tdc.toml, 182.1 in all, against 236.8 and 7.5 for 46f2a62. The tdc bench's eleven runs took 700 CPU-s against 1924, and signoff/tdc.toml's three 184 against 452. The loop bench's tt run took 1841 CPU-s against 2457, its whole-loop deck 1401 against 1924 (15.2 CPU-s a cycle against 20.9, and 1393 in the signoff sim above), and the dco bench 2453 against 2755. Those decks did not change but for the loop's saved vectors, so most of that is the host. Every figure outside the tdc bench read as in the trial of 46f2a62, the loop and model benches' own TDC sweeps included. That is 2.1 CPU-minutes over the 180 in all, and trials of the same work on this machine have differed by 13 to 25 %. The shares left are the loop bench (55.9 CPU-minutes, 30.7 of them in the tt run), the dco bench (40.9), the flow (31.3), the model bench (28.1), the tdc bench (11.7) and the divider (8.8). The model bench's decks and the DCO noise decks then got the same save as the loop's; run beside one other bench, the model bench at tt took 528 CPU-s against 574 in that trial and the loop bench at ss 634 against 678, with every figure the same. The CI trial of 73908fc, with those saves and otherwise the same work, took 2494 s and summed 183.8 and 3.5 CPU-minutes, 187.3 in all, with every figure as in the trial of 957c565: its model bench read 1794 CPU-s against 1688 and its whole-loop deck 1622 against 1401, so the host's spread from trial to trial is larger than the cut. A last trial of 5738c93, whose code is that of 73908fc, took 2989 s and summed 218.4 and 3.9 CPU-minutes (222.3) with every figure the same; in it pytest alone took 135 s against 97, and every bench read 15 to 20 % above the trial of 73908fc. Not tried yet: the loop and model benches' own TDC sweep (six runs of 74 cycles) in two passes, about 3 CPU-minutes, and the cause of the whole loop's dearer cycles after about 600 ns.

8.8 Flow stopped at its time-out
-------------------------------

The project's CI run of cf34448 ended with exit 2 after 6283 s. The flow bench had not finished at its 40-minute limit, so its six rows had no value. The pending row of model_agreement also had nothing left failing under it (7.15). That run printed 489.9 CPU-minutes of bench runs, against 220.5 in the run of c724686, and the benches that the change of the fine bank did not touch grew as much as those it did: tdc 34.3 CPU-minutes against 13.2, divider 19.9 against 9.9, model 95.6 against 34.4. In the trial of cf34448 on this machine, the flow ran beside seven spice runs. It routed in 1593 s, against 368 s alone (notes, flow on the controller), and it wrote its last report after 39 minutes. The tt loop's TDC sweep took 267 CPU-s against 74 expected, and its whole-loop deck 3194 against 940. A tdc run at tt alone took 128 CPU-s on the same day, against 60 in 8.7. So the host was about twice as slow as in the trials of 8.7, and eight runs side by side cost each about 1.6 to 2 times more again. The flow's limit is now 80 minutes, and pytest runs beside `signoff run`. The tt loop is started first, and it sets the wall time (81 minutes in the trial of cf34448, which took about 100 minutes in all).

In the trial of 9a19e7c, with pytest beside it, the flow finished in 49 minutes. The logic bench had finished 11 of its 15 cases when its 20-minute limit stopped it. The faults check then ran the bench again on its own, and that took most of the check's 579 s, which came after the 90 minutes of the spec runs. So the bench now runs its cases in four Icarus processes side by side. Alone it took 150 s of wall time and 590 CPU-s, and every case's record was the same as in one process (signoff sim of the logic bench). With the planted sign fault it failed cooling_ramp and coarse_bank_stuck in 161 s. signoff/tdc.toml now runs beside signoff/foscholder.toml, and its log is printed after. The sum of bench CPU still misses the 180 CPU-minutes by far, and no bench was cut for it.

8.9 CI past its two hours
-------------------------

The project's CI run of e3430e9 was stopped at its 7200 s limit during the spec runs of signoff/foscholder.toml, so it printed no row. In the trial of 7ce04dc (5000 s here), every run but four had ended by 3400 s. The tt loop ended at 4791 s, and the model bench's three runs, which signoff queues behind the twelve dco runs and the tdc runs, started near 3000 s and ended between 4651 and 4815 s. Both are chains of decks run one after another, and several decks in each chain need nothing from the one before. The loop bench now runs its TDC sweep beside the DCO fits, and its settling run and the divider's release beside the start checks and the loop. The model bench runs its TDC sweep beside its DCO decks, the tail calibrations of its two other temperatures side by side, and its two impulse-sensitivity decks and its two pushing decks side by side. Each deck copies its CPU time to a file of its own. No deck changed. A 10-cycle loop pilot at tt gave the TDC thresholds, settling run and model agreement of the trial of 7ce04dc, and the model bench gave its settings and DCO noise at tt and its tail codes and line weights at ff.

The first CI trial with these changes, of 424a59b, failed after 6070 s. pytest and signoff/tdc.toml ran there at nice 10, and a scratch copy of the whole tt loop shared the host for the first 26 minutes. Five of the nine dco corner runs passed their 30-minute limit, the flow took 68 minutes against its 80, and the tdc configuration's runs, starved by their priority, passed their 15-minute limit. Every model run stopped after its cold starts, because the tail codes kept the pool of their side-by-side decks, and the twin's first locked run, which holds them, could not be copied. The model run at tt made before that trial had been stopped before its cold starts, and no test copied the codes. The pool is no longer kept, and the test copies the codes. pytest and the other configurations run at the normal priority, signoff/tdc.toml takes at most two cores, and the dco and flow benches have 45 and 100 minutes.

The CI trial of 7b40167 passed in 5490 s, with every figure as in the trial of 7ce04dc, and it shows how little the order of the decks gains on this host. Its bench runs printed 609.0 CPU-minutes for signoff/foscholder.toml, against 509.8 for the same decks in the trial of 7ce04dc. The tt loop ended at 5224 s against 4791, its whole-loop deck reading 3532 CPU-s against 2822, and the model runs started near 3450 s and ended between 5097 and 5285 s. The tdc runs at tt, which no change touched, read 172 CPU-s against 139, so much of the rise is the host, and decks side by side read more CPU each than one after another. A segmented run of the whole tt loop's deck took 1630 accepted points a cycle and 3.7 Newton iterations a point over its first 200 ns, and the trial of 7ce04dc shows the same 1630 points in every cycle of the run, so the rise in cost a cycle noted in 8.6 is not in the number of points. Only fewer or shorter decks would give CI a wide margin, and no bench was cut.

9. Loop model and phase noise
=============================

9.1 Every charge kick read the same phase shift
-----------------------------------------------

The first impulse-sensitivity run gave a positive shift of about 10 mrad on every kick, and about 14 mrad even for kicks of zero charge. With kicks evenly spaced, a period fitted to the kicked run cannot be told apart from a shift on every kick, and the slow settling of the bias filled that gap. Each kick's shift is now read against an unkicked run with the same sources, with a step and one exponential recovery fitted to the edge delay. Kicks of twice the charge then give 2.00 times the shift.

9.2 Tail-current noise sets the DCO phase noise
-----------------------------------------------

The model bench of the CI run of 5da4b2b estimated the DCO's phase noise from the impulse sensitivity function and .noise at 24 bias points at -98.8 dBc/Hz at 1 MHz, at ss only, in band 3 at tail code 7 (schematic). An earlier version of this note gave -98.3 dBc/Hz at ss and -97.5 dBc/Hz at tt in band 13, which no CI run had produced. The README also said that the model added the estimate at every corner, while at tt and ff it used the plan's budget of -121 dBc/Hz. The tank and the pair alone gave -119.9 dBc/Hz. Almost all the rest was the noise of the beta multiplier and the tail mirror's reference diode, mirrored 55 to 100 times into the tail with nothing to filter it below the gate line's pole near 16 MHz. An RC between the reference diode and the mirror gates, with a switch across the resistor that is closed whenever the loop is not locked, now filters it (2.8). The model bench estimates the noise at every corner at the calibrated tail code and uses the estimate at every corner.

9.3 Tone response scattered by one noisy record
-----------------------------------------------

The first tone measurements of the model bench scattered by about 0.3 dB, so the peaking was mostly noise. Each tone is now averaged over records of 2^18 cycles until its scatter is under 1 %, with at most 24 records.

9.4 TDC dither step read three ways
-----------------------------------

The model's bandwidth depends strongly on the TDC's dither step, and three ways of reading it disagree at tt: the threshold shift under a static dither gives 1.97 ps a quarter-step unit, the output delay of the offset cell under the LFSR sequence gives 2.22 ps, and the flop decisions under a dither that changes every cycle give about 1.2 ps, poorly constrained. With 2.22 ps the bandwidth at tt is 2.14 MHz, and with 1.2 ps it would be 4.33 MHz. The model bench uses the offset cell's delay. The lower flop-based reading is not explained, and a fine sweep of the flop thresholds under a changing dither is still to be run.

9.5 Bandwidth read in the register defaults
-------------------------------------------

The model bench measured bandwidth, peaking and jitter in the default gains (Kp 21/64, Ki 2^-9), while the controller measures the loop gain in lock and loads scaled gains, so the rows described a loop that the chip never runs. A fine bank with 60 % more capacitance a code moved the bandwidth from 2.23 to 5.37 MHz in the defaults, though the controller had loaded Kp 10 to 11/64 for it. The bench now takes the gains from the twin's cold start after its measurement and measures the tone response and jitter in them. The runs of 2026-12-22 (signoff sim, schematic) load Kp 17/64 at tt, 19/64 at ss and 26/64 at ff, and give a bandwidth of 1.70, 1.82 and 2.34 MHz in place of 2.23, 2.01 and 1.82 MHz. So the gain measurement spreads the bandwidth over the corners rather than evening it out. The rows stay met. The cause was the measurement itself, which read the bin above zero rather than the dithered slope at lock (6.7 to 6.9).

9.6 A resume that never settled gave no figure
----------------------------------------------

With bit 3 of the tail mirror drawn at bit 1's width (tests/faults/tail_bit3_narrow.patch), the one-code tail push at ff lowered the DCO by 36 MHz, and nine of the resume cases did not come within 2 TDC steps before the 1000-cycle record ended. The bench then stopped with an error in place of a figure, so the faults check of the CI trial of commit 3e0b0ba saw a missing value at ff and did not count the fault as caught, although the same patch gave 7.45 µs at tt. A case that does not settle now enters the worst case as the least time it can take, the record less the 200 held cycles (8.0 µs), and the bench prints resume_us. With the patch the model bench at ff prints 8.0 µs (signoff sim of 2026-12-22, schematic).

9.7 Every loop figure at a tail code the calibration never picks
----------------------------------------------------------------

The loop and model benches ran the DCO at tail code 7, while the calibration picks 10 to 12 in the lock band over the corners and temperatures, and 9 to 14 at mid band (model bench of the CI trial of b7e4237). At ss the transistor DCO then ran at 0.38 V of swing, the cold start left out the calibration's own time, and the power row was read at the wrong current. The model, loop and noise decks now take the code of each corner, band and temperature from a calibration deck of their own (benches/tail_cal.sp), which follows the controller: mid band from TAIL_START, then the final band from TAIL_START again. The twin's amp_ok follows the same calibration, and its cold start grew by about 1.6 to 2.1 µs.

9.8 NaN in the noise tables at ff
---------------------------------

At ff ngspice 45 gave NaN for the channel noise of the bank switches that are on at Vds = 0 (53 devices, also at -39.9 °C), so the model bench stopped and the resume and ramp rows went unmeasured. These devices are now named and left out of the totals, and any other value that is not finite fails the run. At tt the same switches carry 5.4 % of the tank's loss noise, so the ff tank share reads slightly low.

