.. ----------------------------------------------------------------------------
.. loop_corners.rst -- closed loop at ss, ff and the crossings
.. ----------------------------------------------------------------------------

======================================
foscholder closed loop at every corner
======================================

1. Runs of the loop bench
=========================

Sections 2 to 7 describe the runs made at tail code 7 with the start set by the kick alone. Section 8 gives the runs at the tail code that the calibration picks, with the start set by moving the reference, which is how the bench runs now.

The loop bench (``python3 -m benches.loop``, bench ``loop``) closes the loop around the controller in d_cosim at every corner. It first fits the clock path at the corner and finds the start phase, then runs a settling run with a fitted DCO and divider, and ten reference cycles with every block on transistors. At tt it also runs the whole transistor loop until lock has held 20 reference cycles, as the settling run does, at most 130, and its first ten cycles serve as the ten cycles. Every run starts from the enabled operating point with the controller's presets held from time zero, and the controller releases the divider on the fifth reference edge. The runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 30

   * - Run
     - Blocks
     - Length
     - Prints
   * - fit
     - clock path on transistors, code lines from sources
     - 15 ns a segment, three segments a band tried
     - frequency at two fine codes and at the next band
   * - start
     - reference buffer, clock path, the TDC's input cells, controller
     - up to the first compared feedback edge
     - first error, release-to-edge delay, feedback edge time
   * - start check
     - as the start run, with the kick moved
     - as the start run
     - the first error that the transistor runs will start from
   * - settling run
     - reference buffer and TDC on transistors, fitted DCO and divider, controller
     - until lock has held 20 reference cycles, at most 200
     - ``settled``, ``settle_lock_cycle``, ``settle_start_error_ps``
   * - ten cycles
     - whole analog top on transistors, controller
     - 10 reference cycles after the first compared edge
     - ``count_ok``, ``sign_ok``, ``ten_start_error_ps``
   * - whole loop
     - whole analog top on transistors, controller
     - until lock has held 20 reference cycles, at most 130 after the first compared edge
     - ``locked``, ``lock_cycle``, ``final_error_ps``, ``in_loop_zero_ps``, ``power_mw``
   * - divider release
     - clock path with the divider, code lines from sources
     - 33 DCO periods after the release
     - the divider latency of the loop model
   * - TDC sweep
     - reference buffer, TDC, a divider stage driving fb
     - 57 swept cycles and 16 with the controller's dither
     - the TDC thresholds and dither step of the loop model, then ``step_error_pct``

The whole loop runs at tt in every sign-off. At ss and ff it runs outside CI, through ``make loop-ss`` and ``make loop-ff``, which set ``FOSCHOLDER_LOOP_WHOLE=1`` and give each corner its own run folder under build/loop_corners. Every run prints its CPU seconds, and the bench prints ``cpu_s`` for all of its decks.

2. Settling run
===============

The settling run keeps the TDC and the reference buffer on transistors and replaces the DCO and the divider by one behavioural subcircuit fitted at the corner. Its frequency is linear in the band and the fine code read from the controller's lines, with the slopes from the fit run. The divider is a phase integrator held while div_rst is high. Its held phase puts the first feedback edge after the release at the delay measured in the start run, moved by the time that brings the first error to 30 ps, and its edge has the 10 to 90 % time of the divider's own feedback edge in the start run. The fitted divider has no race with the DCO at its release, so the settling run starts within 3 ps of 30 ps at every corner and crossing of section 6. Every line carries 10 fF and div_rst carries 20 fF. The release then comes at another time than in the start run, 14.5 ps earlier in the fast, hot, low-supply crossing (loop bench, schematic), so a short run of the same deck up to the release measures it first, and the held phase is corrected by the difference.

A monitor node counts the reference periods for which lock has been high and stops the transient once it reaches 20. ``settled`` is 1 when lock rose, never fell and held those 20 cycles. A run that has not locked by 200 reference cycles ends there with ``settled`` at 0.

3. Ten cycles on transistors
============================

The ten cycles start from the fitted lock codes and aim at the same 30 ps phase step as the whole loop, because that step is the one that the loop model is compared with. Section 4 gives the start errors that the transistors allow. Two figures are taken from the ten cycles.

- ``count_ok`` is 1 when every feedback period from the first compared edge on holds exactly 32 rising zero crossings of the differential tank voltage. Ten periods are needed.
- ``sign_ok`` is 1 when every change of the TDC code moves the fine code the way that shrinks the phase error. A higher code is a later feedback edge, which needs a faster DCO, so between two cycles whose codes differ the frequency change of the fine code set in answer must have the sign of the code change. A fine code that does not move is counted neither way, at least one change must go the right way, and at least two code changes are needed.

