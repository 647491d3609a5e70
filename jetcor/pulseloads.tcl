namespace eval jetcor::pulseloads {
    # Probe charges as shares of the threshold read at the middle of an interval, and rounds of
    # probes after the grid and after each repair round, each adding the loads where one missed
    variable ratios {0.98 1.005 1.02 1.5 3}
    variable rounds 8
    # A boundary load is bisected on ln C until its two ends lie within this share of each other,
    # at most this many steps
    variable boundary_pct 1.0
    variable boundary_steps 12
}

proc jetcor::pulseloads::probe_inputs {} {
    variable ratios
    variable rounds
    return [dict create ratios $ratios rounds $rounds]
}

proc jetcor::pulseloads::boundary_inputs {} {
    variable boundary_pct
    variable boundary_steps
    return [dict create pct $boundary_pct steps $boundary_steps]
}

# INTERVALS

# What an interval of two neighbouring records holds: an onset within the list at both loads, at
# neither, or at one only. That one is bounded where its upsetting record is a boundary load and
# open otherwise. A record where every listed charge upsets has its onset below the list, which
# the lookup cannot read.
proc jetcor::pulseloads::interval_kind {low high} {
    foreach record [list $low $high] {
        if {[llength [dict get $record runs]] && ![dict size [dict get $record break]]} {
            error "every listed charge upsets at [dict get $record load_fF] fF, so the onset there lies below the list"
        }
    }
    set low_onset [jetcor::pulsetable::load_onset $low]
    set high_onset [jetcor::pulsetable::load_onset $high]
    if {$low_onset ne "" && $high_onset ne ""} {
        return both
    }
    if {$low_onset eq "" && $high_onset eq ""} {
        return neither
    }
    return [expr {[jetcor::pulsetable::bounded $low $high] ? "bounded" : "open"}]
}

# Whether a charge lies between the onsets of the two records around a load
proc jetcor::pulseloads::in_band {table entry load_fF charge_fC} {
    lassign [jetcor::pulsetable::bracket $table $entry $load_fF] low high
    set onsets [lmap record [list $low $high] {
        set onset [jetcor::pulsetable::load_onset $record]
        expr {$onset eq "" ? [continue] : $onset}
    }]
    if {[llength $onsets] < 2} {
        return 0
    }
    return [expr {$charge_fC >= [tcl::mathfunc::min {*}$onsets] && $charge_fC <= [tcl::mathfunc::max {*}$onsets]}]
}

# Every interval of two neighbouring records of every entry, as the entry's index, its two
# records and what the interval holds
proc jetcor::pulseloads::intervals {table} {
    set result {}
    set index 0
    foreach entry [dict get $table entries] {
        set records [dict get $entry loads]
        foreach low [lrange $records 0 end-1] high [lrange $records 1 end] {
            if {[catch {interval_kind $low $high} kind]} {
                error "[jetcor::pulsetable::context $table $entry]: $kind"
            }
            lappend result [list $index $low $high $kind]
        }
        incr index
    }
    return $result
}

# Open intervals of every entry, each as the entry, the load that upsets within the list and the
# one that does not
proc jetcor::pulseloads::open_intervals {table} {
    set result {}
    foreach interval [intervals $table] {
        lassign $interval index low high kind
        if {$kind eq "open"} {
            set upsets [expr {[jetcor::pulsetable::load_onset $low] ne ""}]
            set near [expr {$upsets ? $low : $high}]
            set far [expr {$upsets ? $high : $low}]
            lappend result [dict create entry $index near_fF [dict get $near load_fF] far_fF [dict get $far load_fF]]
        }
    }
    return $result
}

# PROBES

# Intervals with an onset within the list at both loads and no probe at their geometric middle,
# each as the entry's index, its two loads and that middle
proc jetcor::pulseloads::unprobed {table} {
    set probed {}
    foreach probe [dict get $table probes] {
        dict set probed [list [dict get $probe entry] [dict get $probe load_fF]] 1
    }
    set result {}
    for {set index 0} {$index < [llength [dict get $table entries]]} {incr index} {
        foreach interval [jetcor::pulsepoints::intervals $table $index] {
            set low [dict get $interval low_fF]
            set high [dict get $interval high_fF]
            set load [jetcor::strike::number [expr {sqrt($low * $high)}]]
            if {![dict exists $probed [list $index $load]]} {
                lappend result [dict create entry $index low_fF $low high_fF $high load_fF $load]
            }
        }
    }
    return $result
}

