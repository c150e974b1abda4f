.. ----------------------------------------------------------------------------
.. design_review.rst -- findings against the plan and their coverage
.. ----------------------------------------------------------------------------

=============================
foscholder design review
=============================

1. Scope
========

The plan was reviewed before design work by readers who took no part in it and worked concrete cases with cycle-level models and arithmetic. No circuit was simulated for the review. A second reading of the plan later added the cases R1 to R4. Each finding below gives the failing case, its severity, the fix carried by the plan, and the test or run that covers it in this project. "Not built yet" means the covering run does not exist, and the finding's row stays in signoff/pending.

2. Ordinary operation
=====================

The findings on normal locking and tracking are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - O1
     - high
     - A saturated TDC moves the fine code by only four times Kp, so a 4 MHz resume or a 13 MHz band-search residual slips cycles for tens of microseconds.
     - Two-stage gear (Kp × 4, Ki × 16, then Kp × 2, Ki × 4, each ended by 16 cycles of codes 3 and 4) with the integrator in fine-LSB units, and a 1/8 LSB integrator step a cycle while the TDC reads full scale.
     - Gear and saturation step: tests/test_ctrl.py. Model bench, rows resume and cold_start.
   * - O2
     - high
     - At ss nothing dithers a 14 ps TDC step, so the loop hunts between codes and reaches 4 to 5 ps rms.
     - First-order sigma-delta on the fine fraction and a two-bit dither on the TDC offset.
     - Sigma-delta mean: tests/test_ctrl.py. TDC dither bits: tdc bench. Model bench, row jitter at ss, an estimate from simulated sensitivities and device noise.
   * - O3
     - high
     - Loop gain and coarse step read before the divider is aligned see only saturated codes, and a 1 MHz swap error dropped lock.
     - Measure both in lock and hold drift tracking until both exist.
     - rtl/foscholder_gain_measure.sv and rtl/foscholder_drift.sv, which holds tracking until the gain is measured. Logic bench, cold-start and ramp cases, against the twin.
   * - O4
     - medium
     - A 40-cycle whole-loop run is shorter than the 64 qualifying cycles that lock needs.
     - Run at least 100 cycles, time a 10-cycle pilot first, print the lock cycle and its CPU time.
     - loop bench at tt (row lock_typical), which runs until lock has held 20 cycles, at most 130 cycles after the release, and prints lock_cycle, cpu_s and cpu_per_cycle_s. The 10-cycle pilot is the make target loop-pilot, outside CI.
   * - O5
     - medium
     - Low-Vt PMOS has a 0.35 µm minimum length, so it would slow the first TSPC stages.
     - Low-Vt NMOS with standard PMOS at 0.15 µm.
     - spice/tspc_div2.sp; divider bench at every corner at -40, 27 and 125 °C (row divider_max_frequency), which includes ss hot and cold.
   * - O6
     - high
     - With code 4 as zero error the loop is open inside one TDC bin and the phase walks across it.
     - Mid-rise decode (error = 2q - 7 half steps), so zero phase sits on the 3/4 threshold.
     - Decode in both signs: tests/test_ctrl.py. Model bench, row jitter at ss.
   * - O7
     - high
     - Releasing the divider on a reference edge leaves 100 to 300 ps of phase on top of the frequency residual, so resume took 5 to 9 µs.
     - Frequency correction before the loop closes, with the saturation step of O1.
     - Release-to-edge delay: divider bench (release_edge_ns). Model bench, rows resume and cold_start.
   * - O8
     - medium
     - At ss and ff ten transistor cycles are shorter than the loop's fast time constant, so a whole step response can't be compared there.
     - Compare the ten-cycle transistor response with the model cycle by cycle.
     - Loop bench at every corner, row model_agreement (step_error_pct from the ten transistor cycles).

3. Limits, errors and mode changes
==================================

