namespace eval apart::layout {
    namespace export write

    # kit subcircuits the writer can draw: class, terminals, parameters,
    # minimum length, gate-to-poly-contact distance of the generator, and
    # how far the generator moves the diffusion down when it leaves out the
    # lower gate contact
    variable models {
        sky130_fd_pr__pfet_01v8         {class pmos terminals {d g s b} params {w l} lmin 0.15 gate 0.32 drop 0.18}
        sky130_fd_pr__pfet_01v8_lvt     {class pmos terminals {d g s b} params {w l} lmin 0.35 gate 0.32 drop 0.18}
        sky130_fd_pr__nfet_01v8         {class nmos terminals {d g s b} params {w l} lmin 0.15 gate 0.275 drop 0.155}
        sky130_fd_pr__nfet_01v8_lvt     {class nmos terminals {d g s b} params {w l} lmin 0.15 gate 0.275 drop 0.155}
        sky130_fd_pr__nfet_03v3_nvt     {class thick terminals {d g s b} params {w l} lmin 0.5 gate 0.275 drop 0.155}
        sky130_fd_pr__cap_mim_m3_1      {class cap terminals {c0 c1} params {w l}}
        sky130_fd_pr__res_xhigh_po_0p35 {class res terminals {r0 r1 b} params {l}}
        sky130_fd_pr__res_high_po_0p35  {class res terminals {r0 r1 b} params {l}}
    }

    # limits of the scheme, in um
    variable limits {
        wmax 100 finger 15 wfinger 0.42
        capmin 2 capmax 30
        segments {40 80 160} segmentmin 1
        track 1.0 gap 1.0 fill 0.8
    }
}

# The writer draws a unit whose every model is in its table, and no unit
# whose models it does not know at all. A unit with some of each is an
# error, since its layout would lack devices.
proc apart::layout::draws {geometry} {
    variable models
    set known {}
    set unknown {}
    foreach record [dict get $geometry devices] {
        set model [lindex $record 1]
        if {[dict exists $models $model]} {
            lappend known $model
        } else {
            lappend unknown $model
        }
    }
    if {[llength $known] && [llength $unknown]} {
        error "the layout writer draws [lindex $known 0] but not [join [lsort -unique $unknown] {, }]"
    }
    expr {[llength $unknown] == 0}
}