# Probes of a round at the middle of every unprobed interval: runs at each share of the onset
# read there that lies within the charge list
proc jetcor::pulseloads::plan {table round} {
    variable ratios
    set charges [dict get $table charges_fC]
    set top [lindex $charges 0]
    set bottom [lindex $charges end]
    set probes {}
    foreach interval [unprobed $table] {
        set index [dict get $interval entry]
        set entry [lindex [dict get $table entries] $index]
        set load [dict get $interval load_fF]
        set onset [jetcor::pulsetable::onset $table $entry $load]
        foreach ratio $ratios {
            set charge [jetcor::strike::number [expr {$ratio * $onset}]]
            if {$charge > $top || $charge < $bottom} {
                continue
            }
            lappend probes [dict create round $round entry $index load_fF $load charge_fC $charge \
                band [in_band $table $entry $load $charge] ratio $ratio]
        }
    }
    return $probes
}

# Probes that missed and whose added load still lies beside an unprobed interval, since the rounds
# ran out: the interval borders the load, or lies past boundary loads alone from it. Of the probes
# beside an interval, those of the latest round made it. Every unprobed interval must lie beside
# one; any other means a probe round was skipped.
proc jetcor::pulseloads::unborne {table} {
    set result {}
    foreach interval [unprobed $table] {
        set index [dict get $interval entry]
        set low [dict get $interval low_fF]
        set high [dict get $interval high_fF]
        set records [dict get [lindex [dict get $table entries] $index] loads]
        set beside {}
        foreach probe [dict get $table probes] {
            set load [dict get $probe load_fF]
            if {[dict get $probe pass] || [dict get $probe entry] != $index || ($low < $load && $load < $high)} {
                continue
            }
            set between [lmap record $records {
                set at [dict get $record load_fF]
                expr {($at > $load && $at <= $low) || ($at < $load && $at >= $high) ? [dict get $record boundary] : [continue]}
            }]
            if {0 ni $between} {
                lappend beside $probe
            }
        }
        if {![llength $beside]} {
            error "[dict get $table cell]: entry $index has no probe between $low and $high fF, and no probe that missed lies beside it"
        }
        set latest [tcl::mathfunc::max {*}[lmap probe $beside {dict get $probe round}]]
        foreach probe $beside {
            if {[dict get $probe round] == $latest && $probe ni $result} {
                lappend result $probe
            }
        }
    }
    return $result
}

# Loads to add after a round's judged probes: each load where a probe missed, once
proc jetcor::pulseloads::additions {probes} {
    set result {}
    foreach probe $probes {
        set pair [list [dict get $probe entry] [dict get $probe load_fF]]
        if {![dict get $probe pass] && $pair ni $result} {
            lappend result $pair
        }
    }
    return $result
}

# BOUNDARY LOADS

# Control lines of one boundary: the largest listed charge at the geometric middle of the load
# that upsets and the one that does not, until the two lie within the share, at most a count of
# steps. The bracket lives in control variables, since each run destroys its vectors.
proc jetcor::pulseloads::boundary_lines {number entry pair_index previous near_fF far_fF top_fC vdd output header} {
    variable boundary_pct
    variable boundary_steps
    set run [list $entry $pair_index $vdd $output $header]
    lappend lines "* boundary $number: [jetcor::pulse::bias_text [dict get $entry bias]], [dict get $entry net] [dict get $entry diffusion], upset at $near_fF fF and not at $far_fF fF"
    lappend lines {*}[jetcor::pulse::bias_lines $entry $pair_index $previous $vdd]
    lappend lines "set charge = \"[jetcor::pulse::charge_words [list $top_fC]]\""
    lappend lines "set near = \"[jetcor::pulse::load_words [list $near_fF]]\"" "set far = \"[jetcor::pulse::load_words [list $far_fF]]\""
    lappend lines "repeat $boundary_steps"
    lappend lines "let ratio = \$far / \$near"
    lappend lines "if ratio < 1" "let ratio = 1 / ratio" "end"
    lappend lines "if ratio > [jetcor::strike::number [expr {1 + $boundary_pct / 100.0}]]"
    lappend lines "let middle = sqrt(\$near * \$far)"
    lappend lines "set load = \"\$&middle\""
    lappend lines "alterparam cl = \$load"
    lappend lines {*}[jetcor::pulse::run_lines "BOUNDARY $number" {*}$run]
    lappend lines "if \$crossed = 1" "set near = \"\$load\"" "else" "set far = \"\$load\"" "end"
    lappend lines "end"
    lappend lines "end"
    return $lines
}

