package require Tcl 8.6

namespace eval ::apart::fit {
    namespace export thermal_voltage exponential local_n least_n \
            root_slope specific_current range_currents output_ratio \
            voltage_on current_on vgs_at current_at inversion caps_at \
            current_at_drain vgs_at_drain

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # half-width of the window over which a local slope factor is fitted
    variable window 0.01
}

proc ::apart::fit::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($temp + 273.15) / $charge}
}

# Points of a sweep of {V I} whose current lies between low and high. The
# run is taken downwards from the top of the sweep and ends at the first
# point below low, so that leakage at small V_SG is never mistaken for the
# weak-inversion part.
proc ::apart::fit::Segment {sweep low high} {
    set points {}
    for {set index [expr {[llength $sweep] - 1}]} {$index >= 0} {incr index -1} {
        set current [lindex $sweep $index 1]
        if {$current > $high} {
            if {[llength $points]} {
                break
            }
            continue
        }
        if {$current < $low} {
            break
        }
        lappend points [lindex $sweep $index]
    }
    lreverse $points
}

proc ::apart::fit::Line {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        return -code error "a line fit needs two points, $count given"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        return -code error "a line fit needs two distinct abscissae"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$my - $slope * $mx}]
}

# I = I_s exp(V / (n U_T)) by least squares of ln I against V.
proc ::apart::fit::exponential {sweep ut range} {
    lassign $range low high
    set points [Segment $sweep $low $high]
    if {[llength $points] < 3} {
        return -code error "the sweep has [llength $points] points between $low and $high A, too few for a fit"
    }
    lassign [Line [lmap point $points {lindex $point 0}] \
            [lmap point $points {expr {log([lindex $point 1])}}]] slope intercept
    if {$slope <= 0} {
        return -code error "ln I falls with V between $low and $high A"
    }
    dict create i_s [expr {exp($intercept)}] n [expr {1.0 / ($slope * $ut)}]
}

proc ::apart::fit::LocalSlope {sweep voltage window} {
    set start [expr {$voltage - $window - 1e-12}]
    set stop [expr {$voltage + $window + 1e-12}]

    # first point inside the window, by bisection
    set low 0
    set high [llength $sweep]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $sweep $middle 0] < $start} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }

    set xs {}
    set ys {}
    for {set index $low} {$index < [llength $sweep]} {incr index} {
        lassign [lindex $sweep $index] v i
        if {$v > $stop} {
            break
        }
        if {$i > 0} {
            lappend xs $v
            lappend ys [expr {log($i)}]
        }
    }
    lindex [Line $xs $ys] 0
}

# slope factor from the local slope of ln I at current
proc ::apart::fit::local_n {sweep ut current {window {}}} {
    if {$window eq ""} {
        set window $::apart::fit::window
    }
    set slope [LocalSlope $sweep [voltage_on $sweep $current] $window]
    if {$slope <= 0} {
        return -code error "ln I does not rise with V at $current A"
    }
    expr {1.0 / ($slope * $ut)}
}

# least local slope factor over the points between low and high
proc ::apart::fit::least_n {sweep ut low high {window {}}} {
    if {$window eq ""} {
        set window $::apart::fit::window
    }
    set least {}
    foreach point [Segment $sweep $low $high] {
        set slope [LocalSlope $sweep [lindex $point 0] $window]
        if {$slope <= 0} {
            continue
        }
        set n [expr {1.0 / ($slope * $ut)}]
        if {$least eq "" || $n < $least} {
            set least $n
        }
    }
    if {$least eq ""} {
        return -code error "no point between $low and $high A has a rising current"
    }
    return $least
}

# greatest slope of sqrt(I) between neighbouring points
proc ::apart::fit::root_slope {sweep} {
    set greatest {}
    foreach first [lrange $sweep 0 end-1] second [lrange $sweep 1 end] {
        lassign $first v1 i1
        lassign $second v2 i2
        if {$v2 == $v1} {
            continue
        }
        set slope [expr {(sqrt(max($i2, 0.0)) - sqrt(max($i1, 0.0))) / ($v2 - $v1)}]
        if {$greatest eq "" || $slope > $greatest} {
            set greatest $slope
        }
    }
    if {$greatest eq ""} {
        return -code error "the sweep has no two points to take a slope from"
    }
    return $greatest
}

