namespace eval jetcor::grid {
    # The held-out bound: relative, or absolute in ps where larger
    variable bound_pct 5.0
    variable bound_ps 2.0
    # Refinement inserts where linear interpolation would be off by more than this share of the bound
    variable refine_share 0.5
    variable max_rounds 2
    variable max_inserted 6
}

proc jetcor::grid::bound {value} {
    variable bound_pct
    variable bound_ps
    return [expr {max(abs($value) * $bound_pct / 100.0, $bound_ps)}]
}

proc jetcor::grid::number {value} {
    return [format %.6g $value]
}

# Interpolation error at the middle of each interval of a line of values, as a share of the
# refinement threshold. Curvature comes from the second difference of each three neighbours,
# and an interval takes the larger of the two triples it belongs to.
proc jetcor::grid::interval_ratios {axis values} {
    variable refine_share
    set count [llength $axis]
    if {[llength $values] != $count} {
        error "a line has [llength $values] values for [llength $axis] grid values"
    }
    set curvature [lrepeat [expr {max($count - 1, 0)}] 0.0]
    for {set i 1} {$i < $count - 1} {incr i} {
        lassign [lrange $axis [expr {$i - 1}] [expr {$i + 1}]] x0 x1 x2
        lassign [lrange $values [expr {$i - 1}] [expr {$i + 1}]] y0 y1 y2
        set second [expr {2.0 * (($y2 - $y1) / double($x2 - $x1) - ($y1 - $y0) / double($x1 - $x0)) / ($x2 - $x0)}]
        foreach k [list [expr {$i - 1}] $i] {
            lset curvature $k [expr {max([lindex $curvature $k], abs($second))}]
        }
    }
    set ratios {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set width [expr {[lindex $axis [expr {$k + 1}]] - [lindex $axis $k]}]
        set error [expr {[lindex $curvature $k] * $width * $width / 8.0}]
        set middle [expr {([lindex $values $k] + [lindex $values [expr {$k + 1}]]) / 2.0}]
        lappend ratios [expr {$error / ($refine_share * [bound $middle])}]
    }
    return $ratios
}

# Points that split an interval into equal parts on a log scale, where light loads and fast
# slews bend most
proc jetcor::grid::split {low high parts} {
    set result {}
    for {set k 1} {$k < $parts} {incr k} {
        lappend result [number [expr {$low * pow(double($high) / $low, double($k) / $parts)}]]
    }
    return $result
}

# Points to insert on one axis from the ratios of every line along it. Splitting an interval
# into n parts divides its error by n squared, so each inserted point goes to the interval
# furthest over the threshold at that moment, until none is over or the allowance is spent.
proc jetcor::grid::choose {axis lines allowance} {
    set need {}
    foreach ratios $lines {
        if {[llength $ratios] != [llength $axis] - 1} {
            error "a line has [llength $ratios] intervals for [llength $axis] grid values"
        }
        set k 0
        foreach ratio $ratios {
            if {![dict exists $need $k] || $ratio > [dict get $need $k]} {
                dict set need $k $ratio
            }
            incr k
        }
    }
    set parts [dict map {k ratio} $need {set ratio 1}]
    for {set left $allowance} {$left > 0} {incr left -1} {
        set chosen ""
        set largest 1.0
        foreach k [lsort -integer [dict keys $need]] {
            set remaining [expr {[dict get $need $k] / pow([dict get $parts $k], 2)}]
            if {$remaining > $largest} {
                set chosen $k
                set largest $remaining
            }
        }
        if {$chosen eq ""} {
            break
        }
        dict incr parts $chosen
    }
    set inserted {}
    dict for {k count} $parts {
        lappend inserted {*}[split [lindex $axis $k] [lindex $axis [expr {$k + 1}]] $count]
    }
    return [lsort -real $inserted]
}