The findings on saturation, search and calibration are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - L1
     - high
     - Gearing Ki on the running sum scales the whole integral, and resume at ff railed the fine code.
     - Accumulate Ki times the code in LSB units, keep the fraction through standby, and leave gear on a zero-error cycle.
     - Integrator in LSB units and gear exit: tests/test_ctrl.py. Model bench, row resume.
   * - L2
     - high
     - A 128-cycle count leaves up to 13 MHz that the saturated loop can't pull in within 40 µs.
     - 512-cycle windows for the two lower bits and the nearer neighbouring band.
     - rtl/foscholder_band_search.sv. Logic bench, cold-start cases at the three corners' fits, and model bench, row cold_start.
   * - L3
     - high
     - The fine code drifts over 40 LSB across the temperature range, so at least one coarse swap happens while locked.
     - As O3, with each swap in gear and the step relearned at every swap.
     - rtl/foscholder_drift.sv. Logic bench, cases cooling_ramp and drift_at_band_31, and model bench, row temperature_ramp.
   * - L4
     - high
     - As O2.
     - As O2.
     - As O2.
   * - L5
     - medium
     - A binary search never counts band 0, so a reference beyond that end returns code 0 with no flag.
     - Count the end band and raise band_fail if it still misses.
     - Logic bench, cases reference_above_range and reference_below_range (figure out_of_range_flagged).

4. Budgets
==========

The findings on timing, power and CPU budgets are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - B1
     - high
     - Resume needed 300 cycles to move the integrator 4.3 LSB, and the fine-LSB column was reversed.
     - Saturation step of 1/8 LSB a cycle, and the column corrected.
     - Saturation step: tests/test_ctrl.py. Model bench, row resume.
   * - B2
     - high
     - Cold start with one count of search error took 50 to 108 µs, and never locked at ff.
     - As L2, with the fine code preset from the last count and calibration after lock.
     - Model bench, row cold_start, band search included and the start phase swept.
   * - B3
     - high
     - As O2, 4.6 to 5.5 ps rms at ss.
     - As O2.
     - Model bench, row jitter at ss. The jitter integration has known-answer tests in tests/test_model_measure.py. A case without dither was not built.
   * - B4
     - medium
     - The locked rows at the planned bench times need about 250 CPU-minutes.
     - Short decks, the tt loop first, every bench timed.
     - Every bench prints cpu_s, and CI prints each bench's wall time and its own.
   * - B5
     - medium
     - At ff with 0.9 V of swing the off device sees 2.08 V from drain to gate.
     - One tail code that keeps the swing at or below 0.80 V at ff.
     - dco bench prints vds_peak_v and vdg_peak_v, with its tail code as a setting, at every corner and temperature (rows dco_pair_vds and dco_pair_vdg).

5. Second reading of the plan
=============================

The cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - high
     - Learning the coarse step at lock moves the fine code by 32.5 LSB, beyond its rail when lock sits near code 20, so lock drops after it was declared.
     - Start from the designed coarse-to-fine ratio, move the fine code with the coarse unit, and learn the step at the first drift swap where the fine code has room.
     - Drift tracking in rtl/foscholder_drift.sv. The controller cases of tests/test_ctrl.py check the first swap at the designed ratio and the learned step after it, and the model bench's row temperature_ramp runs the ramp with the ratio at 0.85 and 1.15 times the dco bench's own.
   * - R2
     - high
     - In lock the TDC acts as a bang-bang detector, so the real loop gain is several times the linear one and the bandwidth is far above 2.5 MHz.
     - Measure bandwidth and peaking by injecting a sub-picosecond phase tone into the quantised model, keep dither on in lock, and set Kp from the measured gain.
     - Model bench, rows loop_bandwidth and loop_peaking, from a phase tone under 1 ps at the reference in the noisy, quantised loop with the dither on, in the gains that the controller's twin measures and loads after a cold start. The gain measurement in lock (rtl/foscholder_gain_measure.sv) runs in the logic bench's cold-start cases against its twin.
   * - R3
     - medium
     - The divider's restart phase is undefined, so the first feedback edge can land 5 ns off and resume exceed 4 µs.
     - Define the chain's reset state and clocking edge, measure release-to-edge delay, and start the model's resume from its worst value.
     - Reset holds every stage high and stage 3 clocks on the falling edge of stage 2, so the first feedback period after release is 30 DCO periods, which cancels the converter, chain and reset delay (spice/divider.sp). The divider bench prints release_edge_ns, and the tt loop bench prints the first edge's error (start_error_ps). The model bench's row resume starts from the divider's worst release delay over -40, 27 and 125 °C.
   * - R4
     - medium
     - One transient through all bands shows start-up only in the first band.
     - Turn the tail off in every band until the swing decays, restart through dco_en, and check the mode.
     - dco bench, row dco_lower_mode.

6. Review of the first transistor loop
======================================

The first transistor loop at tt settled but never declared lock. Its netlists, benches, controller and waveforms were read, a bit-true cycle model of the controller was run, the TDC was simulated with the bench's drivers and with the loop's, and the loop deck was profiled block by block. A later reading of the revised plan added G1 to G4. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - F1
     - high
     - Gear ended after 32 cycles whatever the integrator held, so the phase sat on the 2/3 threshold and each code 2 restarted the lock count. A controller test expected lock at a fine rail.
     - Gear steps down in two stages. Lock counts codes 2 to 5 with the fine code off its rails and the integrator steady within one LSB, and never at a rail.
     - Lock-cycle cases of tests/test_ctrl.py against tests/ctrl/phase_model.py, 100 starts at each corner's loop gain. tt loop bench (row lock_typical), which records q0 to q7.
   * - F2
     - high
     - The TDC's zero moved with what drove its pins, so the trimmed offset was 2.2 steps off in the loop.
     - Matched input cells inside the TDC, the block ref_buffer between the reference pin and both the TDC and clk_ref, the tdc bench driven through ref_buffer and a divider stage, and a new trim.
     - tdc bench (offset_ps), and the tt loop bench's in_loop_zero_ps from the recorded codes.
   * - F3
     - high
     - The loop bench preset no voltage, so 21 cycles passed before the first compared edge and the start kick did not set the phase. The dither was off.
     - Start from the enabled operating point with the start codes held from time zero, release the divider on the fifth reference edge, preset the integrator with its fraction, dither on, aim the start at 30 ps from a run of the loop without its TDC, and move the pilot out of CI.
     - tt loop bench, which prints start_error_ps and cpu_per_cycle_s. The pilot is the make target loop-pilot.
   * - F4
     - high
     - One tail code gives half the planned swing in the lock band at ss, the divider bench drives 0.6 V at every corner, and the tank nodes carry no routing capacitance.
     - Amplitude calibration of the tail code with amp_detect, the divider bench at the smallest swing, and routing capacitance on every tank node.
     - The dco bench emulates the calibration with amp_detect on transistors and prints swing_min_v and swing_max_v at every corner and temperature. Every tank node carries its routing capacitance, and spice/clock_path.sp holds amp_detect. The divider bench drives the buffer at the least calibrated swing that the dco bench gives (0.56 V). The controller's calibration steps are in rtl/foscholder_amp_cal.sv and rtl/foscholder_sequencer.sv, run by the logic bench.
   * - F5
     - medium
     - The 1.6 GHz output had 59 to 64 % duty and nothing measured it.
     - A skewed first inverter in the clock driver that delays the rising output by about one gate delay of the TSPC stage.
     - divider bench, rows divider_duty_1600 and divider_duty_800 at every corner and at -40, 27 and 125 °C.
   * - F6
     - medium
     - Pending reasons named only ss and ff, power left out blocks, a setting was printed as a figure, and the tdc bench's cpu_s was wall time.
     - True reasons, power of the whole analog top, settings printed as settings, CPU time in cpu_s.
     - signoff/pending, and the loop bench's power_mw from the supply of the whole analog top with ref_buffer. The controller's power is not in it.
   * - G1
     - high
     - The designed coarse-to-fine ratio of 32.5 LSB is wrong for the built DCO (about 24 LSB), so the first drift swap lands 7 to 9 LSB off and drops lock.
     - The default ratio is the dco bench's coarse step over its fine LSB, a register default.
     - COARSE_RATIO of 375 (23.4 LSB in 1/16 LSB) from the dco bench at tt and 27 °C (coarse_step_mhz 20.166 over fine_lsb_mhz 0.86041, schematic, signoff sim of 2026-12-22). The model bench's row temperature_ramp runs at 0.85 and 1.15 times the ratio that it measures itself.
   * - G2
     - medium-high
     - One swing calibration at mid band misses the lock band, and at a fixed code the swing rises 27 % from -40 to 125 °C.
     - Calibrate again in the final band, and hold the swing over temperature by tracking in lock or by a compensated tail reference.
     - The calibration runs at mid band and again in the final band. The tail reference uses an N+ diffusion resistor, whose temperature coefficient holds the swing at a fixed code, in place of tracking in lock. The dco bench prints swing_ramp_v and vdg_ramp_v in the lock band at each end of the temperature range with the code calibrated at the other end.
   * - G3
     - medium-high
     - Recalibrating the tail at resume contradicts resuming on kept codes, because each tail code pushes the frequency by 2.5 to 3.9 MHz.
     - Resume keeps the tail code.
     - Standby and resume keep the tail code in rtl/foscholder_sequencer.sv (logic bench, case standby_and_resume). The model bench's row resume adds a one-code tail step.
   * - G4
     - medium
     - The tt loop run cost 1106 CPU-s for 121 cycles and CI exceeded its 30-minute aim.
     - Start from the operating point, time each bench alone, and keep CI's wall time and bench CPU in its log.
     - CI prints its wall time and, for each configuration, the wall and CPU time of every bench run and their sum.

7. Review of the loop at every corner
=====================================

With the loop locked at every corner, its netlists, noise method, gain measurement and model comparison were read against the CI run of that state, the divider was run at 0.47 V at ss and 125 °C, three further checks drove the loop model, and the controller was put once through the stock flow to time it. A second reader then worked the proposed fixes by arithmetic on linear loop models and on the netlists, which added P1 to P5. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - H1
     - high
     - The DCO's phase noise at ss was -98.8 dBc/Hz at 1 MHz against a budget of -121. Almost all the tail noise came from the beta multiplier and the reference diode, mirrored 55 to 100 times with nothing below the gate line's pole near 16 MHz.
     - An RC of a high-resistance poly resistor and a capacitor between the reference diode and the mirror gates, with a switch across the resistor closed until lock.
     - spice/tail_dac.sp (1 MΩ high-resistance poly, 7.3 pF MIM beside about 10 pF of mirror gates, C√R about 1.7e-8 to 1.9e-8) and the controller's output tail_fast. Model bench, dco_noise_1mhz_dbc at every corner at the calibrated tail code: -123.4, -122.3 and -124.5 dBc/Hz at tt, ss and ff, against -126.8, -124.2 and -129.2 for tank and pair (CI trial of b7e4237, schematic, estimate). Row jitter at ss.
   * - H2
     - high
     - The calibrated swing followed amp_detect's offset, 0.47 to 0.71 V over three tt mismatch samples, while the stress rows were judged at the nominal corners only.
     - Rectifiers, replica and comparator pair sized for matching, ladder resistors 1 µm wide, the ladder trimmed again.
     - spice/amp_detect.sp. Rows dco_pair_vds_mismatch and dco_pair_vdg_mismatch on the dco bench's three tt samples, and ``make dco-mismatch-ss`` for the samples at ss and 125 °C, recorded in doc/failures.rst 2.7.
   * - H3
     - high
     - The TDC's flops gave about 2.9 ps of offset a threshold, so the worst INL of eight samples was 1.08 LSB and one sample could not be measured. The schematic step at ss left 34 % for extraction.
     - Flop pairs at about four times the area, both lines resized for their new tap loads, the schematic step near 10 ps at ss.
     - spice/tdc.sp. Rows tdc_step_mismatch and tdc_inl_mismatch on eight tt samples, tdc_step and tdc_inl at ss (schematic step 9.77 ps, signoff sim at ss).
   * - H4
     - high
     - The gain measurement moved the DCO two LSB for two cycles, about one TDC step of phase, and so read the bin above zero rather than the loop gain. It spread the bandwidth to 1.70 to 2.34 MHz.
     - An excursion inside the dither span averaged over enough pairs, or a background correlation.
     - rtl/foscholder_gain_measure.sv and its twin: a bounded phase offset of one fine LSB from its own 15-bit sequence, correlated over 8192 cycles with the TDC error in quarter steps less the dither (doc/failures.rst 6.7 to 6.10). Model bench at every corner: bandwidth_mhz and peaking_db in the loaded gains, and ``make model-mismatch-ff`` over the tdc bench's eight mismatch draws, recorded in doc/model_mismatch_ff.rst (1.582 to 1.811 MHz, 0.50 to 0.88 dB).
   * - H5
     - medium-high
     - Every loop and model figure ran at tail code 7, which the calibration never picks.
     - The tail code of each corner and band from the calibration, emulated in each bench's own decks, and the DCO's noise estimated at every corner.
     - benches/tail_cal.sp, run by the model and loop benches in their own decks, and the twin's amp_ok from the same calibration. The model bench prints the codes as settings and the loop bench reads power_mw at its code.
   * - H6
     - medium
     - model_agreement at tt was 18.96 %, because the model's DCO was a straight line through fine codes 16 and 48.
     - Fit around the lock code.
     - Fit about the lock code in benches/loop.py and benches/model.py. Row model_agreement at every corner (doc/failures.rst 7.12).
   * - H7
     - medium
     - The ten transistor cycles at ss started at 119.5 ps with the TDC saturated.
     - Move the reference phase before the first compared edge, so the cycles start 2 to 3 TDC steps late.
     - Loop bench at every corner, which prints ten_start_error_ps, ten_start_steps and ten_first_code.
   * - T1
     - high
     - The controller missed 100 MHz by 9.92 ns of setup slack at the typical corner, on a path from the falling-edge TDC sample through the decoder, the Kp multiplier and the sigma-delta.
     - The products of the gains and the nine TDC codes kept in registers, so the half-cycle path is a select, an add and the sigma-delta.
     - Flow bench (flow/, benches/flow.py), rows flow_violations, flow_derate and the slack rows at the slow and fast corners. The controller still misses setup at both corners, and the two restructures tried are not kept (doc/failures.rst 6.12). The setup rows stay in signoff/pending.
   * - C1
     - high
     - CI spent 171 CPU-minutes, and the drawn TDC and the flow would bring it above the 180 that a 2-core machine allows.
     - Restarts of the dco bench from each band's own operating point, the tdc bench's dither run and the dco bench's ramp slot moved to make targets, a one-point duty deck, mismatch samples of the dco bench on a short schedule, and the loop and flow rows first. Later, a dco slot that ends as its calibration ends, a whole loop that stops once lock has held 20 cycles, and a shorter tdc sweep on the same grid.
     - CI prints the wall and CPU time of every bench run and their sum. The CI trial of d09cc22 summed 117.0 CPU-minutes of bench runs, against 171 before, which meets the target of 125. An earlier trial of 23a4f17, with the same figures, read 136.7 on a host that ran the unchanged model bench 16 % slower (doc/failures.rst 8.3).
   * - D1
     - medium
     - Some records did not match the runs: the divider's least swing, the band and corner of the noise estimates, the corners at which the model used estimated noise, and the tail code behind cold start and power.
     - Records corrected from the runs.
     - README and doc/failures.rst 2.7 and 9.2, read against the CI trial of b7e4237.
   * - X1
     - medium
     - The crossings had not been run with amp_detect in the clock path. At ss and -40 °C the ten cycles started 362 ps late with the TDC saturated. The whole ff loop's in-loop zero was 0.64 of a step away from the tdc bench's.
     - The start fix of H7 at the crossings, and the tdc bench's drive matched to the loop's.
     - ``make loop-crossings`` recorded in doc/loop_corners.rst section 8. The drive of the tdc bench against the loop's at ff: doc/failures.rst 5.8, which finds no difference in the drive and leaves the in-loop estimate open.
   * - P1
     - high
     - A second cycle of latency, a first answer to T1, would cut the damping in gear at ff cold start from 0.48 to 0.15.
     - Keep one cycle by tabulating the products, or drop gear to Kp × 2 and Ki × 4.
     - One cycle is kept. A core that prepares all nine updates in the full cycle passed the logic bench but missed the full cycle at ss in a quick synthesis (doc/failures.rst 6.12), so it is not kept. Open with T1.
   * - P2
     - high
     - An excursion kept inside the dither span reads the gain to 30 to 50 % rms with 32 pairs, and the dither resets off while every row is measured dithered.
     - Pair count from the scatter against a stated target, or a background correlation, with the dither on by default.
     - Background correlation with 8192 cycles, chosen for a loaded Kp spread under 5 % rms at every corner. The dither enable resets on (rtl/foscholder_apb.sv, tests/test_logic_sequencer.py). The model bench prints the loaded Kp, Ki and gain over 20 seeds at its corner, and measures bandwidth, peaking and jitter dithered.
   * - P3
     - high
     - The larger flop input pair loads the fast line and the bypass pair the slow line, so the flop alone would reverse the step. A 20 to 40 ps start saturates the TDC at ff.
     - Both lines widened with their tap loads, the scatter aimed on lines and flop together, the start stated in TDC steps.
     - tdc bench at every corner and on the mismatch samples. ten_start_steps at every corner.
   * - P4
     - medium-high
     - A CI target of 150 CPU-minutes leaves no room for the drawn TDC and the flow.
     - A target of 125 CPU-minutes before the TDC is drawn.
     - As C1.
   * - P5
     - medium
     - A filter sized by its corner alone leaves the resistor's own noise 8 dB above tank and pair, and a switch opened once at lock leaves the filter open at resume.
     - Size by C√R of about 1.3e-8 or more, and close the switch whenever the loop is not locked.
     - C√R of about 1.7e-8 at tt and 1.9e-8 at ss. tail_fast is high in every state but lock (tests/test_logic_sequencer.py and the logic bench against the twin). Row resume.

