package require tcltest

namespace eval ::apart::test::simulate {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root lib apart apart.tcl]]

    variable cases [file join $root tests cases]
    variable kit [::apart::kit::read [file join $root kits sky130.tcl]]
    variable library [dict get $kit models library]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_simulate_[pid]]
    file mkdir $scratch

    # the sized unit from `make`, which the test command runs first
    variable build [file join $root build sky130]
    variable devices [::apart::LoadTcl [file join $build devices.tcl] devices]
    variable passives [::apart::LoadTcl [file join $build passives.tcl] passives]
    variable sizing [::apart::LoadTcl [file join $build sizing.tcl] sizing]
    variable design [dict get $sizing design]
    variable geometry [dict get $sizing geometry]
    variable tt [lindex [::apart::kit::conditions $kit] 0]

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    proc includes {lines} {
        lmap line $lines {
            expr {[string match ".include *" $line] ? [lindex $line 1] : [continue]}
        }
    }

    test simulate-1.1 {the tt section of the real library is written out with whole paths} -body {
        set lines [::apart::simulate::models $library tt]
        set files [includes $lines]
        list [llength [lsearch -all $lines .lib*]] [llength [lsearch -all $lines .param*]] [llength $files] \
            [llength [lmap file $files {expr {[file pathtype $file] eq "absolute" && [file readable $file] ? [continue] : $file}}]] \
            [lmap file [lsearch -all -inline -regexp $files {_(nom|typical)}] {file tail $file}]
    } -result {0 5 13 0 {parameters_res_nom.spice parameters_cap_nom.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}}

    # the library's own hh and ll sections hold typical devices with the
    # high and low passives, which is what the swap must give
    test simulate-1.2 {high and low passives at tt equal the library's hh and ll sections} -body {
        list [expr {[::apart::simulate::models $library tt high] eq [::apart::simulate::models $library hh]}] \
            [expr {[::apart::simulate::models $library tt low] eq [::apart::simulate::models $library ll]}]
    } -result {1 1}

    test simulate-1.3 {high passives at ss keep the ss devices} -body {
        set files [includes [::apart::simulate::models $library ss high]]
        list [llength [lsearch -all $files */parameters_fet_ss.spice]] \
            [lmap file [lsearch -all -inline -regexp $files {(res|cap)_}] {file tail $file}] \
            [llength [lmap file $files {expr {[file readable $file] ? [continue] : $file}}]]
    } -result {1 {parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice} 0}

    test simulate-1.4 {a nested section with a quoted file name is written out} -body {
        ::apart::simulate::models [file join $cases simulate_models.lib.spice] nested
    } -result [list {.param depth=1} ".include [file join $cases simulate_parts.spice]"]

    test simulate-1.5 {a missing section fails} -body {
        ::apart::simulate::models $library nowhere
    } -returnCodes error -result "model library $library has no section nowhere"

    test simulate-1.6 {a missing library fails} -body {
        ::apart::simulate::models [file join $cases absent.lib.spice] tt
    } -returnCodes error -result "model library [file join $cases absent.lib.spice] cannot be read"

    test simulate-1.7 {a section without its end fails} -body {
        ::apart::simulate::models [file join $cases simulate_models.lib.spice] unended
    } -returnCodes error -match glob -result {section unended of */simulate_models.lib.spice has no .endl}

    test simulate-1.8 {a passive corner on a section that names none fails} -body {
        ::apart::simulate::models [file join $cases simulate_models.lib.spice] toy low
    } -returnCodes error -match glob -result {section toy of */simulate_models.lib.spice names no passive corner to replace}

    test simulate-2.1 {the header ends with the temperature, supply and options of its condition} -body {
        set lines [::apart::simulate::header $kit [lindex [::apart::kit::conditions $kit] 1]]
        list [lrange $lines end-2 end] [llength [lsearch -all $lines */parameters_res_high.spice]]
    } -result {{{.temp -40} {.param vdd=1.1} {.option gmin=1e-15 reltol=1e-4 gminsteps=0}} 1}

    variable sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]

    test simulate-2.4 {the SG13G2 header loads the process, resistor and capacitor sections} -body {
        set lines [::apart::simulate::header $sg13g2 [lindex [::apart::kit::conditions $sg13g2] 1]]
        list [lmap line [lrange $lines 0 2] {list [lindex $line 0] [file tail [lindex $line 1]] [lindex $line 2]}] \
            [lrange $lines 3 end]
    } -result {{{.lib cornerMOSlv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs}} {{.temp -40} {.param vdd=1.1} {.option gmin=1e-15 reltol=1e-4 gminsteps=0}}}

    test simulate-2.5 {an SG13G2 passive library that cannot be read fails} -body {
        set variant $sg13g2
        dict set variant models passives low [list [file join $cases absent.lib] res_bcs]
        ::apart::simulate::header $variant {ff ff 1.3 85 low}
    } -returnCodes error -match glob -result {model library */absent.lib cannot be read}

    test simulate-2.6 {the SG13G2 operating deck reads V_DS from the PSP device inside each subcircuit} -body {
        set text [::apart::simulate::operating $sg13g2 {tt tt 1.2 27 nominal} ".subckt sqdiv\n.ends sqdiv" \
            {XMP sg13_lv_pmos XMSP sg13_lv_nmos} {{2e-07 1e-07 4e-07 0.4}} 5e-08 op.txt]
        lsearch -all -inline [split $text \n] {echo device *}
    } -result {{echo device 0 XMP $&@n.x1.xmp.nsg13_lv_pmos[vds] >> op.txt} {echo device 0 XMSP $&@n.x1.xmsp.nsg13_lv_nmos[vds] >> op.txt}}

    test simulate-2.2 {starting voltages make one card} -body {
        ::apart::simulate::Nodesets x1 {vp 0.5437 yp 0.55 vd 0.45}
    } -result {{.nodeset v(x1.vp)=0.5437 v(x1.yp)=0.55 v(x1.vd)=0.45}}

    test simulate-2.3 {no starting voltages make no card} -body {
        ::apart::simulate::Nodesets x1 {}
    } -result {}

    variable cell [read_text [file join $root cells sky130 sqdiv.spice]]

    test simulate-3.1 {breaking loop P moves its follower and bias onto bufferp and adds the probe} -body {
        set before [split [string trimright $cell] \n]
        set after [split [::apart::simulate::Broken [string trimright $cell] P sqdiv_p] \n]
        set moved {}
        foreach old [lrange $before 0 end-1] new [lrange $after 0 [llength $before]-2] {
            if {$old ne $new} {
                lappend moved [lindex $new 0]
            }
        }
        set bias [lmap line $before {expr {[regexp {^XMBP(_\d+)? vp ibias } $line] ? [lindex $line 0] : [continue]}}]
        set moved_bias [lsearch -all -inline -regexp $after {^XMBP(_\d+)? bufferp ibias vss vss }]
        list [expr {[llength $after] - [llength $before]}] [lindex $moved 0] \
            [expr {[llength $bias] > 1 && [lrange $moved 1 end] eq [concat XMFP $bias]}] \
            [string match {XMFP vdd yp bufferp vss *} [lsearch -inline $after {XMFP *}]] \
            [expr {[llength $moved_bias] == [llength $bias]}] [lrange $after end-2 end]
    } -result {2 .subckt 1 1 1 {{vprobe bufferp vp dc 0 ac 0} {iprobe 0 bufferp dc 0 ac 0} {.ends sqdiv_p}}}

    test simulate-3.2 {a follower that drives another net fails} -body {
        ::apart::simulate::Broken [string map {"XMFP vdd yp vp " "XMFP vdd yp vq "} $cell] P sqdiv_p
    } -returnCodes error -match glob -result {the buffer of loop P does not drive vp in "XMFP vdd yp vq *"}

    test simulate-3.3 {a loop whose bias is missing fails} -body {
        set lines [lsearch -all -inline -not -regexp [split $cell \n] {^XMBP(_\d+)? }]
        ::apart::simulate::Broken [join $lines \n] P sqdiv_p
    } -returnCodes error -result {loop P has no buffer and bias to break in the netlist}

    # The SG13G2 unit drives each node with a PMOS driver and NMOS sinks,
    # and its Miller resistor returns from the node.
    test simulate-3.4 {breaking a driven loop moves the driver's drain, the composite sinks' top drains and the Miller resistor} -body {
        set sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]
        set driven [::apart::netlist::subckt [::apart::unit::geometry $sg13g2 $design] 1e-6]
        set after [split [::apart::simulate::Broken $driven P sqdiv_p] \n]
        set sinks [lsearch -all -inline -regexp [split $driven \n] {^XMCBP(_\d+)? }]
        set moved [lsearch -all -inline -regexp $after {^XMCBP(_\d+)? bufferp ibias \S+ vss sg13_lv_nmos }]
        set bottoms [lsearch -all -inline -regexp $after {^XMBP(_\d+)? bpi\d+ ibias vss vss }]
        list [lrange [lsearch -inline $after {XMOP *}] 0 5] [lrange [lsearch -inline $after {XRZP *}] 0 3] \
            [expr {[llength $sinks] > 1 && [llength $moved] == [llength $sinks] && [llength $bottoms] == [llength $sinks]}] \
            [llength [lsearch -all -regexp $after {^X(MOP|MC?BP|RZP)(_\d+)? .* vp }]] [lrange $after end-2 end]
    } -result {{XMOP bufferp xp vdd vdd sg13_lv_pmos} {XRZP rp bufferp vss} 1 0 {{vprobe bufferp vp dc 0 ac 0} {iprobe 0 bufferp dc 0 ac 0} {.ends sqdiv_p}}}

    test simulate-3.5 {a driver that drives another net fails} -body {
        set sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]
        set driven [::apart::netlist::subckt [::apart::unit::geometry $sg13g2 $design] 1e-6]
        ::apart::simulate::Broken [string map {"XMOP vp xp " "XMOP vq xp "} $driven] P sqdiv_p
    } -returnCodes error -match glob -result {the buffer of loop P does not drive vp in "XMOP vq xp *"}

    test simulate-3.6 {the follower's Miller resistor stays on the second stage} -body {
        set after [split [::apart::simulate::Broken [string trimright $cell] P sqdiv_p] \n]
        lrange [lsearch -inline $after {XRZP *}] 0 3
    } -result {XRZP rp yp vss}

    # A toy of one loop in the unit's place. The follower drives v_P through
    # its own resistance, the bias sink and the load, a transconductor
    # integrates on C1, and a buffered RC returns to the follower's input,
    # so that T(s) = g_m k R1 / ((1 + s R1 C1) (1 + s R2 C2)) with k the
    # divider. R1 only gives the integrator an operating point.
    variable toy {gm 10e-6 c1 1e-12 r1 10e9 r2 150e3 c2 1e-12 follower 20e3 sink 200e3 load 50e3}

    proc toy_netlist {} {
        variable toy
        dict with toy {}
        join [list ".subckt sqdiv vdd vss u v d out ibias" \
            "ru u vss 1meg" "rv v vss 1meg" "rd d vss 1meg" "rout out vss 1meg" "rbias ibias vss 1meg" \
            "XMFP vdd yp vp vss toy_follower resistance=$follower" \
            "XMBP vp ibias vss vss toy_sink resistance=$sink" \
            "rload vp vss $load" \
            "gintegrate x vss vp vss $gm" "cintegrate x vss $c1" "rleak x vss $r1" \
            "ebuffer xb vss x vss 1" "rpole xb yp $r2" "cpole yp vss $c2" \
            ".ends sqdiv"] \n
    }

    # crossover in Hz and margin in degrees of the toy's T(s)
    proc toy_analytic {} {
        variable toy
        dict with toy {}
        set driver [expr {$follower * $sink / ($follower + $sink)}]
        set k [expr {$sink / ($follower + $sink) * $load / ($load + $driver)}]
        set magnitude {{omega} {
            upvar 1 gm gm k k r1 r1 c1 c1 r2 r2 c2 c2
            expr {$gm * $k * $r1 / hypot(1.0, $omega * $r1 * $c1) / hypot(1.0, $omega * $r2 * $c2)}
        }}
        set low 1e3
        set high 1e10
        for {set step 0} {$step < 100} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[apply $magnitude $middle] > 1.0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set phase [expr {-atan($low * $r1 * $c1) - atan($low * $r2 * $c2)}]
        list [expr {$low / (2.0 * acos(-1))}] [expr {180.0 + $phase * 180.0 / acos(-1)}]
    }

    test simulate-4.1 {Tian's probes on the toy against its return ratio, two cases in one deck} -body {
        set directory [file join $scratch toy]
        set toylibrary [file join $cases simulate_models.lib.spice]
        set toykit [dict create models [dict create library $toylibrary sections {toy toy} \
            passives [dict create nominal [list $toylibrary toy] high [list $toylibrary toy] low [list $toylibrary toy]]]]
        set deck [::apart::simulate::loop_gain $toykit {tt toy 1.2 27 nominal} [toy_netlist] \
            {{p P {300e-9 100e-9 600e-9 0.4}} {s P {200e-9 100e-9 200e-9 0.4}}} 50e-9 [file join $directory toy]]
        ::apart::sizing::RunDecks [dict create toy $deck] $directory
        lassign [toy_analytic] crossover margin
        set result {}
        foreach label {p s} {
            lassign [::apart::simulate::phase_margin \
                [::apart::simulate::parse_loop_gain [file join $directory toy_$label.txt]]] measured_crossover measured_margin
            lappend result [expr {abs($measured_crossover / $crossover - 1.0) < 0.02}] \
                [expr {abs($measured_margin - $margin) < 1.0}]
        }
        return $result
    } -result {1 1 1 1}

    variable operating "point 0 supply -3.1e-06 output 1.0e-07
