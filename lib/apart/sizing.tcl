namespace eval ::apart::sizing {
    # limits of the architecture
    variable inversion_limit 0.1
    variable headroom_factor 4.0
    variable parasitic_ratio 10.0
    variable time_constant_limit 150e-9
    variable settling_limit 300e-9

    # the drain junction is not characterised, so this is an estimate
    # per um of drain width at zero bias
    variable junction_per_um 1.0e-15

    # input currents are halved by the 2:1 mirrors and the output devices
    # are doubled, which keeps the unit gain at one
    variable scale 2

    # followers carry one bias mirror a repeat, and the loading of the gate
    # networks may take at most this share of a follower's bias
    variable loading_share 0.5

    # ratio of MiM capacitance C_1 + C_2 to the gate parasitics
    variable capacitor_margin 12.0
}

proc ::apart::sizing::design_defaults {} {
    dict create \
        standing 40e-9 \
        out_voltage 0.4 \
        resistance 2.0e6 \
        mirror {w 4 l 8} \
        cascode {w 4 l 1} \
        pmirror {w 8 l 4} \
        pcascode {w 4 l 1} \
        nbias {w 1 l 8} \
        pbias {w 4 l 1} \
        follower {w 10 l 0.5}
}

proc ::apart::sizing::key {kit role geometry} {
    set model [dict get $kit devices $role]
    return "$model/[dict get $geometry w]x[dict get $geometry l]"
}

proc ::apart::sizing::device {devices condition kit role geometry} {
    set name [key $kit $role $geometry]
    if {![dict exists $devices $condition $name]} {
        return -code error "no characterisation of $name at $condition"
    }
    dict get $devices $condition $name
}

# the grid of the transfer row, halved currents per instance
proc ::apart::sizing::grid {kit} {
    set low [dict get $kit unit_current min]
    set high [dict get $kit unit_current max]
    set inputs [list $low [expr {($low + $high) / 2.0}] $high]
    set low [dict get $kit divisor_current min]
    set high [dict get $kit divisor_current max]
    set divisors [list $low [expr {($low + $high) / 2.0}] $high]
    set points {}
    foreach u $inputs {
        foreach v $inputs {
            foreach d $divisors {
                lappend points [list $u $v $d]
            }
        }
    }
    return $points
}

proc ::apart::sizing::split_currents {design u v d} {
    variable scale
    set standing [dict get $design standing]
    set difference [expr {($u - $v) / double($scale)}]
    set positive [expr {$difference > 0 ? $difference : 0.0}]
    set negative [expr {$difference < 0 ? -$difference : 0.0}]
    dict create \
        divisor [expr {$d / double($scale)}] \
        p [expr {$standing + $positive}] \
        n [expr {$standing + $negative}] \
        positive $positive negative $negative
}

# gate drive of the follower with its source above the bulk, interpolated
# between the characterised body sweeps
proc ::apart::sizing::follower_vgs {follower current source} {
    set bodies [lsort -real [concat 0 [dict keys [dict get $follower body]]]]
    set lower [lindex $bodies 0]
    set upper [lindex $bodies end]
    foreach body $bodies {
        if {$body <= $source} {
            set lower $body
        }
    }
    foreach body [lreverse $bodies] {
        if {$body >= $source} {
            set upper $body
        }
    }
    set a [::apart::fit::vgs_at $follower $current 0.6 $lower]
    if {$upper == $lower} {
        return $a
    }
    set b [::apart::fit::vgs_at $follower $current 0.6 $upper]
    expr {$a + ($b - $a) * ($source - $lower) / ($upper - $lower)}
}

# output conductance from the characterised g_ds/I at the nearest tabled current
proc ::apart::sizing::conductance {device current} {
    set table [dict get $device gds_ratio]
    set ratio [lindex $table 0 1]
    foreach pair $table {
        if {[lindex $pair 0] <= $current} {
            set ratio [lindex $pair 1]
        }
    }
    return $ratio
}

