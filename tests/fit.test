package require tcltest

namespace eval ::apart::test::fit {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib apart wrdata.tcl]
    source [file join $root lib apart fit.tcl]

    variable ut [::apart::fit::thermal_voltage 27]

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    # sweep of {V I} from 0 to stop in steps of step, with I from a lambda
    proc sweep {stop step lambda} {
        set points {}
        set count [expr {int(round($stop / $step))}]
        for {set index 0} {$index <= $count} {incr index} {
            set v [expr {$index * $step}]
            lappend points [list $v [apply $lambda $v]]
        }
        return $points
    }

    # ln I rising at 1/(n U_T), with n_first below knee and n_second above
    proc two_slopes {n_first n_second} {
        variable ut
        sweep 0.8 0.002 [list {v} [format {
            set knee 0.4
            if {$v <= $knee} {
                return [expr {1e-12 * exp($v / (%1$s * %3$s))}]
            }
            expr {1e-12 * exp($knee / (%1$s * %3$s)) * exp(($v - $knee) / (%2$s * %3$s))}
        } $n_first $n_second $ut]]
    }

    # sqrt(I) rising at slope_first below the knee and slope_second above
    proc two_root_slopes {slope_first slope_second} {
        sweep 1.0 0.01 [list {v} [format {
            set knee 0.5
            if {$v <= $knee} {
                return [expr {(%1$s * $v) ** 2}]
            }
            expr {(%1$s * $knee + %2$s * ($v - $knee)) ** 2}
        } $slope_first $slope_second]]
    }

    test fit-1.1 {U_T at 27 C} -body {
        format %.5f $ut
    } -result 0.02586

    test fit-1.2 {an exponential returns its I_s and n} -body {
        set points [sweep 1.0 0.002 [list {v} "expr {3.2e-15 * exp(\$v / (1.42 * $ut))}"]]
        set fit [::apart::fit::exponential $points $ut {10e-9 1e-6}]
        list [near [dict get $fit i_s] 3.2e-15 1e-3] [near [dict get $fit n] 1.42 1e-3] \
                [near [::apart::fit::local_n $points $ut 100e-9] 1.42 1e-3]
    } -result {1 1 1}

    test fit-1.3 {the fit ignores leakage above the floor at small V_SG} -body {
        set points [sweep 1.0 0.002 [list {v} "expr {20e-9 * exp(-\$v / 0.01) + 3.2e-15 * exp(\$v / (1.42 * $ut))}"]]
        set fit [::apart::fit::exponential $points $ut {30e-9 1e-6}]
        near [dict get $fit n] 1.42 1e-3
    } -result 1

    test fit-2.1 {the least slope factor, lower one first} -body {
        near [::apart::fit::least_n [two_slopes 1.3 1.6] $ut 1e-12 1e-3] 1.3 1e-6
    } -result 1

    test fit-2.2 {the least slope factor, lower one second} -body {
        near [::apart::fit::least_n [two_slopes 1.6 1.3] $ut 1e-12 1e-3] 1.3 1e-6
    } -result 1

    test fit-2.3 {the greatest slope of sqrt(I), greater one second} -body {
        near [::apart::fit::root_slope [two_root_slopes 2e-3 3e-3]] 3e-3 1e-9
    } -result 1

    test fit-2.4 {the greatest slope of sqrt(I), greater one first} -body {
        near [::apart::fit::root_slope [two_root_slopes 3e-3 2e-3]] 3e-3 1e-9
    } -result 1

    test fit-2.5 {I_spec from the greatest slope and n} -body {
        set expected [expr {(2 * 1.3 * $ut * 3e-3) ** 2}]
        near [::apart::fit::specific_current [two_root_slopes 2e-3 3e-3] $ut 1.3] $expected 1e-9
    } -result 1

    test fit-3.1 {gate drive and current are inverse} -body {
        set points [sweep 1.0 0.002 [list {v} "expr {3.2e-15 * exp(\$v / (1.42 * $ut))}"]]
        set device [dict create model synthetic sweep [list 0.6 $points] i_spec 2e-6]
        set v [::apart::fit::vgs_at $device 250e-9]
        list [near $v [expr {1.42 * $ut * log(250e-9 / 3.2e-15)}] 1e-6] \
                [near [::apart::fit::current_at $device $v] 250e-9 1e-6] \
                [::apart::fit::inversion $device 200e-9]
    } -result {1 1 0.1}

    test fit-3.2 {a current above the sweep is refused} -body {
        set device [dict create model synthetic sweep {0.6 {{0 1e-12} {1 1e-6}}}]
        ::apart::fit::vgs_at $device 2e-6
    } -returnCodes error -result {current 2e-6 A lies above the sweep}

    test fit-3.3 {capacitances halfway in ln I} -body {
        set device [dict create model synthetic caps {{1e-8 10e-15 1e-15 20e-15} {1e-6 30e-15 3e-15 10e-15}}]
        set caps [::apart::fit::caps_at $device 1e-7]
        lmap name {cgs cgd cgb cgg} {format %.4g [expr {[dict get $caps $name] * 1e15}]}
    } -result {20 2 15 37}

    test fit-3.4 {g_ds/I from two drain voltages} -body {
        set lower [sweep 1.0 0.002 [list {v} "expr {1.0e-15 * exp(\$v / (1.4 * $ut))}"]]
        set upper [sweep 1.0 0.002 [list {v} "expr {1.1e-15 * exp(\$v / (1.4 * $ut))}"]]
        set ratios [::apart::fit::output_ratio $lower $upper 0.45 {1e-8 1e-7}]
        lmap pair $ratios {near [lindex $pair 1] [expr {(1.1 - 1.0) / (1.1 * 0.45)}] 1e-6}
    } -result {1 1}

    test fit-3.5 {currents in 1, 2, 5 steps} -body {
        ::apart::fit::range_currents {10e-9 1e-6}
    } -result {10e-9 2e-08 5e-08 1e-07 2e-07 5e-07 1e-6}

    # The case is the |V_DS| = 0.6 V sweep of pfet_01v8 W = 25 um, L = 0.5 um
    # in the tt characterisation deck (27 C). The two points that bracket
    # 100 nA give n from their current ratio.
    test fit-4.1 {kit point: tt, translinear 25x0.5 at 100 nA} -body {
        set data [::apart::wrdata::read [file join $root tests cases wrdata_tt_pfet_25x0p5.txt] i(vmeter1) 901]
        set points [lmap v [dict get $data scale] i [dict get $data i(vmeter1)] {list $v $i}]
        set index 1
        while {[lindex $points $index 1] <= 100e-9} {
            incr index
        }
        set below [lindex $points $index-1]
        set above [lindex $points $index]
        set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
        set n_pair [expr {([lindex $above 0] - [lindex $below 0]) / ($thermal * log([lindex $above 1] / [lindex $below 1]))}]
        set n_fit [::apart::fit::local_n $points [::apart::fit::thermal_voltage 27] 100e-9]
        list [expr {[lindex $below 1] < 100e-9}] [near $n_fit $n_pair 0.02]
    } -result {1 1}

    # A device law with the weak-inversion drain term and a barrier lowering
    # of 0.2 per volt in ln I, swept at the two characterised drains.
    proc drained {drain} {
        variable ut
        expr {1.0e-15 * exp(0.2 * $drain) * (1.0 - exp(-$drain / $ut))}
    }

    proc drained_device {} {
        variable ut
        set sweeps {}
        foreach drain {0.15 0.6} {
            dict set sweeps $drain [sweep 1.0 0.002 [list {v} "expr {[drained $drain] * exp(\$v / (1.4 * $ut))}"]]
        }
        dict create model synthetic ut $ut sweep $sweeps
    }

    test fit-5.1 {current at a drain between the sweeps by hand} -body {
        variable ut
        set expected [expr {[drained 0.3] * exp(0.5 / (1.4 * $ut))}]
        near [::apart::fit::current_at_drain [drained_device] 0.5 0.3] $expected 1e-3
    } -result 1

    test fit-5.2 {current below the lower sweep follows the drain term} -body {
        variable ut
        set expected [expr {[drained 0.08] * exp(0.5 / (1.4 * $ut))}]
        near [::apart::fit::current_at_drain [drained_device] 0.5 0.08] $expected 1e-3
    } -result 1

    test fit-5.3 {gate drive at a drain between the sweeps by hand} -body {
        variable ut
        set expected [expr {1.4 * $ut * log(100e-9 / [drained 0.3])}]
        expr {abs([::apart::fit::vgs_at_drain [drained_device] 100e-9 0.3] - $expected) < 1e-5}
    } -result 1

    test fit-5.4 {a drain voltage that is not positive fails} -body {
        ::apart::fit::current_at_drain [drained_device] 0.5 0.0
    } -returnCodes error -result {drain voltage 0.0 V is not positive}

    variable junction {model nfet junction {{0 20e-15} {0.05 19e-15} {0.1 17e-15}}}

    test fit-6.1 {junction capacitance between two table points by hand} -body {
        format %.4g [::apart::fit::junction_at $junction 0.075]
    } -result 1.8e-14

    test fit-6.2 {junction capacitance at the table's ends} -body {
        lmap voltage {0 0.1} {format %.3g [::apart::fit::junction_at $junction $voltage]}
    } -result {2e-14 1.7e-14}

    test fit-6.3 {a reverse bias just past the table fails} -body {
        ::apart::fit::junction_at $junction 0.1001
    } -returnCodes error -result {reverse bias 0.1001 V lies outside the junction table of nfet}

    test fit-6.4 {a device without a junction table fails} -body {
        ::apart::fit::junction_at {model nfet} 0.05
    } -returnCodes error -result {nfet has no junction table}

    cleanupTests
}
namespace delete ::apart::test::fit
