namespace eval jetcor::fit {
    # Fit tolerance of a training point: relative, or absolute in ps where larger
    variable tolerance_pct 1.0
    variable tolerance_ps 0.5
    # One segment per interval of the written grid at most: three segments left 10% on slow columns
    variable max_segments 12
}

proc jetcor::fit::tolerance {value} {
    variable tolerance_pct
    variable tolerance_ps
    return [expr {max(abs($value) * $tolerance_pct / 100.0, $tolerance_ps)}]
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc jetcor::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system in the fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc jetcor::fit::basis {h knots} {
    set row [list 1.0 $h]
    foreach knot $knots {
        lappend row [expr {max(0.0, $h - $knot)}]
    }
    return $row
}

# Weighted least squares of a continuous piecewise line with fixed knots
proc jetcor::fit::hinge {hs values knots} {
    set size [expr {2 + [llength $knots]}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach h $hs value $values {
        set weight [expr {1.0 / pow([tolerance $value], 2)}]
        set row [basis $h $knots]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + $weight * [lindex $row $i] * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight * [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set coefficients [solve $matrix $vector]

    # segments as (start, intercept, slope) in ps
    set intercept [lindex $coefficients 0]
    set slope [lindex $coefficients 1]
    set segments [list [list 0.0 $intercept $slope]]
    foreach knot $knots coefficient [lrange $coefficients 2 end] {
        set slope [expr {$slope + $coefficient}]
        set intercept [expr {$intercept - $coefficient * $knot}]
        lappend segments [list $knot $intercept $slope]
    }

    set worst 0.0
    set cost 0.0
    foreach h $hs value $values {
        set error [expr {[evaluate_ps $segments $h] - $value}]
        set scaled [expr {abs($error) / [tolerance $value]}]
        set worst [expr {max($worst, $scaled)}]
        set cost [expr {$cost + $scaled * $scaled}]
    }
    return [dict create segments $segments worst $worst cost $cost]
}

proc jetcor::fit::evaluate_ps {segments h} {
    set chosen [lindex $segments 0]
    foreach segment $segments {
        if {$h >= [lindex $segment 0]} {
            set chosen $segment
        }
    }
    return [expr {[lindex $chosen 1] + [lindex $chosen 2] * $h}]
}

# Fit one column: one segment, then knots added one at a time at interior points until the tolerance holds
proc jetcor::fit::column {hs values} {
    variable max_segments
    if {[llength $hs] != [llength $values] || [llength $hs] < 2} {
        error "a column needs at least two points"
    }
    set order [lsort -real -indices $hs]
    set sorted_h {}
    set sorted_values {}
    foreach i $order {
        lappend sorted_h [lindex $hs $i]
        lappend sorted_values [lindex $values $i]
    }
    set free [lrange $sorted_h 1 end-1]
    set knots {}
    set best [hinge $sorted_h $sorted_values $knots]
    while {[dict get $best worst] > 1.0 && [llength $knots] + 1 < $max_segments && [llength $free]} {
        set chosen ""
        foreach knot $free {
            set candidate [hinge $sorted_h $sorted_values [lsort -real [concat $knots $knot]]]
            if {$chosen eq "" || [dict get $candidate cost] < [dict get $chosen cost]} {
                set chosen $candidate
                set chosen_knot $knot
            }
        }
        lappend knots $chosen_knot
        set free [lsearch -all -inline -not -exact $free $chosen_knot]
        set best $chosen
    }
    return $best
}

# Express segments in units of tau: d = tau (p + g h)
proc jetcor::fit::in_tau {segments tau} {
    set result {}
    foreach segment $segments {
        lassign $segment start intercept slope
        lappend result [list $start [expr {$intercept / $tau}] [expr {$slope / $tau}]]
    }
    return $result
}

# Segments in units of tau evaluate as in ps, scaled by tau
proc jetcor::fit::evaluate {segments tau h} {
    return [expr {$tau * [evaluate_ps $segments $h]}]
}

# Fit one arc and side state: each output edge and slew column, delay and output slew
proc jetcor::fit::arc {rows capacitance} {
    set edges {}
    foreach output_edge {rise fall} {
        set columns {}
        set input_edge ""
        foreach row $rows {
            if {[dict get $row output_edge] ne $output_edge} {
                continue
            }
            set input_edge [dict get $row input_edge]
            dict lappend columns [dict get $row slew_ps] $row
        }
        if {![dict size $columns]} {
            error "no measured point for the $output_edge output edge"
        }
        set input_capacitance [dict get $capacitance $input_edge]
        set fitted {}
        foreach slew [lsort -real [dict keys $columns]] {
            set hs {}
            set delays {}
            set transitions {}
            foreach row [dict get $columns $slew] {
                lappend hs [expr {[dict get $row load_fF] / $input_capacitance}]
                lappend delays [dict get $row delay_ps]
                lappend transitions [dict get $row transition_ps]
            }
            set delay [column $hs $delays]
            set transition [column $hs $transitions]
            lappend fitted [dict create slew_ps $slew \
                delay [dict get $delay segments] delay_worst [dict get $delay worst] \
                transition [dict get $transition segments] transition_worst [dict get $transition worst]]
        }
        dict set edges $output_edge [dict create input_edge $input_edge columns $fitted]
    }
    return $edges
}

# tau: the inverter's delay slope against h at the fastest slew, highest-h segment, mean of both edges
proc jetcor::fit::tau {edges} {
    set slopes {}
    foreach output_edge {rise fall} {
        set column [lindex [dict get $edges $output_edge columns] 0]
        lappend slopes [lindex [dict get $column delay] end 2]
    }
    set tau [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2.0}]
    if {$tau <= 0} {
        error "tau is not positive ($tau ps)"
    }
    return $tau
}

# Segments of every column in units of tau
proc jetcor::fit::edges_in_tau {edges tau} {
    foreach output_edge [dict keys $edges] {
        set columns {}
        foreach column [dict get $edges $output_edge columns] {
            dict set column delay [in_tau [dict get $column delay] $tau]
            dict set column transition [in_tau [dict get $column transition] $tau]
            lappend columns $column
        }
        dict set edges $output_edge columns $columns
    }
    return $edges
}
