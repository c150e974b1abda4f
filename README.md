# foscholder

foscholder is the clock generator of a SKY130 system-on-chip. It is an integer-N all-digital PLL that locks a 3.2 GHz two-port transformer DCO to a 100 MHz reference at N = 32 and drives 1.6 GHz and 800 MHz into the clock tree, from a 1.8 V ±5 % supply over -40 to 125 °C.

The DCO is a cross-coupled NMOS pair with its drains on the primary of a 1:2 transformer and its gates on the secondary, run in the lower mode of the double-tuned resonator with ξ = 1 held by switched MIM banks on both windings. The fine bank on the primary is 63 unit cells, each a MIM pair with its own switch, resistors and wires, wired as lines of 1, 2 and 4 units and seven thermometer lines of 8, so that every line's weight is in proportion to its count at every corner. The tail current is mirrored from a beta-multiplier reference through an RC filter, whose resistor is bypassed whenever the loop is not locked. A TSPC chain divides it by 32, an eight-stage vernier TDC compares the feedback edge with the buffered reference, and a SystemVerilog controller closes a proportional-integral loop that drives the fine bank through a first-order sigma-delta.

```
 ref 100 MHz ──► ref buffer ──┬───────────────────► clk_ref (controller)
                              ▼
                 TDC, 8-stage vernier ── q[7:0] ──► controller (sequencer, calibrations, PI, gear,
                              ▲                      │ sigma-delta, lock, drift tracking, APB)
 fb 100 MHz ──────────────────┘                      │ coarse_th[30:0], fine_seg[9:0], tail[4:0], tail_fast
                                                     ▼
 ÷2 ◄ ÷2 ◄ ÷2 ◄ ÷2 (800 MHz) ◄ ÷2 (1.6 GHz) ◄ CML→CMOS ◄ CML buffer ◄ primary ┐ DCO pair
 TSPC chain          │              │                                         │ xfmr 1:2, banks
                     ▼              ▼                                secondary ┘ tail DAC with filter, bias
              clk800 driver   clk1600 driver                  amp_detect ── amp_ok ──► controller
```

The controller brings the loop up from reset in steps: the bias, the DCO at mid band with an amplitude calibration that raises the tail code until amp_detect reports the swing, a counter-based search of the 32 coarse bands, the calibration again in the final band, the divider's release, and the loop closed in two gear stages until lock. The loop core (TDC sample, gain tables, integrator and sigma-delta) runs on the falling edge of the reference, so the fine code changes 1.5 reference cycles after the edge it answers. In lock the controller measures the loop gain that the dithered loop sees, by correlating a pseudo-random phase offset of half a fine LSB with the TDC error over 32,768 cycles (327.7 µs) without opening the loop, and loads Kp and Ki scaled from it. The TDC dither is on from reset. The controller tracks temperature drift by a coarse swap whenever the fine code leaves 12 to 52. Standby keeps every code and the integrator's fraction, and resume starts from them. The controller's output tail_fast bypasses the tail filter in every state but lock.

## 1. Results

