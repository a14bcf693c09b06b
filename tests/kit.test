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
    variable sg13g2_path [file join $root kits sg13g2.tcl]
    variable sg13g2 [apply {{path} {
        source $path
        return $kit
    }} $sg13g2_path]

    # Writes a kit file whose dictionary is the real kit after an edit to
    # it, reads it, and returns what the reader raised or returned.
    proc variant {edit {name reference}} {
        variable $name
        set kit [apply [list {kit} "$edit\nreturn \$kit"] [set $name]]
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

    test kit-8.1 {the SG13G2 kit reads with its libraries and start-up files expanded} -body {
        set kit [::apart::kit::read $sg13g2_path]
        set models [dict get $kit models]
        list [dict get $kit name] [llength [::apart::kit::conditions $kit]] \
                [file tail [dict get $models library]] [dict get $models sections ss] \
                [lmap {library section} [dict get $models passives high] {list [file tail $library] $section}] \
                [lmap file [dict get $models osdi] {file tail $file}] \
                [string match {*$*} [concat [dict get $models passives] [dict get $models osdi]]] \
                [llength [lmap file [concat [dict get $models osdi] {*}[dict values [dict get $models passives]]] {
                    expr {[string match /* $file] && ![file readable $file] ? $file : [continue]}
                }]] \
                [dict get $models family] [::apart::kit::length $kit 0.42] [::apart::kit::area $kit 1.392]
    } -result {sg13g2 16 cornerMOSlv.lib mos_ss {{cornerRES.lib res_wcs} {cornerCAP.lib cap_wcs}} {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} 0 0 psp103 4.2e-07 1.392e-12}

    # The locked limits name the passive corners of SG13G2 as res and cap
    # wcs and bcs, which the kit calls high and low.
    test kit-8.2 {the SG13G2 corners are the locked ones} -body {
        set channel [open [file join $root signoff sqdiv_sg13g2.limits.toml]]
        set text [read $channel]
        close $channel
        set locked {}
        set current {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\[\[*} $line]} {
                if {[dict size $current]} {
                    lappend locked $current
                }
                set current [expr {$line eq {[[corner]]} ? [dict create corner 1] : {}}]
            } elseif {[dict size $current] && [regexp {^(\w+) = "?([^"]*)"?$} $line -> key value]} {
                dict set current $key $value
            }
        }
        set locked [lmap corner $locked {dict remove $corner corner}]
        set kit [::apart::kit::read $sg13g2_path]
        set mapping {nominal {} high {res wcs cap wcs} low {res bcs cap bcs}}
        set mine [lmap {name corner} [dict get $kit corners] {
            dict merge [dict create name $name process [dict get $corner process] \
                    vdd [dict get $corner vdd] temp [dict get $corner temp]] \
                    [dict get $mapping [dict get $corner passives]]
        }]
        list [llength $locked] [expr {$locked eq $mine ? "equal" : "locked $locked, kit $mine"}]
    } -result {3 equal}

    test kit-8.3 {the SKY130 kit loads no start-up file and keeps um} -body {
        set kit [::apart::kit::read $path]
        list [dict get $kit models osdi] [dict get $kit models family] [::apart::kit::length $kit 0.42] \
                [::apart::kit::vector $kit x1.xmp sky130_fd_pr__pfet_01v8 vds]
    } -result {{} bsim4 0.42 {@m.x1.xmp.msky130_fd_pr__pfet_01v8[vds]}}

    test kit-8.4 {a PSP device vector carries the n prefix} -body {
        ::apart::kit::vector [::apart::kit::read $sg13g2_path] x1.xmp sg13_lv_pmos vds
    } -result {@n.x1.xmp.nsg13_lv_pmos[vds]}

    test kit-10.1 {the forced nodes take a PMOS driver where the kit names one} -body {
        list [::apart::kit::buffer_role [::apart::kit::read $path]] \
            [::apart::kit::buffer_role [::apart::kit::read $sg13g2_path]] \
            [dict get [variant {dict set kit devices driver sky130_fd_pr__pfet_01v8_lvt
                dict set kit candidates driver {{4 0.5}}}] devices driver]
    } -result {follower driver sky130_fd_pr__pfet_01v8_lvt}

    test kit-10.2 {a driver in the devices without candidates is refused} -body {
        variant {dict set kit devices driver sky130_fd_pr__pfet_01v8_lvt}
    } -returnCodes error -match glob -result {*key candidates: role driver must be given in both devices and candidates or in neither}

    test kit-10.3 {driver candidates without a device are refused} -body {
        variant {dict set kit candidates driver {{4 0.5}}}
    } -returnCodes error -match glob -result {*key candidates: role driver must be given in both devices and candidates or in neither}

    test kit-10.4 {a garbled driver geometry is refused} -body {
        variant {dict unset kit candidates driver
            dict set kit candidates driver {{4 0.5} {4}}} sg13g2
    } -returnCodes error -match glob -result {*key candidates: driver geometry {4} is not {w l}}

    test kit-10.5 {a driver naming no single model is refused} -body {
        variant {dict set kit devices driver {}} sg13g2
    } -returnCodes error -match glob -result {*key devices: role driver names no single model}

    test kit-9.1 {a kit without passives is refused} -body {
        variant {dict unset kit models passives}
    } -returnCodes error -match glob -result {*key models: missing field passives}

    test kit-9.2 {a passive corner with a library and no section is refused} -body {
        variant {dict set kit models passives high {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib} res_wcs {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib}}} sg13g2
    } -returnCodes error -match glob -result {*key models: passives high: not a list of library and section pairs}

    test kit-9.3 {a missing passive corner is refused} -body {
        variant {dict unset kit models passives low} sg13g2
    } -returnCodes error -match glob -result {*key models: passives: missing passive corner low}

    test kit-9.4 {an unknown passive corner is refused} -body {
        variant {dict set kit models passives typical {lib res_typ}} sg13g2
    } -returnCodes error -match glob -result {*key models: passives: unknown passive corner typical}

    test kit-9.5 {a passive library with two sections in one place is refused} -body {
        variant {dict set kit models passives low {lib {res_bcs cap_bcs}}} sg13g2
    } -returnCodes error -match glob -result {*key models: passives low: library {lib} with section {res_bcs cap_bcs} is not a library and one section}

    test kit-9.6 {a passive library that names an unset variable is refused} -body {
        variant {dict set kit models passives nominal {{$APART_UNSET_ROOT/cornerRES.lib} res_typ}} sg13g2
    } -returnCodes error -match glob -result {*key models: passives names $APART_UNSET_ROOT*}

    test kit-9.7 {a kit without osdi is refused} -body {
        variant {dict unset kit models osdi} sg13g2
    } -returnCodes error -match glob -result {*key models: missing field osdi}

    test kit-9.8 {an osdi entry that is not an .osdi file is refused} -body {
        variant {dict set kit models osdi {/opt/psp103.va}} sg13g2
    } -returnCodes error -match glob -result {*key models: osdi: /opt/psp103.va is not an .osdi file}

    test kit-9.9 {an osdi file that names an unset variable is refused} -body {
        variant {dict set kit models osdi {{$APART_UNSET_ROOT/psp103.osdi}}} sg13g2
    } -returnCodes error -match glob -result {*key models: osdi names $APART_UNSET_ROOT*}

    test kit-9.10 {a kit without a model family is refused} -body {
        variant {dict unset kit models family} sg13g2
    } -returnCodes error -match glob -result {*key models: missing field family}

    test kit-9.11 {an unknown model family is refused} -body {
        variant {dict set kit models family nofamily} sg13g2
    } -returnCodes error -match glob -result {*key models: family nofamily is not one of bsim4, psp103}

    test kit-9.12 {a kit without a scale is refused} -body {
        variant {dict unset kit models scale}
    } -returnCodes error -match glob -result {*key models: missing field scale}

    test kit-9.13 {a garbled scale is refused} -body {
        variant {dict set kit models scale 1u} sg13g2
    } -returnCodes error -match glob -result {*key models: scale 1u is not a number above 0 and at most 1}

    test kit-9.14 {a scale of zero is refused} -body {
        variant {dict set kit models scale 0} sg13g2
    } -returnCodes error -match glob -result {*key models: scale 0 is not a number above 0*}

    test kit-9.15 {a scale just past one is refused and one at it is read} -body {
        list [catch {variant {dict set kit models scale 1.001}}] [catch {variant {dict set kit models scale 1}}]
    } -result {1 0}

    test kit-9.16 {an unknown model field is refused} -body {
        variant {dict set kit models startup {}} sg13g2
    } -returnCodes error -match glob -result {*key models: unknown field startup}

    test kit-10.1 {both kits read with their mismatch sections and switches} -body {
        set sky130 [dict get [::apart::kit::read $path] models mismatch]
        set ihp [dict get [::apart::kit::read $sg13g2_path] models mismatch]
        list [dict get $sky130 sections ss] [dict get $sky130 switch] \
                [dict get $ihp sections ss] [dict get $ihp sections fs] [dict get $ihp switch]
    } -result {ss {parameter MC_MM_SWITCH} mos_ss_mismatch mos_fs_mismatch {instance mm_ok}}

    test kit-10.2 {a kit without mismatch sections is refused} -body {
        variant {dict unset kit models mismatch} sg13g2
    } -returnCodes error -match glob -result {*key models: missing field mismatch}

    test kit-10.3 {a process without a mismatch section is refused} -body {
        variant {dict unset kit models mismatch sections sf} sg13g2
    } -returnCodes error -match glob -result {*key models: mismatch: process sf has no mismatch section}

    test kit-10.4 {a mismatch section of an unknown process is refused} -body {
        variant {dict set kit models mismatch sections typical mos_tt_mismatch} sg13g2
    } -returnCodes error -match glob -result {*key models: mismatch: process typical has no section in sections}

    test kit-10.5 {two mismatch sections in one place are refused} -body {
        variant {dict set kit models mismatch sections tt {mos_tt_mismatch mos_tt}} sg13g2
    } -returnCodes error -match glob -result {*key models: mismatch: process tt names no single section}

    test kit-10.6 {an unknown switch kind is refused} -body {
        variant {dict set kit models mismatch switch {global mm_ok}} sg13g2
    } -returnCodes error -match glob -result {*key models: mismatch: switch {global mm_ok} is not one of parameter, instance with a parameter name}

    test kit-10.7 {a garbled switch name and a switch without a name are refused} -body {
        list [catch {variant {dict set kit models mismatch switch {instance mm-ok}} sg13g2} message] \
                [string match {*switch {instance mm-ok} is not one of*} $message] \
                [catch {variant {dict set kit models mismatch switch instance} sg13g2} message] \
                [string match {*switch {instance} is not one of*} $message]
    } -result {1 1 1 1}

    test kit-10.8 {a mismatch entry without a switch or with an unknown field is refused} -body {
        list [catch {variant {dict unset kit models mismatch switch}} message] \
                [string match {*key models: mismatch: missing field switch} $message] \
                [catch {variant {dict set kit models mismatch seed 1729}} message] \
                [string match {*key models: mismatch: unknown field seed} $message]
    } -result {1 1 1 1}

    test kit-10.9 {a mismatch entry that is no dictionary is refused} -body {
        variant {dict set kit models mismatch {sections}} sg13g2
    } -returnCodes error -match glob -result {*key models: mismatch is not a dictionary of sections, switch}

    cleanupTests
}
namespace delete ::apart::test::kit
