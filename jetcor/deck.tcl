namespace eval jetcor::deck {
    # Settle time after an edge, as a multiple of the last point's delay plus slew
    variable settle_factor 4
    # A failed session is run once more with this much longer windows
    variable retry_factor 3
    # Runs of one edge, each with a window retry_factor times the last, until the output has
    # passed its far slew threshold
    variable window_attempts 3
    # Largest time step, as a share of the shorter of input ramp and output edge
    variable steps_per_edge 20
}

proc jetcor::deck::template {name} {
    return [jetcor::read_text [file join $jetcor::root decks $name] "deck template"]
}

proc jetcor::deck::number {value} {
    return [format %.6g $value]
}

# Model lines of a kit and corner, and the files a run folder needs beside its deck
proc jetcor::deck::models {kit corner folder} {
    set section [jetcor::kit::corner $kit $corner section]
    set library [jetcor::kit::path $kit models]
    if {$kit eq "ihp-sg13g2"} {
        # The kit's .spiceinit loads the PSP OSDI modules and sets the model search path
        file copy -force [jetcor::kit::path $kit spiceinit] [file join $folder .spiceinit]
    }
    return ".lib \"$library\" $section"
}

proc jetcor::deck::environment {kit} {
    global env
    set env(OMP_NUM_THREADS) 1
    if {$kit ne ""} {
        set env(PDK) $kit
    }
}

# Sources for every port but the related input and the output
proc jetcor::deck::sources {kit ports related output state vdd} {
    set lines {}
    foreach port $ports {
        if {$port eq $related || $port eq $output} {
            continue
        }
        set level [jetcor::kit::supply_level $kit $port $vdd]
        if {$level ne ""} {
            lappend lines "V$port $port 0 [number $level]"
        } elseif {[dict exists $state $port]} {
            set value [expr {[dict get $state $port] ? $vdd : 0}]
            lappend lines "V$port $port 0 [number $value]"
        } else {
            error "port '$port' is neither a supply nor a side input of the arc"
        }
    }
    return [join $lines \n]
}

# Threshold voltages of one edge, in volts
proc jetcor::deck::levels {header vdd edge} {
    set thresholds [dict get $header thresholds]
    set result {}
    foreach {key name} {input input_threshold_pct output output_threshold_pct lower slew_lower_threshold_pct upper slew_upper_threshold_pct} {
        dict set result $key [expr {$vdd * [dict get $thresholds ${name}_$edge] / 100.0}]
    }
    return $result
}

# Control lines of one point's window: from the last point's delay and slew, and the ramp's times.
# A span names a control variable that widens the settle time.
proc jetcor::deck::window_lines {ramp scale {span ""}} {
    variable settle_factor
    variable steps_per_edge
    set full [lindex $ramp end 0]
    set widen [expr {$span eq "" ? "" : " * \$$span"}]
    lappend lines "let full = [number [expr {$full * 1e-12}]]"
    lappend lines "let settle = full + $settle_factor * \$estimate * [number $scale]$widen + 20e-12"
    lappend lines "let ta = 10e-12"
    lappend lines "let stop = ta + full + settle"
    lappend lines "let step = min(full, \$edge_estimate) / $steps_per_edge"
    lappend lines "let step = min(step, stop / 1000)"
    set k 0
    foreach pair $ramp {
        set fraction [expr {[lindex $pair 0] / $full}]
        lappend lines "let time = ta + [number $fraction] * full"
        lappend lines "alterparam ta$k = \$&time"
        incr k
    }
    return $lines
}

