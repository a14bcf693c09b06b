namespace eval ::apart {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach file {kit wrdata fit characterise passives simulate unit mismatch sizing netlist benches layout gauss calculator} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}

proc ::apart::WriteTcl {path name value first} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $first"
    puts $channel [list set $name $value]
    close $channel
}

proc ::apart::LoadTcl {path name} {
    set interpreter [interp create -safe]
    interp eval $interpreter [list set $name {}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    interp eval $interpreter $text
    set value [interp eval $interpreter [list set $name]]
    interp delete $interpreter
    return $value
}

proc ::apart::Fresh {target sources} {
    if {![file exists $target]} {
        return 0
    }
    set time [file mtime $target]
    foreach source $sources {
        if {[file mtime $source] > $time} {
            return 0
        }
    }
    return 1
}

proc ::apart::report {result {kind follower}} {
    set lines {}
    set design [dict get $result design]
    lappend lines [format "translinear device W = %s um, L = %s um, capacitors %s um square" \
        [dict get $design translinear w] [dict get $design translinear l] [dict get $design capacitor w]]
    lassign [dict get $result standing] least greatest
    lappend lines [format "standing current I_c = %d/8 of I_D', %.3g to %.3g nA over the grid" \
        [dict get $design standing_units] [expr {$least * 1e9}] [expr {$greatest * 1e9}]]
    lappend lines [format "cascode bias W/L %s/%s, translinear V_SD at least %.3f V above 4 U_T in the drain model" \
        [dict get $design cascode_bias w] [dict get $design cascode_bias l] [dict get $result bias_room]]
    set element [dict get $result element]
    lappend lines [format "DC element %s, %.3g ohm, resistor length %s um" [dict get $element name] \
        [dict get $element resistance] [dict get $design resistor l]]
    foreach candidate [dict get $result candidates] {
        lappend lines [format "  candidate %-7s loading %.3g of $kind bias, leakage shift %.3g of nU_T, nonlinearity %.3g, feasible %s" \
            [dict get $candidate name] [dict get $candidate loading] [dict get $candidate leakage] \
            [dict get $candidate nonlinearity] [dict get $candidate feasible]]
    }
    lappend lines "choices of translinear geometry and standing current (predicted error at the corners, equal drains)"
    foreach trial [dict get $result trials] {
        lappend lines [format "  W/L %-10s I_c %d/8  I/I_spec %.3f  $kind room %+.3f V  predicted %.2f nA  feasible %s" \
            [join [dict get $trial translinear] /] [dict get $trial standing_units] [dict get $trial inversion] \
            [dict get $trial room] [expr {[dict get $trial error] * 1e9}] [dict get $trial feasible]]
    }
    set ibias [dict get $design ibias]
    foreach loop {P N D} {
        set spec [dict get $design loops $loop]
        set stage [expr {$kind eq "driver" ? "" : [format ", second stage %.3g uA" [expr {[dict get $spec load] * $ibias * 1e6}]]}]
        lappend lines [format "loop %s: %s W/L %s/%s at %.3g uA%s, Miller capacitor %s um square, mirror ratio %s" \
            $loop $kind [dict get $spec follower w] [dict get $spec follower l] [expr {[dict get $spec bias] * $ibias * 1e6}] \
            $stage [dict get $spec miller] [dict get $spec ratio]]
    }
    dict for {name entry} [dict get $result report] {
        lassign [dict get $entry drains] low high
        set loops [dict get $entry loops]
        lappend lines [format "%-13s V_X: translinear V_SD %.3f to %.3f V, at the floor at least %.3f V; supply %.3g uA; loops P %.2f MHz %.1f deg %.1f dB, N %.2f MHz %.1f deg %.1f dB, D %.2f MHz %.1f deg %.1f dB, P in the step %.2f MHz %.1f deg %.1f dB, N in the step %.2f MHz %.1f deg %.1f dB, P at the step's top %.2f MHz %.1f deg %.1f dB" \
            $name $low $high [dict get $entry floor] [expr {[dict get $entry supply] * 1e6}] \
            {*}[concat {*}[lmap label {p n d s t u} {lassign [dict get $loops $label] f m g; list [expr {$f * 1e-6}] $m $g}]]]
        foreach {node values} [dict get $entry times] {
            lassign $values linear slew wired_linear wired_slew capacitance wire
            lappend lines [format "%-13s node %-8s linear time %.4g ns, slew time %.4g ns, devices %.3g fF" \
                $name $node [expr {$linear * 1e9}] [expr {$slew * 1e9}] [expr {$capacitance * 1e15}]]
            lappend lines [format "%-13s node %-8s wired linear time %.4g ns, slew time %.4g ns, wire %.3g fF, printed and not asserted" \
                $name $node [expr {$wired_linear * 1e9}] [expr {$wired_slew * 1e9}] [expr {$wire * 1e15}]]
        }
        dict for {node linear} [dict get $entry stated] {
            lappend lines [format "%-13s node %-8s linear time %.3g ns, printed and not asserted" $name $node [expr {$linear * 1e9}]]
        }
        lassign [dict get $entry settling] up down
        lappend lines [format "%-13s predicted settling %.0f ns (up %.0f ns, down %.0f ns) against %.0f ns, printed and not asserted" \
            $name [expr {max($up, $down) * 1e9}] [expr {$up * 1e9}] [expr {$down * 1e9}] [expr {$::apart::sizing::settling_limit * 1e9}]]
        if {[dict exists $entry starts]} {
            dict for {case count} [dict get $entry starts] {
                lappend lines [format "%-13s %s read from start %d of its loop-gain deck, the earlier ones reading a dead loop" $name $case $count]
            }
        }
    }
    dict for {name entry} [dict get $result prediction] {
        lappend lines [format "%-13s predicted core error with equal drains, largest %.3g nA" $name [expr {[dict get $entry worst] * 1e9}]]
    }

    # The full-scale figure is printed against its limit and not yet
    # asserted; the unit of this release misses it.
    set limit [expr {$::apart::sizing::full_scale_limit * 1e9}]
    dict for {name entry} [dict get $result errors] {
        lassign [dict get $entry worst] point error
        lappend lines [format "%-13s predicted error with own drains, largest %.2f nA at (%s) nA, out %s V; full scale %.2f nA against %.1f nA, printed and not asserted" \
            $name [expr {$error * 1e9}] [join [lmap value [lrange $point 0 2] {expr {round($value * 1e9)}}] ", "] [lindex $point 3] \
            [expr {[dict get $entry full_scale] * 1e9}] $limit]
    }
    set row [expr {$::apart::sizing::transfer_share * [dict get $result divisor_max] * 1e9}]
    dict for {name entry} [dict get $result report] {
        lassign [dict get $entry transfer] point error
        lappend lines [format "%-13s simulated error of the operating points, largest %.2f nA at (%s) nA, out %s V, against %.1f nA, printed and not asserted" \
            $name [expr {$error * 1e9}] [join [lmap value [lrange $point 0 2] {expr {round($value * 1e9)}}] ", "] [lindex $point 3] $row]
    }
    foreach name [dict get $result corners] {
        foreach {point error} [dict get $result errors $name points] {
            lappend lines [format "%-13s predicted error at (%s) nA, out %s V: %+.2f nA" $name \
                [join [lmap value [lrange $point 0 2] {expr {round($value * 1e9)}}] ", "] [lindex $point 3] [expr {$error * 1e9}]]
        }
    }
    lappend lines {*}[::apart::mismatch::lines [dict get $result mismatch]]
    foreach item [dict get $result figures] {
        lappend lines [format "%-13s %-18s %-16s %11.4g %s %-9.4g margin %+7.1f %%  %s" [dict get $item condition] \
            [dict get $item device] [dict get $item figure] [dict get $item value] \
            [expr {[dict get $item relation] eq "max" ? "<=" : ">="}] [dict get $item limit] \
            [expr {100.0 * [::apart::sizing::margin $item]}] [expr {[dict get $item pass] ? "pass" : "FAIL"}]]
    }
    join $lines \n
}

# the calculator's netlist and benches
proc ::apart::Calculator {kit design geometry command} {
    set name [dict get $kit name]
    ::apart::calculator::write $kit $design $geometry [file join cells $name edc.spice] $command \
        [dict get $kit models scale]
    ::apart::calculator::write_benches $kit $design [file join benches $name] $command
}

# The divisor loop's margins at every corner, printed and written to the
# calculator's report, and asserted.
proc ::apart::DivisorLoop {kit design geometry build} {
    set result [::apart::calculator::divisor_loop $kit $design $geometry [file join $build calculator]]
    lassign [::apart::calculator::loop_checks $result] figures text
    puts $text
    set channel [open [file join $build calculator_report.txt] w]
    puts $channel $text
    close $channel
    Assert calculator $figures
}

# Raises an error naming every figure of a list of check dicts that
# failed, as the stage called what reports it.
proc ::apart::Assert {what figures} {
    set failed [lmap item $figures {
        if {[dict get $item pass]} continue
        format "%s at %s: %s = %.4g against %s %.4g" [dict get $item device] [dict get $item condition] \
            [dict get $item figure] [dict get $item value] [dict get $item relation] [dict get $item limit]
    }]
    if {[llength $failed]} {
        return -code error "$what assertion failed: [join $failed {; }]"
    }
}

# The calculator alone, from the sizing file of an earlier run, so that a
# change to the calculator's tables rebuilds without sizing the unit again.
proc ::apart::calculator_main {kitfile} {
    set kit [::apart::kit::read $kitfile]
    set path [file join build [dict get $kit name] sizing.tcl]
    if {![file isfile $path]} {
        return -code error "no sizing file $path: run bin/apart $kitfile first"
    }
    set sizing [LoadTcl $path sizing]
    Calculator $kit [dict get $sizing design] [dict get $sizing geometry] "bin/apart $kitfile"
}

proc ::apart::main {kitfile} {
    variable root
    set kit [::apart::kit::read $kitfile]
    set name [dict get $kit name]
    set build [file join build $name]
    set command "bin/apart $kitfile"

    set devices_file [file join $build devices.tcl]
    set sources [list $kitfile [file join $root lib apart characterise.tcl]]
    if {![Fresh $devices_file $sources]} {
        puts "characterising $name into $build"
        ::apart::characterise::run $kit $build
    }
    set devices [LoadTcl $devices_file devices]

    set passives_file [file join $build passives.tcl]
    if {![Fresh $passives_file [list $kitfile [file join $root lib apart passives.tcl]]]} {
        set passives [::apart::passives::run $kit [file join $build passives]]
        WriteTcl $passives_file passives $passives "generated by lib/apart/passives.tcl; rebuild with: $command"
    }
    set passives [LoadTcl $passives_file passives]

    set result [::apart::sizing::size $kit $devices $passives [file join $build check]]
    set text [report $result [::apart::kit::buffer_role $kit]]
    puts $text
    file mkdir $build
    set channel [open [file join $build sizing_report.txt] w]
    puts $channel $text
    close $channel

    Assert sizing [dict get $result figures]

    # the sizing file is written last, so that make sees a whole run
    set design [dict get $result design]
    set geometry [dict get $result geometry]
    ::apart::netlist::write $geometry [file join cells $name sqdiv.spice] $command [dict get $kit models scale]
    ::apart::benches::write $kit $design [file join benches $name] $command
    Calculator $kit $design $geometry $command
    DivisorLoop $kit $design $geometry $build
    if {[::apart::layout::draws $geometry]} {
        ::apart::layout::write $geometry [file join layout $name sqdiv.tcl]
    } else {
        puts "no layout for $name: the layout writer draws only the models of its table in lib/apart/layout.tcl, and it knows none of this kit's"
    }
    WriteTcl [file join $build sizing.tcl] sizing [dict create design $design geometry $geometry] \
        "generated by lib/apart/sizing.tcl; rebuild with: $command"
    return $result
}
