namespace eval ::apart::unit {}

proc ::apart::unit::Add {name model nets params group {count 1}} {
    upvar records records
    for {set index 0} {$index < $count} {incr index} {
        lappend records [list $name $model $nets $params $group]
    }
}

# A composite (self-cascoded) mirror unit: the bottom device and a wider
# top device share the gate, so that the bottom device sits at a drain
# voltage set by the two gate drives and no cascode bias line is needed.
# A unit whose output is its own gate is the input diode.
proc ::apart::unit::Composite {name kind gate output {count 1} {group mirror}} {
    upvar records records models models design design
    if {$kind in {signal static loop}} {
        set polarity n
        set rail vss
    } else {
        set polarity p
        set rail vdd
    }
    set unit [dict get $design $kind]
    set bottom [dict get $models ${polarity}mirror]
    set top [dict get $models ${polarity}cascode]
    for {set index 1} {$index <= $count} {incr index} {
        set inner [string tolower $name]i$index
        Add M$name $bottom [list $inner $gate $rail $rail] [dict get $unit bottom] $group
        Add MC$name $top [list $output $gate $inner $rail] [dict get $unit top] $group
    }
}

# the bottom device of a mirror unit alone, for a copy whose accuracy
# cancels and whose node leaves no room for a cascode
proc ::apart::unit::Single {name kind gate output {count 1} {group mirror}} {
    upvar records records models models design design
    set polarity [expr {$kind in {signal static loop} ? "n" : "p"}]
    set rail [expr {$polarity eq "n" ? "vss" : "vdd"}]
    Add M$name [dict get $models ${polarity}mirror] [list $output $gate $rail $rail] \
        [dict get $design $kind bottom] $group $count
}

