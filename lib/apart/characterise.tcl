package require Tcl 8.6

source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] fit.tcl]

namespace eval ::apart::characterise {
    namespace export run plan deck ngspice check_log

    variable program ngspice
    variable sweep {start -0.6 stop 1.8 step 0.002}
    variable drains {0.15 0.6}
    variable bodies {0.3 0.6 0.9}
    variable types {translinear p tcascode p nmirror n ncascode n pmirror p pcascode p follower n driver p}
    variable ranges {
        translinear {1e-9 1e-6}
        tcascode {1e-9 1e-6}
        nmirror {1e-9 1e-6}
        ncascode {1e-9 1e-6}
        pmirror {1e-9 300e-9}
        pcascode {1e-9 1e-6}
        follower {10e-9 1e-6}
        driver {10e-9 1e-6}
    }

    # Every tenth sweep point (20 mV) goes into the capacitance table.
    variable cap_stride 10

    # The weak-inversion part for the least slope factor starts at this
    # current, or at ten times the leakage where that is larger.
    variable weak_floor 10e-12

    # The drain junction is swept in reverse from 0 V to the supply in these
    # steps, on a second instance of each geometry that carries the drain
    # area and perimeter of the unit's layout.
    variable junction_step 0.05

    # The default gmin of 1 pS across every junction would set the leakage at
    # V_SG = 0 near 0.6 pA at any width.
    variable gmin 1e-15

    # lines of an ngspice log that name an error it recovers from; the
    # caller of RunAll sets them for its own decks
    variable tolerated {}

    variable spiceinit {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
    }
}

# One record per instance in a deck. NMOS followers get three more
# instances with their source above the bulk. A geometry shared by two
# roles of one model is placed once and takes the current range of its
# first role.
proc ::apart::characterise::plan {kit {ranges {}}} {
    variable types
    variable bodies
    set ranges [dict merge $::apart::characterise::ranges $ranges]
    set records {}
    set keys {}
    set number 0
    dict for {role geometries} [dict get $kit candidates] {
        set model [dict get $kit devices $role]
        foreach geometry $geometries {
            lassign $geometry w l
            set key $model/${w}x$l
            set index [lsearch -exact $keys $key]
            if {$index >= 0} {
                set shared [lindex $records $index]
                dict lappend shared roles $role
                lset records $index $shared
                continue
            }
            set variants [list 0]
            if {$role eq "follower"} {
                lappend variants {*}$bodies
            }
            foreach body $variants {
                incr number
                set record [dict create key $key model $model w $w l $l \
                        type [dict get $types $role] roles [list $role] \
                        family [dict get $kit models family] \
                        range [dict get $ranges $role] body $body \
                        instance xdevice$number meter vmeter$number]
                lappend records $record
                lappend keys [expr {$body == 0 ? $key : "$key@$body"}]
            }
        }
    }
    return $records
}

proc ::apart::characterise::Points {} {
    variable sweep
    expr {int(round(([dict get $sweep stop] - [dict get $sweep start]) / [dict get $sweep step])) + 1}
}

proc ::apart::characterise::Label {value} {
    string map {. p - m} $value
}

proc ::apart::characterise::DataFile {name drain} {
    return ${name}_drain[Label $drain].txt
}

proc ::apart::characterise::CapFile {name} {
    return ${name}_caps.txt
}

# The intrinsic and overlap capacitances are reported apart, and both are
# saved and combined as the record's model family gives them.
proc ::apart::characterise::CapParameters {record} {
    set family [dict get $::apart::kit::families [dict get $record family]]
    concat [dict get $family intrinsic] [dict get $family overlap]
}

proc ::apart::characterise::CapVector {record parameter} {
    set prefix [dict get $::apart::kit::families [dict get $record family] prefix]
    return "@$prefix.[dict get $record instance].$prefix[dict get $record model]\[$parameter\]"
}

proc ::apart::characterise::JunctionFile {name} {
    return ${name}_junction.txt
}

proc ::apart::characterise::JunctionVector {record} {
    set family [dict get $::apart::kit::families [dict get $record family]]
    set prefix [dict get $family prefix]
    return "@$prefix.xjunction[string range [dict get $record instance] 7 end].$prefix[dict get $record model]\[[dict get $family junction]\]"
}

