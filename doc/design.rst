Squarer/divider unit on SKY130
==============================

The unit computes I_SD = (I_u - I_v)^2 / I_D in the second-difference form of eq. 19 of "A Micropower Current-Mode Euclidean Distance Calculator for Pattern Recognition" (Farshidi), with the seven quasi-floating-gate pfet_01v8 devices MD, MP, MN, M1, M2, M3A and M3B of section 3. The tool writes it from kits/sky130.tcl with ``make``, and every choice below is made by lib/apart/sizing.tcl from the characterisation in build/sky130/devices.tcl and from ngspice runs of the sized netlist. Figures marked "sizing report" come from build/sky130/sizing_report.txt of that run. Figures marked "schematic run" come from ``signoff sim signoff/sqdiv_sky130.toml BENCH --schematic``, and figures marked "sign-off run" come from ``signoff run signoff/sqdiv_sky130.toml`` on the extracted layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.1 to 1.3 V
     - the only supply
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - u, v
     - current in
     - 100 to 300 nA into the pin, one NMOS V_GS
     - the two inputs whose difference is squared
   * - d
     - current in
     - 200 to 600 nA into the pin
     - the divisor copy I_D
   * - out
     - current out
     - I_SD out of the pin, pin held at 0.2 to 0.6 V
     - the output
   * - ibias
     - current in
     - 50 nA into the pin
     - the reference of the static split sources, the second-stage loads and the follower bias

Structure
---------

Inputs and split
~~~~~~~~~~~~~~~~

Each input pin enters a diode of composite NMOS units. A composite unit is a bottom device and a wider top device with one gate, so that the bottom device sits at a drain voltage set by the two gate drives and no cascode bias line is needed. The translinear core runs at half the pin currents, so I_D' = I_D / 2 and the output devices are two instances each.

The split is class-B with a standing current. A static PMOS source of 100 nA from ibias feeds node a, node z and node xp. Node a also carries a copy of I_u / 4 and passes the rest, (100 nA - I_u / 4), to a diode whose copies reach z and xp, so that the u signal reaches xp through NMOS mirrors only. Node z carries a copy of I_v / 4 out, and a PMOS rectifier diode supplies (I_v - I_u)+ / 4 there. The rectifier's copies feed both xp and xn, so any error of the rectifier moves both forced currents alike and leaves their difference exact. The standing current I_c is a number of eighths of I_D', taken from the divisor reference, so it grows with the divisor. The forced currents are I_dp = I_c + (I_u - I_v)+ / 2 and I_dn = I_c + (I_v - I_u)+ / 2.

Forced loops
~~~~~~~~~~~~

Every forced node (V_P, V_N, V_D) is driven by a two-stage loop. The forced device's drain current passes its cascode into a composite NMOS mirror, whose copy at half (P and N) or a quarter (D) of the current sinks from node x, where the PMOS reference of that loop sources its share of the forced current. Node x is the input of an NMOS common-source stage with a PMOS load, and a MiM capacitor in series with a poly resistor from its output y back to x compensates the loop. y drives a native follower (nfet_03v3_nvt), whose source is the node. Node x therefore sits one NMOS gate drive above ground at every operating point, which leaves the sinks and sources on it their headroom, and the follower holds the node with its own output conductance against the charge that other nodes couple into it.

Core and output
~~~~~~~~~~~~~~~

All eleven translinear instances have the same pfet_01v8_lvt cascode from one bias, so every drain follows the same law of its own current, and the drain terms cancel to first order in the translinear loop. The bias is a diode of the cascode's type fed from the divisor input, so that at every divisor the drains span only the currents of that point. A copy of the ibias diode, a single 0.42/6 um nfet_01v8 (MBXF), adds a floor to the bias diode's current, 12.3 nA at tt in the drain model. In the calculator an exact match leaves a unit only the floor I_0 at its divisor pin, and the bias diode's share of I_0 alone, about 1.6 nA, lies near its leakage at 85 C. M1 and M2 reach the out pin through their cascodes. The M3 pair drains into a diode of an NMOS bottom device and a native top device, which holds the diode near the middle of the out pin's range, and a copy sinks 2 I_3 from the out pin.

Gate networks
~~~~~~~~~~~~~

Every translinear device has two equal MiM capacitors (sky130_fd_pr__cap_mim_m3_1) and two equal poly resistors (sky130_fd_pr__res_xhigh_po_0p35) from its two inputs to its floating gate. A device of two instances has one capacitor and one resistor from each input for each instance, so that every network has the same attenuation and the same time constant.

Sizing choices
--------------

The sizing stage makes its choices in this order. The figures are those of the sizing report.

.. list-table::
   :header-rows: 1

   * - Choice
     - Rule
     - Result
   * - translinear geometry and standing current
     - among W/L 32 candidates from 4.8/0.15 to 32/1 and I_c of one to three eighths of I_D', the least predicted error with equal drains that keeps I/I_spec at most 0.1 and leaves every follower room at every corner and crossing
     - W = 8 um, L = 0.25 um, I_c = I_D'/8 (12.5 to 37.5 nA over the grid), predicted error 3.31 nA
   * - gate capacitors
     - C_1 + C_2 twenty times the gate capacitance at the largest current, at the lowest MiM density
     - 7.0 um square, eq. 15 ratio at least 21.5 (ff)
   * - DC element
     - the feasible candidate of least area (below)
     - poly, 4.42 MOhm, 600 um of res_xhigh_po_0p35 per element
   * - followers
     - the candidate that leaves the most room at the follower input, chosen again from the operating points of the sized netlist
     - P 8/0.8 at 0.75 uA, N 4/0.8 at 0.3 uA, D 0.42/0.9 at 0.2 uA
   * - Miller capacitors
     - the least capacitors that give 63 degrees of phase margin at every condition, found by secant steps on ngspice loop-gain runs, then raised where a gain margin falls under 7 dB
     - P 5.9 um, N 7.0 um, D 8.2 um square, with 100 um of res_xhigh_po_0p35 in series

The gate capacitors are well above the ratio of ten that eq. 15 needs, because the tail of the step follows the differences in capacitive attenuation between the gate networks.

DC element
----------

Three candidates are judged at every corner and crossing against three bounds. Loading is the current that the gate networks draw from a follower, as a share of its bias, at most 0.5. Leakage is the floating-gate shift, leakage times R/2, as a share of n U_T, at most 1 %. Nonlinearity is the change of conductance over the largest voltage across the element, at most 1 %.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Loading
     - Leakage shift
     - Nonlinearity
     - Feasible
   * - poly, 4.42 MOhm
     - 0.429
     - 8.6e-7
     - 5.5e-7
     - yes
   * - pseudo-resistor pair
     - 1e-6
     - 0.368
     - 1
     - no
   * - reset switch
     - 0
     - 0
     - 0
     - no, the unit has no reset phase in continuous operation

The poly resistance per micrometre and its voltage coefficient come from an ngspice operating point of a 100 um element at each passive corner (build/sky130/passives.tcl). The pseudo-resistor figures are estimates from the characterised off-state leakage of pfet_01v8.

Loop checks
-----------

The sizing stage writes the sized netlist and simulates it before any layout exists. Each loop is broken at its follower's output by Tian's method, at its largest forced current and, for P and N, at the low point of the settling row's step. Operating points at every grid point, with the out pin at 0.2 and at 0.6 V, give the shared drain voltage V_X, the supply current and the headroom of every transistor.

