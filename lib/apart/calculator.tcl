namespace eval ::apart::calculator {
    # units of the summing diode, each carrying a share of I_D
    variable sum_units 4

    # PMOS units of each divisor copy and of the output copy
    variable copy_units 8

    # PMOS units of the bias diode; one of them makes a floor of ibias/4
    variable bias_units 4

    # the cases of the static bench, relative to the project's root
    variable case_file tests/cases/calculator.tcl

    # the sequencer's recall period, the scanning ahead of the measured
    # round, and the out pin of the settle bench
    variable recall 1e-6
    variable scan 20e-6
    variable settle_out 0.4

    # the vdd bench's cases, at 600, 200 and 447 nA
    variable vdd_cases {full_scale pixel_t1_p4 noisy_t1_p7_t5}

    # the ripple stand-in's case, at 200 nA, and its sine on vdd
    variable ripple_case pixel_t1_p4
    variable ripple_amplitude 0.03
}

# The calculator's geometry table. Nine units drive one summing node, whose
# composite NMOS diode holds it within the out pin's range and mirrors I_D
# into a PMOS diode. Ten PMOS copies of that diode feed the nine divisor
# pins and the output. The ibias pin is mirrored into a PMOS diode whose
# copies give each unit its bias and each divisor pin the floor I_0 of
# ibias/4. The units are instances of the unit's subcircuit sqdiv, or of
# the cells named in order by cells.
proc ::apart::calculator::geometry {kit design {cells {}}} {
    variable sum_units
    variable copy_units
    variable bias_units
    set models [dict get $kit devices]
    set records {}
    set count [dict get $kit templates]
    set pixels [lmap k [Range $count] {string cat u$k}]
    set templates [lmap k [Range $count] {string cat v$k}]

    # units
    foreach k [Range $count] {
        set cell [expr {[llength $cells] ? [lindex $cells $k-1] : "sqdiv"}]
        ::apart::unit::Add U$k $cell [list vdd vss u$k v$k d$k sum b$k] {} units
    }

    # summing node and the divisor copies
    ::apart::unit::Composite S static sum sum $sum_units summing
    ::apart::unit::Composite SP static sum dp $sum_units summing
    ::apart::unit::Composite PD pref dp dp $copy_units divisor
    foreach k [Range $count] {
        ::apart::unit::Composite PD$k pref dp d$k $copy_units divisor
    }
    ::apart::unit::Composite PO pref dp out $copy_units divisor

    # bias and floor
    ::apart::unit::Composite BI static ibias ibias 1 bias
    ::apart::unit::Composite BP static ibias bp 1 bias
    ::apart::unit::Composite PB pref bp bp $bias_units bias
    foreach k [Range $count] {
        ::apart::unit::Composite PB$k pref bp b$k $bias_units bias
        ::apart::unit::Composite PF$k pref bp d$k 1 floor
    }

    dict create cell edc ports [concat vdd vss $pixels $templates out ibias] devices $records
}

# The per-unit geometry tables, one for each of the calculator's units, all
# the unit's own.
proc ::apart::calculator::unit_tables {kit unit} {
    set tables {}
    foreach k [Range [dict get $kit templates]] {
        lappend tables $unit
    }
    return $tables
}

# The calculator's netlist from the unit's geometry. A unit whose table is
# not the unit's own gets a subcircuit sqdiv_uK of its own.
proc ::apart::calculator::write {kit design unit path command scale} {
    set cells {}
    set own {}
    set k 0
    foreach table [unit_tables $kit $unit] {
        incr k
        if {$table eq $unit} {
            lappend cells sqdiv
            continue
        }
        lappend cells sqdiv_u$k
        lappend own [dict replace $table cell sqdiv_u$k]
    }
    ::apart::netlist::write [geometry $kit $design $cells] $path $command $scale $own
}

