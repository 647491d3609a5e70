namespace eval jetcor::pulsetable {
    variable format jetcor-pulse-2
    variable required {
        format generator kit library corner cell type vdd temp output strike edges window charges_fC
        loads_fF entries runs
    }
    # Fresh tables against committed ones: widths and edge transitions within 0.5% or 0.5 ps,
    # amplitudes within 0.5% or 0.5 mV
    variable compare_pct 0.5
    variable compare_ps 0.5
    variable compare_volts 0.0005
}

proc jetcor::pulsetable::check_number {path name value} {
    if {![string is double -strict $value]} {
        error "$path: $name '$value' is not a number"
    }
}

# FILE

# Check a table dict; any gap or garbled value is an error naming the file
proc jetcor::pulsetable::check {path table} {
    variable format
    variable required
    if {[catch {dict size $table}]} {
        error "$path: not a pulse table (not a Tcl dict)"
    }
    foreach key $required {
        if {![dict exists $table $key]} {
            error "$path: no '$key'"
        }
    }
    if {[dict get $table format] ne $format} {
        error "$path: format '[dict get $table format]' is not $format"
    }
    foreach key {vdd temp} {
        check_number $path $key [dict get $table $key]
    }
    foreach key {tau_a_ps tau_b_ps delay_ps step_ps} {
        if {![dict exists $table strike $key]} {
            error "$path: strike has no $key"
        }
        check_number $path "strike $key" [dict get $table strike $key]
    }
    set vdd [dict get $table vdd]
    set half [expr {$vdd / 2.0}]
    foreach {key order} {charges_fC decreasing loads_fF increasing} {
        set values [dict get $table $key]
        if {[llength $values] < 2} {
            error "$path: $key has fewer than two values"
        }
        set previous ""
        foreach value $values {
            check_number $path $key $value
            if {$value <= 0} {
                error "$path: $key holds $value, not positive"
            }
            if {$previous ne "" && ($order eq "increasing" ? $value <= $previous : $value >= $previous)} {
                error "$path: $key is not $order at $value"
            }
            set previous $value
        }
    }
    set charges [dict get $table charges_fC]
    set loads [dict get $table loads_fF]
    if {![llength [dict get $table entries]]} {
        error "$path: no entries"
    }
    set index 0
    foreach entry [dict get $table entries] {
        foreach key {bias rest net diffusion sensitive loads} {
            if {![dict exists $entry $key]} {
                error "$path: entry $index has no '$key'"
            }
        }
        set where "$path: entry $index"
        if {[dict get $entry rest] ni {0 1} || [dict get $entry diffusion] ni {n p} || [dict get $entry sensitive] ni {0 1}} {
            error "$where: garbled rest, diffusion or sensitive"
        }
        if {[llength [dict get $entry loads]] != [llength $loads]} {
            error "$where: [llength [dict get $entry loads]] loads for [llength $loads] in loads_fF"
        }
        foreach record [dict get $entry loads] load $loads {
            foreach key {load_fF runs break} {
                if {![dict exists $record $key]} {
                    error "$where: a load has no '$key'"
                }
            }
            if {[dict get $record load_fF] != $load} {
                error "$where: load [dict get $record load_fF] fF is not $load fF of loads_fF"
            }
            set position 0
            foreach run [dict get $record runs] {
                foreach key {charge_fC width_ps lead_transition_ps trail_transition_ps amplitude_V} {
                    if {![dict exists $run $key]} {
                        error "$where, load $load fF: a run has no '$key'"
                    }
                    check_number $path "$key at load $load fF" [dict get $run $key]
                }
                if {[dict get $run charge_fC] != [lindex $charges $position]} {
                    error "$where, load $load fF: run [expr {$position + 1}] is at [dict get $run charge_fC] fC, not [lindex $charges $position] fC"
                }
                if {[dict get $run width_ps] <= 0 || [dict get $run amplitude_V] < $half} {
                    error "$where, load $load fF, [dict get $run charge_fC] fC: an upset with width [dict get $run width_ps] ps and amplitude [dict get $run amplitude_V] V"
                }
                if {[dict get $run lead_transition_ps] <= 0 || [dict get $run trail_transition_ps] <= 0} {
                    error "$where, load $load fF, [dict get $run charge_fC] fC: an upset with edge transitions of [dict get $run lead_transition_ps] and [dict get $run trail_transition_ps] ps"
                }
                incr position
            }
            set break [dict get $record break]
            if {[dict size $break]} {
                foreach key {charge_fC amplitude_V} {
                    if {![dict exists $break $key]} {
                        error "$where, load $load fF: the break has no '$key'"
                    }
                    check_number $path "break $key at load $load fF" [dict get $break $key]
                }
                if {$position >= [llength $charges] || [dict get $break charge_fC] != [lindex $charges $position]} {
                    error "$where, load $load fF: the break at [dict get $break charge_fC] fC is not the charge after the last upset"
                }
                if {[dict get $break amplitude_V] > $half} {
                    error "$where, load $load fF: the break's amplitude [dict get $break amplitude_V] V passes VDD/2"
                }
            } elseif {$position != [llength $charges]} {
                error "$where, load $load fF: runs end at [lindex $charges $position-1] fC with no break"
            }
        }
        set upset [expr {[llength [dict get [lindex [dict get $entry loads] 0] runs]] > 0}]
        if {$upset != [dict get $entry sensitive]} {
            error "$where: sensitive is [dict get $entry sensitive], but the largest charge at the smallest load [expr {$upset ? {upsets} : {does not upset}}]"
        }
        incr index
    }
    return $table
}

