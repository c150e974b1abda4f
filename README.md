# foscholder

foscholder is the clock generator of a SKY130 system-on-chip. It is an integer-N all-digital PLL that locks a 3.2 GHz two-port transformer DCO to a 100 MHz reference at N = 32 and drives 1.6 GHz and 800 MHz into the clock tree, from a 1.8 V ±5 % supply over -40 to 125 °C.

The DCO is a cross-coupled NMOS pair with its drains on the primary of a 1:2 transformer and its gates on the secondary, run in the lower mode of the double-tuned resonator with ξ = 1 held by switched MIM banks on both windings. A TSPC chain divides it by 32, an eight-stage vernier TDC compares the feedback edge with the buffered reference, and a SystemVerilog controller closes a proportional-integral loop that drives the fine bank through a first-order sigma-delta.

```
 ref 100 MHz ──► ref buffer ──┬───────────────────► clk_ref (controller)
                              ▼
                 TDC, 8-stage vernier ── q[7:0] ──► controller (PI, gear, sigma-delta, lock)
                              ▲                          │ coarse_th[30:0], fine_seg[9:0], tail[4:0]
 fb 100 MHz ──────────────────┘                          ▼
 ÷2 ◄ ÷2 ◄ ÷2 ◄ ÷2 (800 MHz) ◄ ÷2 (1.6 GHz) ◄ CML→CMOS ◄ CML buffer ◄ primary ┐ DCO pair
 TSPC chain          │              │                                         │ xfmr 1:2, banks
                     ▼              ▼                                secondary ┘ tail DAC, bias
              clk800 driver   clk1600 driver
```

## 1. Results

The figures below come from the schematic (no block is drawn yet). The DCO, TDC and divider figures come from a CI trial, `.ci/run` in a fresh clone of commit fe0deeb, which runs `signoff run signoff/foscholder.toml`. Where a row is held at -40, 27 and 125 °C, the worst value over the three temperatures is given. The loop figures come from `make loop` on the same commit (`signoff sim signoff/foscholder.toml loop --corner tt`), and the CI trial repeated them. The results are given in the following table.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | at most 3.12 | 2.870 | 2.682 | 3.079 | dco, three temperatures |
| DCO highest frequency (GHz) | at least 3.28 | 3.512 | 3.319 | 3.729 | dco, three temperatures |
| Least band overlap (%) | at least 30 | 60.2 | 59.4 | 60.3 | dco, three temperatures |
| Least band overlap, 3 mismatch samples (%) | at least 30 | 60.9 | | | dco, tt samples 1 to 3 |
| Lower mode after a restart in every band | 1 | 1 | 1 | 1 | dco, three temperatures |
| Pair peak drain-source voltage (V) | at most 2.0 (project row) | 1.300 | 1.307 | 1.300 | dco, three temperatures |
| Pair peak drain-gate voltage (V) | at most 2.0 (project row) | 1.504 | 1.151 | 1.877 | dco, three temperatures |
| Primary swing, differential peak, least to greatest over bands (V) | | 0.319 to 0.752 | 0.197 to 0.503 | 0.523 to 0.985 | dco, three temperatures, tail code 7 |
| TDC step (ps) | at most 15 at ss | 9.48 | 11.16 | 8.32 | tdc, own temperature |
| TDC INL (LSB) | at most 1 at ss | 0.21 | 0.33 | 0.38 | tdc, own temperature |
| TDC zero, threshold between codes 3 and 4 (ps) | | 0.63 | 1.21 | -2.64 | tdc, own temperature |
| TDC step, 8 mismatch samples, worst (ps) | at most 15 | not met (sample 3 unmeasured, others 11.20 at most) | | | tdc, tt samples 1 to 8 |
| TDC INL, 8 mismatch samples, worst (LSB) | at most 1 | 1.08 (not met, sample 3 unmeasured) | | | tdc, tt samples 1 to 8 |
| Divider highest frequency (GHz) | at least 3.6 (project row) | 4.0 | 4.0 | 4.0 | divider, three temperatures, swept to 4.0 GHz |
| 1.6 GHz output duty (%) | 45 to 55 (project row) | 48.3 to 50.1 | 48.0 to 50.4 | 48.5 to 49.8 | divider, three temperatures |
| 800 MHz output duty (%) | 45 to 55 (project row) | 49.6 to 50.2 | 49.4 to 50.0 | 49.7 to 50.2 | divider, three temperatures |
| Divider release to first feedback edge (ns) | | 9.99 | 10.19 | 9.87 | divider, three temperatures |
| Closed loop locked on transistors | 1 at tt | 1 (lock at cycle 68) | | | loop, tt, 130 cycles |
| Start error, first feedback edge after the reference edge (ps) | 20 to 40 aimed | 29.98 | | | loop, tt |
| In-loop TDC zero, from the recorded codes (ps) | | -0.55 | | | loop, tt, cycles with dither 0 |
| Closed-loop power, analog top (mW) | at most 30 at tt | 9.96 | | | loop, tt, last 50 cycles |