These check decks carry the kit's wire load, a capacitance to ground on each net of the unit (the wiring entry of kits/sky130.tcl). The figures were taken from the extraction of the unit's layout in a sign-off run. Without them the first compact layout rang after extraction at about 1.5 MHz and took 1.7 to 3 us to settle, while the sizing stage had found at least 60 degrees of phase margin in the same loops without wire load. Runs of the P loop's deck at tt and the step's low point, with the wire load taken off net by net, show the effect. With the Miller capacitors of this release the phase falls through -180 degrees at 2.8 MHz with the wire load and at 9.7 MHz without it, and most of the difference comes from xp, yp, qp and fp.

Each deck starts its operating point from the predicted forced nodes, buffer inputs and cascode bias vcb. From such a start ngspice can settle on a solution with nodes hundreds of volts outside the rails, which the AC runs then read as a dead loop. A case whose return ratio is at most one at the lowest frequency is therefore run again with its start for vcb moved by 10 mV, at most three times, and the sizing report names every case that needed a further start. In the sizing run at the commit that adds the floor of vcb, the D loop at ff at its largest current read from its second start.

The series resistor of each Miller capacitor is 100 um long. A longer one keeps the return ratio flat above its zero, and the rising output impedance of the follower then lifts it above one again near 12 MHz at -40 C. The gain-margin assertion guards that case.

Assertions
----------

The sizing stage asserts at the three corners and at the thirteen crossings of kits/sky130.tcl. The tightest value at the three corners is below, from the sizing report.

The floor row takes operating points of the sized netlist with the divisor at the calculator's floor I_0 = ibias/4, 12.5 nA, and u = v at 100 and at 300 nA, the exact matches at which a unit of the calculator runs on the floor alone, with the out pin at 0.2 and 0.6 V. It holds the least translinear V_SD there to 4 U_T. These points are run apart from the grid, whose operating points correct the followers' input ranges. The tightest condition is fs at 85 C, where M3A keeps 0.147 V at 1.1 V against 0.1235 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - I/I_spec, translinear
     - at most 0.1
     - 0.072
     - 0.095
     - 0.058
   * - eq. 15 ratio
     - at least 10
     - 24.4
     - 26.3
     - 21.5
   * - headroom of every transistor
     - at least 4 U_T
     - 0.1302 V (MA)
     - 0.1253 V (MA)
     - 0.1347 V (MA)
   * - translinear V_SD with the divisor at the floor
     - at least 4 U_T
     - 0.200 V (MD)
     - 0.178 V (MD)
     - 0.195 V (M2)
   * - follower input room
     - at least 4 U_T
     - 0.3705 V (P)
     - 0.240 V (P)
     - 0.2557 V (P)
   * - supply current
     - at most 3.5 uA
     - 3.317 uA
     - 3.218 uA
     - 3.418 uA
   * - phase margin, every loop case
     - at least 60 deg
     - 70.0 deg (N)
     - 76.3 deg (N)
     - 63.3 deg (D)
   * - gain margin, every loop case
     - at least 6 dB
     - 14.4 dB (P)
     - 13.1 dB (P)
     - 13.4 dB (P)
   * - node time on the step path, devices
     - at most 150 ns
     - 114 ns (x3)
     - 108 ns (x3)
     - 118 ns (x3)
   * - slew time on the step path, devices
     - at most 300 ns
     - 83.9 ns (x3)
     - 79.5 ns (x3)
     - 86.4 ns (x3)

A node time is C / g_m at the smallest current that the node's diode carries in the step of the settling row, and the slew time is C times the diode's voltage swing over the current step. The asserted figures take C as the gate capacitance of the devices on the node and their drain junctions. The characterisation gives each geometry a second, switched-off instance with the drain area and perimeter of the layout writer's fingers (the drain_diffusion entry of the kit, 0.29 um for SKY130), and sweeps its capbd in reverse bias from 0 V to the supply. The x3 node comes closest to the limit, at 140.7 ns at ss_hot, and 40 fF of its 67 fF at tt are the drains of the four M3 cascodes.

The report also prints each node time with the kit's wire load added, without asserting it, since the wire load comes from the extraction of an earlier layout and not from the sizing. With it node a takes 150.4 ns and x3 takes 203 ns at tt, against 70.7 and 114 ns without. The report further prints, without asserting them, the loops' times at the step's low point, 1 / (2 pi f_c). They are 392, 423 and 340 ns for P and 2.01, 2.34 and 1.72 us for N at tt, ss and ff. The tests sizing-10.2, sizing-10.5, sizing-10.6 and sizing-10.7 hold the loops' times and the wired times of a and x3 to the 150 ns node limit and are listed misses.

Predicted error
---------------

The sizing stage predicts the transfer error at every grid point, with the out pin at 0.2 and at 0.6 V, from the characterised law of each device at its own drain voltage. The cascode law gives each translinear device's V_SD from its current and its cascode's drain. The M3 pair's diode sets x3 and xm, and the output sink copies the diode with its drain at the out pin. The forced currents are those of the ideal split, and the body effect of the cascodes is left out, since the kit's cascodes are characterised with their source at the bulk. The report prints the error at every grid point at tt, ss and ff, and the largest error and the full-scale error at every condition.

The table holds the prediction against operating points of cells/sky130/sqdiv.spice with the out pin at 0.2 V, run with the tool's own model header (the runs of predict-2.1 to predict-2.3 at tt, and the same decks at ss and ff).

.. list-table::
   :header-rows: 1

   * - Point (I_u, I_v, I_D)
     - tt, predicted and simulated
     - ss, predicted and simulated
     - ff, predicted and simulated
   * - exact match (300, 300, 200) nA
     - 0.15 and 0.14 nA
     - 0.18 and 0.16 nA
     - 0.16 and 0.36 nA
   * - mid-scale (200, 100, 400) nA
     - 1.36 and 1.03 nA
     - 2.09 and 1.78 nA
     - 0.48 and 0.15 nA
   * - full scale (300, 100, 600) nA
     - 4.24 and 3.32 nA
     - 3.88 and 3.18 nA
     - 2.39 and 1.16 nA

The full-scale error of R14 is at most 2.7 nA. The predicted figure is 4.24 nA at tt and reaches 4.37 nA at ff_cold, so it is printed against that limit and not asserted in this release. The test sizing-11.5 holds it to the limit and is a listed miss. At full scale with the out pin at 0.2 V, the output sink runs at 0.2 V of V_DS while its diode's drain xm sits at 0.49 V. The cross-term mirror's share of the error, the diode's current less the sink's, is 1.74 nA of the predicted 4.24 nA at tt and 1.43 nA of the simulated 3.32 nA, and predict-2.4 holds the two within 0.5 nA. Evaluated with the sink's drain held at xm, the same model gives at most 2.50 nA at full scale over the sixteen conditions. The rest of the error is the translinear residual, whose breakdown is in Attempts.

The sizing stage also prints the transfer error of its own operating points of the sized netlist, the largest over the 54 bench points at each condition, against the row's 6 nA. It is not asserted. In the sizing report it is at most 5.76 nA at tt, ss and ff, and reaches -7.31 and -7.36 nA at fs_hot_low and fs_hot_high, both at (300, 100, 200) nA with the out pin at 0.6 V. The test sizing-11.7 holds every condition to the row and is a listed miss. The sign-off run covers the three corners only, and the crossing runs stand in signoff/pending (corners:*).

