package require tcltest

namespace eval ::apart::test::benches {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]
    variable kit [::apart::kit::read [file join $root kits sky130.tcl]]
    variable design [dict create ibias 50e-9]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_benches_[pid]]
    file mkdir $scratch

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    test benches-1.1 {the transfer bench prints every grid point at both ends of out and the two row figures} -body {
        set text [::apart::benches::transfer $kit $design make]
        list [regexp -all {echo error_na_u\d+_v\d+_d\d+_out2 = } $text] \
            [regexp -all {echo error_na_u\d+_v\d+_d\d+_out6 = } $text] \
            [regexp -all -line {^echo (error_pct|idd_ua) = } $text] \
            [regexp -inline -line {^let error_pct = .*$} $text]
    } -result {27 27 2 {{let error_pct = worst / 6}}}

    test benches-1.2 {the reference of one grid point by hand, at both ends of out} -body {
        # (300 - 100)^2 / 400 nA is 100 nA, the 20th point of each half of
        # the staircase, read 10 ns before the end of its 50 us hold
        set text [::apart::benches::transfer $kit $design make]
        set result {}
        foreach index {19 46} {
            set at [string first "meas tran output_$index " $text]
            lappend result [regexp -inline -line "^meas tran output_$index .*\$" $text] \
                [regexp -inline -line {^let error = .*$} [string range $text $at end]]
        }
        return $result
    } -result {{{meas tran output_19 find output at=0.00099999}} {{let error = (output_19 - 1e-07) * 1e9}} {{meas tran output_46 find output at=0.00234999}} {{let error = (output_46 - 1e-07) * 1e9}}}

    test benches-1.3 {the staircase holds each input for its point} -body {
        set text [::apart::benches::transfer $kit $design make]
        regexp -line {^iu source u pwl\((.*)\)$} $text -> wave
        set pairs [lmap {time value} $wave {list $time $value}]
        # point 19 is u = 300 nA from 950 us to 1000 us
        list [llength $pairs] [lsearch -inline -exact $pairs {0.00095001 3e-07}] [lsearch -inline -exact $pairs {0.001 3e-07}]
    } -result {108 {0.00095001 3e-07} {0.001 3e-07}}

    test benches-1.4 {out is held at 0.2 V for the first grid and at 0.6 V for the second} -body {
        set text [::apart::benches::transfer $kit $design make]
        regexp -line {^vout out 0 pwl\((.*)\)$} $text -> wave
        set pairs [lmap {time value} $wave {list $time $value}]
        list [lsort -unique [lmap pair [lrange $pairs 0 53] {lindex $pair 1}]] \
            [lsort -unique [lmap pair [lrange $pairs 54 end] {lindex $pair 1}]] \
            [lindex $pairs 53] [lindex $pairs 54] [regexp -inline -line {^tran .*$} $text]
    } -result {0.2 0.6 {0.00135 0.2} {0.00135001 0.6} {{tran 100n 0.0027}}}

    # the transfer bench on a stub unit from tests/cases
    proc stub_output {name values} {
        variable kit
        variable design
        variable root
        variable scratch
        set stub [string map $values [read_text [file join $root tests cases $name.spice]]]
        set lines [split [::apart::benches::transfer $kit $design make] \n]
        set deck [file join $scratch $name.sp]
        write_text $deck [join [linsert $lines 1 $stub] \n]\n
        exec ngspice -b $deck 2>@1
    }

    # A stub unit gives the ideal output plus one offset for the first 49 us
    # of each hold and another for the last 1 us. The bench reads the end
    # and 2 us before it, and counts the worse of the two.
    proc stub_run {early late} {
        regexp -all -inline -line {^error_(?:na|pct) = .*$} [stub_output transfer_stub [list EARLY $early LATE $late]]
    }

    test benches-1.8 {an output that still moves counts with its worse sample, in either order} -body {
        list [stub_run 3 1] [stub_run 1 3]
    } -result {{{error_na = 3} {error_pct = 0.5}} {{error_na = 3} {error_pct = 0.5}}}

    test benches-1.9 {the full-scale error is kept over the two full-scale points at both ends of out} -body {
        set text [::apart::benches::transfer $kit $design make]
        set label {}
        set labels {}
        foreach line [split $text \n] {
            regexp {^echo error_na_(\S+) = } $line -> label
            if {$line eq "if abs(error) > full_scale"} {
                lappend labels $label
            }
        }
        list [regexp -all -line {^echo full_scale_na = } $text] $labels
    } -result {1 {u100_v300_d600_out2 u300_v100_d600_out2 u100_v300_d600_out6 u300_v100_d600_out6}}

    # The full-scale stub offsets every point by OTHER except the two
    # full-scale points. There the point with u above v takes EARLY for the
    # first 49 us of each hold and LATE for the last 1 us, and the point
    # with v above u takes LATE throughout. Their ideal of 66.6667 nA is
    # written to six digits, so the figures are rounded to 0.01 nA.
    proc full_scale_run {other early late} {
        set output [stub_output full_scale_stub [list OTHER $other EARLY $early LATE $late]]
        lmap {-> name value} [regexp -all -inline -line {^((?:error|full_scale)_na) = (\S+)$} $output] {
            list $name [format %.2f $value]
        }
    }

    test benches-1.10 {the full-scale error is that of the full-scale points, whether or not they hold the worst error} -body {
        list [full_scale_run 1 -3 -3] [full_scale_run 4 2 2]
    } -result {{{error_na 3.00} {full_scale_na 3.00}} {{error_na 4.00} {full_scale_na 2.00}}}

    test benches-1.11 {a full-scale point that still moves counts with its worse sample, in either order} -body {
        list [full_scale_run 0.5 3 1] [full_scale_run 0.5 1 3]
    } -result {{{error_na 3.00} {full_scale_na 3.00}} {{error_na 3.00} {full_scale_na 3.00}}}

    test benches-1.5 {both benches take ibias from the design} -body {
        list [regexp -inline -line {^ib .*$} [::apart::benches::transfer $kit $design make]] \
            [regexp -inline -line {^ib .*$} [::apart::benches::step $kit $design make]]
    } -result {{{ib source ibias 5e-08}} {{ib source ibias 5e-08}}}

    test benches-1.6 {the step bench takes its final values from operating points} -body {
        set text [::apart::benches::step $kit $design make]
        list [regexp -all -line {^op$} $text] [regexp -all -line {^tran } $text] \
            [regexp -all -line {^set final_(up|down) = } $text] \
            [regexp -all -line {^echo settling_ns = } $text] \
            [regexp -inline -line {^iu .*$} $text]
    } -result {2 1 2 1 {{iu source u pwl(0 2e-07 1u 2e-07 1.001u 3e-07 4u 3e-07 4.001u 2e-07 7u 2e-07)}}}

    test benches-1.7 {the step bench's first line names the generator} -body {
        lindex [split [::apart::benches::step $kit $design "bin/apart kits/sky130.tcl"] \n] 0
    } -match glob -result {* generated by lib/apart/benches.tcl; rebuild with: bin/apart kits/sky130.tcl}

    test passives-1.1 {passive figures parse} -body {
        ::apart::passives::parse "resistance_low = 7.37e+05\nresistance_high = 7.37e+05\ncapacitance = 2.06e-13\n" log
    } -result {resistance_low 7.37e+05 resistance_high 7.37e+05 capacitance 2.06e-13}

    test passives-1.2 {a garbled value fails and names its line} -body {
        ::apart::passives::parse "resistance_low = 7.37e+05\nresistance_high = nan\ncapacitance = 2e-13\n" log
    } -returnCodes error -result {log:2: resistance_high reads "nan"}

    test passives-1.3 {a missing figure fails} -body {
        ::apart::passives::parse "resistance_low = 7.37e+05\ncapacitance = 2e-13\n" log
    } -returnCodes error -result {log: no resistance_high in the ngspice output}

    test passives-1.4 {an empty output fails} -body {
        ::apart::passives::parse "" log
    } -returnCodes error -result {log: no resistance_low in the ngspice output}

    test passives-2.1 {MiM density of the nominal run against the model by hand} -body {
        # sw_cap_mim_ca = 2 fF/um2 on a 10 um square grown by sw_cap_mim_dw = 0.15 um
        set passives [::apart::LoadTcl [file join $root build sky130 passives.tcl] passives]
        set expected [expr {2e-15 * 10.15 * 10.15 / 100.0}]
        expr {abs([dict get $passives nominal farads_per_um2] / $expected - 1.0) < 0.005}
    } -result 1

    test passives-2.2 {poly resistance of the nominal run against the model by hand} -body {
        # 2000 ohm/sq over l - 0.0592 um and w - 0.056 um, and two heads of 188.2/(w + 1.41 - 0.0672 (0.69 - w))
        set passives [::apart::LoadTcl [file join $root build sky130 passives.tcl] passives]
        set width [expr {0.35 - 0.056}]
        set body [expr {2000.0 * (100.0 - 0.0592) / ($width - 0.0672 * (0.69 - 0.35))}]
        set head [expr {188.2 / ($width - 0.0672 * (0.69 - 0.35) + 1.41)}]
        set expected [expr {($body + 2.0 * $head) / 100.0}]
        expr {abs([dict get $passives nominal ohms_per_um] / $expected - 1.0) < 0.02}
    } -result 1

    variable sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]

    test passives-3.1 {the SG13G2 deck loads the resistor and capacitor sections and writes lengths in metres} -body {
        set directory [file join $scratch passives_deck]
        file mkdir $directory
        set channel [open [::apart::passives::deck $sg13g2 low $directory]]
        set lines [split [read $channel] \n]
        close $channel
        list [lmap line [lsearch -all -inline $lines .lib*] {list [file tail [lindex $line 1]] [lindex $line 2]}] \
            [lsearch -inline $lines {xlow *}] [lsearch -inline $lines {xcap *}]
    } -result {{{cornerRES.lib res_bcs} {cornerCAP.lib cap_bcs}} {xlow low 0 0 rhigh l=0.0001} {xcap top 0 cap_cmim w=1e-05 l=1e-05}}

    # cmim_core holds cap_carea per um2 and 40 aF per um of edge. rhigh
    # narrows its 0.5 um width by 0.04 um in the subcircuit and again by
    # xw = -0.04 um in r3_cmc, and adds a head of 80 ohm um / w at each end.
    test passives-3.2 {SG13G2 passive figures at each corner against the model by hand} -body {
        set passives [::apart::passives::run $sg13g2 [file join $scratch passives_sg13g2]]
        set result {}
        foreach passive {nominal high low} sheet {1360 1700 1020} factor {1.0 1.1 0.9} {
            set values [dict get $passives $passive]
            set capacitance [expr {(1.5e-15 * $factor * 100.0 + 40e-18 * 40.0) / 100.0}]
            set resistance [expr {($sheet * 100.0 / 0.42 + 2.0 * 80e-6 / 0.5e-6) / 100.0}]
            lappend result $passive \
                [expr {abs([dict get $values farads_per_um2] / $capacitance - 1.0) < 0.005}] \
                [expr {abs([dict get $values ohms_per_um] / $resistance - 1.0) < 0.01}] \
                [expr {[dict get $values voltage_coefficient] >= 0.0 && [dict get $values voltage_coefficient] < 1e-3}]
        }
        return $result
    } -result {nominal 1 1 1 high 1 1 1 low 1 1 1}

    test passives-3.3 {a passive section that the library lacks stops the run} -body {
        set variant $sg13g2
        dict set variant models passives high [lreplace [dict get $variant models passives high] 1 1 res_none]
        ::apart::passives::run $variant [file join $scratch passives_missing]
    } -returnCodes error -match glob -result {ngspice */passives_high.sp failed*}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::benches
