namespace eval jetcor::pulse {
    # Shortest window after t0, and how many times one run may double it
    variable window_ps 2000.0
    variable retries 3
    # An output within this of its rail has returned, or rests, in volts
    variable return_volts 0.01
    # Seconds a run and a process start cost, and runs made per entry and load, from the first
    # whole run of the tables on 8 cores; for the order of sessions only
    variable run_cost_s {sky130A 0.15 ihp-sg13g2 0.3}
    variable start_cost_s {sky130A 7.0 ihp-sg13g2 0.2}
    variable runs_per_load 3
}

proc jetcor::pulse::run_folder {kit corner cell} {
    return [file join $jetcor::root build pulse run $kit $corner $cell]
}

proc jetcor::pulse::table_path {folder kit corner cell} {
    return [file join $folder $kit $corner $cell.pulse]
}

# Words of the charge and load lists as the session writes and echoes them
proc jetcor::pulse::charge_words {charges} {
    return [lmap charge $charges {jetcor::strike::number [jetcor::strike::coulombs $charge]}]
}

proc jetcor::pulse::load_words {loads} {
    return [lmap load $loads {jetcor::strike::number [expr {$load * 1e-15}]}]
}

# ENTRIES

# Output, inputs and function of a cell, with its ports checked against the netlist we simulate
proc jetcor::pulse::cell_facts {kit cell netlist} {
    set description [jetcor::cells::get [jetcor::kit::cell_type $kit $cell]]
    set output [dict get $description output]
    set function [dict get $description function]
    set inputs [jetcor::cells::inputs $function]
    set supplies [dict keys [jetcor::kit::get $kit supplies]]
    set ports [dict get $netlist ports]
    foreach port $ports {
        if {$port ni $supplies && $port ne $output && $port ni $inputs} {
            error "$cell: port $port is neither a supply, the output nor an input"
        }
    }
    foreach pin [list $output {*}$inputs] {
        if {$pin ni $ports} {
            error "$cell: the netlist has no port $pin"
        }
    }
    return [dict create output $output function $function inputs $inputs ports $ports]
}

# Every bias with every struck net and diffusion, the output first, in counting order of the bias
proc jetcor::pulse::entries {kit cell netlist} {
    set facts [cell_facts $kit $cell $netlist]
    set output [dict get $facts output]
    set kinds [jetcor::strike::diffusions $netlist $kit [dict get $facts inputs]]
    if {![dict exists $kinds $output]} {
        error "$cell: output $output touches no drain or source"
    }
    set others [lsort [lmap net [dict keys $kinds] {expr {$net eq $output ? [continue] : $net}}]]
    set entries {}
    foreach bias [jetcor::cells::assignments [dict get $facts inputs]] {
        set rest [jetcor::cells::evaluate [dict get $facts function] $bias]
        foreach net [list $output {*}$others] {
            foreach diffusion [dict get $kinds $net] {
                lappend entries [dict create bias $bias rest $rest net $net diffusion $diffusion]
            }
        }
    }
    return $entries
}

