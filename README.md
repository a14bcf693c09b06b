# Apart-Sizer

Apart-Sizer is a Tcl sizing tool for weak-inversion translinear blocks on SKY130. It reads a one-page target dictionary for a kit, characterises the kit's devices in ngspice, sizes the block, checks the sized netlist in ngspice at every corner and crossing, and writes the netlist, the ngspice testbenches and a Magic layout script. Its first block is the two-quadrant squarer/divider unit of "A Micropower Current-Mode Euclidean Distance Calculator for Pattern Recognition" (Farshidi), section 3. The unit has a class-B split with a standing current proportional to the divisor, a cascode on every translinear device from one bias, and a two-stage loop with a native follower on every forced node. On SG13G2, which has no native device, a PMOS common-source driver holds each forced node, and that unit stops at its sizing assertions in this release. The design and its figures are in doc/design.rst, and the findings of the plan's reviews are in doc/design_review.rst.

## Commands

| Command | What it does |
|---|---|
| `make` | runs `bin/apart kits/sky130.tcl`: characterisation, sizing with its assertions and ngspice checks, and the netlist, bench and layout writers, the calculator's netlist and the check of its divisor loop included |
| `make test` | runs `make` and then the test suite, tests/all.tcl, which ends with the line "N passed, N failed" |
| `make sqdiv_sky130` | builds the unit's layout into build/layout with Magic |
| `make signoff` | runs `signoff run signoff/sqdiv_sky130.toml` |
| `make edc_sky130` | runs `bin/apart calculator kits/sky130.tcl`, which writes the calculator's netlist and benches from build/sky130/sizing.tcl without sizing the unit again, and stops if that file is missing |
| `make sqdiv_sg13g2` | runs `bin/apart kits/sg13g2.tcl`, which stops at its assertions in this release (doc/design.rst, The unit on SG13G2) |
| `bin/apart gauss SIGMA` | prints the coefficients a to e of the Gaussian generator's approximation at width SIGMA, from eq. 6 to 10 of "Low-voltage improved accuracy Gaussian function generator with fourth-order approximation" (Popa) |

tests/cases/calculator.tcl holds the calculator's nine templates and its cases, and tests/reference.tcl computes eq. 6 over them on its own, sharing no code with lib/apart.

`make test` is the test command. Tests listed in tests/misses are known failures. They still run, they are printed by name, and they are not counted in the closing line.

## Tools

The project needs Tcl 8.6 with tcltest, GNU make, ngspice, Magic, netgen, the sky130A and ihp-sg13g2 kits under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges the design and is never changed or re-implemented here. Its last line is its verdict, and only a last line of SIGNOFF PASS is signed off. A verdict of SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## Outputs

| File | Written by | Contents |
|---|---|---|
| build/sky130/devices.tcl | characterisation | sweeps, fits, I_spec, g_ds/I, gate capacitances and drain junction capacitance per corner, crossing and geometry, and the fitted n and I_s of 40 mismatch draws of each translinear candidate |
| build/sky130/passives.tcl | characterisation | MiM density and poly resistance per passive corner |
| build/sky130/sizing.tcl | sizing | the design choices and the per-unit geometry table |
| build/sky130/sizing_report.txt | sizing | the choices and their predicted errors, the shared drain voltage, the supply current, each loop's crossover, phase margin and gain margin, the node times, the predicted error with every drain at its own voltage at every grid point, the full-scale figure, the mismatch bounds of eq. 32 and 36 at each corner, and every assertion at every corner and crossing |
| build/sky130/check | sizing | the ngspice decks and logs of the loop-gain and operating-point checks |
| build/sky130/calculator_report.txt, build/sky130/calculator | calculator check | the divisor loop's operating point, crossover, phase margin and gain margin at tt, ss and ff, and the decks and logs of that check |
| cells/sky130/sqdiv.spice | netlist writer | the unit's schematic |
| cells/sky130/edc.spice | calculator writer | the netlist of the nine-unit calculator, which instantiates sqdiv, with a subcircuit of its own for any unit whose geometry table differs |
| benches/sky130/transfer.sp, step.sp | bench writer | the sign-off benches of the unit |
| benches/sky130/static.sp, settle.sp, vdd.sp | calculator writer | the calculator's benches over the cases of tests/cases/calculator.tcl |
| layout/sky130/sqdiv.tcl | layout writer | the Magic script of the unit |

The files under cells, benches and layout are committed with their generator, and the first line of each names the command that rebuilds it.