The predicted settling of the step bench takes the P loop at the step's final point as one pole of time constant 1 / (2 pi f_c), from the loop-gain run there. The output goes as the square of the input difference, so the 2 % band of the output is a 1 % band of the difference. The other node times on the path, with their wire load, add in quadrature and their slew times add. The table compares the prediction with the step bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Runs
   * - settling, predicted
     - 2404 ns
     - 2430 ns
     - 2301 ns
     - sizing report
   * - settling, simulated
     - 1195 ns schematic, 954 ns extracted
     - 1211 ns extracted
     - 1336 ns extracted
     - predict-3.1 at tt, sign-off run
   * - supply current, sizing stage and sign-off run
     - 3.317 and 3.32 uA
     - 3.218 and 3.22 uA
     - 3.418 and 3.42 uA
     - sizing report, sign-off run

The prediction is twice the schematic's settling at tt, and the test predict-3.1, which allows 30 %, is a listed miss. The down step sets the predicted figure, 4.6 time constants of 390 ns with the wired node times of a and x3 added. The sizing report of commit b4da295, whose node times had neither wire load nor drain junctions, gave 1920 ns. The sign-off run settles the down step at tt in 954 ns and the up step in 831 ns against a predicted 1618 ns. The supply figure of the sizing stage is an operating point of the sized netlist, not a model.

Mismatch bounds
---------------

The kit's models entry names the library sections that carry the mismatch term and the switch that turns it on, and the characterisation loads those sections. On SKY130 they are the process sections themselves. The characterisation deck of each condition repeats every translinear candidate 40 times inside a wrapper subcircuit that sets MC_MM_SWITCH to 1 in its own scope. Each repeated instance then takes its own AGAUSS draw of the model's threshold term, sw_mm_vth0 / sqrt(W L) with sw_mm_vth0 = 5.856 mV for pfet_01v8, and the nominal instances keep the term at zero. The deck sets ``.option seed=1729``, so the draws are fixed and are the same at every condition. Each instance is fitted over the nominal device's current range in the same way as the nominal device, and Delta n and Delta I_s/I_s are the standard deviations of the fitted n and ln I_s over the 40 instances.

The sizing stage evaluates eq. 32 and 36 of the calculator paper at tt, ss and ff for the chosen translinear geometry and prints them with their inputs. They are printed and not asserted.

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
     - Source
   * - K
     - entries of a pattern, which is the number of squarer/divider units of eq. 10
     - kit key pixels, 9
   * - I_L, I_H
     - ends of the input range, the black and white pixel currents of section 5
     - kit key unit_current, 100 and 300 nA
   * - n, I_s
     - nominal fit of eq. 12 for the translinear device at the corner
     - devices.tcl
   * - Delta n, Delta I_s/I_s
     - one standard deviation over the repeated instances
     - devices.tcl

The kit key templates is the number of stored templates. It equals K in this release only because both are nine.

The paper writes ln I_H in eq. 32. The logarithm comes from eq. 30, whose currents are those of eq. 28 divided by I_s, so the tool takes ln(I_H/I_s) with I_s of eq. 12, the current at V_SG = 0. Eq. 31 sums three such logarithms, so the deviation it implies for one circuit is three times the one stated before eq. 32. The tool evaluates eq. 32 as printed.

Both equations stack the largest current ratio I_H^2/I_L with one sign in every device of every unit, so they are bounds and not expected errors. The model's mismatch term moves the threshold only, and the true Delta n of this model is zero. The fitted Delta n, near 1e-3 of n, comes from the fit's current window, which takes other points of the 2 mV grid when the curve shifts (test mismatch-5.4), so eq. 32 here measures the resolution of the fit. The unit's translinear devices carry currents down to the standing current I_c, 12.5 nA at the smallest divisor of the grid (sizing report) and 0.78 nA with the divisor at the calculator's floor, which lie outside the paper's range of 100 to 300 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Delta n, of n
     - 0.00194 of 1.9403
     - 0.00183 of 2.3545
     - 0.000797 of 1.6965
   * - Delta I_s/I_s
     - 0.072
     - 0.079
     - 0.065
   * - eq. 32
     - 353 nA
     - 371 nA
     - 121 nA
   * - eq. 36
     - 5247 nA
     - 5735 nA
     - 4746 nA

The figures are those of the sizing report, for the translinear geometry of 8/0.25 um.

The SG13G2 models keep the mismatch term in separate sections of cornerMOSlv.lib (mos_tt_mismatch and the like). Their subcircuits draw the threshold, mobility, width and length of each instance by AGAUSS while its parameter mm_ok is 1, which is the default. The kit therefore names these sections with a switch of kind instance, and the characterisation places every nominal and junction instance with mm_ok=0 and the 40 repeated instances of each candidate with mm_ok=1, without a wrapper. At mm_ok=0 the draw has zero sigma, and the nominal currents equal those of the plain section over the weak-inversion range. The test mismatch-7.3 found no difference at any of its 3063 points at tt, against an allowance of 1e-6. Each repeated instance draws its own threshold, and the draws repeat under the seed and change with it (test mismatch-7.5). The threshold term alone predicts Delta I_s/I_s as sg13g2_lv_pmos_delvto_mm / sqrt(W L) / (n U_T), with the coefficient at 2.2 mV, and the table gives that figure beside the fitted one.

.. list-table::
   :header-rows: 1

   * - Figure at 8/0.25 um, SG13G2
     - tt
     - ss
     - ff
   * - Delta n, of n
     - 0.00109 of 1.3178
     - 0.000904 of 1.2845
     - 0.00132 of 1.3566
   * - Delta I_s/I_s
     - 0.0443
     - 0.0577
     - 0.0366
   * - Delta I_s/I_s from the threshold term
     - 0.0456
     - 0.0603
     - 0.0372
   * - eq. 32
     - 176 nA
     - 269 nA
     - 104 nA
   * - eq. 36
     - 3227 nA
     - 4208 nA
     - 2671 nA

These figures come from ``bin/apart kits/sg13g2.tcl`` at commit 7380209, which characterised all sixteen conditions and stopped at the follower choice, evaluated by lib/apart/mismatch.tcl with K = 9, I_L = 100 nA and I_H = 300 nA. There is no SG13G2 sizing report. At L = 0.13 um the fitted Delta I_s/I_s exceeds the threshold term by up to a factor of two (0.0842 against 0.0414 at ff). Which of the drawn terms adds the excess was not measured.

The unit on SG13G2
------------------

kits/sg13g2.tcl targets the same unit on SG13G2 with the locked corners of signoff/sqdiv_sg13g2.limits.toml and the thirteen crossings of SKY130. The tool characterises it with the same decks, after writing the OSDI start-up file of the PSP models into each build folder, and sizes it with the same stages. Three parts of the unit differ from SKY130, because the kit has no native or low-threshold device.

.. list-table::
   :header-rows: 1

   * - Part
     - SKY130
     - SG13G2
   * - forced-node buffer
     - common-source NMOS second stage MS with PMOS load ML, native follower MF, single NMOS sinks MB
     - PMOS common-source driver MO from vdd, gate on x, composite NMOS sinks MB and MCB, no second stage
   * - Miller network
     - from x to the second stage's drain y
     - from x to the node
   * - cross-term mirror
     - 0.42/6 diode MX under a native top MXT, plain output MXO
     - composite units on both sides, MX and MCX for the diode, MXO and MCXO at the out pin
   * - cascode bias
     - 1/5 (chosen)
     - 0.42/16 (chosen)