Each cycle is written to ten_cycles.csv in the run folder, for a comparison with the model cycle by cycle. Its columns are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - cycle
     - reference cycle, 0 at the first compared edge
   * - error_ps
     - feedback minus reference edge at the TDC pins, at half supply
   * - tdc_code
     - number of TDC outputs high at the falling reference edge
   * - dither
     - the TDC dither bits at the reference edge
   * - fine_set
     - the fine code driven after the next reference edge, which answers this cycle's code

4. Start phase and the divider's release
========================================

The start kick sets the DCO phase, and so the time of the first DCO edge after the divider's release. The divider counts from that edge only once its reset has let go, some time after div_rst crosses half supply. An edge that comes sooner is missed, and the first feedback edge then comes one DCO period later. The first error that a transistor run can reach therefore lies in a window one DCO period wide, whose place is set by the divider's latency and the release time at the corner. The bench moves the first DCO edge at least 90 ps after the crossing and keeps the edge before it 10 ps ahead of it, checks the first error with a second start run, and moves the first edge 40 ps later when that check shows a missed edge.

The start runs of the loop bench on the schematic (``signoff sim signoff/foscholder.toml loop`` at each corner, and two of the crossings of section 6) gave the figures in the following table. The offset is the first error less the delay from the release to the first DCO edge, so a run's first error is the offset plus the delay of the first DCO edge that the divider counts.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 14 22 18

   * - Corner
     - First error, start run (ps)
     - First DCO edge after the release (ps)
     - Offset (ps)
     - Start checks, first DCO edge (ps)
     - First error, transistor runs (ps)
   * - tt
     - -81.9
     - 133.6
     - -215.5
     - 245.4 counted
     - 29.9
   * - ss
     - 107.6
     - 158.2
     - -50.6
     - 90.0 and 130.0 missed, 170.0 counted
     - 119.5
   * - ff
     - -217.9
     - 118.1
     - -336.0
     - 302.5 counted
     - -33.6
   * - ss, -40 °C
     - 141.7
     - 180.7
     - -39.0
     - 90.0, 130.0 and 170.0 missed, 210.0 counted
     - 171.0
   * - ff, 125 °C, 1.71 V
     - -121.1
     - 115.1
     - -236.2
     - 266.1 counted
     - 29.9

The offset moves by 285 ps from ss to ff, close to one DCO period, and at ss the divider misses a first edge that comes 130 ps after the crossing. A start error of 20 to 40 ps is therefore out of reach on transistors at ss, where the least first error lies between 79 and 108 ps, and at ff, where the greatest lies near -24 ps (the offset plus one DCO period). At ss and -40 °C the divider even missed an edge 170 ps after the crossing. The transistor runs at ss and ff start from 119.5 ps and -33.6 ps, and those at ss and -40 °C from 171.0 ps, while the settling run starts near 30 ps everywhere, because its fitted divider is not bound by the race. The ten-cycle tables hold the actual start errors, so a comparison with the model must start from them.

5. Whole loop at ss and ff
==========================

The whole transistor loop was run once at each corner on the schematic, at ss and ff by ``make loop-ss`` and ``make loop-ff`` and at tt by ``signoff sim signoff/foscholder.toml loop --corner tt``. Each run locked and held lock to its end. The results are given in the following table. Lock cycles count reference edges from the first compared one. The CPU seconds were read while up to nine other simulations shared the eight cores, so they read high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (loop bench, schematic)
     - tt
     - ss
     - ff
   * - Start error, first feedback edge after the reference edge (ps)
     - 29.93
     - 119.45
     - -33.62
   * - Lock declared at cycle
     - 68
     - 71
     - 68
   * - Largest error over the last 20 cycles (ps)
     - 3.81
     - 5.37
     - 3.19
   * - In-loop TDC zero, cycles with dither 0 (ps)
     - -0.73
     - 1.03
     - -0.98
   * - Analog supply power, last 50 cycles (mW)
     - 10.37
     - 9.04
     - 11.22
   * - CPU seconds, whole loop deck (a reference cycle)
     - 1355 (9.96)
     - 1257 (9.25)
     - 1615 (11.88)
   * - CPU seconds, every deck of the run
     - 1556
     - 1537
     - 1890

At ss the first 119 ps of phase error saturate the TDC for five cycles while the loop pulls the edge in. The error then swings between -14 and 3 ps until cycle 31 and stays within codes 2 to 4 from then on, which the lock count accepts. Lock comes three cycles later than at tt although the start error is four times larger, because the lock count of 64 sets most of the time to lock at every corner.

