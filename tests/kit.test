package require tcltest

namespace eval ::apart::test::kit {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib apart kit.tcl]

    variable path [file join $root kits sky130.tcl]
    variable reference [apply {{path} {
        source $path
        return $kit
    }} $path]

    # Writes a kit file whose dictionary is the real kit after an edit to
    # it, reads it, and returns what the reader raised or returned.
    proc variant {edit} {
        variable reference
        set kit [apply [list {kit} "$edit\nreturn \$kit"] $reference]
        set channel [file tempfile file apart_kit.tcl]
        puts $channel [list set kit $kit]
        close $channel
        try {
            ::apart::kit::read $file
        } finally {
            file delete $file
        }
    }

    test kit-1.1 {the real kit reads} -body {
        set kit [::apart::kit::read $path]
        list [dict get $kit name] [llength [::apart::kit::conditions $kit]] \
                [string match */sky130A/libs.tech/combined/sky130.lib.spice [dict get $kit models library]] \
                [string match {*$*} [dict get $kit models library]]
    } -result {sky130 16 1 0}

    test kit-1.2 {conditions lists corners, then crossings} -body {
        set conditions [::apart::kit::conditions [::apart::kit::read $path]]
        list [lindex $conditions 0] [lindex $conditions 1] [lindex $conditions 3] \
                [lsearch -inline -index 0 $conditions sf_hot_high]
    } -result {{tt tt 1.2 27 nominal} {ss ss 1.1 -40 high} {ss_hot ss 1.1 85 high} {sf_hot_high sf 1.3 85 nominal}}

    test kit-2.1 {an unknown key is refused} -body {
        variant {dict set kit colour blue}
    } -returnCodes error -match glob -result {*unknown key colour}

    test kit-2.2 {a missing key is refused} -body {
        variant {dict unset kit templates}
    } -returnCodes error -match glob -result {*missing key templates}

    test kit-2.3 {an unknown kit name is refused} -body {
        variant {dict set kit name nokit}
    } -returnCodes error -match glob -result {*key name: unknown kit nokit*}

    test kit-3.1 {a supply min above nominal is refused} -body {
        variant {dict set kit supply min 1.25}
    } -returnCodes error -match glob -result {*key supply: nominal 1.2 lies outside min 1.25*}

    test kit-3.2 {a negative current is refused} -body {
        variant {dict set kit unit_current min -100e-9}
    } -returnCodes error -match glob -result {*key unit_current: min -100e-9 is not positive}

    test kit-3.3 {a temperature outside -55 to 150 C is refused} -body {
        variant {dict set kit temperature max 175}
    } -returnCodes error -match glob -result {*key temperature: max 175 lies outside -55 to 150}

    test kit-3.4 {a corner vdd outside the supply range is refused} -body {
        variant {dict set kit corners ss vdd 1.0}
    } -returnCodes error -match glob -result {*key corners ss: vdd 1.0 lies outside the supply range*}

    test kit-3.5 {a crossing temp outside the temperature range is refused} -body {
        variant {dict set kit crossings ss_hot temp 125}
    } -returnCodes error -match glob -result {*key crossings ss_hot: temp 125 lies outside the temperature range*}

    test kit-3.6 {a width above 100 um is refused} -body {
        variant {dict set kit candidates translinear {{25 0.5} {200 1}}}
    } -returnCodes error -match glob -result {*key candidates: translinear geometry {200 1} has w above 100 um}

    test kit-3.7 {a library that names an unset variable is refused} -body {
        variant {dict set kit models library {$APART_UNSET_ROOT/sky130.lib.spice}}
    } -returnCodes error -match glob -result {*key models: library names $APART_UNSET_ROOT*}

    test kit-6.1 {a negative wire load is refused} -body {
        variant {dict set kit wiring vp -1e-15}
    } -returnCodes error -match glob -result {*key wiring: net vp: -1e-15 is not a capacitance above 0*}

    test kit-6.2 {a garbled wire load is refused} -body {
        variant {dict set kit wiring xp 73f}
    } -returnCodes error -match glob -result {*key wiring: net xp: 73f is not a capacitance*}

    test kit-6.3 {an empty wire load is refused} -body {
        variant {dict set kit wiring {}}
    } -returnCodes error -match glob -result {*key wiring: not a dictionary of net to capacitance}

    test kit-6.4 {a wire load just past the limit is refused and one at it is read} -body {
        list [catch {variant {dict set kit wiring vp 10.001e-12}}] [catch {variant {dict set kit wiring vp 10e-12}}]
    } -result {1 0}

    test kit-7.1 {a garbled drain diffusion is refused} -body {
        variant {dict set kit drain_diffusion 0.29um}
    } -returnCodes error -match glob -result {*key drain_diffusion: 0.29um is not a number}

    test kit-7.2 {a drain diffusion of zero is refused} -body {
        variant {dict set kit drain_diffusion 0}
    } -returnCodes error -match glob -result {*key drain_diffusion: 0 um lies outside 0 to 10.0 um}

    test kit-7.3 {a drain diffusion just past the limit is refused and one at it is read} -body {
        list [catch {variant {dict set kit drain_diffusion 10.001}}] [catch {variant {dict set kit drain_diffusion 10}}]
    } -result {1 0}

    test kit-7.4 {a kit without a drain diffusion is refused} -body {
        variant {dict unset kit drain_diffusion}
    } -returnCodes error -match glob -result {*missing key drain_diffusion}

    cleanupTests
}
namespace delete ::apart::test::kit
