namespace eval jetcor::pulsecheck {
    # Bare capacitor of the hand calculation
    variable capacitor_fF 10.0
    variable charge_fC 5.0
    variable hand_pct 1.0
    # One table entry run again apart from its session
    variable entry {kit sky130A type nand2_1 bias {A 1 B 1} net Y diffusion p}
    variable second_pct 1.0
    variable second_ps 1.0
    # A stack net struck afresh at one load, so that an internal net stays in CI
    variable stack {kit sky130A type nand2_1 bias {A 1 B 0} net a_113_47# diffusion n}
}

proc jetcor::pulsecheck::folder {args} {
    return [file join $jetcor::root build pulse check {*}$args]
}

proc jetcor::pulsecheck::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Write a deck into its folder and run it in a fresh ngspice; a kit of "" loads no kit
proc jetcor::pulsecheck::run_deck {kit folder text} {
    return [jetcor::deck::run $kit [write_lines [file join $folder deck.sp] [list $text]]]
}

# HAND CALCULATION

# The strike on a bare capacitor with no driver, once through each diffusion, at the largest time
# step of any strike deck. The node must move by Q/C in the diffusion's direction and the current
# integrated from t0 must equal Q, each within 1%.
proc jetcor::pulsecheck::hand {} {
    variable capacitor_fF
    variable charge_fC
    variable hand_pct
    set step [jetcor::strike::number [expr {[jetcor::strike::largest_step_ps] * 1e-12}]]
    set t0 [jetcor::strike::number [expr {$jetcor::strike::delay_ps * 1e-12}]]
    set stop [jetcor::strike::number [expr {($jetcor::strike::delay_ps + 20 * $jetcor::strike::tau_a_ps) * 1e-12}]]

    # Each node floats on its capacitor alone. The run starts from uic, since a node with no DC
    # path has no operating point.
    lappend lines "* jetcor strike on a bare capacitor"
    lappend lines ".option numdgt=8"
    foreach diffusion {n p} {
        lappend lines "C$diffusion node_$diffusion 0 [jetcor::strike::number [expr {$capacitor_fF * 1e-15}]]"
        lappend lines "Vsense_$diffusion strike_$diffusion node_$diffusion 0"
        lappend lines [jetcor::strike::source Istrike_$diffusion strike_$diffusion $diffusion $charge_fC]
    }
    lappend lines ".control" "set noaskquit" "set num_threads=1"
    lappend lines "tran $step $stop 0 $step uic"
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    foreach diffusion {n p} {
        lappend lines "meas tran swing_$diffusion find v(node_$diffusion) at=$stop"
        lappend lines "meas tran charge_$diffusion integ i(vsense_$diffusion) from=$t0 to=$stop"
        lappend lines "echo \"HAND $diffusion swing=\$&swing_$diffusion charge=\$&charge_$diffusion last=\$&last\""
    }
    lappend lines "quit" ".endc" ".end"
    set folder [folder hand]
    file delete -force $folder
    file mkdir $folder
    set log [run_deck "" $folder [join $lines \n]]
    return [judge_hand $log $stop [folder hand.txt]]
}

# Swing and charge of each diffusion from the hand calculation's output, against Q/C and Q
proc jetcor::pulsecheck::judge_hand {log stop output} {
    variable capacitor_fF
    variable charge_fC
    variable hand_pct
    set text [jetcor::read_text $log "hand calculation output"]
    set expected_swing [expr {$charge_fC / $capacitor_fF}]
    set expected_charge [jetcor::strike::coulombs $charge_fC]
    set rows {}
    set failures {}
    foreach {diffusion sign} {n -1 p 1} {
        if {![regexp -line "^HAND $diffusion (.*)\$" $text -> rest]} {
            error "$log: no result for the $diffusion diffusion"
        }
        set swing [jetcor::measure::value $rest swing "$log, $diffusion"]
        set charge [jetcor::measure::value $rest charge "$log, $diffusion"]
        set last [jetcor::measure::value $rest last "$log, $diffusion"]
        if {abs($last - $stop) > 1e-6 * $stop} {
            error "$log: the run stopped at $last s, before $stop s"
        }
        set swing_pct [expr {100.0 * ($swing - $sign * $expected_swing) / ($sign * $expected_swing)}]
        set charge_pct [expr {100.0 * ($charge - $sign * $expected_charge) / ($sign * $expected_charge)}]
        lappend rows [dict create diffusion $diffusion swing_V [format %.6g $swing] expected_V [format %.6g [expr {$sign * $expected_swing}]] \
            swing_pct [format %.4f $swing_pct] charge_fC [format %.6g [expr {$charge * 1e15}]] \
            expected_fC [format %.6g [expr {$sign * $charge_fC}]] charge_pct [format %.4f $charge_pct]]
        if {abs($swing_pct) > $hand_pct} {
            lappend failures "$diffusion: the node moved [format %.4g $swing] V, not [format %.4g [expr {$sign * $expected_swing}]] V within $hand_pct%"
        }
        if {abs($charge_pct) > $hand_pct} {
            lappend failures "$diffusion: the integrated current is [format %.4g [expr {$charge * 1e15}]] fC, not [format %.4g [expr {$sign * $charge_fC}]] fC within $hand_pct%"
        }
    }
    set result [dict create capacitor_fF $capacitor_fF charge_fC $charge_fC step_ps [jetcor::strike::largest_step_ps] rows $rows]
    write_lines $output [list $result]
    if {[llength $failures]} {
        error "strike on a bare capacitor: [join $failures {; }]"
    }
    return $result
}

# SECOND SIMULATION

# A committed table and its entry that a check names by kit, cell type, bias, net and diffusion
proc jetcor::pulsecheck::chosen_entry {table_path spec} {
    set table [jetcor::pulsetable::read $table_path]
    if {[dict get $table kit] ne [dict get $spec kit] || [dict get $table type] ne [dict get $spec type]} {
        error "$table_path is not the table of [dict get $spec kit] [dict get $spec type]"
    }
    return [list $table [jetcor::pulsetable::entry $table [dict get $spec bias] [dict get $spec net] [dict get $spec diffusion]]]
}

# The entry's run at the middle load and the second listed charge above that load's break, a run
# of the listed descent
proc jetcor::pulsecheck::chosen_run {table entry} {
    set loads [dict get $table loads_fF]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    foreach record [dict get $entry loads] {
        if {[dict get $record load_fF] == $load} {
            set runs [lmap run [dict get $record runs] {expr {[dict get $run kind] eq "listed" ? $run : [continue]}}]
            if {[llength $runs] < 2} {
                error "[dict get $table cell]: the entry has [llength $runs] listed runs above its break at $load fF, fewer than two"
            }
            return [dict merge [lindex $runs end-1] [dict create load_fF $load]]
        }
    }
    error "[dict get $table cell]: no load $load fF in the entry"
}

# The run again in a fresh ngspice, from a deck written here with the strike on the output at the
# top level and one long window
proc jetcor::pulsecheck::second {table_path} {
    variable entry
    variable second_pct
    variable second_ps
    lassign [chosen_entry $table_path $entry] table chosen
    set kit [dict get $table kit]
    set corner [dict get $table corner]
    set cell [dict get $table cell]
    set run [chosen_run $table $chosen]
    set vdd [dict get $table vdd]
    set half [jetcor::strike::number [expr {$vdd / 2.0}]]
    set rest [dict get $chosen rest]
    set output [dict get $table output]
    set node [string tolower $output]
    set step [jetcor::strike::number [expr {$jetcor::strike::step_ps * 1e-12}]]
    set stop [jetcor::strike::number [expr {($jetcor::strike::delay_ps + 4 * [dict get $table window window_ps]) * 1e-12}]]

    set folder [folder second]
    file delete -force $folder
    file mkdir $folder
    lassign [jetcor::pathdeck::cell_netlist $kit $cell] text source
    set netlist [write_lines [file join $folder cell.spice] [list $text]]
    lappend lines "* jetcor pulse table entry run again: $cell [jetcor::pulse::bias_text [dict get $entry bias]]"
    lappend lines [jetcor::deck::models $kit $corner $folder]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".temp [dict get $table temp]"
    foreach port [jetcor::kit::ports $kit $cell] {
        set level [jetcor::kit::supply_level $kit $port $vdd]
        if {$level ne ""} {
            lappend lines "V$port $port 0 $level"
        } elseif {$port ne $output} {
            lappend lines "V$port $port 0 [expr {[dict get $entry bias $port] ? $vdd : 0}]"
        }
    }
    lappend lines "Xcell [join [jetcor::kit::ports $kit $cell]] $cell"
    lappend lines "Cload $output 0 [jetcor::strike::number [expr {[dict get $run load_fF] * 1e-15}]]"
    lappend lines [jetcor::strike::source Istrike $output [dict get $entry diffusion] [dict get $run charge_fC]]
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save $output"
    lappend lines "tran $step $stop 0 $step"
    lappend lines "meas tran peak [expr {$rest ? "min" : "max"}] v($node)"
    lappend lines "meas tran begins when v($node)=$half [expr {$rest ? "fall=1" : "rise=1"}]"
    lappend lines "meas tran ends when v($node)=$half [expr {$rest ? "rise=last" : "fall=last"}]"

    # both edges between the kit's slew thresholds
    set thresholds [dict get $table edges slew_thresholds_pct]
    set lead_edge [expr {$rest ? "fall" : "rise"}]
    set trail_edge [expr {$rest ? "rise" : "fall"}]
    set echo {}
    foreach name {lead trail} edge [list $lead_edge $trail_edge] count {1 last} {
        foreach level {lower upper} {
            set volts [jetcor::strike::number [expr {$vdd * [dict get $thresholds slew_${level}_threshold_pct_$edge] / 100.0}]]
            lappend lines "meas tran ${name}_$level when v($node)=$volts $edge=$count"
            lappend echo "${name}_$level=\$&${name}_$level"
        }
    }
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    lappend lines "echo \"SECOND peak=\$&peak begins=\$&begins ends=\$&ends [join $echo] last=\$&last\""
    lappend lines "quit" ".endc" ".end"
    set log [run_deck $kit $folder [join $lines \n]]
    return [judge_second $log $table $chosen $run $stop [folder second.txt]]
}

proc jetcor::pulsecheck::judge_second {log table chosen run stop output} {
    variable second_pct
    variable second_ps
    set text [jetcor::read_text $log "second simulation output"]
    if {![regexp -line {^SECOND (.*)$} $text -> rest]} {
        error "$log: no result"
    }
    foreach key {peak begins ends last lead_lower lead_upper trail_lower trail_upper} {
        set $key [jetcor::measure::value $rest $key $log]
    }
    if {abs($last - $stop) > 1e-6 * $stop} {
        error "$log: the run stopped at $last s, before $stop s"
    }
    set vdd [dict get $table vdd]
    set width [expr {($ends - $begins) * 1e12}]
    set amplitude [expr {[dict get $chosen rest] ? $vdd - $peak : $peak}]
    set expected [dict get $run width_ps]
    set error_ps [expr {$width - $expected}]
    set error_pct [expr {100.0 * $error_ps / $expected}]
    set lead [expr {abs($lead_upper - $lead_lower) * 1e12}]
    set trail [expr {abs($trail_upper - $trail_lower) * 1e12}]
    set result [dict create cell [dict get $table cell] bias [dict get $chosen bias] net [dict get $chosen net] \
        diffusion [dict get $chosen diffusion] load_fF [dict get $run load_fF] charge_fC [dict get $run charge_fC] \
        table_width_ps $expected width_ps [format %.6g $width] error_ps [format %.4f $error_ps] error_pct [format %.4f $error_pct] \
        table_amplitude_V [dict get $run amplitude_V] amplitude_V [format %.6g $amplitude] \
        table_lead_ps [dict get $run lead_transition_ps] lead_ps [format %.6g $lead] \
        table_trail_ps [dict get $run trail_transition_ps] trail_ps [format %.6g $trail]]
    write_lines $output [list $result]
    if {abs($error_ps) > $second_ps && abs($error_pct) > $second_pct} {
        error "[dict get $table cell]: the fresh run gives [format %.2f $width] ps against the table's $expected ps,\
            [format %+.3f $error_pct]%, past $second_pct% and $second_ps ps"
    }
    foreach name {lead trail} key {lead_transition_ps trail_transition_ps} {
        set fresh [set $name]
        set tabled [dict get $run $key]
        set difference [expr {$fresh - $tabled}]
        if {abs($difference) > $second_ps && abs($difference) > $second_pct / 100.0 * $tabled} {
            error "[dict get $table cell]: the fresh run's $name edge takes [format %.2f $fresh] ps against the table's $tabled ps,\
                past $second_pct% and $second_ps ps"
        }
    }
    set table_amplitude [dict get $run amplitude_V]
    if {abs($amplitude - $table_amplitude) > $second_pct / 100.0 * abs($table_amplitude)} {
        error "[dict get $table cell]: the fresh run's amplitude is [format %.4g $amplitude] V against the table's $table_amplitude V, past $second_pct%"
    }
    return $result
}

# STACK NET

# A table with one entry at one of its records and nothing judged beside it, for the comparison of
# a fresh record with a committed one
proc jetcor::pulsecheck::one_record {table entry record} {
    return [dict replace $table entries [list [dict replace $entry loads [list $record]]] \
        boundaries {} probes {} checks {} points {} repairs {} cases {}]
}

# A record with only the runs that a table session makes
proc jetcor::pulsecheck::session_runs {record} {
    return [dict replace $record runs [lmap run [dict get $record runs] {expr {[dict get $run kind] in {repair middle} ? [continue] : $run}}]]
}

# The stack net's entry of the committed table made afresh at the middle grid load, in a session of
# its own with the deck of make pulse: the same listed runs, break, onset and added charges, and
# every run within the bounds of a fresh table. Runs that a repair or a check added to the
# committed record are set aside, since the table session does not make them.
proc jetcor::pulsecheck::stack {table_path} {
    variable stack
    lassign [chosen_entry $table_path $stack] table chosen
    set kit [dict get $table kit]
    set corner [dict get $table corner]
    set cell [dict get $table cell]
    set index [lsearch -exact [dict get $table entries] $chosen]
    set loads [dict get $table loads_fF]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set committed ""
    foreach record [dict get $chosen loads] {
        if {[dict get $record load_fF] == $load} {
            set committed $record
        }
    }
    if {$committed eq "" || ![llength [dict get $committed runs]]} {
        error "[jetcor::pulsetable::context $table $chosen]: no upset at the middle grid load $load fF to hold"
    }
    set committed [session_runs $committed]

    set folder [folder stack]
    file delete -force $folder
    file mkdir $folder
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    lassign [jetcor::pulse::cell_netlist $kit $cell $folder] text netlist
    set entries [jetcor::pulse::entries $kit $cell $netlist]
    set ours [lindex $entries $index]
    foreach key {bias net diffusion} {
        if {[dict get $ours $key] ne [dict get $chosen $key]} {
            error "$table_path: entry $index of the netlist is [jetcor::pulse::bias_text [dict get $ours bias]] [dict get $ours net] [dict get $ours diffusion], not the table's"
        }
    }
    set wanted [lrepeat [llength $entries] {}]
    lset wanted $index [list $load 1]
    set lines [jetcor::pulse::table_lines $entries $wanted [dict get $table charges_fC] [dict get $table vdd] \
        [dict get $table output] $header [dict get $table onset]]
    set deck [jetcor::pulse::write_deck $folder $kit $corner $cell $text $entries $load $lines]
    set log [jetcor::deck::run $kit $deck]
    set results [jetcor::pulse::parse $log $entries $wanted [dict get $table charges_fC] [dict get $table vdd] $header [dict get $table onset]]
    set fresh [lindex [dict get [lindex $results $index] loads] 0]

    set found [jetcor::pulsetable::differences [one_record $table $chosen $fresh] [one_record $table $chosen $committed]]
    set runs [llength [dict get $fresh runs]]
    set lines [list "[jetcor::pulsetable::context $table $chosen] at $load fF: $runs upsets, onset [jetcor::pulsetable::load_onset $fresh] fC,\
        [expr {[llength $found] ? "[llength $found] differences from the committed table" : "the committed record within [jetcor::pulsetable::bounds_text]"}]"]
    lappend lines {*}[lmap difference $found {string cat "  " $difference}]
    write_lines [folder stack.txt] $lines
    if {[llength $found]} {
        error [join $lines \n]
    }
    return [lindex $lines 0]
}