# Each boundary replayed against the deck's verdicts: the loads it ran in order, each the middle
# of its bracket, and the bracket within the share when the runs end. Gives each boundary with
# the last load that upset and the last that did not, in fF to six digits.
proc jetcor::pulseloads::parse_boundaries {log open entries top_fC vdd header} {
    variable boundary_pct
    variable boundary_steps
    set collected [jetcor::pulse::collect $log]
    set charge_word [jetcor::pulse::charge_words [list $top_fC]]
    set results {}
    set used 0
    set number 0
    foreach interval $open {
        set entry [lindex $entries [dict get $interval entry]]
        set context "$log: boundary $number ([jetcor::pulse::bias_text [dict get $entry bias]], [dict get $entry net] [dict get $entry diffusion])"
        set words {}
        dict for {key charges} [dict get $collected order] {
            lassign $key tag index load
            if {$tag eq "BOUNDARY" && $index == $number} {
                if {$charges ne [list $charge_word]} {
                    error "$context: runs at {$charges} fC at $load F, where it runs $charge_word fC once"
                }
                lappend words $load
            }
        }
        set near [expr {[dict get $interval near_fF] * 1e-15}]
        set far [expr {[dict get $interval far_fF] * 1e-15}]
        set step 0
        while {max($near, $far) / min($near, $far) > 1 + $boundary_pct / 100.0} {
            set ends "[jetcor::strike::number [expr {$near * 1e15}]] and [jetcor::strike::number [expr {$far * 1e15}]] fF"
            if {$step >= $boundary_steps} {
                error "$context: the bisection ends after its bound of $step steps at $ends, more than $boundary_pct% apart"
            }
            if {$step >= [llength $words]} {
                error "$context: the runs end at $ends, more than $boundary_pct% apart"
            }
            set word [lindex $words $step]
            set middle [expr {sqrt($near * $far)}]
            if {abs($word - $middle) > 1e-5 * $middle} {
                error "$context, step [expr {$step + 1}]: load $word F, where the method needs [format %.6g $middle] F"
            }
            set run [jetcor::pulse::run_result $collected [list BOUNDARY $number $word $charge_word] "$context, $word F" \
                $entry $vdd $header boundary]
            if {[dict get $run upset]} {
                set near $word
            } else {
                set far $word
            }
            incr step
        }
        if {$step != [llength $words]} {
            error "$context: [llength $words] runs, where the bracket needs $step"
        }
        incr used $step
        lappend results [dict create entry [dict get $interval entry] from_fF [dict get $interval near_fF] \
            to_fF [dict get $interval far_fF] load_fF [jetcor::strike::number [expr {$near * 1e15}]] \
            far_fF [jetcor::strike::number [expr {$far * 1e15}]] steps $step]
        incr number
    }
    if {$used != [dict size [dict get $collected facts]]} {
        error "$log: [dict size [dict get $collected facts]] runs, of which the boundaries take $used"
    }
    return $results
}

# SESSIONS

# A cell's facts that each session of its table needs: kit, corner, cell, the netlist's text, the
# entries with no loads, the header and the deck's first load, and whether loads added from now
# on get knots
proc jetcor::pulseloads::context {kit corner cell text entries header first_fF} {
    return [dict create kit $kit corner $corner cell $cell text $text entries $entries header $header first_fF $first_fF knots 0]
}

proc jetcor::pulseloads::session {context folder lines} {
    set kit [dict get $context kit]
    set deck [jetcor::pulse::write_deck $folder $kit [dict get $context corner] [dict get $context cell] \
        [dict get $context text] [dict get $context entries] [dict get $context first_fF] $lines]
    return [jetcor::deck::run $kit $deck]
}

