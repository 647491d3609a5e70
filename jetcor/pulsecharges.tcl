namespace eval jetcor::pulsecharges {
    # Rounds of checks along the charge axis, each halving in ln Q the intervals that missed
    variable rounds 5
    # A check passes within this share of the held-out bound. At the whole bound sky130 nand2_1's
    # middle check between 500 and 1000 fC passed at -4.85% where its run at 600 fC read 7.1% short.
    variable share 0.5
}

proc jetcor::pulsecharges::inputs {} {
    variable rounds
    variable share
    return [dict create rounds $rounds share $share]
}

# INTERVALS

# Intervals of records' runs that wait for a check at their geometric middle: any two neighbouring
# runs with no check on record, those near the onset as well as those between listed charges. An
# interval whose middle the deck's six digits cannot tell from its ends holds no check.
proc jetcor::pulsecharges::due {table} {
    set checked {}
    foreach check [dict get $table checks] {
        dict set checked [list [dict get $check entry] [dict get $check load_fF] [dict get $check low_fC] [dict get $check high_fC]] 1
    }
    set result {}
    set index 0
    foreach entry [dict get $table entries] {
        foreach record [dict get $entry loads] {
            set load [dict get $record load_fF]
            set runs [dict get $record runs]
            foreach high [lrange $runs 0 end-1] low [lrange $runs 1 end] {
                set low_fC [dict get $low charge_fC]
                set high_fC [dict get $high charge_fC]
                if {[dict exists $checked [list $index $load $low_fC $high_fC]]} {
                    continue
                }
                set middle [jetcor::strike::number [expr {sqrt($low_fC * double($high_fC))}]]
                if {$middle <= $low_fC || $middle >= $high_fC} {
                    continue
                }
                lappend result [dict create entry $index load_fF $load low_fC $low_fC high_fC $high_fC charge_fC $middle band 0]
            }
        }
        incr index
    }
    return $result
}

# The record of an entry at a load
proc jetcor::pulsecharges::record {table index load_fF} {
    foreach record [dict get [lindex [dict get $table entries] $index] loads] {
        if {[dict get $record load_fF] == $load_fF} {
            return $record
        }
    }
    error "[dict get $table cell]: entry $index has no record at $load_fF fF"
}

# A check against its record's straight line in ln Q between the two runs around it, within the
# table's share of the held-out bound
proc jetcor::pulsecharges::judge {table check} {
    set record [record $table [dict get $check entry] [dict get $check load_fF]]
    return [jetcor::pulsepoints::verdict $table $check [jetcor::pulsetable::load_width $record [dict get $check charge_fC]] \
        [dict get $table check share]]
}

# Whether a check still stands: its two runs are neighbours in its record, so that the lookup
# it met is the file's
proc jetcor::pulsecharges::standing {table check} {
    set record [record $table [dict get $check entry] [dict get $check load_fF]]
    set charges [lmap run [dict get $record runs] {dict get $run charge_fC}]
    set high [lsearch -exact -real $charges [dict get $check high_fC]]
    return [expr {$high >= 0 && [lindex $charges $high+1] ne "" && [lindex $charges $high+1] == [dict get $check low_fC]}]
}

# Checks whose interval is not borne out: one that missed and kept no run, or one whose run was
# kept and whose halves still wait for a check, since the rounds ran out. Every interval that waits
# must be such a half; any other means a round of checks was skipped.
proc jetcor::pulsecharges::unborne {table} {
    set waiting [lmap interval [due $table] {list [dict get $interval entry] [dict get $interval load_fF] [dict get $interval low_fC] [dict get $interval high_fC]}]
    set result {}
    set kept {}
    foreach check [dict get $table checks] {
        if {[dict get $check pass]} {
            continue
        }
        set index [dict get $check entry]
        set load [dict get $check load_fF]
        set middle [dict get $check charge_fC]
        set halves [list [list $index $load [dict get $check low_fC] $middle] [list $index $load $middle [dict get $check high_fC]]]
        if {[dict get $check kept]} {
            lappend kept {*}$halves
        }
        if {![dict get $check kept] || [lindex $halves 0] in $waiting || [lindex $halves 1] in $waiting} {
            lappend result $check
        }
    }
    foreach interval $waiting {
        if {$interval ni $kept} {
            lassign $interval index load low high
            error "[dict get $table cell]: entry $index has no check between $low and $high fC at $load fF"
        }
    }
    return $result
}

# CHECKS

# Rounds of checks: a run at the geometric middle of every interval that waits, judged against
# the line between its two runs. A check that misses and upsets is kept as a run of its record,
# so that its two halves wait for the next round. Each check keeps the count of probes judged
# before it, since a run kept later changes their lookup.
proc jetcor::pulsecharges::refine {table folder context} {
    variable rounds
    for {set round 1} {$round <= $rounds} {incr round} {
        set due [due $table]
        if {![llength $due]} {
            break
        }
        set points [lmap check $due {dict replace $check round $round}]
        set ran [jetcor::pulse::run_points $table $points [file join $folder checks_$round] [dict get $context kit] \
            [dict get $context corner] [dict get $context cell] [dict get $context text] [dict get $context entries] \
            [dict get $context header] 2]
        set probes [llength [dict get $table probes]]
        set checks {}
        set kept {}
        foreach run $ran {
            set judged [judge $table [dict create round $round entry [dict get $run entry] load_fF [dict get $run load_fF] \
                low_fC [dict get $run low_fC] high_fC [dict get $run high_fC] charge_fC [dict get $run charge_fC] band 0 \
                upset [dict get $run upset] width_ps [dict get $run width_ps]]]
            set keep [expr {![dict get $judged pass] && [dict get $run upset]}]
            lappend checks [dict merge $judged [dict create kept $keep probes $probes]]
            if {$keep} {
                lappend kept $run
            }
        }
        set table [keep $table $kept]
        dict lappend table checks {*}$checks
    }
    return $table
}

# Runs of missed checks added to their records as middle runs, the runs from the largest charge
# down
proc jetcor::pulsecharges::keep {table runs} {
    set merged {}
    set index 0
    foreach entry [dict get $table entries] {
        set records {}
        foreach record [dict get $entry loads] {
            set added {}
            foreach run $runs {
                if {[dict get $run entry] == $index && [dict get $run load_fF] == [dict get $record load_fF]} {
                    lappend added [dict merge [dict remove $run entry load_fF low_fC high_fC round band upset] {kind middle}]
                }
            }
            if {[llength $added]} {
                set all [concat [dict get $record runs] $added]
                set sorted [lsort -real -decreasing -index 0 [lmap run $all {list [dict get $run charge_fC] $run}]]
                dict set record runs [lmap pair $sorted {lindex $pair 1}]
            }
            lappend records $record
        }
        lappend merged [dict replace $entry loads $records]
        incr index
    }
    return [dict replace $table entries $merged]
}
