namespace eval ::apart::passives {}

# The resistor at two voltages and the capacitor in AC, with the kit's
# libraries and sections for one passive corner.
proc ::apart::passives::deck {kit passive directory} {
    set capacitor [dict get $kit devices capacitor]
    set resistor [dict get $kit devices resistor]
    set length [::apart::kit::length $kit 100]
    set side [::apart::kit::length $kit 10]
    set name passives_$passive
    set lines [list "* passive elements at $passive passives"]
    foreach {library section} [dict get $kit models passives $passive] {
        lappend lines ".lib $library $section"
    }
    lappend lines ".temp 27"
    lappend lines "vlow low 0 0.05"
    lappend lines "vhigh high 0 0.3"
    lappend lines "vac top 0 dc 0 ac 1"
    lappend lines "xlow low 0 0 $resistor l=$length"
    lappend lines "xhigh high 0 0 $resistor l=$length"
    lappend lines "xcap top 0 $capacitor w=$side l=$side"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=12"
    lappend lines "op"
    lappend lines "let rlow = 0.05 / (-i(vlow))"
    lappend lines "let rhigh = 0.3 / (-i(vhigh))"
    lappend lines "let resistance_low = rlow"
    lappend lines "let resistance_high = rhigh"
    lappend lines "print resistance_low resistance_high"
    lappend lines "ac lin 1 1e6 1e6"
    lappend lines "let cap = abs(imag(i(vac))) / (2 * 3.14159265358979 * 1e6)"
    lappend lines "echo capacitance = \$&cap"
    lappend lines ".endc"
    lappend lines ".end"
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc ::apart::passives::parse {text path} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(resistance_low|resistance_high|capacitance) = (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                return -code error "$path:$number: $key reads \"$value\""
            }
            dict set result $key $value
        }
    }
    foreach key {resistance_low resistance_high capacitance} {
        if {![dict exists $result $key]} {
            return -code error "$path: no $key in the ngspice output"
        }
    }
    return $result
}

# Per passive corner: ohms per um of the resistor at 100 um, its relative
# change of resistance between 0.05 V and 0.3 V, and farads per um2 of the
# MiM. The decks run in their folder, beside the kit's start-up file.
proc ::apart::passives::run {kit directory} {
    file mkdir $directory
    ::apart::characterise::WriteSpiceinit $directory [dict get $kit models osdi]
    set result {}
    foreach passive {nominal high low} {
        set log [::apart::characterise::ngspice [deck $kit $passive $directory]]
        set channel [open $log]
        set text [read $channel]
        close $channel
        set values [parse $text $log]
        set low [dict get $values resistance_low]
        set high [dict get $values resistance_high]
        dict set result $passive [dict create \
            ohms_per_um [expr {$low / 100.0}] \
            voltage_coefficient [expr {abs($high - $low) / $low}] \
            farads_per_um2 [expr {[dict get $values capacitance] / 100.0}]]
    }
    return $result
}

package provide apart::passives 0.1
