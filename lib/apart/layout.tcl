namespace eval apart::layout {
    namespace export write

    # kit subcircuits the writer can draw: class, terminals, parameters,
    # minimum length and gate-to-poly-contact distance of the generator
    variable models {
        sky130_fd_pr__pfet_01v8         {class pmos terminals {d g s b} params {w l} lmin 0.15 gate 0.32}
        sky130_fd_pr__pfet_01v8_lvt     {class pmos terminals {d g s b} params {w l} lmin 0.35 gate 0.32}
        sky130_fd_pr__nfet_01v8         {class nmos terminals {d g s b} params {w l} lmin 0.15 gate 0.275}
        sky130_fd_pr__nfet_01v8_lvt     {class nmos terminals {d g s b} params {w l} lmin 0.15 gate 0.275}
        sky130_fd_pr__nfet_03v3_nvt     {class thick terminals {d g s b} params {w l} lmin 0.5 gate 0.275}
        sky130_fd_pr__cap_mim_m3_1      {class cap terminals {c0 c1} params {w l}}
        sky130_fd_pr__res_xhigh_po_0p35 {class res terminals {r0 r1 b} params {l}}
        sky130_fd_pr__res_high_po_0p35  {class res terminals {r0 r1 b} params {l}}
    }

    # rows are stacked from the bottom in this order
    variable stacking {nmos thick pmos res cap}

    # limits of the scheme, in um
    variable limits {
        wmax 100 finger 15 wfinger 0.42
        capmin 2 capmax 30
        segments {10 20 40} segmentmin 1
    }
}

