namespace eval ::apart::calculator {
    # units of the summing diode, each carrying a share of I_D
    variable sum_units 4

    # PMOS units of each divisor copy and of the output copy
    variable copy_units 8

    # PMOS units of the bias diode; one of them makes a floor of ibias/4
    variable bias_units 4
}

# The calculator's geometry table. Nine units drive one summing node, whose
# composite NMOS diode holds it within the out pin's range and mirrors I_D
# into a PMOS diode. Ten PMOS copies of that diode feed the nine divisor
# pins and the output. The ibias pin is mirrored into a PMOS diode whose
# copies give each unit its bias and each divisor pin the floor I_0 of
# ibias/4. The units are instances of the unit's own subcircuit, sqdiv.
proc ::apart::calculator::geometry {kit design} {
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
        ::apart::unit::Add U$k sqdiv [list vdd vss u$k v$k d$k sum b$k] {} units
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

proc ::apart::calculator::Range {count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result $k
    }
    return $result
}

package provide apart::calculator 0.1
