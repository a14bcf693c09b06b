Design review findings
======================

The plan was reviewed before design work began, and a second set of cases was raised later against the plan and the specification. This table restates each finding in the project's terms, with the fix the design carries and the test or run that covers it. A finding whose part is not built yet names the part that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The all-white exact match with the plain split leaves microampere terms that cancel only if M1, M2 and the M3 pair see one drain voltage within about 0.4 mV.
     - blocker
     - The plain split is not used. A class-B split with a standing current I_c keeps every term near I_c squared over I_D at a match. The sizing stage prints the exact-match residual from the characterised g_ds/I.
     - The exact-match grid points of the transfer bench (u = v) at tt, ss and ff, and the residual lines of build/sky130/sizing_report.txt. In the calculator, the exact_white and exact_black cases of the static bench read 0.27 and 0.23 nA at tt, 0.11 and 0.10 nA at ss and 5.93 nA at ff (``signoff sim signoff/edc_sky130.toml static --schematic`` at commit 8db2a2d).
   * - R2
     - A floating-gate node driven only by its own device settles in microseconds (9 us for a 300 to 100 nA template step).
     - blocker
     - Every forced node (V_P, V_N, V_D) is driven by a follower. The sizing stage asserts a drain-node time constant of at most 150 ns and states the phase margin of each buffer loop.
     - The time_constant_s rows of the sizing report at every corner and crossing, and the step bench, whose final values come from operating points.
   * - R3
     - Mirrors on supply-tracking nodes shift the output by 5 to 7 % over the supply range and read the sinks 25 nA low.
     - blocker
     - Every current mirror is a wide-swing cascode, so that each output device sits at the drain voltage of its input device. NMOS and PMOS are characterised at two drain voltages.
     - tests/predict.test holds the predicted currents, which include each device's g_ds/I, to ngspice. The supply-shift row belongs to the calculator part.
   * - R4
     - The plain split drives M1, M2 and the M3 pair to 667 nA at an exact match, far outside weak inversion.
     - major
     - The standing current keeps the terms near I_c squared over I_D. The inputs are halved by 2:1 mirrors and the output devices are doubled, so no translinear device carries more than 300 nA.
     - The inversion rows of the sizing report, asserted at each device's largest current over the whole grid, exact matches included.
   * - R5
     - A percentage row has no value at a zero reading.
     - major
     - The unit's transfer row is a percentage of 600 nA, so it holds at zero readings. The step bench has no zero slot.
     - The calculator's static bench reads every case in nanoamperes against eq. 6, exact matches included, and its vdd bench refuses a case of zero distance (tests/calculator.test). The measured round of the settle bench holds no step of zero distance, and a step that has one prints its deviation in nanoamperes, which the stand-in test calculator-4.2 covers.
   * - R6
     - The ripple allowance used 1.4 mV where 3 % of current is n U_T ln(1.03), 0.8 mV at ss, and left out the output device.
     - major
     - Not built yet.
     - The ripple bench part. Until it exists, the calculator's stand-in ripple_sine bench, a 30 mV sine on vdd, reads 8.27 to 10.76 % at 1 MHz and 11.65 to 14.18 % at 20 MHz at tt, ss and ff (doc/design.rst, Calculator benches).
   * - R7
     - The planted fault could trip an assertion, be ignored by ngspice's mult, or change the netlist without the layout.
     - major
     - The netlist and layout writers read one geometry table. A repeated record in that table is a repeated instance in both views, which the layout writer's tests cover.
     - tests/layout.test for the repeated record, and the faults check of ``signoff run signoff/edc_sky130.toml`` with tests/faults/double_w_i3.patch, which repeats the MP record of unit 3 and is rebuilt by ``make edc_sky130`` without sizing. The run at commit 8db2a2d caught it, with the static error at 70.9 to 71.2 nA against 24 nA (doc/design.rst, The calculator).
   * - R8
     - A one-bit adc_bridge cannot rank distances.
     - minor
     - Not built yet.
     - The sequencer and latch part.
   * - R9
     - The area count left out the second cross-term device.
     - minor
     - The unit has seven gate networks, M3A and M3B each with its own.
     - The geometry table in build/sky130/sizing.tcl and the area figure of the layout.
   * - R10
     - A class-A follower at 0.3 uA slews the MiM load too slowly, and an nfet_01v8_lvt follower's level shift leaves the forced device 88 mV at ff, 85 C.
     - major
     - The follower geometry is chosen for the most headroom left at the worst condition, and the standing current is the least one at which every assertion holds. The sizing stage asserts the slew time and V_SD above 4 U_T for every forced device at every corner and crossing.
     - The source_drain_v and slew_s rows of the sizing report.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Answer
     - Covered by
   * - 1
     - Nonlinear DC elements let the floating gates drift with the history of a continuous scan.
     - The DC element is linear poly (sky130_fd_pr__res_xhigh_po_0p35). The sizing stage rejects any candidate whose conductance changes by more than 1 % over the largest voltage across it, which bars the pseudo-resistor pair. A settle bench from the continuous-scanning state belongs to the calculator part.
     - The DC-element lines of the sizing report, and the settle bench, which starts its measured round after three rounds of recalls, 27 us of continuous scanning, and takes its finals from the static operating points (``signoff sim signoff/edc_sky130.toml settle --schematic`` at commit 8db2a2d, 999 ns at tt, ss and ff).
   * - 2
     - The output is never checked over the 0.2 to 0.6 V range of the out pin.
     - The calculator's static bench reads every case with the out pin at 0.2 V and at 0.6 V and counts the worse reading.
     - The static bench at tt, ss and ff (``signoff sim signoff/edc_sky130.toml static --schematic`` at commit 8db2a2d), which meets the static row at both ends.
   * - 3
     - No run covers skewed NMOS and PMOS corners, where a follower loses its headroom.
     - The kit dictionary holds sf and fs at both temperature limits and both supply limits, and every sizing assertion is applied there. The case held for the plan: at fs, 85 C the follower's V_GS left MP under 4 U_T until the standing current was raised.
     - The sf and fs rows of the sizing report.