An earlier pair of whole-loop runs at ss and ff, on commit b1065c0 with a start kick that was not checked, showed the race of section 4. At ss the first DCO edge came 82 ps after the release and was missed, so the loop started from 342.5 ps, and it had not declared lock when the run ended after 130 cycles, with its last 20 errors within 1.91 ps. At ff it started from -74.0 ps and locked at cycle 72.

6. Settling run and ten cycles at every corner and crossing
===========================================================

The bench as CI runs it was run on the schematic at tt, ss and ff on 2026-12-22, with amp_detect in the clock path, and earlier, before amp_detect joined the clock path, with the commands of ``make loop-crossings`` off the corners. The crossings are ss at -40 °C, ff at 125 °C with the supply at 1.71 V, and ff with the coil quality factor of ss (``--at qcoil=10``). ``signoff sim`` sets only the supply, the temperature or a deck parameter with ``--at``, and the kit's resistor and MIM corners follow the corner's own ``res`` and ``cap``, so the passives can't be crossed with the transistors beyond the coil. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 16 16 10 10 12

   * - Corner (loop bench, schematic)
     - settled
     - Lock at cycle
     - Settling start error (ps)
     - Ten-cycle start error (ps)
     - count_ok
     - sign_ok
     - cpu_s
   * - tt (with the whole loop)
     - 1
     - 67
     - 29.78
     - 29.92
     - 1
     - 1
     - 1470
   * - ss
     - 1
     - 65
     - 30.04
     - 119.16
     - 1
     - 1
     - 440
   * - ff
     - 1
     - 69
     - 29.35
     - -32.62
     - 1
     - 1
     - 485
   * - ss, -40 °C, before amp_detect
     - 1
     - 67
     - 31.83
     - 171.01
     - 1
     - 1
     - 432
   * - ff, 125 °C, 1.71 V, before amp_detect
     - 1
     - 69
     - 32.38
     - 29.91
     - 1
     - 1
     - 384
   * - ff, coil Q of 10, before amp_detect
     - 1
     - 68
     - 30.83
     - -29.02
     - 1
     - 1
     - 483

Every run counted exactly 32 DCO periods in each of its ten feedback periods. The CPU seconds of the tt, ss and ff runs were read while five to seven other simulations shared the eight cores, and at ss and ff the bench stays under 10 CPU-minutes in all. The whole tt loop locked at cycle 67 and held lock to its end, with the last 20 errors within 6.06 ps, an in-loop TDC zero of -1.03 ps and 10.49 mW from the analog supply.

7. Model against transistors
============================

The loop bench compares the edge-by-edge loop model with the transistor loop after the same phase step and prints ``step_error_pct``. The model's blocks are fitted at the bench's corner and temperature. Its DCO passes through the three frequencies of the bench's own fit run, with 1/f² linear in the band and the fine code. Its divider latency comes from the divider release deck and its TDC thresholds and dither step from the TDC sweep deck of the model bench, both run again in the loop bench's folder at the corner. The model starts from the transistor run's band, fine code and fraction, in high gear, from the transistor's error on the first compared edge, with the dither LFSR in the one state that gives the transistor run's dither sequence. The controller's run flag rises on the first compared edge, so the model holds the preset code on that edge and answers the TDC from the next one, and its sigma-delta holds two fractions at that edge, as the RTL's reset and sequencer leave it. The model's TDC saturates where its thresholds end, so it sees the same saturated cycles as the transistors at ss and ff.

``step_error_pct`` is the RMS over cycles 1 to N of the model's phase error less the transistors', in percent of the magnitude of the transistors' error in cycle 0 (the phase step). At tt the whole transistor loop is compared up to its lock cycle, at most 60 cycles, and over its first ten cycles, and the worse of the two is printed. At ss and ff the ten cycles are compared. A model cycle 0 more than 1 % of the step away from the transistors', a missing edge or an LFSR state that is not unique fails the bench. Both sequences are written to step_cycles.csv in the run folder, and at tt an overlay of the two is drawn in step_overlay.png. Its columns are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Content
   * - cycle
     - reference cycle, 0 at the first compared edge
   * - transistor_ps, model_ps
     - feedback minus reference edge at the TDC pins
   * - difference_ps
     - model less transistors
   * - transistor_code, model_code
     - number of TDC outputs high
   * - transistor_fine, model_fine
     - fine code set on the cycle's reference edge
   * - dither
     - the TDC dither bits at the reference edge