The TDC is drawn, and every bench that holds it (tdc, loop and model) simulates its extracted netlist, with wiring capacitance and no wire resistance. Every other block is simulated from its schematic. The loop rows of the model bench come from the edge-by-edge loop model with its blocks measured at the corner, the TDC's thresholds on its extracted netlist. The figures come from a CI trial, `.ci/run` in a fresh clone of commit 7b40167 with an empty HOME, which runs `signoff run signoff/foscholder.toml` and `signoff run signoff/tdc.toml` side by side, with pytest beside them. The trial of 7ce04dc, whose decks are the same, gave every figure the same. Against the trial of c724686, the fine bank's lines are built of unit cells, the dco bench weighs fine lines 0 to 3, and the model bench takes each line's weight from its own DCO decks and moves the die in lock. So the dco, loop and model figures differ from that trial. The RTL, the flow and the tdc, divider, duty and tail DAC decks did not change, and their figures read as in that trial. Every loop and model figure is taken at the tail code that the amplitude calibration picks, emulated on transistors in each bench's own decks (11 in the lock band at tt, ss and ff, each at the corner's own temperature). Where a row is held at -40, 27 and 125 °C, the worst value or the range over the three temperatures is given, as the last column says. The results are given in the following table.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | at most 3.12 | 2.874 | 2.691 | 3.078 | dco, three temperatures, worst |
| DCO highest frequency (GHz) | at least 3.28 | 3.489 | 3.308 | 3.694 | dco, three temperatures, worst |
| Least band overlap (%) | at least 30 | 60.6 | 65.6 | 55.6 | dco, three temperatures, worst |
| Least band overlap, 3 mismatch samples (%) | at least 30 | 62.5 | | | dco, tt samples 1 to 3, one calibrated code |
| Lower mode after a start from rest in every band | 1 | 1 | 1 | 1 | dco, three temperatures |
| Pair peak drain-source voltage (V) | at most 2.0 (project row) | 1.342 | 1.391 | 1.317 | dco, three temperatures, worst |
| Pair peak drain-gate voltage (V) | at most 2.0 (project row) | 1.729 | 1.654 | 1.837 | dco, three temperatures, worst |
| Pair peak drain-source and drain-gate voltage, 3 mismatch samples (V) | at most 2.0 (project rows) | 1.362, 1.696 | | | dco, tt samples 1 to 3 |
| Calibrated primary swing over bands, least to greatest (V) | | 0.677 to 0.768 | 0.634 to 0.710 | 0.736 to 0.876 | dco, three temperatures |
| Mid-band calibrated swing, 3 mismatch samples (V) | | 0.644 to 0.722 | | | dco, tt samples 1 to 3 |
| Coarse step over fine LSB | | 23.02 to 23.34 | 20.73 to 20.92 | 25.88 to 26.12 | dco, three temperatures |
| Fine line weights, lines 0 to 3 (mean fine LSB) | | 1.056, 2.107, 4.155, 8.219 | 1.057, 2.099, 4.161, 8.240 | 1.047, 2.084, 4.146, 8.200 | dco, mid band, 27 °C; -40 and 125 °C within 0.07 |
| Fine DNL, worst step (LSB) | at most 0.5 (project row) | 0.100 | 0.086 | 0.100 | dco, mid band, three temperatures, worst |
| Fine line weights in the model, lines 0 to 3 (mean fine LSB) | | 1.000, 2.001, 3.999, 8.000 | 1.033, 1.972, 3.970, 8.004 | 1.023, 2.022, 4.019, 7.991 | model, lock band, 27 °C; -40 and 125 °C within 0.02 |
| Tail DAC worst step (LSB) | at most 0.5 (project row) | 0.015 | 0.022 | 0.013 | tail_dac, three temperatures, worst |
| TDC step (ps) | at most 15 at ss | 10.06 | 12.05 | 8.07 | tdc, own temperature, extracted TDC |
| TDC INL (LSB) | at most 1 at ss | 0.26 | 0.19 | 0.29 | tdc, own temperature, extracted TDC |
| TDC step, 8 mismatch samples, worst (ps) | at most 15 | 10.90 | | | tdc, tt samples 1 to 8, extracted TDC |
| TDC INL, 8 mismatch samples, worst (LSB) | at most 1 | 1.36 (missed) | | | tdc, tt samples 1 to 8, extracted TDC |
| TDC step on the drawn TDC (ps) | at most 15 | 10.06 | 12.05 | 8.07 | tdc.toml, extracted TDC, reference buffer and divider stage on their schematics |
| TDC area (µm²) | | 3213.1 | | | tdc.toml, LVS (193.5 x 16.6 µm) |
| Divider highest frequency (GHz) | at least 3.6 (project row) | 4.0 | 4.0 | 4.0 | divider, three temperatures, swept to 4.0 GHz |
| 1.6 GHz output duty (%) | 45 to 55 (project row) | 48.4 to 50.1 | 48.2 to 50.4 | 48.5 to 49.8 | duty, three temperatures |
| 800 MHz output duty (%) | 45 to 55 (project row) | 49.6 to 50.2 | 49.4 to 50.0 | 49.7 to 50.2 | duty, three temperatures |
| Closed loop locked on transistors | 1 at tt | 1 (lock at cycle 69) | | | loop, tt, until lock has held 20 cycles |
| Settling run locked | 1 | 1 (cycle 69) | 1 (cycle 69) | 1 (cycle 68) | loop |
| Ten transistor cycles count 32 | 1 | 1 | 1 | 1 | loop |
| Ten transistor cycles correct with the right sign | 1 | 1 | 1 | 1 | loop |
| Ten-cycle start, in TDC steps above the dithered zero (first code) | | 2.56 (6) | 2.55 (6) | 2.57 (6) | loop |
| Model against transistors, phase step (%) | at most 20 | 9.33 | 5.77 | 15.98 | loop, model and transistors |
| Closed-loop power, analog top (mW) | at most 30 at tt | 12.68 | | | loop, tt, the 20 cycles held in lock, tail code 11 |
| DCO phase noise at 1 MHz (dBc/Hz, estimate) | | -123.1 | -122.6 | -124.2 | model, lock band, calibrated tail code |
| Loop bandwidth at the lock point (MHz) | | 1.60 | 1.77 | 1.64 | model, in the measured gains, at the corner's own temperature |
| Loop bandwidth, least margin of the lock point and the moves in lock (MHz) | 0.7 to 2.5 | 1.75 | 1.96 | 1.40 | model, full tone sweeps where the moves screen widest, narrowest and most peaked |
| Loop bandwidth over the TDC's eight mismatch draws (MHz) | 0.7 to 2.5 | | | 1.58 to 1.81 | model, make model-mismatch-ff (doc/model_mismatch_ff.rst) on the TDC's schematic before it was drawn, not CI and not run again |
| Loaded Kp over 5 seeds (min to max /64, rms spread) | | 13 to 13, 0.0 % | 13 to 13, 0.0 % | 12 to 13, 3.3 % | model, 32,768 cycles a measurement |
| Jitter peaking (dB) | at most 1.5 | 0.65 | 0.72 | 0.92 | model, highest of the lock point and the moves in lock |
| Integrated jitter, 10 kHz to 50 MHz (ps, estimate) | at most 2.5, stretch 2.0, at ss | | 1.27 | | model |
| Integrated jitter while the gain is measured (ps, estimate) | under 2.0 at ss (stretch) | 1.28 | 1.65 | 0.95 | model, preset gains with the measurement's offset, 327.7 µs after the first lock |
| Cold start to lock (µs) | at most 40 | 34.66 | 33.91 | 34.53 | model, 8 start phases, calibration included |
| Resume after standby and a 20 °C shift (µs) | at most 4 | 2.56 | 2.53 | 2.74 | model |
| Lock drops over a -40 to 125 °C ramp in 10 ms | 0 | 0 | 0 | 0 | model, ratio at 0.85, 1 and 1.15 times |
| Failed logic cases | 0 | 0 | | | logic, 15 cases in four Icarus processes |
| Reference out of range flagged | 1 | 1 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |
| Routing, DRC and antenna violations of the controller | 0 | 0 | | | flow, sky130hd |
| Timing derate (%) | at least 5 | 5 | | | flow |
| Setup slack at the slow and fast corner (ns) | at least 0 | -0.203 (missed), 1.835 | | | flow, ss_100C_1v60 and ff_n40C_1v95, 1.5-cycle loop core |
| Hold slack at the slow and fast corner (ns) | at least 0 | 0.291, 0.041 | | | flow |

The own temperatures of the corners are 27 °C (tt), 125 °C (ss) and -40 °C (ff). The closed-loop power is the supply of the whole analog top, the reference buffer and amp_detect included, at the calibrated tail code. The controller's own power is not in it. The jitter and the DCO's phase noise are estimates: ngspice's devices are silent in a transient, so the DCO's phase noise comes from the impulse sensitivity function and `.noise` at the cycle's bias points, at every corner, and the loop model adds it as seeded noise at every corner. Tank and pair alone give -126.5, -124.5 and -128.8 dBc/Hz at 1 MHz at tt, ss and ff, so the filtered tail reference adds 1.9 dB at ss, 3.4 dB at tt and 4.6 dB at ff. The loop rows of the model are measured in the gains that the controller's twin measures and loads after a cold start (Kp 13/64 at tt and ss and 12/64 at ff, all with Ki 2^-9), with the TDC dither on as it is from reset.

The model's DCO has a weight for each fine line. The model bench reads them in its own DCO decks, in the lock band at -40, 27 and 125 °C, by switching each line alone from the lock code and reading the base code before and after, so that the tank's slow drift is taken out. The dco bench reads lines 0 to 3 in the mid band at every corner and temperature, from fine codes 0, 1, 2, 4, 8 and 63. Its read is not corrected for drift, so its thermometer step reads 0.90 to 0.99 of the mean LSB, where AC runs of the bank alone give exactly 1 : 2 : 4 : 8 (doc/failures.rst, 2.20). After the gains are loaded, the model bench moves the die's temperature in lock at 16.5 °C a millisecond, from the corner's own temperature toward each end of the range. The move ends at the end of the range, or where the lock code reaches the edge of the drift window (12 or 52). The loop stops at every lock code k + 0.5 on the way, so that every kind of code boundary is visited, and a phase-step screen is run there. The full tone sweep is run where the screen reads widest, narrowest and most peaked. The bandwidth row takes the least margin to 0.7 and 2.5 MHz over the lock point and those sweeps, and the peaking row the highest. In this trial every move ran to the end of the range with no lock drop: at tt 10 stops toward -40 °C and 13 toward 125 °C, at ss 21 stops from 125 to -40 °C, and at ff 20 stops from -40 to 125 °C. The least margin fell at -38.5 °C and code 47.5 at tt (1.745 MHz), at -33.5 °C and code 50.5 at ss (1.956 MHz), and at +78.8 °C and code 23.5 at ff (1.395 MHz).

The closed loop on transistors at tt starts from the enabled operating point with the controller's start codes held from time zero, releases the divider on the fifth reference edge, and runs with the TDC dither on until lock has held 20 reference cycles, at most 130 after the release. The reference edges from the first compared one on are moved so that the first error is 2.5 TDC steps above the zero that the first cycle's dither sets (28.49 ps). Lock was declared at cycle 69 and held to the end of the run, with a final error of 6.24 ps over the last 20 cycles and an in-loop TDC zero of -2.07 ps. The lock transient of that run is plotted below, with the TDC code under the phase error.

![Lock transient at tt](doc/lock_transient_tt.png)

The phase noise of the loop model at ss, by source, is plotted below (model bench at ss in the CI trial of this section, TDC extracted, other blocks on the schematic). The plot is of one lock fraction, and the jitter row takes the worst of a sweep of the fraction.

![Phase noise by source at ss](doc/phase_noise_ss.png)

The loop at ss and ff and off the corners is described in doc/loop_corners.rst. The tail reference is now filtered by an RC with a bypass switch that the controller closes whenever the loop is not locked (doc/failures.rst, 2.8 and 9.2). amp_detect is sized for matching, so three tt mismatch samples calibrate the mid band to 0.644 to 0.722 V in the CI trial of section 1, where they gave 0.47 to 0.71 V before it was sized for matching (2.7). The TDC's flops and lines are sized for matching (5.6). On the drawn TDC the step over mismatch is met, but sample 5 of the eight tt samples gives 1.36 LSB of INL (1.22 LSB in the trial of 46f2a62, one sweep bin apart), so the row tdc_inl_mismatch stands in signoff/pending with three recorded attempts (5.12). The tdc bench reads its 2 ps grid in two passes, every third point and then the two points inside each interval whose code changes, which reads every threshold within one bin of a pass over every point in about half the cycles (8.7). The flow bench takes the controller through the stock OpenROAD flow on sky130hd (flow/, `make flow`) and times it at the slow and fast Liberty corners with a 5 % derate, each corner alone. The routed controller has no routing, DRC or antenna violation and meets hold, but it misses setup at the slow corner by 0.203 ns, so that row stands in signoff/pending (doc/failures.rst, 6.12). The flow's own `make lvs` target fails as installed, and no bench or check depends on it. Standby is not built yet and stands in signoff/pending.

The TDC is drawn by layout/tdc.py (gdstk), which writes build/gds/tdc.gds; `make test` builds it from source before `signoff run`, and the GDS is never committed. The eight stages are drawn alike by one loop, and dummy poly and met2 match every feedback tap and mid to its reference twin, within 0.08 fF for the taps and 0.06 fF for the mids in the extracted netlist (`make tdc-balance`). signoff/tdc.toml passes DRC (the kit's KLayout deck and Magic's rules), LVS (270 devices, 15 ports) and extraction (624.3 fF of wiring) on the 193.5 x 16.6 µm cell (3213.1 µm²). Its row tdc_step_drawn is met at tt, ss and ff (8.07 to 12.05 ps), but it stands in signoff/pending, because the reference buffer and divider stage that drive the TDC in its bench are not drawn. doc/tdc_imbalance_ss.rst records the step and zero at ss with 2 fF added on every feedback tap or every reference tap, on the extracted TDC. The layout is plotted below (`make layout-plot`).

![Layout of the TDC](doc/tdc_layout.png)

Four planted faults show that the rows can fail. Each is a patch that the faults check applies to a copy of the project: a swapped sign of the integrator's move at a coarse swap (caught by the logic bench), the clock driver's skew put on the wrong device (caught by the 1.6 GHz duty row, 58.4 % at ss and 125 °C) bit 3 of the tail mirror drawn at bit 1's width (caught by the tail DAC's step row, 7.7 LSB) and, in signoff/tdc.toml, every feedback tap of the TDC drawn the long way round over met3, about 1.9 fF more on each (caught by tdc_step_drawn, 16.35 ps at ss).