# Struck net and diffusion pairs in the order of their first entry
proc jetcor::pulse::pairs {entries} {
    set pairs {}
    foreach entry $entries {
        set pair [list [dict get $entry net] [dict get $entry diffusion]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

proc jetcor::pulse::bias_text {bias} {
    return [join [lmap {pin level} $bias {string cat $pin = $level}] " "]
}

# DECK

# The cell's netlist with one strike source per struck net and diffusion before its .ends
proc jetcor::pulse::struck_netlist {text cell pairs} {
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair net diffusion
        lappend lines [jetcor::strike::source Istrike$index $net $diffusion q$index]
        incr index
    }
    set count [regexp -all -nocase -line {^\s*\.ends\M} $text]
    if {$count != 1} {
        error "$cell: the netlist has $count .ends lines, not one"
    }
    regsub -nocase -line {^(\s*\.ends\M.*)$} $text "[join $lines \n]\n\\1" struck
    return $struck
}

# Control lines of one entry: each load from its smallest, each charge from the largest down until
# the first that does not upset, each run again with a window twice as long while the output has
# not returned, and an upset's width and edges measured
proc jetcor::pulse::entry_lines {index entry pair_index previous loads charges vdd output header} {
    variable window_ps
    variable retries
    variable return_volts
    set rest [expr {[dict get $entry rest] ? $vdd : 0}]
    set half [jetcor::strike::number [expr {$vdd / 2.0}]]
    set extreme [expr {[dict get $entry rest] ? "min" : "max"}]
    set away [expr {[dict get $entry rest] ? "<" : ">"}]
    set lead [expr {[dict get $entry rest] ? "fall=1" : "rise=1"}]
    set trail [expr {[dict get $entry rest] ? "rise=last" : "fall=last"}]
    set node [string tolower $output]
    set t0 [jetcor::strike::number [expr {$jetcor::strike::delay_ps * 1e-12}]]
    set step [jetcor::strike::number [expr {$jetcor::strike::step_ps * 1e-12}]]

    lappend lines "* entry $index: [bias_text [dict get $entry bias]], [dict get $entry net] [dict get $entry diffusion], $output rests at [dict get $entry rest]"
    foreach {pin level} [dict get $entry bias] {
        lappend lines "alterparam in_$pin = [jetcor::strike::number [expr {$level ? $vdd : 0}]]"
    }
    if {$previous ne "" && $previous != $pair_index} {
        lappend lines "alterparam q$previous = 0"
    }
    lappend lines "set window = \"[jetcor::strike::number [expr {$window_ps * 1e-12}]]\""
    lappend lines "foreach load [join [load_words $loads]]"
    lappend lines "alterparam cl = \$load"
    lappend lines "foreach charge [join [charge_words $charges]]"
    lappend lines "alterparam q$pair_index = \$charge"
    lappend lines "reset"
    lappend lines "repeat [expr {$retries + 1}]"
    lappend lines "destroy all"
    lappend lines "let stop = $t0 + \$window"
    lappend lines "tran $step \$&stop 0 $step"
    lappend lines "meas tran extreme $extreme v($node)"
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    lappend lines "let final = v($node)\[count - 1\]"
    lappend lines "let initial = v($node)\[0\]"
    lappend lines "echo \"RUN $index \$load \$charge window=\$window extreme=\$&extreme initial=\$&initial final=\$&final last=\$&last stop=\$&stop\""
    lappend lines "if abs(final - [jetcor::strike::number $rest]) < $return_volts"
    lappend lines "break"
    lappend lines "end"
    lappend lines "let longer = 2 * \$window"
    lappend lines "set window = \"\$&longer\""
    lappend lines "end"
    lappend lines "if abs(final - [jetcor::strike::number $rest]) >= $return_volts"
    lappend lines "echo \"UNSETTLED $index \$load \$charge\""
    lappend lines "quit"
    lappend lines "end"
    lappend lines "if extreme $away $half"
    lappend lines "meas tran lead when v($node)=$half $lead"
    lappend lines "meas tran trail when v($node)=$half $trail"
    lappend lines "echo \"WIDTH $index \$load \$charge lead=\$&lead trail=\$&trail\""
    lappend lines {*}[jetcor::strike::edge_lines $node [dict get $entry rest] \
        [jetcor::strike::edge_levels $header $vdd [dict get $entry rest]] extreme "" "EDGE $index \$load \$charge"]
    lappend lines "else"
    lappend lines "break"
    lappend lines "end"
    lappend lines "end"
    lappend lines "end"
    return $lines
}

proc jetcor::pulse::write_deck {folder kit corner cell text entries loads charges header} {
    file mkdir $folder
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set ports [jetcor::kit::ports $kit $cell]
    set output [dict get [jetcor::cells::get [jetcor::kit::cell_type $kit $cell]] output]
    set pairs [pairs $entries]

    set netlist [file join $folder struck.spice]
    set channel [open $netlist w]
    puts $channel [struck_netlist $text $cell $pairs]
    close $channel

    # supplies at their levels, inputs at parameters that each entry sets
    set sources {}
    set parameters {}
    foreach port $ports {
        set level [jetcor::kit::supply_level $kit $port $vdd]
        if {$level ne ""} {
            lappend sources "V$port $port 0 [jetcor::strike::number $level]"
        } elseif {$port ne $output} {
            lappend sources "V$port $port 0 {in_$port}"
            lappend parameters in_$port=0
        }
    }
    for {set index 0} {$index < [llength $pairs]} {incr index} {
        lappend parameters q$index=0
    }

    set runs {}
    set previous ""
    set index 0
    foreach entry $entries {
        set pair_index [lsearch -exact $pairs [list [dict get $entry net] [dict get $entry diffusion]]]
        lappend runs {*}[entry_lines $index $entry $pair_index $previous $loads $charges $vdd $output $header]
        set previous $pair_index
        incr index
    }

    set text [string map [list \
        {{CELL}} $cell \
        {{CORNER}} $corner \
        {{MODELS}} [jetcor::deck::models $kit $corner $folder] \
        {{NETLIST}} [file normalize $netlist] \
        {{TEMP}} [jetcor::kit::corner $kit $corner temp] \
        {{VDD}} [jetcor::strike::number $vdd] \
        {{LOAD}} [jetcor::strike::number [expr {[lindex $loads 0] * 1e-15}]] \
        {{PARAMETERS}} [join $parameters " "] \
        {{SOURCES}} [join $sources \n] \
        {{PORTS}} [join $ports " "] \
        {{OUTPUT}} $output \
        {{RUNS}} [join $runs \n] \
    ] [jetcor::deck::template pulse.sp]]
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# SESSION OUTPUT

# One run's attempts, each the text after its RUN key, judged: the last time point equals the stop
# time on every attempt, each window twice the one before, and the last attempt returned to the
# rail. Gives the extreme of the last attempt.
proc jetcor::pulse::judge_attempts {context attempts rest_volts} {
    variable retries
    variable return_volts
    jetcor::strike::check_attempts $context [llength $attempts] $retries
    set previous ""
    set number 0
    foreach attempt $attempts {
        incr number
        foreach key {extreme initial final} {
            set $key [jetcor::measure::value $attempt $key "$context, attempt $number"]
        }
        set window [jetcor::strike::attempt_window "$context, attempt $number" $attempt $previous]
        if {abs($initial - $rest_volts) >= $return_volts} {
            error "$context: the output starts at $initial V, not at its resting $rest_volts V"
        }
        set returned [expr {abs($final - $rest_volts) < $return_volts}]
        if {$returned && $number < [llength $attempts]} {
            error "$context, attempt $number: ran again though the output had returned"
        }
        set previous $window
    }
    if {!$returned} {
        error "$context: the output ends at $final V, not within [expr {$return_volts * 1000}] mV of $rest_volts V, after [expr {[llength $attempts] - 1}] longer windows"
    }
    return $extreme
}

# Runs of every entry and load from one session's output. A run upsets where the extreme passes
# VDD/2; its width and both edges must then be measured. A run that does not upset ends its load
# as the break, and every run above it must have upset.
proc jetcor::pulse::parse {log entries loads charges vdd header} {
    set text [jetcor::read_text $log "pulse session output"]
    set load_words [load_words $loads]
    set charge_words [charge_words $charges]
    set half [expr {$vdd / 2.0}]

    set attempts {}
    set widths {}
    set edges {}
    foreach line [split $text \n] {
        if {[regexp {^(RUN|WIDTH|EDGE|UNSETTLED) (\S+) (\S+) (\S+)(.*)$} $line -> kind index load charge rest]} {
            set load_index [lsearch -exact $load_words $load]
            set charge_index [lsearch -exact $charge_words $charge]
            if {![string is integer -strict $index] || $index < 0 || $index >= [llength $entries] || $load_index < 0 || $charge_index < 0} {
                error "$log: garbled line '$line'"
            }
            set key [list $index $load_index $charge_index]
            set context "$log: entry $index, load [lindex $loads $load_index] fF, [lindex $charges $charge_index] fC"
            switch -- $kind {
                RUN { dict lappend attempts $key $rest }
                WIDTH {
                    if {[dict exists $widths $key]} {
                        error "$context: a second width"
                    }
                    dict set widths $key $rest
                }
                EDGE {
                    if {![regexp {^ (lead|trail) (.*)$} $rest -> side values]} {
                        error "$log: garbled line '$line'"
                    }
                    if {[dict exists $edges $key $side]} {
                        error "$context: a second $side edge"
                    }
                    dict set edges $key $side $values
                }
                UNSETTLED {
                    error "$context: the output did not return within [expr {$jetcor::pulse::return_volts * 1000}] mV of its rail after $jetcor::pulse::retries longer windows"
                }
            }
        }
    }

    set results {}
    set index 0
    foreach entry $entries {
        set rest_volts [expr {[dict get $entry rest] ? $vdd : 0.0}]
        set levels [jetcor::strike::edge_levels $header $vdd [dict get $entry rest]]
        set load_results {}
        set load_index 0
        foreach load $loads {
            set judged {}
            set charge_index 0
            foreach charge $charges {
                set key [list $index $load_index $charge_index]
                set context "$log: entry $index ([bias_text [dict get $entry bias]], [dict get $entry net] [dict get $entry diffusion]), load $load fF, $charge fC"
                incr charge_index
                if {![dict exists $attempts $key]} {
                    if {[llength $judged] && ![dict get [lindex $judged end] upset]} {
                        continue
                    }
                    error "$context: no run, and no break above it"
                }
                if {[llength $judged] && ![dict get [lindex $judged end] upset]} {
                    set above [lindex $judged end]
                    error "$context: a run below [dict get $above charge_fC] fC, so the run at [dict get $above charge_fC] fC above the break did not upset"
                }
                set extreme [judge_attempts $context [dict get $attempts $key] $rest_volts]
                set amplitude [expr {[dict get $entry rest] ? $vdd - $extreme : $extreme}]
                set upset [expr {[dict get $entry rest] ? $extreme < $half : $extreme > $half}]
                set run [dict create charge_fC $charge upset $upset amplitude_V [jetcor::strike::volts_text $amplitude] \
                    attempts [llength [dict get $attempts $key]]]
                if {$upset} {
                    if {![dict exists $widths $key]} {
                        error "$context: the output passed VDD/2 and no width was measured"
                    }
                    set lead [jetcor::measure::value [dict get $widths $key] lead $context]
                    set trail [jetcor::measure::value [dict get $widths $key] trail $context]
                    if {$trail <= $lead} {
                        error "$context: the pulse ends at $trail s, not after it begins at $lead s"
                    }
                    dict set run width_ps [jetcor::strike::time_text [expr {($trail - $lead) * 1e12}]]
                    foreach side {lead trail} {
                        if {![dict exists $edges $key $side]} {
                            error "$context: the output passed VDD/2 and its $side edge was not measured"
                        }
                        set transition [jetcor::strike::transition $context [dict get $edges $key $side] $levels $side \
                            [dict get $entry rest] $extreme $half [set $side]]
                        dict set run ${side}_transition_ps [jetcor::strike::time_text $transition]
                    }
                } elseif {[dict exists $widths $key] || [dict exists $edges $key]} {
                    error "$context: a width or an edge where the output did not pass VDD/2"
                }
                lappend judged $run
            }
            set runs {}
            set break {}
            foreach run $judged {
                set upset [dict get $run upset]
                if {$upset} {
                    lappend runs [dict create charge_fC [dict get $run charge_fC] width_ps [dict get $run width_ps] \
                        lead_transition_ps [dict get $run lead_transition_ps] trail_transition_ps [dict get $run trail_transition_ps] \
                        amplitude_V [dict get $run amplitude_V] attempts [dict get $run attempts]]
                } else {
                    set break [dict create charge_fC [dict get $run charge_fC] amplitude_V [dict get $run amplitude_V] \
                        attempts [dict get $run attempts]]
                }
            }
            lappend load_results [dict create load_fF $load runs $runs break $break]
            incr load_index
        }
        set first [lindex $load_results 0]
        set sensitive [expr {[llength [dict get $first runs]] > 0}]
        lappend results [dict merge $entry [dict create sensitive $sensitive loads $load_results]]
        incr index
    }
    return $results
}

# Stated inputs of the widths and edges: the kit's slew thresholds and the files' resolution
proc jetcor::pulse::edge_inputs {header} {
    set thresholds [dict map {key value} [dict filter [dict get $header thresholds] key slew_*] {format %g $value}]
    return [dict create slew_thresholds_pct [lsort -stride 2 $thresholds] \
        time_resolution_ps $jetcor::strike::time_resolution_ps amplitude_resolution_V $jetcor::strike::amplitude_resolution_V]
}

# Runs made, runs of more than one attempt, and listed charges below a break that were not run
proc jetcor::pulse::counts {table} {
    set made 0
    set again 0
    set skipped 0
    set listed [llength [dict get $table charges_fC]]
    foreach entry [dict get $table entries] {
        foreach load [dict get $entry loads] {
            set runs [dict get $load runs]
            if {[dict size [dict get $load break]]} {
                lappend runs [dict get $load break]
            }
            incr made [llength $runs]
            incr skipped [expr {$listed - [llength $runs]}]
            foreach run $runs {
                if {[dict get $run attempts] > 1} {
                    incr again
                }
            }
        }
    }
    return [dict create made $made again $again skipped $skipped]
}

# CHARACTERISATION

# The text of the netlist we simulate of a cell, and its dict as read back from a copy in a folder
proc jetcor::pulse::cell_netlist {kit cell folder} {
    lassign [jetcor::pathdeck::cell_netlist $kit $cell] text source
    file mkdir $folder
    set path [file join $folder cell.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [list $text [jetcor::netlist::read_netlist $path]]
}

proc jetcor::pulse::session_cost {kit cell loads} {
    variable run_cost_s
    variable start_cost_s
    variable runs_per_load
    lassign [cell_netlist $kit $cell [file join $jetcor::root build pulse cost $kit $cell]] text netlist
    set entries [entries $kit $cell $netlist]
    return [expr {[dict get $start_cost_s $kit] + [llength $entries] * [llength $loads] * $runs_per_load * [dict get $run_cost_s $kit]}]
}

# Make targets of the pulse tables of cell types at kits and corners, longest session first
proc jetcor::pulse::order {kit_corners types} {
    set costs {}
    foreach {kit corner} $kit_corners {
        set cells [lmap type $types {jetcor::kit::cell_name $kit $type}]
        set header [jetcor::libhead::read $kit $corner $cells]
        foreach cell $cells {
            set loads [dict get [jetcor::libhead::grid $header $cell] load_fF]
            lappend costs [list pulse-cell/$kit/$corner/$cell [session_cost $kit $cell $loads]]
        }
    }
    return [lmap pair [lsort -real -decreasing -index 1 $costs] {lindex $pair 0}]
}

# One cell's pulse table at one corner in one ngspice session; a cell that fails writes no table
proc jetcor::pulse::characterise {kit corner cell models} {
    set started [clock milliseconds]
    set path [table_path $models $kit $corner $cell]
    file delete $path
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set loads [dict get [jetcor::libhead::grid $header $cell] load_fF]
    set charges $jetcor::strike::charges_fC
    set vdd [jetcor::kit::corner $kit $corner vdd]

    set folder [run_folder $kit $corner $cell]
    file delete -force $folder
    file mkdir $folder
    lassign [cell_netlist $kit $cell $folder] text netlist
    set entries [entries $kit $cell $netlist]

    set deck [write_deck $folder $kit $corner $cell $text $entries $loads $charges $header]
    set log [jetcor::deck::run $kit $deck]
    set results [parse $log $entries $loads $charges $vdd $header]

    set table [dict create \
        format $jetcor::pulsetable::format \
        generator "jetcor pulse from ngspice runs (make pulse)" \
        kit $kit library [jetcor::kit::get $kit library] corner $corner cell $cell \
        type [jetcor::kit::cell_type $kit $cell] vdd $vdd temp [jetcor::kit::corner $kit $corner temp] \
        output [dict get [cell_facts $kit $cell $netlist] output] \
        strike [jetcor::strike::inputs] edges [edge_inputs $header] \
        window [dict create window_ps $jetcor::pulse::window_ps retries $jetcor::pulse::retries return_V $jetcor::pulse::return_volts] \
        charges_fC $charges loads_fF $loads entries $results]
    dict set table runs [counts $table]
    jetcor::pulsetable::write $path $table

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open [file join $folder facts.txt] w]
    puts $channel [list kit $kit corner $corner cell $cell session_s [format %.1f $seconds] {*}[dict get $table runs]]
    close $channel
    return $path
}
