package require Tcl 8.6

namespace eval ::apart::kit {
    namespace export read conditions

    variable names {sky130 sg13g2}
    variable keys {
        name supply unit_current divisor_current templates pixels temperature
        corners crossings devices candidates models wiring drain_diffusion
    }
    variable roles {translinear tcascode nmirror ncascode pmirror pcascode follower capacitor resistor}
    variable transistor_roles {translinear tcascode nmirror ncascode pmirror pcascode follower}

    # A kit may name a PMOS driver for the forced nodes, in its devices and
    # its candidates alike. The unit then places no follower, and the kit's
    # follower role is only characterised.
    variable optional_roles {driver}
    variable passives {nominal high low}

    # Model families the characterisation knows: the letter ngspice puts
    # before a device inside its subcircuit, the gate capacitances as the
    # family reports them, whether its intrinsic ones are charge derivatives
    # of negative sign (BSIM4) or already positive (PSP), and its drain
    # junction capacitance. The IHP subcircuits read ad and pd only when as
    # is given.
    variable families {
        bsim4 {
            prefix m intrinsic {cgs cgd cgb} overlap {cgso cgdo cgbo} sign -1
            junction capbd source_area 0
        }
        psp103 {
            prefix n intrinsic {cgs cgd cgb} overlap {cgsol cgdol lp_cgbov} sign 1
            junction cjd source_area 1
        }
    }
    variable model_fields {library sections mismatch passives osdi family scale}

    # How the models switch their mismatch term on: a global parameter that
    # a wrapper sets in its own scope, or an instance parameter that every
    # instance is given.
    variable switch_kinds {parameter instance}

    # limits of a plausible kit, not of a particular process
    variable temperature_limits {-55 150}
    variable supply_limit 5.0
    variable current_limit 1e-3
    variable wiring_limit 10e-12
    variable diffusion_limit 10.0

    # pfet_01v8 is binned up to this width, so wider devices are repeated
    # instances.
    variable width_limit 100
}

proc ::apart::kit::read {path} {
    variable keys

    if {![file readable $path]} {
        return -code error "kit $path: cannot read the file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # evaluate the kit in a safe interpreter
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            return -code error "kit $path: $message"
        }
        if {![$interpreter eval {info exists kit}]} {
            return -code error "kit $path: the file does not set kit"
        }
        set kit [$interpreter eval {set kit}]
    } finally {
        interp delete $interpreter
    }

    if {[catch {dict size $kit}]} {
        return -code error "kit $path: kit is not a dictionary"
    }

    # keys
    foreach key [dict keys $kit] {
        if {$key ni $keys} {
            return -code error "kit $path: unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $kit $key]} {
            return -code error "kit $path: missing key $key"
        }
    }

    # values
    try {
        CheckName [dict get $kit name]
        CheckBounds supply [dict get $kit supply] {nominal min max} 0 $::apart::kit::supply_limit
        set supply [dict get $kit supply]
        if {[dict get $supply nominal] < [dict get $supply min]
                || [dict get $supply nominal] > [dict get $supply max]} {
            Fail supply "nominal [dict get $supply nominal] lies outside min [dict get $supply min] to max [dict get $supply max]"
        }
        foreach key {unit_current divisor_current} {
            CheckBounds $key [dict get $kit $key] {min max} 0 $::apart::kit::current_limit
        }
        CheckTemplates [dict get $kit templates]
        CheckPixels [dict get $kit pixels]
        CheckBounds temperature [dict get $kit temperature] {min max} {*}$::apart::kit::temperature_limits
        set sections [CheckModels [dict get $kit models]]
        set names {}
        foreach key {corners crossings} {
            lappend names {*}[CheckConditions $key [dict get $kit $key] $kit $sections $names]
        }
        CheckDevices [dict get $kit devices]
        CheckCandidates [dict get $kit candidates] [dict get $kit devices]
        CheckWiring [dict get $kit wiring]
        CheckDiffusion [dict get $kit drain_diffusion]
    } trap {APART KIT} {message} {
        return -code error "kit $path: $message"
    }

    dict set kit models library [ExpandEnvironment [dict get $kit models library] $path]
    set expanded {}
    dict for {passive pairs} [dict get $kit models passives] {
        set flat {}
        foreach {library section} $pairs {
            lappend flat [ExpandEnvironment $library $path passives] $section
        }
        dict set expanded $passive $flat
    }
    dict set kit models passives $expanded
    dict set kit models osdi [lmap file [dict get $kit models osdi] {ExpandEnvironment $file $path osdi}]
    return $kit
}

