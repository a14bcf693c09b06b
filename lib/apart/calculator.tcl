namespace eval ::apart::calculator {
    # units of the summing diode, each carrying a share of I_D
    variable sum_units 4

    # PMOS units of each divisor copy and of the output copy
    variable copy_units 8

    # PMOS units of the bias diode; one of them makes a floor of ibias/4
    variable bias_units 4

    # the cases of the static bench, relative to the project's root
    variable case_file tests/cases/calculator.tcl

    # The static bench's slot for each case, the ramp of its inputs at the
    # slot's start, the longest time step, and the drift that a reading may
    # show over the last part of its hold. ngspice in HSPICE compatibility
    # mode, which signoff sets for SKY130, solves a whole operating point
    # with gmin stepping at every point of a DC sweep, about 25 s at tt,
    # while a transient starts each step from the one before. A case of
    # zero distance after a large one recovers over some hundreds of
    # microseconds, which sets the slot.
    variable static_slot 500e-6
    variable static_ramp 10e-6
    variable static_step 100e-6
    variable static_check 100e-6
    variable static_drift 0.05e-9

    # Readings closer than ngspice's current tolerance are a tie. Two equal
    # currents read at different times of a transient differ by the residue
    # of their last Newton iterations.
    variable tie 1e-12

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

    # The divisor loop's case and its out pin. The return ratio at low
    # frequency is I_D/(I_D + I_0), largest at full scale. An operating
    # point that misses eq. 6 by more than state_tolerance of the distance
    # is taken for another state, whose margins say nothing.
    variable loop_cases {full_scale}
    variable loop_out 0.4
    variable state_tolerance 0.1
}

