# foscholder

foscholder is the clock generator of a SKY130 system-on-chip. It is an integer-N all-digital PLL that locks a 3.2 GHz two-port transformer DCO to a 100 MHz reference at N = 32 and drives 1.6 GHz and 800 MHz into the clock tree, from a 1.8 V ±5 % supply over -40 to 125 °C.

The DCO is a cross-coupled NMOS pair with its drains on the primary of a 1:2 transformer and its gates on the secondary, run in the lower mode of the double-tuned resonator with ξ = 1 held by switched MIM banks on both windings. A TSPC chain divides it by 32, an eight-stage vernier TDC compares the feedback edge with the reference, and a SystemVerilog controller closes a proportional-integral loop that drives the fine bank through a first-order sigma-delta.

```
 ref 100 MHz ──────────┬──────────────────────────► clk_ref (controller)
                       ▼
                 TDC, 8-stage vernier ── q[7:0] ──► controller (PI, sigma-delta, lock)
                       ▲                                 │ coarse_th[30:0], fine_seg[9:0], tail[4:0]
 fb 100 MHz ───────────┘                                 ▼
 ÷2 ◄ ÷2 ◄ ÷2 ◄ ÷2 (800 MHz) ◄ ÷2 (1.6 GHz) ◄ CML→CMOS ◄ CML buffer ◄ primary ┐ DCO pair
 TSPC chain          │              │                                         │ xfmr 1:2, banks
                     ▼              ▼                                secondary ┘ tail DAC, bias
              clk800 driver   clk1600 driver
```

## 1. Results

The figures below come from the schematic (no block is drawn yet). Each names its run: `signoff sim signoff/foscholder.toml BENCH --corner C --at temp=T`, made while the blocks were designed, with the worst value over -40, 27 and 125 °C where the row is held at all three. CI repeats every run on each landing and prints its own figures in the sign-off table.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | at most 3.12 | 2.870 | 2.682 | 3.079 | dco, three temperatures |
| DCO highest frequency (GHz) | at least 3.28 | 3.512 | 3.319 | 3.729 | dco, three temperatures |
| Least band overlap (%) | at least 30 | 60.2 | 59.4 | 60.3 | dco, three temperatures |
| Least band overlap, 3 mismatch samples (%) | at least 30 | 60.9 | | | dco, tt samples 1 to 3 |
| Lower mode after a restart in every band | 1 | 1 | 1 | 1 | dco, three temperatures |
| Pair peak drain-source voltage (V) | at most 2.0 (project row) | 1.300 | 1.307 | 1.300 | dco, three temperatures |
| Pair peak drain-gate voltage (V) | at most 2.0 (project row) | 1.504 | 1.151 | 1.877 | dco, three temperatures |
| Tail code | | 7 | 7 | 7 | dco |
| TDC step (ps) | at most 15 at ss | 9.49 | 11.54 | 8.60 | tdc, own temperature |
| TDC INL (LSB) | at most 1 at ss | 0.19 | 0.26 | 0.26 | tdc, own temperature |
| TDC step, 8 mismatch samples, worst (ps) | at most 15 | 10.05 | | | tdc, tt samples 1 to 8 |
| TDC INL, 8 mismatch samples, worst (LSB) | at most 1 | 0.82 | | | tdc, tt samples 1 to 8 |
| Divider highest frequency (GHz) | at least 3.6 (project row) | 4.0 | 4.0 | 4.0 | divider, three temperatures, swept to 4.0 GHz |
| Divider release to first feedback edge (ns) | | 10.46 | 10.61 | 10.38 | divider, three temperatures |
| Closed loop locked on transistors | 1 at tt | 0 (not met) | | | loop, tt, 100 cycles |
| Closed-loop power, analog blocks (mW) | at most 30 at tt | 9.95 | | | loop, tt, last 50 cycles |

The own temperatures of the corners are 27 °C (tt), 125 °C (ss) and -40 °C (ff). The closed-loop power is the analog supply of the transistor loop. The controller's own power is not in it, because the controller has not been through the flow yet. The rows of the loop model, the logic bench, the flow, standby and the settling and ten-cycle runs at ss and ff are not built yet and stand in signoff/pending.

The closed loop on transistors at tt settles but does not yet declare lock. In the loop run (signoff sim, tt, schematic, 100 reference cycles after a 10-cycle pilot that took 938 CPU-seconds, main run 3585 CPU-seconds) the first feedback edge came 60.7 ps after the reference edge, the fine code settled on 22 and 23 within 10 cycles, and the phase at the TDC pins then stayed between -19 and -34 ps. The lock flag never rose, so row lock_typical stands in signoff/pending with its best figure. The lock transient of that run is plotted below.

![Lock transient at tt](doc/lock_transient_tt.png)

## 2. Use

Two commands do all the set-up on a fresh machine (Debian with the machine's EDA tools and the `signoff` command) and run the work. The first runs the main job, the closed loop on transistors at the typical corner, and writes doc/lock_transient_tt.png. The second passes the tests: pytest, then `signoff run` on every configuration in signoff/, then it prints signoff/pending and the wall time of each bench.

```
make loop
make test
```

`.ci/run` calls `make test`. A whole CI trial in a fresh clone took 5742 s on 8 cores, with a second copy of the loop bench running beside it. The tt loop bench alone needs about 75 CPU-minutes in sequence. Both targets first run `.ci/setup`, which installs the Debian and PyPI packages the project uses (numpy, numba, cocotb, gdstk, matplotlib, pytest).

## 3. Sign-off

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits (signoff/foscholder.limits.toml, a copy of the locked limits). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and that list is printed by every CI run.

## 4. Layout of the sources

The sources are arranged as in the following table.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents divider and foscholder_analog |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the closed-loop command bench and the d_cosim wrapper |
| measure/ | the figures taken from bench waveforms |
| model/ | the resonator calculation and the sizing-table generator |
| tables/ | gm/ID, delay and MIM tables, generated by model/gmid_tables.py |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ |
