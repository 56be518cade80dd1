Design review
=============

The plan of the buffer was reviewed by working concrete cases through it, and the faults below were shown before any design work. Each row gives the failing case, its severity, the fix that the design carries and the test or run that covers it. Later rows come from a second review of the plan and from the first simulations, which changed the architecture and so were reviewed the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The third stage mirrored one diode load, so the inner Miller loop crossed at 1.0 to 1.4 times the outer unity-gain frequency and loop models gave 18 to 32 degrees of margin.
     - serious
     - Push-pull output fed from both fourth-stage outputs, with 25 copies of each side current in the first cut, 30 since the margin was raised for the layout.
     - Rows phase_margin, phase_margin_mismatch, settle_rise and settle_fall; bench inner_loop with rows inner_loop_crossover and inner_loop_margin.
   * - 2
     - The DAC decoded a sign bit while the logic used two's complement, so code -1 gave -31 steps.
     - serious
     - Sign and magnitude from -31 to +31 in the DAC, the logic and every bench.
     - Row trim_monotonic over all 63 codes; the logic bench; row trim_search.
   * - 3
     - A 150 us decision could not resolve the last bits from a rail, so a third of offsets ended 2 or 3 codes off.
     - serious
     - The logic closes the loop for 20 us before every decision and opens it for a 120 us window.
     - The logic bench checks both times; row trim_search at tt and ss.
   * - 4
     - The search truncated and the offset bench used the best code, so one code of error was never seen.
     - serious
     - A half-step cell in trim mode makes the search round, and trim_offset applies the logic's own rule.
     - Row offset_trimmed.
   * - 5
     - The step could not hold its window of about 4% when the pair sat in moderate inversion.
     - serious
     - Pair in weak inversion, weak-inversion beta multiplier, DAC current copied from a stack of tail-sized devices so that it tracks the tail.
     - Rows trim_range and trim_step at all five corners.
   * - 6
     - The mismatch coefficient was taken per pair, so the pre-trim offset was underestimated by about 40%.
     - serious
     - 120 um² per input device and 1120 um² per mirror device.
     - Rows offset_trimmed and offset_untrimmed over 30 samples.
   * - 7
     - Slew targets did not follow from the sizes, and a class-A sink could not slew the load.
     - minor
     - Push-pull output. The steps are judged by their settling time.
     - Rows settle_rise and settle_fall.
   * - 8
     - The CPU budget left the planted faults outside the sign-off run.
     - minor
     - The budget holds the whole run, with the four planted faults (Cc drawn at half its area, the half-step cell reversed, the search's keep decision against the wrong sign, and Cc's plates swapped in the core's layout) aimed at the short benches loop, trim_rounding and the logic bench, and at LVS.
     - CI time recorded in the README.
   * - 9
     - The half-step cell had no defined polarity. With a fixed polarity a residual of -1.4 steps returned code 0, not +1.
     - serious
     - The half-step current opposes the current that trim[5] selects, and reverses with it, also at code +0.
     - Row trim_rounding adds a known offset on the transistors at every corner and runs the logic's rule, which must return -1 for +1.4 steps, +1 for -1.4 steps and +2 for -2.3 steps, and leave at most half a step. The logic bench checks the same cases on the RTL.
   * - 10
     - A binary DAC can't hold the 0.35 mV step under mismatch, because the carry from 15 to 16 swaps 15 units for 16 others.
     - serious
     - 31 thermometer-coded units, each ten W=0.5 L=20 devices in series, so that every step adds exactly one unit.
     - Rows trim_step_mismatch and trim_range_mismatch over 30 samples at tt.
   * - 11
     - The fourth stage's input capacitance does not load n2, because the pair's tail node follows its gates. The second stage then reached the inner loop's crossover and the follower oscillated near 3 MHz, while the loop gain at the feedback input still showed 67 degrees.
     - serious
     - A MOS capacitor of about 0.8 pF on n2.
     - Transient rows settle_rise, settle_fall, follow and startup; bench inner_loop.
   * - 12
     - Above the mirror's pole only half of the pair's current reaches n1, so the unity-gain frequency was half of gm1/Cc.
     - serious
     - Cc of 1.2 pF in the first cut, 1.0 pF since the margin was raised for the layout and about 0.9 pF since the crossings of the passives were met on the extraction, with the mirror's pole near a tenth of the unity-gain frequency.
     - Row ugb at every corner.
   * - 13
     - With the second stage at 0.2 uA, n1 sat only 0.26 V below vdd at fs and 85 C, and the mirror's output left saturation. The offset then moved by 2 mV between 27 and 85 C.
     - serious
     - Mirror of W/L 2.8 at low overdrive, second-stage device of L=8.
     - Row offset_trimmed at fs.
   * - 14
     - Units of 3% gave only 0.54% of scale error, yet the first binary DAC's range missed in 5 of 30 samples, a range sigma near 2.7%. The rest came from the chain between the tail and the unit reference, and the tail of 20 um² alone gave 1.3%.
     - serious
     - The tail, its copy, the PMOS mirror and the unit reference are sized together from a table of each device's share of the step's sigma (Trim DAC, section Scale error).
     - Rows trim_step_mismatch and trim_range_mismatch over 30 samples at tt.
   * - 15
     - An nfet_01v8 of W=0.42 and L=20 fails the kit's parameter check at ss, and ten in series at that width do not give the W/L that a 0.334 mV step needs.
     - serious
     - Units of W=0.5, ten devices of L=20 in series, with the step set from simulation.
     - Rows trim_step and trim_range at every corner.
   * - 16
     - The first half-step cell, two single devices in series, sank about five new units, so the search would leave 4 to 5 steps.
     - serious
     - The half-step cell is two unit stacks in series, which sink half a unit.
     - Row trim_rounding at residuals of 1.4, 2.3, 2.4 and 2.6 steps of both signs.
   * - 17
     - A model with a dominant pole and one more pole or zero can't match both the crossover and the margin. Without the first-stage mirror's doublet its crossover is gm1/Cc, twice the transistors', and without the fourth and third stages' pole pair its margin is near 84 degrees against 54.
     - serious
     - The model carries the dominant pole, the mirror's pole and zero and a nondominant pole pair, each taken from a block bench.
     - Row model_ugb from the model bench at tt, which prints the model's phase margin beside the transistors' (2.67 against 2.70 MHz, 66.6 against 60.2 degrees in its first run). Without the doublet the model crossed at 5.81 MHz, and without the pole pair its margin was 79.7 degrees (Verilog-A model).
   * - 18
     - With CORNERS set to slow and fast, the stock sky130hd flow reads SLOW_LIB_FILES and FAST_LIB_FILES, which the platform leaves unset, so the flow stops at its first Liberty read.
     - serious
     - The flow script exports both lists from the kit's sky130_fd_sc_hd libraries (ss_n40C_1v60, ff_n40C_1v95) and keeps the platform stock.
     - Rows flow_setup, flow_hold and flow_route, from the flow bench at both corners with a 5% derate (OpenROAD flow).
   * - 19
     - At 0.7 V input the power at tt reached 1.0045 mW and the bandwidth at ff_rc_high_hot 1.98 MHz.
     - minor
     - Third stage and its loads at L=1, fourth-stage tail W=44 (design notes).
     - Power and loop benches at 0.7, 0.9 and 1.1 V.
   * - 20
     - With 1 pF on the pin in place of 100 pF, the follower oscillates at tt.
     - serious
     - The datasheet requires 100 pF on the pin.
     - None: every bench loads the pin with 100 pF.

CPU time of the larger DAC
--------------------------

The review could not show the CPU time of the thermometer DAC's netlist, which is about six times the first cut's, so it was measured in the first ``.ci/run`` of a clean clone on 25 December 2026, on 8 cores with the core extracted. The trim_offset bench, 5 corners of 30 samples, took 150 runs and 188 CPU-minutes, about 75 s a run. The trim_dac bench took 35 runs and 297 CPU-minutes, about 8.5 minutes a run on the extraction against about 170 s on the schematic. The co-simulated search at tt and ss ran beside them within its 40-minute limit. The sign-off of the buffer took 94 minutes and the whole CI run 99 minutes, against the 25 minutes set for the whole ``signoff run``, so the budget is not met and stands as cpu_budget in ``signoff/pending``. In that run the follower and start-up benches also ran into their 30-minute limit at tt and ff, which the design notes describe.

Review of the revision after the drawn core
-------------------------------------------

The revision that follows the drawn core (sign-off time, margins, a power-down with a defined wake-up, the whole macro) was reviewed by reading, from the side of limits, errors and mode changes, with leakage and charge estimated by hand from the kit's model cards. The rows below are those that the work on sign-off time and on start-up at every code covers. The power-down findings (P1, P2 and P4) come with the power-down mode.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - The start-up path leaves nunit 10 to 140 mV under its final value at the end of a 10 us ramp. That is harmless at code 0, which the nominal sample trims to, but at +31 and -31 it needs 20 to 56 us to come within 1 mV.
     - serious
     - Not fixed. Three attempts on the DAC's start-up path were made: a holder that stops near the final value, a sense pair drawn as one stack, and that stack with the ramp follower kept. The last brought the full-scale codes to 5.1 to 12.8 us on the extraction with 9.59 us at the trimmed code at fs, but still missed at ss, sf and fs, so none was adopted (design notes, start-up at the full-scale codes).
     - A three-code version of the start-up bench on the extraction of commit c6c3332, which gave 34.7 to 37.3 us at +31 and -31 at tt, ss, ff and fs and 53.5 us at sf against 10 us (trim DAC, start-up). The sign-off's start-up bench runs the trimmed code, and item startup_full_scale of ``signoff/pending`` holds the miss.
   * - P5
     - The CPU budget counted operating points only. At 1 s a point they take about 90 of the 200 CPU-minutes, and step, start-up, follower and the co-simulated search are transients of minutes each on the extraction.
     - serious
     - Every closed-loop operating point needed gmin stepping from the initial guess. The operating-point benches now run once each: their first point starts from a first guess, later points from its solution held at parameters that follow the supply, and trim decisions are read with a servo that holds the pin at the input (design notes, closed-loop operating points, and operating-point benches in one run). The transient benches hold their time step to what the waveform needs, and the follower ramps one buffer for each input (design notes, bench run times).
     - The table of each bench's run time in the README, from the CI run's own folders, and the CI time recorded there.
   * - P6
     - Parts trimmed to codes away from 0 start slowly too: code -5 took 18.2 us at tt.
     - serious
     - Not fixed. Documents say the row holds at code 0 only (design notes).
     - Item startup_full_scale in ``signoff/pending``.