# Each resistor segment and row width gives a drawing, and the one kept has
# the least signal wire weighted by the square root of its area and by any
# aspect ratio beyond 1.6. The widths run up to the one that puts all the
# clusters in a single tier.
proc apart::layout::write {geometry path} {
    variable limits
    set best ""
    foreach segment [dict get $limits segments] {
        set survey [survey $geometry $segment]
        set narrowest [dict get $survey narrowest]
        set tier 20.0
        foreach cluster [dict get $survey clusters] {
            set tier [expr {$tier + [dict get $cluster width] + 2.0}]
        }
        set widest [expr {max($narrowest + 100.0, $tier)}]
        for {set width $narrowest} {$width <= $widest} {set width [expr {$width + 20.0}]} {
            try {
                set drawing [emit [arrange $survey $width]]
            } trap {APART LAYOUT ROOM} {} {
                continue
            }
            set x [dict get $drawing width]
            set y [dict get $drawing height]
            set cost [expr {[dict get $drawing wiring] * sqrt($x * $y) * max(1.0, max($x, $y) / min($x, $y) / 1.6)}]
            if {$best eq "" || $cost < $best} {
                set best $cost
                set chosen $drawing
            }
        }
    }
    if {$best eq ""} {
        error "no row width leaves room for the risers"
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

# the fewest fingers within the finger width limit
proc apart::layout::fingers {w} {
    variable limits
    set count 1
    while {$w / $count > [dict get $limits finger]} {
        incr count
    }
    return $count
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
    set model [dict get $models [dict get $device model]]
    return [dict create device $device w $width l $l strip $strip offset $offset half $half \
        gate [dict get $model gate] drop [dict get $model drop]]
}

proc apart::layout::device_fingers {device} {
    set w [dict get $device sizes w]
    set count [fingers $w]
    set width [hundredth [expr {$w / $count}]]
    if {abs($width * $count - $w) > 0.005 * $w} {
        error "device [dict get $device name]: w $w does not split into $count fingers of whole hundredths"
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result [dict merge [finger $device $count] [dict create name "[dict get $device id]_f$index"]]
    }
    return $result
}

proc apart::layout::sequence_width {sequence} {
    set width 0.0
    foreach finger $sequence {
        set width [expr {$width + 2 * [dict get $finger half] + 0.35}]
    }
    return $width
}

proc apart::layout::signal_nets {device rails} {
    return [lmap net [dict values [dict get $device nets]] {
        expr {$net in $rails ? [continue] : $net}
    }]
}

# Transistors of one class joined drain to source by a net that nothing
# else uses form a stack. A stack is drawn as one unit with the upper device
# on the left, so that its inner net joins neighbouring fingers.
proc apart::layout::stacks {devices reserved rails} {
    set uses [dict create]
    set index 0
    foreach device $devices {
        dict for {terminal net} [dict get $device nets] {
            dict lappend uses $net [list $index $terminal]
        }
        incr index
    }

    set below [dict create]
    set above [dict create]
    set inner {}
    dict for {net found} $uses {
        if {$net in $reserved || [llength $found] != 2} continue
        lassign $found first second
        lassign $first one onerole
        lassign $second two tworole
        set class [dict get [lindex $devices $one] class]
        if {$one == $two || $class ni {nmos thick pmos} || [dict get [lindex $devices $two] class] ne $class} continue
        switch $onerole$tworole {
            sd {lassign [list $one $two] upper lower}
            ds {lassign [list $two $one] upper lower}
            default continue
        }
        if {[dict exists $below $upper] || [dict exists $above $lower]} continue
        dict set below $upper $lower
        dict set above $lower $upper
        lappend inner $net
    }

    set units {}
    set done [dict create]
    set index 0
    foreach device $devices {
        if {[dict get $device class] in {nmos thick pmos} && ![dict exists $above $index]} {
            set chain [list $index]
            set at $index
            while {[dict exists $below $at]} {
                set at [dict get $below $at]
                lappend chain $at
            }
            foreach at $chain {
                dict set done $at 1
            }
            lappend units [unit [lmap at $chain {lindex $devices $at}] $inner $rails]
        }
        incr index
    }

    # devices on a closed loop of inner nets stand alone
    set index 0
    foreach device $devices {
        if {[dict get $device class] in {nmos thick pmos} && ![dict exists $done $index]} {
            lappend units [unit [list $device] $inner $rails]
        }
        incr index
    }
    return $units
}

proc apart::layout::unit {members inner rails} {
    set fingers {}
    set nets {}
    foreach device $members {
        lappend fingers {*}[device_fingers $device]
        foreach terminal {d g s} {
            set net [dict get $device nets $terminal]
            if {$net ni $inner && $net ni $rails} {
                lappend nets $net
            }
        }
    }
    set first [lindex $members 0]
    return [dict create id [dict get $first id] class [dict get $first class] devices $members \
        fingers $fingers width [sequence_width $fingers] nets [lsort -unique $nets]]
}

# items with a common key in pairs at mirrored places, odd ones in the middle
proc apart::layout::mirror {items keys} {
    set bykey [dict create]
    foreach item $items key $keys {
        dict lappend bykey $key $item
    }
    set front {}
    set middle {}
    set back {}
    dict for {key group} $bykey {
        while {[llength $group] >= 2} {
            lappend front [lindex $group 0]
            set back [linsert $back 0 [lindex $group 1]]
            set group [lrange $group 2 end]
        }
        if {[llength $group]} {
            lappend middle [lindex $group 0]
        }
    }
    return [concat $front $middle $back]
}

# a resistor as one run of an even number of straight segments, so that
# both of its ends stand at the foot of the row
proc apart::layout::serpentine {device longest} {
    set l [dict get $device sizes l]
    set count [expr {2 * max(1, int(ceil($l / (2.0 * $longest) - 1e-9)))}]
    return [dict create device $device name [dict get $device id] count $count \
        length [hundredth [expr {$l / $count}]] ends [list [dict get $device nets r0] [dict get $device nets r1]]]
}

# A stub at x clears the feet of other nets by the distance, and a foot of
# its own net either by the distance or not at all.
proc apart::layout::clear {feet x net distance} {
    foreach foot $feet {
        lassign $foot at owner
        set apart [expr {abs($x - $at)}]
        if {$apart < $distance && !($owner eq $net && $apart < 1e-6)} {
            return 0
        }
    }
    return 1
}

# a place for a stub within reach of the centre: a foot of its own net if
# there is one, else the clear x nearest the centre
proc apart::layout::clear_near {feet centre reach net distance} {
    set best ""
    foreach foot $feet {
        lassign $foot at owner
        if {$owner eq $net && abs($at - $centre) <= $reach && [clear $feet $at $net $distance]
                && ($best eq "" || abs($at - $centre) < abs($best - $centre))} {
            set best $at
        }
    }
    if {$best ne ""} {
        return $best
    }
    for {set offset 0.0} {$offset <= $reach} {set offset [expr {$offset + 0.05}]} {
        foreach x [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
            if {[clear $feet $x $net $distance]} {
                return [snap $x]
            }
        }
    }
    return ""
}

# A floating gate is a net on capacitor plates and transistor gates that
# reaches no drain or source. Its capacitors, its resistors and the stacks
# it drives form one cluster. The passives left over form clusters of their
# own, joined by the nets they share.
proc apart::layout::clusters {devices units reserved rails segment} {
    set gates {}
    set diffusion {}
    set plates {}
    foreach device $devices {
        set nets [dict get $device nets]
        switch [dict get $device class] {
            nmos - thick - pmos {
                lappend gates [dict get $nets g]
                lappend diffusion [dict get $nets d] [dict get $nets s]
            }
            cap {
                lappend plates {*}[dict values $nets]
            }
        }
    }
    set floating {}
    foreach net $plates {
        if {$net in $gates && $net ni $diffusion && $net ni $reserved && $net ni $floating} {
            lappend floating $net
        }
    }

    set taken [dict create]
    set used [dict create]
    set clusters {}
    foreach net $floating {
        set passives {}
        foreach device $devices {
            if {[dict get $device class] in {cap res} && ![dict exists $taken [dict get $device id]]
                    && $net in [dict values [dict get $device nets]]} {
                lappend passives $device
                dict set taken [dict get $device id] 1
            }
        }
        set driven {}
        foreach unit $units {
            if {[dict exists $used [dict get $unit id]]} continue
            foreach device [dict get $unit devices] {
                if {[dict get $device nets g] eq $net} {
                    lappend driven $unit
                    dict set used [dict get $unit id] 1
                    break
                }
            }
        }
        lappend clusters [cluster $net $passives $driven $rails $segment]
    }

    set rest [lmap device $devices {
        expr {[dict get $device class] in {cap res} && ![dict exists $taken [dict get $device id]] ? $device : [continue]}
    }]
    while {[llength $rest]} {
        set group [lrange $rest 0 0]
        set nets [signal_nets [lindex $rest 0] $rails]
        set rest [lrange $rest 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set keep {}
            foreach device $rest {
                set mine [signal_nets $device $rails]
                if {[llength [lmap net $mine {expr {$net in $nets ? $net : [continue]}}]]} {
                    lappend group $device
                    lappend nets {*}$mine
                    set grown 1
                } else {
                    lappend keep $device
                }
            }
            set rest $keep
        }
        lappend clusters [cluster "" $group {} $rails $segment]
    }

    set logic [lmap unit $units {expr {[dict exists $used [dict get $unit id]] ? [continue] : $unit}}]
    return [list $clusters $logic]
}

# The resistor field of a cluster, in x only. Segments stand on a 0.9 um
# pitch. Resistors with the same far end are paired at mirrored places, and
# each is turned so that it meets its left neighbour on a common net, the
# floating gate where it can; two ends that meet share one foot. The
# capacitors sit over the bodies, each moved right until its metal4 stubs
# land on a foot of their own net or drop clear of the others.
proc apart::layout::cluster {net passives units rails segment} {
    set resistors [lmap device $passives {expr {[dict get $device class] eq "res" ? $device : [continue]}}]
    set caps [lmap device $passives {expr {[dict get $device class] eq "cap" ? $device : [continue]}}]

    set keys [lmap device $resistors {lsort [lsearch -all -inline -not -exact [signal_nets $device $rails] $net]}]
    set x 0.45
    set feet {}
    set joins {}
    set runs {}
    set previous ""
    foreach device [mirror $resistors $keys] {
        set run [serpentine $device $segment]
        lassign [dict get $run ends] first second
        if {($previous ne "" && $second eq $previous) || ($previous ne $first && $first eq $net)} {
            dict set run ends [list $second $first]
        }
        lassign [dict get $run ends] first second
        dict set run x $x
        set last [expr {$x + ([dict get $run count] - 1) * 0.9}]
        if {$previous ne "" && $first eq $previous} {
            lappend joins [list [expr {$x - 0.9}] $x]
        } else {
            lappend feet [list $x $first]
        }
        lappend feet [list $last $second]
        lappend runs $run
        set previous $second
        set x [expr {$last + 0.9}]
    }
    set width [expr {$x - 0.45}]

    set keys [lmap cap $caps {lsort [dict values [dict get $cap nets]]}]
    set previous ""
    set capped {}
    foreach cap [mirror $caps $keys] {
        set w [dict get $cap sizes w]
        set top [dict get $cap nets c0]
        set bottom [dict get $cap nets c1]
        set xo [expr {$w / 2.0 + 0.93}]
        if {$previous ne ""} {
            lassign $previous before wide
            set xo [expr {max($xo, $before + ($wide + $w) / 2.0 + 3.1)}]
        }
        while 1 {
            set strip [expr {$xo + $w / 2.0 + 0.67}]
            set plate [clear_near $feet [expr {$xo - 0.73}] [expr {$w / 2.0 - 0.345}] $top 0.62]
            if {$plate ne "" && [clear $feet $strip $bottom 0.62]} break
            set xo [expr {$xo + 0.05}]
        }
        lappend capped [dict create device $cap xo [snap $xo] plate $plate strip [snap $strip]]
        set previous [list $xo $w]
        set width [expr {max($width, $xo + $w / 2.0 + 1.4)}]
    }

    set nets {}
    foreach device $passives {
        lappend nets {*}[signal_nets $device $rails]
    }
    set mos -1.0
    foreach unit $units {
        lappend nets {*}[dict get $unit nets]
        set mos [expr {$mos + [dict get $unit width] + 1.0}]
    }
    return [dict create net $net runs $runs feet $feet joins $joins caps $capped units $units \
        width [snap [expr {max($width, $mos)}]] nets [lsort -unique $nets]]
}

# total span of the nets that clusters share, in a given order
proc apart::layout::spread {order} {
    set x 0.0
    set where [dict create]
    foreach cluster $order {
        set centre [expr {$x + [dict get $cluster width] / 2.0}]
        foreach net [dict get $cluster nets] {
            dict lappend where $net $centre
        }
        set x [expr {$x + [dict get $cluster width] + 2.0}]
    }
    set total 0.0
    dict for {net xs} $where {
        set total [expr {$total + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return $total
}

# each cluster at its best place in turn, then pairwise swaps while they help
proc apart::layout::order_clusters {clusters} {
    set order {}
    foreach cluster $clusters {
        set best ""
        for {set at 0} {$at <= [llength $order]} {incr at} {
            set trial [linsert $order $at $cluster]
            set cost [spread $trial]
            if {$best eq "" || $cost < $best - 1e-9} {
                set best $cost
                set chosen $trial
            }
        }
        set order $chosen
    }
    set best [spread $order]
    set improved 1
    while {$improved} {
        set improved 0
        for {set i 0} {$i < [llength $order]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
                set trial $order
                lset trial $i [lindex $order $j]
                lset trial $j [lindex $order $i]
                set cost [spread $trial]
                if {$cost < $best - 1e-9} {
                    set best $cost
                    set order $trial
                    set improved 1
                }
            }
        }
    }
    return $order
}

# The wire a net needs in the channel scheme: in every row it uses, a track
# over its pins that reaches the riser, the riser itself, and for a port the
# way to the nearer side edge. The spans are {row y x1 x2}.
proc apart::layout::wire {spans port width} {
    set ys {}
    set lows {}
    set highs {}
    set length 0.0
    foreach span $spans {
        lassign $span row y x1 x2
        lappend ys $y
        lappend lows $x1
        lappend highs $x2
        set length [expr {$length + $x2 - $x1}]
    }
    set length [expr {$length + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    if {$low > $high} {
        set reach ""
        foreach x [concat $lows $highs] {
            set extra 0.0
            foreach a $lows b $highs {
                set extra [expr {$extra + max(0.0, $a - $x) + max(0.0, $x - $b)}]
            }
            if {$reach eq "" || $extra < $reach} {
                set reach $extra
            }
        }
        set length [expr {$length + $reach}]
    }
    if {$port} {
        set length [expr {$length + min([tcl::mathfunc::min {*}$lows], max(0.0, $width - [tcl::mathfunc::max {*}$highs]))}]
    }
    return $length
}

# the spans of a net with one more pin interval in a row
proc apart::layout::with_pins {spans row y x1 x2} {
    set index [lsearch -index 0 -exact $spans $row]
    if {$index < 0} {
        return [linsert $spans end [list $row $y $x1 $x2]]
    }
    lassign [lindex $spans $index] row y a b
    return [lreplace $spans $index $index [list $row $y [expr {min($a, $x1)}] [expr {max($b, $x2)}]]]
}

# pins are {row y x1 x2 owner}
proc apart::layout::spans_of {pins} {
    set spans {}
    foreach pin $pins {
        set spans [with_pins $spans {*}[lrange $pin 0 3]]
    }
    return $spans
}

# the cheapest free place for a unit in the rows of its class, at the x its
# nets pull it to or against a neighbour, as {cost row x}
proc apart::layout::best_place {unit classes occupied pins ports width pitch gap} {
    set w [dict get $unit width]
    set nets [dict get $unit nets]
    set spans [dict create]
    set before [dict create]
    set ends {}
    foreach net $nets {
        set list [expr {[dict exists $pins $net] ? [spans_of [dict get $pins $net]] : {}}]
        dict set spans $net $list
        dict set before $net [expr {[llength $list] ? [wire $list [expr {$net in $ports}] $width] : 0.0}]
        foreach span $list {
            lappend ends {*}[lrange $span 2 3]
        }
    }
    set want [expr {([llength $ends] ? [lindex [lsort -real $ends] [expr {[llength $ends] / 2}]] : $width / 2.0) - $w / 2.0}]

    set choice ""
    for {set row 0} {$row < [llength $classes]} {incr row} {
        if {[lindex $classes $row] ne [dict get $unit class]} continue
        set y [expr {($row + 0.5) * $pitch}]
        set start 0.0
        foreach span [concat [lindex $occupied $row] [list [list $width $width]]] {
            lassign $span a b
            if {$a - $start >= $w + $gap} {
                set last [expr {$a - $w - $gap}]
                foreach x [lsort -unique -real [list $start $last [expr {min(max($want, $start), $last)}]]] {
                    set cost 0.0
                    foreach net $nets {
                        set after [wire [with_pins [dict get $spans $net] $row $y $x [expr {$x + $w}]] [expr {$net in $ports}] $width]
                        set cost [expr {$cost + $after - [dict get $before $net]}]
                    }
                    if {$choice eq "" || $cost < [lindex $choice 0] - 1e-9} {
                        set choice [list $cost $row $x]
                    }
                }
            }
            set start [expr {max($start, $b)}]
        }
    }

    # a unit that finds no gap goes past the end of the least filled row
    if {$choice eq ""} {
        set least ""
        for {set row 0} {$row < [llength $classes]} {incr row} {
            if {[lindex $classes $row] ne [dict get $unit class]} continue
            set end [expr {[llength [lindex $occupied $row]] ? [lindex $occupied $row end 1] : 0.0}]
            if {$least eq "" || $end < $least} {
                set least $end
                set choice [list 0.0 $row $end]
            }
        }
    }
    return $choice
}

# The transistors outside the clusters go to rows of their class, one unit
# at a time: the unit with the most nets already placed goes first, to the
# free place in its rows that adds least wire to its nets. The clusters
# above the rows start the process.
proc apart::layout::place_logic {units fixed ports width} {
    variable limits
    set gap [dict get $limits gap]
    set fill [dict get $limits fill]
    if {![llength $units]} {
        return {}
    }

    # rows of the classes interleaved from the bottom, the thick row on top
    set skeleton {}
    foreach class {nmos thick pmos} rank {0 2 1} {
        set total 0.0
        foreach unit $units {
            if {[dict get $unit class] eq $class} {
                set total [expr {$total + [dict get $unit width] + $gap}]
            }
        }
        if {$total == 0.0} continue
        set count [expr {max(1, int(ceil($total / ($width * $fill))))}]
        for {set row 1} {$row <= $count} {incr row} {
            lappend skeleton [list [expr {double($row) / $count}] $rank $class]
        }
    }
    set classes [lmap item [lsort -real -index 0 [lsort -integer -index 1 $skeleton]] {lindex $item 2}]

    # heights in rows of a typical pitch, the cluster tiers above them
    set pitch 12.0
    set top [expr {[llength $classes] * $pitch + 6.0}]
    set pins [dict create]
    dict for {net places} $fixed {
        foreach place $places {
            lassign $place x1 x2 tier
            dict lappend pins $net [list [expr {[llength $classes] + $tier}] [expr {$top + $tier * 60.0}] $x1 $x2 fixed]
        }
    }
    set degree [dict create]
    foreach unit $units {
        foreach net [dict get $unit nets] {
            dict incr degree $net
        }
    }
    dict for {net places} $fixed {
        dict incr degree $net [llength $places]
    }

    set occupied [lrepeat [llength $classes] {}]
    set where [lrepeat [llength $units] {}]
    set waiting [lsearch -all [lrepeat [llength $units] x] x]
    while {[llength $waiting]} {

        # the unit most tied to what is placed
        set best -1.0
        foreach index $waiting {
            set score 0.0
            foreach net [dict get [lindex $units $index] nets] {
                if {[dict exists $pins $net]} {
                    set score [expr {$score + 1.0 / [dict get $degree $net]}]
                }
            }
            if {$score > $best} {
                set best $score
                set chosen $index
            }
        }
        set waiting [lsearch -all -inline -not -exact $waiting $chosen]
        set unit [lindex $units $chosen]
        lassign [best_place $unit $classes $occupied $pins $ports $width $pitch $gap] cost row x
        lassign [put $unit $chosen $row [snap $x] $occupied $pins $pitch $gap] occupied pins
        lset where $chosen [list $row [snap $x]]
    }

    set rows [lrepeat [llength $classes] {}]
    foreach unit $units place $where {
        lassign $place row x
        lset rows $row [concat [lindex $rows $row] [list [list $x [dict get $unit fingers]]]]
    }
    return [lmap class $classes items $rows {
        dict create kind mos class $class items [lsort -real -index 0 $items]
    }]
}

proc apart::layout::put {unit index row x occupied pins pitch gap} {
    set w [dict get $unit width]
    lset occupied $row [lsort -real -index 0 [concat [lindex $occupied $row] [list [list $x [expr {$x + $w + $gap}]]]]]
    set y [expr {($row + 0.5) * $pitch}]
    foreach net [dict get $unit nets] {
        dict lappend pins $net [list $row $y $x [expr {$x + $w}] $index]
    }
    return [list $occupied $pins]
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
    set nets [concat {*}[lmap device $devices {dict values [dict get $device nets]}]]
    foreach port $ports {
        if {$port ni $nets} {
            error "port '$port' is not a terminal of any device"
        }
    }

    set rails [lmap net [list $supply $ground] {expr {$net eq "" ? [continue] : $net}}]
    set units [stacks $devices [concat $rails $ports] $rails]
    lassign [clusters $devices $units [concat $rails $ports] $rails $segment] clusters logic
    set narrowest 20.0
    foreach item [concat $logic $clusters] {
        set narrowest [expr {max($narrowest, [dict get $item width] + 1.0)}]
    }
    return [dict create cell $cell ports $ports supply $supply ground $ground rails $rails \
        devices $devices clusters $clusters logic $logic narrowest [snap $narrowest]]
}

# Rows from the bottom: the other transistors, then for each tier of
# clusters a row of their transistors under a row of their passives.
proc apart::layout::arrange {survey width} {
    variable limits
    set gap [dict get $limits gap]
    dict with survey {}

    # a transistor outside the clusters ties together the clusters it shares nets with
    set ordering {}
    foreach cluster $clusters {
        set ties {}
        foreach unit $logic {
            foreach net [dict get $unit nets] {
                if {$net in [dict get $cluster nets]} {
                    lappend ties "unit [dict get $unit id]"
                    break
                }
            }
        }
        lappend ordering [dict set cluster nets [concat [dict get $cluster nets] $ties]]
    }

    set tiers {}
    set tier {}
    set used 0.0
    foreach cluster [order_clusters $ordering] {
        set w [dict get $cluster width]
        if {[llength $tier] && $used + $w > $width} {
            lappend tiers $tier
            set tier {}
            set used 0.0
        }
        lappend tier [list $used $cluster]
        set used [expr {$used + $w + 2.0}]
    }
    if {[llength $tier]} {
        lappend tiers $tier
    }

    set fixed [dict create]
    set placed {}
    foreach tier $tiers {
        foreach item $tier {
            lassign $item x cluster
            set far [expr {$x + [dict get $cluster width]}]
            foreach net [dict get $cluster nets] {
                dict lappend fixed $net [list $x $far [llength $placed]]
            }
        }
        lappend placed $tier
    }
    set rows [place_logic $logic $fixed $ports $width]

    foreach tier $tiers {
        set classes {}
        foreach item $tier {
            foreach unit [dict get [lindex $item 1] units] {
                lappend classes [dict get $unit class]
            }
        }
        set classes [lmap class {nmos thick pmos} {expr {$class in $classes ? $class : [continue]}}]

        # a tier without transistors still needs the channel under its passives
        if {![llength $classes]} {
            set classes [list ""]
        }
        foreach class $classes {
            set items {}
            foreach item $tier {
                lassign $item x cluster
                set mine [lmap unit [dict get $cluster units] {expr {[dict get $unit class] eq $class ? $unit : [continue]}}]
                set total [expr {-$gap}]
                foreach unit $mine {
                    set total [expr {$total + [dict get $unit width] + $gap}]
                }
                set at [snap [expr {$x + max(0.0, ([dict get $cluster width] - $total) / 2.0)}]]
                foreach unit $mine {
                    lappend items [list $at [dict get $unit fingers]]
                    set at [snap [expr {$at + [dict get $unit width] + $gap}]]
                }
            }
            lappend rows [dict create kind mos class $class items $items]
        }
        lappend rows [dict create kind res clusters $tier]
    }
    return [dict create cell $cell ports $ports supply $supply ground $ground rails $rails rows $rows]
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

# via stack on a resistor foot, its metal3 pad of the minimum area
proc apart::layout::foot_stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    via3 $x $y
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
    set items [dict get $row items]
    if {![llength $items]} {
        return [dict create stubs {} top $bottom right $left taps {} blocked {} margin 0.6]
    }
    set taptype [dict get {nmos psd thick mvpsd pmos nsd} $class]
    set rail [dict get $row rail]
    set lowtap [expr {$bottom + 0.665}]
    set base [expr {$bottom + 1.33}]
    set top $base
    set stubs {}
    set right $left
    foreach item $items {
        lassign $item start sequence
        set x [expr {$left + $start}]
        foreach finger $sequence {
            dict with finger {}
            set xc [expr {$x + $half}]
            set x [expr {$x + 2 * $half + 0.35}]
            set yc [expr {$base + $w / 2.0 + $gate + 0.165}]
            set model [dict get $device model]
            place $name $model [list w [format %g $w] l [format %g $l] nf 1 m 1 guard 0 topc 1 botc 0] $xc [expr {$yc + $drop}]
            set top [expr {max($top, $yc + $w / 2.0 + $gate + 0.205)}]
            set nets [dict get $device nets]

            # drain on the left, source on the right, gate from the top contact;
            # a terminal on the rail of the row drops on metal2 to the lower tap
            foreach terminal {d s} side {-1 1} {
                set xstrip [expr {$xc + $side * $strip}]
                set xstub [expr {$xc + $side * $offset}]
                via1 $xstrip $yc
                if {$offset > $strip} {
                    rect m2 [expr {min($xstrip, $xstub) - 0.13}] [expr {$yc - 0.16}] \
                        [expr {max($xstrip, $xstub) + 0.13}] [expr {$yc + 0.16}]
                }
                if {[dict get $nets $terminal] eq $rail} {
                    rect m2 [expr {$xstub - 0.07}] $lowtap [expr {$xstub + 0.07}] $yc
                    via1 $xstub $lowtap
                } else {
                    lappend stubs [stub [dict get $nets $terminal] $xstub [expr {$yc - 0.16}] m2]
                }
            }
            set yvia [expr {$yc + $w / 2.0 + $gate + 0.045}]
            via1 $xc $yvia
            lappend stubs [stub [dict get $nets g] $xc [expr {$yvia - 0.16}] m2]
        }
        set right [expr {max($right, $x)}]
    }
    set right [expr {$right + 0.15}]
    set taps [list [tap $taptype $left $right [expr {$bottom + 0.4}]]]
    set toptap [expr {$top + 0.4}]
    lappend taps [tap $taptype $left $right $toptap]
    if {$class eq "pmos"} {
        rect nwell [expr {$left - 0.4}] [expr {$bottom + 0.1}] [expr {$right + 0.4}] [expr {$toptap + 0.93}]
    }
    return [dict create stubs $stubs top [expr {$toptap + 0.53}] right $right taps $taps blocked {} margin 0.6]
}

# A row of resistor fields drawn feet down. Every resistor end stands on a
# via stack whose metal4 stub drops into the channel below, and so do the
# plates of the capacitors over the bodies. The substrate tap runs along the top.
proc apart::layout::draw_res {row left bottom} {
    set footing [expr {$bottom + 0.31}]
    set bodybottom [expr {$footing + 1.97}]
    set headtop $bodybottom
    set captop $bottom
    set stubs {}
    set blocked {}
    set right $left
    foreach item [dict get $row clusters] {
        lassign $item start cluster
        set origin [expr {$left + $start}]
        set right [expr {max($right, $origin + [dict get $cluster width])}]
        foreach run [dict get $cluster runs] {
            dict with run {}
            set bodytop [expr {$bodybottom + $length - 0.16}]
            set centre [expr {($bodybottom + $bodytop) / 2.0}]
            set headtop [expr {max($headtop, $bodytop + 2.16)}]
            set xs {}
            for {set index 0} {$index < $count} {incr index} {
                lappend xs [expr {$origin + $x + $index * 0.9}]
                place ${name}_s[expr {$index + 1}] [dict get $device model] \
                    [list l [format %g $length] m 1 nx 1 guard 0] [lindex $xs end] $centre
            }

            # series joins alternate between the top and the bottom heads
            for {set index 0} {$index < $count - 1} {incr index} {
                set x1 [expr {[lindex $xs $index] - 0.125}]
                set x2 [expr {[lindex $xs [expr {$index + 1}]] + 0.125}]
                if {$index % 2 == 0} {
                    rect m1 $x1 [expr {$bodytop + 1.83}] $x2 [expr {$bodytop + 2.13}]
                } else {
                    rect m1 $x1 [expr {$bodybottom - 2.13}] $x2 [expr {$bodybottom - 1.83}]
                }
            }
        }
        foreach join [dict get $cluster joins] {
            lassign $join x1 x2
            rect m1 [expr {$origin + $x1 - 0.125}] [expr {$bodybottom - 2.13}] \
                [expr {$origin + $x2 + 0.125}] [expr {$bodybottom - 1.83}]
        }
        foreach foot [dict get $cluster feet] {
            lassign $foot x net
            set x [expr {$origin + $x}]
            foot_stack $x $footing
            lappend stubs [stub $net $x $footing m4]
            lappend blocked [list [expr {$x - 0.47}] [expr {$x + 0.47}]]
        }
        foreach cap [dict get $cluster caps] {
            dict with cap {}
            set w [dict get $device sizes w]
            set l [dict get $device sizes l]
            set yo [expr {$bodybottom + 0.2 + $l / 2.0}]
            set captop [expr {max($captop, $yo + $l / 2.0 + 0.2)}]
            place [dict get $device id] [dict get $device model] \
                [list w [format %g $w] l [format %g $l] nx 1 ny 1] [expr {$origin + $xo}] $yo

            # the generator centres the top plate 0.73 um left of the cell
            # origin and puts the bottom plate contact along its right side
            lappend stubs [stub [dict get $device nets c0] [expr {$origin + $plate}] $yo m4]
            lappend stubs [stub [dict get $device nets c1] [expr {$origin + $strip}] $yo m4]
            lappend blocked [list [expr {$origin + $xo - 0.73 - $w / 2.0 - 0.205}] \
                [expr {$origin + $xo + $w / 2.0 + 1.31}]]
        }
    }
    set right [expr {$right + 0.15}]
    set taps [list [tap psd $left $right [expr {$headtop + 0.6}]]]
    set top [expr {max($headtop + 1.13, $captop)}]
    return [dict create stubs $stubs top $top right $right taps $taps blocked $blocked margin 0.0]
}

# the x nearest the wanted one where a riser clears all blocked metal4 on its way
proc apart::layout::free_x {blocked first last want low high} {
    for {set step 0} {$step < 8000} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.05}]
        set x [snap [expr {$step % 2 ? $want + $offset : $want - $offset}]]
        if {$x < $low || $x > $high} continue
        set free 1
        for {set zone $first} {$zone <= $last && $free} {incr zone} {
            if {![dict exists $blocked $zone]} continue
            foreach span [dict get $blocked $zone] {
                lassign $span a b
                if {$x + 0.17 > $a && $x - 0.17 < $b} {
                    set free 0
                    break
                }
            }
        }
        if {$free} {
            return $x
        }
    }
    return -code error -errorcode {APART LAYOUT ROOM} "no room for a riser near x [format %.2f $want]"
}

proc apart::layout::emit {plan} {
    variable paint
    variable placed
    variable limits
    set pitch [dict get $limits track]
    dict with plan {}

    set spinex [dict create]
    set index 0
    foreach net $rails {
        dict set spinex $net [expr {0.65 + 0.6 * $index}]
        incr index
    }
    set left [expr {0.65 + 0.6 * max(0, [llength $rails] - 1) + 0.15 + 1.5}]

    # rows drawn at height zero
    set drawn {}
    set right $left
    foreach row $rows {
        set paint [dict create]
        set placed {}
        if {[dict get $row kind] eq "mos"} {
            dict set row rail [expr {[dict get $row class] eq "pmos" ? $supply : $ground}]
            set result [draw_mos $row $left 0.0]
        } else {
            set result [draw_res $row $left 0.0]
        }
        dict set result paint $paint
        dict set result placed $placed
        lappend drawn $result
        set right [expr {max($right, [dict get $result right])}]
    }
    set count [llength $rows]

    # stubs into each channel
    set channels [dict create]
    set blocked [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set kind [dict get [lindex $rows $index] kind]
        if {$kind eq "res"} {
            dict set blocked [expr {2 * $index}] [dict get [lindex $drawn $index] blocked]
            continue
        }
        set stubs [lmap s [dict get [lindex $drawn $index] stubs] {dict set s row $index}]
        set above [expr {$index + 1}]
        if {$above < $count && [dict get [lindex $rows $above] kind] eq "res"} {
            foreach s [dict get [lindex $drawn $above] stubs] {
                lappend stubs [dict set s row $above]
                dict lappend blocked [expr {2 * $index + 1}] \
                    [list [expr {[dict get $s x] - 0.47}] [expr {[dict get $s x] + 0.47}]]
            }
        }
        dict set channels $index $stubs
    }

    # nets by channel
    set spans [dict create]
    set users [dict create]
    dict for {index stubs} $channels {
        foreach s $stubs {
            set key [list $index [dict get $s net]]
            if {![dict exists $spans $key]} {
                dict lappend users [dict get $s net] $index
            }
            dict lappend spans $key [dict get $s x]
        }
    }
    dict for {net x} $spinex {
        if {![dict exists $users $net]} continue
        foreach index [dict get $users $net] {
            dict lappend spans [list $index $net] $x
        }
    }

    # one metal4 riser per net, where it adds the least track
    set risers [dict create]
    set order [lsort -command {apply {{a b} {expr {[lindex $b 1] - [lindex $a 1]}}}} \
        [lsort -index 0 [lmap {net list} $users {list $net [llength $list]}]]]
    foreach item $order {
        lassign $item net many
        if {$many < 2 || [dict exists $spinex $net]} continue
        set mine [lsort -integer [dict get $users $net]]
        set bounds [lmap index $mine {
            set xs [dict get $spans [list $index $net]]
            list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }]
        set low [tcl::mathfunc::max {*}[lmap pair $bounds {lindex $pair 0}]]
        set high [tcl::mathfunc::min {*}[lmap pair $bounds {lindex $pair 1}]]
        if {$low <= $high} {
            set want [expr {($low + $high) / 2.0}]
        } else {
            set best ""
            foreach candidate [concat {*}$bounds] {
                set cost 0.0
                foreach pair $bounds {
                    lassign $pair a b
                    set cost [expr {$cost + max(0.0, $a - $candidate) + max(0.0, $candidate - $b)}]
                }
                if {$best eq "" || $cost < $best - 1e-9} {
                    set best $cost
                    set want $candidate
                }
            }
        }
        set first [expr {2 * [lindex $mine 0] + 1}]
        set last [expr {2 * [lindex $mine end] + 1}]
        set x [free_x $blocked $first $last $want [expr {$left + 0.5}] $right]
        for {set zone $first} {$zone <= $last} {incr zone} {
            dict lappend blocked $zone [list [expr {$x - 0.47}] [expr {$x + 0.47}]]
        }
        dict set risers $net [list $x $mine]
        foreach index $mine {
            dict lappend spans [list $index $net] $x
        }
    }

    # ports to the nearer side edge
    set edges [dict create]
    foreach port $ports {
        if {[dict exists $spinex $port]} continue
        set best ""
        foreach index [dict get $users $port] {
            set xs [dict get $spans [list $index $port]]
            foreach edge [list 0.55 [expr {$right + 0.25}]] \
                    length [list [tcl::mathfunc::min {*}$xs] [expr {$right - [tcl::mathfunc::max {*}$xs]}]] {
                if {$best eq "" || $length < $best} {
                    set best $length
                    set chosen [list $index $edge]
                }
            }
        }
        lassign $chosen index edge
        dict lappend spans [list $index $port] $edge
        dict set edges $port $chosen
    }

    # track levels, first fit from the left
    set levels [dict create]
    set depth [dict create]
    set tracks [dict create]
    dict for {index stubs} $channels {
        set items {}
        dict for {key xs} $spans {
            lassign $key at net
            if {$at != $index} continue
            set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.25, [tcl::mathfunc::max {*}$xs] - 1.0)}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 1.0)}]
            lappend items [list $net $x1 $x2 [expr {[dict exists $spinex $net] ? 0 : 1}]]
        }
        set items [lsort -integer -index 3 [lsort -real -index 1 [lsort -index 0 $items]]]
        set ends {}
        foreach item $items {
            lassign $item net x1 x2
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] + 0.4 > $x1} {
                incr level
            }
            if {$level == [llength $ends]} {
                lappend ends $x2
            } else {
                lset ends $level $x2
            }
            dict set levels [list $index $net] $level
            dict lappend tracks $index [list $net $x1 $x2 $level]
        }
        dict set depth $index [llength $ends]
    }

    # heights of the rows and of the tracks
    set y 0.0
    set base {}
    set tracky [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set result [lindex $drawn $index]
        if {[dict get [lindex $rows $index] kind] eq "res"} {
            set y [expr {$y + 0.5}]
        }
        lappend base $y
        set top [expr {$y + [dict get $result top]}]
        if {[dict get [lindex $rows $index] kind] eq "res"} {
            set y [expr {$top + 0.6}]
            continue
        }
        set first [expr {$top + [dict get $result margin]}]
        set many [dict get $depth $index]
        if {$many} {
            set y [expr {$first + ($many - 1) * $pitch + 0.47}]
        } else {
            set y [expr {$top + 0.3}]
        }
        if {[dict exists $tracks $index]} {
            foreach track [dict get $tracks $index] {
                lassign $track net x1 x2 level
                dict set tracky [list $index $net] [expr {$first + $level * $pitch}]
            }
        }
    }
    set height $y

    # the rows in place
    set paint [dict create]
    set placed {}
    foreach result $drawn y $base {
        dict for {layer boxes} [dict get $result paint] {
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                rect $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
            }
        }
        foreach item [dict get $result placed] {
            lassign $item name model params x yo
            place $name $model $params $x [expr {$yo + $y}]
        }
    }

    # taps reach their spine on metal1
    set reach [dict create]
    foreach row $rows result $drawn y $base {
        set tapnet [expr {[dict get $row kind] eq "mos" && [dict get $row class] eq "pmos" ? $supply : $ground}]
        foreach tap [dict get $result taps] {
            set yt [expr {$tap + $y}]
            set x [dict get $spinex $tapnet]
            rect m1 [expr {$x - 0.16}] [expr {$yt - 0.145}] [expr {$left + 0.3}] [expr {$yt + 0.145}]
            via1 $x $yt
            dict lappend reach $tapnet $yt
        }
    }

    # tracks with their stubs
    dict for {index list} $tracks {
        foreach track $list {
            lassign $track net x1 x2
            set yt [dict get $tracky [list $index $net]]
            rect m3 $x1 [expr {$yt - 0.17}] $x2 [expr {$yt + 0.17}]
            set mine [lsort -real -index 0 [lmap s [dict get $channels $index] {
                expr {[dict get $s net] eq $net
                    ? [list [dict get $s x] [expr {[dict get $s y] + [lindex $base [dict get $s row]]}] [dict get $s layer]]
                    : [continue]}
            }]]

            # stubs of one net closer than a via pitch share a bridged via
            set previous ""
            set lastvia ""
            foreach s $mine {
                lassign $s x ys layer
                if {$layer eq "m4"} {
                    rect m4 [expr {$x - 0.15}] [expr {$yt - 0.17}] [expr {$x + 0.15}] $ys
                    via3 $x $yt
                    continue
                }
                rect m2 [expr {$x - 0.07}] $ys [expr {$x + 0.07}] [expr {$yt + 0.185}]
                if {$previous ne "" && $x - $previous < 0.6} {
                    rect m2 $previous [expr {$yt - 0.185}] $x [expr {$yt + 0.185}]
                }
                if {$lastvia eq "" || $x - $lastvia >= 0.42} {
                    via2 $x $yt
                    set lastvia $x
                }
                set previous $x
            }
            if {[dict exists $spinex $net]} {
                via2 [dict get $spinex $net] $yt
                dict lappend reach $net $yt
            }
            if {[dict exists $risers $net]} {
                via3 [lindex [dict get $risers $net] 0] $yt
            }
        }
    }

    # signal wire length
    set wiring 0.0
    dict for {index list} $tracks {
        foreach track $list {
            lassign $track net x1 x2
            if {$net ni $rails} {
                set wiring [expr {$wiring + $x2 - $x1}]
            }
        }
    }
    dict for {net riser} $risers {
        lassign $riser x mine
        set ys [lmap index $mine {dict get $tracky [list $index $net]}]
        set wiring [expr {$wiring + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    }

    # spines, with ports at the top edge
    set labels [dict create]
    dict for {net x} $spinex {
        set ys [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        if {$net in $ports} {
            lappend ys [expr {$height - 0.2}]
            dict set labels $net [list metal2 [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height]
        }
        if {![llength $ys]} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y1 + 1.0)}]
        rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
    dict for {port place} $edges {
        lassign $place index edge
        set yt [dict get $tracky [list $index $port]]
        set x1 [expr {$edge < $left ? $edge - 0.25 : $edge - 0.05}]
        dict set labels $port [list metal3 $x1 [expr {$yt - 0.17}] [expr {$x1 + 0.3}] [expr {$yt + 0.17}]]
    }

    return [dict create plan $plan paint $paint placed $placed labels $labels \
        tracks $tracks tracky $tracky risers $risers wiring $wiring width [expr {$right + 0.5}] height $height]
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
        li {tap local interconnect} m1 metal1 m2 {metal2 stubs and spines} m3 {metal3 tracks and foot pads}
        m4 {metal4 stubs and risers} psc {substrate tap contacts} nsc {well tap contacts}
        mvpsc {thick-oxide substrate tap contacts} mcon {tap mcon} via1 via1 via2 via2 via3 via3
    }
    dict for {layer title} $titles {
        if {![dict exists $paint $layer]} continue
        lappend lines "" "# $title"
        foreach box [dict get $paint $layer] {
            lappend lines "rect $layer [join [lmap value $box {coordinate $value}]]"
        }
    }

    lappend lines "" "# flat cell with its ports at the edges"
    lappend lines "flatten $cell" "load $cell"
    set index 0
    foreach port $ports {
        incr index
        lassign [dict get $labels $port] layer x1 y1 x2 y2
        lappend lines "box values [join [lmap value [list $x1 $y1 $x2 $y2] {string cat [coordinate $value] um}]]"
        lappend lines "label $port c $layer" "port make $index"
    }
    lappend lines "box values 0 0 0 0" ""

    # a save under a path renames the cell, so the GDS goes first
    lappend lines "file mkdir build/layout"
    lappend lines "gds write build/layout/$cell.gds"
    lappend lines "save build/layout/$cell.mag"
    lappend lines "quit -noprompt"
    return "[join $lines \n]\n"
}