# currents and node voltages of one grid point from the characterised curves;
# the sweeps are at |V_DS| = 0.6 V, and each device's own V_SD is brought in
# through its g_ds/I, which needs the forced drains from a first pass
proc ::apart::sizing::operating_point {kit devices condition design u v d} {
    set vdd [dict get $condition vdd]
    set name [dict get $condition name]
    set translinear [device $devices $name $kit translinear [dict get $design translinear]]
    set split [split_currents $design $u $v $d]
    set drains [dict create xd 0.6 xp 0.6 xn 0.6]
    set out_drain [expr {$vdd - [dict get $design out_voltage]}]
    set cross_drain 0.6
    for {set pass 0} {$pass < 2} {incr pass} {
        set gates {}
        foreach {node current drain} [list d [dict get $split divisor] xd p [dict get $split p] xp n [dict get $split n] xn] {
            set factor [expr {1.0 + [conductance $translinear $current] * ([dict get $drains $drain] - 0.6)}]
            dict set gates $node [expr {$vdd - [::apart::fit::vgs_at $translinear [expr {$current / $factor}]]}]
        }
        set node_d [dict get $gates d]
        set node_p [expr {2.0 * [dict get $gates p] - $node_d}]
        set node_n [expr {2.0 * [dict get $gates n] - $node_d}]

        set terms {}
        foreach {term voltage drain} [list m1 $node_p $out_drain m2 $node_n $out_drain m3 [expr {($node_p + $node_n) / 2.0}] $cross_drain] {
            set current [::apart::fit::current_at $translinear [expr {$vdd - $voltage}]]
            dict set terms $term [expr {$current * (1.0 + [conductance $translinear $current] * ($drain - 0.6))}]
        }
        if {![dict exists $design follower_repeats] || ![dict exists $design follower]} {
            break
        }

        # forced drains one follower V_GS above their gate nodes
        set follower [device $devices $name $kit follower [dict get $design follower]]
        set mirror [device $devices $name $kit mirror [dict get $design mirror]]
        set load [loading [dict create vd $node_d vp $node_p vn $node_n] [dict get $design resistance]]
        set bias_total [expr {[dict get $design follower_repeats] * [dict get $design standing]}]
        foreach {node drain} [list vd xd vp xp vn xn] source [list $node_d $node_p $node_n] {
            set bias [expr {$bias_total - [dict get $load $node]}]
            dict set drains $drain [expr {$vdd - $source - [follower_vgs $follower $bias $source]}]
        }
        set cross_drain [expr {$vdd - [::apart::fit::vgs_at $mirror [expr {4.0 * [dict get $terms m3]}]]}]
    }
    set out [expr {2.0 * [dict get $terms m1] + 2.0 * [dict get $terms m2] - 4.0 * [dict get $terms m3]}]

    dict create split $split \
        nodes [dict create vd $node_d vp $node_p vn $node_n] \
        source_drain $drains terms $terms out $out reference [expr {($u - $v) * ($u - $v) / $d}]
}

# loading current that the gate networks push into each buffered node
proc ::apart::sizing::loading {nodes resistance} {
    dict with nodes {}
    set into_p [expr {(($vd - $vp) + 2.0 * ($vn - $vp)) / (2.0 * $resistance)}]
    set into_n [expr {(($vd - $vn) + 2.0 * ($vp - $vn)) / (2.0 * $resistance)}]
    set into_d [expr {(($vp - $vd) + ($vn - $vd)) / (2.0 * $resistance)}]
    dict create vp $into_p vn $into_n vd $into_d
}

proc ::apart::sizing::capacitor_side {capacitance density} {
    set side [expr {sqrt($capacitance / $density)}]
    expr {ceil($side * 10.0) / 10.0}
}

# DC element candidates with their bound figures; the choice is the
# feasible candidate of least area
proc ::apart::sizing::choose_element {candidates} {
    set best {}
    foreach candidate $candidates {
        if {![dict get $candidate feasible]} {
            continue
        }
        if {$best eq {} || [dict get $candidate area] < [dict get $best area]} {
            set best $candidate
        }
    }
    if {$best eq {}} {
        return -code error "no DC element candidate meets its bounds: [join [lmap c $candidates {dict get $c name}] {, }]"
    }
    return $best
}

