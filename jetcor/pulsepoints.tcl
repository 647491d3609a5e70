namespace eval jetcor::pulsepoints {
    # One seed for every cell, so that a cell's points depend on its own table alone
    variable seed 25
    # Points a cell, of which a share lie in the last grid load interval, and half of each part
    # in the band between two loads' onsets
    variable count 40
    variable last 10
    # The specification's bound on every held-out point, 5% or 2 ps, whichever is larger
    variable bound_pct 5.0
    variable bound_ps 2.0
    # Rounds of repair, each adding the loads of the points that missed
    variable rounds 2
}

proc jetcor::pulsepoints::inputs {} {
    variable seed
    variable count
    variable last
    variable bound_pct
    variable bound_ps
    variable rounds
    return [dict create seed $seed count $count last $last band [expr {$count / 2}] bound_pct $bound_pct bound_ps $bound_ps rounds $rounds]
}

# Park and Miller's minimal standard generator, written out so that no Tcl build changes a draw:
# the next state and a fraction strictly between 0 and 1
proc jetcor::pulsepoints::next {state} {
    set state [expr {(16807 * $state) % 2147483647}]
    return [list $state [expr {$state / 2147483647.0}]]
}

# PLACES

# Load intervals of an entry's records where both loads upset within the charge list, each as
# the entry's index, both loads, both onsets and the largest listed charge
proc jetcor::pulsepoints::intervals {table index} {
    set entry [lindex [dict get $table entries] $index]
    set records [dict get $entry loads]
    set result {}
    foreach low [lrange $records 0 end-1] high [lrange $records 1 end] {
        set low_onset [jetcor::pulsetable::load_onset $low]
        set high_onset [jetcor::pulsetable::load_onset $high]
        if {$low_onset eq "" || $high_onset eq "" || ![dict size [dict get $low break]] || ![dict size [dict get $high break]]} {
            continue
        }
        set top [lindex [dict get $table charges_fC] 0]
        lappend result [dict create entry $index low_fF [dict get $low load_fF] high_fF [dict get $high load_fF] \
            low_onset $low_onset high_onset $high_onset top_fC $top]
    }
    return $result
}

# Intervals where a point of a kind can lie: in the band, the two onsets must differ; above it,
# the larger onset must lie below the top charge
proc jetcor::pulsepoints::fits {interval band} {
    set least [expr {min([dict get $interval low_onset], [dict get $interval high_onset])}]
    set most [expr {max([dict get $interval low_onset], [dict get $interval high_onset])}]
    return [expr {$band ? $most > $least : $most < [dict get $interval top_fC]}]
}

# Intervals of a kind inside the last grid load interval, or outside it
proc jetcor::pulsepoints::candidates {table band last} {
    set edge [lindex [dict get $table loads_fF] end-1]
    set result {}
    for {set index 0} {$index < [llength [dict get $table entries]]} {incr index} {
        foreach interval [intervals $table $index] {
            if {[fits $interval $band] && ([dict get $interval low_fF] >= $edge) == $last} {
                lappend result $interval
            }
        }
    }
    return $result
}

# A point in an interval: the load uniform between its two loads, the charge geometric between
# the two onsets in the band or between the larger onset and the top charge above it, both
# written to the six digits of the deck
proc jetcor::pulsepoints::place {state interval band round} {
    lassign [next $state] state load_fraction
    lassign [next $state] state charge_fraction
    set low [dict get $interval low_fF]
    set high [dict get $interval high_fF]
    set load [jetcor::strike::number [expr {$low + $load_fraction * ($high - $low)}]]
    set least [expr {min([dict get $interval low_onset], [dict get $interval high_onset])}]
    set most [expr {max([dict get $interval low_onset], [dict get $interval high_onset])}]
    if {$band} {
        set charge [expr {$least * pow($most / double($least), $charge_fraction)}]
    } else {
        set charge [expr {$most * pow([dict get $interval top_fC] / double($most), $charge_fraction)}]
    }
    set point [dict create round $round entry [dict get $interval entry] load_fF $load \
        charge_fC [jetcor::strike::number $charge] band $band]
    return [list $state $point]
}

