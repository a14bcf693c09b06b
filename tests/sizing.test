package require tcltest

namespace eval ::apart::test::sizing {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]

    # the sized unit from `make`, which the test command runs first
    variable kit [::apart::kit::read [file join $root kits sky130.tcl]]
    variable sizing [::apart::LoadTcl [file join $root build sky130 sizing.tcl] sizing]
    variable design [dict get $sizing design]

    proc verdict {value relation limit} {
        set figures {}
        ::apart::sizing::check figures device tt figure $value $relation $limit
        dict get [lindex $figures 0] pass
    }

    # each assertion of the sizing stage, just inside and just past its limit
    test sizing-1.1 {inversion coefficient at the limit} -body {
        set limit $::apart::sizing::inversion_limit
        list [verdict [expr {$limit * 0.999}] max $limit] [verdict [expr {$limit * 1.001}] max $limit]
    } -result {1 0}

    test sizing-1.2 {saturation and follower room against 4 U_T at -40 C} -body {
        set limit [expr {$::apart::sizing::headroom_factor * [::apart::fit::thermal_voltage -40]}]
        list [format %.4f $limit] [verdict [expr {$limit + 1e-4}] min $limit] [verdict [expr {$limit - 1e-4}] min $limit]
    } -result {0.0804 1 0}

    test sizing-1.3 {eq. 15 ratio of ten} -body {
        set limit $::apart::sizing::parasitic_ratio
        list [verdict 10.01 min $limit] [verdict 9.99 min $limit]
    } -result {1 0}

    test sizing-1.4 {node time constant of 150 ns} -body {
        set limit $::apart::sizing::time_constant_limit
        list [verdict 149.9e-9 max $limit] [verdict 150.1e-9 max $limit]
    } -result {1 0}

    test sizing-1.5 {slew time inside the 300 ns settling row} -body {
        set limit $::apart::sizing::slew_limit
        list [verdict 299.9e-9 max $limit] [verdict 300.1e-9 max $limit]
    } -result {1 0}

    test sizing-1.6 {supply current of 3.5 uA} -body {
        set limit $::apart::sizing::supply_limit
        list [verdict 3.499e-6 max $limit] [verdict 3.501e-6 max $limit]
    } -result {1 0}

    test sizing-1.7 {phase margin of 60 degrees} -body {
        set limit $::apart::sizing::phase_limit
        list [verdict 60.1 min $limit] [verdict 59.9 min $limit]
    } -result {1 0}

    test sizing-1.8 {a figure records its device, condition and limit} -body {
        set figures {}
        ::apart::sizing::check figures "loop P largest" ss phase_margin_deg 74.6 min 60.0
        lindex $figures 0
    } -result {device {loop P largest} condition ss figure phase_margin_deg value 74.6 relation min limit 60.0 pass 1}

    # the worst pick, with unequal values in both orders
    test sizing-2.1 {worst of two minimum figures in either order} -body {
        set a [dict create value 0.20 relation min limit 0.1]
        set b [dict create value 0.15 relation min limit 0.1]
        list [dict get [::apart::sizing::worst [list $a $b]] value] \
            [dict get [::apart::sizing::worst [list $b $a]] value]
    } -result {0.15 0.15}

    test sizing-2.2 {worst of two maximum figures in either order} -body {
        set a [dict create value 100e-9 relation max limit 150e-9]
        set b [dict create value 140e-9 relation max limit 150e-9]
        list [dict get [::apart::sizing::worst [list $a $b]] value] \
            [dict get [::apart::sizing::worst [list $b $a]] value]
    } -result {140e-9 140e-9}

    test sizing-2.3 {worst of a passing and a failing figure in either order} -body {
        set a [dict create device M1 value 0.12 relation min limit 0.1035]
        set b [dict create device MSP value 0.09 relation min limit 0.1035]
        list [dict get [::apart::sizing::worst [list $a $b]] device] \
            [dict get [::apart::sizing::worst [list $b $a]] device]
    } -result {MSP MSP}

    test sizing-2.4 {margins of a maximum and a minimum figure, either side of the limit} -body {
        lmap item [list \
            {figure t value 120e-9 relation max limit 150e-9} {figure t value 165e-9 relation max limit 150e-9} \
            {figure m value 66.0 relation min limit 60.0} {figure m value 57.0 relation min limit 60.0}] {
            format %.3f [::apart::sizing::margin $item]
        }
    } -result {0.200 -0.100 0.100 -0.050}

    test sizing-2.5 {a limit of zero has no relative margin} -body {
        ::apart::sizing::margin {figure offset value 1.0 relation max limit 0}
    } -returnCodes error -result {offset has a limit of zero, which leaves no relative margin}

    # the DC element choice
    test sizing-3.1 {the feasible element of least area, in either order} -body {
        set small [dict create name poly feasible 1 area 200.0]
        set large [dict create name other feasible 1 area 900.0]
        set barred [dict create name pseudo feasible 0 area 8.0]
        list [dict get [::apart::sizing::choose_element [list $small $large $barred]] name] \
            [dict get [::apart::sizing::choose_element [list $barred $large $small]] name]
    } -result {poly poly}

    test sizing-3.2 {no feasible element is an error} -body {
        ::apart::sizing::choose_element [list [dict create name pseudo feasible 0 area 8.0]]
    } -returnCodes error -match glob -result {no DC element candidate meets its bounds*}

    variable passives {nominal {ohms_per_um 7000.0 voltage_coefficient 1e-6 farads_per_um2 2e-15}}
    variable worst {load 50e-9 swing 0.2 leakage 1e-15 n_ut 0.04 ut 0.026 off_current 1e-15 follower_bias 200e-9}

    proc candidate {name {passives {}} {worst {}}} {
        set passives [expr {$passives eq {} ? $::apart::test::sizing::passives : $passives}]
        set worst [dict merge $::apart::test::sizing::worst $worst]
        set candidates [::apart::sizing::element_candidates $passives {resistance 2e6} $worst]
        lsearch -inline -index 1 $candidates $name
    }

    test sizing-3.3 {poly loading and leakage bounds by hand} -body {
        set poly [candidate poly]
        # 50 nA of the 200 nA follower bias; 1 fA times 1 Mohm is 1 nV of 40 mV
        list [format %.3f [dict get $poly loading]] [format %.2e [dict get $poly leakage]] \
            [format %.1f [dict get $poly length]] [dict get $poly feasible]
    } -result {0.250 2.50e-08 285.7 1}

    test sizing-3.4 {pseudo-resistor pair by hand} -body {
        set pseudo [candidate pseudo]
        # U_T / 1 fA is 26 Tohm; 1 fA times 13 Tohm is 13 mV of 40 mV
        list [format %.3g [dict get $pseudo resistance]] [format %.3g [dict get $pseudo loading]] \
            [format %.3f [dict get $pseudo leakage]] [format %.4f [dict get $pseudo nonlinearity]] \
            [dict get $pseudo feasible]
    } -result {2.6e+13 1.92e-08 0.325 0.9995 0}

    test sizing-3.5 {the reset switch is never feasible in continuous operation} -body {
        dict get [candidate reset] feasible
    } -result 0

    test sizing-3.6 {loading of half the follower bias} -body {
        list [dict get [candidate poly {} {load 99.8e-9}] feasible] [dict get [candidate poly {} {load 100.2e-9}] feasible]
    } -result {1 0}

    test sizing-3.7 {leakage shift of 1 % of n U_T} -body {
        # 0.01 * 2 * 40 mV / 2 Mohm is 0.4 nA
        list [dict get [candidate poly {} {leakage 0.399e-9}] feasible] [dict get [candidate poly {} {leakage 0.401e-9}] feasible]
    } -result {1 0}

    test sizing-3.8 {nonlinearity of 1 %} -body {
        list [dict get [candidate poly {nominal {ohms_per_um 7000.0 voltage_coefficient 0.0099}}] feasible] \
            [dict get [candidate poly {nominal {ohms_per_um 7000.0 voltage_coefficient 0.0101}}] feasible]
    } -result {1 0}

    test sizing-3.9 {the greatest voltage coefficient of the passive corners, in either order} -body {
        set first {nominal {ohms_per_um 7000.0 voltage_coefficient 0.0101} high {ohms_per_um 8000.0 voltage_coefficient 1e-6}}
        set second {high {ohms_per_um 8000.0 voltage_coefficient 1e-6} nominal {ohms_per_um 7000.0 voltage_coefficient 0.0101}}
        list [dict get [candidate poly $first] nonlinearity] [dict get [candidate poly $second] nonlinearity]
    } -result {0.0101 0.0101}

    test sizing-4.1 {capacitor side by hand} -body {
        # 0.5 pF at 2 fF/um2 is 250 um2, a side of 15.81 um
        ::apart::sizing::capacitor_side 0.5e-12 2e-15
    } -result 15.9

    test sizing-4.2 {a capacitor side on the 0.1 um grid is kept, one just above is rounded up} -body {
        list [::apart::sizing::capacitor_side 50e-15 2e-15] [::apart::sizing::capacitor_side 50.5e-15 2e-15]
    } -result {5.0 5.1}

    test sizing-4.3 {forced currents of one standing unit with the inputs in either order} -body {
        set units [dict create standing_units 1]
        set a [::apart::sizing::forced $units 300e-9 100e-9 400e-9]
        set b [::apart::sizing::forced $units 100e-9 300e-9 400e-9]
        # I_D' = 200 nA, I_c = 25 nA, and (I_u - I_v)/2 = 100 nA on one side
        lmap value [list [dict get $a divisor] [dict get $a standing] [dict get $a p] [dict get $a n] \
            [dict get $b p] [dict get $b n]] {
            format %.1f [expr {$value * 1e9}]
        }
    } -result {200.0 25.0 125.0 25.0 25.0 125.0}

    test sizing-4.4 {forced currents of three standing units with the inputs in either order} -body {
        set units [dict create standing_units 3]
        set a [::apart::sizing::forced $units 200e-9 100e-9 600e-9]
        set b [::apart::sizing::forced $units 100e-9 200e-9 600e-9]
        # I_D' = 300 nA, I_c = 3/8 of it, and (I_u - I_v)/2 = 50 nA on one side
        lmap value [list [dict get $a divisor] [dict get $a standing] [dict get $a p] [dict get $a n] \
            [dict get $b p] [dict get $b n]] {
            format %.1f [expr {$value * 1e9}]
        }
    } -result {300.0 112.5 162.5 112.5 112.5 162.5}

    test sizing-4.5 {loading of the gate networks by hand} -body {
        # V_P sees MP's element to V_D and four M3 elements to V_N, each
        # across half the difference; the three currents sum to zero
        set loads [::apart::sizing::loading {vd 0.45 vp 0.55 vn 0.70} 1e6]
        lmap node {vp vn vd} {format %.1f [expr {[dict get $loads $node] * 1e9}]}
    } -result {250.0 -425.0 175.0}

    test sizing-4.6 {a garbled geometry record is an error} -body {
        ::apart::netlist::subckt [dict create cell x ports {a b} devices {{MX model}}]
    } -returnCodes error -match glob -result {geometry record * has 2 fields*}

    # a follower whose gate drive rises by 60, 90 and 120 mV from one body
    # sweep to the next, at 0.3, 0.6 and 0.9 V
    proc exponential {shift} {
        set ut [::apart::fit::thermal_voltage 27]
        set points {}
        for {set index 0} {$index <= 600} {incr index} {
            set v [expr {$index * 0.002}]
            lappend points [list $v [expr {1e-12 * exp(($v - $shift) / (1.3 * $ut))}]]
        }
        list 0.6 $points
    }
    variable follower [dict create model synthetic type n sweep [exponential 0.10] \
        body [dict create 0.3 [exponential 0.16] 0.6 [exponential 0.25] 0.9 [exponential 0.37]]]

    proc follower_offset {source} {
        variable follower
        set base [expr {1.3 * [::apart::fit::thermal_voltage 27] * log(100e-9 / 1e-12)}]
        format %.4f [expr {[::apart::sizing::follower_vgs $follower 100e-9 $source] - $base}]
    }

    test sizing-5.1 {follower gate drive interpolated between body sweeps} -body {
        lmap source {0.0 0.15 0.45 0.6 0.9} {follower_offset $source}
    } -result {0.1000 0.1300 0.2050 0.2500 0.3700}

    test sizing-5.2 {follower gate drive extended along the last pair beyond 0.9 V} -body {
        lmap source {1.05 1.2} {follower_offset $source}
    } -result {0.4300 0.4900}

    proc conditions_kit {names} {
        set all {
            tt {process tt vdd 1.2 temp 27 passives nominal}
            ss {process ss vdd 1.1 temp -40 passives high}
        }
        set corners {}
        foreach name $names {
            dict set corners $name [dict get $all $name]
        }
        dict create corners $corners crossings {}
    }

    proc room {low high} {
        format %.4f [::apart::sizing::FollowerMargin [conditions_kit tt] [dict create tt [list $low $high]]]
    }

    test sizing-6.1 {follower room at the low end, just inside and just past 4 U_T} -body {
        set limit [expr {4.0 * [::apart::fit::thermal_voltage 27]}]
        list [room [expr {$limit + 0.001}] 0.6] [room [expr {$limit - 0.001}] 0.6]
    } -result {0.0010 -0.0010}

    test sizing-6.2 {follower room at the high end, just inside and just past 4 U_T} -body {
        set limit [expr {4.0 * [::apart::fit::thermal_voltage 27]}]
        list [room 0.5 [expr {1.2 - $limit - 0.001}]] [room 0.5 [expr {1.2 - $limit + 0.001}]]
    } -result {0.0010 -0.0010}

    test sizing-6.3 {the least room of two conditions in either order} -body {
        set range [dict create \
            tt [list [expr {4.0 * [::apart::fit::thermal_voltage 27] + 0.05}] 0.6] \
            ss [list 0.5 [expr {1.1 - 4.0 * [::apart::fit::thermal_voltage -40] - 0.02}]]]
        list [format %.4f [::apart::sizing::FollowerMargin [conditions_kit {tt ss}] $range]] \
            [format %.4f [::apart::sizing::FollowerMargin [conditions_kit {ss tt}] $range]]
    } -result {0.0200 0.0200}

    test sizing-6.4 {the least room names its condition and figure, in either order} -body {
        set range [dict create \
            tt [list [expr {4.0 * [::apart::fit::thermal_voltage 27] + 0.05}] 0.6] \
            ss [list 0.5 [expr {1.1 - 4.0 * [::apart::fit::thermal_voltage -40] - 0.02}]]]
        lmap order {{tt ss} {ss tt}} {
            lrange [::apart::sizing::FollowerRoom [conditions_kit $order] $range] 1 2
        }
    } -result {{ss input_top_v} {ss input_top_v}}

    proc trial {w units inversion room short} {
        dict create translinear [list $w 0.25] standing_units $units inversion $inversion \
            room $room short $short feasible 0
    }

    test sizing-6.5 {the stop names the failed trial of most follower room, in either order} -body {
        set near [trial 8 3 0.09 -0.16 {{follower P (8/0.8)} sf_hot_low input_top_v}]
        set far [trial 10 1 0.08 -0.31 {{follower N (1/0.8)} ss input_top_v}]
        set barred [trial 4 1 0.12 0.05 {}]
        list [::apart::sizing::Nearest [list $near $far $barred] 0.1] \
            [string equal [::apart::sizing::Nearest [list $barred $far $near] 0.1] [::apart::sizing::Nearest [list $near $far $barred] 0.1]]
    } -result {{the nearest, W/L 8/0.25 with I_c 3/8, leaves follower P (8/0.8) 0.160 V short of 4 U_T at sf_hot_low, figure input_top_v} 1}

    test sizing-6.6 {with no trial in weak inversion the stop names the least inversion} -body {
        ::apart::sizing::Nearest [list [trial 4 1 0.14 0.05 {}] [trial 8 2 0.12 0.02 {}]] 0.1
    } -result {the nearest, W/L 8/0.25 with I_c 2/8, has translinear inversion 0.120 against 0.1}

    test sizing-13.1 {a follower without type n fails} -body {
        list [catch {::apart::sizing::follower_vgs [dict remove $follower type] 100e-9 0.6} first] $first \
            [catch {::apart::sizing::follower_vgs [dict replace $follower type p] 100e-9 0.6} second] $second
    } -result {1 {follower synthetic is not of type n} 1 {follower synthetic is not of type n}}

    # A PMOS driver whose two drain sweeps carry the weak-inversion drain
    # factor and no other drain dependence, with a V_SG 0.2 V above the
    # exponential of the follower.
    proc driven_sweep {drain} {
        set ut [::apart::fit::thermal_voltage 27]
        set points {}
        for {set index 0} {$index <= 600} {incr index} {
            set v [expr {$index * 0.002}]
            lappend points [list $v [expr {1e-12 * exp(($v - 0.2) / (1.3 * $ut)) * (1.0 - exp(-$drain / $ut))}]]
        }
        return $points
    }
    variable driver [dict create model synthetic_p type p ut [::apart::fit::thermal_voltage 27] \
        sweep [dict create 0.15 [driven_sweep 0.15] 0.6 [driven_sweep 0.6]]]

    # the driver's V_SG by hand at current I and V_SD
    proc driver_drive {current room} {
        set ut [::apart::fit::thermal_voltage 27]
        expr {0.2 + 1.3 * $ut * log($current / 1e-12 / (1.0 - exp(-$room / $ut)))}
    }

    test sizing-13.2 {the gate sits one V_GS above a follower's node and one V_SG below vdd for a driver, by hand} -body {
        set base [expr {1.3 * [::apart::fit::thermal_voltage 27] * log(100e-9 / 1e-12)}]
        set room [expr {2.0 * [::apart::fit::thermal_voltage 27]}]
        set gate [::apart::sizing::driver_gate $driver 100e-9 [expr {1.2 - $room}] 1.2]
        list [format %.4f [expr {[::apart::sizing::follower_gate $follower 100e-9 0.6] - $base}]] \
            [expr {abs($gate - (1.2 - [driver_drive 100e-9 $room])) < 2e-4}] \
            [format %.4f [expr {1.2 - $gate - 0.2 - $base}]]
    } -result {0.8500 1 0.0049}

    test sizing-13.3 {a node at vdd leaves the driver no gate, one just below does} -body {
        list [::apart::sizing::driver_gate $driver 100e-9 1.2 1.2] [::apart::sizing::driver_gate $driver 100e-9 1.25 1.2] \
            [expr {[::apart::sizing::driver_gate $driver 100e-9 1.19 1.2] > 0.0}]
    } -result {-Inf -Inf 1}

    test sizing-13.4 {a buffer sources its bias less the loading, either sign} -body {
        lmap load {30e-9 -30e-9} {
            format %.1f [expr {[::apart::sizing::buffer_current 100e-9 $load] * 1e9}]
        }
    } -result {70.0 130.0}

    test sizing-13.5 {the buffer current is held at a tenth of the bias, just inside and just past} -body {
        lmap load {89.9e-9 90.1e-9} {
            format %.2f [expr {[::apart::sizing::buffer_current 100e-9 $load] * 1e9}]
        }
    } -result {10.10 10.00}

    # A kit of one condition with a driver role, the synthetic device as its
    # only candidate, and a prediction of the given nodes.
    proc pkit {names} {
        set kit [conditions_kit $names]
        dict set kit devices {follower synthetic driver synthetic_p}
        dict set kit candidates {driver {{1 1}}}
        return $kit
    }

    proc pdevices {names} {
        variable driver
        set devices {}
        foreach name $names {
            dict set devices $name synthetic_p/1x1 $driver
        }
        return $devices
    }

    proc prediction {nodes} {
        set result {}
        dict for {name list} $nodes {
            set points {}
            set index 0
            foreach entry $list {
                dict set points [list $index 0 0] [dict create nodes $entry]
                incr index
            }
            dict set result $name points $points
        }
        return $result
    }

    variable pdesign {ibias 50e-9 resistance 1e6 loops {P {bias 2} N {bias 2} D {bias 2}}}

    test sizing-13.6 {a driver's input range takes its V_SG at the bias less the loading and the node's room, by hand} -body {
        # At the first point the gate networks push 50 nA into V_P, which
        # leaves the driver 50 nA of its 100 nA sink. The second point
        # loads no node.
        set nodes [dict create tt [list {vd 1.0 vp 0.9 vn 0.9} {vd 1.05 vp 1.05 vn 1.05}]]
        set range [::apart::sizing::FollowerRange [pkit tt] [pdevices tt] $pdesign [prediction $nodes] P {1 1}]
        set hand_low [expr {1.2 - [driver_drive 100e-9 0.15]}]
        set hand_high [expr {1.2 - [driver_drive 50e-9 0.3]}]
        lassign [dict get $range tt] low high
        list [expr {abs($low - $hand_low) < 2e-4}] [expr {abs($high - $hand_high) < 2e-4}] \
            [format %.3f $low] [format %.3f $high]
    } -result {1 1 0.613 0.636}

    test sizing-13.7 {a driver's input against 4 U_T at the low end, just inside and just past} -body {
        set limit [expr {4.0 * [::apart::fit::thermal_voltage 27]}]
        set room [expr {2.0 * [::apart::fit::thermal_voltage 27]}]
        set node [expr {1.2 - $room}]
        set drive [expr {1.2 - [::apart::sizing::driver_gate $driver 100e-9 $node 1.2]}]
        lmap shift {0.001 -0.001} {
            set vdd [expr {$limit + $drive + $shift}]
            set supplied [pkit tt]
            dict set supplied corners tt vdd $vdd
            set point [dict create vd [expr {$vdd - $room}] vp [expr {$vdd - $room}] vn [expr {$vdd - $room}]]
            set range [::apart::sizing::FollowerRange $supplied [pdevices tt] $pdesign [prediction [dict create tt [list $point]]] P {1 1}]
            set found [::apart::sizing::FollowerRoom $supplied $range]
            list [format %.4f [lindex $found 0]] [lindex $found 2]
        }
    } -result {{0.0010 input_low_v} {-0.0010 input_low_v}}

    test sizing-13.8 {a node 4 U_T below vdd, just inside and just past} -body {
        set limit [expr {4.0 * [::apart::fit::thermal_voltage 27]}]
        lmap shift {-0.001 0.001} {
            set node [expr {1.2 - $limit + $shift}]
            set nodes [dict create tt [list {vd 0.8 vp 0.9 vn 0.9} [dict create vd 0.8 vp $node vn 0.9]]]
            set room [::apart::sizing::NodeRoom [pkit tt] [prediction $nodes] P]
            list [format %.4f [lindex $room 0]] [lindex $room 1]
        }
    } -result {{0.0010 tt} {-0.0010 tt}}

    test sizing-13.9 {the least node room of two conditions in either order} -body {
        # 0.2 V below vdd at tt against 4 U_T there, 0.12 V at ss against 4 U_T at -40 C
        set nodes [dict create tt [list {vd 0.8 vp 1.0 vn 0.9}] ss [list {vd 0.8 vp 0.98 vn 0.9}]]
        lmap order {{tt ss} {ss tt}} {
            set room [::apart::sizing::NodeRoom [pkit $order] [prediction $nodes] P]
            list [format %.4f [lindex $room 0]] [lindex $room 1]
        }
    } -result {{0.0396 ss} {0.0396 ss}}

    test sizing-13.10 {a prediction without a node fails} -body {
        ::apart::sizing::NodeRoom [pkit tt] [prediction [dict create tt [list {vd 0.8 vn 0.9}]]] P
    } -returnCodes error -match glob -result {key "vp" not known in dictionary}

    test sizing-13.11 {a node 2 U_T below vdd for a driver, just inside and just past} -body {
        set limit [expr {$::apart::sizing::driver_factor * [::apart::fit::thermal_voltage 27]}]
        lmap shift {-0.001 0.001} {
            set node [expr {1.2 - $limit + $shift}]
            set nodes [dict create tt [list [dict create vd 0.8 vp $node vn 0.9]]]
            format %.4f [lindex [::apart::sizing::NodeRoom [pkit tt] [prediction $nodes] P $::apart::sizing::driver_factor] 0]
        }
    } -result {0.0010 -0.0010}

    test sizing-13.12 {the stop names the device and the limit of a node that lacks room} -body {
        list [::apart::sizing::Nearest [list [trial 7 3 0.09 -0.004 {MOP ff driver_drain_v 2.0}]] 0.1] \
            [::apart::sizing::Nearest [list [trial 8 3 0.09 -0.061 {MFP ff node_top_v}]] 0.1]
    } -result {{the nearest, W/L 7/0.25 with I_c 3/8, leaves MOP 0.004 V short of 2 U_T at ff, figure driver_drain_v} {the nearest, W/L 8/0.25 with I_c 3/8, leaves MFP 0.061 V short of 4 U_T at ff, figure node_top_v}}

    test sizing-13.13 {buffers as the messages name them on each kit} -body {
        list [::apart::sizing::FollowerName [pkit tt] P {4 0.5}] [::apart::sizing::FollowerName $kit N {8 0.8}]
    } -result {{driver P (4/0.5)} {follower N (8/0.8)}}

    test sizing-13.14 {the starting gate of a driver lies one V_SG at its bias and the node's room below vdd} -body {
        set placed [dict merge $pdesign {loops {P {bias 2 follower {w 1 l 1}} N {bias 2 follower {w 1 l 1}} D {bias 2 follower {w 1 l 1}}}}]
        set predicted [dict create tt [dict create points [dict create {300e-9 100e-9 600e-9} \
            [dict create nodes {vd 1.0 vp 1.05 vn 1.1}]]]]
        set nodesets [::apart::sizing::Nodesets [pkit tt] [pdevices tt] $placed $predicted tt {300e-9 100e-9 600e-9 0.4}]
        lmap node {p n d} {
            set room [expr {1.2 - [dict get $nodesets v$node]}]
            expr {abs([dict get $nodesets x$node] - (1.2 - [driver_drive 100e-9 $room])) < 2e-4}
        }
    } -result {1 1 1}

    test sizing-13.15 {the forced loops of each kit take the follower or the driver and NMOS sinks} -body {
        set sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]
        lmap chosen [list $kit $sg13g2] {
            set records [dict get [::apart::unit::geometry $chosen $design] devices]
            set output [lsearch -inline -regexp -index 0 $records {^M(F|O)P$}]
            set sinks [lsearch -all -inline -index 0 $records MBP]
            list [::apart::kit::buffer_role $chosen] [lrange $output 0 2] [lrange [lindex $sinks 0] 1 3] \
                [expr {[llength $sinks] == [dict get $design loops P bias]}] \
                [llength [lsearch -all -regexp -index 0 $records {^M(S|L)P$|^M?C?BL$|^MPL$}]]
        }
    } -result [list \
        [list follower {MFP sky130_fd_pr__nfet_03v3_nvt {vdd yp vp vss}} [list sky130_fd_pr__nfet_01v8 {vp ibias vss vss} [dict get $design static bottom]] 1 9] \
        [list driver {MOP sg13_lv_pmos {vp xp vdd vdd}} [list sg13_lv_nmos {bpi1 ibias vss vss} [dict get $design static bottom]] 1 0]]

    test sizing-13.16 {the worst driver is the one of least V_SD in either order, held to 2 U_T} -body {
        set ut [::apart::fit::thermal_voltage 27]
        set limit [expr {2.0 * $ut}]
        set first [dict create device MOP value [expr {$limit + 0.001}]]
        set second [dict create device MON value [expr {$limit - 0.001}]]
        lmap order [list [list $first $second] [list $second $first] [list $first]] {
            set item [::apart::sizing::WorstDriver $order $ut]
            set figures {}
            ::apart::sizing::check figures [dict get $item device] tt driver_drain_v [dict get $item value] min [dict get $item limit]
            list [dict get $item device] [dict get [lindex $figures 0] pass]
        }
    } -result {{MON 0} {MON 0} {MOP 1}}

    test sizing-14.1 {the cascode bias of least drive among those with room, in either order} -body {
        set short {{1 5} 0.02 0.50}
        set long {{0.42 16} 0.09 0.80}
        set barred {{2 2} -0.01 0.30}
        list [::apart::sizing::PickBias [list $short $long $barred]] [::apart::sizing::PickBias [list $barred $long $short]]
    } -result {{{1 5} 0.02} {{1 5} 0.02}}

    test sizing-14.2 {a cascode bias just past 4 U_T is refused and one at it is taken} -body {
        list [catch {::apart::sizing::PickBias {{{1 5} -0.001 0.5}}} message] $message \
            [::apart::sizing::PickBias {{{1 5} 0.0 0.5}}]
    } -result {1 {no cascode bias candidate holds every translinear V_SD at 4 U_T; the nearest, W/L 1/5, leaves 0.001 V short} {{1 5} 0.0}}

    test sizing-14.3 {with no cascode bias in room the stop names the one of most room, in either order} -body {
        set near {{0.42 16} -0.004 0.8}
        set far {{1 5} -0.060 0.5}
        lmap order [list [list $near $far] [list $far $near]] {
            catch {::apart::sizing::PickBias $order} message
            set message
        }
    } -result {{no cascode bias candidate holds every translinear V_SD at 4 U_T; the nearest, W/L 0.42/16, leaves 0.004 V short} {no cascode bias candidate holds every translinear V_SD at 4 U_T; the nearest, W/L 0.42/16, leaves 0.004 V short}}

    test sizing-14.4 {no cascode bias candidate at all fails} -body {
        ::apart::sizing::PickBias {}
    } -returnCodes error -result {no cascode bias candidate besides the cascode itself}

    proc falling {x} {
        expr {exp(-$x) - 0.5}
    }

    test sizing-14.5 {the root of a decreasing function by false position, by hand} -body {
        format %.6f [::apart::sizing::Root half [list [namespace current]::falling] 0.0 3.0 1e-9]
    } -result [format %.6f [expr {log(2.0)}]]

    test sizing-14.6 {ends that bracket no root fail, both ways} -body {
        list [catch {::apart::sizing::Root half [list [namespace current]::falling] 1.0 3.0 1e-9} first] $first \
            [catch {::apart::sizing::Root half [list [namespace current]::falling] -1.0 0.5 1e-9} second] $second
    } -result {1 {half has no solution between 1 and 3} 1 {half has no solution between -1 and 0.5}}

    proc step_down {x} {
        expr {$x < 1.0 ? 1.0 : -1.0}
    }

    test sizing-14.7 {a root not narrowed to the tolerance in 40 steps fails} -body {
        ::apart::sizing::Root step [list [namespace current]::step_down] 0.0 3.0 1e-15
    } -returnCodes error -match glob -result {step still spans * after 40 steps}

    # The next side of loop P from its last two trials, given as side and
    # margin from the target. N and D repeat a side and take no step.
    proc next_side {first last} {
        set target $::apart::sizing::phase_target
        lset first 1 [expr {$target + [lindex $first 1]}]
        lset last 1 [expr {$target + [lindex $last 1]}]
        set history [list {N 3.0 70.0} {D 4.0 70.0} [concat P $first] {N 3.0 70.0} {D 4.0 70.0} [concat P $last]]
        set design [dict create loops {P {miller 0} N {miller 0} D {miller 0}}]
        set design [::apart::sizing::MillerSecant $design {} $history]
        lmap loop {P N D} {dict get $design loops $loop miller}
    }

    test sizing-7.1 {a secant step aimed at the target margin, from the trials in either order} -body {
        # 6 degrees per micrometre wants 2/3 um more than 4 um
        list [next_side {3.0 -10.0} {4.0 -4.0}] [next_side {4.0 -4.0} {3.0 -10.0}]
    } -result {{4.7 3.0 4.0} {4.7 3.0 4.0}}

    test sizing-7.2 {a step is held to twice the last side} -body {
        list [lindex [next_side {2.0 -15.0} {3.0 -11.0}] 0] [lindex [next_side {2.0 -15.0} {3.0 -12.0}] 0]
    } -result {5.8 6.0}

    test sizing-7.3 {a step is held to half the last side} -body {
        list [lindex [next_side {8.0 15.0} {6.0 8.0}] 0] [lindex [next_side {8.0 15.0} {6.0 10.0}] 0]
    } -result {3.8 3.0}

    test sizing-7.4 {no step within a degree of the target} -body {
        list [lindex [next_side {3.0 -10.0} {4.0 -0.8}] 0] [lindex [next_side {3.0 -10.0} {4.0 -1.2}] 0]
    } -result {4.0 4.2}

    test sizing-7.5 {no step from equal sides or equal margins, and no side under 2 um} -body {
        list [lindex [next_side {3.0 -10.0} {3.0 -7.0}] 0] [lindex [next_side {3.0 -7.0} {4.0 -7.0}] 0] \
            [lindex [next_side {4.0 25.0} {3.0 15.0}] 0]
    } -result {3.0 4.0 2.0}

    # Loop P has 1 dB at one condition and 9 dB at the other, N meets the
    # target, D lacks 2 dB. The needed capacitance is the present one times
    # the shortfall in magnitude, at 2 fF/um2.
    proc gain_sides {order} {
        set gains [dict create]
        foreach {name p n d} {tt 9.0 8.0 6.0 ss 1.0 7.5 5.0} {
            dict set gains $name [dict create p [dict create gain [list 1e7 $p]] \
                n [dict create gain [list 1e7 $n]] d [dict create gain [list 1e7 $d]]]
        }
        if {$order eq "reversed"} {
            set gains [dict create ss [dict get $gains ss] tt [dict get $gains tt]]
        }
        set design [dict create loops {P {miller 3.0} N {miller 4.0} D {miller 5.0}}]
        set passives [dict create nominal [dict create farads_per_um2 2e-15]]
        set design [::apart::sizing::GainSides {} $design $passives $gains]
        lmap loop {P N D} {dict get $design loops $loop miller}
    }

    test sizing-7.6 {Miller sides raised to the gain target, from the conditions in either order} -body {
        list [gain_sides forward] [gain_sides reversed] \
            [format %.1f [expr {3.0 * 10.0 ** (($::apart::sizing::gain_target - 1.0) / 40.0)}]]
    } -result {{4.3 4.0 5.7} {4.3 4.0 5.7} 4.2}

    test sizing-7.7 {a gain margin just under the limit fails its check and one just over passes} -body {
        set figures {}
        ::apart::sizing::check figures "loop P largest" tt gain_margin_db [expr {$::apart::sizing::gain_limit - 0.01}] min $::apart::sizing::gain_limit
        ::apart::sizing::check figures "loop P largest" tt gain_margin_db [expr {$::apart::sizing::gain_limit + 0.01}] min $::apart::sizing::gain_limit
        lmap item $figures {dict get $item pass}
    } -result {0 1}

    test sizing-8.1 {diodes and passives are left out, and the rectifier branch is marked} -body {
        set geometry {cell toy ports {vdd vss} devices {
            {MA sky130_fd_pr__nfet_01v8 {a a vss vss} {w 1 l 1} mirror}
            {MB sky130_fd_pr__nfet_01v8 {b a vss vss} {w 1 l 1} mirror}
            {MPSZ sky130_fd_pr__pfet_01v8_lvt {z sm vdd vdd} {w 1 l 1} split}
            {MR sky130_fd_pr__pfet_01v8_lvt {ri1 z vdd vdd} {w 1 l 1} split}
            {MCR sky130_fd_pr__pfet_01v8_lvt {z z ri1 vdd} {w 1 l 1} split}
            {MZV sky130_fd_pr__nfet_01v8 {zvi1 v vss vss} {w 1 l 1} split}
            {MCZV sky130_fd_pr__nfet_01v8_lvt {z v zvi1 vss} {w 1 l 1} split}
            {MRP sky130_fd_pr__pfet_01v8_lvt {rpi1 z vdd vdd} {w 1 l 1} split}
            {MRP sky130_fd_pr__pfet_01v8_lvt {rpi2 z vdd vdd} {w 1 l 1} split}
            {CX sky130_fd_pr__cap_mim_m3_1 {a b} {w 4 l 4} gate}
            {RX sky130_fd_pr__res_xhigh_po_0p35 {a b vss} {l 100} gate}
        }}
        lmap {instance model when} [::apart::sizing::Saturated $geometry] {list $instance $when}
    } -result {{XMB any} {XMPSZ rectifying} {XMR rectifying} {XMZV any} {XMCZV rectifying} {XMRP rectifying} {XMRP_2 rectifying}}

    test sizing-8.2 {the sized unit's diodes are left out and its forced devices kept} -body {
        set saturated [::apart::sizing::Saturated [dict get $sizing geometry]]
        set marks [concat {*}[lmap {instance model when} $saturated {list $instance $when}]]
        lmap instance {XMP XMIU XMCIU XMR XMCR XMPSZ XMCRP XCP1} {
            expr {[dict exists $marks $instance] ? [dict get $marks $instance] : "none"}
        }
    } -result {any any none rectifying none rectifying rectifying none}

    test sizing-8.3 {the translinear instances by name, cascodes and same-letter mirrors left out} -body {
        lmap instance {XMP XMP_2 XM3A XM3B_2 XMD XMPS XMPD XMDR XMC1 XMCP XM3 XMN_x} {
            ::apart::sizing::translinear_instance $instance
        }
    } -result {1 1 1 1 1 0 0 0 0 0 0 0}

    # on SG13G2 the cascodes, mirrors and followers share two models
    test sizing-8.4 {the SG13G2 unit keeps the saturated transistors and translinear instances less the follower stages, the cross-term mirror and the sinks' tops} -body {
        set sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]
        set ours [lmap {instance model when} [::apart::sizing::Saturated [::apart::unit::geometry $kit $design]] {
            expr {[regexp {^XM(S|L|F)[PND](_\d+)?$|^XMC?BL$|^XMXO?$} $instance] ? [continue] : [list $instance $when]}
        }]
        set theirs {}
        set drivers {}
        set cross {}
        set tops 0
        foreach {instance model when} [::apart::sizing::Saturated [::apart::unit::geometry $sg13g2 $design]] {
            if {$when eq "driver"} {
                lappend drivers $instance
            } elseif {[regexp {^XMC?XO?$} $instance]} {
                lappend cross $instance
            } elseif {[regexp {^XMCB[PND](_\d+)?$} $instance]} {
                incr tops
            } else {
                lappend theirs [list $instance $when]
            }
        }
        set translinear [lmap {instance model nets params} [::apart::netlist::instances [::apart::unit::geometry $sg13g2 $design]] {
            expr {[::apart::sizing::translinear_instance $instance] ? $model : [continue]}
        }]
        list [expr {$ours eq $theirs}] [llength $theirs] $drivers $cross \
            [expr {$tops == [::tcl::mathop::+ {*}[lmap loop {P N D} {dict get $design loops $loop bias}]]}] \
            [lsort -unique $translinear] [llength $translinear]
    } -result {1 152 {XMOP XMON XMOD} {XMX XMXO XMCXO} 1 sg13_lv_pmos 11}

    test sizing-8.5 {the netlist takes widths and lengths to metres and leaves other values} -body {
        split [::apart::netlist::subckt [dict create cell x ports {a b} devices {
            {MX sg13_lv_pmos {a b a a} {w 8 l 0.25}}
            {RX rhigh {a b vss} {l 600}}
            {CX cap_cmim {a b} {w 4.5 l 4.5}}
            {QX model {a b} {n 2}}
        }] 1e-6] \n
    } -result {{.subckt x a b} {XMX a b a a sg13_lv_pmos w=8e-06 l=2.5e-07} {XRX a b vss rhigh l=0.0006} {XCX a b cap_cmim w=4.5e-06 l=4.5e-06} {XQX a b model n=2} {.ends x}}

    test sizing-9.1 {the sized unit's instance names are unique} -body {
        set names [lmap {instance model nets params} [::apart::netlist::instances [::apart::unit::geometry $kit $design]] {
            set instance
        }]
        expr {[llength $names] == [llength [lsort -unique $names]]}
    } -result 1

    test sizing-9.2 {the translinear devices, two instances each from M1 on} -body {
        set geometry [::apart::unit::geometry $kit $design]
        set model [dict get $kit devices translinear]
        set found {}
        foreach {instance name nets params} [::apart::netlist::instances $geometry] {
            if {$name eq $model} {
                dict lappend found [regsub {_\d+$} $instance {}] $params
            }
        }
        list [dict keys $found] [lmap {name list} $found {llength $list}] \
            [expr {[lsort -unique [concat {*}[dict values $found]]] eq [list [dict get $design translinear]]}]
    } -result {{XMP XMN XMD XM1 XM2 XM3A XM3B} {1 1 1 2 2 2 2} 1}

    test sizing-9.3 {the geometry table is the one the sizing run wrote} -body {
        expr {[::apart::unit::geometry $kit $design] eq [dict get $sizing geometry]}
    } -result 1

    test sizing-10.3 {the check decks carry the kit's wire load on the unit's nets} -body {
        set kit_loaded [dict replace $kit wiring {vp 143e-15 xp 73e-15}]
        set lines [split [::apart::sizing::loaded_netlist $kit_loaded [::apart::unit::geometry $kit $design]] \n]
        list [lrange $lines end-2 end] [llength [lsearch -all -regexp $lines {^CW}]]
    } -result {{{CWvp vp vss 143e-15} {CWxp xp vss 73e-15} {.ends sqdiv}} 2}

    test sizing-10.4 {a wire load on a net the unit does not have fails} -body {
        ::apart::sizing::loaded_netlist [dict replace $kit wiring {nonet 1e-15}] [::apart::unit::geometry $kit $design]
    } -returnCodes error -result {wire load on net nonet, which the unit does not have}

    test sizing-10.1 {the loop cases: each loop at its largest current, P and N at the step's low point, P at its top} -body {
        lmap case [::apart::sizing::LoopCases $kit] {
            lassign $case label loop point
            list $label $loop [lmap value $point {format %g $value}]
        }
    } -result {{p P {3e-07 1e-07 6e-07 0.4}} {n N {1e-07 3e-07 6e-07 0.4}} {d D {3e-07 3e-07 6e-07 0.4}} {s P {2e-07 1e-07 2e-07 0.4}} {t N {2e-07 1e-07 2e-07 0.4}} {u P {3e-07 1e-07 2e-07 0.4}}}

    # The sizing report prints the loops' times at the step's low point
    # without asserting them, and these cases hold them to the node limit.
    proc StatedTime {root loop} {
        set channel [open [file join $root build sky130 sizing_report.txt]]
        set text [read $channel]
        close $channel
        if {![regexp -line "^tt +node loop $loop +linear time (\\S+) ns, printed and not asserted\$" $text -> time]} {
            return -code error "no $loop loop time at tt in the sizing report"
        }
        expr {$time * 1e-9 <= $::apart::sizing::time_constant_limit}
    }

    test sizing-10.2 {the N loop's time at the step's low point is within the node limit at tt} -body {
        StatedTime $root N
    } -result 1

    test sizing-10.5 {the P loop's time at the step's low point is within the node limit at tt} -body {
        StatedTime $root P
    } -result 1

    # The report prints the node times with the kit's wire load added
    # without asserting them, and these cases hold them to the node limit.
    proc WiredTime {root node} {
        set channel [open [file join $root build sky130 sizing_report.txt]]
        set text [read $channel]
        close $channel
        if {![regexp -line "^tt +node $node +wired linear time (\\S+) ns, slew time \\S+ ns, wire \\S+ fF, printed and not asserted\$" $text -> time]} {
            return -code error "no wired time of $node at tt in the sizing report"
        }
        expr {$time * 1e-9 <= $::apart::sizing::time_constant_limit}
    }

    test sizing-10.6 {node a with its wire load is within the node limit at tt} -body {
        WiredTime $root {node a}
    } -result 1

    test sizing-10.7 {node x3 with its wire load is within the node limit at tt} -body {
        WiredTime $root {cross x3}
    } -result 1

    test sizing-10.8 {a node time is its gates, its drains and its wire over g_m} -body {
        set devices [::apart::LoadTcl [file join $root build sky130 devices.tcl] devices]
        set bottom [dict get $design cross bottom]
        set top [dict get $design cross top]
        set cascode [dict get $design tcascode]
        lassign [::apart::sizing::NodeTime $devices tt $kit x3 \
            [list nmirror $bottom 2 1.0 follower $top 1 1.0] \
            [list tcascode $cascode 4 0.7] 30e-9 30e-9 60e-9 [::apart::fit::thermal_voltage 27]] \
            linear slew wired_linear wired_slew capacitance wire
        set sink [::apart::sizing::device $devices tt $kit nmirror $bottom]
        set native [::apart::sizing::device $devices tt $kit follower $top]
        set drain [::apart::sizing::device $devices tt $kit tcascode $cascode]
        set hand [expr {2 * [dict get [::apart::fit::caps_at $sink 30e-9] cgg] \
            + [dict get [::apart::fit::caps_at $native 30e-9] cgg] + 4 * [::apart::fit::junction_at $drain 0.7]}]
        list [expr {abs($capacitance / $hand - 1.0) < 1e-9}] [expr {$wire == [dict get $kit wiring x3]}] \
            [expr {abs($wired_linear / $linear - ($hand + $wire) / $hand) < 1e-9}] \
            [expr {abs($wired_slew / $slew - ($hand + $wire) / $hand) < 1e-9}]
    } -result {1 1 1 1}

    test sizing-11.1 {the largest predicted error, in either order} -body {
        list [::apart::sizing::largest_error {{1 2 3 0.2} 1e-9 {3 2 1 0.6} -3e-9}] \
            [::apart::sizing::largest_error {{3 2 1 0.6} -3e-9 {1 2 3 0.2} 1e-9}]
    } -result {{{3 2 1 0.6} -3e-9} {{3 2 1 0.6} -3e-9}}

    test sizing-11.2 {no predicted errors fail} -body {
        ::apart::sizing::largest_error {}
    } -returnCodes error -result {no predicted errors}

    test sizing-11.3 {the full-scale error takes only the full-scale points, in either order} -body {
        set full {{300e-9 100e-9 600e-9} {100e-9 300e-9 600e-9}}
        set points {{3e-07 1e-07 6e-07 0.2} 2e-9 {1e-07 3e-07 6e-07 0.6} -2.5e-9 {3e-07 1e-07 2e-07 0.2} 9e-9}
        set reversed {}
        foreach {point error} $points {
            set reversed [linsert $reversed 0 $point $error]
        }
        list [::apart::sizing::full_scale_error $points $full] \
            [::apart::sizing::full_scale_error $reversed $full]
    } -result {2.5e-9 2.5e-9}

    test sizing-11.4 {no full-scale point fails} -body {
        ::apart::sizing::full_scale_error {{3e-07 1e-07 2e-07 0.2} 9e-9} {{300e-9 100e-9 600e-9}}
    } -returnCodes error -result {no predicted error at the full-scale points}

    # R14 leaves the unit 2.7 nA at full scale. The report prints the
    # predicted figure, and this case holds it to that limit.
    test sizing-11.5 {the predicted full-scale error at tt is within 2.7 nA} -body {
        set channel [open [file join $root build sky130 sizing_report.txt]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^tt +predicted error with own drains, .*; full scale (\S+) nA against} $text -> figure]} {
            return -code error "no full-scale figure at tt in the sizing report"
        }
        expr {$figure * 1e-9 <= $::apart::sizing::full_scale_limit}
    } -result 1

    # The sizing stage prints the transfer error of its operating points
    # against the row. This case holds every condition to the row, the
    # crossings included.
    test sizing-11.7 {the operating points' transfer error is within the row at every condition} -body {
        set channel [open [file join $root build sky130 sizing_report.txt]]
        set text [read $channel]
        close $channel
        set over {}
        set count 0
        foreach {-> name figure limit} [regexp -all -inline -line {^(\S+) +simulated error of the operating points, largest (\S+) nA at .* against (\S+) nA} $text] {
            incr count
            if {abs($figure) > $limit} {
                lappend over $name $figure
            }
        }
        if {$count != [llength [::apart::kit::conditions $kit]]} {
            return -code error "$count simulated transfer figures in the sizing report"
        }
        return $over
    } -result {}

    test sizing-11.6 {the full-scale points come from the kit and match as numbers} -body {
        set full [::apart::sizing::full_scale_points $kit]
        list [lmap point $full {lmap value $point {format %g $value}}] \
            [::apart::sizing::among {3e-07 1e-07 6e-07 0.6} $full] \
            [::apart::sizing::among {1e-07 3e-07 6e-07 0.2} $full] \
            [::apart::sizing::among {3e-07 1e-07 4e-07 0.2} $full] \
            [::apart::sizing::among {3e-07 3e-07 6e-07 0.2} $full]
    } -result {{{3e-07 1e-07 6e-07} {1e-07 3e-07 6e-07}} 1 1 0 0}

    test sizing-11.7 {a fixed count of steps that still moves just past its tolerance fails} -body {
        list [::apart::sizing::Settled xm 0.5 0.5009 1e-3] \
            [catch {::apart::sizing::Settled xm 0.5 0.5011 1e-3} message] $message
    } -result {0.5009 1 {xm still moves by 0.0011 after its last step}}

    # ln(100 nA / 2 nA) of 100 ns up and ln(100 nA / 1 nA) of 200 ns down
    test sizing-12.1 {predicted settling of the loop alone by hand} -body {
        lmap time [::apart::sizing::predicted_settling 200e-9 100e-9 100e-9 200e-9 {} {}] {format %.1f [expr {$time * 1e9}]}
    } -result {391.2 921.0}

    test sizing-12.2 {node times add in quadrature and slew times add} -body {
        lmap time [::apart::sizing::predicted_settling 200e-9 100e-9 100e-9 200e-9 {30e-9 40e-9} {10e-9 5e-9}] {format %.1f [expr {$time * 1e9}]}
    } -result {452.4 964.4}

    test sizing-12.3 {the step taken the other way exchanges up and down} -body {
        lmap time [::apart::sizing::predicted_settling 100e-9 200e-9 200e-9 100e-9 {} {}] {format %.1f [expr {$time * 1e9}]}
    } -result {921.0 391.2}

    test sizing-12.4 {a loop without a time fails} -body {
        ::apart::sizing::predicted_settling 200e-9 100e-9 0.0 200e-9 {} {}
    } -returnCodes error -result {no settling band or loop time at a final difference of 200e-9 A}

    test sizing-15.1 {the floor points are exact matches at both ends of the input range with the divisor at ibias/4} -body {
        lmap point [::apart::sizing::floor_points $kit [dict create ibias 50e-9]] {
            lmap current $point {format %.1f [expr {$current * 1e9}]}
        }
    } -result {{100.0 100.0 12.5} {300.0 300.0 12.5}}

    # two operating points, each with a translinear device, its cascode and
    # a sink
    proc floor_points_at {first second} {
        dict create \
            0 [dict create devices [dict create XMD $first XM1_2 0.3 XMCD 0.5 XMBX 0.01]] \
            1 [dict create devices [dict create XMD 0.3 XM1_2 [expr {-$second}] XMCD 0.5 XMBX 0.01]]
    }
    variable floor_saturated {XMD pfet any XM1_2 pfet any XMCD pfet any XMBX nfet any}

    test sizing-15.2 {the least translinear V_SD at the floor in either order, the cascode and the sink left out} -body {
        set limit [expr {4.0 * [::apart::fit::thermal_voltage 85]}]
        lmap {first second} [list 0.20 0.12 0.12 0.20] {
            set item [::apart::sizing::LeastTranslinear [floor_points_at $first $second] $floor_saturated $limit]
            list [dict get $item device] [dict get $item value]
        }
    } -result {{M1_2 0.12} {MD 0.12}}

    test sizing-15.3 {a translinear V_SD just past 4 U_T at 85 C fails its check and one just inside passes} -body {
        set limit [expr {4.0 * [::apart::fit::thermal_voltage 85]}]
        lmap value [list [expr {$limit - 1e-4}] [expr {$limit + 1e-4}]] {
            set item [::apart::sizing::LeastTranslinear [floor_points_at $value 0.3] $floor_saturated $limit]
            set figures {}
            ::apart::sizing::check figures [dict get $item device] ss_hot floor_saturation_v [dict get $item value] min $limit
            dict get [lindex $figures 0] pass
        }
    } -result {0 1}

    test sizing-15.4 {operating points without a translinear device fail} -body {
        ::apart::sizing::LeastTranslinear [dict create 0 [dict create devices {XMCD 0.5}]] {XMCD pfet any} 0.1
    } -returnCodes error -result {no translinear device in the operating points}

    test sizing-15.5 {an operating point that lacks a translinear device's V_SD fails} -body {
        ::apart::sizing::LeastTranslinear [dict create 0 [dict create devices {XMCD 0.5}]] {XMD pfet any XMCD pfet any} 0.1
    } -returnCodes error -match glob -result {key "XMD" not known in dictionary}

    cleanupTests
}
namespace delete ::apart::test::sizing