# I_spec = (2 n U_T dsqrt(I)/dV)^2 from the strong-inversion slope
proc ::apart::fit::specific_current {sweep ut n} {
    expr {(2.0 * $n * $ut * [root_slope $sweep]) ** 2}
}

# the 1, 2, 5 steps from low to high, both ends included
proc ::apart::fit::range_currents {range} {
    lassign $range low high
    set currents [list $low]
    set decade [expr {10.0 ** floor(log10($low) + 1e-9)}]
    while {$decade <= $high} {
        foreach step {1 2 5} {
            set current [expr {$step * $decade}]
            if {$current > $low * (1 + 1e-9) && $current < $high * (1 - 1e-9)} {
                lappend currents [format %.6g $current]
            }
        }
        set decade [expr {$decade * 10}]
    }
    lappend currents $high
}

# g_ds/I at each current from the sweeps at two drain voltages, taken at the
# gate drive where the upper sweep carries that current
proc ::apart::fit::output_ratio {lower upper step currents} {
    lmap current $currents {
        set low [current_on $lower [voltage_on $upper $current]]
        list $current [expr {($current - $low) / ($step * $current)}]
    }
}

# Gate drive at current I, interpolated in ln I. The bracket is sought from
# the top of the sweep down, for the same reason as in Segment. A bisection
# finds it where the sweep's ends bracket the current, since the sweeps
# rise with the gate drive above their leakage.
proc ::apart::fit::voltage_on {sweep current} {
    if {$current <= 0} {
        return -code error "current $current A is not positive"
    }
    set last [expr {[llength $sweep] - 1}]
    set low 0
    set high $last
    if {[lindex $sweep $high 1] > $current && [lindex $sweep $low 1] <= $current} {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $sweep $middle 1] <= $current} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set index $low
    } else {
        set index -1
    }
    if {$index < 0} {
        for {set index $last} {$index >= 0} {incr index -1} {
            if {[lindex $sweep $index 1] <= $current} {
                break
            }
        }
    }
    if {$index < 0} {
        return -code error "current $current A lies below the sweep"
    }
    if {$index == $last} {
        if {[lindex $sweep $index 1] == $current} {
            return [lindex $sweep $index 0]
        }
        return -code error "current $current A lies above the sweep"
    }
    lassign [lindex $sweep $index] v1 i1
    lassign [lindex $sweep $index+1] v2 i2
    if {$i1 <= 0} {
        return [expr {$v1 + ($v2 - $v1) * ($current - $i1) / ($i2 - $i1)}]
    }
    expr {$v1 + ($v2 - $v1) * log($current / $i1) / log($i2 / $i1)}
}