# the family entry of the kit's models
proc ::apart::kit::family {kit} {
    variable families
    dict get $families [dict get $kit models family]
}

# the ngspice vector of one parameter of a transistor, where path is its
# subcircuit instance, x1.xmp for example
proc ::apart::kit::vector {kit path model parameter} {
    set prefix [dict get [family $kit] prefix]
    return "@$prefix.$path.$prefix$model\[$parameter\]"
}

# a length in um as the model reads it
proc ::apart::kit::length {kit value} {
    set scale [dict get $kit models scale]
    if {$scale == 1} {
        return $value
    }
    format %.7g [expr {$value * $scale}]
}

# an area in um2 as the model reads it
proc ::apart::kit::area {kit value} {
    set scale [dict get $kit models scale]
    if {$scale == 1} {
        return $value
    }
    format %.7g [expr {$value * $scale * $scale}]
}

# The role of the device that drives the forced nodes: a common-source
# PMOS driver where the kit names one, the NMOS follower otherwise.
proc ::apart::kit::buffer_role {kit} {
    expr {[dict exists $kit devices driver] ? "driver" : "follower"}
}

proc ::apart::kit::conditions {kit} {
    set result {}
    foreach key {corners crossings} {
        dict for {name condition} [dict get $kit $key] {
            lappend result [list $name [dict get $condition process] \
                    [dict get $condition vdd] [dict get $condition temp] \
                    [dict get $condition passives]]
        }
    }
    return $result
}

proc ::apart::kit::Fail {key message} {
    return -code error -errorcode {APART KIT} "key $key: $message"
}

proc ::apart::kit::IsNumber {value} {
    expr {[string is double -strict $value] && $value == $value
            && abs($value) < 1e300}
}

proc ::apart::kit::IsDictionary {value} {
    expr {![catch {dict size $value}]}
}

proc ::apart::kit::CheckName {name} {
    variable names
    if {$name ni $names} {
        Fail name "unknown kit $name (known kits are [join $names {, }])"
    }
}

# A dictionary of numbers with exactly the fields given, each within low
# (exclusive when zero) and high, and min not above max.
proc ::apart::kit::CheckBounds {key value fields low high} {
    if {![IsDictionary $value]} {
        Fail $key "not a dictionary of [join $fields {, }]"
    }
    foreach field [dict keys $value] {
        if {$field ni $fields} {
            Fail $key "unknown field $field"
        }
    }
    foreach field $fields {
        if {![dict exists $value $field]} {
            Fail $key "missing field $field"
        }
        set number [dict get $value $field]
        if {![IsNumber $number]} {
            Fail $key "$field $number is not a number"
        }
        if {$low == 0 && $number <= 0} {
            Fail $key "$field $number is not positive"
        }
        if {$number < $low || $number > $high} {
            Fail $key "$field $number lies outside $low to $high"
        }
    }
    if {[dict get $value min] > [dict get $value max]} {
        Fail $key "min [dict get $value min] lies above max [dict get $value max]"
    }
}

proc ::apart::kit::CheckTemplates {value} {
    if {![string is integer -strict $value] || $value < 1} {
        Fail templates "$value is not a positive integer"
    }
}

# the entries of a pattern, K of the calculator paper's eq. 6 and 32
proc ::apart::kit::CheckPixels {value} {
    if {![string is integer -strict $value] || $value < 1} {
        Fail pixels "$value is not a positive integer"
    }
}

