namespace eval ::apart::passives {
    # the combined library keeps typical devices with each passive corner
    variable sections {nominal tt high hh low ll}
}

proc ::apart::passives::deck {kit passive directory} {
    variable sections
    set library [dict get $kit models library]
    set capacitor [dict get $kit devices capacitor]
    set resistor [dict get $kit devices resistor]
    set name passives_$passive
    set lines [list "* passive elements at $passive passives"]
    lappend lines ".lib $library [dict get $sections $passive]"
    lappend lines ".temp 27"
    lappend lines "vlow low 0 0.05"
    lappend lines "vhigh high 0 0.3"
    lappend lines "vac top 0 dc 0 ac 1"
    lappend lines "xlow low 0 0 $resistor l=100"
    lappend lines "xhigh high 0 0 $resistor l=100"
    lappend lines "xcap top 0 $capacitor w=10 l=10"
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

# per passive corner: ohms per um of the resistor at 100 um, its relative change
# of resistance between 0.05 V and 0.3 V, and farads per um2 of the MiM
proc ::apart::passives::run {kit directory} {
    file mkdir $directory
    set result {}
    foreach passive {nominal high low} {
        set path [deck $kit $passive $directory]
        set log [file rootname $path].log
        if {[catch {exec ngspice -b $path 2>@1} text]} {
            set channel [open $log w]
            puts $channel $text
            close $channel
            return -code error "ngspice failed on $path (log $log)"
        }
        set channel [open $log w]
        puts $channel $text
        close $channel
        if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
            return -code error "$log: $line"
        }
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