# The static cases from a case file of set commands: every pair, and every
# recognition set as its pattern against each template in turn. A safe
# interpreter that keeps only set reads the file.
proc ::apart::calculator::cases {path count} {
    if {![file isfile $path]} {
        return -code error "case file $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set interpreter [interp create -safe]
    try {
        foreach command [$interpreter eval {info commands}] {
            if {$command ne "set"} {
                $interpreter hide $command
            }
        }
        if {[catch {$interpreter eval $text} message]} {
            return -code error "case file $path: $message"
        }
        foreach name {templates pairs recognition} {
            if {[catch {$interpreter eval [list set $name]} value]} {
                return -code error "case file $path has no $name"
            }
            set $name $value
        }
    } finally {
        interp delete $interpreter
    }

    if {[catch {dict size $templates} size] || $size != $count} {
        return -code error "case file $path: templates is not $count named patterns"
    }
    dict for {name pattern} $templates {
        Pattern $path "template $name" $pattern $count
    }

    set result {}
    foreach entry $pairs {
        if {[catch {dict get $entry name} name] || [catch {Pattern $path "pair $name" [dict get $entry pattern] $count} pattern]} {
            return -code error "case file $path: a pair without a name or a pattern: $entry"
        }
        if {[dict exists $entry template]} {
            set key [dict get $entry template]
            if {![dict exists $templates $key]} {
                return -code error "case file $path: pair $name names no template of the file, $key"
            }
            set template [dict get $templates $key]
        } elseif {[dict exists $entry reference]} {
            set template [Pattern $path "pair $name" [dict get $entry reference] $count]
        } else {
            return -code error "case file $path: pair $name has neither a template nor a reference"
        }
        lappend result [dict create name $name pattern $pattern template $template set {}]
    }
    foreach entry $recognition {
        if {[catch {dict get $entry name} name] || [catch {Pattern $path "set $name" [dict get $entry pattern] $count} pattern]
                || [catch {dict get $entry nearest} nearest] || ![dict exists $templates $nearest]} {
            return -code error "case file $path: a recognition set without a name, a pattern or a nearest template of the file: $entry"
        }
        dict for {key template} $templates {
            lappend result [dict create name ${name}_$key pattern $pattern template $template \
                set $name template_name $key nearest $nearest]
        }
    }
    return $result
}

proc ::apart::calculator::Pattern {path what pattern count} {
    if {[catch {llength $pattern} length] || $length != $count} {
        return -code error "case file $path: $what is not $count currents"
    }
    foreach value $pattern {
        if {![string is double -strict $value] || $value < 0} {
            return -code error "case file $path: $what holds $value, which is not a current"
        }
    }
    return $pattern
}

# the calculator's benches beside the unit's
proc ::apart::calculator::write_benches {kit design directory command} {
    variable case_file
    set cases [cases $case_file [dict get $kit templates]]
    file mkdir $directory
    foreach name {static settle vdd ripple_sine} {
        set channel [open [file join $directory $name.sp] w]
        puts $channel [${name}_bench $kit $design $cases $command]
        close $channel
    }
}

# eq. 6 of the calculator paper
proc ::apart::calculator::distance {pattern template} {
    set sum 0.0
    foreach u $pattern v $template {
        set sum [expr {$sum + ($u - $v) * ($u - $v)}]
    }
    expr {sqrt($sum)}
}

# The static bench. Each case is one point of a DC sweep of vcase, whose
# value selects every input current through a piecewise-linear source, so
# that one deck and one model load serve every case. Each point still
# starts Newton from the point before, and where several pixels change it
# falls back on gmin stepping, which takes about 25 s at tt. The sweep is
# made with the out pin at both ends of its range, and the worse reading
# counts.
proc ::apart::calculator::static_bench {kit design cases command} {
    set count [dict get $kit templates]
    set last [expr {[llength $cases] - 1}]
    set full [expr {[dict get $kit divisor_current max] * 1e9}]
    set lines [list "* static bench of the nine-unit calculator, generated by lib/apart/calculator.tcl; rebuild with: $command" \
        "vdd vdd 0 {vdd}" "vsource source 0 1.8" "vcase case 0 0" \
        [Instance $count]]

    # one source per pin, with its current at every case
    lappend lines {*}[CaseSources $cases $count]
    lappend lines "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 0.2"

    lappend lines ".control" "set num_threads=1" \
        "dc vcase 0 $last 1" "let low = i(vout)" "let low_supply = -i(vdd)" \
        "alter vout dc = 0.6" \
        "dc vcase 0 $last 1" "let high = i(vout)" "let high_supply = -i(vdd)" \
        "let low = dc1.low" "let low_supply = dc1.low_supply" \
        "if length(low) ne [llength $cases] or length(high) ne [llength $cases]" \
        "echo static bench: a sweep ended before its last case" "quit 1" "end" \
        "let worst = 0" "let supply = vecmax(low_supply)" \
        "if vecmax(high_supply) > supply" "let supply = vecmax(high_supply)" "end"

    # every case's deviation, the worse of the two out voltages
    set index 0
    foreach case $cases {
        set reference [format %.6g [distance [dict get $case pattern] [dict get $case template]]]
        lappend lines "let error = (low\[$index\] - $reference) * 1e9" \
            "let other = (high\[$index\] - $reference) * 1e9" \
            "if abs(other) > abs(error)" "let error = other" "end" \
            "echo error_na_[dict get $case name] = \$&error" \
            "if abs(error) > worst" "let worst = abs(error)" "end"
        incr index
    }

    # The nearest template of each recognition set at each out voltage. A
    # reading equal to the least of another template counts as a miss.
    lappend lines "let nearest_errors = 0"
    set sets {}
    set index 0
    foreach case $cases {
        if {[dict get $case set] ne ""} {
            dict lappend sets [dict get $case set] [list $index [dict get $case template_name] [dict get $case nearest]]
        }
        incr index
    }
    dict for {name members} $sets {
        set expected [lindex $members 0 2]
        foreach reading {low high} {
            set first [lindex $members 0 0]
            lappend lines "let least = $reading\[$first\]" "let pick = $first"
            foreach member [lrange $members 1 end] {
                set at [lindex $member 0]
                lappend lines "if $reading\[$at\] < least" "let least = $reading\[$at\]" "let pick = $at" "end"
            }
            lappend lines "let ties = 0"
            foreach member $members {
                lappend lines "if $reading\[[lindex $member 0]\] eq least" "let ties = ties + 1" "end"
            }
            set right [lindex $members [lsearch -index 1 $members $expected] 0]
            lappend lines "if pick ne $right or ties > 1" "let nearest_errors = nearest_errors + 1" "end"
        }
    }

    lappend lines "let error_pct = worst / [format %.6g [expr {$full / 100.0}]]" \
        "let idd_ua = supply * 1e6" \
        "echo error_na = \$&worst" "echo error_pct = \$&error_pct" \
        "echo idd_ua = \$&idd_ua" "echo nearest_errors = \$&nearest_errors" \
        ".endc" ".end"
    join $lines \n
}

# The settle bench. The first recognition set's pattern is held while the
# templates are recalled one per microsecond, for at least 20 us of
# continuous scanning and then for one measured round. Each step's final
# value is the static operating point of its case, from a DC sweep over the
# round's cases. A step whose final distance is zero is printed under its
# own name and left out of settling_ns. The largest time step of 5 ns
# resolves the 600 ns row; at 1 ns the 36 us transient took more than 30
# CPU-minutes at tt.
proc ::apart::calculator::settle_bench {kit design cases command} {
    variable recall
    variable scan
    variable settle_out
    set count [dict get $kit templates]
    set names [lmap case $cases {expr {[dict get $case set] ne "" ? [dict get $case set] : [continue]}}]
    if {![llength $names]} {
        return -code error "the cases hold no recognition set for the settle bench"
    }
    set name [lindex $names 0]
    set round [lmap case $cases {expr {[dict get $case set] eq $name ? $case : [continue]}}]
    set steps [llength $round]
    set rounds [expr {int(ceil($scan / ($steps * $recall)))}]
    set start [expr {$rounds * $steps * $recall}]
    set stop [expr {$start + $steps * $recall}]
    set edge 1e-9

    set lines [list "* settle bench of the nine-unit calculator, generated by lib/apart/calculator.tcl; rebuild with: $command" \
        "vdd vdd 0 {vdd}" "vsource source 0 1.8" \
        [Instance $count]]

    # The pattern's pins are constant. Each template pin follows the
    # recalls in time for the transient, and the case index for the DC
    # sweep, which sets vselect to 1.
    set pattern [dict get [lindex $round 0] pattern]
    foreach k [Range $count] {
        lappend lines "iu$k source u$k [format %.6g [lindex $pattern $k-1]]"
    }
    foreach k [Range $count] {
        set wave {}
        set time 0.0
        for {set r 0} {$r <= $rounds} {incr r} {
            foreach case $round {
                set value [format %.6g [lindex [dict get $case template] $k-1]]
                if {$time == 0.0} {
                    lappend wave 0 $value
                } else {
                    lappend wave [format %.6g [expr {$time + $edge}]] $value
                }
                set time [expr {$time + $recall}]
                lappend wave [format %.6g $time] $value
            }
        }
        set points {}
        set index 0
        foreach case $round {
            lappend points $index [format %.6g [lindex [dict get $case template] $k-1]]
            incr index
        }
        lappend lines "bv$k source v$k i=v(select) * pwl(v(case), [join $points {, }]) + (1 - v(select)) * v(wave$k)" \
            "vwave$k wave$k 0 pwl([join $wave { }])"
    }
    lappend lines "vcase case 0 0" "vselect select 0 0" \
        "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 $settle_out"

    lappend lines ".control" "set num_threads=1" \
        "alter vselect dc = 1" "dc vcase 0 [expr {$steps - 1}] 1" "let finals = i(vout)" \
        "if length(finals) ne $steps" "echo settle bench: the sweep of finals ended before its last case" "quit 1" "end" \
        "alter vselect dc = 0" \
        "tran 5n [format %.6g $stop] [format %.6g [expr {$start - $recall}]]" \
        "let output = i(vout)" "let settling_ns = 0"
    set index 0
    foreach case $round {
        set at [expr {$start + $index * $recall}]
        set from [format %.6g [expr {$at + $edge}]]
        set to [format %.6g [expr {$at + $recall}]]
        set label [dict get $case name]
        lappend lines "let final = dc1.finals\[$index\]" \
            "let outside = (abs(output - final) gt 0.02 * abs(final)) * (time gt $from) * (time lt $to)" \
            "let last = vecmax(outside * time)" \
            "let settled = (last gt 0) * (last - $from) * 1e9"
        if {[distance $pattern [dict get $case template]] > 0} {
            lappend lines "echo settling_ns_$label = \$&settled" \
                "if settled > settling_ns" "let settling_ns = settled" "end"
        } else {
            lappend lines "let deviation = vecmax(abs(output - final) * (time gt $from) * (time lt $to)) * 1e9" \
                "echo deviation_na_$label = \$&deviation"
        }
        incr index
    }
    lappend lines "echo settling_ns = \$&settling_ns" ".endc" ".end"
    join $lines \n
}

# The vdd bench: a DC sweep of the supply over the kit's range on three
# cases of nonzero distance, each reading against its value at the nominal
# supply.
proc ::apart::calculator::vdd_bench {kit design cases command} {
    variable vdd_cases
    set count [dict get $kit templates]
    set supply [dict get $kit supply]
    set chosen {}
    foreach name $vdd_cases {
        set index [lsearch -exact [lmap case $cases {dict get $case name}] $name]
        if {$index < 0} {
            return -code error "the cases hold no case $name for the vdd bench"
        }
        set case [lindex $cases $index]
        if {[distance [dict get $case pattern] [dict get $case template]] == 0} {
            return -code error "case $name of the vdd bench has a distance of zero"
        }
        lappend chosen $case
    }

    set lines [list "* vdd bench of the nine-unit calculator, generated by lib/apart/calculator.tcl; rebuild with: $command" \
        "vdd vdd 0 {vdd}" "vsource source 0 1.8" "vcase case 0 0" \
        [Instance $count]]
    lappend lines {*}[CaseSources $chosen $count]
    lappend lines "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 0.4"

    # the sweep's points at min, nominal and max are exact
    set low [dict get $supply min]
    set high [dict get $supply max]
    set nominal [dict get $supply nominal]
    set step 0.05
    set middle [expr {round(($nominal - $low) / $step)}]
    # each sweep leaves its shift in its own plot, dc1 to dc3
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach case $chosen {
        lappend lines "alter vcase dc = $index" "dc vdd $low $high $step" \
            "let reading = i(vout)" \
            "let shift = vecmax(abs(reading - reading\[$middle\])) / abs(reading\[$middle\]) * 100" \
            "echo shift_pct_[dict get $case name] = \$&shift"
        incr index
    }
    lappend lines "let shift_pct = dc1.shift"
    for {set plot 2} {$plot <= $index} {incr plot} {
        lappend lines "if dc$plot.shift > shift_pct" "let shift_pct = dc$plot.shift" "end"
    }
    lappend lines "echo shift_pct = \$&shift_pct" ".endc" ".end"
    join $lines \n
}

# The stand-in for the ripple rows until the aggressor bench exists: a
# sine of 30 mV on vdd at 1 MHz and then at 20 MHz, on one case, each
# reading against the operating point without ripple. The first period of
# each sine is left out.
proc ::apart::calculator::ripple_sine_bench {kit design cases command} {
    variable ripple_case
    variable ripple_amplitude
    set count [dict get $kit templates]
    set index [lsearch -exact [lmap case $cases {dict get $case name}] $ripple_case]
    if {$index < 0} {
        return -code error "the cases hold no case $ripple_case for the ripple stand-in"
    }
    set case [lindex $cases $index]
    set lines [list "* ripple stand-in of the nine-unit calculator, generated by lib/apart/calculator.tcl; rebuild with: $command" \
        "vdd vdd ripple {vdd}" "vslow ripple fast sin(0 [format %.6g $ripple_amplitude] 1meg)" "vfast fast 0 sin(0 0 20meg)" \
        "vsource source 0 1.8" \
        [Instance $count]]
    foreach side {u v} key {pattern template} {
        foreach k [Range $count] {
            lappend lines "i$side$k source $side$k [format %.6g [lindex [dict get $case $key] $k-1]]"
        }
    }
    lappend lines "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 0.4"

    set amplitude [format %.6g $ripple_amplitude]
    lappend lines ".control" "set num_threads=1" \
        "op" "let quiet = i(vout)" \
        "tran 1n 6u" "let output = i(vout)" \
        "let disturbance = vecmax(abs(output - op1.quiet) * (time gt 1u)) / abs(op1.quiet) * 100" \
        "echo disturbance_1mhz_pct = \$&disturbance" \
        "alter @vslow\[sin\] = \[ 0 0 1meg \]" "alter @vfast\[sin\] = \[ 0 $amplitude 20meg \]" \
        "tran 0.2n 1u" "let output = i(vout)" \
        "let disturbance = vecmax(abs(output - op1.quiet) * (time gt 50n)) / abs(op1.quiet) * 100" \
        "echo disturbance_20mhz_pct = \$&disturbance" \
        ".endc" ".end"
    join $lines \n
}

# the input sources of a sweep over cases, each pin's current a
# piecewise-linear function of the case index on node case
proc ::apart::calculator::CaseSources {cases count} {
    set lines {}
    foreach side {u v} key {pattern template} {
        foreach k [Range $count] {
            set points {}
            set index 0
            foreach case $cases {
                lappend points $index [format %.6g [lindex [dict get $case $key] $k-1]]
                incr index
            }
            lappend lines "b$side$k source $side$k i=pwl(v(case), [join $points {, }])"
        }
    }
    return $lines
}

proc ::apart::calculator::Instance {count} {
    return "x1 vdd 0 [join [lmap k [Range $count] {string cat u$k}]] [join [lmap k [Range $count] {string cat v$k}]] out ibias edc"
}

proc ::apart::calculator::Range {count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result $k
    }
    return $result
}

package provide apart::calculator 0.1