# the drain area and perimeter of one finger of width w, with the kit's
# drain diffusion length beyond the gate
proc ::apart::characterise::DrainGeometry {kit w} {
    set length [dict get $kit drain_diffusion]
    list [expr {$w * $length}] [expr {2.0 * ($w + $length)}]
}

proc ::apart::characterise::JunctionPoints {vdd} {
    variable junction_step
    expr {int(floor($vdd / $junction_step + 1e-9)) + 1}
}

proc ::apart::characterise::Current {record} {
    return "i([dict get $record meter])"
}

proc ::apart::characterise::DrainSource {record} {
    set body [dict get $record body]
    if {$body != 0} {
        return vdrain_b[Label $body]
    }
    return vdrain_[dict get $record type]
}

# Writes DIRECTORY/NAME.sp for one condition {name process vdd temp
# passives} and returns its path.
proc ::apart::characterise::deck {kit condition directory {records {}}} {
    variable sweep
    variable junction_step
    variable drains
    variable bodies
    lassign $condition name process vdd temp passives
    if {$records eq ""} {
        set records [plan $kit]
    }
    set library [dict get $kit models library]
    set section [dict get $kit models mismatch sections $process]
    set off [MismatchOff $kit]
    set first [lindex $drains 0]

    set lines {}
    lappend lines "* characterisation of [dict get $kit name] at $name: process $process, vdd $vdd V, $temp C, passives $passives"
    lappend lines ".lib $library $section"
    lappend lines ".temp $temp"
    lappend lines ".option gmin=$::apart::characterise::gmin"
    lappend lines ""

    # supply and gate drive
    lappend lines "vsupply vdd 0 $vdd"
    lappend lines "vdrive drive 0 0"
    lappend lines "egate_p vdd gate_p drive 0 1"
    lappend lines "egate_n gate_n 0 drive 0 1"
    lappend lines "vdrain_p vdd drain_p $first"
    lappend lines "vdrain_n drain_n 0 $first"
    foreach body $bodies {
        set label [Label $body]
        lappend lines "vsource_b$label source_b$label 0 $body"
        lappend lines "egate_b$label gate_b$label source_b$label drive 0 1"
        lappend lines "vdrain_b$label drain_b$label source_b$label $first"
    }
    lappend lines ""

    # devices, each with its own ammeter
    foreach record $records {
        set instance [dict get $record instance]
        set meter [dict get $record meter]
        set node d_$instance
        set body [dict get $record body]
        set size "w=[::apart::kit::length $kit [dict get $record w]] l=[::apart::kit::length $kit [dict get $record l]]$off"
        if {[dict get $record type] eq "p"} {
            lappend lines "$instance $node gate_p vdd vdd [dict get $record model] $size"
            lappend lines "$meter $node drain_p 0"
        } elseif {$body == 0} {
            lappend lines "$instance $node gate_n 0 0 [dict get $record model] $size"
            lappend lines "$meter drain_n $node 0"
        } else {
            set label [Label $body]
            lappend lines "$instance $node gate_b$label source_b$label 0 [dict get $record model] $size"
            lappend lines "$meter drain_b$label $node 0"
        }
    }
    lappend lines ""
    lappend lines {*}[MismatchInstances $kit $records]

    # junction twins, off, with the drain reverse biased by vjunction
    lappend lines "vjunction junction 0 0"
    lappend lines "ejunction_p vdd junction_p junction 0 1"
    set junctions {}
    foreach record $records {
        if {[dict get $record body] != 0} {
            continue
        }
        lassign [DrainGeometry $kit [dict get $record w]] area perimeter
        set area [::apart::kit::area $kit [Number $area]]
        set perimeter [::apart::kit::length $kit [Number $perimeter]]
        set size "w=[::apart::kit::length $kit [dict get $record w]] l=[::apart::kit::length $kit [dict get $record l]] ad=$area pd=$perimeter"
        if {[dict get [::apart::kit::family $kit] source_area]} {
            append size " as=$area ps=$perimeter"
        }
        append size $off
        set twin xjunction[string range [dict get $record instance] 7 end]
        if {[dict get $record type] eq "p"} {
            lappend lines "$twin junction_p vdd vdd vdd [dict get $record model] $size"
        } else {
            lappend lines "$twin junction 0 0 0 [dict get $record model] $size"
        }
        lappend junctions [JunctionVector $record]
    }
    lappend lines ""

    set currents [lmap record $records {Current $record}]
    set caps {}
    foreach record $records {
        if {[dict get $record body] == 0} {
            foreach parameter [CapParameters $record] {
                lappend caps [CapVector $record $parameter]
            }
        }
    }
    set sources [lsort -unique [lmap record $records {DrainSource $record}]]

    lappend lines .control
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    foreach vector [concat $currents $caps $junctions [MismatchCurrents $kit $records]] {
        lappend lines "save $vector"
    }
    foreach drain $drains {
        foreach source $sources {
            lappend lines "alter $source dc = $drain"
        }
        lappend lines "dc vdrive [dict get $sweep start] [dict get $sweep stop] [dict get $sweep step]"
        lappend lines "wrdata [DataFile $name $drain] [join $currents]"
    }
    lappend lines {*}[MismatchWrite $kit $name $records]
    lappend lines "wrdata [CapFile $name] [join $caps]"
    set top [expr {([JunctionPoints $vdd] - 1) * $junction_step}]
    lappend lines "dc vjunction 0 [Number $top] $junction_step"
    lappend lines "wrdata [JunctionFile $name] [join $junctions]"
    lappend lines .endc
    lappend lines .end

    file mkdir $directory
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The start-up file of a build folder, which ngspice reads from the folder
# it runs in, with a line for each OSDI model file the kit loads.
proc ::apart::characterise::WriteSpiceinit {directory {osdi {}}} {
    variable spiceinit
    set channel [open [file join $directory .spiceinit] w]
    foreach line [split [string trim $spiceinit] \n] {
        puts $channel [string trim $line]
    }
    foreach file $osdi {
        if {![file readable $file] || [regexp {\s} $file]} {
            close $channel
            return -code error "OSDI model file $file cannot be read or holds a space"
        }
        puts $channel "osdi $file"
    }
    close $channel
}

# Raises an error naming the log and its first error line, or its last
# line where ngspice failed without one.
proc ::apart::characterise::check_log {log status {deck {}}} {
    set channel [open $log r]

    # ngspice ends its progress lines with a bare carriage return
    fconfigure $channel -translation lf
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number

        # the deck's title is echoed and may hold any word
        if {[string match "Circuit: *" $line]} {
            continue
        }
        set known 0
        foreach pattern $::apart::characterise::tolerated {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {$known} {
            continue
        }
        if {[regexp -nocase {\merror\M|\maborted\M|\minterrupted\M} $line]} {
            set text [string trim [lindex [split $line \r] end]]
            return -code error "ngspice $deck failed (exit code $status): $log:$number: $text"
        }
    }
    if {$status != 0} {
        while {[llength $lines] > 1 && [string trim [lindex $lines end]] eq ""} {
            set lines [lrange $lines 0 end-1]
        }
        set text [string trim [lindex [split [lindex $lines end] \r] end]]
        return -code error "ngspice $deck failed (exit code $status): $log:[llength $lines]: $text"
    }
}

# Starts ngspice on a deck in the deck's folder, where it finds the
# .spiceinit, and returns the channel of its merged output.
proc ::apart::characterise::Start {deck} {
    variable program
    set here [pwd]
    cd [file dirname $deck]
    try {
        set channel [open |[list {*}$program -b [file tail $deck] 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation binary
    return $channel
}

proc ::apart::characterise::Finish {channel} {
    fconfigure $channel -blocking 1
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return $status
}

proc ::apart::characterise::LogName {deck} {
    return [file rootname $deck].log
}

# runs one deck to completion and checks its log
proc ::apart::characterise::ngspice {deck} {
    set log [LogName $deck]
    set channel [Start $deck]
    fconfigure $channel -blocking 1
    set output [open $log w]
    fconfigure $output -translation binary
    fcopy $channel $output
    close $output
    check_log $log [Finish $channel] $deck
    return $log
}

proc ::apart::characterise::Readable {channel deck output} {
    variable Finished
    puts -nonewline $output [read $channel]
    if {[eof $channel]} {
        close $output
        set status [Finish $channel]
        lappend Finished [list $deck $status]
    }
}

# Runs the decks with at most jobs at once. After a failure no deck is
# started, the running ones are waited for, and the first failure is raised.
proc ::apart::characterise::RunAll {decks jobs} {
    variable Finished
    set Finished {}
    set queue $decks
    set running 0
    set failure {}
    while {[llength $queue] || $running} {
        while {$failure eq "" && $running < $jobs && [llength $queue]} {
            set queue [lassign $queue deck]
            set output [open [LogName $deck] w]
            fconfigure $output -translation binary
            set channel [Start $deck]
            fileevent $channel readable [list ::apart::characterise::Readable $channel $deck $output]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait ::apart::characterise::Finished
        foreach result $Finished {
            lassign $result deck status
            incr running -1
            if {$failure eq "" && [catch {check_log [LogName $deck] $status $deck} message]} {
                set failure $message
            }
        }
        set Finished {}
    }
    if {$failure ne ""} {
        return -code error $failure
    }
}

proc ::apart::characterise::Pairs {voltages currents} {
    lmap voltage $voltages current $currents {
        list [format %.6g $voltage] [format %.7g $current]
    }
}

proc ::apart::characterise::Number {value} {
    format %.7g $value
}

# fits of one device at one condition from its sweeps and cap columns
proc ::apart::characterise::Device {record condition sweeps bodies caps {junction {}}} {
    variable drains
    variable weak_floor
    variable cap_stride
    lassign $condition name process vdd temp passives
    set ut [::apart::fit::thermal_voltage $temp]
    lassign $drains lower upper
    set saturated [dict get $sweeps $upper]
    set range [dict get $record range]
    lassign $range low high

    set exponential [::apart::fit::exponential $saturated $ut $range]
    set n_low [::apart::fit::local_n $saturated $ut $low]
    set n_high [::apart::fit::local_n $saturated $ut $high]
    set leakage [lindex $saturated 0 1]
    set floor [expr {max($weak_floor, 10.0 * abs($leakage))}]
    set n_weak [::apart::fit::least_n $saturated $ut $floor $high]
    set i_spec [::apart::fit::specific_current $saturated $ut $n_weak]
    set ratios [::apart::fit::output_ratio [dict get $sweeps $lower] $saturated \
            [expr {$upper - $lower}] [::apart::fit::range_currents $range]]

    set family [dict get $::apart::kit::families [dict get $record family]]
    set sign [dict get $family sign]
    set table {}
    for {set index 0} {$index < [llength $saturated]} {incr index $cap_stride} {
        set current [lindex $saturated $index 1]
        if {$current <= 0} {
            continue
        }
        set row [list [Number $current]]
        foreach intrinsic [dict get $family intrinsic] overlap [dict get $family overlap] {
            lappend row [Number [expr {[lindex [dict get $caps $overlap] $index] + $sign * [lindex [dict get $caps $intrinsic] $index]}]]
        }
        lappend table $row
    }

    set device [dict create \
            model [dict get $record model] w [dict get $record w] l [dict get $record l] \
            type [dict get $record type] roles [dict get $record roles] \
            process $process vdd $vdd temp $temp ut [Number $ut] range $range \
            i_s [Number [dict get $exponential i_s]] n [Number [dict get $exponential n]] \
            n_ends [list [Number $n_low] [Number $n_high]] \
            n_spread [Number [expr {abs($n_high - $n_low)}]] \
            n_weak [Number $n_weak] i_spec [Number $i_spec] \
            gds_ratio [lmap pair $ratios {list [lindex $pair 0] [Number [lindex $pair 1]]}] \
            leakage $leakage sweep $sweeps]
    if {[dict size $bodies]} {
        dict set device body $bodies
    }
    dict set device caps $table
    if {[llength $junction]} {
        dict set device junction [lmap pair $junction {
            list [Number [lindex $pair 0]] [Number [lindex $pair 1]]
        }]
    }
    return $device
}

# reads the three wrdata files of one condition into device dictionaries
proc ::apart::characterise::Collect {condition directory records} {
    variable drains
    set name [lindex $condition 0]
    set points [Points]
    set currents [lmap record $records {Current $record}]
    set data {}
    foreach drain $drains {
        dict set data $drain [::apart::wrdata::read [file join $directory [DataFile $name $drain]] $currents $points]
    }
    set vectors {}
    set twins {}
    foreach record $records {
        if {[dict get $record body] == 0} {
            foreach parameter [CapParameters $record] {
                lappend vectors [CapVector $record $parameter]
            }
            lappend twins [JunctionVector $record]
        }
    }
    set capdata [::apart::wrdata::read [file join $directory [CapFile $name]] $vectors $points]
    set junctiondata [::apart::wrdata::read [file join $directory [JunctionFile $name]] $twins \
            [JunctionPoints [lindex $condition 2]]]

    # sweeps per key and body
    set sweeps {}
    foreach record $records {
        foreach drain $drains {
            set table [dict get $data $drain]
            dict set sweeps [dict get $record key] [dict get $record body] $drain \
                    [Pairs [dict get $table scale] [dict get $table [Current $record]]]
        }
    }

    set devices {}
    foreach record $records {
        if {[dict get $record body] != 0} {
            continue
        }
        set key [dict get $record key]
        set bodies [dict remove [dict get $sweeps $key] 0]
        set caps {}
        foreach parameter [CapParameters $record] {
            dict set caps $parameter [dict get $capdata [CapVector $record $parameter]]
        }
        set junction [Pairs [dict get $junctiondata scale] [dict get $junctiondata [JunctionVector $record]]]
        if {[catch {Device $record $condition [dict get $sweeps $key 0] $bodies $caps $junction} device]} {
            return -code error "$name, $key: $device"
        }
        dict set devices $key $device
    }
    return $devices
}

proc ::apart::characterise::WriteDevices {path kit devices} {
    set channel [open $path w]
    puts $channel "# generated by apart::characterise::run from the [dict get $kit name] kit dictionary"
    puts $channel "set devices {}"
    dict for {corner entries} $devices {
        dict for {key device} $entries {
            puts $channel ""
            puts $channel "dict set devices [list $corner] [list $key] {"
            dict for {field value} $device {
                puts $channel "    [list $field] [list $value]"
            }
            puts $channel "}"
        }
    }
    close $channel
}

# Characterises every corner and crossing of the kit into builddir and
# returns the devices dictionary that builddir/devices.tcl sets.
proc ::apart::characterise::run {kit builddir {ranges {}}} {
    set directory [file join $builddir char]
    file mkdir $directory
    WriteSpiceinit $directory [dict get $kit models osdi]
    set records [plan $kit $ranges]
    set conditions [::apart::kit::conditions $kit]

    set decks {}
    foreach condition $conditions {
        set name [lindex $condition 0]
        foreach drain $::apart::characterise::drains {
            file delete [file join $directory [DataFile $name $drain]]
        }
        file delete [file join $directory [CapFile $name]]
        file delete [file join $directory [JunctionFile $name]]
        file delete [file join $directory [MismatchFile $name]]
        lappend decks [deck $kit $condition $directory $records]
    }
    set jobs [expr {min([exec nproc], [llength $decks])}]
    RunAll $decks $jobs

    set devices {}
    foreach condition $conditions {
        dict set devices [lindex $condition 0] [CollectMismatch $kit $condition $directory $records \
                [Collect $condition $directory $records]]
    }
    WriteDevices [file join $builddir devices.tcl] $kit $devices
    return $devices
}

# The mismatch sweep repeats each translinear candidate with the model's
# mismatch term switched on, in the deck and model load of the nominal
# sweeps. The characterisation loads the kit's mismatch sections, whose
# models draw the term by AGAUSS as each instance is expanded. A switch of
# kind parameter is a global parameter, which a wrapper sets in its own
# scope, so that every instance of the wrapper gets a draw of its own and
# the nominal instances keep zero. A switch of kind instance is an instance
# parameter, set to 0 on every nominal and junction instance and to 1 on
# the repeated ones. Its AGAUSS then has zero sigma and returns the nominal
# value without taking a number from the generator. The draws follow from
# the seed and from the repeated instances placed before them, so one kit
# gets the same draws at every condition.
namespace eval ::apart::characterise {
    variable mismatch_count 40
    variable mismatch_seed 1729
}

proc ::apart::characterise::MismatchFile {name} {
    return ${name}_mismatch.txt
}

proc ::apart::characterise::MismatchWrapper {model} {
    return mismatch_$model
}

# the instance parameter that keeps a nominal instance at the nominal
# model, empty for a switch of kind parameter
proc ::apart::characterise::MismatchOff {kit} {
    lassign [dict get $kit models mismatch switch] kind parameter
    if {$kind eq "instance"} {
        return " $parameter=0"
    }
    return ""
}

# one record per repeated instance
proc ::apart::characterise::MismatchPlan {kit records} {
    variable mismatch_count
    set plan {}
    set number 0
    foreach record $records {
        if {"translinear" ni [dict get $record roles] || [dict get $record body] != 0} {
            continue
        }
        for {set copy 0} {$copy < $mismatch_count} {incr copy} {
            incr number
            lappend plan [dict create key [dict get $record key] model [dict get $record model] \
                    w [dict get $record w] l [dict get $record l] type [dict get $record type] \
                    range [dict get $record range] instance xmismatch$number meter vmismatch$number]
        }
    }
    return $plan
}

proc ::apart::characterise::MismatchCurrents {kit records} {
    lmap record [MismatchPlan $kit $records] {Current $record}
}

proc ::apart::characterise::MismatchInstances {kit records} {
    variable mismatch_seed
    set plan [MismatchPlan $kit $records]
    if {![llength $plan]} {
        return {}
    }
    set model [dict get $kit devices translinear]
    lassign [dict get $kit models mismatch switch] kind parameter
    set lines {}
    lappend lines ".option seed=$mismatch_seed"
    if {$kind eq "parameter"} {
        set cell [MismatchWrapper $model]
        set on ""
        lappend lines ".subckt $cell d g s b w=1 l=1"
        lappend lines ".param $parameter=1"
        lappend lines "xmodel d g s b $model w={w} l={l}"
        lappend lines ".ends $cell"
    } else {
        set cell $model
        set on " $parameter=1"
    }
    foreach record $plan {
        set instance [dict get $record instance]
        set meter [dict get $record meter]
        set size "w=[::apart::kit::length $kit [dict get $record w]] l=[::apart::kit::length $kit [dict get $record l]]$on"
        if {[dict get $record type] eq "p"} {
            lappend lines "$instance d_$instance gate_p vdd vdd $cell $size"
            lappend lines "$meter d_$instance drain_p 0"
        } else {
            lappend lines "$instance d_$instance gate_n 0 0 $cell $size"
            lappend lines "$meter drain_n d_$instance 0"
        }
    }
    lappend lines ""
    return $lines
}

# written after the drain loop, whose last sweep is the upper drain voltage
# that the fits take
proc ::apart::characterise::MismatchWrite {kit name records} {
    set currents [MismatchCurrents $kit $records]
    if {![llength $currents]} {
        return {}
    }
    list "wrdata [MismatchFile $name] [join $currents]"
}

# Adds to each translinear device of one condition the seed, the count and
# the fitted n and I_s of every repeated instance, fitted as the nominal
# device is.
proc ::apart::characterise::CollectMismatch {kit condition directory records devices} {
    variable mismatch_count
    variable mismatch_seed
    set plan [MismatchPlan $kit $records]
    if {![llength $plan]} {
        return $devices
    }
    set name [lindex $condition 0]
    set ut [::apart::fit::thermal_voltage [lindex $condition 3]]
    set table [::apart::wrdata::read [file join $directory [MismatchFile $name]] \
            [MismatchCurrents $kit $records] [Points]]
    set fits {}
    set voltages [dict get $table scale]
    foreach record $plan {
        set sweep [lmap voltage $voltages current [dict get $table [Current $record]] {list $voltage $current}]
        if {[catch {::apart::fit::exponential $sweep $ut [dict get $record range]} fit]} {
            return -code error "$name, [dict get $record key], [dict get $record instance]: $fit"
        }
        dict lappend fits [dict get $record key] [list [Number [dict get $fit n]] [Number [dict get $fit i_s]]]
    }
    dict for {key pairs} $fits {
        dict set devices $key mismatch [dict create seed $mismatch_seed count $mismatch_count \
                n [lmap pair $pairs {lindex $pair 0}] i_s [lmap pair $pairs {lindex $pair 1}]]
    }
    return $devices
}

package provide apart::characterise 0.1