# Loads added to their entries in one session, each with its listed charges, onset and added
# charges, and merged into the records in load order. A knot on an added load gives way to it.
proc jetcor::pulseloads::table_loads {table additions boundary folder context} {
    set entries [dict get $context entries]
    set header [dict get $context header]
    set charges [dict get $table charges_fC]
    set loads [lrepeat [llength $entries] {}]
    foreach pair $additions {
        lassign $pair index load
        set entry_loads [lindex $loads $index]
        dict set entry_loads $load 0
        lset loads $index $entry_loads
    }
    set lines [jetcor::pulse::table_lines $entries $loads $charges [dict get $table vdd] [dict get $table output] \
        $header [dict get $table onset]]
    set log [session $context $folder $lines]
    set results [jetcor::pulse::parse $log $entries $loads $charges [dict get $table vdd] $header [dict get $table onset]]

    set merged {}
    foreach entry [dict get $table entries] result $results {
        set records [dict get $entry loads]
        set known [lmap record $records {dict get $record load_fF}]
        foreach record [dict get $result loads] {
            if {[lsearch -exact -real $known [dict get $record load_fF]] >= 0} {
                error "[jetcor::pulsetable::context $table $entry]: load [dict get $record load_fF] fF added twice"
            }
            dict set record boundary $boundary
            if {$boundary && ![llength [dict get $record runs]]} {
                error "[jetcor::pulsetable::context $table $entry]: the boundary load [dict get $record load_fF] fF does not upset at [lindex $charges 0] fC"
            }
            lappend records $record
        }
        set sorted [lsort -real -index 0 [lmap record $records {list [dict get $record load_fF] $record}]]
        set loads [lmap pair $sorted {lindex $pair 0}]
        set knots [lmap knot [dict get $entry knots] {expr {[lsearch -exact -real $loads [dict get $knot load_fF]] >= 0 ? [continue] : $knot}}]
        lappend merged [dict replace $entry loads [lmap pair $sorted {lindex $pair 1}] knots $knots]
    }
    return [dict replace $table entries $merged]
}

# Loads added to their entries, then a boundary load bisected and tabled in every interval that
# is left open, so that every interval has an onset at both loads, at neither, or at a boundary
# load, then the knots of the new intervals once the knot stage has begun, and last the checks
# along the charge axis of every record. Each boundary and knot keeps the stage and round that
# called for it.
proc jetcor::pulseloads::add_loads {table additions stage round folder context} {
    if {[llength $additions]} {
        set table [table_loads $table $additions 0 [file join $folder loads] $context]
    }
    set open [open_intervals $table]
    if {![llength $open]} {
        if {[dict get $context knots]} {
            set table [jetcor::pulseknots::add $table $stage $round $folder $context]
        }
        return [jetcor::pulsecharges::refine $table [file join $folder checks] $context]
    }

    # bisected boundaries
    set entries [dict get $context entries]
    set pairs [jetcor::pulse::pairs $entries]
    set top [lindex [dict get $table charges_fC] 0]
    set lines {}
    set previous ""
    set number 0
    foreach interval $open {
        set entry [lindex $entries [dict get $interval entry]]
        set pair_index [lsearch -exact $pairs [list [dict get $entry net] [dict get $entry diffusion]]]
        lappend lines {*}[boundary_lines $number $entry $pair_index $previous [dict get $interval near_fF] \
            [dict get $interval far_fF] $top [dict get $table vdd] [dict get $table output] [dict get $context header]]
        set previous $pair_index
        incr number
    }
    set log [session $context [file join $folder boundaries] $lines]
    set found [parse_boundaries $log $open $entries $top [dict get $table vdd] [dict get $context header]]

    # tabled
    set table [table_loads $table [lmap boundary $found {list [dict get $boundary entry] [dict get $boundary load_fF]}] 1 \
        [file join $folder boundary_loads] $context]
    foreach boundary $found {
        dict lappend table boundaries [dict merge [dict create stage $stage round $round] $boundary]
    }
    if {[llength [open_intervals $table]]} {
        error "[dict get $table cell]: intervals still open after their boundary loads"
    }
    if {[dict get $context knots]} {
        set table [jetcor::pulseknots::add $table $stage $round $folder $context]
    }
    return [jetcor::pulsecharges::refine $table [file join $folder checks] $context]
}