Each forced node sits one translinear V_SG below vdd, and at ff with 85 C that is 0.06 V at the smallest term current. An sg13_lv_nmos follower would need its gate 0.17 to 0.23 V above vdd. A PMOS follower with a bias source above the node, the first attempt on this kit, left the source 0.062 V short of its 4 U_T at ff_low, and the sizing stopped at the follower choice. The driver stands between vdd and the node without needing saturation. Its V_SD is the node's room below vdd, and the tool holds that at 2 U_T or more (driver_factor in lib/apart/sizing.tcl), where a weak-inversion device carries 86 % of its saturated current and has an intrinsic gain (exp(V_SD/U_T) - 1)/n near five. The loop-gain runs measure the loops at those points, and the loops' gain margins are taken at the top of the sweep where the phase of the two-pole loop never reaches -180 degrees. The single NMOS sinks of SKY130 carried twice their current at the node's drain voltage on this kit, so the driver's sinks are composite units.

The native-topped cross-term diode holds its bottom device near the middle of the out pin's range. A probe of the drain model at tt, run outside the tool while this change was written for the 7/0.25 device with I_c of 3/8 and the 0.42/16 cascode bias, shows the difference. With an sg13_lv_nmos top the bottom sat at the model's floor of 0.05 V, and the error at an exact match was -12.7 and -22.4 nA with the out pin at 0.2 and 0.6 V. With composite units on both sides it was 0.00 nA. The tool now chooses the cascode bias device as the one of least V_SG among the cascode candidates that keeps every translinear V_SD of the drain model at 4 U_T or more. On SKY130 that is the 1/5 device of the earlier releases. On SG13G2 the same probe gave a least translinear V_SD of 0.015 to 0.054 V with the 1/5 device at tt, ss, ff_low, ss_hot and ff_cold, and the sizing report of 8e5cd6a gives at least 0.017 V above 4 U_T with 0.42/16. The drain model's fixed-point steps swung without settling on the short SG13G2 devices. The SG13G2 sizing run before the change stopped with ln I of M2 still moving by 0.0406 after its last step, and its cascode sources and currents are now roots found by false position, which move the SKY130 predictions by less than 0.1 pA.

The unit is not signed off on SG13G2 in this release. ``bin/apart kits/sg13g2.tcl`` at commit 8e5cd6a sizes every part and runs every check, and it stops at the assertions before it writes cells/sg13g2 and benches/sg13g2. Its message begins::

    apart: sizing assertion failed: MA at tt: saturation_v = 0.04461 against min 0.1035; unit at tt: supply_a = 3.784e-06 against max 3.5e-06; MXO at ss: saturation_v = 0.0329 against min 0.08037

The failed figures of that run fall into three groups.

.. list-table::
   :header-rows: 1

   * - Figure
     - Devices and conditions
     - Value against limit
   * - saturation_v of composite bottoms
     - MA (node a) at 14 conditions, MXO at ss and the cold sf crossings, MIV at ss_hot
     - 0.028 to 0.057 V against 4 U_T, 0.080 to 0.124 V
   * - supply_a
     - unit, every condition
     - 3.63 to 4.05 uA against 3.5 uA
   * - driver_drain_v
     - MOP at ff and ff_low
     - 0.052 and 0.056 V against 2 U_T, 0.062 V

The composite units of SKY130 keep their bottoms saturated because the tops are nfet_01v8_lvt. With sg13_lv_nmos on both halves the bottom's V_DS is 0.03 to 0.14 V, found by an operating-point sweep of bottoms 0.42/1, 1/2 and 0.42/2 under tops 2/0.5 to 8/0.13 at 10, 50 and 150 nA over seven conditions, and no pair keeps 4 U_T at every condition. The NMOS units of SG13G2 need separate cascodes on a bias line. The supply is over its row by 0.13 to 0.55 uA, and the table below breaks it down. The operating points give the driver 0.052 and 0.056 V of drain at ff and ff_low, where the model of the sizing stage left it at least 0.067 V, and predict-4.1 shows node errors of the same kind on SKY130. These stay open, and signoff/pending holds the four rows of sqdiv_sg13g2 with this reason.

The sizing stage also simulates the sized netlist's transfer error at every grid point, which it prints and does not assert. ``bin/apart kits/sg13g2.tcl`` at commit 24ee982 gives a largest error of 97.3 nA at tt, -63.3 nA at ss and 165.3 nA at ff, against the 6 nA of the transfer row, and 63 to 165 nA over the sixteen conditions. The exact match (100, 100, 200) nA reads 9.6 nA at tt. Outputs with u above v come out too small and those with v above u too large, so the two forced currents of the split carry an offset between them. The composite units with sg13_lv_nmos bottoms copy with errors of 6 to 12 % because their bottoms run in the linear region, and the split feeds those errors straight into the forced currents.

The supply of the same run at tt and (100, 300, 600) nA with the out pin at 0.2 V is 3.78 uA. Every branch draws from vdd through a PMOS device, and the currents of those devices in that operating point add up as follows.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current, nA
   * - split sources
     - PS, PSA, PSZ, PSP
     - 448
   * - rectifier
     - R, RP, RN
     - 182
   * - divisor reference and standing currents
     - PD, PDD, PDP, PDN
     - 288
   * - cascode bias
     - PX
     - 81
   * - drivers
     - MOP, MON, MOD
     - 1397
   * - forced devices
     - MP, MN, MD
     - 653
   * - output devices
     - M1, M2, M3A, M3B
     - 735

The drivers take 37 % of the supply, against their design bias of 0.75, 0.3 and 0.2 uA, because MOP carries 915 nA where its sinks were sized for 750 nA and the composite sinks copy high.

