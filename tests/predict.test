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

    # operating point of the generated netlist at tt
    proc simulate {u v d} {
        variable root
        variable kit
        variable design
        variable scratch
        set deck [file join $scratch point.sp]
        set lines [list "* predicted currents against ngspice" \
            ".lib [dict get $kit models library] tt" ".temp 27" \
            ".include [file join $root cells sky130 sqdiv.spice]" \
            "vdd vdd 0 1.2" "vsource source 0 1.8" \
            "iu source u $u" "iv source v $v" "id source d $d" \
            "ib source ibias [dict get $design standing]" \
            "vout out 0 [dict get $design out_voltage]" \
            "x1 vdd 0 u v d out ibias sqdiv" ".control" "set num_threads=1" "op"]
        set probes {m1 {xm1 xm1_2} m2 {xm2 xm2_2} m3 {xm3a xm3a_2 xm3b xm3b_2}}
        set model [dict get $kit devices translinear]
        dict for {term instances} $probes {
            set sum [join [lmap i $instances {format "abs(@m.x1.%s.m%s\[id\])" $i $model}] " + "]
            lappend lines "let $term = $sum" "print $term"
        }
        lappend lines "let out = i(vout)" "print out" ".endc" ".end"
        set channel [open $deck w]
        puts $channel [join $lines \n]
        close $channel
        set text [exec ngspice -b $deck 2>@1]
        set result {}
        foreach term {m1 m2 m3 out} {
            if {![regexp -line "^$term = (\\S+)" $text -> value]} {
                return -code error "no $term in the ngspice output of $deck"
            }
            dict set result $term $value
        }
        return $result
    }

    proc predicted {u v d} {
        variable kit
        variable devices
        variable design
        set op [::apart::sizing::operating_point $kit $devices \
            [::apart::sizing::Condition {tt tt 1.2 27 nominal}] $design $u $v $d]
        set terms [dict get $op terms]
        dict create m1 [expr {2.0 * [dict get $terms m1]}] m2 [expr {2.0 * [dict get $terms m2]}] \
            m3 [expr {4.0 * [dict get $terms m3]}] out [dict get $op out]
    }

    # relative deviation; the output at an exact match is held to 5 % of its
    # largest term, since its own value is zero
    proc deviations {u v d} {
        set simulated [simulate $u $v $d]
        set predicted [predicted $u $v $d]
        set scale [dict get $simulated m1]
        set result {}
        foreach term {m1 m2 m3 out} {
            set reference [expr {$term eq "out" && $u == $v ? $scale : [dict get $simulated $term]}]
            lappend result $term [expr {abs([dict get $predicted $term] - [dict get $simulated $term]) / abs($reference)}]
        }
        return $result
    }

    proc within {deviations limit} {
        set outside {}
        foreach {term deviation} $deviations {
            if {$deviation > $limit} {
                lappend outside $term [format %.3f $deviation]
            }
        }
        return $outside
    }

    test predict-1.1 {predicted currents at (300, 100, 400) nA within 5 %} -body {
        within [deviations 300e-9 100e-9 400e-9] 0.05
    } -result {}

    test predict-1.2 {predicted currents at the exact match (300, 300, 200) nA within 5 %} -body {
        within [deviations 300e-9 300e-9 200e-9] 0.05
    } -result {}

    # the headroom assertion through the whole sizing computation: fs at
    # 85 C holds 4 U_T at the chosen 90 nA and fails at 80 nA
    proc headroom_failures {standing} {
        variable root
        variable kit
        variable devices
        set passives [::apart::LoadTcl [file join $root build sky130 passives.tcl] passives]
        set result [::apart::sizing::size $kit $devices $passives [dict create standing $standing]]
        lmap item [dict get $result figures] {
            if {[dict get $item pass] || [dict get $item figure] ne "source_drain_v"} continue
            dict get $item condition
        }
    }

    test predict-2.1 {V_SD of the forced devices holds at 90 nA and fails at 80 nA} -body {
        list [headroom_failures 90e-9] [headroom_failures 80e-9]
    } -result {{} {fs_hot_low fs_hot_high}}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::predict
