package require Tcl 8.6

namespace eval ::apart::wrdata {
    namespace export read

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Reads a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set. The result maps scale, and each name in columns, to its
# list of values. Every fault names the file and the line as PATH:LINE.
proc ::apart::wrdata::read {path columns {rows {}}} {
    variable number

    if {![file exists $path]} {
        return -code error "$path:1: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    if {[string trim $text] eq ""} {
        return -code error "$path:1: empty file"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    } else {
        return -code error "$path:[llength $lines]: the last line has no line end, so the file is truncated"
    }

    # header
    set header [lindex $lines 0]
    if {[catch {llength $header}] || [llength $header] < 2} {
        return -code error "$path:1: the header names no scale and vector"
    }
    if {[regexp $number [lindex $header 0]]} {
        return -code error "$path:1: the first line holds numbers, not vector names (wr_vecnames is not set)"
    }
    set width [llength $header]
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            return -code error "$path:1: missing column $column"
        }
        lappend indices $index
    }

    # data rows
    set data {}
    set line 1
    foreach text [lrange $lines 1 end] {
        incr line
        if {[catch {llength $text} count]} {
            return -code error "$path:$line: unparsed line"
        }
        if {$count == 0} {
            return -code error "$path:$line: blank line inside the data"
        }
        if {$count != $width} {
            return -code error "$path:$line: $count values where the header names $width, so the row is garbled or truncated"
        }
        foreach token $text name $header {
            if {![regexp $number $token]} {
                return -code error "$path:$line: '$token' in column $name is not a number"
            }
        }
        lappend data $text
    }
    if {[llength $data] == 0} {
        return -code error "$path:2: no data rows after the header"
    }
    if {$rows ne "" && [llength $data] != $rows} {
        return -code error "$path:$line: [llength $data] data rows where $rows were expected, so the file is truncated"
    }

    set result [dict create scale [lmap row $data {lindex $row 0}]]
    foreach column $columns index $indices {
        dict set result $column [lmap row $data {lindex $row $index}]
    }
    return $result
}

package provide apart::wrdata 0.1
