namespace eval ::reference {
    variable pixels 9
    variable template_count 9
    variable tie_tolerance 1e-15

    # a list of finite numbers, named by what in an error
    proc currents {what values} {
        if {[catch {llength $values} count]} {
            error "$what is not a list"
        }
        if {$count == 0} {
            error "$what is empty"
        }
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "$what holds '$value', which is not a number"
            }
        }
        return $values
    }

    # eq. 6 of the calculator paper
    proc distance {pattern template} {
        currents pattern $pattern
        currents template $template
        if {[llength $pattern] != [llength $template]} {
            error "pattern has [llength $pattern] currents and template [llength $template]"
        }

        set sum 0.0
        foreach u $pattern v $template {
            set difference [expr {double($u) - double($v)}]
            set sum [expr {$sum + $difference * $difference}]
        }
        expr {sqrt($sum)}
    }

    proc nearest {pattern templates} {
        variable tie_tolerance
        if {[catch {dict size $templates} count] || 2 * $count != [llength $templates]} {
            error "templates is not a list of distinct names and patterns"
        }
        if {$count == 0} {
            error "no templates to compare with"
        }

        set distances {}
        dict for {name template} $templates {
            if {[catch {distance $pattern $template} value]} {
                error "template $name: $value"
            }
            dict set distances $name $value
        }

        set least [tcl::mathfunc::min {*}[dict values $distances]]
        set names [dict keys [dict filter $distances script {name value} {
            expr {$value - $least <= $tie_tolerance}
        }]]
        if {[llength $names] > 1} {
            return [list tie {*}$names]
        }
        lindex $names 0
    }

    # A safe interpreter that keeps only set reads the file, so the cases
    # stay plain data and cannot run anything.
    proc load {path} {
        variable template_count
        if {![file isfile $path]} {
            error "$path: no such case file"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel

        set interpreter [interp create -safe]
        try {
            foreach command [$interpreter eval {info commands}] {
                if {$command ne "set"} {
                    $interpreter hide $command
                }
            }
            if {[catch {$interpreter eval $text} message]} {
                error "$path: $message"
            }
            set values {}
            foreach name {templates pairs recognition} {
                if {![$interpreter invokehidden info exists $name]
                        || [catch {$interpreter eval [list set $name]} value]} {
                    error "$path: no variable $name"
                }
                dict set values $name $value
            }
        } finally {
            interp delete $interpreter
        }

        # templates
        set templates [dict get $values templates]
        if {[catch {llength $templates} count] || $count % 2} {
            error "$path: templates is not a list of names and patterns"
        }
        set checked {}
        foreach {name pattern} $templates {
            if {[dict exists $checked $name]} {
                error "$path: template $name is given twice"
            }
            dict set checked $name [pattern $path "template $name" $pattern]
        }
        if {[dict size $checked] != $template_count} {
            error "$path: [dict size $checked] templates where the calculator holds $template_count"
        }
        set result [dict create templates $checked]

        # pairs and recognition sets
        foreach {part keys} {
            pairs {name pattern template reference}
            recognition {name pattern nearest}
        } {
            set entries {}
            set names {}
            set index 0
            if {[catch {llength [dict get $values $part]}]} {
                error "$path: $part is not a list"
            }
            foreach entry [dict get $values $part] {
                incr index
                set where "$part entry $index"
                if {[catch {dict size $entry} size] || 2 * $size != [llength $entry]} {
                    error "$path: $where is not a list of distinct keys and values"
                }
                foreach key [dict keys $entry] {
                    if {$key ni $keys} {
                        error "$path: $where has an unknown key $key"
                    }
                }
                if {![dict exists $entry name]} {
                    error "$path: $where has no name"
                }
                set name [dict get $entry name]
                set where "$part entry $index ($name)"
                if {$name in $names} {
                    error "$path: $where repeats the name $name"
                }
                lappend names $name
                if {![dict exists $entry pattern]} {
                    error "$path: $where has no pattern"
                }
                dict set entry pattern [pattern $path "$where pattern" [dict get $entry pattern]]

                if {$part eq "pairs"} {
                    set given [lmap key {template reference} {
                        expr {[dict exists $entry $key] ? $key : [continue]}
                    }]
                    if {[llength $given] != 1} {
                        error "$path: $where needs either template or reference"
                    }
                    if {$given eq "reference"} {
                        dict set entry reference [pattern $path "$where reference" [dict get $entry reference]]
                    } else {
                        known $path $where [dict get $entry template] $checked
                    }
                } else {
                    if {![dict exists $entry nearest]} {
                        error "$path: $where has no nearest"
                    }
                    known $path $where [dict get $entry nearest] $checked
                }
                lappend entries $entry
            }
            dict set result $part $entries
        }
        return $result
    }

    # nine currents, normalised to a plain list
    proc pattern {path what values} {
        variable pixels
        if {[catch {currents $what $values} message]} {
            error "$path: $message"
        }
        if {[llength $values] != $pixels} {
            error "$path: $what has [llength $values] currents where $pixels are needed"
        }
        lrange $values 0 end
    }

    proc known {path where name templates} {
        if {![dict exists $templates $name]} {
            error "$path: $where names an unknown template $name"
        }
    }
}
