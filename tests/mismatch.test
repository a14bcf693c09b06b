package require tcltest

namespace eval ::apart::test::mismatch {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]

    variable path [file join $root kits sky130.tcl]
    variable kit [::apart::kit::read $path]
    variable reference [apply {{path} {
        source $path
        return $kit
    }} $path]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_mismatch_[pid]]
    file mkdir $scratch

    # the kit after an edit, written out and read back
    proc variant {edit} {
        variable reference
        set kit [apply [list {kit} "$edit\nreturn \$kit"] $reference]
        set channel [file tempfile file apart_kit.tcl]
        puts $channel [list set kit $kit]
        close $channel
        try {
            ::apart::kit::read $file
        } finally {
            file delete $file
        }
    }

    proc nano {value} {
        format %.3f [expr {$value * 1e9}]
    }

    # Eq. 32 at K = 9, I_L = 100 nA, I_H = 300 nA, n = 1.5, Delta n = 0.01
    # and I_s = 1e-14 A: I_H^2/I_L = 900 nA, ln(I_H/I_s) = ln 3e7 = 17.216708,
    # and 27 * 900 nA * 0.01/1.5 * 17.216708 = 2789.107 nA. With I_L and I_H
    # swapped inside the formula it would be 27 * 33.333 nA * 0.01/1.5 *
    # ln 1e7 = 96.709 nA, and a factor of 2 would give 1394.553 or 5578.213 nA.
    test mismatch-1.1 {eq. 32 against a hand calculation} -body {
        nano [::apart::mismatch::slope_deviation 9 100e-9 300e-9 1.5 0.01 1e-14]
    } -result 2789.107

    # Eq. 36 at the same ends and Delta I_s/I_s = 0.1: 81 * 900 nA * 0.1 =
    # 7290 nA. Swapped ends would give 81 * 33.333 nA * 0.1 = 270 nA, and a
    # factor of 2 would give 3645 or 14580 nA.
    test mismatch-1.2 {eq. 36 against a hand calculation} -body {
        nano [::apart::mismatch::saturation_deviation 9 100e-9 300e-9 0.1]
    } -result 7290.000

    test mismatch-1.3 {ends in the wrong order are refused by both equations} -body {
        list [catch {::apart::mismatch::slope_deviation 9 300e-9 100e-9 1.5 0.01 1e-14} message] $message \
            [catch {::apart::mismatch::saturation_deviation 9 300e-9 100e-9 0.1} message] $message
    } -result {1 {I_L 300e-9 A lies above I_H 100e-9 A} 1 {I_L 300e-9 A lies above I_H 100e-9 A}}

    test mismatch-1.4 {I_L at I_H is taken and just above it is refused} -body {
        list [nano [::apart::mismatch::saturation_deviation 1 300e-9 300e-9 0.1]] \
            [catch {::apart::mismatch::saturation_deviation 1 300.0000003e-9 300e-9 0.1}]
    } -result {270.000 1}

    # ln(I_H/I_s) must be positive for the bound to mean anything
    test mismatch-1.5 {I_s just below I_H is taken and at I_H is refused} -body {
        list [expr {[::apart::mismatch::slope_deviation 9 100e-9 300e-9 1.5 0.01 299.9999e-9] > 0}] \
            [catch {::apart::mismatch::slope_deviation 9 100e-9 300e-9 1.5 0.01 300e-9} message] $message
    } -result {1 1 {I_s 300e-9 A does not lie between 0 and I_H 300e-9 A}}

    test mismatch-1.6 {a zero Delta is taken and a negative one is refused} -body {
        list [::apart::mismatch::slope_deviation 9 100e-9 300e-9 1.5 0.0 1e-14] \
            [catch {::apart::mismatch::slope_deviation 9 100e-9 300e-9 1.5 -1e-9 1e-14}] \
            [::apart::mismatch::saturation_deviation 9 100e-9 300e-9 0.0] \
            [catch {::apart::mismatch::saturation_deviation 9 100e-9 300e-9 -1e-9}]
    } -result {0.0 1 0.0 1}

    test mismatch-2.1 {a garbled current is refused} -body {
        ::apart::mismatch::slope_deviation 9 1OOe-9 300e-9 1.5 0.01 1e-14
    } -returnCodes error -result {I_L '1OOe-9' is not a number}

    test mismatch-2.2 {a garbled K is refused} -body {
        ::apart::mismatch::saturation_deviation 9.5 100e-9 300e-9 0.1
    } -returnCodes error -result {K '9.5' is not a positive integer}

    test mismatch-2.3 {the kit without pixels is refused} -body {
        variant {dict unset kit pixels}
    } -returnCodes error -match glob -result {*missing key pixels}

    test mismatch-2.4 {garbled pixels are refused} -body {
        variant {dict set kit pixels nine}
    } -returnCodes error -match glob -result {*key pixels: nine is not a positive integer}

    test mismatch-3.1 {the spread of four samples} -body {
        format %.6f [::apart::mismatch::spread {1 2 3 4}]
    } -result 1.290994

    test mismatch-3.2 {one sample has no spread} -body {
        ::apart::mismatch::spread {1.9}
    } -returnCodes error -result {a spread needs two samples, 1 given}

    # Two instances at tt and two at ss with other values: Delta n at tt is
    # 0.02/sqrt(2) = 0.0141421, Delta I_s/I_s is ln 1.2/sqrt(2) = 0.1289208,
    # ln(300 nA/0.15 pA) = 14.508658, so eq. 32 is 27 * 900 nA * 0.0141421/1.94
    # * 14.508658 = 2570.081 nA and eq. 36 is 81 * 900 nA * 0.1289208 =
    # 9398.327 nA. At ss Delta n is 0 and Delta I_s/I_s is ln 1.1/sqrt(2).
    proc fixture {} {
        set devices {}
        foreach corner {tt ss} n {1.94 2.35} i_s {1.5e-13 9e-16} samples {
            {n {1.9 1.92} i_s {1e-13 1.2e-13}}
            {n {2.35 2.35} i_s {1e-15 1.1e-15}}
        } {
            dict set devices $corner sky130_fd_pr__pfet_01v8/8x0.25 [dict create \
                model sky130_fd_pr__pfet_01v8 w 8 l 0.25 n $n i_s $i_s \
                mismatch [dict merge {seed 1729 count 2} $samples]]
        }
        return $devices
    }

    proc two_corners {} {
        variable kit
        set small $kit
        dict set small corners [dict filter [dict get $kit corners] key tt ss]
        return $small
    }

    test mismatch-4.1 {the bounds take K, I_L and I_H from the kit at each corner} -body {
        set bounds [::apart::mismatch::bounds [two_corners] [fixture] {translinear {w 8 l 0.25}}]
        list [dict keys $bounds] [nano [dict get $bounds tt slope]] [nano [dict get $bounds tt saturation]] \
            [format %.7f [dict get $bounds tt delta_n]] [format %.7f [dict get $bounds tt relative_i_s]] \
            [nano [dict get $bounds ss slope]] [format %.7f [dict get $bounds ss relative_i_s]]
    } -result {{tt ss} 2570.081 9398.327 0.0141421 0.1289208 0.000 0.0673945}

    test mismatch-4.2 {a device without a mismatch sweep stops the bounds} -body {
        set devices [fixture]
        dict unset devices ss sky130_fd_pr__pfet_01v8/8x0.25 mismatch
        ::apart::mismatch::bounds [two_corners] $devices {translinear {w 8 l 0.25}}
    } -returnCodes error -result {mismatch bounds at ss: sky130_fd_pr__pfet_01v8/8x0.25 has no mismatch sweep}

    test mismatch-4.3 {a garbled sample stops the bounds} -body {
        set devices [fixture]
        dict set devices tt sky130_fd_pr__pfet_01v8/8x0.25 mismatch i_s {1e-13 1,2e-13}
        ::apart::mismatch::bounds [two_corners] $devices {translinear {w 8 l 0.25}}
    } -returnCodes error -result {mismatch bounds at tt: I_s of sky130_fd_pr__pfet_01v8/8x0.25 '1,2e-13' is not a number}

    test mismatch-4.4 {fewer samples than instances stop the bounds} -body {
        set devices [fixture]
        dict set devices tt sky130_fd_pr__pfet_01v8/8x0.25 mismatch n {1.9}
        ::apart::mismatch::bounds [two_corners] $devices {translinear {w 8 l 0.25}}
    } -returnCodes error -result {mismatch bounds at tt: the mismatch sweep of sky130_fd_pr__pfet_01v8/8x0.25 has 1 values of n for 2 instances}

    test mismatch-4.5 {a geometry that was not characterised stops the bounds} -body {
        ::apart::mismatch::bounds [two_corners] [fixture] {translinear {w 16 l 0.5}}
    } -returnCodes error -result {mismatch bounds: no characterisation of sky130_fd_pr__pfet_01v8/16x0.5 at tt}

    test mismatch-4.6 {the report line names both figures and their inputs} -body {
        set bounds [::apart::mismatch::bounds [two_corners] [fixture] {translinear {w 8 l 0.25}}]
        lindex [::apart::mismatch::lines $bounds] 0
    } -result {tt            mismatch at one sigma: eq. 32 2570 nA from Delta n 0.0141 of n 1.9400, eq. 36 9398 nA from Delta I_s/I_s 0.129 of I_s 1.5e-13 A; 2 instances, seed 1729, K 9, I_L 100 nA, I_H 300 nA; printed and not asserted}

    # one corner and one geometry per role, so that ngspice loads the
    # models once
    variable small $kit
    dict set small corners [dict create tt [dict get $kit corners tt]]
    dict set small crossings {}
    dict set small candidates {
        translinear {{8 0.25}}
        tcascode {{24 1}}
        nmirror {{1 2}}
        ncascode {{4 0.5}}
        pmirror {{0.42 12}}
        pcascode {{1 0.5}}
        follower {{1 0.8}}
    }
    variable model sky130_fd_pr__pfet_01v8
    variable build [file join $scratch build]
    variable directory [file join $build char]

    proc lines {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        split $text \n
    }

    proc write {path lines} {
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }

    # runs a deck in the characterisation folder and returns its output
    proc spice {deck} {
        variable directory
        set here [pwd]
        cd $directory
        try {
            exec ngspice -b [file tail $deck] 2>@1
        } finally {
            cd $here
        }
    }

    test mismatch-5.1 {the deck repeats the translinear device in a wrapper with a fixed seed} -body {
        set text [lines [::apart::characterise::deck $small {tt tt 1.2 27 nominal} $scratch]]
        set last [lindex [lsearch -all $text {dc vdrive *}] end]
        list [llength [lsearch -all $text .lib*]] [lsearch -inline $text .option\ seed*] \
            [lsearch -inline $text {.param MC_MM_SWITCH*}] \
            [llength [lsearch -all $text "xmismatch* gate_p vdd vdd mismatch_$model w=8 l=0.25"]] \
            [llength [lsearch -all $text {vmismatch* d_xmismatch* drain_p 0}]] \
            [expr {[lsearch $text {wrdata tt_mismatch.txt *}] > $last}] \
            [lsearch -inline $text {xdevice1 *}]
    } -result [list 1 .option\ seed=1729 .param\ MC_MM_SWITCH=1 40 40 1 \
        "xdevice1 d_xdevice1 gate_p vdd vdd $model w=8 l=0.25"]

    test mismatch-5.2 {a small kit runs through ngspice with the mismatch sweep} -body {
        set devices [::apart::characterise::run $small $build]
        set device [dict get $devices tt $model/8x0.25]
        list [dict get $device mismatch seed] [dict get $device mismatch count] \
            [llength [dict get $device mismatch n]] [llength [dict get $device mismatch i_s]] \
            [dict exists $devices tt sky130_fd_pr__pfet_01v8_lvt/24x1 mismatch] \
            [dict keys [::apart::mismatch::bounds $small $devices {translinear {w 8 l 0.25}}]]
    } -result {1729 40 40 40 0 tt}

    # The same deck without the repeated instances. The nominal currents
    # differ only by the solver's convergence in a larger circuit.
    test mismatch-5.3 {the repeated instances leave the nominal sweeps within 1e-6 above 1 nA} -body {
        set text [lines [file join $directory tt.sp]]
        set kept [lsearch -all -inline -not -regexp $text {mismatch|^\.option seed|^\.param MC_MM|^xmodel d g s b|^\.ends}]
        set kept [lmap line $kept {string map {{wrdata tt_} {wrdata plain_}} $line}]
        write [file join $directory plain.sp] $kept
        spice [file join $directory plain.sp]
        set records [::apart::characterise::plan $small]
        set columns [lmap record $records {::apart::characterise::Current $record}]
        set with [::apart::wrdata::read [file join $directory tt_drain0p6.txt] $columns]
        set without [::apart::wrdata::read [file join $directory plain_drain0p6.txt] $columns]
        set worst 0.0
        foreach column $columns {
            foreach a [dict get $with $column] b [dict get $without $column] {
                if {abs($b) >= 1e-9} {
                    set worst [expr {max($worst, abs($a / $b - 1.0))}]
                }
            }
        }
        expr {$worst < 1e-6 ? "ok" : "nominal currents moved by $worst"}
    } -result ok

    # The model's mismatch term is sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(W L)
    # on delvto, with sw_mm_vth0 = 5.856 mV for pfet_01v8, so 4.141 mV at
    # 8/0.25. A second run of the same netlist prints every draw. The draws
    # of 40 instances scatter by 11 % about that figure, and a threshold
    # shift moves ln I_s by delvto/(n U_T). The fitted Delta n comes from
    # the same shift, which moves the fit's current window on the 2 mV grid,
    # so the nominal sweep moved by each draw and fitted again is its second
    # estimate.
    test mismatch-5.4 {Delta n and Delta I_s/I_s against the drawn thresholds} -body {
        set text [lines [file join $directory tt.sp]]
        set end [lsearch $text .endc]
        set added [list op "print @m.xdevice1.m$model\[delvto\]"]
        for {set number 1} {$number <= 40} {incr number} {
            lappend added "print @m.xmismatch$number.xmodel.m$model\[delvto\]"
        }
        set text [lmap line $text {string map {{wrdata tt_} {wrdata draws_}} $line}]
        write [file join $directory draws.sp] [linsert $text $end {*}$added]
        set output [spice [file join $directory draws.sp]]
        if {![regexp -line "^@m\\.xdevice1\\.m$model\\\[delvto\\\] = (\\S+)" $output -> nominal]} {
            error "no delvto of the nominal instance in the second run"
        }
        set draws [lmap {- value} [regexp -all -inline -line {^@m\.xmismatch\d+\.\S+\[delvto\] = (\S+)} $output] {set value}]
        if {[llength $draws] != 40} {
            error "[llength $draws] draws in the second run"
        }

        set devices [::apart::LoadTcl [file join $build devices.tcl] devices]
        set device [dict get $devices tt $model/8x0.25]
        set deltas [::apart::mismatch::deltas $device]
        set ut [dict get $device ut]
        set n [dict get $device n]
        set threshold [::apart::mismatch::spread $draws]
        set documented [expr {5.856e-3 / sqrt(8 * 0.25)}]

        set sweep [dict get $device sweep 0.6]
        set slopes {}
        foreach draw $draws {
            set moved {}
            foreach point $sweep {
                set voltage [expr {[lindex $point 0] + $draw}]
                if {$voltage >= -0.6 && $voltage <= 1.8} {
                    lappend moved [list [lindex $point 0] [::apart::fit::current_at $device $voltage]]
                }
            }
            lappend slopes [dict get [::apart::fit::exponential $moved $ut [dict get $device range]] n]
        }
        set expected_n [::apart::mismatch::spread $slopes]
        set expected_i_s [expr {$threshold / ($n * $ut)}]
        list [expr {$nominal == 0}] \
            [expr {abs($threshold / $documented - 1.0) < 0.3 ? "ok" : "draws $threshold V against $documented V"}] \
            [expr {abs([dict get $deltas relative_i_s] / $expected_i_s - 1.0) < 0.03 ? "ok" :
                "Delta I_s/I_s [dict get $deltas relative_i_s] against $expected_i_s"}] \
            [expr {abs([dict get $deltas delta_n] / $expected_n - 1.0) < 0.15 ? "ok" :
                "Delta n [dict get $deltas delta_n] against $expected_n"}]
    } -result {1 ok ok ok}

    test mismatch-5.5 {a garbled mismatch file stops the tool and names the file and line} -body {
        set path [file join $directory tt_mismatch.txt]
        set text [lines $path]
        file rename -force $path $path.kept
        try {
            write $path [lreplace $text 300 300 [string map {e-0 x-0} [lindex $text 300]]]
            ::apart::characterise::CollectMismatch $small {tt tt 1.2 27 nominal} $directory \
                [::apart::characterise::plan $small] {}
        } finally {
            file rename -force $path.kept $path
        }
    } -returnCodes error -match glob -result {*/tt_mismatch.txt:301: '*x-0*' in column * is not a number}

    test mismatch-5.6 {a missing mismatch file stops the tool and names it} -body {
        set path [file join $directory tt_mismatch.txt]
        file rename -force $path $path.kept
        try {
            ::apart::characterise::CollectMismatch $small {tt tt 1.2 27 nominal} $directory \
                [::apart::characterise::plan $small] {}
        } finally {
            file rename -force $path.kept $path
        }
    } -returnCodes error -match glob -result {*/tt_mismatch.txt:1: no such file}

    # The sizing report of `make` prints both equations at every corner.
    test mismatch-6.1 {the sizing report prints eq. 32 and 36 at tt, ss and ff} -body {
        set channel [open [file join $root build sky130 sizing_report.txt]]
        set report [read $channel]
        close $channel
        lmap corner {tt ss ff} {
            expr {[regexp -line "^$corner +mismatch at one sigma: eq\\. 32 \[0-9.e+-\]+ nA .* eq\\. 36 \[0-9.e+-\]+ nA " $report]
                ? "ok" : "no mismatch line at $corner"}
        }
    } -result {ok ok ok}

    # The SG13G2 kit at tt with the sizing's translinear geometry and one
    # geometry per other role. Its models draw the mismatch term in
    # separate library sections, switched per instance by mm_ok.
    variable ihp [::apart::kit::read [file join $root kits sg13g2.tcl]]
    dict set ihp corners [dict create tt [dict get $ihp corners tt]]
    dict set ihp crossings {}
    dict set ihp candidates {
        translinear {{8 0.25}}
        tcascode {{24 1}}
        nmirror {{1 2}}
        ncascode {{4 0.5}}
        pmirror {{0.42 12}}
        pcascode {{1 0.5}}
        follower {{1 0.8}}
    }
    variable ihp_model sg13_lv_pmos
    variable ihp_build [file join $scratch sg13g2]
    variable ihp_directory [file join $ihp_build char]

    # the tt deck with its control section replaced by an operating point
    # that prints the threshold shift of the nominal translinear instance
    # and of every repeated one, run under another name
    proc ihp_draws {name seed} {
        variable ihp_directory
        variable ihp_model
        set text [lines [file join $ihp_directory tt.sp]]
        set text [lrange $text 0 [expr {[lsearch $text .control] - 1}]]
        set text [lmap line $text {string map [list .option\ seed=1729 .option\ seed=$seed] $line}]
        lappend text .control "set num_threads=1" op "print @n.xdevice1.n$ihp_model\[delvto\]"
        for {set number 1} {$number <= 40} {incr number} {
            lappend text "print @n.xmismatch$number.n$ihp_model\[delvto\]"
        }
        lappend text .endc .end
        set deck [file join $ihp_directory $name.sp]
        write $deck $text
        set channel [open [::apart::characterise::ngspice $deck]]
        set output [read $channel]
        close $channel
        if {![regexp -line "^@n\\.xdevice1\\.n$ihp_model\\\[delvto\\\] = (\\S+)" $output -> nominal]} {
            error "no delvto of the nominal instance in $deck"
        }
        set draws [lmap {- value} [regexp -all -inline -line {^@n\.xmismatch\d+\.\S+\[delvto\] = (\S+)} $output] {set value}]
        if {[llength $draws] != 40} {
            error "[llength $draws] draws in $deck"
        }
        list $nominal $draws
    }

    # ten nominal instances, the followers' three body sweeps among them,
    # and seven junction twins
    test mismatch-7.1 {the SG13G2 deck loads the mismatch section and switches mm_ok per instance} -body {
        set text [lines [::apart::characterise::deck $ihp {tt tt 1.2 27 nominal} $scratch]]
        set nominal [lsearch -all -inline $text {x[dj]* sg13_lv_*}]
        list [llength [lsearch -all $text .lib*]] [lindex [lsearch -inline $text .lib*] 2] \
            [lsearch -inline $text .option\ seed*] [llength [lsearch -all $text .subckt*]] \
            [llength $nominal] [llength [lsearch -all $nominal {* mm_ok=0}]] \
            [llength [lsearch -all $text "xmismatch* gate_p vdd vdd $ihp_model w=8e-06 l=2.5e-07 mm_ok=1"]] \
            [llength [lsearch -all $text {*mm_ok=*}]]
    } -result [list 1 mos_tt_mismatch .option\ seed=1729 0 17 17 40 57]

    test mismatch-7.2 {a small SG13G2 kit runs through ngspice with the mismatch sweep} -body {
        set devices [::apart::characterise::run $ihp $ihp_build]
        set device [dict get $devices tt $ihp_model/8x0.25]
        list [dict get $device mismatch seed] [dict get $device mismatch count] \
            [llength [lsort -unique [dict get $device mismatch n]]] \
            [llength [lsort -unique [dict get $device mismatch i_s]]] \
            [dict exists $devices tt $ihp_model/24x1 mismatch] \
            [dict keys [::apart::mismatch::bounds $ihp $devices {translinear {w 8 l 0.25}}]]
    } -result {1729 40 40 40 0 tt}

    # The same deck with the plain section, without mm_ok and without the
    # repeated instances, compared where each device is in weak inversion,
    # from 10 pA to a tenth of its specific current.
    test mismatch-7.3 {the mismatch section with mm_ok=0 gives the plain section's currents within 1e-6} -body {
        set text [lines [file join $ihp_directory tt.sp]]
        set text [lsearch -all -inline -not -regexp $text {mismatch\d|^\.option seed}]
        set text [lmap line $text {
            string map [list " mos_tt_mismatch" " [dict get $ihp models sections tt]" " mm_ok=0" "" \
                "wrdata tt_" "wrdata plain_"] $line
        }]
        if {[llength [lsearch -all $text *mismatch*]] || [llength [lsearch -all $text *mm_ok*]]} {
            error "the plain deck keeps a mismatch line"
        }
        write [file join $ihp_directory plain.sp] $text
        ::apart::characterise::ngspice [file join $ihp_directory plain.sp]
        set devices [::apart::LoadTcl [file join $ihp_build devices.tcl] devices]
        set records [::apart::characterise::plan $ihp]
        set compared 0
        set worst 0.0
        foreach drain $::apart::characterise::drains {
            set columns [lmap record $records {::apart::characterise::Current $record}]
            set with [::apart::wrdata::read [file join $ihp_directory [::apart::characterise::DataFile tt $drain]] $columns]
            set without [::apart::wrdata::read [file join $ihp_directory [::apart::characterise::DataFile plain $drain]] $columns]
            foreach record $records column $columns {
                set top [expr {0.1 * [dict get $devices tt [dict get $record key] i_spec]}]
                foreach a [dict get $with $column] b [dict get $without $column] {
                    if {abs($b) >= 10e-12 && abs($b) <= $top} {
                        incr compared
                        set worst [expr {max($worst, abs($a / $b - 1.0))}]
                    }
                }
            }
        }
        list [expr {$compared > 1000}] [expr {$worst <= 1e-6 ? "ok" : "nominal currents moved by $worst"}]
    } -result {1 ok}

    # The model card draws delvto with sg13g2_lv_pmos_delvto_mm / sqrt(W L),
    # W and L in um, which moves ln I_s by delvto/(n U_T). Its draws of
    # width, length and mobility add to the fitted spread.
    test mismatch-7.4 {Delta I_s/I_s within 30 % of the card's threshold coefficient} -body {
        set card [file join [file dirname [dict get $ihp models library]] sg13g2_moslv_mismatch.lib]
        set channel [open $card]
        set text [read $channel]
        close $channel
        if {![regexp -line {^\.param\s+sg13g2_lv_pmos_delvto_mm\s*=\s*(\S+)} $text -> coefficient]} {
            error "$card has no sg13g2_lv_pmos_delvto_mm"
        }
        set devices [::apart::LoadTcl [file join $ihp_build devices.tcl] devices]
        set device [dict get $devices tt $ihp_model/8x0.25]
        set deltas [::apart::mismatch::deltas $device]
        set expected [expr {$coefficient / sqrt(8 * 0.25) / ([dict get $device n] * [dict get $device ut])}]
        set ratio [expr {[dict get $deltas relative_i_s] / $expected}]
        expr {abs($ratio - 1.0) < 0.3 ? "ok" : "Delta I_s/I_s [dict get $deltas relative_i_s] against $expected"}
    } -result ok

    test mismatch-7.5 {each repeated instance draws its own threshold, the same again under one seed and other ones under another} -body {
        lassign [ihp_draws seed1729 1729] nominal first
        lassign [ihp_draws again1729 1729] - again
        lassign [ihp_draws seed1730 1730] - other
        set common [llength [lmap value $first {expr {$value in $other ? $value : [continue]}}]]
        list [expr {$nominal == 0}] [llength [lsort -unique -real $first]] \
            [expr {$first eq $again}] $common
    } -result {1 40 1 0}

    # The card's coefficient over sqrt(W L) is 1.556 mV at 8/0.25 um.
    test mismatch-7.6 {the drawn thresholds scatter within 30 % of the card's coefficient} -body {
        lassign [ihp_draws seed1729 1729] - draws
        set spread [::apart::mismatch::spread $draws]
        expr {abs($spread / (0.0022 / sqrt(2.0)) - 1.0) < 0.3 ? "ok" : "draws $spread V"}
    } -result ok

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::mismatch