# The first round's points of a table: a share inside the last grid load interval and the rest
# below it, half of each among intervals whose onsets differ and half above the band. A kind
# without an interval gives its share to the other kind of the same part, and a part without an
# interval gives its share to the other part.
proc jetcor::pulsepoints::draw {table state} {
    variable count
    variable last
    set parts {}
    foreach {inside share} [list 0 [expr {$count - $last}] 1 $last] {
        dict set parts $inside [dict create 1 [candidates $table 1 $inside] 0 [candidates $table 0 $inside] share $share]
    }
    set empty [lmap inside {0 1} {expr {[llength [dict get $parts $inside 1]] + [llength [dict get $parts $inside 0]] ? [continue] : $inside}}]
    if {[llength $empty] == 2} {
        error "[dict get $table cell]: no load interval of any entry where both loads upset within the charge list, so no held-out point can be drawn"
    }
    foreach inside $empty {
        set other [expr {!$inside}]
        dict set parts $other share [expr {[dict get $parts $other share] + [dict get $parts $inside share]}]
        dict set parts $inside share 0
    }
    set points {}
    foreach inside {0 1} {
        set part [dict get $parts $inside]
        set share [dict get $part share]
        set band [expr {$share / 2}]
        set shares [list 1 $band 0 [expr {$share - $band}]]
        if {![llength [dict get $part 1]]} {
            set shares [list 0 $share]
        } elseif {![llength [dict get $part 0]]} {
            set shares [list 1 $share]
        }
        foreach {kind number} $shares {
            set intervals [dict get $part $kind]
            for {set drawn 0} {$drawn < $number} {incr drawn} {
                lassign [next $state] state fraction
                set interval [lindex $intervals [expr {int($fraction * [llength $intervals])}]]
                lassign [place $state $interval $kind 0] state point
                lappend points $point
            }
        }
    }
    return [list $points $state]
}

# REPAIR

# What each missed point adds to its entry. A point in the onset band, or one whose upset verdict
# differs from the lookup's, adds its load, since the onset between two loads is what missed. A
# point above the band adds a run at each of the two records around it, at the charge where the
# lookup read that record, since the width along ln Q is what missed there; a point that missed
# again after that, or where the lookup read a record below its least upset, adds its load.
proc jetcor::pulsepoints::repair_plan {table missed} {
    set plan {}
    foreach point $missed {
        set index [dict get $point entry]
        set again 0
        foreach repair [dict get $table repairs] {
            if {[dict get $repair entry] == $index && [dict get $repair load_fF] == [dict get $point load_fF]} {
                set again 1
            }
        }
        set agree [expr {([dict get $point lookup_ps] > 0) == [dict get $point upset]}]
        if {[dict get $point band] || !$agree || $again} {
            lappend plan [dict create entry $index load_fF [dict get $point load_fF] by load band [dict get $point band]]
            continue
        }
        set entry [lindex [dict get $table entries] $index]
        set onset [jetcor::pulsetable::onset $table $entry [dict get $point load_fF]]
        lassign [jetcor::pulsetable::bracket $table $entry [dict get $point load_fF]] low high
        set runs {}
        set below 0
        foreach record [list $low $high] {
            set charge [jetcor::strike::number [expr {[jetcor::pulsetable::threshold $record] * [dict get $point charge_fC] / $onset}]]
            if {$charge <= [jetcor::pulsetable::load_onset $record]} {
                set below 1
            } elseif {$charge ni [lmap run [dict get $record runs] {dict get $run charge_fC}]} {
                lappend runs [dict create load_fF [dict get $record load_fF] charge_fC $charge]
            }
        }

        # A record read between its threshold and its least upset takes no run there, so the
        # point adds its load instead
        if {$below} {
            lappend plan [dict create entry $index load_fF [dict get $point load_fF] by load band [dict get $point band]]
            continue
        }
        lappend plan [dict create entry $index load_fF [dict get $point load_fF] by charge runs $runs]
    }
    return $plan
}

# New points after a repair round: a load added gets one point in each of the two intervals
# beside it, of the missed point's kind where that interval allows it; charges added get two
# points in the interval that holds them
proc jetcor::pulsepoints::redraw {table state plan round} {
    set points {}
    foreach repair $plan {
        set index [dict get $repair entry]
        set load [dict get $repair load_fF]
        foreach interval [intervals $table $index] {
            if {[dict get $repair by] eq "load"} {
                if {[dict get $interval low_fF] != $load && [dict get $interval high_fF] != $load} {
                    continue
                }
                set kind [dict get $repair band]
                if {![fits $interval $kind]} {
                    set kind [expr {!$kind}]
                    if {![fits $interval $kind]} {
                        continue
                    }
                }
                lassign [place $state $interval $kind $round] state new
                lappend points $new
            } elseif {[dict get $interval low_fF] < $load && $load < [dict get $interval high_fF] && [fits $interval 0]} {
                foreach number {1 2} {
                    lassign [place $state $interval 0 $round] state new
                    lappend points $new
                }
            }
        }
    }
    return [list $points $state]
}

# JUDGEMENT

# A point against the table's lookup: the upset verdicts must agree and the width lie within the
# bound in ps or in percent of ngspice's width
proc jetcor::pulsepoints::judge {table point} {
    set entry [lindex [dict get $table entries] [dict get $point entry]]
    set lookup [jetcor::pulsetable::width $table $entry [dict get $point charge_fC] [dict get $point load_fF]]
    return [verdict $table $point $lookup]
}

