package require Tcl 8.6

namespace eval ::apart::simulate {
    namespace export models header operating loop_gain parse_operating parse_loop_gain phase_margin gain_margin crossing_margin

    # passive corners as the combined library names its parameter files
    variable passive_names {nominal nom high high low low}
}

# The cards of one section of a model library, with the sections and files
# it calls written out as whole paths. The kit pairs its passive corners
# with typical devices only, so the passive parameter files of a process
# section are swapped for the corner's own.
proc ::apart::simulate::models {library section {passives nominal}} {
    variable passive_names
    if {![file readable $library]} {
        return -code error "model library $library cannot be read"
    }
    set lines [Section $library $section]
    set name [dict get $passive_names $passives]
    if {$name ne "nom"} {
        set text [join $lines \n]
        if {[string first res_nom $text] < 0} {
            return -code error "section $section of $library names no passive corner to replace"
        }
        set text [string map [list res_nom res_$name cap_nom cap_$name \
                res_typical__cap_typical res_${name}__cap_$name] $text]
        set lines [split $text \n]
    }
    return $lines
}

proc ::apart::simulate::Section {library section} {
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -line -indices "^\\.lib $section\[ \t\]*$" $text found]} {
        return -code error "model library $library has no section $section"
    }
    set start [expr {[lindex $found 1] + 1}]
    set end [string first "\n.endl" $text $start]
    if {$end < 0} {
        return -code error "section $section of $library has no .endl"
    }
    set folder [file dirname $library]
    set lines {}
    foreach line [split [string range $text $start $end] \n] {
        set words [lmap word $line {string trim $word "\"'"}]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[Section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Models, temperature, supply and options of one condition {name process
# vdd temp passives}. A passive section of the device library itself
# carries typical devices (the SKY130 combined library), so the process
# section's passive files are swapped instead; passive sections of other
# libraries are loaded beside the process section.
proc ::apart::simulate::header {kit condition {options "gmin=1e-15 reltol=1e-4 gminsteps=0"}} {
    lassign $condition name process vdd temp passives
    set library [dict get $kit models library]
    set section [dict get $kit models sections $process]
    set pairs [dict get $kit models passives $passives]
    if {$library in [dict keys $pairs]} {
        set lines [models $library $section $passives]
    } else {
        set lines [list ".lib $library $section"]
        foreach {file part} $pairs {
            if {![file readable $file]} {
                return -code error "model library $file cannot be read"
            }
            lappend lines ".lib $file $part"
        }
    }
    lappend lines ".temp $temp" ".param vdd=$vdd" ".option $options"
    return $lines
}

# the nets that the buffers of the P, N and D loops take as input: the
# second stage's drain ahead of a follower, the summing node ahead of a
# driver
proc ::apart::simulate::buffer_inputs {kit} {
    expr {[::apart::kit::buffer_role $kit] eq "driver" ? {xp xn xd} : {yp yn yd}}
}

# The operating points of the cell at each of points {u v d out} for one
# condition. Each point writes the supply current, the output current, the
# forced nodes and buffer inputs, and the drain-source voltage of every
# transistor listed to the file data, apart from ngspice's own notes.
proc ::apart::simulate::operating {kit condition netlist transistors points ibias data {nodesets {}}} {
    lassign $condition name process vdd temp passives
    set lines [list "* operating points of the unit at $name"]
    lappend lines {*}[header $kit $condition]
    lappend lines $netlist
    lappend lines {*}[Nodesets x1 $nodesets]
    lappend lines "vdd vdd 0 $vdd" "vsource source 0 1.8" \
        "x1 vdd 0 u v d out ibias sqdiv" \
        "iu source u 100n" "iv source v 100n" "id source d 200n" \
        "ib source ibias [format %.6g $ibias]" "vout out 0 0.4" \
        .control "set num_threads=1"
    set index 0
    foreach point $points {
        lassign $point u v d out
        lappend lines "alter iu dc = [format %.6g $u]" "alter iv dc = [format %.6g $v]" \
            "alter id dc = [format %.6g $d]" "alter vout dc = $out" "op" \
            "echo point $index supply \$&i(vdd) output \$&i(vout) [expr {$index ? ">>" : ">"}] $data" \
            "echo nodes $index [join [lmap node [concat {vp vn vd} [buffer_inputs $kit]] {string cat "\$&v(x1.$node)"}]] >> $data"
        foreach {instance model} $transistors {
            set probe [::apart::kit::vector $kit x1.[string tolower $instance] $model vds]
            lappend lines "echo device $index $instance \$&$probe >> $data"
        }
        incr index
    }
    lappend lines .endc .end
    join $lines \n
}

# a finite number, as ngspice prints one
proc ::apart::simulate::Number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# point index -> {supply A output A nodes {vp vn vd and the buffer inputs} devices {instance V_DS}}
proc ::apart::simulate::parse_operating {text count path} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^point (\d+) supply (\S+) output (\S+)$} $line -> index supply output]} {
            foreach value [list $supply $output] {
                if {![Number $value]} {
                    return -code error "$path:$number: unparsed value in \"$line\""
                }
            }
            dict set result $index supply [expr {-$supply}]
            dict set result $index output $output
            dict set result $index devices {}
        } elseif {[string match "nodes *" $line]} {
            if {[llength $line] != 8} {
                return -code error "$path:$number: unparsed line \"$line\""
            }
            set index [lindex $line 1]
            foreach value [lrange $line 2 end] {
                if {![Number $value]} {
                    return -code error "$path:$number: unparsed value in \"$line\""
                }
            }
            if {![dict exists $result $index]} {
                return -code error "$path:$number: node line before its point"
            }
            dict set result $index nodes [lrange $line 2 end]
        } elseif {[string match "device *" $line]} {
            if {[llength $line] != 4} {
                return -code error "$path:$number: unparsed line \"$line\""
            }
            lassign $line - index instance vds
            foreach value [list $vds] {
                if {![Number $value]} {
                    return -code error "$path:$number: unparsed value in \"$line\""
                }
            }
            if {![dict exists $result $index]} {
                return -code error "$path:$number: device line before its point"
            }
            dict set result $index devices $instance $vds
        }
    }
    if {[dict size $result] != $count} {
        return -code error "$path: [dict size $result] operating points where $count were expected"
    }
    return $result
}