proc ::apart::sizing::element_candidates {passives design worst} {
    variable loading_share
    set resistance [dict get $design resistance]
    set poly_um [expr {$resistance / [dict get $passives nominal ohms_per_um]}]
    set poly_coefficient 0.0
    dict for {passive values} $passives {
        set poly_coefficient [expr {max($poly_coefficient, [dict get $values voltage_coefficient])}]
    }
    set swing [dict get $worst swing]
    set leakage [dict get $worst leakage]
    set n_ut [dict get $worst n_ut]
    set bias [dict get $worst follower_bias]

    # poly: linear, loading carried by the followers
    set poly_loading [expr {$swing / (2.0 * $resistance) / $bias}]
    set poly_shift [expr {$leakage * $resistance / 2.0 / $n_ut}]
    set poly [dict create name poly resistance $resistance \
        loading $poly_loading leakage $poly_shift nonlinearity $poly_coefficient \
        area [expr {$poly_um * 1.0}] length $poly_um]

    # pseudo-resistor pair: resistance from the off-state leakage, and a
    # conductance that falls as exp(-V/U_T) across the element
    set off [dict get $worst off_current]
    set pseudo_resistance [expr {[dict get $worst ut] / $off}]
    set pseudo [dict create name pseudo resistance $pseudo_resistance \
        loading [expr {$swing / (2.0 * $pseudo_resistance) / $bias}] \
        leakage [expr {$leakage * $pseudo_resistance / 2.0 / $n_ut}] \
        nonlinearity [expr {1.0 - exp(-$swing / [dict get $worst ut])}] \
        area 8.0 length 0]

    # reset switch: needs a reset phase with every input at one reference,
    # which the continuously running unit does not have
    set reset [dict create name reset resistance 0 loading 0 leakage 0 \
        nonlinearity 0 area 4.0 length 0 continuous 0]

    set result {}
    foreach candidate [list $poly $pseudo $reset] {
        set feasible [expr {[dict get $candidate loading] <= $loading_share
            && [dict get $candidate leakage] <= 0.01
            && [dict get $candidate nonlinearity] <= 0.01
            && (![dict exists $candidate continuous] || [dict get $candidate continuous])}]
        dict set candidate feasible $feasible
        lappend result $candidate
    }
    return $result
}

proc ::apart::sizing::check {figures device condition figure value relation limit} {
    upvar $figures list
    set pass [expr {$relation eq "max" ? $value <= $limit : $value >= $limit}]
    lappend list [dict create device $device condition $condition figure $figure \
        value $value relation $relation limit $limit pass $pass]
}

# worst of a list of figures: the one with the least margin to its limit
proc ::apart::sizing::worst {figures} {
    set result {}
    set least {}
    foreach item $figures {
        set value [dict get $item value]
        set limit [dict get $item limit]
        set margin [expr {[dict get $item relation] eq "max" ? $limit - $value : $value - $limit}]
        if {$least eq {} || $margin < $least} {
            set least $margin
            set result $item
        }
    }
    return $result
}

