package require tcltest

namespace eval ::apart::test::predict {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]

    # the sized unit from `make`, which the test command runs first
    variable build [file join $root build sky130]
    variable kit [::apart::kit::read [file join $root kits sky130.tcl]]
    variable devices [::apart::LoadTcl [file join $build devices.tcl] devices]
    variable sizing [::apart::LoadTcl [file join $build sizing.tcl] sizing]
    variable design [dict get $sizing design]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_predict_[pid]]
    file mkdir $scratch

    # the translinear devices and the model's current of each instance
    variable instances {
        XMD divisor XMP p XMN n
        XM1 term1 XM1_2 term1 XM2 term2 XM2_2 term2
        XM3A term3 XM3A_2 term3 XM3B term3 XM3B_2 term3
    }
    variable points {
        match {300e-9 300e-9 200e-9}
        apart {300e-9 100e-9 400e-9}
    }
    variable simulated {}

    # Operating points of cells/sky130/sqdiv.spice at tt with out at
    # 0.4 V, one deck per point, run once for both tests.
    proc simulate {} {
        variable root
        variable kit
        variable design
        variable scratch
        variable instances
        variable points
        variable simulated
        if {[dict size $simulated]} {
            return $simulated
        }
        set condition [lindex [::apart::kit::conditions $kit] 0]
        set model [dict get $kit devices translinear]
        set decks {}
        dict for {name point} $points {
            lassign $point u v d
            set data [file join $scratch $name.txt]
            set lines [list "* translinear currents at $name"]
            lappend lines {*}[::apart::simulate::header $kit $condition] \
                ".include [file join $root cells sky130 sqdiv.spice]" \
                "vdd vdd 0 [lindex $condition 2]" "vsource source 0 1.8" \
                "x1 vdd 0 u v d out ibias sqdiv" \
                "iu source u $u" "iv source v $v" "id source d $d" \
                "ib source ibias [dict get $design ibias]" "vout out 0 0.4" \
                .control "set num_threads=1" op "echo output \$&i(vout) > $data"
            foreach {instance term} $instances {
                lappend lines "echo $instance \$&@m.x1.[string tolower $instance].m$model\[id\] >> $data"
            }
            lappend lines .endc .end
            dict set decks $name [join $lines \n]
        }
        ::apart::sizing::RunDecks $decks $scratch
        dict for {name point} $points {
            set channel [open [file join $scratch $name.txt]]
            set values [read $channel]
            close $channel
            foreach {instance term} [concat output output $instances] {
                if {[dict exists $values $instance] && [string is double -strict [dict get $values $instance]]} {
                    dict set simulated $name $instance [expr {abs([dict get $values $instance])}]
                } else {
                    return -code error "no $instance in [file join $scratch $name.txt]"
                }
            }
        }
        return $simulated
    }

    # every device whose current is further from the model than limit,
    # relative to the simulated current; the output at an exact match is
    # held against the M1 pair, since the model's output there is zero
    proc outside {name limit} {
        variable kit
        variable devices
        variable design
        variable instances
        variable points
        set simulated [dict get [simulate] $name]
        set translinear [::apart::sizing::device $devices tt $kit translinear [dict get $design translinear]]
        set core [::apart::sizing::core_point $translinear $design 1.2 {*}[dict get $points $name]]
        set model [dict get $core forced]
        lassign [dict get $core terms] term1 term2 term3
        dict set model term1 $term1
        dict set model term2 $term2
        dict set model term3 $term3
        set result {}
        foreach {instance term} $instances {
            set value [dict get $simulated $instance]
            set deviation [expr {([dict get $model $term] - $value) / $value}]
            if {abs($deviation) > $limit} {
                lappend result $instance [format %+.3f $deviation]
            }
        }
        lassign [dict get $points $name] u v
        set output [dict get $simulated output]
        set reference [expr {$u == $v ? [dict get $simulated XM1] + [dict get $simulated XM1_2] : $output}]
        set deviation [expr {([dict get $core out] - $output) / $reference}]
        if {abs($deviation) > $limit} {
            lappend result output [format %+.3f $deviation]
        }
        return $result
    }

    # The model takes the forced currents as ideal and reads every device
    # on its 0.15 V drain sweep. The netlist's translinear drains sit 0.13
    # to 0.29 V below vdd at these points, and the split and standing
    # copies carry their mirrors' errors, which show most at the exact
    # match, where MP and MN run 3 to 4 % above I_D'/8 and the terms 3 to
    # 7 % above the model. At (300, 100, 400) nA the forced currents agree
    # within 0.2 % and the terms within 4 %.
    test predict-1.1 {predicted currents at (300, 100, 400) nA within 5 %} -body {
        outside apart 0.05
    } -result {}

    test predict-1.2 {predicted currents at the exact match (300, 300, 200) nA within 5 %} -body {
        outside match 0.05
    } -result {}

    # The drain-voltage model against operating points of the netlist at tt
    # with the out pin at 0.2 V, at an exact match, a mid-scale point and a
    # full-scale point.
    variable bench_points {
        exact {300e-9 300e-9 200e-9}
        middle {200e-9 100e-9 400e-9}
        full {300e-9 100e-9 600e-9}
    }

    # the M3 pair into the cross-term diode, and the sink at the out pin
    variable mirror_instances {
        XM3A translinear XM3A_2 translinear XM3B translinear XM3B_2 translinear
        XMXO nmirror
    }

    proc bench_errors {} {
        variable root
        variable kit
        variable design
        variable devices
        variable scratch
        variable bench_points
        variable mirror_instances
        set condition [lindex [::apart::kit::conditions $kit] 0]
        set decks {}
        dict for {name point} $bench_points {
            lassign $point u v d
            set lines [list "* output at $name"]
            lappend lines {*}[::apart::simulate::header $kit $condition] \
                ".include [file join $root cells sky130 sqdiv.spice]" \
                "vdd vdd 0 [lindex $condition 2]" "vsource source 0 1.8" \
                "x1 vdd 0 u v d out ibias sqdiv" \
                "iu source u $u" "iv source v $v" "id source d $d" \
                "ib source ibias [dict get $design ibias]" "vout out 0 0.2" \
                .control "set num_threads=1" op \
                "echo output \$&i(vout) > [file join $scratch bench_$name.txt]"
            foreach {instance role} $mirror_instances {
                set model [dict get $kit devices $role]
                lappend lines "echo $instance \$&@m.x1.[string tolower $instance].m$model\[id\] >> [file join $scratch bench_$name.txt]"
            }
            lappend lines .endc .end
            dict set decks bench_$name [join $lines \n]
        }
        ::apart::sizing::RunDecks $decks $scratch
        set parts [::apart::sizing::drain_parts $devices tt $kit $design]
        set result {}
        dict for {name point} $bench_points {
            set channel [open [file join $scratch bench_$name.txt]]
            set values [read $channel]
            close $channel
            if {![dict exists $values output] || ![string is double -strict [dict get $values output]]} {
                return -code error "no output in [file join $scratch bench_$name.txt]"
            }
            lassign $point u v d
            set simulated [expr {[dict get $values output] - ($u - $v) * ($u - $v) / $d}]
            set model [::apart::sizing::drain_point $parts $design [lindex $condition 2] $u $v $d 0.2]
            dict set result $name [list [format %.2f [expr {[dict get $model error] * 1e9}]] [format %.2f [expr {$simulated * 1e9}]]]

            # the cross-term mirror's share: what the diode takes less what the sink copies
            set share 0.0
            foreach {instance role} $mirror_instances {
                if {![dict exists $values $instance] || ![string is double -strict [dict get $values $instance]]} {
                    return -code error "no $instance in [file join $scratch bench_$name.txt]"
                }
                set current [expr {abs([dict get $values $instance])}]
                set share [expr {$instance eq "XMXO" ? $share - $current : $share + $current}]
            }
            dict set result mirror_$name [list [format %.2f [expr {[dict get $model mirror] * 1e9}]] [format %.2f [expr {$share * 1e9}]]]
        }
        return $result
    }

    proc within {name limit} {
        variable errors
        if {![info exists errors]} {
            set errors [bench_errors]
        }
        lassign [dict get $errors $name] predicted simulated
        if {abs($predicted - $simulated) <= $limit} {
            return {}
        }
        return "predicted $predicted nA, simulated $simulated nA"
    }

    test predict-2.1 {predicted error at the exact match (300, 300, 200) nA within 1 nA of the netlist} -body {
        within exact 1.0
    } -result {}

    test predict-2.2 {predicted error at (200, 100, 400) nA within 1 nA of the netlist} -body {
        within middle 1.0
    } -result {}

    test predict-2.3 {predicted error at full scale (300, 100, 600) nA within 1 nA of the netlist} -body {
        within full 1.0
    } -result {}

    # At full scale with the out pin at 0.2 V the sink's drain sits 0.29 V
    # below its diode's, and this share is the part of the error that
    # follows the out pin.
    test predict-2.4 {the cross-term mirror's share of the full-scale error within 0.5 nA of the netlist} -body {
        within mirror_full 0.5
    } -result {}

    # The step bench on the generated netlist at tt, against the settling
    # that the sizing report predicts there.
    test predict-3.1 {predicted settling at tt within 30 % of the step bench} -body {
        variable root
        variable kit
        variable scratch
        set condition [lindex [::apart::kit::conditions $kit] 0]
        set channel [open [file join $root benches sky130 step.sp]]
        set bench [lrange [split [read $channel] \n] 1 end]
        close $channel
        set lines [list "* step bench at tt"]
        lappend lines {*}[::apart::simulate::header $kit $condition] \
            ".include [file join $root cells sky130 sqdiv.spice]" {*}$bench
        ::apart::sizing::RunDecks [dict create step [join $lines \n]] $scratch
        set channel [open [file join $scratch step.log]]
        set log [read $channel]
        close $channel
        if {![regexp -line {^settling_ns = (\S+)$} $log -> simulated] || ![string is double -strict $simulated]} {
            return -code error "no settling in [file join $scratch step.log]"
        }
        set channel [open [file join $root build sky130 sizing_report.txt]]
        set report [read $channel]
        close $channel
        if {![regexp -line {^tt +predicted settling (\S+) ns } $report -> predicted]} {
            return -code error "no predicted settling at tt in the sizing report"
        }
        if {abs($predicted - $simulated) <= 0.3 * $simulated} {
            return {}
        }
        format "predicted %.0f ns, simulated %.0f ns" $predicted $simulated
    } -result {}

    # The forced nodes that the sizing stage predicts with every drain at one
    # voltage, against the operating points of the sized netlist that the
    # sizing stage ran at each corner, over the grid at both ends of the out
    # pin's range. The room checks of the buffers rest on these nodes.
    proc node_differences {} {
        variable root
        variable kit
        variable devices
        variable design
        set prediction [::apart::sizing::Predict $kit $devices $design]
        set points {}
        foreach out $::apart::sizing::out_range {
            foreach point [::apart::sizing::grid $kit] {
                lappend points [concat $point $out]
            }
        }
        set result {}
        foreach name {tt ss ff} {
            set path [file join $root build sky130 check operating op_$name.txt]
            set channel [open $path]
            set operating [::apart::simulate::parse_operating [read $channel] [llength $points] $path]
            close $channel
            set worst 0.0
            dict for {index values} $operating {
                lassign [lindex $points $index] u v d
                set nodes [dict get $prediction $name points [list $u $v $d] nodes]
                foreach node {vp vn vd} simulated [lrange [dict get $values nodes] 0 2] {
                    set difference [expr {$simulated - [dict get $nodes $node]}]
                    if {abs($difference) > abs($worst)} {
                        set worst $difference
                    }
                }
            }
            lappend result $name [format %.3f $worst]
        }
        return $result
    }

    test predict-4.1 {predicted forced nodes within 20 mV of the sized netlist at tt, ss and ff} -body {
        set far {}
        foreach {name worst} [node_differences] {
            if {abs($worst) > 0.02} {
                lappend far $name $worst
            }
        }
        return $far
    } -result {}

    # The cascode bias and its floor current in the drain model, against an
    # operating point of the netlist at tt with the divisor at the
    # calculator's floor, where the floor carries most of vcb's current.
    variable floor_values {}

    proc floor_run {} {
        variable root
        variable kit
        variable design
        variable scratch
        variable floor_values
        if {[llength $floor_values]} {
            return $floor_values
        }
        set condition [lindex [::apart::kit::conditions $kit] 0]
        set model [dict get $kit devices nmirror]
        set data [file join $scratch floor.txt]
        lassign [lindex [::apart::sizing::floor_points $kit $design] 1] u v d
        set lines [list "* floor of the cascode bias"]
        lappend lines {*}[::apart::simulate::header $kit $condition] \
            ".include [file join $root cells sky130 sqdiv.spice]" \
            "vdd vdd 0 [lindex $condition 2]" "vsource source 0 1.8" \
            "x1 vdd 0 u v d out ibias sqdiv" \
            "iu source u $u" "iv source v $v" "id source d $d" \
            "ib source ibias [dict get $design ibias]" "vout out 0 0.4" \
            .control "set num_threads=1" op \
            "echo floor \$&@m.x1.xmbxf.m$model\[id\] > $data" "echo vcb \$&v(x1.vcb) >> $data" .endc .end
        ::apart::sizing::RunDecks [dict create floor [join $lines \n]] $scratch
        set channel [open $data]
        set values [read $channel]
        close $channel
        foreach key {floor vcb} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                return -code error "no $key in $data"
            }
        }
        set floor_values [list [expr {abs([dict get $values floor])}] [dict get $values vcb] $d]
    }

    test predict-5.1 {predicted floor current of the cascode bias within 10 % of the netlist at tt} -body {
        variable kit
        variable devices
        variable design
        lassign [floor_run] simulated
        set predicted [dict get [::apart::sizing::drain_parts $devices tt $kit $design] floor]
        if {abs($predicted - $simulated) <= 0.1 * $simulated} {
            return {}
        }
        format "predicted %.2f nA, simulated %.2f nA" [expr {$predicted * 1e9}] [expr {$simulated * 1e9}]
    } -result {}

    # A factor of two in the floor current moves the model's vcb by 40 mV
    # at tt.
    test predict-5.2 {predicted cascode bias at the floor within 15 mV of the netlist at tt} -body {
        variable kit
        variable devices
        variable design
        lassign [floor_run] - simulated d
        set condition [lindex [::apart::kit::conditions $kit] 0]
        set parts [::apart::sizing::drain_parts $devices tt $kit $design]
        set predicted [::apart::sizing::bias_voltage [dict get $parts bias] $design [lindex $condition 2] $d \
            [dict get $parts floor]]
        if {abs($predicted - $simulated) <= 0.015} {
            return {}
        }
        format "predicted %.4f V, simulated %.4f V" $predicted $simulated
    } -result {}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::predict