# Loops of the cell broken at the buffer output by Tian's method: a
# zero-volt probe between the buffer's output and the node it drives, and a
# current injected into the buffer's output. Each case {label loop {u v d
# out}} gets its own copy of the cell, and its return ratio is written as
# magnitude and phase per frequency to DATA_LABEL.txt.
proc ::apart::simulate::loop_gain {kit condition netlist cases ibias data {nodesets {}}} {
    lassign $condition name process vdd temp passives
    set lines [list "* loop gains of the unit at $name"]
    lappend lines {*}[header $kit $condition]
    lappend lines "vdd vdd 0 $vdd" "vsource source 0 1.8"
    set control {}
    foreach case $cases {
        lassign $case label loop point
        lassign $point u v d out
        lappend lines [Broken $netlist $loop sqdiv_$label]
        lappend lines {*}[Nodesets x$label $nodesets]
        lappend lines "x$label vdd 0 u$label v$label d$label out$label ibias$label sqdiv_$label" \
            "iu$label source u$label [format %.6g $u]" "iv$label source v$label [format %.6g $v]" \
            "id$label source d$label [format %.6g $d]" "ib$label source ibias$label [format %.6g $ibias]" \
            "vout$label out$label 0 $out"
        set low [string tolower $loop]
        lappend control {*}[Tian x$label buffer$low "dec 20 1e4 1e9" ${data}_$label.txt]
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$control .endc .end
    join $lines \n
}

# The control lines of Tian's method on a loop broken inside instance:
# a zero-volt probe vprobe from the driving node to the driven one, and a
# current source iprobe into the driving node. The return ratio goes to
# file as magnitude and phase per frequency.
proc ::apart::simulate::Tian {instance node sweep file} {
    set probe v.$instance.vprobe
    set inject i.$instance.iprobe
    list "alter @$probe\[acmag\] = 1" "ac $sweep" \
        "let vx1 = v($instance.$node)" "let ix1 = i($probe)" "set first = \$curplot" \
        "alter @$probe\[acmag\] = 0" "alter @$inject\[acmag\] = 1" "ac $sweep" \
        "let vx2 = v($instance.$node)" "let ix2 = i($probe)" "alter @$inject\[acmag\] = 0" \
        "let ratio = -1/(1-1/(2*(vx2*{\$first}.ix1 - {\$first}.vx1*ix2) + {\$first}.vx1 + ix2))" \
        "let magnitude = mag(ratio)" "let phase = 180/pi*cph(ratio)" \
        "wrdata $file magnitude phase" "destroy all"
}

# Starting voltages for the operating point. The models' junctions admit a
# second operating point with the nodes below ground and the followers
# fully on, which the solver can reach from its default start.
proc ::apart::simulate::Nodesets {instance nodesets} {
    if {![dict size $nodesets]} {
        return {}
    }
    set cards {}
    dict for {node value} $nodesets {
        lappend cards "v($instance.$node)=[format %.4g $value]"
    }
    list ".nodeset [join $cards]"
}

# The cell with the buffer output of one loop on its own net and the
# probe. The follower's source or the driver's drain moves to that net with
# the drains of the bias sink or of its composite tops, and so does a
# Miller resistor that returns from the node, which keeps the Miller loop
# whole.
proc ::apart::simulate::Broken {netlist loop cell} {
    set low [string tolower $loop]
    set edited {}
    set moved 0
    foreach line [split $netlist \n] {
        # the bottom of a composite sink stays, as its top drives the node
        set bottom [expr {[regexp "^XMB$loop\(_\\d+\)? " $line] && [lindex [split $line] 1] ne "v$low"}]
        if {!$bottom && [regexp "^XM(F|B|O|CB)$loop\(_\\d+\)? " $line]} {
            set words [split $line]
            set net [expr {[string index [lindex $words 0] 2] eq "F" ? 3 : 1}]
            if {[lindex $words $net] ne "v$low"} {
                return -code error "the buffer of loop $loop does not drive v$low in \"$line\""
            }
            lset words $net buffer$low
            set line [join $words]
            incr moved
        } elseif {[regexp "^XRZ$loop " $line]} {
            set line [join [lmap word [split $line] {expr {$word eq "v$low" ? "buffer$low" : $word}}]]
        } elseif {[string match ".ends*" $line]} {
            lappend edited "vprobe buffer$low v$low dc 0 ac 0" "iprobe 0 buffer$low dc 0 ac 0" ".ends $cell"
            continue
        } elseif {[string match ".subckt *" $line]} {
            set line [lreplace $line 1 1 $cell]
        }
        lappend edited $line
    }
    if {$moved < 2} {
        return -code error "loop $loop has no buffer and bias to break in the netlist"
    }
    join $edited \n
}

# {frequency magnitude phase} rows from the wrdata file of loop_gain
proc ::apart::simulate::parse_loop_gain {path} {
    set table [::apart::wrdata::read $path {magnitude phase}]
    lmap f [dict get $table scale] m [dict get $table magnitude] p [dict get $table phase] {
        list $f $m $p
    }
}

# The crossover frequency and the phase margin of a return ratio sampled
# in frequency. The magnitude must start above one and fall through one;
# where it rises above one again and falls once more, the least margin of
# all its crossings is returned, with that crossing's frequency.
proc ::apart::simulate::phase_margin {rows} {
    if {[llength $rows] < 2} {
        return -code error "the loop gain has [llength $rows] points"
    }
    if {[lindex $rows 0 1] <= 1.0} {
        return -code error "the loop gain is [lindex $rows 0 1] at [lindex $rows 0 0] Hz, not above one"
    }
    set least [crossing_margin $rows]
    if {$least eq {}} {
        return -code error "the loop gain never falls through one below [lindex $rows end 0] Hz"
    }
    return $least
}

# The least phase margin over the return ratio's falls through one, with
# that crossing's frequency, or nothing where it never falls through one.
proc ::apart::simulate::crossing_margin {rows} {
    set least {}
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
        lassign $first f1 m1 p1
        lassign $second f2 m2 p2
        if {$m1 > 1.0 && $m2 <= 1.0} {
            set fraction [expr {log($m1) / (log($m1) - log($m2))}]
            set crossover [expr {exp(log($f1) + $fraction * (log($f2) - log($f1)))}]
            set phase [expr {$p1 + $fraction * ($p2 - $p1)}]
            while {$phase > 0.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase <= -360.0} {
                set phase [expr {$phase + 360.0}]
            }
            set margin [expr {180.0 + $phase}]
            if {$least eq {} || $margin < [lindex $least 1]} {
                set least [list $crossover $margin]
            }
        }
    }
    return $least
}