proc ::apart::sizing::SizeAt {kit devices passives {overrides {}}} {
    variable inversion_limit
    variable headroom_factor
    variable parasitic_ratio
    variable time_constant_limit
    variable settling_limit
    variable junction_per_um
    variable capacitor_margin
    variable loading_share

    set design [dict merge [design_defaults] $overrides]
    set conditions [::apart::kit::conditions $kit]
    set points [grid $kit]
    set standing [dict get $design standing]

    # translinear geometry: the candidate of least gate capacitance that
    # holds weak inversion everywhere
    if {![dict exists $design translinear]} {
        set best {}
        foreach geometry [dict get $kit candidates translinear] {
            lassign $geometry w l
            set trial [dict set design translinear [dict create w $w l $l]]
            set weak 1
            set parasitic 0.0
            foreach condition $conditions {
                set name [lindex $condition 0]
                set translinear [device $devices $name $kit translinear [dict get $trial translinear]]
                set largest 0.0
                foreach point $points {
                    set op [operating_point $kit $devices [Condition $condition] $trial {*}$point]
                    set largest [expr {max($largest, [Largest $op])}]
                }
                if {[::apart::fit::inversion $translinear $largest] > $inversion_limit} {
                    set weak 0
                }
                set parasitic [expr {max($parasitic, [dict get [::apart::fit::caps_at $translinear $largest] cgg])}]
            }
            if {$weak && ($best eq {} || $parasitic < [lindex $best 1])} {
                set best [list [dict get $trial translinear] $parasitic]
            }
        }
        if {$best eq {}} {
            return -code error "no translinear candidate holds I/I_spec <= $inversion_limit at every corner"
        }
        dict set design translinear [lindex $best 0]
    }

    set figures {}
    set lines {}
    set parasitic 0.0
    set swing 0.0
    set leakage 0.0
    set off 1.0
    set n_ut_least 1.0
    set ut_least 1.0
    set loading_most 0.0
    set grid_error {}

    # static figures at every corner and crossing
    foreach condition $conditions {
        set name [lindex $condition 0]
        set cond [Condition $condition]
        set ut [::apart::fit::thermal_voltage [dict get $cond temp]]
        set translinear [device $devices $name $kit translinear [dict get $design translinear]]
        set largest 0.0
        foreach point $points {
            set op [operating_point $kit $devices $cond $design {*}$point]
            set largest [expr {max($largest, [Largest $op])}]
            set nodes [dict get $op nodes]
            set swing [expr {max($swing, abs([dict get $nodes vp] - [dict get $nodes vn]), abs([dict get $nodes vp] - [dict get $nodes vd]), abs([dict get $nodes vn] - [dict get $nodes vd]))}]
            dict set grid_error $name $point [expr {[dict get $op out] - [dict get $op reference]}]
            dict for {node current} [loading $nodes [dict get $design resistance]] {
                set loading_most [expr {max($loading_most, $current)}]
            }
        }
        check figures translinear $name inversion [::apart::fit::inversion $translinear $largest] max $inversion_limit
        set caps [::apart::fit::caps_at $translinear $largest]
        set parasitic [expr {max($parasitic, [dict get $caps cgg])}]
        set leakage [expr {max($leakage, [dict get $translinear leakage])}]
        set off [expr {min($off, max([dict get $translinear leakage], 1e-18))}]
        set n_ut [expr {[dict get $translinear n_weak] * $ut}]
        set n_ut_least [expr {min($n_ut_least, $n_ut)}]
        set ut_least [expr {min($ut_least, $ut)}]
    }

    # gate network
    set density Inf
    dict for {passive values} $passives {
        set density [expr {min($density, [dict get $values farads_per_um2])}]
    }
    set side [capacitor_side [expr {$capacitor_margin * $parasitic / 2.0}] $density]
    dict set design capacitor [dict create w $side l $side]

    # follower bias from the loading and the step's slew
    set repeats [expr {int(ceil($loading_most / ($loading_share * $standing)))}]
    set repeats [expr {max($repeats, 2)}]
    set step [StepPoints $kit]
    foreach condition $conditions {
        set cond [Condition $condition]
        set cap [expr {[dict get $passives [dict get $cond passives] farads_per_um2] * $side * $side}]
        set node_cap [expr {7.0 * $cap * 1.1}]
        set a [operating_point $kit $devices $cond $design {*}[lindex $step 0]]
        set b [operating_point $kit $devices $cond $design {*}[lindex $step 1]]
        set delta [expr {abs([dict get $a nodes vp] - [dict get $b nodes vp])}]
        while {$node_cap * $delta / ($repeats * $standing - $loading_most) > $settling_limit} {
            incr repeats
        }
    }
    dict set design follower_repeats $repeats

    # follower: the candidate with the most headroom left over for the forced
    # device at its worst condition
    if {![dict exists $overrides follower]} {
        set best {}
        foreach geometry [dict get $kit candidates follower] {
            lassign $geometry w l
            set trial [dict set design follower [dict create w $w l $l]]
            set least Inf
            foreach condition $conditions {
                set margin [HeadroomMargin $kit $devices $trial [Condition $condition] $points]
                set least [expr {min($least, $margin)}]
            }
            if {$best eq {} || $least > [lindex $best 1]} {
                set best [list [dict get $trial follower] $least]
            }
        }
        dict set design follower [lindex $best 0]
    }

    set worst_element [dict create swing $swing leakage $leakage n_ut $n_ut_least \
        ut $ut_least off_current $off follower_bias [expr {$repeats * $standing}]]
    set candidates [element_candidates $passives $design $worst_element]
    set element [choose_element $candidates]
    dict set design element $element
    dict set design resistor [dict create l [format %.2f [dict get $element length]]]

    # headroom, eq. 15, time constants and slew at every condition
    set supply_most 0.0
    foreach condition $conditions {
        set name [lindex $condition 0]
        set cond [Condition $condition]
        set vdd [dict get $cond vdd]
        set ut [::apart::fit::thermal_voltage [dict get $cond temp]]
        set limit [expr {$headroom_factor * $ut}]
        set translinear [device $devices $name $kit translinear [dict get $design translinear]]
        set follower [device $devices $name $kit follower [dict get $design follower]]
        set cascode [device $devices $name $kit cascode [dict get $design cascode]]
        set nbias [device $devices $name $kit nbias [dict get $design nbias]]
        set cap [expr {[dict get $passives [dict get $cond passives] farads_per_um2] * $side * $side}]
        set bias_vbc [::apart::fit::vgs_at $nbias $standing]
        set worst_headroom {}
        set worst_sink {}
        set worst_tau {}
        set phase_least 90.0
        foreach point $points {
            set op [operating_point $kit $devices $cond $design {*}$point]
            set nodes [dict get $op nodes]
            set split [dict get $op split]
            set load [loading $nodes [dict get $design resistance]]
            foreach {node drain current} [list vp xp [dict get $split p] vn xn [dict get $split n] vd xd [dict get $split divisor]] {
                set source [dict get $nodes $node]
                set bias [expr {$repeats * $standing - [dict get $load $node]}]
                set drain_voltage [expr {$source + [follower_vgs $follower $bias $source]}]
                set headroom [expr {$vdd - $drain_voltage}]
                lappend worst_headroom [dict create device M[string toupper [string index $node 1]] value $headroom]

                # sink under the forced drain: mirror device and its cascode
                set sink_vds [expr {$bias_vbc - [::apart::fit::vgs_at $cascode $current]}]
                lappend worst_sink [dict create device "sink $drain" value [expr {min($sink_vds, $drain_voltage - $sink_vds)}]]

                # drain node pole and the buffer pole
                set caps [::apart::fit::caps_at $translinear $current]
                set fcaps [::apart::fit::caps_at $follower $bias]
                set cx [expr {[dict get $caps cgd] + [dict get $fcaps cgd] + 0.2 * [dict get $fcaps cgs]
                    + $junction_per_um * ([dict get $design translinear w] + [dict get $design cascode w])}]
                set weight [expr {$cap / (2.0 * $cap + [dict get $caps cgg])}]
                set gm [expr {$current / ([::apart::fit::local_n [::apart::fit::Sweep $translinear 0.6 0] $ut $current] * $ut)}]
                set tau [expr {$cx / ($weight * $gm)}]
                lappend worst_tau [dict create device "node $drain" value $tau]
                set gm_follower [expr {$bias / ([::apart::fit::local_n [::apart::fit::Sweep $follower 0.6 0] $ut $bias] * $ut)}]
                set node_cap [expr {($node eq "vd" ? 4.0 : 7.0) * $cap * 1.1}]
                set phase [expr {90.0 - atan(($weight * $gm / $cx) / ($gm_follower / $node_cap)) * 180.0 / acos(-1)}]
                set phase_least [expr {min($phase_least, $phase)}]
            }
            set supply [Supply $op $design $point]
            set supply_most [expr {max($supply_most, $supply)}]
        }
        set item [worst [lmap h $worst_headroom {dict merge $h [dict create relation min limit $limit]}]]
        check figures [dict get $item device] $name source_drain_v [dict get $item value] min $limit
        set item [worst [lmap h $worst_sink {dict merge $h [dict create relation min limit $limit]}]]
        check figures [dict get $item device] $name sink_vds_v [dict get $item value] min $limit
        set item [worst [lmap t $worst_tau {dict merge $t [dict create relation max limit $time_constant_limit]}]]
        check figures [dict get $item device] $name time_constant_s [dict get $item value] max $time_constant_limit

        set caps [::apart::fit::caps_at $translinear [expr {[dict get $kit divisor_current max] / 2.0}]]
        check figures translinear $name eq15_ratio [expr {2.0 * $cap / [dict get $caps cgg]}] min $parasitic_ratio

        set a [operating_point $kit $devices $cond $design {*}[lindex $step 0]]
        set b [operating_point $kit $devices $cond $design {*}[lindex $step 1]]
        set delta [expr {abs([dict get $a nodes vp] - [dict get $b nodes vp])}]
        set slew [expr {7.0 * $cap * 1.1 * $delta / ($repeats * $standing - $loading_most)}]
        check figures "node vp" $name slew_s $slew max $settling_limit
        lappend lines [format "%-13s phase margin of the buffer loops, least %.1f deg" $name $phase_least]
    }

    set residual [Residual $kit $devices $design $conditions]
    dict create design $design figures $figures phase $lines candidates $candidates \
        element $element grid_error $grid_error residual $residual \
        follower_current [expr {3.0 * $repeats * $standing}] supply $supply_most
}

