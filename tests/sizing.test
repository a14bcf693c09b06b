package require tcltest

namespace eval ::apart::test::sizing {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]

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

    test sizing-1.2 {source-drain voltage against 4 U_T at -40 C} -body {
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
        set limit $::apart::sizing::settling_limit
        list [verdict 299.9e-9 max $limit] [verdict 300.1e-9 max $limit]
    } -result {1 0}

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

    test sizing-3.3 {poly loading and leakage bounds by hand} -body {
        set passives [dict create nominal {ohms_per_um 7000.0 voltage_coefficient 1e-6 farads_per_um2 2e-15}]
        set worst [dict create swing 0.2 leakage 1e-15 n_ut 0.04 ut 0.026 off_current 1e-15 follower_bias 200e-9]
        set design [dict create resistance 2e6]
        set poly [lindex [::apart::sizing::element_candidates $passives $design $worst] 0]
        # 0.2 V over 4 Mohm is 50 nA, a quarter of 200 nA; 1 fA times 1 Mohm is 1 nV of 40 mV
        list [format %.3f [dict get $poly loading]] [format %.2e [dict get $poly leakage]] \
            [format %.1f [dict get $poly length]] [dict get $poly feasible]
    } -result {0.250 2.50e-08 285.7 1}

    test sizing-4.1 {capacitor side by hand} -body {
        # 0.5 pF at 2 fF/um2 is 250 um2, a side of 15.81 um
        ::apart::sizing::capacitor_side 0.5e-12 2e-15
    } -result 15.9

    test sizing-4.2 {split currents of the class-B split} -body {
        set design [dict create standing 90e-9]
        set a [::apart::sizing::split_currents $design 300e-9 100e-9 400e-9]
        set b [::apart::sizing::split_currents $design 100e-9 300e-9 400e-9]
        lmap value [list [dict get $a p] [dict get $a n] [dict get $b p] [dict get $b n] [dict get $a divisor]] {
            format %.0f [expr {$value * 1e9}]
        }
    } -result {190 90 90 190 200}

    test sizing-4.3 {a garbled geometry record is an error} -body {
        ::apart::netlist::subckt [dict create cell x ports {a b} devices {{MX model}}]
    } -returnCodes error -match glob -result {geometry record * has 2 fields*}

    cleanupTests
}
namespace delete ::apart::test::sizing