# the per-unit geometry table that the netlist and layout writers read
proc ::apart::unit::geometry {kit design {cell sqdiv}} {
    set models [dict get $kit devices]
    set records {}
    set units [dict get $design units]

    # the ibias diode
    set role [::apart::kit::buffer_role $kit]
    Composite BI static ibias ibias 1 bias

    # A floor from ibias into the cascode bias vcb. At the calculator's
    # floor the divisor copy alone is a few nA, near the bias diode's
    # leakage at 85 C, and vcb would rise to within 0.1 V of vdd.
    Add MBXF [dict get $models nmirror] {vcb ibias vss vss} [dict get $design cascode_floor] bias \
        [dict get $units cascode_floor]

    # bias from ibias for the PMOS loads of the second stages, which only
    # the follower has
    if {$role eq "follower"} {
        Composite BL static ibias vbl 1 bias
        Add MPL [dict get $models pmirror] {vbl vbl vdd vdd} [dict get $design load] bias
    }

    # The cascode bias of the translinear devices follows the divisor, so
    # that at every divisor the drains span only that point's currents.
    Composite BX static d vcb [dict get $units cascode_bias] bias
    Add MPX [dict get $models tcascode] {vcb vcb vdd vdd} [dict get $design cascode_bias] bias

    # input mirrors: u on the fast NMOS path, v and d on the static one
    Composite IU signal u u [dict get $units input] input
    Composite IV static v v [dict get $units input] input
    Composite ID static d d [dict get $units divisor_input] input

    # Class-B split. A static PMOS source of M/4 feeds node a, node z and xp.
    # Node a passes (M - u)/4 to its diode, whose copies reach z and xp, so
    # that u reaches xp through NMOS mirrors only. z supplies the rectified
    # (v - u)+/4 to both xp and xn, so that an error of the source into z
    # moves both forced currents alike; that source has no cascode, which
    # leaves the rectifier room at 85 C.
    Composite SM static ibias sm [dict get $units static_feed] split
    Composite PS pstatic sm sm [dict get $units static_source] split
    Composite PSA pstatic sm a [dict get $units static_source] split
    Single PSZ pstatic sm z [dict get $units static_source] split
    Composite PSP pstatic sm xp [dict get $units static_source] split
    Composite AU signal u a 1 split
    Composite A signal a a 2 split
    Composite AZ signal a z 2 split
    Composite AP signal a xp 2 split
    Composite ZV static v z 1 split
    Composite XV static v xp 1 split
    Composite R prect z z [dict get $units rectifier] split
    Composite RP prect z xp [dict get $units rectifier] split
    Composite RN prect z xn [dict get $units rectifier] split

    # divisor reference d/8 into a PMOS diode of four units; the standing
    # current is a number of those units copied into xp and xn
    Composite DR static d dr 1 split
    Composite PD pref dr dr 4 split
    Composite PDD pref dr xd 4 split
    Composite PDP pref dr xp [dict get $design standing_units] split
    Composite PDN pref dr xn [dict get $design standing_units] split

    # The forced loops: the forced device and its cascode and an NMOS
    # mirror into x. A native NMOS follower takes the node from a
    # common-source second stage with Miller compensation. A kit without a
    # native device has the node driven from x by a PMOS common-source
    # driver, whose V_SD is the node's room below vdd, with the Miller
    # network across it, and its bias sunk by composite NMOS units from
    # ibias, whose single bottoms would copy twice the current at the
    # node's drain voltage on SG13G2. The follower's bias is sunk by single
    # NMOS units.
    set translinear [dict get $design translinear]
    set tcascode [dict get $design tcascode]
    foreach loop {P N D} {
        set low [string tolower $loop]
        set spec [dict get $design loops $loop]
        Add M$loop [dict get $models translinear] [list f$low fg$low vdd vdd] $translinear core
        Add MC$loop [dict get $models tcascode] [list q$low vcb f$low vdd] $tcascode core
        Composite Q$loop loop q$low q$low [dict get $spec ratio] loop$low
        Composite Z$loop loop q$low x$low 1 loop$low
        set side [dict get $spec miller]
        if {$role eq "driver"} {
            Add CC$loop [dict get $models capacitor] [list r$low x$low] [dict create w $side l $side] miller
            Add RZ$loop [dict get $models resistor] [list r$low v$low vss] [dict create l [dict get $design zero]] miller
            Add MO$loop [dict get $models driver] [list v$low x$low vdd vdd] [dict get $spec follower] follow
            Composite B$loop static ibias v$low [dict get $spec bias] follow
        } else {
            Add MS$loop [dict get $models nmirror] [list y$low x$low vss vss] [dict get $design stage] loop$low [dict get $units stage]
            Add ML$loop [dict get $models pmirror] [list y$low vbl vdd vdd] [dict get $design load] loop$low [dict get $spec load]
            Add CC$loop [dict get $models capacitor] [list r$low x$low] [dict create w $side l $side] miller
            Add RZ$loop [dict get $models resistor] [list r$low y$low vss] [dict create l [dict get $design zero]] miller
            Add MF$loop [dict get $models follower] [list vdd y$low v$low vss] [dict get $spec follower] follow
            Add MB$loop [dict get $models nmirror] [list v$low ibias vss vss] [dict get $design static bottom] follow [dict get $spec bias]
        }
    }

    # output devices, two instances each, cascoded by the shared bias
    foreach {name drain} {1 out 2 out 3A x3 3B x3} {
        set low [string tolower $name]
        foreach index {1 2} {
            set inner f${low}_$index
            Add M$name [dict get $models translinear] [list $inner fg$low vdd vdd] $translinear core
            Add MC$name [dict get $models tcascode] [list $drain vcb $inner vdd] $tcascode core
        }
    }

    # Cross-term mirror. A native top holds the diode's bottom near the
    # middle of the out pin's range. A kit without one, whose forced nodes
    # have drivers, takes composite units on both sides, whose tops hold
    # both bottoms at a few U_T wherever the out pin sits.
    set cross [dict get $design cross]
    if {$role eq "driver"} {
        Composite X static x3 x3 1 cross
        Composite XO static x3 out 1 cross
    } else {
        Add MX [dict get $models nmirror] {xm x3 vss vss} [dict get $cross bottom] cross
        Add MXT [dict get $models follower] {x3 x3 xm vss} [dict get $cross top] cross
        Add MXO [dict get $models nmirror] {out x3 vss vss} [dict get $cross bottom] cross
    }

    # Gate networks: every instance brings one capacitor and one DC element
    # from each input, so that every network has the same time constant.
    set capacitor [dict get $design capacitor]
    set resistor [dict get $design resistor]
    foreach {name first second count} {
        D vd vd 1
        P vp vd 1
        N vn vd 1
        1 vp vp 2
        2 vn vn 2
        3A vp vn 2
        3B vp vn 2
    } {
        set gate fg[string tolower $name]
        Add C${name}1 [dict get $models capacitor] [list $gate $first] $capacitor gate $count
        Add C${name}2 [dict get $models capacitor] [list $gate $second] $capacitor gate $count
        Add R${name}1 [dict get $models resistor] [list $gate $first vss] $resistor gate $count
        Add R${name}2 [dict get $models resistor] [list $gate $second vss] $resistor gate $count
    }

    dict create cell $cell ports {vdd vss u v d out ibias} devices $records
}

package provide apart::unit 0.1