# least V_SD of the forced devices over the grid, less 4 U_T
proc ::apart::sizing::HeadroomMargin {kit devices design cond points} {
    variable headroom_factor
    set name [dict get $cond name]
    set vdd [dict get $cond vdd]
    set limit [expr {$headroom_factor * [::apart::fit::thermal_voltage [dict get $cond temp]]}]
    set follower [device $devices $name $kit follower [dict get $design follower]]
    set bias_total [expr {[dict get $design follower_repeats] * [dict get $design standing]}]
    set least Inf
    foreach point $points {
        set op [operating_point $kit $devices $cond $design {*}$point]
        set nodes [dict get $op nodes]
        set load [loading $nodes [dict get $design resistance]]
        foreach node {vp vn vd} {
            set source [dict get $nodes $node]
            set bias [expr {$bias_total - [dict get $load $node]}]
            set drain [expr {$source + [follower_vgs $follower $bias $source]}]
            set least [expr {min($least, $vdd - $drain - $limit)}]
        }
    }
    return $least
}

# the least standing current, in 10 nA steps, at which every assertion holds;
# when none does, the last trial is returned with its failures
proc ::apart::sizing::size {kit devices passives {overrides {}}} {
    if {[dict exists $overrides standing]} {
        return [SizeAt $kit $devices $passives $overrides]
    }
    foreach standing {40e-9 50e-9 60e-9 70e-9 80e-9 90e-9 100e-9 110e-9 120e-9} {
        set result [SizeAt $kit $devices $passives [dict merge $overrides [dict create standing $standing]]]
        set failed [lsearch -all [lmap item [dict get $result figures] {dict get $item pass}] 0]
        if {![llength $failed]} {
            break
        }
    }
    return $result
}