proc jetcor::pulsetable::read {path} {
    return [check $path [jetcor::read_generated $path "pulse table"]]
}

proc jetcor::pulsetable::write {path table} {
    check $path $table
    return [jetcor::write_generated $path "Generated by jetcor pulse from ngspice runs (make pulse); edit the method, not this file" $table entries]
}

# The entry of a bias, struck net and diffusion
proc jetcor::pulsetable::entry {table bias net diffusion} {
    foreach entry [dict get $table entries] {
        if {[dict get $entry net] eq $net && [dict get $entry diffusion] eq $diffusion && [same_bias [dict get $entry bias] $bias]} {
            return $entry
        }
    }
    error "[dict get $table cell]: no entry for [jetcor::pulse::bias_text $bias], $net $diffusion"
}

proc jetcor::pulsetable::same_bias {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {pin level} $first {
        if {![dict exists $second $pin] || [dict get $second $pin] != $level} {
            return 0
        }
    }
    return 1
}

# LOOKUP

# Width in ps of one load's record at a charge, or another quantity of its runs: zero at or below
# its break, on the break's premise that the amplitude grows with Q; linear in log Q between two
# runs that upset; an error between the break and the first upset, where no run was made
proc jetcor::pulsetable::load_width {record charge_fC {key width_ps}} {
    set runs [dict get $record runs]
    set break [dict get $record break]
    set load [dict get $record load_fF]
    if {[dict size $break] && $charge_fC <= [dict get $break charge_fC]} {
        return 0.0
    }
    if {![llength $runs]} {
        error "$charge_fC fC lies above every run at $load fF"
    }
    set lowest [lindex $runs end]
    if {$charge_fC < [dict get $lowest charge_fC]} {
        if {[dict size $break]} {
            error "$charge_fC fC lies between the break at [dict get $break charge_fC] fC and the first upset at [dict get $lowest charge_fC] fC at $load fF, where no run was made"
        }
        error "$charge_fC fC lies below every run at $load fF"
    }
    if {$charge_fC > [dict get [lindex $runs 0] charge_fC]} {
        error "$charge_fC fC lies above every run at $load fF"
    }
    for {set k 0} {$k < [llength $runs]} {incr k} {
        set high [lindex $runs $k]
        if {$charge_fC == [dict get $high charge_fC]} {
            return [expr {double([dict get $high $key])}]
        }
        set low [lindex $runs $k+1]
        if {$charge_fC > [dict get $low charge_fC]} {
            set fraction [expr {log($charge_fC / double([dict get $low charge_fC])) / log([dict get $high charge_fC] / double([dict get $low charge_fC]))}]
            return [expr {[dict get $low $key] + $fraction * ([dict get $high $key] - [dict get $low $key])}]
        }
    }
    error "$charge_fC fC: no interval of the runs at $load fF"
}

