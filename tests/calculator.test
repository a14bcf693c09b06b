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

    # static bench
    variable case_file [file join $root tests cases calculator.tcl]
    variable cases [::apart::calculator::cases $case_file 9]

    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_calculator_[pid]]
    file mkdir $scratch

    proc written {name lines} {
        variable scratch
        set path [file join $scratch $name]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    test calculator-2.1 {every pair is one case and every recognition set nine} -body {
        set sets [lsort -unique [lmap case $cases {dict get $case set}]]
        list [llength $cases] [llength [lmap case $cases {expr {[dict get $case set] eq "" ? 1 : [continue]}}]] \
            [llength $sets] [llength [lsort -unique [lmap case $cases {dict get $case name}]]]
    } -result {99 18 10 99}

    test calculator-2.2 {eq. 6 against a hand calculation: two pixels apart by 200 nA give 282.84 nA} -body {
        set pattern [lrepeat 9 100e-9]
        set template [lreplace [lreplace $pattern 2 2 300e-9] 7 7 300e-9]
        format %.2f [expr {[::apart::calculator::distance $pattern $template] * 1e9}]
    } -result 282.84

    test calculator-2.3 {the bench holds each case's reference distance: one flipped pixel reads 200 nA} -body {
        set text [::apart::calculator::static_bench $kit $design $cases cmd]
        set index [lsearch -exact [lmap case $cases {dict get $case name}] pixel_t1_p4]
        list [regexp -line "^let error = \\(low\\\[$index\\\] - 2e-07\\) \\* 1e9\$" $text] \
            [regexp -all -line {^echo error_na_} $text]
    } -result {1 99}

    test calculator-2.4 {a missing case file fails} -body {
        ::apart::calculator::cases [file join $scratch none.tcl] 9
    } -returnCodes error -match glob -result {case file * does not exist}

    test calculator-2.5 {a template of eight currents fails} -body {
        set path [written short.tcl [list \
            "set templates {t1 {[lrepeat 8 100e-9]}}" "set pairs {}" "set recognition {}"]]
        ::apart::calculator::cases $path 1
    } -returnCodes error -match glob -result {*template t1 is not 1 currents}

    test calculator-2.6 {a pair that names an unknown template fails} -body {
        set path [written unknown.tcl [list \
            "set templates {t1 {1e-7}}" \
            "set pairs {{name p pattern {1e-7} template t9}}" "set recognition {}"]]
        ::apart::calculator::cases $path 1
    } -returnCodes error -match glob -result {*pair p names no template of the file, t9}

    test calculator-2.7 {a file that runs a command other than set fails} -body {
        set path [written command.tcl [list "exec true" "set templates {}"]]
        ::apart::calculator::cases $path 1
    } -returnCodes error -match glob -result {*invalid command name "exec"*}

    # The bench's control part on a stand-in whose output current is set by
    # the case and rises by 100 nA per volt of the out pin, so that the two
    # out voltages read differently.
    proc stand_in {readings nearest {short 0} {creep 0}} {
        variable kit
        variable design
        set pattern [lrepeat 9 100e-9]
        set members {}
        foreach name {t1 t2 t3} k {0 1 2} {
            lappend members [dict create name s_$name pattern $pattern template [lreplace $pattern $k $k 300e-9] \
                set s template_name $name nearest $nearest]
        }
        set cases [linsert $members 0 [dict create name alone pattern $pattern template $pattern set {}]]
        set text [::apart::calculator::static_bench $kit $design $cases cmd]
        set points {}
        foreach reading $readings index {0 1 2 3} {
            lappend points $index ${reading}n
        }
        set loads [lmap pin {u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 ibias} {string cat "r$pin $pin 0 1k"}]
        set text [string map [list \
            "vdd vdd 0 {vdd}" "vdd vdd 0 1.2\nrsupply vdd 0 1meg" \
            "x1 vdd 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias edc" \
            "bread 0 out i=pwl(v(case), [join $points {, }]) + 100n * (v(out) - 0.2) + $creep * time\n[join $loads \n]"] $text]
        if {$short} {
            regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text line step stop
            set text [string map [list $line "tran $step [expr {$stop * 0.8}] 0 $step"] $text]
        }
        set deck [written stand_in.sp [list $text]]
        if {$short || $creep} {
            set code [catch {exec ngspice -b $deck 2>@1} log]
            return [list $code [regexp -line {^static bench: (the transient ended before its last case|a reading still moved by \S+ nA)} $log] \
                [regexp -line {^(error_na|idd_ua|nearest_errors) = } $log]]
        }
        set log [exec ngspice -b $deck 2>@1]
        set figures {}
        foreach name {error_na idd_ua nearest_errors} {
            if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
                return -code error "no $name in the stand-in's output"
            }
            lappend figures [format %.4g $value]
        }
        return $figures
    }

    test calculator-3.1 {the stand-in's nearest template is found at both out voltages, the worst error is the larger out pin's} -body {
        stand_in {10 250 230 260} t2
    } -result {100 1.2 0}

    test calculator-3.2 {a least reading at the first member against another nearest counts at both out voltages} -body {
        stand_in {10 150 230 260} t3
    } -result {100 1.2 2}

    test calculator-3.3 {a least reading at the last member against another nearest counts at both out voltages} -body {
        stand_in {10 250 230 150} t1
    } -result {90 1.2 2}

    test calculator-3.4 {a tie with the nearest template counts as a miss} -body {
        stand_in {10 250 230 230} t2
    } -result {90 1.2 2}

    test calculator-3.7 {readings 2 pA apart are no tie, and 0.5 pA apart are one} -body {
        list [lindex [stand_in {10 250 230 230.002} t2] 2] [lindex [stand_in {10 250 230 230.0005} t2] 2]
    } -result {0 2}

    test calculator-3.5 {the worst error is picked whichever case comes first} -body {
        list [lindex [stand_in {-300 250 230 260} t2] 0] [lindex [stand_in {10 250 230 60} t2] 0]
    } -result {300 140}

    # The settle bench on a stand-in whose output is the current into v1,
    # taken through a 100 ns lag. A step of 100 to 300 nA settles to 2 % in
    # 100 ns ln(200/6) = 351 ns, and one of 300 to 100 nA in 100 ns ln(100)
    # = 461 ns. The bench reads the last sample outside, which may lie one
    # 5 ns step and the 1 ns edge before the crossing.
    proc near {value expected} {
        expr {$value <= $expected && $value >= $expected - 7}
    }
    proc settle_stand_in {pattern templates} {
        variable kit
        variable design
        set round {}
        foreach template $templates k {1 2 3 4 5 6 7 8 9} {
            lappend round [dict create name s_t$k pattern $pattern template $template set s template_name t$k nearest t1]
        }
        set text [::apart::calculator::settle_bench $kit $design $round cmd]
        set loads [lmap pin {u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 ibias} {string cat "r$pin $pin 0 1k"}]
        set text [string map [list \
            "vdd vdd 0 {vdd}" "vdd vdd 0 1.2" \
            "x1 vdd 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias edc" \
            "elag drive 0 v1 0 1\nrlag drive lag 1k\nclag lag 0 100p\nbread 0 out i=v(lag) * 1e-3\n[join $loads \n]"] $text]
        set log [exec ngspice -b [written settle_stand_in.sp [list $text]] 2>@1]
        set figures {}
        foreach line [split $log \n] {
            if {[regexp {^(settling_ns\S*|deviation_na\S*) = (\S+)$} $line -> name value]} {
                lappend figures $name [expr {round($value)}]
            }
        }
        return $figures
    }

    variable first_pixel {300e-9 300e-9 100e-9 300e-9 100e-9 300e-9 100e-9 100e-9 100e-9}

    test calculator-4.1 {the settle bench's steps against the hand calculation of a 100 ns lag} -body {
        set pattern [lrepeat 9 200e-9]
        set templates [lmap value $first_pixel {lreplace [lrepeat 9 100e-9] 0 0 $value}]
        set figures [settle_stand_in $pattern $templates]
        list [near [dict get $figures settling_ns_s_t1] 351] [dict get $figures settling_ns_s_t2] \
            [near [dict get $figures settling_ns_s_t3] 461] \
            [expr {[dict get $figures settling_ns] == [dict get $figures settling_ns_s_t3]}]
    } -result {1 0 1 1}

    # The templates with 100 nA on v1 equal the pattern here, so only the up
    # steps count.
    test calculator-4.2 {a step whose distance is zero prints its deviation and is left out of the worst} -body {
        set templates [lmap value $first_pixel {lreplace [lrepeat 9 100e-9] 0 0 $value}]
        set pattern [lindex $templates 2]
        set figures [settle_stand_in $pattern $templates]
        list [dict exists $figures settling_ns_s_t3] [expr {abs([dict get $figures deviation_na_s_t3] - 200) <= 2}] \
            [near [dict get $figures settling_ns] 351]
    } -result {0 1 1}

    # The vdd bench on a stand-in whose reading moves linearly with vdd by
    # a slope of its own for each case.
    proc vdd_stand_in {slopes} {
        variable kit
        variable design
        set pattern [lrepeat 9 100e-9]
        set cases {}
        foreach name $::apart::calculator::vdd_cases k {0 1 2} {
            lappend cases [dict create name $name pattern $pattern template [lreplace $pattern $k $k 300e-9] set {}]
        }
        set text [::apart::calculator::vdd_bench $kit $design $cases cmd]
        set loads [lmap pin {u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 ibias} {string cat "r$pin $pin 0 1k"}]
        set slope [join [lmap value $slopes index {0 1 2} {string cat "$index, ${value}n"}] {, }]
        set text [string map [list \
            "vdd vdd level {vdd}" ".param vdd=1.2\nvdd vdd level {vdd}\nrsupply vdd 0 1meg" \
            "x1 vdd 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias edc" \
            "bread 0 out i=200n + pwl(v(case), $slope) * (v(vdd) - 1.2)\n[join $loads \n]"] $text]
        set log [exec ngspice -b [written vdd_stand_in.sp [list $text]] 2>@1]
        if {![regexp -line {^shift_pct = (\S+)$} $log -> value]} {
            return -code error "no shift_pct in the stand-in's output"
        }
        format %.3f $value
    }

    test calculator-4.3 {the vdd bench's shift against a hand calculation: 40 nA/V over 0.1 V of 200 nA is 2 %} -body {
        vdd_stand_in {0 40 -10}
    } -result 2.000

    test calculator-4.4 {the largest shift is picked in either order} -body {
        list [vdd_stand_in {-41 10 20}] [vdd_stand_in {10 20 -39}]
    } -result {2.050 1.950}

    test calculator-4.5 {a vdd case of zero distance fails} -body {
        set pattern [lrepeat 9 100e-9]
        set cases [lmap name $::apart::calculator::vdd_cases {dict create name $name pattern $pattern template $pattern set {}}]
        ::apart::calculator::vdd_bench $kit $design $cases cmd
    } -returnCodes error -result {case full_scale of the vdd bench has a distance of zero}

    test calculator-3.6 {a transient that ends before its last case fails the run and gives no figure} -body {
        stand_in {10 250 230 260} t2 1
    } -result {1 1 0}

    # A creep of 5e-7 A/s moves a reading by 0.05 nA in 100 us of hold.
    test calculator-3.8 {a reading that still moves by 0.055 nA over the hold's end fails the run, and one of 0.045 nA does not} -body {
        list [stand_in {10 250 230 260} t2 0 5.5e-7] [lrange [stand_in {10 250 230 260} t2 0 4.5e-7] 1 2]
    } -result {{1 1 0} {0 1}}

    test calculator-4.7 {a transient of the settle bench's finals that ends short fails the run} -body {
        set pattern [lrepeat 9 200e-9]
        set templates [lmap value $first_pixel {lreplace [lrepeat 9 100e-9] 0 0 $value}]
        set round {}
        foreach template $templates k {1 2 3 4 5 6 7 8 9} {
            lappend round [dict create name s_t$k pattern $pattern template $template set s template_name t$k nearest t1]
        }
        set text [::apart::calculator::settle_bench $kit $design $round cmd]
        regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text line step stop
        set text [string map [list $line "tran $step [expr {$stop * 0.8}] 0 $step" "vdd vdd 0 {vdd}" "vdd vdd 0 1.2" \
            "x1 vdd 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias edc" \
            "bread 0 out i=100n\n[join [lmap pin {u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 ibias} {string cat "r$pin $pin 0 1k"}] \n]"] $text]
        set code [catch {exec ngspice -b [written settle_short.sp [list $text]] 2>@1} log]
        list $code [regexp -line {^settle bench: the transient of finals ended before its last case} $log] [regexp -line {^settling_ns = } $log]
    } -result {1 1 0}

    # the ripple stand-in on a stand-in output of 200 nA that moves by 2 %
    # per 10 mV of vdd
    test calculator-4.6 {the ripple stand-in reads 6 % at both frequencies for a 2 % per 10 mV output} -body {
        set text [::apart::calculator::ripple_sine_bench $kit $design $cases cmd]
        set loads [lmap pin {u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 ibias} {string cat "r$pin $pin 0 1k"}]
        set text [string map [list "{vdd}" 1.2 \
            "x1 vdd 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 v1 v2 v3 v4 v5 v6 v7 v8 v9 out ibias edc" \
            "rsupply vdd 0 1meg\nbread 0 out i=200n * (1 + 2 * (v(vdd) - 1.2))\n[join $loads \n]"] $text]
        set log [exec ngspice -b [written ripple_stand_in.sp [list $text]] 2>@1]
        lmap name {disturbance_1mhz_pct disturbance_20mhz_pct} {
            if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
                return -code error "no $name in the stand-in's output"
            }
            format %.1f $value
        }
    } -result {6.0 6.0}

    # per-unit tables
    test calculator-5.1 {the unit's own tables give nine instances of sqdiv and no other subcircuit} -body {
        set unit [dict create cell sqdiv ports {vdd vss u v d out ibias} devices {{MP pfet {fp fgp vdd vdd} {w 8 l 0.25} core}}]
        set path [file join $scratch edc.spice]
        ::apart::calculator::write $kit $design $unit $path cmd 1
        set text [read [set channel [open $path]]][close $channel]
        list [regexp -all -line {^\.subckt } $text] [regexp -all -line {^XU\d [^\n]* sqdiv$} $text] [lindex [split $text \n] 0]
    } -result {1 9 {* generated by lib/apart/netlist.tcl; rebuild with: cmd}}

    test calculator-5.2 {a unit whose table differs gets its own subcircuit} -body {
        set unit [dict create cell sqdiv ports {vdd vss u v d out ibias} devices {{MP pfet {fp fgp vdd vdd} {w 8 l 0.25} core}}]
        set saved [info body ::apart::calculator::unit_tables]
        proc ::apart::calculator::unit_tables {kit unit} {
            set tables [lrepeat 9 $unit]
            lset tables 2 [dict replace $unit devices [lrepeat 2 [lindex [dict get $unit devices] 0]]]
            return $tables
        }
        set path [file join $scratch edc_u3.spice]
        try {
            ::apart::calculator::write $kit $design $unit $path cmd 1
        } finally {
            proc ::apart::calculator::unit_tables {kit unit} $saved
        }
        set text [read [set channel [open $path]]][close $channel]
        list [regexp -line {^\.subckt sqdiv_u3 vdd vss u v d out ibias$} $text] [regexp -all -line {^XMP(_2)? } $text] \
            [regexp -line {^XU3 vdd vss u3 v3 d3 sum b3 sqdiv_u3$} $text] [regexp -all -line {^XU\d [^\n]* sqdiv$} $text]
    } -result {1 2 1 8}

    test calculator-5.3 {the calculator alone stops without a sizing file} -body {
        set saved [pwd]
        cd $scratch
        try {
            ::apart::calculator_main [file join $root kits sky130.tcl]
        } finally {
            cd $saved
        }
    } -returnCodes error -match glob -result {no sizing file build/sky130/sizing.tcl: run bin/apart *}

    # divisor loop
    test calculator-6.1 {the broken loop moves the ten copies' gates to dpb and keeps the diode's on dp} -body {
        set text [::apart::calculator::broken $kit $design ".subckt sqdiv vdd vss u v d out ibias\n.ends sqdiv" 1]
        list [regexp -all -line {^XMC?P(D\d|O)(_\d+)? \S+ dpb } $text] \
            [regexp -all -line {^XMC?PD(_\d+)? \S+ dp } $text] \
            [regexp {\nvprobe dp dpb dc 0 ac 0\niprobe 0 dp dc 0 ac 0\n\.ends edc$} $text] \
            [string match ".subckt sqdiv *" $text]
    } -result {160 16 1 1}

    test calculator-6.2 {a divisor copy whose gate is not on dp fails} -body {
        set saved [info body ::apart::calculator::geometry]
        proc ::apart::calculator::geometry {kit design {cells {}}} \
            [string map {"Composite PO pref dp out" "Composite PO pref bp out"} $saved]
        try {
            ::apart::calculator::broken $kit $design "" 1
        } finally {
            proc ::apart::calculator::geometry {kit design {cells {}}} $saved
        }
    } -returnCodes error -result {divisor copy MPO has its gate on bp, not dp}

    # Rows that fall through one twice, at phases of -29 and -111 degrees
    # by interpolation, in both orders.
    test calculator-6.3 {the least phase margin over the falls through one, in either order} -body {
        set steep {{1e4 1.5 -100} {2e4 0.5 -130}}
        set gentle {{1e5 1.2 -20} {2e5 0.8 -40}}
        lmap rows [list [concat {{1e3 0.9 -10}} $gentle $steep] [concat {{1e3 0.9 -10}} $steep $gentle]] {
            lassign [::apart::simulate::crossing_margin $rows] frequency margin
            set index [lsearch -exact $rows [lindex $steep 0]]
            list [expr {$frequency > [lindex $rows $index 0] && $frequency < [lindex $rows $index+1 0]}] \
                [format %.1f $margin]
        }
    } -result {{1 68.9} {1 68.9}}

    test calculator-6.4 {a return ratio that never exceeds one has no crossing} -body {
        ::apart::simulate::crossing_margin {{1e3 0.96 -1} {1e5 0.8 -66} {1e6 0.07 -295}}
    } -result {}

    # one loop result with the figures given and the others well inside
    proc loop_result {args} {
        set values [dict merge [dict create reading 600e-9 reference 600e-9 phase {} gain {4e5 10.0} peak 0.96] $args]
        ::apart::calculator::loop_checks [dict create tt [dict create full_scale $values]]
    }
    proc passes {checked} {
        lmap item [lindex $checked 0] {list [dict get $item figure] [dict get $item pass]}
    }

    test calculator-6.5 {each divisor loop limit with a case just inside and one just past it} -body {
        list [passes [loop_result reading 541e-9 gain {4e5 6.1} phase {1e4 60.1}]] \
            [passes [loop_result reading 659e-9 gain {4e5 5.9} phase {1e4 59.9}]] \
            [passes [loop_result reading 539e-9]]
    } -result {{{state_miss 1} {gain_margin_db 1} {phase_margin_deg 1}} {{state_miss 1} {gain_margin_db 0} {phase_margin_deg 0}} {{state_miss 0} {gain_margin_db 1}}}

    test calculator-6.9 {a divisor loop figure past its limit stops the run and names it} -body {
        ::apart::Assert calculator [lindex [loop_result gain {4e5 5.9}] 0]
    } -returnCodes error -result {calculator assertion failed: full_scale at tt: gain_margin_db = 5.9 against min 6}

    test calculator-6.6 {a loop without a crossover reports the peak of its return ratio} -body {
        string match "*no crossover, the return ratio peaks at 0.957, gain margin 10.0 dB at 4e+05 Hz" \
            [lindex [loop_result peak 0.9568] 1]
    } -result 1

    test calculator-6.7 {a loop deck's missing or garbled reading fails} -body {
        set path [file join $scratch reading.txt]
        set channel [open $path w]
        puts $channel "reading nan"
        close $channel
        list [catch {::apart::calculator::LoopReading $path} message] $message \
            [catch {::apart::calculator::LoopReading [file join $scratch none.txt]}]
    } -match glob -result {1 {*: no reading in "reading nan"} 1}

    # At a nonzero distance the units return I_D^2/(I_D + I_0) in all, so
    # the return ratio at low frequency is I_D/(I_D + I_0), 0.980 at 600 nA
    # with the floor of 12.5 nA, with the phase of negative feedback.
    test calculator-6.8 {the divisor loop at tt on the full-scale case against I_D/(I_D + I_0) at 1 kHz} -body {
        set rows [::apart::simulate::parse_loop_gain [file join $root build sky130 calculator divisor_tt_full_scale.txt]]
        lassign [lindex $rows 0] frequency magnitude phase
        set floor [expr {[dict get $design ibias] / $::apart::calculator::bias_units}]
        set expected [expr {600e-9 / (600e-9 + $floor)}]
        list [expr {$frequency == 1e3}] [expr {abs($magnitude / $expected - 1) < 0.05}] [expr {abs($phase) < 10}]
    } -result {1 1 1}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::calculator
