# foscholder

foscholder is the clock generator of a SKY130 system-on-chip. It is an integer-N all-digital PLL that locks a 3.2 GHz two-port transformer DCO to a 100 MHz reference at N = 32 and drives 1.6 GHz and 800 MHz into the clock tree, from a 1.8 V ±5 % supply over -40 to 125 °C.

The DCO is a cross-coupled NMOS pair with its drains on the primary of a 1:2 transformer and its gates on the secondary, run in the lower mode of the double-tuned resonator with ξ = 1 held by switched MIM banks on both windings. A TSPC chain divides it by 32, an eight-stage vernier TDC compares the feedback edge with the buffered reference, and a SystemVerilog controller closes a proportional-integral loop that drives the fine bank through a first-order sigma-delta.

```
 ref 100 MHz ──► ref buffer ──┬───────────────────► clk_ref (controller)
                              ▼
                 TDC, 8-stage vernier ── q[7:0] ──► controller (sequencer, calibrations, PI, gear,
                              ▲                      │ sigma-delta, lock, drift tracking, APB)
 fb 100 MHz ──────────────────┘                      │ coarse_th[30:0], fine_seg[9:0], tail[4:0]
                                                     ▼
 ÷2 ◄ ÷2 ◄ ÷2 ◄ ÷2 (800 MHz) ◄ ÷2 (1.6 GHz) ◄ CML→CMOS ◄ CML buffer ◄ primary ┐ DCO pair
 TSPC chain          │              │                                         │ xfmr 1:2, banks
                     ▼              ▼                                secondary ┘ tail DAC, bias
              clk800 driver   clk1600 driver                  amp_detect ── amp_ok ──► controller
```

The controller brings the loop up from reset in steps: the bias, the DCO at mid band with an amplitude calibration that raises the tail code until amp_detect reports the swing, a counter-based search of the 32 coarse bands, the calibration again in the final band, the divider's release, and the loop closed in two gear stages until lock. In lock it measures the loop gain with the TDC dither on and loads scaled gains, and it tracks temperature drift by a coarse swap whenever the fine code leaves 12 to 52. Standby keeps every code and the integrator's fraction, and resume starts from them.

## 1. Results

The figures below come from the schematic (no block is drawn yet) and, for the loop rows of the model bench, from the edge-by-edge loop model with its blocks measured on the schematic at the corner. They come from a CI trial, `.ci/run` in a fresh clone of commit 8d042e0 with an empty HOME, which runs `signoff run signoff/foscholder.toml`. Where a row is held at -40, 27 and 125 °C, the worst value or the range over the three temperatures is given, as the last column says. The results are given in the following table.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | at most 3.12 | 2.884 | 2.706 | 3.083 | dco, three temperatures, worst |
| DCO highest frequency (GHz) | at least 3.28 | 3.511 | 3.328 | 3.714 | dco, three temperatures, worst |
| Least band overlap (%) | at least 30 | 61.6 | 61.9 | 61.3 | dco, three temperatures, worst |
| Least band overlap, 3 mismatch samples (%) | at least 30 | 61.6 | | | dco, tt samples 1 to 3 |
| Lower mode after a restart in every band | 1 | 1 | 1 | 1 | dco, three temperatures |
| Pair peak drain-source voltage (V) | at most 2.0 (project row) | 1.351 | 1.384 | 1.307 | dco, three temperatures, worst |
| Pair peak drain-gate voltage (V) | at most 2.0 (project row) | 1.798 | 1.848 | 1.827 | dco, three temperatures, worst |
| Calibrated primary swing over bands, least to greatest (V) | | 0.653 to 0.851 | 0.596 to 0.861 | 0.651 to 0.868 | dco, three temperatures |
| Swing in the lock band, calibrated at the other temperature end (V) | | 0.728 to 0.775 | 0.750 to 0.811 | 0.718 to 0.787 | dco, three temperatures |
| Coarse step over fine LSB | | 23.15 to 23.44 | 23.05 to 23.20 | 22.93 to 23.24 | dco, three temperatures |
| TDC step (ps) | at most 15 at ss | 9.48 | 11.16 | 8.32 | tdc, own temperature |
| TDC INL (LSB) | at most 1 at ss | 0.21 | 0.33 | 0.38 | tdc, own temperature |
| TDC step, 8 mismatch samples, worst (ps) | at most 15 | not met (sample 3 unmeasured, others 11.20 at most) | | | tdc, tt samples 1 to 8 |
| TDC INL, 8 mismatch samples, worst (LSB) | at most 1 | 1.08 (not met, sample 3 unmeasured) | | | tdc, tt samples 1 to 8 |
| Divider highest frequency (GHz) | at least 3.6 (project row) | 4.0 | 4.0 | 4.0 | divider, three temperatures, swept to 4.0 GHz |
| 1.6 GHz output duty (%) | 45 to 55 (project row) | 48.4 to 50.1 | 48.2 to 50.4 | 48.5 to 49.8 | divider, three temperatures |
| 800 MHz output duty (%) | 45 to 55 (project row) | 49.6 to 50.2 | 49.4 to 50.0 | 49.7 to 50.2 | divider, three temperatures |
| Closed loop locked on transistors | 1 at tt | 1 (lock at cycle 67) | | | loop, tt, 130 cycles |
| Settling run locked | 1 | 1 (cycle 67) | 1 (cycle 65) | 1 (cycle 69) | loop |
| Ten transistor cycles count 32 | 1 | 1 | 1 | 1 | loop |
| Ten transistor cycles correct with the right sign | 1 | 1 | 1 | 1 | loop |
| Model against transistors, phase step (%) | at most 20 | 18.96 | 4.25 | 15.91 | loop, model and schematic |
| Closed-loop power, analog top (mW) | at most 30 at tt | 10.49 | | | loop, tt, last 50 cycles |
| Loop bandwidth (MHz) | 0.7 to 2.5 | 1.70 | 1.82 | 2.34 | model, in the measured gains |
| Jitter peaking (dB) | at most 1.5 | 0.56 | 0.58 | 0.25 | model, in the measured gains |
| Integrated jitter, 10 kHz to 50 MHz (ps, estimate) | at most 2.5, stretch 2.0, at ss | | 1.83 | | model |
| Cold start to lock (µs) | at most 40 | 32.53 | 32.29 | 32.75 | model, 8 start phases |
| Resume after standby and a 20 °C shift (µs) | at most 4 | 1.98 | 1.58 | 1.20 | model |
| Lock drops over a -40 to 125 °C ramp in 10 ms | 0 | 0 | 0 | 0 | model, ratio at 0.85, 1 and 1.15 times |
| Failed logic cases | 0 | 0 | | | logic, 15 cases |
| Reference out of range flagged | 1 | 1 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