The bench was run on the schematic with ``signoff sim signoff/foscholder.toml loop --corner tt`` (and ss, ff) on 2026-12-22, with amp_detect in the clock path. The results are given in the following table, with those of an earlier run before amp_detect joined the clock path in parentheses. The model decks' CPU seconds include the divider release and the TDC sweep.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (loop bench, schematic and model)
     - tt
     - ss
     - ff
   * - Phase step (ps)
     - 29.92 (29.93)
     - 119.16 (119.45)
     - -32.62 (-33.62)
   * - Ten cycles (% of the step)
     - 11.98 (2.67)
     - 4.25 (2.55)
     - 15.91 (17.72)
   * - Cycles 1 to 60 (% of the step)
     - 18.96 (11.25)
     -
     -
   * - ``step_error_pct``
     - 18.96 (11.25)
     - 4.25 (2.55)
     - 15.91 (17.72)
   * - TDC zero of the model, q3 threshold (ps)
     - 1.22
     - 2.06
     - -2.15
   * - CPU seconds, model decks
     - 73
     - 76
     - 97

In the run before amp_detect, the model and the transistors set the same fine code on every one of the first ten edges at tt and ss, and over 60 cycles at tt the two agreed to cycle 14, after which both settled into small limit cycles of the dither and the sigma-delta, with the model's about 3 ps later. That offset matched the difference between the model's TDC zero (1.22 ps, TDC sweep deck) and the in-loop zero of the transistor run (-0.73 ps). With amp_detect the two still set the same fine code on the first ten edges at tt, but from cycle 6 the model's error drifts up by about 1.4 ps a cycle at fine code 23, against 0.4 ps for the transistors, so it settles about 5 ps later and the 60-cycle figure of 18.96 % is close to its limit of 20 %. The drift matches a model DCO about 0.4 fine LSB off at the lock code. Longer fit segments (30 and 60 ns in place of 15 ns, same deck at tt) moved the fitted lock code by 0.2 and 0.3 LSB the other way, so the settling of amp_detect in the fit run is not the cause. At ff, in the run before amp_detect, the model's error rose about 2.2 ps a cycle faster than the transistors' while both held fine codes 44 to 46. A clock path deck at ff with fine codes 40, 42 and 46 in band 24 read 3.20085, 3.19926 and 3.19666 GHz, 0.4 to 0.6 MHz above the line through fine codes 16 and 48 that the bench fits. The model with its DCO fitted through fine codes 40 and 46 instead gives 4.63 % at ff from the same transistor cycles.

8. Runs at the calibrated tail code
===================================

The loop bench now calibrates the tail in the lock band with benches/tail_cal.sp before its fits, and every deck runs at that code. The fit reads fine codes 4 either side of the lock code, each segment 9 to 15 ns after its start or code step. The kick puts the last DCO edge before the first counted one 40 ps ahead of the divider's release, and the reference source moves the reference edges from the first compared one on, so that the first error lies 2.5 TDC steps above the zero that the first compared cycle's dither (3) sets. The start check confirms the first error and the counted edge. The runs at the corners come from the CI trial of b7e4237, and the crossings from ``signoff sim`` of the same netlists with the ``--at`` settings of ``make loop-crossings``, run three at a time beside the CI trial (schematic). They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 14 14 10 10 10

   * - Corner
     - Tail code
     - Settling run, lock cycle
     - Ten-cycle start (ps)
     - Start in steps, first code
     - count_ok, sign_ok
     - step_error_pct
     - CPU (s)
   * - tt (whole loop, lock at cycle 69)
     - 11
     - 68
     - 27.07
     - 2.50, 6
     - 1, 1
     - 10.52
     - 1526
   * - ss
     - 11
     - 67
     - 29.57
     - 2.50, 6
     - 1, 1
     - 8.80
     - 456
   * - ff
     - 11
     - 67
     - 24.98
     - 2.49, 6
     - 1, 1
     - 10.32
     - 560
   * - ss, -40 °C
     - 12
     - 67
     - 35.54
     - 2.50, 6
     - 1, 1
     - 10.35
     - 565
   * - ff, 125 °C, 1.71 V
     - 10
     - 69
     - 26.08
     - 2.50, 6
     - 1, 1
     - 13.97
     - 532
   * - ff, coil Q 10
     - 12
     - 67
     - 25.01
     - 2.50, 6
     - 1, 1
     - 23.31
     - 596

Every run now starts inside the TDC's range, including ss at -40 °C, whose ten cycles started 362 ps late with the TDC saturated throughout before. The whole tt loop declared lock at cycle 69 with a final error of 11.19 ps, an in-loop TDC zero of -1.35 ps and 12.57 mW at tail code 11. The fast crossing with the slow corner's coil gives 23.3 % against the model, over the 20 % that the row sets at the corners. It is not a corner and no row judges it, and its cause has not been analysed. The fit's scatter of 0.2 to 0.5 MHz between decks (doc/failures.rst 7.12) is the first suspect. The whole loops at ss and ff have not been run at the calibrated code.

