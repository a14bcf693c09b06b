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
     - The exact-match grid points of the transfer bench (u = v) at tt, ss and ff, and the residual lines of build/sky130/sizing_report.txt. The calculator's all-white and all-black cases belong to the calculator part.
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
     - The calculator's benches, which will print zero slots in nanoamperes and list them in tests/misses.
   * - R6
     - The ripple allowance used 1.4 mV where 3 % of current is n U_T ln(1.03), 0.8 mV at ss, and left out the output device.
     - major
     - Not built yet.
     - The calculator and ripple bench parts.
   * - R7
     - The planted fault could trip an assertion, be ignored by ngspice's mult, or change the netlist without the layout.
     - major
     - The netlist and layout writers read one geometry table. A repeated record in that table is a repeated instance in both views, which the layout writer's tests cover.
     - tests/layout.test for the repeated record. The fault itself belongs to the calculator part.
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
     - The DC-element lines of the sizing report.
   * - 2
     - The output is never checked over the 0.2 to 0.6 V range of the out pin.
     - Not built yet. The calculator's static bench will run at both ends of the range.
     - The calculator part, listed in signoff/pending.
   * - 3
     - No run covers skewed NMOS and PMOS corners, where a follower loses its headroom.
     - The kit dictionary holds sf and fs at both temperature limits and both supply limits, and every sizing assertion is applied there. The case held for the plan: at fs, 85 C the follower's V_GS left MP under 4 U_T until the standing current was raised.
     - The sf and fs rows of the sizing report.