proc apart::layout::write {geometry path} {
    variable limits

    # the resistor segment and row width that give the smallest outline
    set best ""
    foreach segment [dict get $limits segments] {
        set survey [survey $geometry $segment]
        set narrowest [dict get $survey narrowest]
        for {set width $narrowest} {$width <= $narrowest + 200.0} {set width [expr {$width + 10.0}]} {
            set drawing [emit [arrange $survey $width]]
            set x [dict get $drawing width]
            set y [dict get $drawing height]
            set cost [expr {$x * $y * max(1.0, max($x, $y) / min($x, $y) / 2.0)}]
            if {$best eq "" || $cost < $best} {
                set best $cost
                set chosen $drawing
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [script $chosen]
    close $channel
    return [list [dict get $chosen width] [dict get $chosen height]]
}

# table reading

proc apart::layout::field {table key what} {
    if {![dict exists $table $key]} {
        error "$what has no field '$key'"
    }
    return [dict get $table $key]
}

proc apart::layout::number {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number, not '$value'"
    }
    return [expr {double($value)}]
}

proc apart::layout::read_devices {geometry} {
    variable models
    variable limits

    set records [field $geometry devices "the geometry table"]
    if {[llength $records] == 0} {
        error "the geometry table lists no devices"
    }
    set devices {}
    set seen [dict create]
    foreach record $records {
        if {[llength $record] != 5} {
            error "device record '[lindex $record 0]' has [llength $record] fields, not 5 (NAME MODEL NETS PARAMS GROUP)"
        }
        lassign $record name model nets params group
        if {![dict exists $models $model]} {
            error "device $name: unknown model '$model'"
        }
        set info [dict get $models $model]
        set terminals [dict get $info terminals]
        if {[llength $nets] != [llength $terminals]} {
            error "device $name: [llength $nets] nets given, $model needs [llength $terminals] ($terminals)"
        }
        if {[llength $params] % 2} {
            error "device $name: parameters '$params' are not name-value pairs"
        }
        set sizes [dict create]
        foreach key [dict get $info params] {
            if {![dict exists $params $key]} {
                error "device $name: parameter '$key' is missing"
            }
            dict set sizes $key [number [dict get $params $key] "device $name: parameter $key"]
        }
        set class [dict get $info class]
        switch $class {
            pmos - nmos - thick {
                if {[dict get $sizes w] > [dict get $limits wmax]} {
                    error "device $name: w [dict get $sizes w] is over [dict get $limits wmax] um"
                }
                if {[dict get $sizes w] < [dict get $limits wfinger]} {
                    error "device $name: w [dict get $sizes w] is under [dict get $limits wfinger] um"
                }
                if {[dict get $sizes l] < [dict get $info lmin]} {
                    error "device $name: l [dict get $sizes l] is under [dict get $info lmin] um"
                }
                if {![on_grid [dict get $sizes l]]} {
                    error "device $name: l [dict get $sizes l] is not a whole number of 10 nm"
                }
            }
            cap {
                foreach key {w l} {
                    set value [dict get $sizes $key]
                    if {$value < [dict get $limits capmin] || $value > [dict get $limits capmax]} {
                        error "device $name: $key $value is outside [dict get $limits capmin] to [dict get $limits capmax] um"
                    }
                    if {![on_grid $value]} {
                        error "device $name: $key $value is not a whole number of 10 nm"
                    }
                }
            }
            res {
                if {[dict get $sizes l] < 2 * [dict get $limits segmentmin]} {
                    error "device $name: l [dict get $sizes l] is under [expr {2 * [dict get $limits segmentmin]}] um"
                }
            }
        }

        # repeated records are parallel instances with their own names
        dict incr seen $name
        set count [dict get $seen $name]
        set id [expr {$count == 1 ? $name : "${name}__$count"}]

        lappend devices [dict create id $id name $name model $model class $class \
            nets [dict create {*}[join [lmap terminal $terminals net $nets {list $terminal $net}]]] \
            sizes $sizes group $group]
    }
    return $devices
}

# supply and ground

proc apart::layout::common_net {devices classes terminal role} {
    set net ""
    foreach device $devices {
        if {[dict get $device class] ni $classes} continue
        set here [dict get $device nets $terminal]
        if {$net eq ""} {
            set net $here
        } elseif {$here ne $net} {
            error "device [dict get $device name]: $terminal is '$here', but the $role is '$net'"
        }
    }
    return $net
}

# the floor plan

proc apart::layout::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# sizes that the generators centre on the origin must be whole hundredths
proc apart::layout::hundredth {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc apart::layout::on_grid {value} {
    return [expr {abs($value * 100.0 - round($value * 100.0)) < 1e-6}]
}

# finger count: even for a matched group, and within the finger width limit
proc apart::layout::fingers {w matched} {
    variable limits
    set step [expr {$matched && $w >= 2 * [dict get $limits wfinger] ? 2 : 1}]
    set count $step
    while {$w / $count > [dict get $limits finger]} {
        incr count $step
    }
    return $count
}

# devices of one group and one size are matched to each other
proc apart::layout::groups_of {devices class} {
    set order {}
    set members [dict create]
    foreach device $devices {
        if {[dict get $device class] ne $class} continue
        set group [list [dict get $device group] [dict get $device model] [dict get $device sizes]]
        if {![dict exists $members $group]} {
            lappend order $group
            dict set members $group {}
        }
        dict lappend members $group $device
    }
    return [lmap group $order {list $group [dict get $members $group]}]
}

# one MOS finger: its outline and the x offset of its source and drain stubs
proc apart::layout::finger {device count} {
    variable models
    set w [dict get $device sizes w]
    set l [dict get $device sizes l]
    set width [hundredth [expr {$w / $count}]]
    set strip [expr {$l / 2.0 + 0.145}]
    set offset [expr {max($strip, 0.36)}]
    set half [expr {max($l / 2.0 + 0.29, $offset + 0.13)}]
    return [dict create device $device w $width l $l strip $strip offset $offset half $half \
        gate [dict get $models [dict get $device model] gate]]
}

# ABC..CBA for each pair of fingers of a matched group
proc apart::layout::mos_sequence {members} {
    set w [dict get [lindex $members 0] sizes w]
    set matched [expr {[llength $members] > 1}]
    set count [fingers $w $matched]
    set finger [hundredth [expr {$w / $count}]]
    if {abs($finger * $count - $w) > 0.005 * $w} {
        error "device [dict get [lindex $members 0] name]: w $w does not split into $count fingers of whole hundredths"
    }
    set sequence {}
    if {$matched && $count % 2 == 0} {
        for {set pair 0} {$pair < $count / 2} {incr pair} {
            set index [expr {2 * $pair}]
            foreach device $members {
                lappend sequence [list $device [expr {$index + 1}]]
            }
            foreach device [lreverse $members] {
                lappend sequence [list $device [expr {$index + 2}]]
            }
        }
    } else {
        foreach device $members {
            for {set index 1} {$index <= $count} {incr index} {
                lappend sequence [list $device $index]
            }
        }
    }
    return [lmap item $sequence {
        lassign $item device index
        dict merge [finger $device $count] [dict create name "[dict get $device id]_f$index"]
    }]
}

proc apart::layout::sequence_width {sequence} {
    set width 0.0
    foreach finger $sequence {
        set width [expr {$width + 2 * [dict get $finger half] + 0.35}]
    }
    return $width
}

# pairs go to mirrored slots, unpaired items and empty slots to the middle
proc apart::layout::mirrored_slots {pairs middle columns} {
    set count [expr {2 * [llength $pairs] + [llength $middle]}]
    set rows [expr {max(1, int(ceil(double($count) / $columns)))}]
    set columns [expr {max(1, int(ceil(double($count) / $rows)))}]
    set slots [expr {$rows * $columns}]
    set front [lmap pair $pairs {lindex $pair 0}]
    set back [lreverse [lmap pair $pairs {lindex $pair 1}]]
    set centre $middle
    while {[llength $front] + [llength $centre] + [llength $back] < $slots} {
        set position [expr {[llength $centre] / 2}]
        set centre [linsert $centre $position {}]
    }
    set all [concat $front $centre $back]
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $all [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# capacitors paired by top plate net, so each floating gate has a common centroid
proc apart::layout::cap_pairs {devices} {
    set pairs {}
    set middle {}
    foreach entry [groups_of $devices cap] {
        lassign $entry group members
        set bynet [dict create]
        foreach device $members {
            dict lappend bynet [dict get $device nets c0] $device
        }
        dict for {net caps} $bynet {
            while {[llength $caps] >= 2} {
                lappend pairs [lrange $caps 0 1]
                set caps [lrange $caps 2 end]
            }
            if {[llength $caps]} {
                lappend middle [lindex $caps 0]
            }
        }
    }
    return [list $pairs $middle]
}

# resistors in two series halves of an even number of straight segments each
proc apart::layout::res_pairs {devices longest} {
    variable limits
    set pairs {}
    set middle {}
    foreach device $devices {
        if {[dict get $device class] ne "res"} continue
        set id [dict get $device id]
        set l [dict get $device sizes l]
        set r0 [dict get $device nets r0]
        set r1 [dict get $device nets r1]
        if {$l < 4 * [dict get $limits segmentmin]} {
            set segment [hundredth [expr {$l / 2.0}]]
            lappend middle [dict create device $device name ${id}_h1 count 2 length $segment ends [list $r0 $r1]]
            continue
        }
        set half 2
        while {$l / (2.0 * $half) > $longest} {
            incr half 2
        }
        set segment [hundredth [expr {$l / (2.0 * $half)}]]
        set mid "$id/mid"
        lappend pairs [list \
            [dict create device $device name ${id}_h1 count $half length $segment ends [list $r0 $mid]] \
            [dict create device $device name ${id}_h2 count $half length $segment ends [list $mid $r1]]]
    }
    return [list $pairs $middle]
}

# A sequence wider than a row is folded into rows of equal chunks, each
# starting at the left edge. Chunk j and the last but j of a palindrome are
# mirrors, so the folded group keeps its common centroid.
proc apart::layout::fold {sequence width} {
    set count [llength $sequence]
    for {set rows 2} {$rows < $count} {incr rows} {
        if {$count % $rows == 0 && [sequence_width [lrange $sequence 0 [expr {$count / $rows - 1}]]] + 1.0 <= $width} {
            break
        }
    }
    set size [expr {$count / $rows}]
    return [lmap row [lsearch -all [lrepeat $rows x] x] {
        lrange $sequence [expr {$row * $size}] [expr {($row + 1) * $size - 1}]
    }]
}

# folded chunks first, then first fit by decreasing width, each row keeping the table order
proc apart::layout::pack_rows {sequences width} {
    set rows {}
    set used {}
    set order {}
    set index 0
    foreach sequence $sequences {
        set need [expr {[sequence_width $sequence] + 1.0}]
        if {$need > $width && [llength $sequence] > 1} {
            foreach chunk [fold $sequence $width] {
                lappend rows [list [list -1 $chunk]]
                lappend used [expr {[sequence_width $chunk] + 1.0}]
            }
        } else {
            lappend order [list $index $need $sequence]
        }
        incr index
    }
    foreach item [lsort -real -decreasing -index 1 $order] {
        lassign $item index need sequence
        set placed 0
        for {set row 0} {$row < [llength $rows]} {incr row} {
            if {[lindex $used $row] + $need <= $width} {
                lset rows $row [concat [lindex $rows $row] [list [list $index $sequence]]]
                lset used $row [expr {[lindex $used $row] + $need}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend rows [list [list $index $sequence]]
            lappend used $need
        }
    }
    return [lmap row $rows {lmap item [lsort -integer -index 0 $row] {lindex $item 1}}]
}

proc apart::layout::survey {geometry segment} {

    set cell [field $geometry cell "the geometry table"]
    set ports [field $geometry ports "the geometry table"]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell name '$cell' is not a plain identifier"
    }
    if {[llength $ports] == 0} {
        error "the geometry table lists no ports"
    }
    set devices [read_devices $geometry]

    set supply [common_net $devices pmos b "n-well net"]
    set ground [common_net $devices {nmos thick} b "substrate net"]
    set resground [common_net $devices res b "substrate net"]
    if {$ground eq ""} {
        set ground $resground
    } elseif {$resground ne "" && $resground ne $ground} {
        error "resistors tie the substrate to '$resground', transistors to '$ground'"
    }
    set classes [lmap device $devices {dict get $device class}]
    if {$supply eq "" && "cap" in $classes} {
        set supply [lsearch -inline -nocase $ports vdd]
        if {$supply eq ""} {
            error "no n-well net and no vdd port to tie the capacitor shield to"
        }
    }
    set nets [concat {*}[lmap device $devices {dict values [dict get $device nets]}]]
    foreach port $ports {
        if {$port ni $nets} {
            error "port '$port' is not a terminal of any device"
        }
    }

    # mos sequences per class, then the row width
    set sequences [dict create]
    set widest 0.0
    foreach class {nmos thick pmos} {
        dict set sequences $class {}
        foreach entry [groups_of $devices $class] {
            set sequence [mos_sequence [lindex $entry 1]]
            dict lappend sequences $class $sequence
            set widest [expr {max($widest, [sequence_width [lrange $sequence 0 0]])}]
        }
    }
    lassign [cap_pairs $devices] cappairs capmiddle
    set cappitch 0.0
    foreach device [concat {*}$cappairs $capmiddle] {
        set cappitch [expr {max($cappitch, [dict get $device sizes w] + 3.1)}]
    }
    lassign [res_pairs $devices $segment] respairs resmiddle
    set slotwidth 0.0
    foreach half [concat {*}$respairs $resmiddle] {
        set slotwidth [expr {max($slotwidth, [dict get $half count] * 0.9)}]
    }
    set narrowest [snap [expr {max(20.0, $widest + 1.0, $cappitch + 1.0, $slotwidth + 1.0)}]]
    return [dict create cell $cell ports $ports supply $supply ground $ground devices $devices \
        sequences $sequences cappairs $cappairs capmiddle $capmiddle cappitch $cappitch \
        respairs $respairs resmiddle $resmiddle slotwidth $slotwidth narrowest $narrowest]
}

proc apart::layout::arrange {survey width} {
    variable stacking
    dict with survey {}
    set caps [concat {*}$cappairs $capmiddle]
    set halves [concat {*}$respairs $resmiddle]

    # rows, each with a routing channel above it
    set rows {}
    foreach class $stacking {
        switch $class {
            nmos - thick - pmos {
                foreach row [pack_rows [dict get $sequences $class] $width] {
                    lappend rows [dict create class $class sequences $row]
                }
            }
            res {
                if {[llength $halves]} {
                    set columns [expr {max(1, int($width / $slotwidth))}]
                    foreach slots [mirrored_slots $respairs $resmiddle $columns] {
                        lappend rows [dict create class res slots $slots pitch $slotwidth]
                    }
                }
            }
            cap {
                if {[llength $caps]} {
                    set columns [expr {max(1, int($width / $cappitch))}]
                    foreach slots [mirrored_slots $cappairs $capmiddle $columns] {
                        lappend rows [dict create class cap slots $slots pitch $cappitch]
                    }
                }
            }
        }
    }

    # nets of each channel, and the spines that join channels
    set rows [lmap row $rows {dict set row nets [row_nets $row]}]
    set users [dict create]
    foreach row $rows {
        foreach net [dict get $row nets] {
            dict incr users $net
        }
    }
    set spines {}
    foreach net [list $supply $ground {*}$ports] {
        if {$net ne "" && $net ni $spines} {
            lappend spines $net
        }
    }
    foreach net [lsort -dictionary [dict keys $users]] {
        if {[dict get $users $net] > 1 && $net ni $spines} {
            lappend spines $net
        }
    }

    return [dict create cell $cell ports $ports supply $supply ground $ground \
        rows $rows spines $spines]
}

proc apart::layout::row_nets {row} {
    set nets {}
    switch [dict get $row class] {
        nmos - thick - pmos {
            foreach sequence [dict get $row sequences] {
                foreach finger $sequence {
                    foreach terminal {d g s} {
                        lappend nets [dict get $finger device nets $terminal]
                    }
                }
            }
        }
        res {
            foreach half [dict get $row slots] {
                if {$half ne ""} {
                    lappend nets {*}[dict get $half ends]
                }
            }
        }
        cap {
            foreach device [dict get $row slots] {
                if {$device ne ""} {
                    lappend nets [dict get $device nets c0] [dict get $device nets c1]
                }
            }
        }
    }
    return [lsort -unique $nets]
}

# drawing

proc apart::layout::coordinate {value} {
    return [format %.3f [snap $value]]
}

proc apart::layout::rect {layer x1 y1 x2 y2} {
    variable paint
    dict lappend paint $layer [list $x1 $y1 $x2 $y2]
}

proc apart::layout::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc apart::layout::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc apart::layout::via3 {x y} {
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc apart::layout::place {name model params x y} {
    variable placed
    lappend placed [list $name $model $params $x $y]
}

# a tap strip: 0.53 um of tap diffusion with its contact, li and metal1
proc apart::layout::tap {type x1 x2 bottom} {
    set contact [dict get {psd psc nsd nsc mvpsd mvpsc} $type]
    rect $type $x1 $bottom $x2 [expr {$bottom + 0.53}]
    rect li [expr {$x1 + 0.04}] [expr {$bottom + 0.18}] [expr {$x2 - 0.04}] [expr {$bottom + 0.35}]
    rect $contact [expr {$x1 + 0.12}] [expr {$bottom + 0.18}] [expr {$x2 - 0.12}] [expr {$bottom + 0.35}]
    rect m1 [expr {$x1 + 0.14}] [expr {$bottom + 0.12}] [expr {$x2 - 0.14}] [expr {$bottom + 0.41}]
    rect mcon [expr {$x1 + 0.2}] [expr {$bottom + 0.18}] [expr {$x2 - 0.2}] [expr {$bottom + 0.35}]
    return [expr {$bottom + 0.265}]
}

proc apart::layout::stub {net x y layer} {
    return [dict create net $net x $x y $y layer $layer]
}

proc apart::layout::draw_mos {row left bottom} {
    set class [dict get $row class]
    set taptype [dict get {nmos psd thick mvpsd pmos nsd} $class]
    set base [expr {$bottom + 1.33}]
    set x $left
    set top $base
    set stubs {}
    set first 1
    foreach sequence [dict get $row sequences] {
        if {!$first} {
            set x [expr {$x + 1.0}]
        }
        set first 0
        foreach finger $sequence {
            dict with finger {}
            set xc [expr {$x + $half}]
            set x [expr {$x + 2 * $half + 0.35}]
            set yc [expr {$base + $w / 2.0 + $gate + 0.165}]
            set model [dict get $device model]
            place $name $model [list w [format %g $w] l [format %g $l] nf 1 m 1 guard 0 topc 1 botc 1] $xc $yc
            set top [expr {max($top, $yc + $w / 2.0 + $gate + 0.205)}]
            set nets [dict get $device nets]

            # drain on the left, source on the right, gate from the top contact
            foreach terminal {d s} side {-1 1} {
                set xstrip [expr {$xc + $side * $strip}]
                set xstub [expr {$xc + $side * $offset}]
                via1 $xstrip $yc
                if {$offset > $strip} {
                    rect m2 [expr {min($xstrip, $xstub) - 0.13}] [expr {$yc - 0.16}] \
                        [expr {max($xstrip, $xstub) + 0.13}] [expr {$yc + 0.16}]
                }
                lappend stubs [stub [dict get $nets $terminal] $xstub [expr {$yc - 0.16}] m2]
            }
            set yvia [expr {$yc + $w / 2.0 + $gate + 0.045}]
            via1 $xc $yvia
            lappend stubs [stub [dict get $nets g] $xc [expr {$yvia - 0.16}] m2]

            # the unused bottom gate contact is too small for metal1 on short gates
            set ybottom [expr {$yc - $w / 2.0 - $gate}]
            rect m1 [expr {$xc - 0.13}] [expr {$ybottom - 0.205}] [expr {$xc + 0.13}] [expr {$ybottom + 0.115}]
        }
    }
    set right [expr {$x + 0.15}]
    set taps [list [tap $taptype $left $right [expr {$bottom + 0.4}]]]
    set toptap [expr {$top + 0.4}]
    lappend taps [tap $taptype $left $right $toptap]
    if {$class eq "pmos"} {
        rect nwell [expr {$left - 0.4}] [expr {$bottom + 0.1}] [expr {$right + 0.4}] [expr {$toptap + 0.93}]
    }
    return [dict create stubs $stubs top [expr {$toptap + 0.53}] right $right taps $taps shield {} margin 0.6]
}

proc apart::layout::draw_res {row left bottom} {
    set pitch [dict get $row pitch]
    set bodybottom [expr {$bottom + 3.69}]
    set top $bodybottom
    set stubs {}
    set column 0
    foreach half [dict get $row slots] {
        set slotleft [expr {$left + 0.45 + $column * $pitch}]
        incr column
        if {$half eq ""} continue
        dict with half {}
        set bodytop [expr {$bodybottom + $length - 0.16}]
        set centre [expr {($bodybottom + $bodytop) / 2.0}]
        set top [expr {max($top, $bodytop + 2.16)}]
        set xs {}
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$slotleft + $index * 0.9}]
            lappend xs $x
            place ${name}_s[expr {$index + 1}] [dict get $device model] [list l [format %g $length] m 1 nx 1 guard 0] $x $centre
        }

        # series joins alternate between the bottom and the top heads
        for {set index 0} {$index < $count - 1} {incr index} {
            set x1 [expr {[lindex $xs $index] - 0.125}]
            set x2 [expr {[lindex $xs [expr {$index + 1}]] + 0.125}]
            if {$index % 2 == 0} {
                rect m1 $x1 [expr {$bodybottom - 2.13}] $x2 [expr {$bodybottom - 1.83}]
            } else {
                rect m1 $x1 [expr {$bodytop + 1.83}] $x2 [expr {$bodytop + 2.13}]
            }
        }
        foreach x [list [lindex $xs 0] [lindex $xs end]] net $ends {
            via1 $x [expr {$bodytop + 1.97}]
            lappend stubs [stub $net $x [expr {$bodytop + 1.81}] m2]
        }
    }
    set right [expr {$left + 0.45 + $column * $pitch + 0.5}]
    set taps [list [tap psd $left $right [expr {$bottom + 0.4}]]]
    return [dict create stubs $stubs top $top right $right taps $taps shield {} margin 0.8]
}

proc apart::layout::draw_cap {row left bottom} {
    set pitch [dict get $row pitch]
    set capbottom [expr {$bottom + 1.5}]
    set top $capbottom
    set stubs {}
    set column 0
    foreach device [dict get $row slots] {
        set xo [expr {$left + 0.5 + $pitch / 2.0 + $column * $pitch}]
        incr column
        if {$device eq ""} continue
        set w [dict get $device sizes w]
        set l [dict get $device sizes l]
        set yo [expr {$capbottom + $l / 2.0}]
        set top [expr {max($top, $capbottom + $l)}]
        place [dict get $device id] [dict get $device model] [list w [format %g $w] l [format %g $l] nx 1 ny 1] $xo $yo

        # the generator puts the plate 0.73 um left of the cell origin
        lappend stubs [stub [dict get $device nets c0] [expr {$xo - 0.73}] $yo m4]
        lappend stubs [stub [dict get $device nets c1] [expr {$xo + $w / 2.0 + 0.67}] $yo m4]
    }
    set right [expr {$left + 0.5 + $column * $pitch + 0.5}]
    set shield [list $left [expr {$bottom + 0.9}] $right [expr {$top + 0.6}]]
    return [dict create stubs $stubs top $top right $right taps {} shield $shield margin 1.6]
}

proc apart::layout::emit {plan} {
    variable paint
    variable placed
    set paint [dict create]
    set placed {}

    dict with plan {}
    set spinex [dict create]
    set index 0
    foreach net $spines {
        dict set spinex $net [expr {0.65 + 0.6 * $index}]
        incr index
    }
    set left [expr {0.65 + 0.6 * ([llength $spines] - 1) + 0.15 + 1.5}]
    set reach [dict create]
    set bottom 0.0
    set right $left

    foreach row $rows {
        set class [dict get $row class]
        switch $class {
            nmos - thick - pmos {set drawn [draw_mos $row $left $bottom]}
            res {set drawn [draw_res $row $left $bottom]}
            cap {set drawn [draw_cap $row $left $bottom]}
        }
        set right [expr {max($right, [dict get $drawn right])}]

        # taps and the capacitor shield reach their spine on metal1
        set tapnet [expr {$class eq "pmos" ? $supply : $ground}]
        foreach y [dict get $drawn taps] {
            set x [dict get $spinex $tapnet]
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$left + 0.3}] [expr {$y + 0.145}]
            via1 $x $y
            dict lappend reach $tapnet $y
        }
        if {[llength [dict get $drawn shield]]} {
            lassign [dict get $drawn shield] x1 y1 x2 y2
            rect m1 $x1 $y1 $x2 $y2
            set x [dict get $spinex $supply]
            rect m1 [expr {$x - 0.16}] $y1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
            via1 $x [expr {$y1 + 0.25}]
            dict lappend reach $supply [expr {$y1 + 0.25}]
        }

        # one track a net, spine nets first
        set nets [dict get $row nets]
        set order {}
        foreach net $spines {
            if {$net in $nets} {
                lappend order $net
            }
        }
        foreach net [lsort -dictionary $nets] {
            if {$net ni $spines} {
                lappend order $net
            }
        }
        set track [expr {[dict get $drawn top] + [dict get $drawn margin]}]
        set tracks [dict create]
        foreach net $order {
            dict set tracks $net $track
            set track [expr {$track + 0.65}]
        }
        foreach net $order {
            set yt [dict get $tracks $net]
            set mine [lsort -real -index 0 [lmap s [dict get $drawn stubs] {
                expr {[dict get $s net] eq $net ? [list [dict get $s x] [dict get $s y] [dict get $s layer]] : [continue]}
            }]]
            set xs [lmap s $mine {lindex $s 0}]
            if {[dict exists $spinex $net]} {
                lappend xs [dict get $spinex $net]
                via2 [dict get $spinex $net] $yt
                dict lappend reach $net $yt
            }
            set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.25, [tcl::mathfunc::max {*}$xs] - 1.0)}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 1.0)}]
            rect m3 $x1 [expr {$yt - 0.17}] $x2 [expr {$yt + 0.17}]

            # stubs of one net closer than a via pitch share a bridged via
            set previous ""
            set lastvia ""
            foreach s $mine {
                lassign $s x y layer
                if {$layer eq "m4"} {
                    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yt + 0.17}]
                    via3 $x $yt
                    continue
                }
                rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {$yt + 0.185}]
                if {$previous ne "" && $x - $previous < 0.6} {
                    rect m2 $previous [expr {$yt - 0.185}] $x [expr {$yt + 0.185}]
                }
                if {$lastvia eq "" || $x - $lastvia >= 0.42} {
                    via2 $x $yt
                    set lastvia $x
                }
                set previous $x
            }
        }
        set bottom [expr {$track - 0.65 + 0.17 + 0.3}]
    }
    set top $bottom

    # spines, with the ports running to the top edge
    dict for {net x} $spinex {
        set ys [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        if {$net in $ports} {
            lappend ys [expr {$top - 0.2}]
        }
        if {![llength $ys]} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y1 + 1.0)}]
        rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    return [dict create plan $plan paint $paint placed $placed spinex $spinex \
        width [expr {$right + 0.5}] height $top]
}