# {frequency margin_db} at the least margin where the phase falls through
# -180 degrees, or a whole turn further. A two-pole loop may never get
# there within the sweep. Where its magnitude is then below one and still
# falling at the last frequency, the margin there is returned as a bound,
# because the RC network beyond the sweep adds lag only as the magnitude
# falls further.
proc ::apart::simulate::gain_margin {rows} {
    if {[llength $rows] < 2} {
        return -code error "the loop gain has [llength $rows] points"
    }
    set least {}
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
        lassign $first f1 m1 p1
        lassign $second f2 m2 p2
        set turn [expr {floor(($p1 + 180.0) / 360.0)}]
        set edge [expr {$turn * 360.0 - 180.0}]
        if {$p1 > $edge && $p2 <= $edge} {
            set fraction [expr {($p1 - $edge) / ($p1 - $p2)}]
            set frequency [expr {exp(log($f1) + $fraction * (log($f2) - log($f1)))}]
            set magnitude [expr {exp(log($m1) + $fraction * (log($m2) - log($m1)))}]
            set margin [expr {-20.0 * log10($magnitude)}]
            if {$least eq {} || $margin < [lindex $least 1]} {
                set least [list $frequency $margin]
            }
        }
    }
    if {$least eq {}} {
        lassign [lindex $rows end-1] - before
        lassign [lindex $rows end] top magnitude
        if {$magnitude >= 1.0 || $magnitude >= $before} {
            return -code error "the phase never falls through -180 degrees below $top Hz"
        }
        set least [list $top [expr {-20.0 * log10($magnitude)}]]
    }
    return $least
}

package provide apart::simulate 0.1
