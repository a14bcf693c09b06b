package require Tcl 8.6

namespace eval ::apart::mismatch {
    namespace export spread deltas slope_deviation saturation_deviation bounds lines
}

proc ::apart::mismatch::Number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        return -code error "$what '$value' is not a number"
    }
    return $value
}

# sample standard deviation, with N - 1
proc ::apart::mismatch::spread {values} {
    if {[llength $values] < 2} {
        return -code error "a spread needs two samples, [llength $values] given"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [Number sample $value]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ([llength $values] - 1))}
}

# Delta n and Delta I_s/I_s of one translinear device at one condition, as
# the spreads of the fitted n and ln I_s over its repeated instances, with
# the nominal n and I_s that the equations divide by. The spread of ln I_s
# is Delta I_s/I_s to the first order that eq. 35 keeps.
proc ::apart::mismatch::deltas {device} {
    set name "[dict get $device model]/[dict get $device w]x[dict get $device l]"
    if {![dict exists $device mismatch]} {
        return -code error "$name has no mismatch sweep"
    }
    set mismatch [dict get $device mismatch]
    foreach field {seed count n i_s} {
        if {![dict exists $mismatch $field]} {
            return -code error "the mismatch sweep of $name has no $field"
        }
    }
    set count [dict get $mismatch count]
    foreach field {n i_s} {
        if {[llength [dict get $mismatch $field]] != $count} {
            return -code error "the mismatch sweep of $name has [llength [dict get $mismatch $field]] values of $field for $count instances"
        }
    }
    set logs [lmap value [dict get $mismatch i_s] {
        if {[Number "I_s of $name" $value] <= 0} {
            return -code error "I_s of $name, $value A, is not positive"
        }
        expr {log($value)}
    }]
    dict create seed [dict get $mismatch seed] count $count \
        n [Number "n of $name" [dict get $device n]] i_s [Number "I_s of $name" [dict get $device i_s]] \
        delta_n [spread [dict get $mismatch n]] relative_i_s [spread $logs]
}

proc ::apart::mismatch::Range {k low high} {
    if {![string is integer -strict $k] || $k < 1} {
        return -code error "K '$k' is not a positive integer"
    }
    foreach what {I_L I_H} value [list $low $high] {
        if {[Number $what $value] <= 0} {
            return -code error "$what $value A is not positive"
        }
    }
    if {$low > $high} {
        return -code error "I_L $low A lies above I_H $high A"
    }
}

# Eq. 32, 3K (I_H^2/I_L) (Delta n/n) ln I_H. The logarithm is that of eq. 30
# and 31, where the currents are those of eq. 28 divided by I_s, so it is
# taken of I_H/I_s with I_s of eq. 12, the current at V_SG = 0.
proc ::apart::mismatch::slope_deviation {k low high n delta_n i_s} {
    Range $k $low $high
    if {[Number n $n] <= 0} {
        return -code error "n $n is not positive"
    }
    if {[Number "Delta n" $delta_n] < 0} {
        return -code error "Delta n $delta_n is negative"
    }
    if {[Number I_s $i_s] <= 0 || $i_s >= $high} {
        return -code error "I_s $i_s A does not lie between 0 and I_H $high A"
    }
    expr {3.0 * $k * $high * $high / $low * $delta_n / $n * log($high / $i_s)}
}

# Eq. 36, 3K (3 I_H^2/I_L) (Delta I_s/I_s).
proc ::apart::mismatch::saturation_deviation {k low high relative} {
    Range $k $low $high
    if {[Number "Delta I_s/I_s" $relative] < 0} {
        return -code error "Delta I_s/I_s $relative is negative"
    }
    expr {3.0 * $k * 3.0 * $high * $high / $low * $relative}
}

proc ::apart::mismatch::Field {kit args} {
    if {![dict exists $kit {*}$args]} {
        return -code error "the kit has no [join $args { }]"
    }
    dict get $kit {*}$args
}

# Eq. 32 and 36 at every corner for the chosen translinear geometry, with
# K the pixels of a pattern and I_L, I_H the ends of the unit current.
proc ::apart::mismatch::bounds {kit devices design} {
    set k [Field $kit pixels]
    set low [Field $kit unit_current min]
    set high [Field $kit unit_current max]
    set key "[Field $kit devices translinear]/[dict get $design translinear w]x[dict get $design translinear l]"
    set result {}
    foreach corner [dict keys [Field $kit corners]] {
        if {![dict exists $devices $corner $key]} {
            return -code error "mismatch bounds: no characterisation of $key at $corner"
        }
        if {[catch {deltas [dict get $devices $corner $key]} entry]} {
            return -code error "mismatch bounds at $corner: $entry"
        }
        dict set entry k $k
        dict set entry low $low
        dict set entry high $high
        dict set entry slope [slope_deviation $k $low $high [dict get $entry n] \
            [dict get $entry delta_n] [dict get $entry i_s]]
        dict set entry saturation [saturation_deviation $k $low $high [dict get $entry relative_i_s]]
        dict set result $corner $entry
    }
    return $result
}

# report lines of the bounds, one per corner
proc ::apart::mismatch::lines {bounds} {
    set lines {}
    dict for {corner entry} $bounds {
        lappend lines [format "%-13s mismatch at one sigma: eq. 32 %.4g nA from Delta n %.3g of n %.4f, eq. 36 %.4g nA from Delta I_s/I_s %.3g of I_s %.4g A; %d instances, seed %s, K %d, I_L %.4g nA, I_H %.4g nA; printed and not asserted" \
            $corner [expr {[dict get $entry slope] * 1e9}] [dict get $entry delta_n] [dict get $entry n] \
            [expr {[dict get $entry saturation] * 1e9}] [dict get $entry relative_i_s] [dict get $entry i_s] \
            [dict get $entry count] [dict get $entry seed] [dict get $entry k] \
            [expr {[dict get $entry low] * 1e9}] [expr {[dict get $entry high] * 1e9}]]
    }
    return $lines
}

package provide apart::mismatch 0.1
