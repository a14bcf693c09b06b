namespace eval ::apart::unit {}

proc ::apart::unit::Add {name model nets params group {count 1}} {
    upvar records records
    for {set index 0} {$index < $count} {incr index} {
        lappend records [list $name $model $nets $params $group]
    }
}

# wide-swing cascoded NMOS mirror: the input pin is the gate, and every
# output device sits at the same drain voltage as the input device
proc ::apart::unit::Mirror {name pin count outputs} {
    upvar records records models models design design
    set mirror [dict get $design mirror]
    set cascode [dict get $design cascode]
    Add MN$name [dict get $models mirror] [list n[string tolower $name] $pin vss vss] $mirror $name $count
    Add MC$name [dict get $models cascode] [list $pin vbc n[string tolower $name] vss] $cascode $name $count
    set index 1
    foreach output $outputs {
        set inner n[string tolower $name]$index
        Add MN$name$index [dict get $models mirror] [list $inner $pin vss vss] $mirror $name
        Add MC$name$index [dict get $models cascode] [list $output vbc $inner vss] $cascode $name
        incr index
    }
}

proc ::apart::unit::PMirror {name input output} {
    upvar records records models models design design
    set mirror [dict get $design pmirror]
    set cascode [dict get $design pcascode]
    set inner np[string tolower $name]
    Add MP$name [dict get $models pmirror] [list $inner $input vdd vdd] $mirror $name
    Add MQ$name [dict get $models pcascode] [list $input vbp $inner vdd] $cascode $name
    Add MP${name}1 [dict get $models pmirror] [list ${inner}1 $input vdd vdd] $mirror $name
    Add MQ${name}1 [dict get $models pcascode] [list $output vbp ${inner}1 vdd] $cascode $name
}

# the per-unit geometry table that the netlist and layout writers read
proc ::apart::unit::geometry {kit design {cell sqdiv}} {
    set models [dict get $kit devices]
    set records {}

    # cascode bias
    Add MNBC [dict get $models nbias] {vbc vbc vss vss} [dict get $design nbias] bias
    Add MPBC1 [dict get $models pbias] {vbc vbp vdd vdd} [dict get $design pbias] bias
    Add MPBC [dict get $models pbias] {vbp vbp vdd vdd} [dict get $design pbias] bias
    Add MNBV [dict get $models mirror] {vbp ibias vss vss} [dict get $design mirror] bias

    # input mirrors and the class-B split
    Mirror U u 2 {pu1 z2}
    Mirror V v 2 {pv1 z1}
    Mirror D d 2 {xd}
    PMirror PU pu1 z1
    PMirror PV pv1 z2
    Mirror RP z1 1 {xp}
    Mirror RN z2 1 {xn}
    Mirror B ibias 1 {xp xn}

    # buffers on the forced nodes
    set repeats [dict get $design follower_repeats]
    foreach node {vp vn vd} drain {xp xn xd} name {P N D} {
        Add MNF$name [dict get $models mirror] [list $node ibias vss vss] [dict get $design mirror] bias $repeats
        Add MF$name [dict get $models follower] [list vdd $drain $node vss] [dict get $design follower] follow
    }

    # cross-term mirror into the summing node
    Mirror X x3 1 {out}

    # translinear devices and their gate networks
    set translinear [dict get $design translinear]
    set capacitor [dict get $design capacitor]
    set resistor [dict get $design resistor]
    foreach {name drain gate first second count} {
        MD xd fgd vd vd 1
        MP xp fgp vp vd 1
        MN xn fgn vn vd 1
        M1 out fg1 vp vp 2
        M2 out fg2 vn vn 2
        M3A x3 fg3a vp vn 2
        M3B x3 fg3b vp vn 2
    } {
        Add $name [dict get $models translinear] [list $drain $gate vdd vdd] $translinear core $count
        set suffix [string range $name 1 end]
        Add C${suffix}1 [dict get $models capacitor] [list $gate $first] $capacitor gate $count
        Add C${suffix}2 [dict get $models capacitor] [list $gate $second] $capacitor gate $count
        Add R${suffix}1 [dict get $models resistor] [list $gate $first vss] $resistor gate
        Add R${suffix}2 [dict get $models resistor] [list $gate $second vss] $resistor gate
    }

    dict create cell $cell ports {vdd vss u v d out ibias} devices $records
}

package provide apart::unit 0.1