# One tran of one input edge. Each edge starts from the operating point of its initial input
# level, so that floating inner nodes of a cell start as they do after a long rest.
proc jetcor::deck::edge_lines {input_edge vdd} {
    set levels [expr {$input_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
    lappend lines "alterparam v0 = [number [lindex $levels 0]]"
    lappend lines "alterparam v1 = [number [lindex $levels 1]]"
    lappend lines "reset"
    lappend lines "tran \$&step \$&stop"
    return $lines
}

# Runs of one edge of one point. The first point's window is a guess, and any point's estimate
# can fall short of a slower edge, so a run whose output has not passed its far slew threshold
# by the stop time runs again with a window retry_factor times as long, at most window_attempts
# runs. The last run is measured, and fails there if it still falls short.
proc jetcor::deck::attempt_lines {index input_edge ramp scale vdd output output_edge far} {
    variable retry_factor
    variable window_attempts
    set beyond [expr {$output_edge eq "rise" ? ">" : "<"}]
    lappend lines "set span = \"1\""
    lappend lines "repeat $window_attempts"
    lappend lines "destroy all"
    lappend lines {*}[window_lines $ramp $scale span]
    lappend lines {*}[edge_lines $input_edge $vdd]
    lappend lines "let final = v($output)\[length(time) - 1\]"
    lappend lines "echo \"WINDOW $index $input_edge span=\$span stop=\$&stop final=\$&final\""
    lappend lines "if final $beyond [number $far]" "break" "end"
    lappend lines "let wider = \$span * $retry_factor"
    lappend lines "set span = \"\$&wider\""
    lappend lines "end"
    return $lines
}

# Control lines of one point: a tran and two measures per input edge, estimates for the next point
proc jetcor::deck::point_lines {index point ramp header vdd related output sense scale column_start} {
    set load [dict get $point load_fF]
    lappend lines "* point $index slew [dict get $point slew_ps] ps load $load fF"
    if {[dict exists $point estimate_ps]} {
        lappend lines "set estimate = \"[number [expr {[dict get $point estimate_ps] * 1e-12}]]\""
        lappend lines "set edge_estimate = \"[number [expr {[dict get $point edge_ps] * 1e-12}]]\""
    } elseif {$column_start} {
        lappend lines "set edge_estimate = \"\$column_edge\""
    }
    lappend lines "alterparam cl = [number [expr {$load * 1e-15}]]"

    foreach input_edge {rise fall} {
        set output_edge [jetcor::cells::output_edge $sense $input_edge]
        set in [levels $header $vdd $input_edge]
        set out [levels $header $vdd $output_edge]
        set from [expr {$output_edge eq "rise" ? "lower" : "upper"}]
        set to [expr {$output_edge eq "rise" ? "upper" : "lower"}]
        lappend lines {*}[attempt_lines $index $input_edge $ramp $scale $vdd $output $output_edge [dict get $out $to]]
        lappend lines "meas tran delay trig v($related) val=[number [dict get $in input]] $input_edge=1 td=\$&ta targ v($output) val=[number [dict get $out output]] $output_edge=1 td=\$&ta"
        lappend lines "meas tran edge trig v($output) val=[number [dict get $out $from]] $output_edge=1 td=\$&ta targ v($output) val=[number [dict get $out $to]] $output_edge=1 td=\$&ta"
        lappend lines "echo \"POINT $index $input_edge delay=\$&delay edge=\$&edge\""
        if {$input_edge eq "rise"} {
            lappend lines "let last = abs(delay) + edge"
            lappend lines "set total_rise = \"\$&last\""
            lappend lines "let last = edge"
            lappend lines "set edge_rise = \"\$&last\""
        } else {
            lappend lines "let last = max(abs(delay) + edge, \$total_rise)"
            lappend lines "set estimate = \"\$&last\""
            lappend lines "let last = min(edge, \$edge_rise)"
            lappend lines "set edge_estimate = \"\$&last\""
            if {$column_start} {
                lappend lines "set column_edge = \"\$&last\""
            }
        }
        lappend lines "destroy all"
    }
    return $lines
}

# Control lines of the input charge run: one rising and one falling edge
proc jetcor::deck::charge_lines {ramp scale vdd} {
    lappend lines "* input charge"
    lappend lines {*}[window_lines $ramp $scale]
    foreach input_edge {rise fall} {
        lappend lines {*}[edge_lines $input_edge $vdd]
        lappend lines "meas tran charge integ vin#branch from=\$&ta to=\$&stop"
        lappend lines "echo \"CHARGE $input_edge charge=\$&charge\""
        lappend lines "destroy all"
    }
    return $lines
}

# Input source of a ramp from level v0 to level v1
proc jetcor::deck::pwl {ramp} {
    set words [list 0 "{v0}"]
    set k 0
    foreach pair $ramp {
        lappend words "{ta$k}" "{v0+(v1-v0)*[number [lindex $pair 1]]}"
        incr k
    }
    return [join $words " "]
}

# Write the deck of one arc session; points are dicts with slew_ps and load_fF, and with
# estimate_ps and edge_ps where neighbours measured before give the window. An empty charge
# point leaves out the input charge run.
proc jetcor::deck::write_arc {folder kit corner cell arc header netlist points charge_point {settle 1.0}} {
    file mkdir $folder
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set sense [dict get $arc sense]
    set ports [jetcor::kit::ports $kit $cell]

    # initial estimate of delay plus slew
    set first [lindex $points 0]
    set estimate [expr {$settle * 100e-12}]
    set lines [list "set estimate = \"[number $estimate]\"" "set edge_estimate = \"[number [expr {$estimate / 10}]]\"" "set column_edge = \"[number [expr {$estimate / 10}]]\""]
    set ramp {}
    set previous_slew ""
    set previous_load ""
    set index 0
    foreach point $points {
        set slew [dict get $point slew_ps]
        set load [dict get $point load_fF]
        set ramp [jetcor::libhead::ramp $header $slew]
        set scale $settle
        if {![dict exists $point estimate_ps] && $previous_slew eq $slew && $previous_load > 0 && $load > $previous_load} {
            set scale [expr {$settle * $load / $previous_load}]
        }
        lappend lines {*}[point_lines $index $point $ramp $header $vdd $related $output $sense $scale [expr {$previous_slew ne $slew}]]
        set previous_slew $slew
        set previous_load $load
        incr index
    }

    if {[dict size $charge_point]} {
        set ramp [jetcor::libhead::ramp $header [dict get $charge_point slew_ps]]
        lappend lines "alterparam cl = [number [expr {[dict get $charge_point load_fF] * 1e-15}]]"
        lappend lines {*}[charge_lines $ramp $settle $vdd]
    }

    set times [list v0=0 v1=[number $vdd]]
    for {set k 0} {$k < [llength $ramp]} {incr k} {
        lappend times "ta$k=[number [expr {10e-12 + [lindex $ramp $k 0] * 1e-12}]]"
    }

    set text [string map [list \
        {{CELL}} $cell \
        {{ARC}} [jetcor::cells::arc_name $arc] \
        {{CORNER}} $corner \
        {{MODELS}} [models $kit $corner $folder] \
        {{NETLIST}} [file normalize $netlist] \
        {{TEMP}} [jetcor::kit::corner $kit $corner temp] \
        {{VDD}} [number $vdd] \
        {{LOAD}} [number [expr {[dict get $first load_fF] * 1e-15}]] \
        {{TIMES}} [join $times " "] \
        {{SOURCES}} [sources $kit $ports $related $output [dict get $arc state] $vdd] \
        {{RELATED}} $related \
        {{PWL}} [pwl $ramp] \
        {{PORTS}} [join $ports " "] \
        {{OUTPUT}} $output \
        {{POINTS}} [join $lines \n] \
    ] [template arc_sweep.sp]]

    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Run ngspice on a deck in its folder; the log is kept beside it
proc jetcor::deck::run {kit deck} {
    environment $kit
    set folder [file dirname $deck]
    set log [file join $folder session.out]
    set status [catch {
        exec -ignorestderr sh -c "cd \"$folder\" && exec ngspice -b deck.sp" > $log 2>@1
    } message]
    if {$status} {
        # ngspice exits non-zero on some warnings, so the parser judges the output
        set channel [open $log a]
        puts $channel "JETCOR: ngspice ended with: $message"
        close $channel
    }
    return $log
}