proc ::apart::sizing::Condition {condition} {
    lassign $condition name process vdd temp passives
    dict create name $name process $process vdd $vdd temp $temp passives $passives
}

proc ::apart::sizing::Largest {op} {
    set split [dict get $op split]
    set terms [dict get $op terms]
    ::tcl::mathfunc::max [dict get $split divisor] [dict get $split p] [dict get $split n] \
        [dict get $terms m1] [dict get $terms m2] [dict get $terms m3]
}

# the step of the settling row: I_u from 200 to 300 nA at I_v 100 nA, I_D 200 nA
proc ::apart::sizing::StepPoints {kit} {
    set low [dict get $kit unit_current min]
    set high [dict get $kit unit_current max]
    set d [dict get $kit divisor_current min]
    list [list [expr {($low + $high) / 2.0}] $low $d] [list $high $low $d]
}

# vdd current of one grid point: translinear devices, split and bias branches
proc ::apart::sizing::Supply {op design point} {
    lassign $point u v d
    set split [dict get $op split]
    set terms [dict get $op terms]
    set standing [dict get $design standing]
    set core [expr {[dict get $split divisor] + [dict get $split p] + [dict get $split n]
        + 2.0 * [dict get $terms m1] + 2.0 * [dict get $terms m2] + 4.0 * [dict get $terms m3]}]
    set split_branches [expr {($u + $v)}]
    set bias [expr {2.0 * $standing + 3.0 * [dict get $design follower_repeats] * $standing}]
    expr {$core + $split_branches + $bias}
}

# exact-match residual from the characterised output conductance: M1 and M2
# drain at the out pin, the M3 pair at the input of its mirror
proc ::apart::sizing::Residual {kit devices design conditions} {
    set result {}
    set d [dict get $kit divisor_current min]
    set u [dict get $kit unit_current max]
    foreach condition $conditions {
        set name [lindex $condition 0]
        set cond [Condition $condition]
        set translinear [device $devices $name $kit translinear [dict get $design translinear]]
        set mirror [device $devices $name $kit mirror [dict get $design mirror]]
        set op [operating_point $kit $devices $cond $design $u $u $d]
        set term [dict get $op terms m1]
        set ratio [lindex [lindex [dict get $translinear gds_ratio] 0] 1]
        foreach pair [dict get $translinear gds_ratio] {
            if {[lindex $pair 0] <= $term} {
                set ratio [lindex $pair 1]
            }
        }
        set x3 [::apart::fit::vgs_at $mirror [expr {4.0 * [dict get $op terms m3]}]]
        set residual [expr {4.0 * $term * $ratio * ($x3 - [dict get $design out_voltage])}]
        dict set result $name $residual
    }
    return $result
}

package provide apart::sizing 0.1