proc ::apart::kit::CheckModels {models} {
    variable model_fields
    variable passives
    variable families
    if {![IsDictionary $models]} {
        Fail models "not a dictionary of [join $model_fields {, }]"
    }
    foreach field [dict keys $models] {
        if {$field ni $model_fields} {
            Fail models "unknown field $field"
        }
    }
    foreach field $model_fields {
        if {![dict exists $models $field]} {
            Fail models "missing field $field"
        }
    }
    if {[string trim [dict get $models library]] eq ""} {
        Fail models "library is empty"
    }
    set sections [dict get $models sections]
    if {![IsDictionary $sections] || [dict size $sections] == 0} {
        Fail models "sections is not a dictionary of process to library section"
    }
    CheckMismatch [dict get $models mismatch] [dict keys $sections]

    # passive corners, each a list of library and section pairs
    set table [dict get $models passives]
    if {![IsDictionary $table]} {
        Fail models "passives is not a dictionary of passive corner to libraries and sections"
    }
    foreach passive [dict keys $table] {
        if {$passive ni $passives} {
            Fail models "passives: unknown passive corner $passive"
        }
    }
    foreach passive $passives {
        if {![dict exists $table $passive]} {
            Fail models "passives: missing passive corner $passive"
        }
        set pairs [dict get $table $passive]
        if {[catch {llength $pairs} count] || $count == 0 || $count % 2} {
            Fail models "passives $passive: not a list of library and section pairs"
        }
        foreach {library section} $pairs {
            if {[string trim $library] eq "" || [llength $section] != 1} {
                Fail models "passives $passive: library {$library} with section {$section} is not a library and one section"
            }
        }
    }

    # OSDI files for the start-up file, none for built-in models
    set osdi [dict get $models osdi]
    if {[catch {llength $osdi}]} {
        Fail models "osdi is not a list of files"
    }
    foreach file $osdi {
        if {[file extension $file] ne ".osdi"} {
            Fail models "osdi: $file is not an .osdi file"
        }
    }

    set family [dict get $models family]
    if {$family ni [dict keys $families]} {
        Fail models "family $family is not one of [join [dict keys $families] {, }]"
    }

    # um of the kit to the length unit of the model cards
    set scale [dict get $models scale]
    if {![IsNumber $scale] || $scale <= 0 || $scale > 1} {
        Fail models "scale $scale is not a number above 0 and at most 1"
    }
    return [dict keys $sections]
}

# The library sections that carry the mismatch term, one for every process,
# and the switch of that term.
proc ::apart::kit::CheckMismatch {mismatch processes} {
    variable switch_kinds
    set fields {sections switch}
    if {![IsDictionary $mismatch]} {
        Fail models "mismatch is not a dictionary of [join $fields {, }]"
    }
    foreach field [dict keys $mismatch] {
        if {$field ni $fields} {
            Fail models "mismatch: unknown field $field"
        }
    }
    foreach field $fields {
        if {![dict exists $mismatch $field]} {
            Fail models "mismatch: missing field $field"
        }
    }

    set sections [dict get $mismatch sections]
    if {![IsDictionary $sections]} {
        Fail models "mismatch: sections is not a dictionary of process to library section"
    }
    foreach process [dict keys $sections] {
        if {$process ni $processes} {
            Fail models "mismatch: process $process has no section in sections"
        }
    }
    foreach process $processes {
        if {![dict exists $sections $process]} {
            Fail models "mismatch: process $process has no mismatch section"
        }
        set section [dict get $sections $process]
        if {[llength $section] != 1 || $section eq ""} {
            Fail models "mismatch: process $process names no single section"
        }
    }

    set switch [dict get $mismatch switch]
    if {[catch {llength $switch} count] || $count != 2
            || [lindex $switch 0] ni $switch_kinds
            || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $switch 1]]} {
        Fail models "mismatch: switch {$switch} is not one of [join $switch_kinds {, }] with a parameter name"
    }
}

# Corners and crossings share one form and one name space.
proc ::apart::kit::CheckConditions {key conditions kit processes taken} {
    variable passives
    if {![IsDictionary $conditions]} {
        Fail $key "not a dictionary of conditions"
    }
    if {$key eq "corners" && [dict size $conditions] == 0} {
        Fail $key "no corner is given"
    }
    set supply [dict get $kit supply]
    set temperature [dict get $kit temperature]
    set fields {process vdd temp passives}
    dict for {name condition} $conditions {
        set label "$key $name"
        if {$name in $taken} {
            Fail $label "the name is used twice"
        }
        lappend taken $name
        if {![IsDictionary $condition]} {
            Fail $label "not a dictionary of [join $fields {, }]"
        }
        foreach field [dict keys $condition] {
            if {$field ni $fields} {
                Fail $label "unknown field $field"
            }
        }
        foreach field $fields {
            if {![dict exists $condition $field]} {
                Fail $label "missing field $field"
            }
        }
        set process [dict get $condition process]
        if {$process ni $processes} {
            Fail $label "process $process has no section in models"
        }
        set vdd [dict get $condition vdd]
        if {![IsNumber $vdd] || $vdd < [dict get $supply min]
                || $vdd > [dict get $supply max]} {
            Fail $label "vdd $vdd lies outside the supply range [dict get $supply min] to [dict get $supply max]"
        }
        set temp [dict get $condition temp]
        if {![IsNumber $temp] || $temp < [dict get $temperature min]
                || $temp > [dict get $temperature max]} {
            Fail $label "temp $temp lies outside the temperature range [dict get $temperature min] to [dict get $temperature max]"
        }
        if {[dict get $condition passives] ni $passives} {
            Fail $label "passives [dict get $condition passives] is not one of [join $passives {, }]"
        }
    }
    return [dict keys $conditions]
}

