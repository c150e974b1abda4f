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

2. Sizing tables
================

2.1 Transit frequency 1.6 times too high
----------------------------------------

The first gm/ID tables took fT from the model's cgg, which leaves out the gate overlap capacitance (about 40 % of the total at L = 0.15 µm). The generator now adds the three overlap terms, which agrees within 1 % with a gate capacitance measured by AC.

2.2 PMOS target point in leakage
--------------------------------

At L = 0.15 µm the pfet_01v8 gm/ID does not fall steadily with VGS, because leakage lifts it near VGS = 0. The first target search returned a point at 0.002 µA/µm. The search now starts from strong inversion and ignores densities below 1 nA/µm.

3. Divider chain
================

3.1 Converter dead at ss and -40 °C
-----------------------------------

The first CML-to-CMOS converter (standard-Vt self-biased inverters with a weak cross-coupled pair) gave no clock at ss and -40 °C and only 0.47 V of swing at ss, 125 °C and 4 GHz. The gain per stage was too low at the slow corner. Both stages now use low-Vt NMOS, the header and footer are twice as wide, and the cross-coupled pair was removed.

3.2 Buffer tail out of saturation at ss, 125 °C
-----------------------------------------------

The buffer's tail transistor sat at 0.14 V because its 21 kΩ common-mode resistor dropped too much. The resistor is now 17 kΩ, which gives 0.2 V.

3.3 Edges lost after an early reset release
-------------------------------------------

The first divider bench released reset at 1 ns, while the AC-coupled converter was still settling, and lost edges at 3.8 GHz at ss, 125 °C. The bench now releases at 4 ns. The closed loop releases the divider tens of nanoseconds after the enables rise.

3.4 Private subcircuit not found
--------------------------------

A second stage subcircuit in spice/tspc_div2.sp was reported as unknown, because sign-off copies only a cell's own subcircuit and what it instantiates. All five stages now use tspc_div2.

4. TDC
======

4.1 Sense-amplifier flop hung near threshold
--------------------------------------------

In the first cut the flops took up to 5 ns to decide near each threshold (code valid 4.95 ns after the reference edge at tt, too late for the sample on the falling edge). A data edge arriving during evaluation turned off the input device on the side that had started to fall and left both outputs near mid-rail. A pair of clocked bypass devices across the input pair fixed it, and the code is now valid 0.9 ns after the edge at tt.

4.2 Zero phase 55 ps off
------------------------

Four slow offset cells against four fast ones put zero error about 55 ps away from the 3/4 threshold, because data arriving about 30 ps after the clock still wins the latch. A single loaded offset cell, trimmed in the bench, replaced them.

4.3 Line delays read long
-------------------------

With the default trtol and a 100 ps maximum step, the line delays read up to 14 % long and the step 8 % off. The TDC deck sets trtol=1, which brings the edges within about 0.1 ps.

5. Controller and co-simulation
===============================

5.1 d_cosim stalled on a wide port
----------------------------------

With one 54-bit output vector the co-simulation crawled near 40 ns and no output reached ngspice. The Icarus shim holds each port in one 32-bit word. The wrapper now has ports of 31 bits or fewer, and a test checks every port width.

5.2 Lock cycle off by one
-------------------------

Lock rises almost exactly a whole number of reference periods after release, so truncating the time difference gave 67 or 68 for the same run. The cycle is now found by counting reference edges up to the rise of the flag.

6. Closed loop
==============

6.1 First whole-loop run stopped by its own time-out
----------------------------------------------------

The first closed loop on transistors at tt ran at about 15 ms of CPU a time point (about 500 MOSFETs with the kit's resistor and MIM subcircuits, 50 steps a DCO cycle), so 100 reference cycles need about 45 CPU-minutes. A 25-minute time-out set for the trial stopped it during the main run. The bench now allows 100 minutes, and its decks use KLU, which saved about a quarter of the analysis time in a 5 ns trial.