# current at gate drive V, interpolated in ln I where both points conduct
proc ::apart::fit::current_on {sweep voltage} {
    set first [lindex $sweep 0 0]
    set last [lindex $sweep end 0]
    if {$voltage < $first || $voltage > $last} {
        return -code error "gate drive $voltage V lies outside the sweep from $first to $last V"
    }
    set index 0
    set high [expr {[llength $sweep] - 2}]
    while {$index < $high} {
        set middle [expr {($index + $high + 1) / 2}]
        if {[lindex $sweep $middle 0] < $voltage} {
            set index $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    lassign [lindex $sweep $index] v1 i1
    lassign [lindex $sweep $index+1] v2 i2
    set fraction [expr {($voltage - $v1) / ($v2 - $v1)}]
    if {$i1 > 0 && $i2 > 0} {
        return [expr {$i1 * exp($fraction * log($i2 / $i1))}]
    }
    expr {$i1 + $fraction * ($i2 - $i1)}
}

proc ::apart::fit::Sweep {devdict drain body} {
    if {$body == 0} {
        set sweeps [dict get $devdict sweep]
    } elseif {[dict exists $devdict body $body]} {
        set sweeps [dict get $devdict body $body]
    } else {
        return -code error "[dict get $devdict model] has no sweep with its source $body V above its bulk"
    }
    if {![dict exists $sweeps $drain]} {
        return -code error "[dict get $devdict model] has no sweep at a drain voltage of $drain V (swept: [dict keys $sweeps])"
    }
    dict get $sweeps $drain
}

proc ::apart::fit::vgs_at {devdict current {drain 0.6} {body 0}} {
    voltage_on [Sweep $devdict $drain $body] $current
}

proc ::apart::fit::current_at {devdict voltage {drain 0.6} {body 0}} {
    current_on [Sweep $devdict $drain $body] $voltage
}

# Current at gate drive V and drain voltage V_DS between or beyond the two
# characterised drain sweeps. ln I less the weak-inversion drain term
# ln(1 - exp(-V_DS/U_T)) is taken as linear in V_DS, which holds for the
# drain-induced barrier lowering of the short devices.
proc ::apart::fit::current_at_drain {devdict voltage drain} {
    if {$drain <= 0} {
        return -code error "drain voltage $drain V is not positive"
    }
    set ut [dict get $devdict ut]
    lassign [lsort -real [dict keys [dict get $devdict sweep]]] lower upper
    set values {}
    foreach sweep [list $lower $upper] {
        set current [current_at $devdict $voltage $sweep]
        if {$current <= 0} {
            return -code error "[dict get $devdict model] conducts no current at $voltage V"
        }
        lappend values [expr {log($current) - log(1.0 - exp(-$sweep / $ut))}]
    }
    lassign $values low high
    set fraction [expr {($drain - $lower) / ($upper - $lower)}]
    expr {exp($low + $fraction * ($high - $low) + log(1.0 - exp(-$drain / $ut)))}
}

# gate drive at current I and drain voltage V_DS, by Newton steps on the
# local slope of the upper sweep
proc ::apart::fit::vgs_at_drain {devdict current drain} {
    set upper [lindex [lsort -real [dict keys [dict get $devdict sweep]]] end]
    set voltage [vgs_at $devdict $current $upper]
    set slope [expr {([vgs_at $devdict [expr {1.1 * $current}] $upper] - $voltage) / log(1.1)}]
    for {set step 0} {$step < 6} {incr step} {
        set voltage [expr {$voltage + $slope * log($current / [current_at_drain $devdict $voltage $drain])}]
    }
    return $voltage
}

proc ::apart::fit::inversion {devdict current} {
    expr {$current / [dict get $devdict i_spec]}
}

# C_gs, C_gd, C_gb and C_gg at current I, interpolated in ln I over the
# device's table of {I cgs cgd cgb}
proc ::apart::fit::caps_at {devdict current} {
    set table [dict get $devdict caps]
    for {set index [expr {[llength $table] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $table $index 0] <= $current} {
            break
        }
    }
    if {$index < 0 || $index == [llength $table] - 1 || [lindex $table $index 0] <= 0} {
        return -code error "current $current A lies outside the capacitance table of [dict get $devdict model]"
    }
    set lower [lindex $table $index]
    set upper [lindex $table $index+1]
    set fraction [expr {log($current / [lindex $lower 0]) / log([lindex $upper 0] / [lindex $lower 0])}]
    set result {}
    set total 0.0
    foreach name {cgs cgd cgb} a [lrange $lower 1 end] b [lrange $upper 1 end] {
        set value [expr {$a + $fraction * ($b - $a)}]
        dict set result $name $value
        set total [expr {$total + $value}]
    }
    dict set result cgg $total
    return $result
}

# drain junction capacitance at a reverse bias, interpolated over the
# device's table of {V C}
proc ::apart::fit::junction_at {devdict voltage} {
    if {![dict exists $devdict junction]} {
        return -code error "[dict get $devdict model] has no junction table"
    }
    set table [dict get $devdict junction]
    for {set index 0} {$index < [llength $table] - 1} {incr index} {
        lassign [lindex $table $index] v1 c1
        lassign [lindex $table $index+1] v2 c2
        if {$v1 <= $voltage && $voltage <= $v2} {
            return [expr {$c1 + ($voltage - $v1) / ($v2 - $v1) * ($c2 - $c1)}]
        }
    }
    return -code error "reverse bias $voltage V lies outside the junction table of [dict get $devdict model]"
}

package provide apart::fit 0.1
