package require tcltest

namespace eval ::apart::test::calculator {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]

    variable kit [::apart::kit::read [file join $root kits sky130.tcl]]
    variable design [::apart::sizing::design_defaults]
    variable geometry [::apart::calculator::geometry $kit $design]
    variable records [dict get $geometry devices]

    # the records whose nets hold net at position index
    proc on {net index {pattern *}} {
        variable records
        lmap record $records {
            expr {[string match $pattern [lindex $record 0]] && [lindex $record 2 $index] eq $net ? [lindex $record 0] : [continue]}
        }
    }

    test calculator-1.1 {the ports follow the architecture's table} -body {
        dict get $geometry ports
    } -result {vdd vss u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias}

    test calculator-1.2 {nine units share the summing node and each has its own divisor and bias pin} -body {
        set units [lsearch -all -inline -index 1 $records sqdiv]
        list [llength $units] [lindex $units 0 2] [lindex $units 8 2] [lsort -unique [lmap unit $units {lindex $unit 3}]]
    } -result {9 {vdd vss u1 v1 d1 sum b1} {vdd vss u9 v9 d9 sum b9} {{}}}

    test calculator-1.3 {ten copies of the divisor diode, one to each divisor pin and one to the output, of equal units} -body {
        set copies [lmap record $records {
            lassign $record name model nets
            expr {[string match MCP* $name] && [lindex $nets 1] eq "dp" && [lindex $nets 0] ne "dp" ? [lindex $nets 0] : [continue]}
        }]
        set counts {}
        foreach net $copies {
            dict incr counts $net
        }
        list [lsort [dict keys $counts]] [lsort -unique [dict values $counts]] \
            [expr {[llength [on dp 0 MCPD]] == $::apart::calculator::copy_units}]
    } -result {{d1 d2 d3 d4 d5 d6 d7 d8 d9 out} 8 1}

    test calculator-1.4 {each divisor pin takes one floor unit of a bias diode of four, and each unit's bias four} -body {
        set floors [lmap record $records {
            expr {[string match MCPF* [lindex $record 0]] ? [lindex $record 2 0] : [continue]}
        }]
        set biases [llength [lmap record $records {
            expr {[regexp {^MCPB\d$} [lindex $record 0]] ? 1 : [continue]}
        }]]
        list $floors [llength [on bp 0 MCPB]] $biases
    } -result {{d1 d2 d3 d4 d5 d6 d7 d8 d9} 4 36}

    test calculator-1.5 {the netlist repeats instances and carries no m=} -body {
        set text [::apart::netlist::subckt $geometry]
        list [regexp {\mm=} $text] [llength [regexp -all -inline -line {^XU\d [^\n]* sqdiv$} $text]] \
            [regexp -line {^XU1 vdd vss u1 v1 d1 sum b1 sqdiv$} $text] [lindex [split $text \n] 0]
    } -result {0 9 1 {.subckt edc vdd vss u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias}}

    test calculator-1.6 {a kit without a template count fails} -body {
        ::apart::calculator::geometry [dict remove $kit templates] $design
    } -returnCodes error -match glob -result {key "templates" not known in dictionary}

    cleanupTests
}
namespace delete ::apart::test::calculator
