namespace eval jetcor::pulseknots {
    # Knots at the thirds of every interval of two records whose thresholds lie within the list,
    # along ln C, each run at these shares of the threshold read there
    variable places {0.333333 0.666667}
    variable ratios {1.001 1.002 1.004 1.01}
    # A knot whose threshold lies further than this from its reading gets knots at the thirds of
    # the gaps beside it, down to this depth, in at most this many passes
    variable tolerance_pct 0.02
    variable depth 2
    variable passes 4
}

proc jetcor::pulseknots::inputs {} {
    variable places
    variable ratios
    variable tolerance_pct
    variable depth
    variable passes
    return [dict create places $places ratios $ratios tolerance_pct $tolerance_pct depth $depth passes $passes]
}

# THRESHOLD

# Where a knot starts to upset: the charge where the square of the width, linear in Q through
# its two least upsets, falls to zero, held above its largest charge that did not upset. A knot
# with fewer than two upsets, or whose width does not grow between them, has none.
proc jetcor::pulseknots::threshold {runs} {
    set upsets [lsort -real -index 0 [lmap run $runs {
        expr {[dict get $run upset] ? [list [dict get $run charge_fC] [dict get $run width_ps]] : [continue]}
    }]]
    if {[llength $upsets] < 2} {
        return ""
    }
    lassign [lindex $upsets 0] least least_width
    lassign [lindex $upsets 1] next next_width
    set slope [expr {($next_width ** 2 - $least_width ** 2) / double($next - $least)}]
    if {$slope <= 0} {
        return ""
    }
    set found [expr {$least - $least_width ** 2 / $slope}]
    foreach run $runs {
        if {![dict get $run upset] && [dict get $run charge_fC] < $least} {
            set found [expr {max($found, double([dict get $run charge_fC]))}]
        }
    }
    return [jetcor::strike::number $found]
}

# Whether a knot's threshold lies further from the threshold read there before it than the
# tolerance
proc jetcor::pulseknots::strays {knot} {
    variable tolerance_pct
    return [expr {abs([dict get $knot threshold_fC] / double([dict get $knot read_fC]) - 1) > $tolerance_pct / 100.0}]
}

# PLACES

# Places an interval wants, each as ln C, the span along ln C of the gap it divides and its
# depth: the thirds of the interval at depth 0, and for every knot inside that strays, above the
# last depth, the thirds of the two gaps from it to the nearest record or knot no deeper on
# either side, one deeper. Nodes are load, depth and knot or "" for the two records.
proc jetcor::pulseknots::wanted {nodes} {
    variable places
    variable depth
    set result {}
    set low [expr {log([lindex $nodes 0 0])}]
    set span [expr {log([lindex $nodes end 0]) - $low}]
    foreach place $places {
        lappend result [list [expr {$low + $place * $span}] $span 0]
    }
    for {set k 1} {$k < [llength $nodes] - 1} {incr k} {
        lassign [lindex $nodes $k] load level knot
        if {$level >= $depth || ![strays $knot]} {
            continue
        }
        foreach step {-1 1} {
            set other [expr {$k + $step}]
            while {[lindex $nodes $other 1] > $level} {
                incr other $step
            }
            set from [expr {log(min($load, [lindex $nodes $other 0]))}]
            set gap [expr {abs(log($load) - log([lindex $nodes $other 0]))}]
            foreach place $places {
                lappend result [list [expr {$from + $place * $gap}] $gap [expr {$level + 1}]]
            }
        }
    }
    return $result
}

