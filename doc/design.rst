Squarer/divider unit on SKY130
==============================

The unit computes I_SD = (I_u - I_v)^2 / I_D in the second-difference form of eq. 19 of "A Micropower Current-Mode Euclidean Distance Calculator for Pattern Recognition" (Farshidi), with the seven quasi-floating-gate pfet_01v8 devices MD, MP, MN, M1, M2, M3A and M3B of section 3. The tool writes it from kits/sky130.tcl with ``make``, and every choice below is made by lib/apart/sizing.tcl from the characterisation in build/sky130/devices.tcl. Figures marked "sizing report" come from build/sky130/sizing_report.txt of that run. Figures marked "schematic run" come from ``signoff sim signoff/sqdiv_sky130.toml BENCH --schematic``, and figures marked "sign-off run" come from ``signoff run signoff/sqdiv_sky130.toml`` on the extracted layout.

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
     - I_SD out of the pin, held by the next stage
     - the output
   * - ibias
     - current in
     - 90 nA into the pin
     - the standing current and the bias of the followers and cascodes

Structure
---------

Each input enters a wide-swing cascoded NMOS mirror whose input device is two repeated instances, so that every copy carries half of the pin current. The translinear core therefore runs at half the pin currents, and M1, M2, M3A and M3B are two repeated instances each, which restores a gain of one at the out pin. No translinear device carries more than 300 nA over the grid.

The split is class-B with a standing current. The halved difference of the inputs is formed twice, at z1 (a PMOS copy of I_u in, an NMOS copy of I_v out) and at z2 (the same with u and v exchanged). A cascoded NMOS diode at each node conducts only the positive part, and its copy sinks that part from the drain of MP or MN. A copy of ibias adds the standing current I_c to both, so that I_dp = I_c + (I_u - I_v)+/2 and I_dn = I_c + (I_v - I_u)+/2. The difference of the two is exact by Kirchhoff's law at z1 and z2, and both currents stay at I_c or above. The class-AB geometric-mean split of the architecture was not built in this release.

Every forced node (V_P, V_N, V_D) is driven by an nfet_01v8_lvt source follower whose gate is the forced device's drain. Its bias is four repeated copies of ibias. The M3 pair drains into a cascoded mirror that sinks 2 I_dp I_dn / I_D from the out node, where M1 and M2 source their terms.

Every translinear device has two equal MiM capacitors (sky130_fd_pr__cap_mim_m3_1) and two equal poly resistors (sky130_fd_pr__res_xhigh_po_0p35) from its two inputs to its floating gate. A device that is two instances shares one floating gate and has two capacitors on each input, so that the ratio of input capacitance to gate parasitics is the same for every device.

Sizing choices
--------------

The sizing stage makes its choices in this order. The figures are those of the sizing report.

.. list-table::
   :header-rows: 1

   * - Choice
     - Rule
     - Result
   * - translinear geometry
     - the candidate of least gate capacitance that holds I/I_spec at most 0.1 at every corner and crossing
     - W = 25 um, L = 0.5 um, largest I/I_spec 0.071 at ss
   * - capacitors
     - C_1 + C_2 twelve times C_gs + C_gd + C_gb at the largest current, at the lowest MiM density
     - 12.1 um by 12.1 um, eq. 15 ratio at least 13.8 (ff)
   * - follower bias
     - enough repeats of I_c to slew V_P through the step of the settling row within 300 ns, with the loading of the gate networks taken off
     - 4 repeats, 1.08 uA for the three followers
   * - follower geometry
     - the candidate that leaves the forced devices the most V_SD above 4 U_T at the worst condition
     - W = 100 um, L = 0.5 um
   * - standing current
     - the least current, in 10 nA steps from 40 nA, at which every assertion holds
     - 90 nA
   * - DC element
     - the feasible candidate of least area (below)
     - poly, 2 MOhm, 271 um of res_xhigh_po_0p35 per element

The standing current is set by the skewed corner fs at 85 C. At 80 nA the follower's V_GS there left MP 114 mV, under 4 U_T (124 mV), while tt, ss and ff passed from 60 nA up. This is case 3 of the second review.

Weak inversion is asserted as I/I_spec at most 0.1, with I_spec = (2 n U_T dsqrt(I)/dV_SG)^2 taken from the strong-inversion part of the same sweep, which runs to V_SG = 1.8 V so that strong inversion is reached at ss, -40 C. With this definition the inversion coefficient of 0.1 falls near 13 nA per square. The slope factor of pfet_01v8 nevertheless rises from about 1.3 at 0.1 nA per square to about 2.2 at 10 nA per square, so the exponential law bends inside the range where the coefficient reads 0.1 or less. That curvature is the largest term of the transfer error below.

DC element
----------