nodes 0 0.53 0.70 0.47 0.54 0.71 0.59
device 0 XMP -0.16
device 0 XMSP 0.31
point 1 supply -3.0e-06 output 2.0e-08
nodes 1 0.60 0.69 0.45 0.61 0.70 0.59
device 1 XMP -0.13
device 1 XMSP 0.29
"

    test simulate-5.1 {operating points parse} -body {
        set points [::apart::simulate::parse_operating $operating 2 op.txt]
        list [dict keys $points] [dict get $points 0 supply] [dict get $points 1 output] \
            [dict get $points 1 nodes] [dict get $points 0 devices]
    } -result {{0 1} 3.1e-6 2.0e-08 {0.60 0.69 0.45 0.61 0.70 0.59} {XMP -0.16 XMSP 0.31}}

    test simulate-5.2 {a node line short of a value fails} -body {
        ::apart::simulate::parse_operating [string map {"nodes 1 0.60 0.69 " "nodes 1 0.60 "} $operating] 2 op.txt
    } -returnCodes error -result {op.txt:6: unparsed line "nodes 1 0.60 0.45 0.61 0.70 0.59"}

    test simulate-5.3 {a garbled value fails} -body {
        ::apart::simulate::parse_operating [string map {"XMSP 0.29" "XMSP 0.2#9"} $operating] 2 op.txt
    } -returnCodes error -result {op.txt:8: unparsed value in "device 1 XMSP 0.2#9"}

    # ngspice writes nan for a value it could not compute, and the sizing
    # stage cannot compare one against its limit
    test simulate-5.4 {a value that is not a number fails} -body {
        ::apart::simulate::parse_operating [string map {"XMSP 0.29" "XMSP nan"} $operating] 2 op.txt
    } -returnCodes error -result {op.txt:8: unparsed value in "device 1 XMSP nan"}

    test simulate-5.5 {a missing point fails} -body {
        ::apart::simulate::parse_operating [join [lrange [split $operating \n] 0 3] \n] 2 op.txt
    } -returnCodes error -result {op.txt: 1 operating points where 2 were expected}

    test simulate-5.6 {a device line before its point fails} -body {
        ::apart::simulate::parse_operating "device 0 XMP -0.16\n$operating" 2 op.txt
    } -returnCodes error -result {op.txt:1: device line before its point}

    test simulate-5.7 {a node line before its point fails} -body {
        ::apart::simulate::parse_operating [string map {"point 1 supply -3.0e-06 output 2.0e-08" "point 1 supply -3.0e-06"} $operating] 2 op.txt
    } -returnCodes error -result {op.txt:6: node line before its point}

    variable gain_file [write_text [file join $scratch gain.txt] \
        " frequency       magnitude       phase\n 1.0e+05  2.0e+00 -1.0e+02\n 1.0e+06  5.0e-01 -1.4e+02\n"]

    test simulate-6.1 {the loop gain file parses into rows} -body {
        ::apart::simulate::parse_loop_gain $gain_file
    } -result {{1.0e+05 2.0e+00 -1.0e+02} {1.0e+06 5.0e-01 -1.4e+02}}

    test simulate-6.2 {a truncated loop gain file fails} -body {
        set text [read_text $gain_file]
        ::apart::simulate::parse_loop_gain [write_text [file join $scratch cut.txt] [string range $text 0 end-8]]
    } -returnCodes error -match glob -result {*/cut.txt:3: the last line has no line end*}

    # magnitudes of 2 and 0.5 put the crossover halfway in log frequency
    test simulate-6.3 {crossover and margin by hand} -body {
        lmap value [::apart::simulate::phase_margin {{1e5 2.0 -100} {1e6 0.5 -140}}] {format %.4g $value}
    } -result {3.162e+05 60}

    test simulate-6.4 {a phase a turn away gives the same margin} -body {
        list [lindex [::apart::simulate::phase_margin {{1e5 2.0 260} {1e6 0.5 220}}] 1] \
            [lindex [::apart::simulate::phase_margin {{1e5 2.0 -460} {1e6 0.5 -500}}] 1]
    } -result {60.0 60.0}

    test simulate-6.5 {a loop that never reaches one fails} -body {
        ::apart::simulate::phase_margin {{1e4 0.8 -90} {1e5 0.1 -95}}
    } -returnCodes error -result {the loop gain is 0.8 at 1e4 Hz, not above one}

    test simulate-6.6 {a loop that never falls through one fails} -body {
        ::apart::simulate::phase_margin {{1e4 50.0 -90} {1e5 5.0 -95}}
    } -returnCodes error -result {the loop gain never falls through one below 1e5 Hz}

    test simulate-6.7 {a single row fails} -body {
        ::apart::simulate::phase_margin {{1e4 50.0 -90}}
    } -returnCodes error -result {the loop gain has 1 points}

    # A loop that falls through one, rises above it and falls again has
    # the least of its margins, whichever crossing comes first.
    test simulate-6.8 {the least margin of two crossings in either order} -body {
        set worse_first {{1e4 2.0 -150} {1e5 0.5 -170} {1e6 2.0 -100} {1e7 0.5 -120}}
        set worse_last {{1e4 2.0 -100} {1e5 0.5 -120} {1e6 2.0 -150} {1e7 0.5 -170}}
        lmap rows [list $worse_first $worse_last] {
            format %.1f [lindex [::apart::simulate::phase_margin $rows] 1]
        }
    } -result {20.0 20.0}

    # the phase meets -180 degrees two thirds of the way to 1e7 Hz, where
    # the magnitude is 0.5 * 0.5^(2/3)
    test simulate-6.9 {gain margin by hand} -body {
        lmap value [::apart::simulate::gain_margin {{1e5 2.0 -100} {1e6 0.5 -140} {1e7 0.25 -200}}] {format %.4g $value}
    } -result {4.642e+06 10.03}

    test simulate-6.10 {a phase a turn away gives the same gain margin} -body {
        list [format %.2f [lindex [::apart::simulate::gain_margin {{1e6 0.5 220} {1e7 0.25 160}}] 1]] \
            [format %.2f [lindex [::apart::simulate::gain_margin {{1e6 0.5 -500} {1e7 0.25 -560}}] 1]]
    } -result {10.03 10.03}

    test simulate-6.11 {the least gain margin of two crossings in either order} -body {
        set worse_first {{1e4 1.0 -170} {1e5 0.25 -190} {1e6 0.2 -170} {1e7 0.05 -190}}
        set worse_last {{1e4 0.2 -170} {1e5 0.05 -190} {1e6 1.0 -170} {1e7 0.25 -190}}
        lmap rows [list $worse_first $worse_last] {
            format %.2f [lindex [::apart::simulate::gain_margin $rows] 1]
        }
    } -result {6.02 6.02}

    test simulate-6.12 {a phase that never reaches -180 degrees fails} -body {
        ::apart::simulate::gain_margin {{1e4 50.0 -90} {1e5 5.0 -170}}
    } -returnCodes error -result {the phase never falls through -180 degrees below 1e5 Hz}

    test simulate-6.14 {a phase short of -180 degrees gives the last margin, just below and just above one} -body {
        list [lmap value [::apart::simulate::gain_margin {{1e4 50.0 -90} {1e5 0.999 -170}}] {format %.4g $value}] \
            [catch {::apart::simulate::gain_margin {{1e4 50.0 -90} {1e5 1.001 -170}}} message] $message
    } -result {{1e+05 0.00869} 1 {the phase never falls through -180 degrees below 1e5 Hz}}

    test simulate-6.15 {a magnitude that rises at the last frequency leaves the margin undecided} -body {
        ::apart::simulate::gain_margin {{1e4 50.0 -90} {1e5 0.01 -170} {1e6 0.02 -175}}
    } -returnCodes error -result {the phase never falls through -180 degrees below 1e6 Hz}

    test simulate-6.13 {a single row fails the gain margin} -body {
        ::apart::simulate::gain_margin {{1e4 50.0 -190}}
    } -returnCodes error -result {the loop gain has 1 points}

    # The unit's P loop at tt and two operating points, each deck run once
    # for the tests that read it.
    variable unit_points {{300e-9 100e-9 400e-9 0.2} {300e-9 100e-9 600e-9 0.6}}
    variable unit_runs {}

    proc unit_directory {} {
        variable unit_runs
        variable scratch
        variable kit
        variable devices
        variable design
        variable geometry
        variable tt
        variable unit_points
        set directory [file join $scratch unit]
        if {$unit_runs ne {}} {
            return $directory
        }
        set netlist [::apart::netlist::subckt $geometry]
        set prediction [::apart::sizing::Predict $kit $devices $design]
        set nodesets [::apart::sizing::Nodesets $kit $devices $design $prediction tt {300e-9 100e-9 600e-9}]
        set transistors {}
        foreach {instance model when} [::apart::sizing::Saturated $geometry] {
            lappend transistors $instance $model
        }
        set decks [dict create \
            loop [::apart::simulate::loop_gain $kit $tt $netlist {{p P {300e-9 100e-9 600e-9 0.4}}} \
                [dict get $design ibias] loop $nodesets] \
            operating [::apart::simulate::operating $kit $tt $netlist $transistors $unit_points \
                [dict get $design ibias] operating.txt]]
        set unit_runs [::apart::sizing::RunDecks $decks $directory]
        return $directory
    }

    # The P loop at its largest case: MP's g_m = I_P/(n U_T) reaches its
    # gate through C/(2C + C_gg), is halved by the mirror into x and is
    # integrated on the Miller capacitor. The estimate also takes the
    # follower's gain of 1/n from the body effect of its source above the
    # bulk; without it the estimate reads 5.1 MHz against 3.8 MHz measured.
    test simulate-7.1 {the P loop's crossover at tt against a hand estimate} -body {
        set rows [::apart::simulate::parse_loop_gain [file join [unit_directory] loop_p.txt]]
        lassign [::apart::simulate::phase_margin $rows] measured

        set ut [::apart::fit::thermal_voltage 27]
        set current [dict get [::apart::sizing::forced $design 300e-9 100e-9 600e-9] p]
        set translinear [::apart::sizing::device $devices tt $kit translinear [dict get $design translinear]]
        set slope [::apart::fit::local_n [::apart::fit::Sweep $translinear $::apart::sizing::drain_sweep 0] $ut $current]
        set gm [expr {$current / ($slope * $ut)}]

        set density [dict get $passives nominal farads_per_um2]
        set input [expr {$density * [dict get $design capacitor w] * [dict get $design capacitor l]}]
        set share [expr {$input / (2.0 * $input + [dict get [::apart::fit::caps_at $translinear $current] cgg])}]
        set miller [expr {$density * [dict get $design loops P miller] ** 2}]

        # the body sweep of 0.6 V lies nearest V_P, about 0.54 V here
        set follower [::apart::sizing::device $devices tt $kit follower [dict get $design loops P follower]]
        set bias [expr {[dict get $design loops P bias] * [dict get $design ibias]}]
        set gain [expr {1.0 / [::apart::fit::local_n [::apart::fit::Sweep $follower 0.6 0.6] $ut $bias]}]

        set estimate [expr {$gm * $share / [dict get $design loops P ratio] * $gain / $miller / (2.0 * acos(-1))}]
        set ratio [expr {$measured / $estimate}]
        expr {$ratio > 0.7 && $ratio < 1.4}
    } -result 1

    test simulate-7.2 {the P loop's margin at tt passes the assertion} -body {
        lassign [::apart::simulate::phase_margin \
            [::apart::simulate::parse_loop_gain [file join [unit_directory] loop_p.txt]]] crossover margin
        set figures {}
        ::apart::sizing::check figures "loop P largest" tt phase_margin_deg $margin min $::apart::sizing::phase_limit
        dict get [lindex $figures 0] pass
    } -result 1

    test simulate-7.3 {the operating deck of the unit runs and parses} -body {
        set text [read_text [file join [unit_directory] operating.txt]]
        set points [::apart::simulate::parse_operating $text 2 operating.txt]
        set listed [lmap {instance model when} [::apart::sizing::Saturated $geometry] {set instance}]
        set result {}
        dict for {index values} $points {
            set inside [llength [lmap voltage [dict get $values nodes] {expr {$voltage > 0.0 && $voltage < 1.2 ? $voltage : [continue]}}]]
            lappend result [expr {[dict get $values supply] > 1e-6 && [dict get $values supply] < $::apart::sizing::supply_limit}] \
                [expr {[dict keys [dict get $values devices]] eq $listed}] $inside
        }
        return $result
    } -result {1 1 6 1 1 6}

    # The ports table has I_SD flowing out of the out pin, and the transfer
    # bench reads i(vout) as the output. The band of 10 % leaves the
    # unit's own error aside, so that only the sign and scale are held.
    test simulate-7.4 {the output of an operating point is I_SD out of the pin} -body {
        set text [read_text [file join [unit_directory] operating.txt]]
        set points [::apart::simulate::parse_operating $text 2 operating.txt]
        set result {}
        foreach point $unit_points {values} [dict values $points] {
            lassign $point u v d
            set ideal [expr {($u - $v) ** 2 / $d}]
            lappend result [expr {abs([dict get $values output] / $ideal - 1.0) < 0.1}]
        }
        return $result
    } -result {1 1}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::simulate