A probe outside the tool tried the SKY130 recipe of the composite units on SG13G2, with an sg13_hv_nmos bottom under the sg13_lv_nmos top. It rewrote the operating-point decks of that run at tt, ss and ff with every NMOS device whose source is on vss made sg13_hv_nmos (the lengths of 1 and 2 um are within that device's range), cornerMOShv.lib loaded beside cornerMOSlv.lib with the same section, and MXO made a single device because the out pin at 0.2 V leaves no room for a composite unit under a 0.6 V gate. The sizes and currents stayed those of the sized netlist.

.. list-table::
   :header-rows: 1

   * - NMOS bottoms
     - Largest error, tt, ss, ff
     - Largest supply, tt, ss, ff
   * - sg13_lv_nmos (sized netlist)
     - 97.3, -63.3, 165.3 nA
     - 3.78, 3.63, 4.05 uA
   * - sg13_hv_nmos everywhere
     - 30.9, -605.8, 12.6 nA
     - 3.63, 6.72, 3.37 uA
   * - sg13_hv_nmos except the loop mirrors Q and Z
     - 16.9, -747.8, 10.1 nA
     - 4.30, 8.27, 3.25 uA

At tt and ff the hv bottoms take the error down by a factor of 3 to 16. The composite diodes with hv bottoms (u, v, d, ibias, a and x3) sit at 0.46 to 0.57 V at ff and 0.68 to 0.76 V at ss in the first variant at (100, 300, 600) nA. At ss, with 1.1 V and -40 C, the operating point rests with V_N at 0.25 to 0.31 V and MN, M2 and the M3 devices at under 3 mV of V_SD, which is no working state. The rectifier's source and diodes had 19 to 31 mV of drain room at tt in the first variant. A unit on this kit therefore needs both the hv bottoms and a split, rectifier and driver bias resized for their larger gate voltages at ss, and that resizing is open.

The table compares the two kits from their characterisations, build/sky130/devices.tcl of ``make`` and build/sg13g2/devices.tcl of ``bin/apart kits/sg13g2.tcl``, both at commit 94c7100, for the translinear geometry of 8/0.25 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130, tt, ss, ff
     - SG13G2, tt, ss, ff
   * - translinear device
     - pfet_01v8
     - sg13_lv_pmos
   * - slope factor n
     - 1.940, 2.355, 1.697
     - 1.318, 1.284, 1.357
   * - V_SG at 100 nA
     - 0.666, 0.875, 0.492 V
     - 0.260, 0.378, 0.139 V
   * - V_SG at 600 nA
     - 0.773, 0.967, 0.602 V
     - 0.322, 0.425, 0.214 V
   * - I/I_spec at 600 nA
     - 0.144, 0.190, 0.117
     - 0.121, 0.175, 0.089
   * - MiM density, nominal passives
     - 2.06 fF/um2 (cap_mim_m3_1)
     - 1.52 fF/um2 (cap_cmim)
   * - DC element resistance, nominal passives
     - 7374 ohm/um (res_xhigh_po_0p35)
     - 3241 ohm/um (rhigh, 0.5 um wide)

Each translinear device carries at most half of these currents, so I/I_spec stays within 0.1 at the sized points. The next table compares the sizing of the two kits. The SKY130 figures come from the sizing report of ``make`` at commit 549d89d, whose choices commit 8e5cd6a keeps, and the SG13G2 figures from the sizing report of ``bin/apart kits/sg13g2.tcl`` at commit 8e5cd6a, which stops at the assertions above.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - translinear device
     - 8/0.25 um
     - 7/0.25 um
   * - standing current
     - 1/8 of I_D', 12.5 to 37.5 nA
     - 3/8 of I_D', 37.5 to 112 nA
   * - gate capacitors
     - 7.0 um square
     - 8.9 um square
   * - DC element
     - poly, 4.42 MOhm
     - poly, 1.94 MOhm
   * - buffers P, N, D
     - followers 8/0.8, 4/0.8, 0.42/0.9
     - drivers 1/1, 1/1, 1/1
   * - buffer bias P, N, D
     - 0.75, 0.3, 0.2 uA
     - 0.75, 0.3, 0.2 uA
   * - Miller capacitors P, N, D
     - 5.9, 7.0, 8.2 um square
     - 15.5, 18.9, 22.9 um square
   * - loops at their largest current, tt
     - P 0.79 MHz 71.7 deg, N 0.55 MHz 70.0 deg, D 0.80 MHz 71.2 deg
     - P 0.45 MHz 68.9 deg, N 0.35 MHz 69.1 deg, D 0.34 MHz 72.4 deg
   * - node times at tt (input u, node a, x3)
     - 8.3, 70.7, 114 ns
     - 5.2, 42.9, 17.2 ns
   * - translinear V_SD at tt
     - 0.124 to 0.332 V
     - 0.123 to 0.266 V
   * - supply at tt, ss, ff
     - 3.30, 3.21, 3.41 uA
     - 3.78, 3.63, 4.05 uA
   * - predicted error with own drains, tt, ss, ff
     - 4.31, 3.87, 3.34 nA
     - 2.15, 3.08, 1.40 nA
   * - predicted settling at tt
     - 2409 ns
     - 3985 ns
   * - eq. 32 and eq. 36 at tt
     - 353 and 5247 nA
     - 182 and 3426 nA
   * - rows
     - transfer and supply met, settling open (Results)
     - not simulated, the sizing stops before the netlist is written

The calculator
--------------

The tool writes the nine-unit calculator, cells/sky130/edc.spice, and its benches with ``make`` from lib/apart/calculator.tcl. ``make edc_sky130`` writes them again from build/sky130/sizing.tcl without sizing the unit. signoff/edc_sky130.toml judges them on the schematic until the calculator has a layout, and its rows stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - units XU1 to XU9
     - instances of sqdiv
     - each unit takes u_k, v_k, its divisor pin d_k and its bias pin b_k, and drives the summing node sum
   * - summing diode S and copy SP
     - four composite NMOS units each (1/2 under 4/0.5)
     - hold sum at one V_GS and copy I_D into the PMOS diode dp
   * - divisor diode PD and copies PD1 to PD9, PO
     - eight composite PMOS units each (0.42/12 under 4/0.5)
     - ten equal copies of I_D into the divisor pins and the out pin
   * - bias diode PB, copies PB1 to PB9 and floor PF1 to PF9
     - four, four and one composite PMOS units
     - ibias into each unit's bias pin, and a floor I_0 of ibias/4 into each divisor pin

Operating points of this netlist as commit 0776c6a writes it, with the sized sqdiv cell, run with ngspice outside the tool at each corner with ibias at 50 nA and the out pin at 0.4 V, gave these outputs.

.. list-table::
   :header-rows: 1

   * - Case
     - eq. 6
     - tt
     - ff
     - ss
   * - all white against all black
     - 600 nA
     - 598 nA
     - 592 nA
     - 51 nA
   * - a template against itself
     - 0 nA
     - 0.2 nA
     - 5.7 nA
     - -51 nA
   * - one pixel apart
     - 200 nA
     - 184 nA
     - 193 nA
     - 54 nA
   * - two pixels apart
     - 283 nA
     - 277 nA
     - 277 nA
     - -52 nA

The summing node sat between 0.27 and 0.58 V at tt and ff. At ss the operating point lands in a state with I_D near zero, the PMOS divisor diode 0.1 V below vdd and the supply current of the wrong sign, and a 100 us transient from it stays there. Each unit then has only the floor of 12.5 nA as its divisor, far below the 200 nA that it is sized for. In that state the cascode bias vcb of unit 1 sits at 0.963 V, 0.14 V below vdd, and its forced nodes V_P and V_D at 0.26 and 0.27 V. A single unit at ss with the same inputs, its divisor stepped down from 600 nA to 12.5 nA by successive operating points, keeps vcb at 0.557 V and gives 187 nA. The unit therefore has a second state at a small divisor at ss, and the calculator's operating point and a 10 us ramp of vdd from zero followed by 90 us at 1.1 V both reach it. The floor or a start-up path must keep the units out of that state. The sign-off benches of the present netlist, whose operating points ngspice solves with its own gmin and gmin stepping, reach the working state at ss in every case (Calculator benches). The second state still exists. The divisor loop's check below, with the unit checks' gmin of 1e-15 and no gmin stepping, brought the operating point at ss to 89.0 nA on the full-scale case and 91.0 nA on the case of 200 nA, before the floor of vcb was added. The floor of vcb from ibias (Core and output) does not remove the state. An operating point of the calculator at ss on the full-scale case with the same solver setting, without wire load, run with ngspice outside the tool at the commit that adds the floor, read 51.8 nA with vcb of unit 1 at 0.962 V.

After power-up the calculator reads near zero for many template slots before it reaches its operating point, at tt and at ss, and readings taken before then are not valid. With a 100 ns supply ramp and the inputs and ibias rising with the supply, the one-pixel case pixel_t1_p4 reads near zero until 22 us after the ramp at tt and 36 us at ss, and comes within 2 % of its operating point after 32 and 58 us. These are transients of the schematic from zero, run as the exact-match step in Calculator benches is.

The units' output devices drain through their cascodes, so their own drains sit at the shared drain voltage V_X inside each unit wherever the summing node lies. The cross-term sink MXO drains at the summing node itself, and its share of the error follows that node's voltage as it follows the out pin in the unit's transfer bench. The summing node is held by the composite diode alone, within the 0.2 to 0.6 V over which the unit's transfer row is met at both ends, and has no regulation of its own.

Each unit is an instance of the subcircuit of its own geometry table. The tables are all the unit's own, so every unit instantiates sqdiv. A table that differs, as under the planted fault double_w_i3, gives that unit a subcircuit sqdiv_uK of its own in edc.spice. The fault repeats the MP record in the table of unit 3, so that unit 3 carries two MP instances. Because ``make edc_sky130`` does not size the unit again, the fault cannot trip a sizing assertion.

The faults check of ``signoff run signoff/edc_sky130.toml`` at commit 8db2a2d caught the fault on the static row. With it the static bench read 70.9, 71.2 and 71.1 nA at tt, ss and ff against 24 nA, and the full-scale case -33.5, -41.7 and -39.3 nA.

The divisor loop
~~~~~~~~~~~~~~~~

The nine outputs return to the units as their divisor through the summing diode and the ten PMOS copies, and each unit's output falls as its divisor rises. At a nonzero distance the units return I_D^2/(I_D + I_0) in all, so the loop's return ratio at low frequency is I_D/(I_D + I_0), 0.980 at full scale with I_0 of 12.5 nA. The return ratio therefore stays near one over the loop's band, and the loop's margin is mostly its gain margin where the phase reaches -180 degrees.

The sizing run checks the loop with ngspice at tt, ss and ff on the full-scale case, with the out pin at 0.4 V and the kit's wire load on the units' nets. The loop is broken by Tian's method at the gate line of the divisor copies, which move to a net of their own, joined to the diode's net by the probe, with the current injected at the diode's net. The check asserts that the operating point reads eq. 6 within a tenth, so that the margins belong to the working state, and applies the limits of the unit's loops: a gain margin of at least 6 dB, and a phase margin of at least 60 degrees wherever the return ratio falls through one. Its operating point is solved as in the benches, because the unit checks' solver setting reached the second state at ss, as above, and at tt read 188.9 nA on the case of 200 nA, where the benches read 192.9 nA. build/sky130/calculator_report.txt holds the figures, and tests/calculator.test holds the return ratio at 1 kHz at tt to I_D/(I_D + I_0) within 5 % and its phase to within 10 degrees of zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading
     - Crossing of one
     - Gain margin
   * - tt
     - 598.2 nA
     - none, largest return ratio 0.957
     - 8.1 dB at 364 kHz
   * - ss
     - 589.5 nA
     - none, largest return ratio 0.947
     - 8.5 dB at 391 kHz
   * - ff
     - 591.2 nA
     - at 6.04 kHz, phase margin 176.0 degrees
     - 8.5 dB at 356 kHz

These figures come from build/sky130/calculator_report.txt of ``make`` at the commit that adds the floor of vcb (MBXF). The same check with the case of 200 nA beside the full-scale one, run from build/sky130/sizing.tcl outside make while the check was written, gave gain margins of 9.3, 9.1 and 9.2 dB on that case, so only the full-scale case is kept. The check takes about 2 CPU-minutes at each corner, because each of its two AC runs solves the operating point again.

Calculator benches
~~~~~~~~~~~~~~~~~~

The benches take their cases from tests/cases/calculator.tcl through their own reader and compute eq. 6 in lib/apart, apart from tests/reference.tcl.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - static.sp
     - one transient through the 99 cases (18 pairs and 9 recognition sets of 9 templates) with the out pin at 0.2 V, and back through them at 0.6 V
     - error_na_CASE for every case, error_na, error_pct, idd_ua, nearest_errors, drift_na
   * - settle.sp
     - the pattern of the first recognition set with the nine templates recalled one per microsecond, three rounds of scanning and then a measured round, with the finals from a transient through the round's cases
     - settling_ns_CASE for every step, settling_ns, drift_na
   * - vdd.sp
     - one transient that steps vdd through 1.1, 1.15, 1.2, 1.25 and 1.3 V on each of three cases of 600, 200 and 447 nA, by a source in series with the corner's vdd
     - shift_pct_CASE, shift_pct, drift_na
   * - ripple_sine.sp
     - the stand-in for the ripple rows, a 30 mV sine on vdd at 1 MHz and then at 20 MHz on the case of 200 nA
     - disturbance_1mhz_pct, disturbance_20mhz_pct

The static figures come from a transient that steps through the cases, one of the two ways the architecture allows, because signoff runs ngspice for SKY130 in its HSPICE compatibility mode (ngbehavior=hsa), where every point of a DC sweep is solved as a whole operating point and does not start from the point before. Each such point of the calculator fell back on gmin stepping and took 20 to 35 s at tt. In probes of a single unit of commit 14d788f's netlist, made while the benches were rewritten, a DC sweep of 51 points of its u input took 56,723 Newton iterations in that mode, with gmin stepping at every point, and 1,219 iterations without it.

Each case holds for a slot of 500 us. Its input currents ramp from the case before over the first 10 us, and gear integration with steps of up to 100 us, far longer than the circuit's time constants, carries the circuit to its operating point. The reading is taken at the slot's end. A run fails where any reading still moves by more than 0.05 nA over the last 100 us of its hold, and prints the largest such drift as drift_na. An exact match that follows a large distance recovers slowest. At tt the all-black match after the full-scale case read 3.8 nA 20 us after its ramp, 0.55 nA after 140 us and 0.21 nA after 2 ms, in a probe on the netlist of commit 14d788f with steps of up to 10 us. The static bench visits the cases in reverse at 0.6 V, so that the out pin moves once. The worse reading of the two out voltages counts for each case. A recognition set counts as a nearest error at each out voltage where the least reading is not at the expected template, or where another template reads within 1 pA of it, ngspice's current tolerance. The settle bench's steps are judged from 1 ns after the template edge to the end of the 1 us slot. A reading of 995 to 999 ns means that the output was still outside 2 % within the last 5 ns of the slot, the largest time step. The tests hold the benches' measurements on stand-in circuits with known outputs, including a 100 ns lag whose settling times of 351 and 461 ns come from a hand calculation, and a reading that creeps by 0.055 nA and by 0.045 nA over the last 100 us.

The transient agrees with the operating points. At tt the static bench read 8.4665 nA as its largest error and 36.5125 uA of supply, where the DC sweep of commit f0fba61 had read 8.46645 nA and 36.5125 uA, and its full-scale case read -2.5218 nA against -2.52176 nA.

The results below are from ``signoff sim signoff/edc_sky130.toml BENCH --schematic --corner C --samples 0`` at the commit that adds the floor of vcb (MBXF), apart from the ripple stand-in, whose bench is unchanged since commit f0fba61 and whose figures come from that commit's runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - static error
     - 24 nA
     - 8.46 nA
     - 11.73 nA
     - 9.31 nA
   * - supply current
     - 40 uA
     - 36.6 uA
     - 35.6 uA
     - 37.5 uA
   * - nearest errors
     - 0
     - 0
     - 0
     - 0
   * - settling
     - 600 ns
     - 999 ns
     - 999 ns
     - 999 ns
   * - vdd shift
     - 2 %
     - 0.056 %
     - 0.161 %
     - 0.038 %
   * - ripple stand-in, 1 MHz
     - 3 % (locked rows on the aggressor bench)
     - 8.27 %
     - 10.76 %
     - 9.06 %
   * - ripple stand-in, 20 MHz
     - 3 %
     - 12.74 %
     - 14.18 %
     - 11.65 %

The static bench meets its three rows at every corner on the schematic. At tt the largest error is -8.46 nA at the one-pixel case pixel_black_p1 and the exact matches read 0.23 to 0.27 nA. At ff the largest is -9.31 nA at the full-scale case, with the exact matches at 5.78 nA. At ss it is -11.73 nA at the full-scale case. Every recognition set finds its nearest template at both out voltages at every corner. The largest drift was 0.022 nA, at ss.

The settle row fails because each unit inside the calculator settles in about 1 us, as the unit's own step bench shows, and no step of the measured round settles within its slot at any corner. A step out of an exact match fails by far more. With the pattern held at the plus (0 1 0 / 1 1 1 / 0 1 0) and the template stepped from the plus to the vertical bar (0 1 0 / 0 1 0 / 0 1 0), whose distance is 282.8 nA by eq. 6, the output at tt stays near zero for about 1 us after the template edge, rises to 2.2 uA 2 us after it, and still reads 229 nA, 17 % under the 275 nA that it approaches, 4 us after it. In sequenced use the template recalled after an exact match is therefore read wrong. These figures come from a transient of the schematic run with ngspice outside signoff, with the kit's models and reltol of 1e-4, at the commit that adds the floor of vcb. The vdd shift is met at every corner. The DC sweep of the earlier vdd bench had read 5.76 % at ss on the case of 200 nA, where the transient reads 0.069 %. The ripple stand-in reads three to five times the limit at every corner, as finding R24 of the review expects of gate networks and loops referenced to ground.

With the floor, the calculator solves I_D (I_D + I_0) = S + (I_D + I_0) E, where S is the sum of the squared differences and E the sum of the units' errors. At full scale the static bench's readings of 597.47, 588.27 and 590.69 nA at tt, ss and ff therefore imply E of 7.3, -11.0 and -6.1 nA, or 0.81, -1.22 and -0.68 nA a unit, the mirrors of the summing node and of the output copy included. The sizing report predicts 4.24, 3.88 and 2.39 nA at the unit's full-scale points, and operating points of the unit's netlist read 3.32, 3.18 and 1.16 nA there (Predicted error). The unit's figures are taken with the out pin at 0.2 or 0.6 V and a divisor of 600 nA, while inside the calculator each unit drains into the summing node and sees a divisor of I_D + I_0. The tool does not predict the calculator's error itself, and these three figures are the comparison that exists.

The architecture adds a copy of I_0/2 at the output where it helps. It would move every reading up by 6.25 nA. From the readings above, the largest error would fall from 8.46 to about 6.5 nA at tt and from 11.73 to about 6.4 nA at ss, and rise from 9.31 to about 12.0 nA at ff, where the exact matches already read 5.78 nA. The largest over the three corners would rise from 11.73 to about 12.0 nA, so the copy is not added.

In the runs of commit 8db2a2d, with nine runs sharing eight cores, the static bench took 474, 641 and 358 s at tt, ss and ff, the settle bench 414, 455 and 391 s and the vdd bench 63, 76 and 46 s.

``signoff run signoff/edc_sky130.toml -j 6`` at commit 8db2a2d ran 29 simulations, whose run times add up to 361 minutes with six at a time on eight shared cores, and took 5,034 s. Its lock and faults checks passed. Its vdd bench gave no figure, because signoff requires a bench that the corners' vdd bears on to use {vdd}, and the bench then stepped the supply with its own source. The bench now puts a source in series with {vdd}, and the figures above come from it. The full run therefore does not fit the 90 CPU-minutes of CI, and .ci/run holds the vdd row at tt on the schematic with ``signoff sim`` (Known weaknesses).

Mismatch of the calculator
~~~~~~~~~~~~~~~~~~~~~~~~~~

The Monte Carlo row of the same sign-off run, 20 samples of the static bench at tt, read 20.9 to 82.8 % of full scale on 19 samples, with a mean of 44.9 %, a standard deviation of 15.9 % and 92.7 % at the mean plus 3 sigma, against the 6 % of the stretch row. Sample 8 was stopped after 50 CPU-minutes in its transient. The samples found 2 to 12 nearest errors and drew 34.5 to 49.3 uA. In samples 1 and 5 the exact matches read 157 to 340 nA and 105 to 191 nA. A single unit of the netlist of commit 8db2a2d, run with ngspice outside signoff under the same mismatch models with seeds 1 to 4, read 4.0, 2.3, 71 and 91 nA at the exact match (300, 300, 200) nA, 6.8, 1.6, 176 and 251 nA with the divisor at the floor of 12.5 nA, and 17.8, 55.6, 338 and 213 nA at (300, 100, 600) nA against 66.7 nA. The unit itself therefore fails under mismatch on some draws, and the calculator, whose divisor follows the sum of the units' outputs, carries that into every case. The cause within the unit has not been traced.

Results
-------

The layout is drawn by layout/sky130/sqdiv.tcl, whose writer places each floating gate with its devices and networks as a cluster and joins the rows by local risers. The outline is 51,385 um2 with 2,799 fF of extracted wiring. The sign-off run, ``signoff run signoff/sqdiv_sky130.toml`` as .ci/run calls it, passed Magic and KLayout DRC, netgen LVS and extraction, and simulated the rows below on the extracted layout. The first unit's figures, from the sign-off run of the first release, are given beside them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - First unit (tt, ss, ff)
   * - transfer error
     - 1 % of 600 nA
     - 0.86 %
     - 0.59 %
     - 0.98 %
     - 1.99 %, 4.37 %, 2.66 %
   * - supply current
     - 3.5 uA
     - 3.32 uA
     - 3.22 uA
     - 3.42 uA
     - 3.67 uA, 3.58 uA, 3.77 uA
   * - settling
     - 300 ns
     - 954 ns
     - 1211 ns
     - 1336 ns
     - 2465 ns, not settled in the 3 us slot, 2349 ns
   * - area (stretch)
     - 4000 um2
     - 51,385 um2
     -
     -
     - 37,929 um2

The transfer and supply rows are met at the three corners. The transfer error at ff is 5.85 nA of the 6 nA allowed, at (300, 100, 200) nA with the out pin at 0.6 V. In operating points of the schematic with the tool's model header, the error at that point moves from -2.45 to -5.76 nA as the pin rises from 0.2 to 0.6 V, and the drains of M1 and M2 rise by about 6 mV through their cascodes. Cascodes of 48/2 um in place of 24/1 um halved that rise but moved the error by only 0.02 nA, so most of the dependence lies elsewhere and has not been located. The drain-voltage model predicts -3.24 nA there. The settling row stays in signoff/pending. The area goes mostly into the gate networks, 22 MiM capacitors of 7 um square and 13.2 mm of resistor poly, and the routing between them.

The transfer bench holds each grid point for 50 us in one transient and reads the output 10 ns and 2 us before the end of the hold. The worse of the two readings counts, so that an output still moving is an error.

Attempts
--------

The settling row was tried three times. Each attempt was a full sizing, layout and sign-off run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settling after extraction (tt, ss, ff)
     - Finding
   * - first unit, one follower on each forced drain
     - 2465 ns, not settled, 2349 ns
     - the buffer loops had about 10 degrees of phase margin and rang
   * - two-stage loops sized on the schematic without wire load
     - run failed at tt on a poly resistor model overflow, 1694 ns at ss, 2998 ns at ff
     - the P loop rang at about 1.5 MHz after extraction, though every loop had at least 60 degrees on the schematic
   * - the same loops sized with the kit's wire load, 100 um Miller resistor and a gain-margin assertion
     - 951 ns, 1197 ns, 1298 ns
     - no ringing, and the slow part is the loops at the step's low point

The third attempt shows why the row is out of reach with this topology at this supply. A loop's crossover is set by the forced device's transconductance over the Miller capacitor, so it falls with the forced current. At the step's low point the P loop carries about half of its largest current and the N loop carries only I_c, a twelfth of its largest. The Miller capacitors must hold 60 degrees at the largest current under the wire load, and so the P loop's time there is 390 ns at tt and the N loop's is 2.00 us. A faster second pole needs more current in the second stages, and the supply row has 0.08 uA left at ff.

The transfer row was met at the third attempt after the hold of the transfer bench was lengthened from 10 to 50 us. At 10 us the same netlist read 3.1 % at tt and ss, because the step of the divisor from 600 to 200 nA with v above u had not recovered (below). Two changes for the out-pin dependence at ff were tried on the schematic by operating points at (300, 100, 200) nA with the out pin at 0.6 V, and neither was kept. A native cascode on the output sink moved the error from -5.91 to -5.71 nA, and cascodes of 48/2 in place of 24/1 moved it to -5.89 nA.

The full-scale figure of R14 was tried four times on netlist variants written by hand from cells/sky130/sqdiv.spice, outside the tool, and run with ``signoff sim signoff/sqdiv_sky130.toml transfer --schematic --corner tt,ss,ff``. Each composite sink is a 0.42/6 nfet_01v8 bottom with an nfet_01v8 top on one gate, on both the diode and the out side, in place of the native-topped diode and the plain sink.

.. list-table::
   :header-rows: 1

   * - Variant
     - full_scale_na (tt, ss, ff)
     - Transfer error at ff
   * - this release
     - 3.33, 3.52, 1.38 nA
     - 0.99 %
   * - composite sink, 1/1 top
     - 3.01, 3.46, 0.99 nA
     - 0.95 %
   * - composite sink, 0.42/1 top
     - 3.75, 4.38, 1.49 nA
     - 0.95 %
   * - composite sink, 1/1 top, cascodes of M1, M2 and the M3 pair 24/2
     - 1.17, 1.57, 3.68 nA
     - 3.02 %
   * - composite sink, 1/1 top, all eleven cascodes 24/2
     - 2.65, 2.82, 0.97 nA
     - 1.02 %

No variant meets 2.7 nA at all three corners, and the two closest miss the transfer row at ff. The error moves by 1.2 to 2.2 nA as the out pin goes from 0.2 to 0.6 V in every variant, and its offset follows the balance between the drains of the forced devices, which sit at the loop mirrors, and those of the output devices. Lengthening only the output cascodes drives the ff error to -3.7 nA, and lengthening all of them leaves ss at +2.8 nA. The best figure is 2.82 nA, at ss in the last variant. None of the variants was kept, and the full-scale row stays unasserted.

The error of this release was then broken down by operating points of cells/sky130/sqdiv.spice and of hand-edited copies, run with the tool's model header at the sixteen conditions with the out pin at 0.2 and 0.6 V. Each decomposition reads the currents of MP, MN, MD, the output terms and the sink. The translinear part is each term against the square law of the simulated forced currents, together with the error of those forced currents. The mirror part is the M3 pair's current less the sink's. The table gives the release at the out pin's low end, where the error is largest.

.. list-table::
   :header-rows: 1

   * - Corner and point (I_u, I_v, I_D)
     - translinear part
     - cross-term mirror
     - full_scale error
   * - tt, (300, 100, 600) nA
     - 1.90 nA
     - 1.43 nA
     - 3.33 nA
   * - tt, (100, 300, 600) nA
     - 2.07 nA
     - 1.25 nA
     - 3.32 nA
   * - ss, (300, 100, 600) nA
     - 2.00 nA
     - 1.64 nA
     - 3.64 nA
   * - ss, (100, 300, 600) nA
     - 2.76 nA
     - 1.21 nA
     - 3.97 nA
   * - ff, (300, 100, 600) nA
     - -0.18 nA
     - 1.42 nA
     - 1.25 nA
   * - ff, (100, 300, 600) nA
     - 0.12 nA
     - 1.35 nA
     - 1.47 nA

At tt, ss and ff the mirror part falls to -0.25 to -0.82 nA with the out pin at 0.6 V, so it carries most of the out-pin dependence. The composite sink with a 1/1 top kept 1.10 nA of it at tt. Longer tops removed it, which points to the tops' drain-induced shift, passed on to bottoms that sit near 3 U_T.

The fifth attempt made both sides of the cross-term mirror composite with long tops, 0.42/6 bottoms under 8/4 nfet_01v8 tops. The mirror part fell to at most 0.30 nA at every condition, and the full-scale error to at most 2.39 nA at fifteen of the sixteen conditions. At ss it is 2.86 nA at (100, 300, 600) nA, where the translinear part alone is 2.76 nA. The variant also breaks the headroom assertion, because the sink's top runs at 0.046 to 0.10 V of V_DS with the out pin at 0.2 V, against 4 U_T. A sink of two stacked devices cannot hold 4 U_T on each at 0.2 V and 85 C, and the single sinks tried at tt, ss and ff (0.42/6, 0.42/12, 1/6, 1/12 and 2/20, on both sides) left the mirror part at 0.61 to 1.64 nA at ss.

The translinear part comes mostly from the cascode law. A probe that held every translinear drain at one voltage by ideal sources (vdd - 0.15, 0.25 and 0.4 V), passing each device's current on to its cascode's drain, lowered the translinear part to 0.46 to 1.44 nA at tt and ss. The probe does not separate the remainder, which is taken to be the curvature of the devices' law between the forced and the output currents. The full-scale row therefore needs both a sink that does not follow the out pin within the headroom assertion and translinear drains held equal beyond a shared cascode bias, and neither fits this release's topology at its supply. The best figure stays 2.82 nA at ss (the fourth variant).

Known weaknesses
----------------

The wire load in kits/sky130.tcl was extracted from the layout of the second attempt. The present layout extracts 2,799 fF of wiring in the sign-off run against 2,481 fF, and its loops were checked with the older figures.

After a step of the divisor from 600 to 200 nA with v above u, the extracted unit takes 36 us at ss and 13 us at tt to come within the transfer row's 6 nA of its final output, in transients of the netlist that ``signoff extract`` writes, run with the tool's model header at the commit that adds the floor of vcb. The test recovery-1.1 holds the schematic at ss to the same band within 10 us and is a listed miss, with 59.7 nA against 51.5 nA at rest.

The unit's own sign-off configuration has no mismatch row, and its sizing draws mismatch only for the translinear device, for the bounds of eq. 32 and 36 (Mismatch bounds). Under the kit's mismatch models the unit and the calculator miss their figures by far on some draws (Mismatch of the calculator).

A clean-clone run of .ci/run at commit 3abfda6, with the characterisation and sizing from an empty build, the test suite, the layout, the check of the committed views, both sign-off runs of the unit and the calculator's static and vdd benches at tt, took 1,301 s and 69.3 CPU-minutes on the 8-core development machine. The test step took 47.8 CPU-minutes against its share of 18, and the unit's sign-off run 13.1 against 9, so the shares of R20 are not kept, although the total is inside 90. The calculator's step took 8.2 CPU-minutes. A later clean-clone run at commit d169412, with the same steps, took 1,888 s and 100.1 CPU-minutes, with 68.3 for the tests, 19.7 for the unit's sign-off and 12.0 for the calculator, because the same work cost more CPU on the shared machine at that time. .ci/run therefore holds only the calculator's vdd row at tt, and its static rows are checked outside CI.
