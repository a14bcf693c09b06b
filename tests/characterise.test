package require tcltest

namespace eval ::apart::test::characterise {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib apart characterise.tcl]

    variable kit [::apart::kit::read [file join $root kits sky130.tcl]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] apart_characterise_[pid]]
    file mkdir $scratch

    # one corner and one geometry per role, so that ngspice loads the
    # models once
    variable small $kit
    dict set small corners [dict create tt [dict get $kit corners tt]]
    dict set small crossings {}
    dict set small candidates {
        translinear {{8 0.25}}
        tcascode {{24 1}}
        nmirror {{1 2}}
        ncascode {{4 0.5}}
        pmirror {{0.42 12}}
        pcascode {{1 0.5}}
        follower {{1 0.8}}
    }

    proc lines {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        split $text \n
    }

    test characterise-1.1 {the plan places every candidate, followers four times} -body {
        set records [::apart::characterise::plan $kit]
        list [llength $records] \
                [llength [lsearch -all -index 1 [lmap r $records {list [dict get $r key] [dict get $r type]}] p]] \
                [lmap r [lsearch -all -inline -glob [lmap r $records {list [dict get $r key] [dict get $r body]}] *nvt/1x0.8*] {lindex $r 1}] \
                [lsort -unique [lmap r $records {dict get $r roles}]]
    } -result {49 14 {0 0.3 0.6 0.9} {follower ncascode nmirror pcascode pmirror tcascode translinear}}

    test characterise-1.2 {a geometry shared by two roles is placed once with the range of the first} -body {
        set shared $kit
        dict set shared candidates pmirror {{24 1} {0.42 12}}
        set records [::apart::characterise::plan $shared]
        set record [lindex $records 6]
        list [llength $records] [dict get $record key] [dict get $record roles] [dict get $record range]
    } -result {46 sky130_fd_pr__pfet_01v8_lvt/24x1 {tcascode pmirror} {1e-9 1e-6}}

    test characterise-2.1 {the tt deck loads the models once and sweeps twice} -body {
        set deck [::apart::characterise::deck $kit {tt tt 1.2 27 nominal} $scratch]
        set text [lines $deck]
        list [llength [lsearch -all $text .lib*]] \
                [lsearch -inline $text .lib*] \
                [lsearch -inline $text .temp*] \
                [lsearch -inline $text vsupply*] \
                [llength [lsearch -all $text {set num_threads=1}]] \
                [llength [lsearch -all $text {dc vdrive -0.6 1.8 0.002}]] \
                [llength [lsearch -all $text {wrdata tt_drain0p15.txt *}]] \
                [llength [lsearch -all $text {wrdata tt_drain0p6.txt *}]] \
                [llength [lsearch -all $text {wrdata tt_caps.txt *}]] \
                [llength [lsearch -all $text xdevice*]] \
                [llength [lsearch -all $text {vmeter* d_xdevice* drain_p 0}]] \
                [llength [lsearch -all $text xjunction*]] \
                [lsearch -inline $text {xjunction1 *}] \
                [lsearch -inline $text {dc vjunction *}] \
                [llength [lsearch -all $text {wrdata tt_junction.txt *}]]
    } -result [list 1 ".lib [dict get $kit models library] tt" {.temp 27} {vsupply vdd 0 1.2} 1 2 1 1 1 49 14 \
            28 {xjunction1 junction_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 pd=10.18} \
            {dc vjunction 0 1.2 0.05} 1]

    test characterise-2.2 {source and bulk sit at vdd for PMOS and above ground for the body sweeps} -body {
        set text [lines [::apart::characterise::deck $kit {sf_hot_high sf 1.3 85 nominal} $scratch]]
        list [lsearch -inline $text .lib*] [lsearch -inline $text .temp*] \
                [lsearch -inline $text {xdevice1 *}] [lsearch -inline $text {xdevice9 *}] \
                [lsearch -inline $text {xdevice* gate_b0p3 *}] [lsearch -inline $text {vmeter* drain_b0p3 *}] \
                [lsearch -inline $text {xdevice* gate_b0p9 *}] [lsearch -inline $text {vsource_b0p9 *}]
    } -result [list ".lib [dict get $kit models library] sf" {.temp 85} \
            {xdevice1 d_xdevice1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15} \
            {xdevice9 d_xdevice9 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1} \
            {xdevice23 d_xdevice23 gate_b0p3 source_b0p3 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.8} \
            {vmeter23 drain_b0p3 d_xdevice23 0} \
            {xdevice25 d_xdevice25 gate_b0p9 source_b0p9 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.8} \
            {vsource_b0p9 source_b0p9 0 0.9}]

    # The native follower conducts its bias below V_GS = 0, which the sweep
    # from -0.6 V reaches.
    test characterise-3.1 {a small kit runs through ngspice into devices.tcl} -body {
        set build [file join $scratch build]
        ::apart::characterise::run $small $build
        set devices [apply {{path} {
            source $path
            return $devices
        }} [file join $build devices.tcl]]
        set device [dict get $devices tt sky130_fd_pr__pfet_01v8/8x0.25]
        set follower [dict get $devices tt sky130_fd_pr__nfet_03v3_nvt/1x0.8]
        set v100 [::apart::fit::vgs_at $device 100e-9]
        set v600 [::apart::fit::vgs_at $device 600e-9]
        set caps [::apart::fit::caps_at $device 600e-9]
        list [dict keys $devices] [llength [dict keys [dict get $devices tt]]] [dict keys $device] \
                [expr {[dict get $device n] > 1.2 && [dict get $device n] < 2.5}] \
                [expr {0.6 < $v100 && $v100 < $v600 && $v600 < 1.0}] \
                [expr {[dict get $caps cgs] > 0 && [dict get $caps cgd] > 0 && [dict get $caps cgb] > 0}] \
                [llength [dict get $device sweep 0.15]] [dict keys [dict get $follower body]] \
                [expr {[::apart::fit::vgs_at $follower 300e-9 0.6 0.6] > [::apart::fit::vgs_at $follower 300e-9]}] \
                [expr {[::apart::fit::vgs_at $follower 300e-9] < 0.0}] [lindex [dict get $device sweep 0.6] 0 0]
    } -result {tt 7 {model w l type roles process vdd temp ut range i_s n n_ends n_spread n_weak i_spec gds_ratio leakage sweep caps junction mismatch} 1 1 1 1201 {0.3 0.6 0.9} 1 1 -0.6}

    # A second simulation measures the drain's capacitance as the AC
    # charging current of a drain held 0.6 V below its source and gate. It
    # also charges the drain overlap, about 5 % of the total at 24 um.
    test characterise-3.3 {the junction table at 0.6 V within 10 % of an AC measurement} -body {
        set directory [file join $scratch build char]
        set deck [file join $directory junction_ac.sp]
        lassign [::apart::characterise::DrainGeometry $small 24] area perimeter
        set channel [open $deck w]
        puts $channel [join [list "* drain capacitance by AC current" \
                ".lib [dict get $small models library] tt" .temp\ 27 \
                "vsupply vdd 0 1.2" "vdrain vdd drain dc 0.6 ac 1" \
                "xdevice drain vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=$area pd=$perimeter" \
                .control "ac lin 1 1e6 1e6" \
                "let drain = abs(imag(i(vdrain))) / (2 * pi * 1e6)" \
                "print drain" .endc .end] \n]
        close $channel
        set here [pwd]
        cd $directory
        try {
            set output [exec ngspice -b [file tail $deck] 2>@1]
        } finally {
            cd $here
        }
        if {![regexp {drain = ([-+0-9.e]+)} $output -> measured]} {
            error "no drain line in the AC run"
        }
        set devices [apply {{path} {
            source $path
            return $devices
        }} [file join $scratch build devices.tcl]]
        set table [::apart::fit::junction_at [dict get $devices tt sky130_fd_pr__pfet_01v8_lvt/24x1] 0.6]
        expr {abs($table / $measured - 1.0) < 0.1 ? "ok" : "table $table F, AC $measured F"}
    } -result ok

    test characterise-3.4 {a missing junction file stops the tool and names it} -body {
        set directory [file join $scratch build char]
        file rename -force [file join $directory tt_junction.txt] [file join $directory tt_junction.kept]
        try {
            ::apart::characterise::Collect {tt tt 1.2 27 nominal} $directory [::apart::characterise::plan $small]
        } finally {
            file rename -force [file join $directory tt_junction.kept] [file join $directory tt_junction.txt]
        }
    } -returnCodes error -match glob -result {*tt_junction.txt*}

    test characterise-3.2 {a truncated data file stops the tool and names the file and line} -body {
        set directory [file join $scratch build char]
        set path [file join $directory tt_drain0p6.txt]
        set lines [lines $path]
        set channel [open $path w]
        puts -nonewline $channel [join [lrange $lines 0 400] \n]
        close $channel
        ::apart::characterise::Collect {tt tt 1.2 27 nominal} $directory [::apart::characterise::plan $small]
    } -returnCodes error -match glob -result {*/tt_drain0p6.txt:401: the last line has no line end*}

    test characterise-1.3 {drivers are placed once each with source and bulk at vdd} -body {
        set sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]
        set records [::apart::characterise::plan $sg13g2]
        set placed [lmap record $records {
            expr {"driver" in [dict get $record roles] ? [list [dict get $record key] [dict get $record type] [dict get $record body]] : [continue]}
        }]
        set deck [lines [::apart::characterise::deck $sg13g2 {tt tt 1.2 27 nominal} $scratch $records]]
        set instance [dict get [lindex $records [lsearch -exact [lmap r $records {dict get $r key}] sg13_lv_pmos/8x0.5]] instance]
        list [llength $placed] [lsort -unique [lmap entry $placed {lrange $entry 1 2}]] \
            [lsearch -all -inline [lmap entry $placed {lindex $entry 0}] *@*] \
            [expr {[lrange [lsearch -inline $deck "$instance *"] 1 4] eq [list d_$instance gate_p vdd vdd]}]
    } -result {7 {{p 0}} {} 1}

    # The SG13G2 kit at tt with the translinear device at two widths of one
    # length, so that one model load serves every test below.
    variable sg13g2 [::apart::kit::read [file join $root kits sg13g2.tcl]]
    dict set sg13g2 corners [dict create tt [dict get $sg13g2 corners tt]]
    dict set sg13g2 crossings {}
    dict set sg13g2 candidates {
        translinear {{10 1} {50 1}}
        tcascode {{24 1}}
        nmirror {{1 2}}
        ncascode {{4 0.5}}
        pmirror {{0.42 12}}
        pcascode {{1 0.5}}
        follower {{1 0.8}}
    }
    variable sg13g2_build [file join $scratch sg13g2]

    proc sg13g2_devices {} {
        variable sg13g2_build
        apply {{path} {
            source $path
            return $devices
        }} [file join $sg13g2_build devices.tcl]
    }

    # runs a deck in the characterisation folder and returns the number
    # that its print line gives
    proc sg13g2_measure {name lines} {
        variable sg13g2_build
        set directory [file join $sg13g2_build char]
        set deck [file join $directory $name.sp]
        set channel [open $deck w]
        puts $channel [join $lines \n]
        close $channel
        set log [::apart::characterise::ngspice $deck]
        set channel [open $log]
        set output [read $channel]
        close $channel
        if {![regexp {measured = ([-+0-9.e]+)} $output -> measured]} {
            error "no measured line in $log"
        }
        return $measured
    }

    test characterise-4.1 {a small SG13G2 kit runs through ngspice with its OSDI start-up file} -body {
        ::apart::characterise::run $sg13g2 $sg13g2_build
        set devices [sg13g2_devices]
        set device [dict get $devices tt sg13_lv_pmos/10x1]
        set follower [dict get $devices tt sg13_lv_nmos/1x0.8]
        set v100 [::apart::fit::vgs_at $device 100e-9]
        set v600 [::apart::fit::vgs_at $device 600e-9]
        set caps [::apart::fit::caps_at $device 600e-9]
        set channel [open [file join $sg13g2_build char .spiceinit]]
        set startup [split [string trim [read $channel]] \n]
        close $channel
        set osdi [lsearch -all -inline $startup {osdi *}]
        list [dict keys $devices] [llength [dict keys [dict get $devices tt]]] [dict keys $device] \
                [expr {[dict get $device n] > 1.1 && [dict get $device n] < 1.6}] \
                [expr {0.2 < $v100 && $v100 < $v600 && $v600 < 0.45}] \
                [expr {[dict get $caps cgs] > 0 && [dict get $caps cgd] > 0 && [dict get $caps cgb] > 0}] \
                [dict keys [dict get $follower body]] \
                [expr {[::apart::fit::vgs_at $follower 300e-9 0.6 0.6] > [::apart::fit::vgs_at $follower 300e-9]}] \
                [lmap line $osdi {file tail [lindex $line 1]}] \
                [llength [lmap line $osdi {expr {[file readable [lindex $line 1]] ? [continue] : $line}}]]
    } -result {tt 8 {model w l type roles process vdd temp ut range i_s n n_ends n_spread n_weak i_spec gds_ratio leakage sweep caps junction mismatch} 1 1 1 {0.3 0.6 0.9} 1 {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} 0}

    test characterise-4.2 {the SG13G2 deck fails in a folder without the start-up file} -body {
        set directory [file join $scratch bare]
        file mkdir $directory
        file copy -force [file join $sg13g2_build char tt.sp] $directory
        ::apart::characterise::ngspice [file join $directory tt.sp]
    } -returnCodes error -match glob -result {ngspice */bare/tt.sp failed*}

    # The gate and drain are driven together, so that the gate-drain
    # overlap carries no current; on sg13_lv_pmos it is larger than the
    # junction.
    test characterise-4.3 {the SG13G2 junction table at 0.6 V within 10 % of an AC measurement} -body {
        lassign [::apart::characterise::DrainGeometry $sg13g2 10] area perimeter
        set area [::apart::kit::area $sg13g2 $area]
        set perimeter [::apart::kit::length $sg13g2 $perimeter]
        set measured [sg13g2_measure junction_ac [list "* drain junction by AC current" \
                ".lib [dict get $sg13g2 models library] mos_tt" .temp\ 27 \
                "vsupply vdd 0 1.2" "vdrain vdd drain dc 0.6 ac 1" "vgate vdd gate dc 0 ac 1" \
                "xdevice drain gate vdd vdd sg13_lv_pmos w=10u l=1u ad=$area pd=$perimeter as=$area ps=$perimeter" \
                .control "ac lin 1 1e6 1e6" \
                "let measured = abs(imag(i(vdrain))) / (2 * pi * 1e6)" \
                "print measured" .endc .end]]
        set table [::apart::fit::junction_at [dict get [sg13g2_devices] tt sg13_lv_pmos/10x1] 0.6]
        expr {abs($table / $measured - 1.0) < 0.1 ? "ok" : "table $table F, AC $measured F"}
    } -result ok

    # PSP reports its intrinsic gate capacitances positive and its overlaps
    # apart, so a wrong sign or a missing overlap shows here.
    test characterise-4.4 {the SG13G2 gate capacitance at 300 nA within 5 % of an AC measurement} -body {
        set device [dict get [sg13g2_devices] tt sg13_lv_pmos/10x1]
        set drive [::apart::fit::vgs_at $device 300e-9]
        set measured [sg13g2_measure gate_ac [list "* gate capacitance by AC current" \
                ".lib [dict get $sg13g2 models library] mos_tt" .temp\ 27 \
                "vsupply vdd 0 1.2" "vdrain vdd drain 0.6" "vgate vdd gate dc [format %.6f $drive] ac 1" \
                "xdevice drain gate vdd vdd sg13_lv_pmos w=10u l=1u" \
                .control "ac lin 1 1e6 1e6" \
                "let measured = abs(imag(i(vgate))) / (2 * pi * 1e6)" \
                "print measured" .endc .end]]
        set table [dict get [::apart::fit::caps_at $device 300e-9] cgg]
        expr {abs($table / $measured - 1.0) < 0.05 ? "ok" : "table $table F, AC $measured F"}
    } -result ok

    # The architecture names this PSP behaviour as the reason that no fit is
    # scaled from another geometry.
    test characterise-4.5 {sg13_lv_pmos needs more V_SG at W = 50 um than at W = 10 um, L = 1 um} -body {
        set devices [sg13g2_devices]
        set narrow [dict get $devices tt sg13_lv_pmos/10x1]
        set wide [dict get $devices tt sg13_lv_pmos/50x1]
        lmap current {100e-9 600e-9} {
            set difference [expr {[::apart::fit::vgs_at $wide $current] - [::apart::fit::vgs_at $narrow $current]}]
            expr {$difference > 0.0 ? "more" : [format "%.4f V less at %g A" [expr {-$difference}] $current]}
        }
    } -result {more more}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::apart::test::characterise