proc ::apart::kit::CheckDevices {devices} {
    variable roles
    variable optional_roles
    if {![IsDictionary $devices]} {
        Fail devices "not a dictionary of role to model"
    }
    foreach role [dict keys $devices] {
        if {$role ni $roles && $role ni $optional_roles} {
            Fail devices "unknown role $role"
        }
    }
    foreach role [concat $roles [lmap role $optional_roles {
        expr {[dict exists $devices $role] ? $role : [continue]}
    }]] {
        if {![dict exists $devices $role]} {
            Fail devices "missing role $role"
        }
        set model [dict get $devices $role]
        if {[llength $model] != 1 || $model eq ""} {
            Fail devices "role $role names no single model"
        }
    }
}

proc ::apart::kit::CheckCandidates {candidates devices} {
    variable transistor_roles
    variable optional_roles
    variable width_limit
    if {![IsDictionary $candidates]} {
        Fail candidates "not a dictionary of role to geometries"
    }
    foreach role [dict keys $candidates] {
        if {$role ni $transistor_roles && $role ni $optional_roles} {
            Fail candidates "unknown role $role"
        }
    }
    foreach role $optional_roles {
        if {[dict exists $candidates $role] != [dict exists $devices $role]} {
            Fail candidates "role $role must be given in both devices and candidates or in neither"
        }
    }
    foreach role [concat $transistor_roles [lmap role $optional_roles {
        expr {[dict exists $devices $role] ? $role : [continue]}
    }]] {
        if {![dict exists $candidates $role] || [llength [dict get $candidates $role]] == 0} {
            Fail candidates "missing role $role"
        }
        foreach geometry [dict get $candidates $role] {
            if {[llength $geometry] != 2} {
                Fail candidates "$role geometry {$geometry} is not {w l}"
            }
            lassign $geometry w l
            if {![IsNumber $w] || ![IsNumber $l] || $w <= 0 || $l <= 0} {
                Fail candidates "$role geometry {$geometry} needs a positive w and l"
            }
            if {$w > $width_limit} {
                Fail candidates "$role geometry {$geometry} has w above $width_limit um"
            }
        }
    }
}

proc ::apart::kit::CheckDiffusion {length} {
    variable diffusion_limit
    if {![IsNumber $length]} {
        Fail drain_diffusion "$length is not a number"
    }
    if {$length <= 0 || $length > $diffusion_limit} {
        Fail drain_diffusion "$length um lies outside 0 to $diffusion_limit um"
    }
}

proc ::apart::kit::CheckWiring {wiring} {
    variable wiring_limit
    if {![IsDictionary $wiring] || [dict size $wiring] == 0} {
        Fail wiring "not a dictionary of net to capacitance"
    }
    dict for {net capacitance} $wiring {
        if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
            Fail wiring "net name $net is not a plain lower-case name"
        }
        if {![IsNumber $capacitance] || $capacitance <= 0 || $capacitance > $wiring_limit} {
            Fail wiring "net $net: $capacitance is not a capacitance above 0 and at most $wiring_limit F"
        }
    }
}

proc ::apart::kit::ExpandEnvironment {text path {field library}} {
    while {[regexp {\$(\{([A-Za-z_][A-Za-z0-9_]*)\}|([A-Za-z_][A-Za-z0-9_]*))} $text match - braced plain]} {
        set name [expr {$braced ne "" ? $braced : $plain}]
        if {![info exists ::env($name)]} {
            return -code error "kit $path: key models: $field names \$$name, which is not set in the environment"
        }
        set text [string map [list $match $::env($name)] $text]
    }
    return $text
}

package provide apart::kit 0.1