# A point's verdict against a given lookup in ps, within the bound or a share of it
proc jetcor::pulsepoints::verdict {table point lookup {share 1.0}} {
    set bound_pct [expr {$share * [dict get $table heldout bound_pct]}]
    set bound_ps [expr {$share * [dict get $table heldout bound_ps]}]
    set width [dict get $point width_ps]
    set error [expr {$lookup - $width}]
    set error_pct ""
    set within [expr {abs($error) <= $bound_ps}]
    if {$width > 0} {
        set share [expr {100.0 * $error / $width}]
        set error_pct [format %.2f $share]
        set within [expr {$within || abs($share) <= $bound_pct}]
    }
    set agree [expr {($lookup > 0) == [dict get $point upset]}]
    return [dict merge $point [dict create lookup_ps [jetcor::strike::time_text $lookup] \
        error_ps [jetcor::strike::time_text $error] error_pct $error_pct pass [expr {$agree && $within}]]]
}

# Whether a repair was made for a point, its load added to its entry or runs added where the
# lookup read it, so that the table was changed to meet it and it is held out no longer
proc jetcor::pulsepoints::tabled {table point} {
    foreach repair [dict get $table repairs] {
        if {[dict get $repair entry] == [dict get $point entry] && [dict get $repair load_fF] == [dict get $point load_fF]} {
            return 1
        }
    }
    set entry [lindex [dict get $table entries] [dict get $point entry]]
    foreach record [dict get $entry loads] {
        if {[dict get $record load_fF] == [dict get $point load_fF]} {
            return 1
        }
    }
    return 0
}

# Held-out points that miss
proc jetcor::pulsepoints::misses {table points} {
    set result {}
    foreach point $points {
        if {![dict get $point pass] && ![tabled $table $point]} {
            lappend result $point
        }
    }
    return $result
}

# Points that miss and whose load is not a record of their entry: the next repair round's work.
# A point whose runs were added and that misses again is among them, and adds its load.
proc jetcor::pulsepoints::unmet {table points} {
    set result {}
    foreach point $points {
        set entry [lindex [dict get $table entries] [dict get $point entry]]
        set recorded [lsearch -exact -real [lmap record [dict get $entry loads] {dict get $record load_fF}] [dict get $point load_fF]]
        if {![dict get $point pass] && $recorded < 0} {
            lappend result $point
        }
    }
    return $result
}

# The worst held-out point, probe or check by its width error in ps; a point whose verdict differs
# from the lookup's counts as worse than any that agrees. A held-out point that a repair tabled is
# passed over, but no probe, check or fixed case, though each may lie on a record's load.
proc jetcor::pulsepoints::worst {table points} {
    set worst ""
    set worst_rank ""
    foreach point $points {
        if {![dict exists $point low_fC] && ![dict exists $point name] && ![dict exists $point ratio] && [tabled $table $point]} {
            continue
        }
        set agree [expr {([dict get $point lookup_ps] > 0) == [dict get $point upset]}]
        set rank [list [expr {!$agree}] [expr {abs([dict get $point error_ps])}]]
        if {$worst eq "" || [lindex $rank 0] > [lindex $worst_rank 0]
            || ([lindex $rank 0] == [lindex $worst_rank 0] && [lindex $rank 1] > [lindex $worst_rank 1])} {
            set worst $point
            set worst_rank $rank
        }
    }
    return $worst
}

proc jetcor::pulsepoints::describe {table point} {
    set entry [lindex [dict get $table entries] [dict get $point entry]]
    set error [expr {[dict get $point error_pct] eq "" ? "[dict get $point error_ps] ps" : "[dict get $point error_ps] ps ([dict get $point error_pct]%)"}]
    set kind [expr {[dict exists $point name] ? "fixed case [dict get $point name], " : ""}]
    if {[dict exists $point low_fC]} {
        set kind "check between [dict get $point low_fC] and [dict get $point high_fC] fC, "
    }
    if {[dict exists $point ratio]} {
        set kind "probe of round [dict get $point round] with an interval beside it unprobed, "
    }
    return "$kind[jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry net] [dict get $entry diffusion],\
        [dict get $point load_fF] fF, [dict get $point charge_fC] fC[expr {[dict get $point band] ? " in the onset band" : ""}]:\
        ngspice [dict get $point width_ps] ps, lookup [dict get $point lookup_ps] ps, $error"
}

# Points judged again against a lookup, each against its recorded verdict; a point judged
# otherwise fails
proc jetcor::pulsepoints::same_verdicts {path name points judged} {
    set number 0
    foreach point $points again $judged {
        incr number
        foreach key {lookup_ps error_ps error_pct pass} {
            set recorded [dict get $point $key]
            set found [dict get $again $key]
            if {($recorded eq "") != ($found eq "") || ($recorded ne "" && (![string is double -strict $recorded] || $recorded != $found))} {
                error "$path: $name $number has $key $recorded, where the table gives $found"
            }
        }
    }
}

