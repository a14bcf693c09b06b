package require tcltest

namespace eval ::apart::test::reference {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root tests reference.tcl]

    variable path [file join $root tests cases calculator.tcl]
    variable white 300e-9
    variable black 100e-9

    proc near {value expected} {
        expr {abs($value - $expected) <= 1e-15}
    }

    proc nine {current} {
        lrepeat 9 $current
    }

    # text written to a case file of its own and loaded
    proc loaded {text} {
        set channel [file tempfile file calculator.tcl]
        puts -nonewline $channel $text
        close $channel
        try {
            ::reference::load $file
        } finally {
            file delete $file
        }
    }

    # the cases after an edit of templates, pairs or recognition
    proc variant {edit} {
        variable path
        set cases [::reference::load $path]
        dict with cases $edit
        loaded [join [lmap name {templates pairs recognition} {
            expr {[info exists $name] ? [list set $name [set $name]] : [continue]}
        }] \n]
    }

    # every pair, with its template's currents under reference
    proc pairs {} {
        variable path
        set cases [::reference::load $path]
        lmap pair [dict get $cases pairs] {
            if {[dict exists $pair template]} {
                dict set pair reference [dict get $cases templates [dict get $pair template]]
            }
            set pair
        }
    }

    # the named pattern with the pixels its name ends in flipped
    proc flipped {name templates} {
        variable white
        variable black
        set words [split $name _]
        set base [lindex $words 1]
        set pattern [switch -- $base {
            white {nine $white}
            black {nine $black}
            default {dict get $templates $base}
        }]
        foreach word [lrange $words 2 end] {
            set index [expr {[string range $word 1 end] - 1}]
            if {[lindex $pattern $index] == $white} {
                lset pattern $index $black
            } else {
                lset pattern $index $white
            }
        }
        return $pattern
    }

    test reference-1.1 {one pixel at 300 against 100 nA gives 200 nA} -body {
        set pattern [lreplace [nine $black] 4 4 $white]
        near [::reference::distance $pattern [nine $black]] 200e-9
    } -result 1

    test reference-1.2 {two such pixels of either sign give 200 sqrt(2) nA} -body {
        set pattern [lreplace [nine $black] 0 0 $white]
        set template [lreplace [nine $black] 8 8 $white]
        near [::reference::distance $pattern $template] [expr {200e-9 * sqrt(2.0)}]
    } -result 1

    test reference-1.3 {differences of 30 and 40 nA give 50 nA} -body {
        near [::reference::distance {130e-9 100e-9 300e-9} {100e-9 140e-9 300e-9}] 50e-9
    } -result 1

    test reference-1.4 {all white against all black gives 600 nA} -body {
        near [::reference::distance [nine $white] [nine $black]] 600e-9
    } -result 1

    test reference-1.5 {a pattern against itself gives zero} -body {
        ::reference::distance [nine $white] [nine $white]
    } -result 0.0

    test reference-2.1 {lists of unequal length fail} -body {
        ::reference::distance [nine $white] [lrepeat 8 $white]
    } -returnCodes error -result {pattern has 9 currents and template 8}

    test reference-2.2 {empty lists fail} -body {
        ::reference::distance {} {}
    } -returnCodes error -result {pattern is empty}

    test reference-2.3 {a non-numeric pixel fails} -body {
        ::reference::distance [nine $white] [lreplace [nine $white] 3 3 3OOe-9]
    } -returnCodes error -result {template holds '3OOe-9', which is not a number}

    test reference-2.4 {a pixel that is not finite fails} -body {
        ::reference::distance [lreplace [nine $white] 0 0 NaN] [nine $white]
    } -returnCodes error -result {pattern holds 'NaN', which is not a number}

    test reference-3.1 {the nearest template listed first is picked} -body {
        ::reference::nearest {100e-9 100e-9} {a {100e-9 120e-9} b {100e-9 150e-9}}
    } -result a

    test reference-3.2 {the nearest template listed last is picked} -body {
        ::reference::nearest {100e-9 100e-9} {a {100e-9 150e-9} b {100e-9 120e-9}}
    } -result b

    test reference-3.3 {two templates at the least distance are a tie} -body {
        ::reference::nearest {100e-9 100e-9} {a {120e-9 100e-9} b {150e-9 100e-9} c {100e-9 80e-9}}
    } -result {tie a c}

    test reference-3.4 {distances 0.9e-15 A apart are a tie} -body {
        ::reference::nearest {0 0} {a {200e-9 0} b {200.0000009e-9 0}}
    } -result {tie a b}

    test reference-3.5 {distances 1.1e-15 A apart are not a tie} -body {
        ::reference::nearest {0 0} {a {200.0000011e-9 0} b {200e-9 0}}
    } -result b

    test reference-3.6 {no templates fail} -body {
        ::reference::nearest {0 0} {}
    } -returnCodes error -result {no templates to compare with}

    test reference-3.7 {a garbled template fails} -body {
        ::reference::nearest {0 0} {a {1e-9 0} b {1e-9}}
    } -returnCodes error -result {template b: pattern has 2 currents and template 1}

    test reference-4.1 {the cases load with nine templates} -body {
        set cases [::reference::load $path]
        list [dict keys $cases] [dict keys [dict get $cases templates]]
    } -result {{templates pairs recognition} {t1 t2 t3 t4 t5 t6 t7 t8 t9}}

    test reference-4.2 {a missing case file fails} -body {
        ::reference::load [file join $root tests cases calculator_absent.tcl]
    } -returnCodes error -match glob -result {*calculator_absent.tcl: no such case file}

    test reference-4.3 {a file without recognition fails} -body {
        variant {unset recognition}
    } -returnCodes error -match glob -result {*: no variable recognition}

    test reference-4.4 {a file without templates fails} -body {
        variant {unset templates}
    } -returnCodes error -match glob -result {*: no variable templates}

    test reference-4.5 {a pattern of eight currents fails} -body {
        variant {lset pairs 2 [dict replace [lindex $pairs 2] pattern [lrepeat 8 100e-9]]}
    } -returnCodes error -match glob -result {*: pairs entry 3 (exact_t3) pattern has 8 currents where 9 are needed}

    test reference-4.6 {a non-numeric template current fails} -body {
        variant {dict set templates t4 [lreplace [dict get $templates t4] 0 0 3OOe-9]}
    } -returnCodes error -match glob -result {*: template t4 holds '3OOe-9', which is not a number}

    test reference-4.7 {a pair against an unknown template fails} -body {
        variant {lset pairs 0 [dict replace [lindex $pairs 0] template t10]}
    } -returnCodes error -match glob -result {*: pairs entry 1 (exact_t1) names an unknown template t10}

    test reference-4.8 {a recognition set with an unknown nearest template fails} -body {
        variant {lset recognition 1 [dict replace [lindex $recognition 1] nearest T2]}
    } -returnCodes error -match glob -result {*: recognition entry 2 (noisy_t2_p1_p8) names an unknown template T2}

    test reference-4.9 {a pair with both a template and a reference fails} -body {
        variant {lset pairs 0 [dict replace [lindex $pairs 0] reference [lrepeat 9 300e-9]]}
    } -returnCodes error -match glob -result {*: pairs entry 1 (exact_t1) needs either template or reference}

    test reference-4.10 {a pair with neither fails} -body {
        variant {lset pairs 0 [dict remove [lindex $pairs 0] template]}
    } -returnCodes error -match glob -result {*: pairs entry 1 (exact_t1) needs either template or reference}

    test reference-4.11 {eight templates fail} -body {
        variant {dict unset templates t9}
    } -returnCodes error -match glob -result {*: 8 templates where the calculator holds 9}

    test reference-4.12 {a repeated template name fails} -body {
        variant {lappend templates t1 [dict get $templates t1]}
    } -returnCodes error -match glob -result {*: template t1 is given twice}

    test reference-4.13 {an unknown key fails} -body {
        variant {lset recognition 0 [dict replace [lindex $recognition 0] distance 200e-9]}
    } -returnCodes error -match glob -result {*: recognition entry 1 has an unknown key distance}

    test reference-4.14 {a command other than set fails} -body {
        loaded "set templates \[list t1 {}\]\nset pairs {}\nset recognition {}\n"
    } -returnCodes error -match glob -result {*: invalid command name "list"}

    test reference-4.15 {an unclosed brace fails} -body {
        loaded "set templates \{t1 \{\nset pairs {}\nset recognition {}\n"
    } -returnCodes error -match glob -result {*: missing close-brace}

    test reference-5.1 {every recognition set's nearest template is the reference's pick and no tie} -body {
        set cases [::reference::load $path]
        set sets [dict get $cases recognition]
        set misses [lmap set $sets {
            set pick [::reference::nearest [dict get $set pattern] [dict get $cases templates]]
            expr {$pick eq [dict get $set nearest] ? [continue] : "[dict get $set name]: $pick"}
        }]
        list [expr {[llength $sets] >= 6}] $misses
    } -result {1 {}}

    test reference-5.2 {every exact-match pair is at zero, and every template, white and black has one} -body {
        set names {}
        set misses [lmap pair [pairs] {
            if {![string match exact_* [dict get $pair name]]} continue
            lappend names [dict get $pair name]
            set distance [::reference::distance [dict get $pair pattern] [dict get $pair reference]]
            expr {$distance == 0.0 ? [continue] : "[dict get $pair name]: $distance"}
        }]
        list [lsort $names] $misses
    } -result {{exact_black exact_t1 exact_t2 exact_t3 exact_t4 exact_t5 exact_t6 exact_t7 exact_t8 exact_t9 exact_white} {}}

    test reference-5.3 {every one-pixel pair is at 200 nA, with pixels of both signs} -body {
        set signs {}
        set misses [lmap pair [pairs] {
            if {![string match pixel_* [dict get $pair name]]} continue
            foreach u [dict get $pair pattern] v [dict get $pair reference] {
                if {$u != $v} {
                    dict set signs [expr {$u > $v ? "positive" : "negative"}] 1
                }
            }
            set distance [::reference::distance [dict get $pair pattern] [dict get $pair reference]]
            expr {[near $distance 200e-9] ? [continue] : "[dict get $pair name]: $distance"}
        }]
        list [lsort [dict keys $signs]] $misses
    } -result {{negative positive} {}}

    test reference-5.4 {the full-scale pair is all white against all black at 600 nA} -body {
        set found [lmap pair [pairs] {
            expr {[dict get $pair name] eq "full_scale" ? $pair : [continue]}
        }]
        set pair [lindex $found 0]
        list [llength $found] [expr {[dict get $pair pattern] eq [nine $white]}] \
                [expr {[dict get $pair reference] eq [nine $black]}] \
                [near [::reference::distance [dict get $pair pattern] [dict get $pair reference]] 600e-9]
    } -result {1 1 1 1}

    test reference-5.5 {every pair is an exact match, one pixel or full scale} -body {
        lmap pair [pairs] {
            set name [dict get $pair name]
            expr {[regexp {^(exact|pixel)_|^full_scale$} $name] ? [continue] : $name}
        }
    } -result {}

    test reference-5.6 {every name that ends in pixels holds its named pattern with them flipped} -body {
        set cases [::reference::load $path]
        set templates [dict get $cases templates]
        lmap entry [concat [dict get $cases pairs] [dict get $cases recognition]] {
            set name [dict get $entry name]
            if {![regexp {^(pixel|noisy)_} $name]} continue
            expr {[dict get $entry pattern] eq [flipped $name $templates] ? [continue] : $name}
        }
    } -result {}

    test reference-5.7 {every current is white or black, and any two templates are 400 nA or more apart} -body {
        set cases [::reference::load $path]
        set templates [dict get $cases templates]
        set currents [concat {*}[dict values $templates]]
        foreach entry [concat [dict get $cases pairs] [dict get $cases recognition]] {
            lappend currents {*}[dict get $entry pattern]
            if {[dict exists $entry reference]} {
                lappend currents {*}[dict get $entry reference]
            }
        }
        set least Inf
        dict for {name template} $templates {
            dict for {other pattern} $templates {
                if {$name ne $other} {
                    set least [expr {min($least, [::reference::distance $template $pattern])}]
                }
            }
        }
        list [lsort -unique -real $currents] [near $least 400e-9]
    } -result {{100e-9 300e-9} 1}

    cleanupTests
}
namespace delete ::apart::test::reference