## 2. Use

Two commands do all the set-up on a fresh machine (Debian with the machine's EDA tools and the `signoff` command) and run the work. The first runs the main job, the closed loop on transistors at the typical corner. It always writes doc/lock_transient_tt.png and prints the loop's figures and sign-off table, and it exits non-zero when a loop row is missed or not measured. The second passes the tests: pytest beside `signoff run` on every configuration in signoff/, then it prints the wall and CPU time of each bench run and signoff/pending.

```
make loop
make test
```

`.ci/run` calls `make test`, which builds the TDC's GDS and then runs pytest beside `signoff run` on signoff/foscholder.toml and signoff/tdc.toml (the latter on at most two cores), all three at once, and it prints its own wall time. The loop and model benches run each deck that needs nothing from the deck before it beside that deck, each in its own ngspice process. The CI trial of section 1 took 5490 s on 8 cores, with nothing else running and ../shared beside the clone. Both configurations ended SIGNOFF OPEN, with the four planted faults caught and the lock check passed, and pytest passed 979 tests with 1 expected failure. Its bench runs printed 609.0 CPU-minutes for signoff/foscholder.toml and 8.7 for signoff/tdc.toml, 617.7 in all. That is far over the 180 CPU-minutes that keep CI within its 120-minute limit on a 2-core machine (doc/failures.rst, 8.6 to 8.9). The same decks read 509.8 and 8.1 in the trial of 7ce04dc, and a tdc run at tt 172 CPU-s against 139, so the host read slower again. The tt loop ended last, at 5224 s, and the model bench's runs, which signoff starts after the dco and tdc runs, between 5097 and 5285 s. The dco bench took the largest share (190.9 CPU-minutes for its 12 runs), then the loop bench (163.0, 84.4 of them in the tt run), the model bench (119.9), the flow (65.4 on two threads), the tdc bench (32.5), the divider (18.9) and the logic bench (16.3 in four processes). `make loop` prints a line as each of its decks starts, with the CPU time it is expected to take.

Longer runs are make targets outside CI, each with its results recorded in doc/: `make loop-ss` and `make loop-ff` run the whole transistor loop at ss and ff (until lock has held 20 cycles, at most 130, at 9 to 12 CPU-seconds a cycle), `make loop-crossings` runs the settling run and ten cycles off the corners, `make loop-pilot` runs a 10-cycle loop to time a change of the deck, `make dco-ramp` runs the lock band at the tail code calibrated at the other end of the temperature range, `make dco-mismatch-ss` runs the dco bench's mismatch samples at ss and 125 °C, `make tdc-dither` reads the TDC's dither step at tt between two zeros on a 0.5 ps grid (1.91 ps a unit on the extracted TDC, doc/failures.rst 8.7), `make model-gain-spread` runs the model bench's spread of the loaded gain over 20 seeds at tt, ss and ff and writes doc/gain_spread.rst (not run yet; CI prints the spread over 5 seeds), and `make model-mismatch-ff` runs the model bench at ff with the thresholds of each of the tdc bench's eight mismatch draws and writes doc/model_mismatch_ff.rst. `make tdc-imbalance` runs the tdc bench at ss with 2 fF added on every feedback tap, on every reference tap and on neither, and writes doc/tdc_imbalance_ss.rst. `make tdc-balance` sums the extracted wire of every tap and mid of the two lines, and `make layout-plot` draws doc/tdc_layout.png from the built GDS. Every target first runs `.ci/setup`, which installs the Debian and PyPI packages the project uses (numpy, numba, cocotb, gdstk, matplotlib, pytest).

## 3. Sign-off

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits (signoff/foscholder.limits.toml, a copy of the locked limits). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and that list is printed by every CI run.

## 4. Layout of the sources

The sources are arranged as in the following table.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents divider, clock_path and foscholder_analog |
| layout/ | the TDC's layout script (gdstk) and the picture of a drawn cell |
| rtl/ | the controller in SystemVerilog |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow, and its timing script |
| benches/ | ngspice decks, the command benches of the loop, the loop model and the logic (cocotb), and the d_cosim wrapper |
| measure/ | the figures taken from bench waveforms |
| model/ | the edge-by-edge loop model with the bit-true twin of the controller, the resonator calculation and the sizing-table generator |
| tables/ | gm/ID, delay and MIM tables, generated by model/gmid_tables.py |
| signoff/ | sign-off configurations of the clock generator and of the drawn TDC, locked limits and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ and the planted faults in tests/faults/ |