# One round of refinement. Surfaces are tables in ps on the grid, rows by slew and columns
# by load, one per arc, edge and quantity. Returns the grid with its midpoints inserted.
proc jetcor::grid::refine {grid kit_grid surfaces} {
    variable max_inserted
    set slews [dict get $grid slew_ps]
    set loads [dict get $grid load_fF]
    set load_lines {}
    set slew_lines {}
    foreach surface $surfaces {
        if {[llength $surface] != [llength $slews]} {
            error "a surface has [llength $surface] rows for [llength $slews] slews"
        }
        foreach row $surface {
            lappend load_lines [interval_ratios $loads $row]
        }
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend slew_lines [interval_ratios $slews [lmap row $surface {lindex $row $j}]]
        }
    }
    set result {}
    foreach {key lines} [list slew_ps $slew_lines load_fF $load_lines] {
        set axis [dict get $grid $key]
        set allowance [expr {$max_inserted - ([llength $axis] - [llength [dict get $kit_grid $key]])}]
        set inserted [choose $axis $lines $allowance]
        dict set result $key [lsort -real [concat $axis $inserted]]
    }
    return $result
}

# Repair of a written grid after its held-out points. Each miss, given as slew, load and share
# of the bound, marks the slew and the load interval it lies in, and each marked interval is
# split as refinement splits one, so that the miss would come down to the refinement threshold.
proc jetcor::grid::repair {grid kit_grid misses} {
    variable max_inserted
    variable refine_share
    set result {}
    foreach {key place} {slew_ps 0 load_fF 1} {
        set axis [dict get $grid $key]
        set line [lrepeat [expr {[llength $axis] - 1}] 0.0]
        foreach miss $misses {
            if {[llength $miss] != 3 || ![string is double -strict [lindex $miss 2]]} {
                error "held-out miss '$miss' is not a slew, a load and a share of the bound"
            }
            set value [lindex $miss $place]
            if {$value <= [lindex $axis 0] || $value >= [lindex $axis end]} {
                error "held-out miss at $value on the $key axis lies outside the grid"
            }
            set k [jetcor::table::interval $axis $value]
            lset line $k [expr {max([lindex $line $k], [lindex $miss 2] / $refine_share)}]
        }
        set allowance [expr {$max_inserted - ([llength $axis] - [llength [dict get $kit_grid $key]])}]
        dict set result $key [lsort -real [concat $axis [choose $axis [list $line] $allowance]]]
    }
    return $result
}

# Grid points as dicts, by slew then load
proc jetcor::grid::points {grid} {
    set points {}
    foreach slew [dict get $grid slew_ps] {
        foreach load [dict get $grid load_fF] {
            lappend points [dict create slew_ps $slew load_fF $load]
        }
    }
    return $points
}

# Points of a grid that a set of measured points lacks
proc jetcor::grid::missing {grid measured} {
    set have {}
    foreach point $measured {
        dict set have [list [number [dict get $point slew_ps]] [number [dict get $point load_fF]]] 1
    }
    set result {}
    foreach point [points $grid] {
        if {![dict exists $have [list [number [dict get $point slew_ps]] [number [dict get $point load_fF]]]]} {
            lappend result $point
        }
    }
    return $result
}

# The held-out points: a third of the way along every interval of both axes, the last included
proc jetcor::grid::heldout_points {grid} {
    set result {}
    set slews [dict get $grid slew_ps]
    set loads [dict get $grid load_fF]
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        set slew [number [expr {[lindex $slews $i] + ([lindex $slews $i+1] - [lindex $slews $i]) / 3.0}]]
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set load [number [expr {[lindex $loads $j] + ([lindex $loads $j+1] - [lindex $loads $j]) / 3.0}]]
            lappend result [dict create slew_ps $slew load_fF $load]
        }
    }
    return $result
}

# A grid file holds the written grid of a cell after a round
proc jetcor::grid::write {path grid} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "slew_ps [list [dict get $grid slew_ps]]"
    puts $channel "load_fF [list [dict get $grid load_fF]]"
    close $channel
    return $path
}

proc jetcor::grid::read {path} {
    set text [jetcor::read_text $path "grid file"]
    if {[catch {dict size $text}] || ![dict exists $text slew_ps] || ![dict exists $text load_fF]} {
        error "$path: not a grid file"
    }
    foreach key {slew_ps load_fF} {
        set axis [dict get $text $key]
        if {[llength $axis] < 2} {
            error "$path: $key has fewer than two values"
        }
        set previous ""
        foreach value $axis {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $key value '$value' is not a positive number"
            }
            if {$previous ne "" && $value <= $previous} {
                error "$path: $key does not rise at $value"
            }
            set previous $value
        }
    }
    return [dict create slew_ps [dict get $text slew_ps] load_fF [dict get $text load_fF]]
}