# the floor I_0 that each divisor pin carries beside I_D
proc ::apart::calculator::floor {design} {
    variable bias_units
    expr {[dict get $design ibias] / double($bias_units)}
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

# The static bench. One transient steps through the cases with the out
# pin at 0.2 V and then back through them at 0.6 V, and the worse reading
# counts. Each case's slot ramps every input current from the case before
# and then holds it, and its reading is taken at the slot's end. Gear
# integration with steps of up to static_step carries each case to its
# operating point.
proc ::apart::calculator::static_bench {kit design cases command} {
    variable tie
    variable static_slot
    set count [dict get $kit templates]
    set last [expr {[llength $cases] - 1}]
    set full [expr {[dict get $kit divisor_current max] * 1e9}]

    # The slots visit the cases in order at 0.2 V, hold the last case while
    # the out pin moves to 0.6 V, and visit them again in reverse.
    set visits {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend visits [list $k 0.2]
    }
    lappend visits [list $last 0.6]
    for {set k $last} {$k >= 0} {incr k -1} {
        lappend visits [list $k 0.6]
    }
    lassign [Slots $visits] case_points out_points stop

    set lines [list "* static bench of the nine-unit calculator, generated by lib/apart/calculator.tcl; rebuild with: $command" \
        "vdd vdd 0 {vdd}" "vsource source 0 1.8" "vcase case 0 pwl([join $case_points])" \
        [Instance $count]]

    # one source per pin, with its current at every case
    lappend lines {*}[CaseSources $cases $count]
    lappend lines "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 pwl([join $out_points])"

    lappend lines ".control" "set num_threads=1" {*}[QuasiStatic $stop "static bench: the transient"]

    # each case's reading at both out voltages, its supply and its drift
    # over the end of the hold
    set first [expr {$last + 2}]
    foreach reading {low high} {
        lappend lines "let $reading = vector([llength $cases])" "let ${reading}_supply = vector([llength $cases])"
    }
    lappend lines "let drift = 0"
    for {set k 0} {$k <= $last} {incr k} {
        foreach reading {low high} slot [list $k [expr {$first + $last - $k}]] {
            set at [expr {($slot + 1) * $static_slot}]
            lappend lines {*}[Held ${reading}_$k $at] \
                "meas tran ${reading}_supply_$k find i(vdd) at=[format %.6g $at]" \
                "let $reading\[$k\] = ${reading}_$k" "let ${reading}_supply\[$k\] = -${reading}_supply_$k"
        }
    }
    lappend lines {*}[Drift "static bench: a reading"] \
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
    # reading of another template within the tie tolerance of the least
    # counts as a miss.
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
                lappend lines "if abs($reading\[[lindex $member 0]\] - least) le $tie" "let ties = ties + 1" "end"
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
    variable static_slot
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
    # recalls in time for the transient, and the case index for the
    # transient of finals, which sets vselect to 1.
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
    set visits {}
    for {set index 0} {$index < $steps} {incr index} {
        lappend visits [list $index $settle_out]
    }
    lassign [Slots $visits] case_points - finished
    lappend lines "vcase case 0 pwl([join $case_points])" "vselect select 0 0" \
        "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 $settle_out"

    # the finals at the ends of the slots of a transient through the
    # cases, each held to the static bench's drift
    lappend lines ".control" "set num_threads=1" "alter vselect dc = 1" \
        {*}[QuasiStatic $finished "settle bench: the transient of finals"] "let finals = vector($steps)" "let drift = 0"
    for {set index 0} {$index < $steps} {incr index} {
        lappend lines {*}[Held final_$index [expr {($index + 1) * $static_slot}]] "let finals\[$index\] = final_$index"
    }
    lappend lines {*}[Drift "settle bench: a final"] "alter vselect dc = 0" "option method=trap" \
        "tran 5n [format %.6g $stop] [format %.6g [expr {$start - $recall}]]" \
        "let output = i(vout)" "let settling_ns = 0"
    set index 0
    foreach case $round {
        set at [expr {$start + $index * $recall}]
        set from [format %.6g [expr {$at + $edge}]]
        set to [format %.6g [expr {$at + $recall}]]
        set label [dict get $case name]
        lappend lines "let final = tran1.finals\[$index\]" \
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

# The vdd bench: the supply stepped over the kit's range on three cases
# of nonzero distance in a transient through slots, as in the static
# bench, each reading against its value at the nominal supply.
proc ::apart::calculator::vdd_bench {kit design cases command} {
    variable vdd_cases
    variable static_slot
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

    # The supply visits its five levels on each case, forward and back in
    # turn, so that no slot moves the supply by more than one level. The
    # corner's {vdd} is in series with a source that steps the difference.
    set low [dict get $supply min]
    set high [dict get $supply max]
    set nominal [dict get $supply nominal]
    set levels {}
    for {set level 0} {$level <= 4} {incr level} {
        lappend levels [format %.6g [expr {$low + $level * ($high - $low) / 4.0}]]
    }
    if {[lsearch -exact -real $levels $nominal] < 0} {
        return -code error "the nominal supply $nominal is not one of the vdd bench's levels $levels"
    }
    set visits {}
    set index 0
    foreach case $chosen {
        foreach level [expr {$index % 2 ? [lreverse $levels] : $levels}] {
            lappend visits [list $index $level]
        }
        incr index
    }
    lassign [Slots [lmap visit $visits {lreplace $visit 1 1 "{[lindex $visit 1]-vdd}"}]] case_points supply_points stop

    set lines [list "* vdd bench of the nine-unit calculator, generated by lib/apart/calculator.tcl; rebuild with: $command" \
        "vdd vdd level {vdd}" "vlevel level 0 pwl([join $supply_points])" "vsource source 0 1.8" \
        "vcase case 0 pwl([join $case_points])" \
        [Instance $count]]
    lappend lines {*}[CaseSources $chosen $count]
    lappend lines "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 0.4"

    # each case's readings against its reading at the nominal supply
    lappend lines ".control" "set num_threads=1" {*}[QuasiStatic $stop "vdd bench: the transient"] "let drift = 0"
    set index 0
    foreach case $chosen {
        set slots {}
        for {set slot 0} {$slot < [llength $visits]} {incr slot} {
            if {[lindex $visits $slot 0] == $index} {
                lappend slots $slot [lindex $visits $slot 1]
            }
        }
        set name [dict get $case name]
        foreach {slot level} $slots {
            lappend lines {*}[Held reading_${name}_$slot [expr {($slot + 1) * $static_slot}]]
            if {$level == $nominal} {
                set reference reading_${name}_$slot
            }
        }
        lappend lines "let shift = 0"
        foreach {slot level} $slots {
            lappend lines "if abs(reading_${name}_$slot - $reference) > shift" \
                "let shift = abs(reading_${name}_$slot - $reference)" "end"
        }
        lappend lines "let shift_$index = shift / abs($reference) * 100" "echo shift_pct_$name = \$&shift_$index"
        incr index
    }
    lappend lines {*}[Drift "vdd bench: a reading"] "let shift_pct = shift_0"
    for {set other 1} {$other < $index} {incr other} {
        lappend lines "if shift_$other > shift_pct" "let shift_pct = shift_$other" "end"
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

# The calculator with its divisor loop broken at the gate line of the
# divisor copies for Tian's method. The copies' gates move to net dpb, the
# probe joins the diode's net dp to it, and the current is injected at dp.
# The units are the unit subcircuit netlist, named sqdiv.
proc ::apart::calculator::broken {kit design netlist scale} {
    set geometry [geometry $kit $design]
    set records {}
    foreach record [dict get $geometry devices] {
        lassign $record name model nets params group
        if {$group eq "divisor" && $name ni {MPD MCPD}} {
            if {[lindex $nets 1] ne "dp"} {
                return -code error "divisor copy $name has its gate on [lindex $nets 1], not dp"
            }
            lset nets 1 dpb
        }
        lappend records [list $name $model $nets $params $group]
    }
    dict set geometry devices $records
    set lines [split [::apart::netlist::subckt $geometry $scale] \n]
    set lines [linsert $lines end-1 "vprobe dp dpb dc 0 ac 0" "iprobe 0 dp dc 0 ac 0"]
    join [list $netlist {*}$lines] \n
}

# The divisor loop's return ratio at one condition and case. The reading
# of the operating point goes to DATA_op.txt and the return ratio to
# DATA.txt. Each AC run solves the operating point again.
proc ::apart::calculator::loop_deck {kit design netlist condition case data} {
    variable loop_out
    lassign $condition name process vdd
    set count [dict get $kit templates]
    set lines [list "* divisor loop of the calculator at $name on case [dict get $case name]"]

    # The operating point is solved as in the benches, with ngspice's own
    # gmin and gmin stepping. With the unit checks' gmin of 1e-15 and no
    # gmin stepping it landed at ss in the second state of R19, with I_D
    # near the floor, and read low at tt (doc/design.rst, The divisor loop).
    lappend lines {*}[::apart::simulate::header $kit $condition reltol=1e-4]
    lappend lines $netlist "vdd vdd 0 $vdd" "vsource source 0 1.8" [Instance $count]
    foreach side {u v} key {pattern template} {
        foreach k [Range $count] {
            lappend lines "i$side$k source $side$k [format %.6g [lindex [dict get $case $key] $k-1]]"
        }
    }
    lappend lines "ib source ibias [format %.6g [dict get $design ibias]]" "vout out 0 $loop_out"
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "op" "echo reading \$&i(vout) > ${data}_op.txt" \
        {*}[::apart::simulate::Tian x1 dp "dec 20 1e3 1e9" $data.txt] .endc .end
    join $lines \n
}

# The divisor loop's margins on the loop cases at every corner. Each
# result holds the reading, eq. 6, the least phase margin over the falls
# of the return ratio through one, if any, with its frequency, the gain
# margin with its frequency, and the peak of the return ratio.
proc ::apart::calculator::divisor_loop {kit design geometry directory} {
    variable case_file
    variable loop_cases
    set cases [cases $case_file [dict get $kit templates]]
    set netlist [broken $kit $design [::apart::sizing::loaded_netlist $kit $geometry] [dict get $kit models scale]]
    set decks {}
    set chosen {}
    foreach name $loop_cases {
        set index [lsearch -exact [lmap case $cases {dict get $case name}] $name]
        if {$index < 0} {
            return -code error "the cases hold no case $name for the divisor loop"
        }
        dict set chosen $name [lindex $cases $index]
    }
    set corners [dict keys [dict get $kit corners]]
    foreach condition [::apart::kit::conditions $kit] {
        set corner [lindex $condition 0]
        if {$corner ni $corners} {
            continue
        }
        dict for {name case} $chosen {
            dict set decks divisor_${corner}_$name [loop_deck $kit $design $netlist $condition $case divisor_${corner}_$name]
        }
    }
    ::apart::sizing::RunDecks $decks $directory [dict get $kit models osdi]

    set result {}
    foreach corner $corners {
        dict for {name case} $chosen {
            set data [file join $directory divisor_${corner}_$name]
            set rows [::apart::simulate::parse_loop_gain $data.txt]
            dict set result $corner $name [dict create \
                reading [LoopReading ${data}_op.txt] \
                reference [distance [dict get $case pattern] [dict get $case template]] \
                phase [::apart::simulate::crossing_margin $rows] \
                gain [::apart::simulate::gain_margin $rows] \
                peak [::tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]]
        }
    }
    return $result
}

# the output current that a loop deck wrote
proc ::apart::calculator::LoopReading {path} {
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^reading (\S+)$} $text -> value] || ![::apart::kit::IsNumber $value]} {
        return -code error "$path: no reading in \"$text\""
    }
    return $value
}

# The divisor loop's assertions at each corner and case: the reading lies
# within the state tolerance of eq. 6, and the loop keeps the unit loops'
# phase margin at every fall through one and their gain margin. A list of
# check dicts as the sizing stage writes them, and a report text.
proc ::apart::calculator::loop_checks {result} {
    variable state_tolerance
    set figures {}
    set lines [list "divisor loop, broken at the gate line of the divisor copies"]
    dict for {corner cases} $result {
        dict for {name values} $cases {
            set reading [expr {[dict get $values reading] * 1e9}]
            set reference [expr {[dict get $values reference] * 1e9}]
            set miss [expr {abs($reading - $reference) / $reference}]
            ::apart::sizing::check figures $name $corner state_miss $miss max $state_tolerance
            lassign [dict get $values gain] gain_frequency gain
            ::apart::sizing::check figures $name $corner gain_margin_db $gain min $::apart::sizing::gain_limit
            set phase [dict get $values phase]
            if {[llength $phase]} {
                lassign $phase crossover margin
                ::apart::sizing::check figures $name $corner phase_margin_deg $margin min $::apart::sizing::phase_limit
                set crossing [format "crossover %.3g Hz, phase margin %.1f deg" $crossover $margin]
            } else {
                set crossing [format "no crossover, the return ratio peaks at %.3f" [dict get $values peak]]
            }
            lappend lines [format "  %-4s %-12s reads %.1f nA against %.1f nA, %s, gain margin %.1f dB at %.3g Hz" \
                $corner $name $reading $reference $crossing $gain $gain_frequency]
        }
    }
    list $figures [join $lines \n]
}

# The piecewise-linear points of the case index and of the out pin for
# slots that visit {case out} in turn, each ramping from the slot before
# over the static bench's ramp and then holding, and the end of the last.
proc ::apart::calculator::Slots {visits} {
    variable static_slot
    variable static_ramp
    set case_points [list 0 [lindex $visits 0 0]]
    set out_points [list 0 [lindex $visits 0 1]]
    for {set slot 1} {$slot < [llength $visits]} {incr slot} {
        set at [expr {$slot * $static_slot}]
        foreach {points position} [list case_points 0 out_points 1] {
            lappend $points [format %.6g $at] [lindex $visits $slot-1 $position] \
                [format %.6g [expr {$at + $static_ramp}]] [lindex $visits $slot $position]
        }
    }
    list $case_points $out_points [format %.6g [expr {[llength $visits] * $static_slot}]]
}

# the control lines that read the output into vector name at time at, and
# raise drift to its change over the hold's last part
proc ::apart::calculator::Held {name at} {
    variable static_check
    list "meas tran $name find i(vout) at=[format %.6g $at]" \
        "meas tran ${name}_check find i(vout) at=[format %.6g [expr {$at - $static_check}]]" \
        "if abs($name - ${name}_check) > drift" "let drift = abs($name - ${name}_check)" "end"
}

# the control lines that print the largest drift and fail the run where it
# is more than the static bench allows
proc ::apart::calculator::Drift {what} {
    variable static_check
    variable static_drift
    list "let drift_na = drift * 1e9" "echo drift_na = \$&drift_na" \
        "if drift > [format %.6g $static_drift]" \
        "echo $what still moved by \$&drift_na nA over the last [format %.6g [expr {$static_check * 1e6}]] us of its hold" \
        "quit 1" "end"
}

# the control lines of a transient through the slots up to stop, which
# fails the run where it ends short
proc ::apart::calculator::QuasiStatic {stop what} {
    variable static_step
    set step [format %.6g $static_step]
    list "option method=gear" "tran $step $stop 0 $step" \
        "if time\[length(time) - 1\] lt [format %.6g [expr {$stop * (1 - 1e-9)}]]" \
        "echo $what ended before its last case" "quit 1" "end"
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