The own temperatures of the corners are 27 °C (tt), 125 °C (ss) and -40 °C (ff). The closed-loop power is the supply of the whole analog top, the reference buffer and amp_detect included. The controller's own power is not in it, because the controller has not been through the flow yet. The jitter is an estimate: ngspice's devices are silent in a transient, so the DCO's phase noise comes from the impulse sensitivity function and `.noise` at the cycle's bias points, and the loop model adds it as seeded noise. The loop rows of the model are measured in the gains that the controller's twin measures and loads after a cold start (Kp 17/64 at tt, 19/64 at ss and 26/64 at ff).

The closed loop on transistors at tt starts from the enabled operating point with the controller's start codes held from time zero, releases the divider on the fifth reference edge, and runs 130 reference cycles after it with the TDC dither on. The first feedback edge came 29.92 ps after the reference edge, and lock was declared at cycle 67 and held to the end of the run, with the last 20 errors within 6.06 ps and an in-loop TDC zero of -1.03 ps. The lock transient of that run is plotted below, with the TDC code under the phase error.

![Lock transient at tt](doc/lock_transient_tt.png)

The phase noise of the loop model at ss, by source, is plotted below (model bench at ss, blocks on the schematic). The plot is of one lock fraction, and the jitter row takes the worst of a sweep of the fraction.

![Phase noise by source at ss](doc/phase_noise_ss.png)

The loop at ss and ff and off the corners is described in doc/loop_corners.rst. The DCO's phase noise is set by the noise of the tail reference, -98.3 dBc/Hz at 1 MHz at ss against a budget of -121 dBc/Hz (doc/failures.rst, 9.2). The jitter row is met with it, but the filter that is to bring it down is not built. In mismatch sample 2 of the dco bench the calibrated swing falls to 0.471 V, below the 0.56 V at which the divider bench drives the chain (doc/failures.rst, 2.7). Two mismatch rows of the TDC are not met on the present draw of samples and stand in signoff/pending with their figures (doc/failures.rst, 5.5). The flow rows, standby and the drawn TDC are not built yet and stand in signoff/pending too.

Three planted faults show that the rows can fail. Each is a patch that the faults check applies to a copy of the project: a swapped sign of the integrator's move at a coarse swap (caught by the logic bench), the clock driver's skew put on the wrong device (caught by the 1.6 GHz duty row) and bit 3 of the tail mirror drawn at bit 1's width (caught by the resume row of the model).

## 2. Use

Two commands do all the set-up on a fresh machine (Debian with the machine's EDA tools and the `signoff` command) and run the work. The first runs the main job, the closed loop on transistors at the typical corner. It always writes doc/lock_transient_tt.png and prints the loop's figures and sign-off table, and it exits non-zero when a loop row is missed or not measured. The second passes the tests: pytest, then `signoff run` on every configuration in signoff/, then it prints signoff/pending and the wall and CPU time of each bench run.

```
make loop
make test
```

`.ci/run` calls `make test` and prints its own wall time. The CI trial of section 1 took 2742 s on 8 cores, against an aim of 30 minutes, and ended SIGNOFF OPEN with the three planted faults caught. Its bench runs printed 154.9 CPU-minutes, and the faults check's reruns another 22.2 (read from the cpu_s of each rerun), 177.1 in all, read while up to eight runs shared the cores. That is just inside the 180 CPU-minutes that keep CI within its 120-minute limit on a 2-core machine. The dco bench takes the largest share (73.7 CPU-minutes for its 12 runs), and the whole loop at tt, at 26 CPU-minutes in one run, sets the wall time.

Longer runs are make targets outside CI, each with its results recorded in doc/loop_corners.rst. `make loop-ss` and `make loop-ff` run the whole transistor loop at ss and ff (about 130 cycles at 9 to 12 CPU-seconds each), `make loop-crossings` runs the settling run and ten cycles off the corners, and `make loop-pilot` runs a 10-cycle loop to time a change of the deck. Every target first runs `.ci/setup`, which installs the Debian and PyPI packages the project uses (numpy, numba, cocotb, gdstk, matplotlib, pytest).

## 3. Sign-off

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits (signoff/foscholder.limits.toml, a copy of the locked limits). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and that list is printed by every CI run.

## 4. Layout of the sources

The sources are arranged as in the following table.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents divider, clock_path and foscholder_analog |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the command benches of the loop, the loop model and the logic (cocotb), and the d_cosim wrapper |
| measure/ | the figures taken from bench waveforms |
| model/ | the edge-by-edge loop model with the bit-true twin of the controller, the resonator calculation and the sizing-table generator |
| tables/ | gm/ID, delay and MIM tables, generated by model/gmid_tables.py |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ and the planted faults in tests/faults/ |