Three candidates are judged at every corner and crossing against three bounds. Loading is the current that the gate networks push into a buffered node, as a share of the follower bias, at most 0.5. With every input node driven by a follower, the loading no longer flows in the translinear devices, so the architecture's bound of 1 % of the signal current is taken against the follower that carries it. Leakage is the floating-gate shift, leakage times R/2, as a share of n U_T, at most 1 %. Nonlinearity is the change of conductance over the largest voltage across the element, at most 1 %, which is case 1 of the second review.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Loading
     - Leakage shift
     - Nonlinearity
     - Feasible
   * - poly, 2 MOhm
     - 0.088
     - 3.3e-6
     - 5.5e-7
     - yes
   * - pseudo-resistor pair
     - 9.3e-8
     - 3.1
     - 0.998
     - no
   * - reset switch
     - 0
     - 0
     - 0
     - no, the unit has no reset phase in continuous operation

The poly resistance per micrometre and its voltage coefficient come from an ngspice operating point of a 100 um element at each passive corner (build/sky130/passives.tcl). The pseudo-resistor figures are estimates from the characterised off-state leakage of pfet_01v8.

Assertions
----------

The sizing stage asserts at the three corners and at the thirteen crossings of kits/sky130.tcl (ss and ff at the other temperature or supply, tt with high and low passives, and sf and fs at both temperature limits and both supply limits). The tightest value at the three corners is below, from the sizing report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - I/I_spec, translinear
     - at most 0.1
     - 0.054
     - 0.071
     - 0.045
   * - V_SD of the forced devices
     - at least 4 U_T
     - 0.295 V
     - 0.421 V
     - 0.226 V
   * - V_DS of the sinks
     - at least 4 U_T
     - 0.187 V
     - 0.171 V
     - 0.202 V
   * - drain-node time constant
     - at most 150 ns
     - 92 ns
     - 90 ns
     - 95 ns
   * - eq. 15 ratio
     - at least 10
     - 15.4
     - 16.2
     - 13.8
   * - slew time of V_P
     - at most 300 ns
     - 242 ns
     - 255 ns
     - 215 ns
   * - phase margin of the buffer loops (stated)
     - none
     - 9.6 deg
     - 10.0 deg
     - 9.5 deg

The drain junction is not characterised, so the drain-node capacitance takes 1 fF per micrometre of drain width as an estimate. The phase margin is that of the two-pole loop formed by the drain node and the follower driving the MiM load.

The sizing report also prints the exact-match residual from the characterised g_ds/I. M1 and M2 drain at the out pin, held at 0.4 V by the benches, while the M3 pair drains at the input of its mirror, near 0.59 V. The residual is 12.8 nA at tt, 15.6 nA at ss and 10.1 nA at ff.

Results
-------

The layout is drawn by layout/sky130/sqdiv.tcl into a 157 um by 242 um outline (37,929 um2). The sign-off run passes Magic and KLayout DRC, netgen LVS and extraction, and simulates the rows on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - transfer error
     - 1 % of 600 nA
     - 1.99 %
     - 4.37 %
     - 2.66 %
     - sign-off run
   * - supply current
     - 3.5 uA
     - 3.67 uA
     - 3.58 uA
     - 3.77 uA
     - sign-off run
   * - settling
     - 300 ns
     - 2465 ns
     - not settled in the 3 us slot
     - 2349 ns
     - sign-off run
   * - area (stretch)
     - 4000 um2
     - 37,929 um2
     -
     -
     - sign-off run

The schematic run gave 1.86 %, 4.08 % and 2.45 % for the transfer error and 1791, 1710 and 1833 ns for settling at tt, ss and ff. The transfer error is largest where the output is largest (I_u and I_v 200 nA apart at I_D = 200 nA) and at the exact matches, where the drain-voltage residual shows. The step settles slowly because the buffer loops ring, as their phase margin of about 10 degrees predicts. The three binding rows stay in signoff/pending. The area goes mostly into the routing channels and 3.8 mm of resistor poly.

A clean-clone run of .ci/run, with the test suite, the rebuild of every view and the sign-off run, took 193 s and 7.1 CPU-minutes on the 8-core development machine.

The transfer bench holds each grid point for 15 us in one transient and reads the output at the end of the hold. Separate operating points of the extracted netlist converged at ss to a state with a node at 300 V at one grid point, and the transient reaches each point from the one before.

Attempts
--------

The transfer row was tried with these changes, each at tt, ss and ff on the schematic. These were ngspice runs of netlist variants written outside the tool while the topology was chosen, and the variants are not kept in the repository. Plain NMOS and PMOS mirrors without cascodes gave 20 to 45 nA, from their drain-voltage differences. Cascoded mirrors brought the split within 0.3 % and left 11.5 nA at tt with a standing current of 40 nA, from the curvature of the device law. Holding out at 0.58 V, near the M3 pair's drain, brought ss to 4.1 nA but raised tt to 27 nA. The standing current of 90 nA that fs at 85 C needs for headroom raises the curvature error again.
