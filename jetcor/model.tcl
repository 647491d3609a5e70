namespace eval jetcor::model {
    variable format jetcor-le-2
    variable required {
        format generator kit library corner cell type area vdd temp tau_ps
        header capacitance_fF kit_grid grid arcs heldout_worst
    }
}

proc jetcor::model::check_number {path name value} {
    if {![string is double -strict $value]} {
        error "$path: $name '$value' is not a number"
    }
}

# Check a model dict; any gap or garbled value is an error naming the file
proc jetcor::model::check {path model} {
    variable format
    variable required
    if {[catch {dict size $model}]} {
        error "$path: not a model file (not a Tcl dict)"
    }
    foreach key $required {
        if {![dict exists $model $key]} {
            error "$path: no '$key'"
        }
    }
    if {[dict get $model format] ne $format} {
        error "$path: format '[dict get $model format]' is not $format"
    }
    foreach key {area vdd temp tau_ps} {
        check_number $path $key [dict get $model $key]
    }
    if {[dict get $model tau_ps] <= 0} {
        error "$path: tau_ps is not positive"
    }
    foreach key {kit_grid grid} {
        foreach axis {slew_ps load_fF} {
            if {![dict exists $model $key $axis]} {
                error "$path: $key has no $axis"
            }
            set values [dict get $model $key $axis]
            if {[llength $values] < 2} {
                error "$path: $key $axis has fewer than two values"
            }
            set previous ""
            foreach value $values {
                check_number $path "$key $axis" $value
                if {$previous ne "" && $value <= $previous} {
                    error "$path: $key $axis does not rise at $value"
                }
                set previous $value
            }
        }
    }
    dict for {pin edges} [dict get $model capacitance_fF] {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "$path: pin $pin has no $edge capacitance"
            }
            check_number $path "capacitance of $pin" [dict get $edges $edge]
            if {[dict get $edges $edge] <= 0} {
                error "$path: capacitance of $pin is not positive"
            }
        }
    }
    if {![llength [dict get $model arcs]]} {
        error "$path: no arcs"
    }
    set slews [dict get $model grid slew_ps]
    foreach arc [dict get $model arcs] {
        foreach key {related output state edges heldout} {
            if {![dict exists $arc $key]} {
                error "$path: an arc has no '$key'"
            }
        }
        set related [dict get $arc related]
        foreach row [dict get $arc heldout] {
            if {[llength $row] != 5 || [lindex $row 2] ni {rise fall}} {
                error "$path: garbled held-out row '$row' of the arc from $related"
            }
            foreach value [concat [lrange $row 0 1] [lrange $row 3 4]] {
                check_number $path "held-out value of the arc from $related" $value
            }
        }
        if {![dict exists $model capacitance_fF $related]} {
            error "$path: arc from $related has no input capacitance"
        }
        foreach output_edge {rise fall} {
            if {![dict exists $arc edges $output_edge columns]} {
                error "$path: arc from $related has no $output_edge columns"
            }
            set columns [dict get $arc edges $output_edge columns]
            if {[llength $columns] != [llength $slews]} {
                error "$path: arc from $related $output_edge has [llength $columns] columns for [llength $slews] slews"
            }
            foreach column $columns slew $slews {
                if {abs([dict get $column slew_ps] - $slew) > 1e-9 * abs($slew)} {
                    error "$path: arc from $related $output_edge column [dict get $column slew_ps] is not on the grid"
                }
                foreach quantity {delay transition} {
                    set segments [dict get $column $quantity]
                    if {![llength $segments]} {
                        error "$path: arc from $related $output_edge has no $quantity segments"
                    }
                    foreach segment $segments {
                        if {[llength $segment] != 3} {
                            error "$path: garbled $quantity segment '$segment'"
                        }
                        foreach value $segment {
                            check_number $path "$quantity segment" $value
                        }
                    }
                }
            }
        }
    }
    return $model
}

proc jetcor::model::read {path} {
    set text [jetcor::read_text $path "model file"]
    # comment lines
    set kept {}
    foreach line [split $text \n] {
        if {![string match {#*} [string trimleft $line]]} {
            lappend kept $line
        }
    }
    return [check $path [join $kept \n]]
}

proc jetcor::model::write {path model} {
    check $path $model
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by jetcor fit from ngspice runs; edit the method, not this file"
    dict for {key value} $model {
        if {$key eq "arcs"} {
            puts $channel "arcs \{"
            foreach arc $value {
                puts $channel "    [list $arc]"
            }
            puts $channel "\}"
        } else {
            puts $channel "$key [list $value]"
        }
    }
    close $channel
    return $path
}

proc jetcor::model::round {value} {
    return [format %.7g $value]
}

# Segments rounded for the file
proc jetcor::model::rounded_edges {edges} {
    set result {}
    dict for {output_edge description} $edges {
        set columns {}
        foreach column [dict get $description columns] {
            foreach quantity {delay transition} {
                dict set column $quantity [lmap segment [dict get $column $quantity] {lmap value $segment {round $value}}]
                dict set column ${quantity}_worst [format %.3f [dict get $column ${quantity}_worst]]
            }
            lappend columns $column
        }
        dict set result $output_edge [dict create input_edge [dict get $description input_edge] columns $columns]
    }
    return $result
}

# Delay or slew of an arc's output edge in ps
proc jetcor::model::value {model tau_ps arc output_edge quantity slew_ps load_fF} {
    set description [dict get $arc edges $output_edge]
    set capacitance [dict get $model capacitance_fF [dict get $arc related] [dict get $description input_edge]]
    set h [expr {double($load_fF) / $capacitance}]
    foreach column [dict get $description columns] {
        if {abs([dict get $column slew_ps] - $slew_ps) <= 1e-9 * abs($slew_ps)} {
            return [jetcor::fit::evaluate [dict get $column $quantity] $tau_ps $h]
        }
    }
    error "[dict get $model cell]: slew $slew_ps ps is not a column of the model"
}

# The model's own delay or slew of an arc's output edge at any point in its slew range: each
# column's segments at the point's h, linear in slew between the two columns around it
proc jetcor::model::playback {model arc output_edge quantity slew_ps load_fF} {
    set tau [dict get $model tau_ps]
    set description [dict get $arc edges $output_edge]
    set capacitance [dict get $model capacitance_fF [dict get $arc related] [dict get $description input_edge]]
    set columns [dict get $description columns]
    set slews [lmap column $columns {dict get $column slew_ps}]
    if {![string is double -strict $slew_ps] || ![string is double -strict $load_fF] || $load_fF <= 0} {
        error "[dict get $model cell]: playback at '$slew_ps' ps and '$load_fF' fF is not a point"
    }
    if {$slew_ps < [lindex $slews 0] || $slew_ps > [lindex $slews end]} {
        error "[dict get $model cell]: slew $slew_ps ps lies outside the model's columns"
    }
    set h [expr {double($load_fF) / $capacitance}]
    if {[llength $columns] == 1} {
        return [jetcor::fit::evaluate [dict get [lindex $columns 0] $quantity] $tau $h]
    }
    set index [jetcor::table::interval $slews $slew_ps]
    set low [jetcor::fit::evaluate [dict get [lindex $columns $index] $quantity] $tau $h]
    set high [jetcor::fit::evaluate [dict get [lindex $columns $index+1] $quantity] $tau $h]
    set fraction [expr {($slew_ps - [lindex $slews $index]) / double([lindex $slews $index+1] - [lindex $slews $index])}]
    return [expr {$low + $fraction * ($high - $low)}]
}