# Whether a probe still lies at the middle of the interval it probed, whose records have no run
# that a repair added. A probe whose load was added must be a record of its entry, and one that
# missed must have been added. A load added in a later round or by a repair, or a repair's run or
# a run kept from a later check at either record, changes the probe's lookup.
proc jetcor::pulsepoints::probe_interval_kept {path table probe} {
    set entry [lindex [dict get $table entries] [dict get $probe entry]]
    set load [dict get $probe load_fF]
    set recorded [expr {[lsearch -exact -real [lmap record [dict get $entry loads] {dict get $record load_fF}] $load] >= 0}]
    if {[dict get $probe added] != $recorded || (![dict get $probe pass] && ![dict get $probe added])} {
        error "$path: the probe at [dict get $probe charge_fC] fC and $load fF of entry [dict get $probe entry] has pass [dict get $probe pass] and added [dict get $probe added], where its load is[expr {$recorded ? "" : " not"}] a record"
    }
    if {$recorded} {
        return 0
    }
    lassign [jetcor::pulsetable::bracket $table $entry $load] low high
    foreach record [list $low $high] {
        foreach run [dict get $record runs] {
            if {[dict get $run kind] eq "repair"} {
                return 0
            }
        }
    }
    set number [lsearch -exact [dict get $table probes] $probe]
    foreach check [dict get $table checks] {
        if {[dict get $check kept] && [dict get $check probes] > $number && [dict get $check entry] == [dict get $probe entry]
            && [dict get $check load_fF] in [list [dict get $low load_fF] [dict get $high load_fF]]} {
            return 0
        }
    }
    return [jetcor::pulseloads::standing $table $probe]
}

# Every held-out point and fixed case of a committed table judged again from the file against the
# recorded verdicts, every probe whose interval no later load changed and every passed check whose
# interval stands. Gives the points and cases that miss, the checks whose interval is not borne
# out, and the missed probes beside an interval left unprobed.
proc jetcor::pulsepoints::recheck {path table} {
    if {![llength [dict get $table points]]} {
        error "$path: no held-out points"
    }
    set method [dict create bound_pct [dict get [inputs] bound_pct] bound_ps [dict get [inputs] bound_ps] \
        share [dict get [jetcor::pulsecharges::inputs] share]]
    set recorded [dict create bound_pct [dict get $table heldout bound_pct] bound_ps [dict get $table heldout bound_ps] \
        share [dict get $table check share]]
    dict for {key value} $method {
        if {[dict get $recorded $key] != $value} {
            error "$path: judged at $key [dict get $recorded $key], where the method sets $value"
        }
    }
    same_verdicts $path "held-out point" [dict get $table points] [lmap point [dict get $table points] {judge $table $point}]
    same_verdicts $path case [dict get $table cases] [lmap point [dict get $table cases] {judge $table $point}]
    set kept [lmap probe [dict get $table probes] {expr {[probe_interval_kept $path $table $probe] ? $probe : [continue]}}]
    same_verdicts $path "unchanged probe" $kept [lmap probe $kept {judge $table $probe}]
    set standing [lmap check [dict get $table checks] {expr {[dict get $check pass] && [jetcor::pulsecharges::standing $table $check] ? $check : [continue]}}]
    same_verdicts $path "standing check" $standing [lmap check $standing {jetcor::pulsecharges::judge $table $check}]
    set missed [misses $table [dict get $table points]]
    foreach point [dict get $table cases] {
        if {![dict get $point pass]} {
            lappend missed $point
        }
    }
    lappend missed {*}[jetcor::pulsecharges::unborne $table]
    lappend missed {*}[jetcor::pulseloads::unborne $table]
    return $missed
}

# A committed table read once, with the reason it is left out of every transient analysis, or ""
# where its held-out points and fixed cases all pass. A table that does not load or whose
# recorded verdicts do not hold fails.
proc jetcor::pulsepoints::judged {path} {
    set table [jetcor::pulsetable::read $path]
    set missed [recheck $path $table]
    if {![llength $missed]} {
        return [list $table ""]
    }
    return [list $table "[dict get $table cell] [dict get $table corner] is left out of every transient analysis: [llength $missed] held-out points, fixed cases, checks or probes miss, the worst [describe $table [worst $table $missed]]"]
}

proc jetcor::pulsepoints::left_out {path} {
    return [lindex [judged $path] 1]
}

# A table that an analysis may read: one whose held-out points all pass
proc jetcor::pulsepoints::usable {path} {
    lassign [judged $path] table reason
    if {$reason ne ""} {
        error $reason
    }
    return $table
}