Review after the first sign-off
-------------------------------

The first unit missed its three binding rows. Runs of its netlist located the causes (U1 to U3), the plan was revised, and the revised plan was read again against the specification (R11 to R15). The redesigned unit answers them as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Id
     - Finding
     - Answer
     - Covered by
   * - U1
     - The sizing stage's node estimates did not predict the step. The input mirrors added poles of about 250 ns, and the follower's gate on the forced drain slewed for about 0.5 us.
     - The forced drain no longer carries a follower gate. Each forced loop is a two-stage amplifier whose first stage is the forced device's current mirrored into node x, with a Miller capacitor, and whose output drives a native follower. The phase margin and crossover of every loop come from an ngspice loop-gain run of the generated netlist by Tian's method, and the Miller capacitors are sized from those runs. The u path to the P loop passes only NMOS mirrors of short devices.
     - The phase_margin_deg rows of build/sky130/sizing_report.txt at every corner and crossing, the linear_time_s and slew_time_s rows of the step path, tests/simulate.test (Tian's method against a hand calculation), and the step bench. The prediction of the settling time from the node times belongs to the prediction part.
   * - U2
     - The standing current set the exact-match residual: 9.5 nA at 90 nA and 0.1 nA at 20 nA.
     - The standing current is a sizing variable, a number of eighths of the divisor copy I_D', chosen by the sizing stage with the translinear geometry for the least error predicted from the characterised law.
     - The choice table of the sizing report, and the exact-match points of the transfer bench.
   * - U3
     - doc/design.rst said that no translinear device carried more than 300 nA, but M1 carried 361 nA at (300, 100, 200) nA.
     - The sentence is gone. The weak-inversion assertion takes the largest current of any translinear device over the grid.
     - The inversion rows of the sizing report.
   * - R11
     - A small standing current raises the node of the device that carries it, so a buffer with a level shift between node and drain loses its headroom at fs, 85 C, 1.1 V.
     - No buffer sits between a node and a forced drain. Every forced drain has a cascode from the shared bias, and the follower's input is the second stage's output, whose range the sizing stage asserts.
     - The saturation_v rows (every translinear device, cascode, sink and stage at every grid point, with the out pin at 0.2 and at 0.6 V) and the follower input rows of the sizing report at every corner and crossing, sf and fs included.
   * - R12
     - No class-A follower within the supply row gives both margin and speed when it alone sets the loop's second pole.
     - The second stage and its Miller capacitor set the loop's crossover, and the follower only buffers the node. The sizing stage asserts the phase and gain margins of every loop at its largest forced current and of the P and N loops at the step's smallest, and the supply row, in one run, with the kit's wire load on every net. It asserts the node times on the step path with the capacitance of the devices, gates and drain junctions, and prints them with the wire load added. The loops' own times at the step's smallest currents are printed and not asserted, because no Miller capacitor that holds the margins meets the node limit there (doc/design.rst, Assertions).
     - The phase_margin_deg, gain_margin_db, linear_time_s and supply_a rows of the sizing report, the supply row of the transfer bench, and the listed misses sizing-10.2, sizing-10.5, sizing-10.6 and sizing-10.7.
   * - R13
     - Forced drains away from the output devices' drain voltage bias the result.
     - All eleven translinear devices have the same cascode from one bias, so every drain follows the same law of its own current, and the drain terms cancel to first order in the translinear loop. The bias follows the divisor, so that at each divisor the drains span only that point's currents.
     - The V_X line of the sizing report, and the transfer bench with the out pin at both ends of its range.
   * - R14
     - The unit's row does not fit the calculator at full scale.
     - The sizing stage predicts the error at the two full-scale points with every drain at its own voltage and prints it against 2.7 nA at every condition. It is not asserted, because the unit misses it (4.24 nA at tt), and five netlist variants did not bring the schematic under 2.7 nA at all three corners (doc/design.rst, Attempts, which also breaks the error down into its translinear and mirror parts).
     - The full-scale line of the sizing report, full_scale_na of the transfer bench, and the listed miss sizing-11.5. In the calculator, the full-scale case of the static bench reads -2.52, -11.81 and -9.28 nA at tt, ss and ff against the 24 nA of the static row (``signoff sim`` at commit 8db2a2d).
   * - R15
     - The class-AB split is slower, not faster.
     - The split stays class-B. The rectifier feeds both forced loops alike, so its errors move both forced currents together.
     - The transfer bench.
   * - Issue 23
     - At an exact match a calculator unit runs on I_0 alone, and translinear V_SD fell below 4 U_T at 85 C.
     - A copy of the ibias diode floors vcb.
     - floor_saturation_v in the sizing report.