# Knots that an entry's intervals still want, each as the entry's index, its load, depth, the
# threshold read there and its charges within the list. A place with a knot, or one planned
# before it, less than a sixth of its gap from it along ln C is taken, since a load added at the
# middle of an interval puts the knots of its thirds at the thirds of the two new intervals to
# within the deck's six digits, while a knot a sixth away, as where a load is added at a third,
# leaves the place free. An interval beside a load that a knot added wants none, since there the
# threshold bends too far for the cubic to read it within the knot's charges, and the records
# carry it.
proc jetcor::pulseknots::plan {table} {
    variable ratios
    set charges [dict get $table charges_fC]
    set top [lindex $charges 0]
    set bottom [lindex $charges end]
    set result {}
    set index 0
    foreach entry [dict get $table entries] {
        set taken [lmap knot [dict get $entry knots] {expr {log([dict get $knot load_fF])}}]
        set added [lmap item [dict get $table knot_loads] {expr {[dict get $item entry] == $index ? [dict get $item load_fF] : [continue]}}]
        foreach low [lrange [dict get $entry loads] 0 end-1] high [lrange [dict get $entry loads] 1 end] {
            if {![jetcor::pulsetable::usable $low] || ![jetcor::pulsetable::usable $high]} {
                continue
            }
            set low_fF [dict get $low load_fF]
            set high_fF [dict get $high load_fF]
            if {[lsearch -exact -real $added $low_fF] >= 0 || [lsearch -exact -real $added $high_fF] >= 0} {
                continue
            }
            set nodes [list [list $low_fF -1 ""] [list $high_fF -1 ""]]
            foreach knot [dict get $entry knots] {
                set load [dict get $knot load_fF]
                if {$load > $low_fF && $load < $high_fF} {
                    lappend nodes [list $load [dict get $knot depth] $knot]
                }
            }
            set nodes [lsort -real -index 0 $nodes]
            foreach place [wanted $nodes] {
                lassign $place at gap level
                if {[llength [lmap other $taken {expr {abs($other - $at) < $gap * (1 / 6.0 - 1e-4) ? 1 : [continue]}}]]} {
                    continue
                }
                set load [jetcor::strike::number [expr {exp($at)}]]
                if {$load <= $low_fF || $load >= $high_fF} {
                    continue
                }
                set read [jetcor::pulsetable::onset $table $entry $load]
                set knot_charges [lmap ratio $ratios {
                    set charge [jetcor::strike::number [expr {$ratio * $read}]]
                    expr {$charge > $top || $charge < $bottom ? [continue] : $charge}
                }]
                if {[llength $knot_charges] < 2} {
                    continue
                }
                lappend taken $at
                lappend result [dict create entry $index load_fF $load depth $level read_fC [jetcor::strike::number $read] charges_fC $knot_charges]
            }
        }
        incr index
    }
    return $result
}

# SESSIONS

# The knots of a plan in one session, merged into their entries in load order. Gives the table
# and the knots without a threshold, whose loads the caller adds as records.
proc jetcor::pulseknots::run {table planned stage round folder context} {
    set points {}
    foreach knot $planned {
        foreach charge [dict get $knot charges_fC] {
            lappend points [dict create round $round entry [dict get $knot entry] load_fF [dict get $knot load_fF] \
                charge_fC $charge band 0]
        }
    }
    set ran [jetcor::pulse::run_points $table $points $folder [dict get $context kit] [dict get $context corner] \
        [dict get $context cell] [dict get $context text] [dict get $context entries] [dict get $context header]]

    set entries [dict get $table entries]
    set failed {}
    foreach knot $planned {
        set runs [lmap point $ran {
            expr {[dict get $point entry] == [dict get $knot entry] && [dict get $point load_fF] == [dict get $knot load_fF]
                ? [dict create charge_fC [dict get $point charge_fC] upset [dict get $point upset] width_ps [dict get $point width_ps]]
                : [continue]}
        }]
        set found [threshold $runs]
        if {$found eq ""} {
            lappend failed $knot
            continue
        }
        set index [dict get $knot entry]
        set entry [lindex $entries $index]
        set knots [concat [dict get $entry knots] [list [dict create load_fF [dict get $knot load_fF] stage $stage round $round \
            depth [dict get $knot depth] read_fC [dict get $knot read_fC] threshold_fC $found runs $runs]]]
        set sorted [lsort -real -index 0 [lmap item $knots {list [dict get $item load_fF] $item}]]
        lset entries $index [dict replace $entry knots [lmap pair $sorted {lindex $pair 1}]]
    }
    return [list [dict replace $table entries $entries] $failed]
}