# the fixed part of the Magic script
namespace eval apart::layout {
    variable header {# generated by lib/apart/layout.tcl; rebuild with: make @CELL@_sky130
# draws @CELL@ with the sky130 device generators and writes build/layout/@CELL@.mag and .gds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cell for each distinct generator call, placed by its origin
proc device {name model params x y} {
    global generated
    set key [list $model $params]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$model {*}$params]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $generated($key) child 0 0
    identify $name
}

cellname create @CELL@_draft
load @CELL@_draft
}
}

proc apart::layout::script {drawing} {
    variable header
    dict with drawing {}
    dict with plan {}

    set lines [list [string trimright [string map [list @CELL@ $cell] $header]] "" "# devices"]
    foreach item $placed {
        lassign $item name model params x y
        lappend lines "device $name $model [list $params] [coordinate $x] [coordinate $y]"
    }

    # metals before the contacts that join them
    set titles {
        nwell n-well psd {substrate taps} nsd {well taps} mvpsd {thick-oxide substrate taps}
        li {tap local interconnect} m1 metal1 m2 {metal2 stubs and spines} m3 {metal3 tracks}
        m4 {metal4 plate stubs} psc {substrate tap contacts} nsc {well tap contacts}
        mvpsc {thick-oxide substrate tap contacts} mcon {tap mcon} via1 via1 via2 via2 via3 via3
    }
    dict for {layer title} $titles {
        if {![dict exists $paint $layer]} continue
        lappend lines "" "# $title"
        foreach box [dict get $paint $layer] {
            lappend lines "rect $layer [join [lmap value $box {coordinate $value}]]"
        }
    }

    lappend lines "" "# flat cell with its ports on the spine ends"
    lappend lines "flatten $cell" "load $cell"
    set index 0
    foreach port $ports {
        incr index
        set x [dict get $spinex $port]
        set corners [list [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height]
        lappend lines "box values [join [lmap value $corners {string cat [coordinate $value] um}]]"
        lappend lines "label $port c metal2" "port make $index"
    }
    lappend lines "box values 0 0 0 0" ""

    # a save under a path renames the cell, so the GDS goes first
    lappend lines "file mkdir build/layout"
    lappend lines "gds write build/layout/$cell.gds"
    lappend lines "save build/layout/$cell.mag"
    lappend lines "quit -noprompt"
    return "[join $lines \n]\n"
}
