package require tcltest

namespace eval ::apart::test::wrdata {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib apart wrdata.tcl]
    source [file join $root lib apart characterise.tcl]

    variable cases [file join $root tests cases]
    variable columns {i(vmeter1) i(vmeter2)}

    proc case {name} {
        variable cases
        file join $cases $name
    }

    # Runs program on a deck in a fresh folder, as the characterisation
    # runner does, and removes the folder again.
    proc run_deck {program text} {
        set directory [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_wrdata_[pid]]
        file mkdir $directory
        set deck [file join $directory failing.sp]
        set channel [open $deck w]
        puts $channel $text
        close $channel
        set saved $::apart::characterise::program
        set ::apart::characterise::program $program
        try {
            ::apart::characterise::ngspice $deck
        } on error {message} {
            return -code error [string map [list $directory DIRECTORY] $message]
        } finally {
            set ::apart::characterise::program $saved
            file delete -force $directory
        }
    }

    test wrdata-1.1 {a good file gives its scale and columns} -body {
        set data [::apart::wrdata::read [case wrdata_good.txt] $columns 5]
        list [lindex [dict get $data scale] 0] [llength [dict get $data scale]] \
                [lindex [dict get $data i(vmeter1)] 4] [lindex [dict get $data i(vmeter2)] 2]
    } -result {7.50000000e-01 5 1.01425356e-07 4.11422784e-08}

    test wrdata-2.1 {a garbled value names the file and line} -body {
        ::apart::wrdata::read [case wrdata_garbled.txt] $columns
    } -returnCodes error -match glob -result {*wrdata_garbled.txt:4: '9.3508#307e-08' in column i(vmeter1) is not a number}

    test wrdata-2.2 {a file cut inside a row names the file and line} -body {
        ::apart::wrdata::read [case wrdata_truncated.txt] $columns
    } -returnCodes error -match glob -result {*wrdata_truncated.txt:6: the last line has no line end*}

    test wrdata-2.3 {a file that ends early names the file and line} -body {
        ::apart::wrdata::read [case wrdata_good.txt] $columns 901
    } -returnCodes error -match glob -result {*wrdata_good.txt:6: 5 data rows where 901 were expected*}

    test wrdata-2.4 {an empty file names the file and line} -body {
        ::apart::wrdata::read [case wrdata_empty.txt] $columns
    } -returnCodes error -match glob -result {*wrdata_empty.txt:1: empty file}

    test wrdata-2.5 {a missing column names the file and line} -body {
        ::apart::wrdata::read [case wrdata_good.txt] {i(vmeter1) i(vmeter9)}
    } -returnCodes error -match glob -result {*wrdata_good.txt:1: missing column i(vmeter9)}

    test wrdata-2.6 {a row short of a value names the file and line} -body {
        ::apart::wrdata::read [case wrdata_missing_value.txt] $columns
    } -returnCodes error -match glob -result {*wrdata_missing_value.txt:3: 2 values where the header names 3*}

    test wrdata-2.7 {a file without vector names names the file and line} -body {
        ::apart::wrdata::read [case wrdata_no_header.txt] $columns
    } -returnCodes error -match glob -result {*wrdata_no_header.txt:1: *wr_vecnames*}

    test wrdata-2.8 {a file that was never written names the file} -body {
        ::apart::wrdata::read [case wrdata_absent.txt] $columns
    } -returnCodes error -match glob -result {*wrdata_absent.txt:1: no such file}

    test wrdata-3.1 {a non-zero exit names the log and its last line} -body {
        run_deck {sh -c {echo "Circuit: * stub"; echo "No. of Data Rows : 901"; exit 3}} {* stub}
    } -returnCodes error -result {ngspice DIRECTORY/failing.sp failed (exit code 3): DIRECTORY/failing.log:2: No. of Data Rows : 901}

    test wrdata-3.2 {an error line under a zero exit names the log and line} -body {
        run_deck {sh -c {printf 'Circuit: * stub\n Reference value :  0.00000e+00\rError: no such vector i(vmeter9)\n'; exit 0}} {* stub}
    } -returnCodes error -result {ngspice DIRECTORY/failing.sp failed (exit code 0): DIRECTORY/failing.log:2: Error: no such vector i(vmeter9)}

    test wrdata-3.3 {a deck with a syntax error stops ngspice} -body {
        run_deck ngspice "* syntax error\nv1 a 0 1 2 3 x\nr1 a 0 1k\n.op\n.end"
    } -returnCodes error -match glob -result {ngspice DIRECTORY/failing.sp failed (exit code 1): DIRECTORY/failing.log:*: Error on line 2 *}

    cleanupTests
}
namespace delete ::apart::test::wrdata