# Probes that passed and still lie at the middle of an interval, judged again against the table
# as it stands. The threshold between two records bends with the records beside them, so a load
# added two intervals away, or a run kept near a record's onset, moves the lookup at a probe
# whose own interval did not change.
proc jetcor::pulseloads::rejudge {table} {
    set probes {}
    foreach probe [dict get $table probes] {
        if {[dict get $probe pass] && [standing $table $probe]} {
            set probe [dict merge [jetcor::pulsepoints::judge $table $probe] [dict create added [dict get $probe added]]]
        }
        lappend probes $probe
    }
    return [dict replace $table probes $probes]
}

# Whether a probe's load is no record and lies at the geometric middle of the two records
# around it
proc jetcor::pulseloads::standing {table probe} {
    set entry [lindex [dict get $table entries] [dict get $probe entry]]
    set load [dict get $probe load_fF]
    if {[lsearch -exact -real [lmap record [dict get $entry loads] {dict get $record load_fF}] $load] >= 0} {
        return 0
    }
    lassign [jetcor::pulsetable::bracket $table $entry $load] low high
    return [expr {[jetcor::strike::number [expr {sqrt([dict get $low load_fF] * [dict get $high load_fF])}]] == $load}]
}

# The table's probes that missed when judged again, whose loads are not added yet
proc jetcor::pulseloads::unadded {table} {
    return [lmap probe [dict get $table probes] {expr {[dict get $probe pass] || [dict get $probe added] ? [continue] : $probe}}]
}

# The table's probes, those at a load about to be added marked so
proc jetcor::pulseloads::added {table missed} {
    return [lmap probe [dict get $table probes] {
        expr {[list [dict get $probe entry] [dict get $probe load_fF]] in $missed ? [dict replace $probe added 1] : $probe}
    }]
}

# Rounds of probes, each judged against the table as it stands and adding the loads where one
# missed, with their boundaries, until no interval is left unprobed and no probe judged again
# misses, or the rounds run out. Each round first judges the earlier probes again, and one that
# now misses adds its load in that round. Round numbers go on from the table's last probe round,
# so that the probes after a repair round have their own. The probes stay in the table.
proc jetcor::pulseloads::probe {table folder context} {
    variable rounds
    set first [expr {[llength [dict get $table probes]] ? [dict get [lindex [dict get $table probes] end] round] + 1 : 1}]
    for {set round $first} {$round < $first + $rounds} {incr round} {
        set table [rejudge $table]
        set again [unadded $table]
        set planned [plan $table $round]
        if {![llength $planned] && ![llength $again]} {
            return $table
        }
        set judged {}
        if {[llength $planned]} {
            set ran [jetcor::pulse::run_points $table $planned [file join $folder probes_$round] [dict get $context kit] \
                [dict get $context corner] [dict get $context cell] [dict get $context text] [dict get $context entries] \
                [dict get $context header]]
            set judged [lmap probe $ran {jetcor::pulsepoints::judge $table $probe}]
        }
        set missed [additions [concat $again $judged]]
        set judged [lmap probe $judged {
            dict set probe added [expr {[list [dict get $probe entry] [dict get $probe load_fF]] in $missed}]
        }]
        dict set table probes [concat [added $table $missed] $judged]
        if {[llength $missed]} {
            set table [add_loads $table $missed probe $round [file join $folder loads_$round] $context]
        }
    }

    # The rounds ran out. Probes still standing are judged against the last table, and the loads
    # of those that now miss are added without probes, so that each stands beside the intervals it
    # leaves unprobed, as a missed probe of the last round does.
    set late 0
    while 1 {
        set table [rejudge $table]
        set missed [additions [unadded $table]]
        if {![llength $missed]} {
            return $table
        }
        dict set table probes [added $table $missed]
        incr late
        set table [add_loads $table $missed probe [expr {$round - 1}] [file join $folder late_$late] $context]
    }
}