# Width in ps of an entry at a charge and load, or another quantity of its runs: each of the two
# grid loads around the load at the charge, then linear in load. A load or charge outside the
# table is an error.
proc jetcor::pulsetable::width {table entry charge_fC load_fF {key width_ps}} {
    foreach {name value} [list charge $charge_fC load $load_fF] {
        if {![string is double -strict $value] || $value <= 0} {
            error "[dict get $table cell]: $name '$value' is not a positive number"
        }
    }
    set charges [dict get $table charges_fC]
    if {$charge_fC > [lindex $charges 0] || $charge_fC < [lindex $charges end]} {
        error "[dict get $table cell]: $charge_fC fC lies outside the charge list"
    }
    set loads [dict get $table loads_fF]
    set records [dict get $entry loads]
    if {$load_fF < [lindex $loads 0] || $load_fF > [lindex $loads end]} {
        error "[dict get $table cell]: $load_fF fF lies outside the loads"
    }
    set index [jetcor::table::interval $loads $load_fF]
    set low [lindex $loads $index]
    set high [lindex $loads $index+1]
    set context "[dict get $table cell] [jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry net] [dict get $entry diffusion]"
    # A point on a grid load reads that load alone, whatever its neighbour holds
    if {$load_fF == $high && [catch {load_width [lindex $records $index+1] $charge_fC $key} at_high] == 0} {
        return $at_high
    }
    if {[catch {load_width [lindex $records $index] $charge_fC $key} at_low]} {
        error "$context: $at_low"
    }
    if {$load_fF == $low} {
        return $at_low
    }
    if {[catch {load_width [lindex $records $index+1] $charge_fC $key} at_high]} {
        error "$context: $at_high"
    }
    set fraction [expr {($load_fF - $low) / double($high - $low)}]
    return [expr {$at_low + $fraction * ($at_high - $at_low)}]
}

# COMPARISON

proc jetcor::pulsetable::bounds_text {} {
    variable compare_pct
    variable compare_ps
    variable compare_volts
    return "widths and edge transitions within $compare_pct% or $compare_ps ps, amplitudes within $compare_pct% or [expr {$compare_volts * 1000}] mV"
}

# Differences of a fresh table from a committed one: the same entries, loads, runs and breaks,
# widths and amplitudes within the bounds
proc jetcor::pulsetable::differences {fresh committed} {
    variable compare_pct
    variable compare_ps
    variable compare_volts
    set found {}
    foreach key {cell corner charges_fC loads_fF strike edges} {
        if {[dict get $fresh $key] ne [dict get $committed $key]} {
            lappend found "$key is {[dict get $fresh $key]}, committed {[dict get $committed $key]}"
        }
    }
    if {[llength $found]} {
        return $found
    }
    set entries [dict get $fresh entries]
    set theirs [dict get $committed entries]
    if {[llength $entries] != [llength $theirs]} {
        return [list "[llength $entries] entries, committed [llength $theirs]"]
    }
    foreach entry $entries other $theirs {
        set name "[jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry net] [dict get $entry diffusion]"
        set same 1
        foreach key {rest net diffusion sensitive} {
            if {[dict get $entry $key] ne [dict get $other $key]} {
                lappend found "$name: $key is [dict get $entry $key], committed [dict get $other $key]"
                set same 0
            }
        }
        if {![same_bias [dict get $entry bias] [dict get $other bias]]} {
            lappend found "$name: committed bias [jetcor::pulse::bias_text [dict get $other bias]]"
            set same 0
        }
        if {!$same} {
            continue
        }
        foreach record [dict get $entry loads] record_other [dict get $other loads] {
            set load [dict get $record load_fF]
            set ours_break [dict get $record break]
            set their_break [dict get $record_other break]
            set ours_charge [expr {[dict size $ours_break] ? [dict get $ours_break charge_fC] : "none"}]
            set their_charge [expr {[dict size $their_break] ? [dict get $their_break charge_fC] : "none"}]
            if {$ours_charge ne $their_charge} {
                lappend found "$name at $load fF: break at $ours_charge fC, committed $their_charge fC"
                continue
            }
            if {[dict size $ours_break]} {
                set difference [expr {abs([dict get $ours_break amplitude_V] - [dict get $their_break amplitude_V])}]
                if {$difference > $compare_volts && $difference > $compare_pct / 100.0 * abs([dict get $their_break amplitude_V])} {
                    lappend found "$name at $load fF: break amplitude [dict get $ours_break amplitude_V] V, committed [dict get $their_break amplitude_V] V"
                }
            }
            foreach run [dict get $record runs] run_other [dict get $record_other runs] {
                set at "$name at $load fF, [dict get $run charge_fC] fC"
                foreach {key quantity} {width_ps width lead_transition_ps {leading edge} trail_transition_ps {trailing edge}} {
                    set difference [expr {abs([dict get $run $key] - [dict get $run_other $key])}]
                    if {$difference > $compare_ps && $difference > $compare_pct / 100.0 * abs([dict get $run_other $key])} {
                        lappend found "$at: $quantity [dict get $run $key] ps, committed [dict get $run_other $key] ps"
                    }
                }
                set difference [expr {abs([dict get $run amplitude_V] - [dict get $run_other amplitude_V])}]
                if {$difference > $compare_volts && $difference > $compare_pct / 100.0 * abs([dict get $run_other amplitude_V])} {
                    lappend found "$at: amplitude [dict get $run amplitude_V] V, committed [dict get $run_other amplitude_V] V"
                }
            }
        }
    }
    return $found
}