8. Review of the repaired loop and the flow bench
=================================================

With the repaired loop locked at every corner, its records, the TDC's estimated loads and the flow bench were read against the runs, the TDC deck was run at ss with added tap loads, and the controller was timed through the stock flow. The findings covered so far are listed in the following table. J2 and J4 are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 30 22

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covering test or run
   * - J3
     - medium
     - The TDC's step follows the balance of its tap loads, not their size. At ss, 4 fF on every line node moved the step from 9.78 to 10.06 ps, but 2 fF on each feedback tap alone gave about 14.0 ps and moved the zero 24 ps, so the tdc bench stopped on q0. Each feedback tap drives seven gates in its flop and d and db one each, yet the schematic estimated 2 fF of wire for both.
     - Tap loads estimated from fan-out before drawing, a sweep that reads a 15 ps step with its zero moved 25 ps, and the taps of both lines drawn with matched wire.
     - ``make tdc-imbalance`` (doc/tdc_imbalance_ss.rst), first on the schematic with fan-out loads at commit 367cd32 (step 12.26 ps, 8.07 ps with 2 fF on every reference tap and 16.52 ps on every feedback tap) and now on the extracted layout with the two-pass sweep of 957c565 (12.04, 8.36 and 16.61 ps; 12.35, 8.35 and 16.64 ps with the single pass of 46f2a62). ``make tdc-balance`` sums the extracted wire of each tap and mid pair (worst 0.08 fF apart). Row tdc_step_drawn in signoff/tdc.toml on the extracted TDC at tt, ss and ff, and the planted fault ft_tap_detour, every feedback tap drawn the long way round, which it catches at ss (16.35 ps in the CI trial of 957c565, 16.06 ps in that of 46f2a62). The row stands in signoff/pending only because the bench's reference buffer and divider stage are not drawn.
   * - J1
     - medium
     - The gain measurement's pseudo-random offset of ±1 LSB moved the phase 3.2 ps peak to peak at ss, about 1.56 ps rms in 10 kHz to 50 MHz, so for the measurement's window after the first lock the ss jitter was about 2.2 ps, above the 2.0 ps stretch, and no run stated it.
     - Offset of half an LSB through the sigma-delta's sum, correlation with both signs that reach an error, 32,768 cycles (327.7 µs).
     - The model bench's jitter_measuring_ps, printed at every corner beside the locked jitter: 1.55 ps at ss, 1.29 ps at tt and 1.04 ps at ff (model, CI trial of c724686). tests/test_model_gain.py.
   * - J5
     - medium
     - The pending reason for the slow setup row named one failing path of four (gear -15.63, band preset -11.62 and gain measurement -4.54 ns failed too).
     - Every failing group in the reason.
     - signoff/pending read against the flow bench of c724686: one group fails, the band search's registered product (-0.206 ns at ss).
   * - J6
     - high
     - The controller could not close 100 MHz at ss with one cycle of latency: the platform's adder map made every sum a ripple chain of full adders, and even without it the work after the falling-edge select needed about 13 ns against 5.
     - ADDER_MAP_FILE empty; loop core on the falling edge (1.5 cycles) with the gains tabulated, one carry-save level and one prefix add with the sigma-delta folded in; calibration paths registered, no multicycle path; sums on kept prefix adders (doc/failures.rst 6.12 to 6.14).
     - Flow bench: +1.905 and +1.834 ns of setup slack at ff, hold met at both corners, no violation; at ss +0.011 ns on d14faed and -0.206 ns on the band search's product in the final RTL (slack_slow_setup pending). Logic bench, every case with no cycle off the twin; cold start, resume, bandwidth and peaking at every corner in the model; the whole tt loop on transistors (lock at cycle 69).
   * - Q1
     - high
     - Gear at Kp × 3 and Ki × 8, chosen at the preset Kp, ran coarse swaps and resume on the measured Kp and dropped lock at every ramp swap at ff in a cycle model.
     - High gear at × 3 and × 8 on the preset Kp and × 4 and × 16 once a gain is measured; the saturated codes in their own rows at × 4 and × 16 in every gear; saturation step 1/4 LSB.
     - Row temperature_ramp (ramp_drops 0 at tt, ss and ff, default ratio at 0.85 and 1.15) and row resume (2.59, 2.74 and 2.84 µs at tt, ss and ff), model with the falling-edge twin. tests/ctrl/ctrl_cases.py (gain rows).
   * - Q2
     - high
     - With the integrator and fine code on the falling edge, the rising-edge lock detector and drift tracker would get half a cycle for their 19-bit subtracts.
     - Rising-edge copies of the integrator, the fine code and the gear for lock detection, drift tracking and the APB reads; the lock flags sampled beside the TDC word.
     - Flow bench (lock detection and drift meet at both corners). tests/test_logic_sequencer.py reads the copies. Drift waits one SETTLE cycle for the copy of the restarted gear (doc/failures.rst 6.16).
   * - Q3
     - high
     - At 1.5 cycles an offset's phase step lands half on each of two reference edges, so a one-lag correlation would read half the gain and load twice the Kp.
     - Each error correlated with the signs of both lags (3 and 4) and the sum scaled for the half LSB; 32,768 cycles, chosen for a loaded Kp within 5 % rms at ff; counter and twin records widened.
     - Linear test loop in tests/test_model_gain.py (lags 3 and 4 each read about 0.25 K, the gain 0.98 to 1.07 K). Loaded Kp over 5 seeds in CI (3.0 to 3.7 % rms); ``make model-gain-spread`` runs 20 seeds a corner and writes doc/gain_spread.rst, but has not been run yet. Bandwidth 1.66 to 1.81 MHz and peaking 0.52 to 0.84 dB at tt, ss and ff.
   * - Q4
     - medium-high
     - A swap's coarse code was registered on the rising edge and its fine adjust on the next falling edge, so about 24 LSB acted alone for half a cycle.
     - coarse_th and fine_seg both registered on the falling edge, the band through a falling-edge copy, so a swap moves both on one edge; the twin applies the coarse step where the RTL does.
     - tests/test_logic_sequencer.py (the swap moves the coarse lines and the fine code on one falling edge); logic bench cooling_ramp against the twin; row temperature_ramp.
   * - Q5
     - medium
     - The revision's own additions (longer measurements in the Python twin, the flow at more cells) would push the sum of bench CPU past 180 CPU-minutes.
     - Budget as a sum of parts; gain spread over 5 seeds in CI and 20 in a make target; the flow timed with its settings before it lands.
     - The model bench's Python part stays about 52 CPU-s a corner at 32,768 cycles. The flow grew from about 32 to about 47 to 52 CPU-minutes (7,544 cells, signoff sim runs beside other work), so the CI sum is not met (README).
   * - Q6
     - high
     - Fine lines' resistors and wires did not scale, so the DCO step varied 3 to 1 by code and the ff bandwidth reached 4.4 MHz after a move in lock.
     - Lines of repeated unit cells.
     - Row dco_fine_dnl; model bandwidth after the move.