The own temperatures of the corners are 27 °C (tt), 125 °C (ss) and -40 °C (ff). The closed-loop power is the supply of the whole analog top, the reference buffer included. The controller's own power is not in it, because the controller has not been through the flow yet.

The closed loop on transistors at tt starts from the enabled operating point with the controller's start codes held from time zero, releases the divider on the fifth reference edge, and runs 130 reference cycles after it with the TDC dither on. The start phase is set by a short run of the loop without its TDC. The first feedback edge came 29.98 ps after the reference edge, the phase at the TDC pins settled within 6 cycles, and lock was declared at cycle 68 and held to the end of the run, with the last 20 errors within 2.23 ps. The run cost 1246 CPU-seconds in all, 8.8 CPU-seconds a reference cycle. The lock transient of that run is plotted below.

![Lock transient at tt](doc/lock_transient_tt.png)

Two mismatch rows of the TDC are not met on the present draw of samples and stand in signoff/pending with their figures (doc/failures.rst, 5.5). The primary swing at the fixed tail code 7 falls to 0.2 V at ss, and the amplitude calibration that is to hold it is not built yet. The rows of the loop model, the logic bench, the flow and standby, and the settling and ten-cycle runs, are not built yet. All of these stand in signoff/pending.

## 2. Use

Two commands do all the set-up on a fresh machine (Debian with the machine's EDA tools and the `signoff` command) and run the work. The first runs the main job, the closed loop on transistors at the typical corner. It always writes doc/lock_transient_tt.png and prints the loop's figures and sign-off table, and it exits non-zero when a loop row is missed or not measured (at tt the settling, ten-cycle and model rows are not built yet, so it does now). The second passes the tests: pytest, then `signoff run` on every configuration in signoff/, then it prints signoff/pending and the wall and CPU time of each bench run.

```
make loop
make test
```

`.ci/run` calls `make test` and prints its own wall time. The CI trial took 1592 s on 8 cores and ended SIGNOFF OPEN. Its benches used at least 78.7 CPU-minutes, of which the tt loop took 21 (the three runs that print no CPU time are the loop at ss and ff, which is not built there yet, and TDC mismatch sample 3). `make loop-pilot` runs a 10-cycle loop to time a change of the deck. Both targets first run `.ci/setup`, which installs the Debian and PyPI packages the project uses (numpy, numba, cocotb, gdstk, matplotlib, pytest).

## 3. Sign-off

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits (signoff/foscholder.limits.toml, a copy of the locked limits). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and that list is printed by every CI run.

## 4. Layout of the sources

The sources are arranged as in the following table.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents divider, clock_path and foscholder_analog |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the closed-loop command bench and the d_cosim wrapper |
| measure/ | the figures taken from bench waveforms |
| model/ | the resonator calculation and the sizing-table generator |
| tables/ | gm/ID, delay and MIM tables, generated by model/gmid_tables.py |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ |
