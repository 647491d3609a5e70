namespace eval jetcor::measure {}

proc jetcor::measure::value {text key context} {
    if {![regexp "(?:^|\\s)$key=(\\S*)" $text -> word] || $word eq ""} {
        error "$context: measure '$key' failed"
    }
    if {![string is double -strict $word]} {
        error "$context: measure '$key' gave '$word', not a number"
    }
    return $word
}

# Runs of each point and input edge as {span stop final} lists in run order. A point's runs
# must widen by the deck's factor from 1, at most the deck's count of runs.
proc jetcor::measure::windows {text context} {
    set result {}
    foreach line [split $text \n] {
        if {![string match "WINDOW *" $line]} {
            continue
        }
        if {![regexp {^WINDOW (\d+) (rise|fall) (.*)$} $line -> index edge rest]} {
            error "$context: garbled window line '$line'"
        }
        set run {}
        foreach key {span stop final} {
            lappend run [value $rest $key "$context: point $index, $edge input, window"]
        }
        set runs [expr {[dict exists $result $index $edge] ? [dict get $result $index $edge] : {}}]
        set span [expr {$jetcor::deck::retry_factor ** [llength $runs]}]
        if {[llength $runs] >= $jetcor::deck::window_attempts} {
            error "$context: point $index, $edge input, ran more than $jetcor::deck::window_attempts times"
        }
        if {abs([lindex $run 0] - $span) > 1e-9 * $span} {
            error "$context: point $index, $edge input, run [expr {[llength $runs] + 1}] has a window span of [lindex $run 0], not $span"
        }
        dict set result $index $edge [linsert $runs end $run]
    }
    return $result
}

# Parse one session's output; every point needs both edges, and a missing value fails the arc
proc jetcor::measure::parse {log points sense vdd derate {with_charge 1}} {
    set text [jetcor::read_text $log "session output"]

    set found {}
    set charges {}
    foreach line [split $text \n] {
        if {[regexp {^POINT (\d+) (rise|fall) (.*)$} $line -> index edge rest]} {
            dict set found $index $edge $rest
        } elseif {[regexp {^CHARGE (rise|fall) (.*)$} $line -> edge rest]} {
            dict set charges $edge $rest
        }
    }
    set windows [windows $text $log]

    set rows {}
    set index 0
    foreach point $points {
        foreach input_edge {rise fall} {
            set context "$log: point $index ($input_edge input, slew [dict get $point slew_ps] ps, load [dict get $point load_fF] fF)"
            if {![dict exists $found $index $input_edge]} {
                error "$context: no result"
            }
            set rest [dict get $found $index $input_edge]
            set delay [value $rest delay $context]
            set edge [value $rest edge $context]
            if {$edge <= 0} {
                error "$context: output slew $edge is not positive"
            }
            lappend rows [dict create \
                slew_ps [dict get $point slew_ps] \
                load_fF [dict get $point load_fF] \
                input_edge $input_edge \
                output_edge [jetcor::cells::output_edge $sense $input_edge] \
                delay_ps [expr {$delay * 1e12}] \
                transition_ps [expr {$edge * 1e12 / $derate}]]
        }
        incr index
    }

    # every run needs its window lines, after its values, so that a failed meas is named first
    set index 0
    foreach point $points {
        foreach input_edge {rise fall} {
            if {![dict exists $windows $index $input_edge]} {
                error "$log: point $index ($input_edge input, slew [dict get $point slew_ps] ps, load [dict get $point load_fF] fF): no window line"
            }
        }
        incr index
    }

    set capacitance {}
    if {!$with_charge} {
        return [dict create rows $rows capacitance $capacitance]
    }
    foreach input_edge {rise fall} {
        if {![dict exists $charges $input_edge]} {
            error "$log: no input charge for the $input_edge edge"
        }
        set charge [value [dict get $charges $input_edge] charge "$log: input charge, $input_edge"]
        set farads [expr {abs($charge) / $vdd}]
        if {$farads <= 0} {
            error "$log: input charge of the $input_edge edge is zero"
        }
        dict set capacitance $input_edge [expr {$farads * 1e15}]
    }
    return [dict create rows $rows capacitance $capacitance]
}

# CSV of one arc's measurements
proc jetcor::measure::write_csv {path result} {
    set channel [open $path w]
    puts $channel "slew_ps,load_fF,input_edge,output_edge,delay_ps,transition_ps"
    foreach row [dict get $result rows] {
        puts $channel [join [list \
            [dict get $row slew_ps] [dict get $row load_fF] \
            [dict get $row input_edge] [dict get $row output_edge] \
            [format %.6g [dict get $row delay_ps]] [format %.6g [dict get $row transition_ps]]] ,]
    }
    dict for {edge value} [dict get $result capacitance] {
        puts $channel "capacitance,,$edge,,,[format %.6g $value]"
    }
    close $channel
}

proc jetcor::measure::read_csv {path {with_charge 1}} {
    set rows {}
    set capacitance {}
    foreach {number fields} [jetcor::read_csv $path {slew_ps load_fF input_edge output_edge delay_ps transition_ps} "measurement file"] {
        lassign $fields slew load input_edge output_edge delay transition
        if {$slew eq "capacitance"} {
            if {$input_edge ni {rise fall} || ![string is double -strict $transition]} {
                error "$path line $number: garbled capacitance row"
            }
            dict set capacitance $input_edge $transition
            continue
        }
        foreach value [list $slew $load $delay $transition] {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {$input_edge ni {rise fall} || $output_edge ni {rise fall}} {
            error "$path line $number: garbled edge"
        }
        lappend rows [dict create slew_ps $slew load_fF $load input_edge $input_edge \
            output_edge $output_edge delay_ps $delay transition_ps $transition]
    }
    if {$with_charge && [dict size $capacitance] != 2} {
        error "$path: input capacitance of both edges is missing"
    }
    if {!$with_charge && [dict size $capacitance]} {
        error "$path: input capacitance where none was measured"
    }
    return [dict create rows $rows capacitance $capacitance]
}