# Knots in every interval that wants them, pass after pass. A knot with fewer than two upsets
# adds its load as a record, and the table lists it.
proc jetcor::pulseknots::add {table stage round folder context} {
    variable passes
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set planned [plan $table]
        if {![llength $planned]} {
            return $table
        }
        lassign [run $table $planned $stage $round [file join $folder knots_$pass] $context] table failed
        if {[llength $failed]} {
            set additions [lmap knot $failed {list [dict get $knot entry] [dict get $knot load_fF]}]
            set table [jetcor::pulseloads::table_loads $table $additions 0 [file join $folder knot_loads_$pass] $context]
            foreach pair $additions {
                dict lappend table knot_loads [dict create stage $stage round $round entry [lindex $pair 0] load_fF [lindex $pair 1]]
            }
        }
    }
    if {[llength [plan $table]]} {
        error "[dict get $table cell]: intervals still want knots after $passes passes"
    }
    return $table
}

# FILE

# One entry's knots: in load order, each inside the entry's loads and on no record, with its
# runs at charges within the list and the threshold that they give
proc jetcor::pulseknots::check {where entry charges} {
    set loads [lmap record [dict get $entry loads] {dict get $record load_fF}]
    set previous ""
    foreach knot [dict get $entry knots] {
        jetcor::pulsetable::check_keys "$where: knot" $knot {load_fF stage round depth read_fC threshold_fC runs}
        set load [dict get $knot load_fF]
        set at "$where: knot at $load fF"
        foreach key {load_fF read_fC threshold_fC} {
            jetcor::pulsetable::check_number $at $key [dict get $knot $key]
        }
        if {$previous ne "" && $load <= $previous} {
            error "$at does not lie above $previous fF"
        }
        set previous $load
        if {$load <= [lindex $loads 0] || $load >= [lindex $loads end] || [lsearch -exact -real $loads $load] >= 0} {
            error "$at lies outside the loads or on a record"
        }
        if {[dict get $knot stage] ni {knot probe repair}} {
            error "$at: stage '[dict get $knot stage]' is none of knot, probe and repair"
        }
        if {![string is integer -strict [dict get $knot depth]] || [dict get $knot depth] < 0 || [dict get $knot depth] > $jetcor::pulseknots::depth} {
            error "$at: depth '[dict get $knot depth]' is no whole number from 0 to $jetcor::pulseknots::depth"
        }
        foreach run [dict get $knot runs] {
            jetcor::pulsetable::check_keys "$at: run" $run {charge_fC upset width_ps}
            foreach key {charge_fC width_ps} {
                jetcor::pulsetable::check_number "$at: run" $key [dict get $run $key]
            }
            if {[dict get $run upset] ni {0 1}} {
                error "$at: run upset '[dict get $run upset]' is neither 0 nor 1"
            }
            if {[dict get $run charge_fC] > [lindex $charges 0] || [dict get $run charge_fC] < [lindex $charges end]} {
                error "$at: run at [dict get $run charge_fC] fC lies outside the charge list"
            }
        }
        set found [threshold [dict get $knot runs]]
        if {$found eq "" || $found != [dict get $knot threshold_fC]} {
            error "$at: threshold [dict get $knot threshold_fC] fC, where its runs give '$found'"
        }
    }
}

# The loads that knots added: each a record of its entry, from a stage that adds loads
proc jetcor::pulseknots::check_loads {path table} {
    set number 0
    foreach added [dict get $table knot_loads] {
        incr number
        jetcor::pulsetable::check_keys "$path: knot load $number" $added {stage round entry load_fF}
        if {[dict get $added stage] ni {knot probe repair}} {
            error "$path: knot load $number: stage '[dict get $added stage]' is none of knot, probe and repair"
        }
        set index [dict get $added entry]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength [dict get $table entries]]} {
            error "$path: knot load $number: no entry '$index'"
        }
        set loads [lmap record [dict get [lindex [dict get $table entries] $index] loads] {dict get $record load_fF}]
        if {[lsearch -exact -real $loads [dict get $added load_fF]] < 0} {
            error "$path: knot load $number at [dict get $added load_fF] fF is no record of entry $index"
        }
    }
}

# The knots of an entry whose loads lie between two loads, as load and threshold pairs
proc jetcor::pulseknots::between {entry low_fF high_fF} {
    return [lmap knot [dict get $entry knots] {
        set load [dict get $knot load_fF]
        expr {$load > $low_fF && $load < $high_fF ? [list $load [dict get $knot threshold_fC]] : [continue]}
    }]
}
