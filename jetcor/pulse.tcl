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
    variable runs_per_load 12
    # Onset of each load to 1% of its break or Q_s/20, whichever is smaller, in at most this many
    # steps, and the charges added above it
    variable tolerance_pct 1.0
    variable bisection_steps 24
    variable added 4
    variable intervals 2
    # Charges just above each onset, at 1, 2 and 4% over it, where the width rises steepest
    variable near 3
}

proc jetcor::pulse::run_folder {kit corner cell} {
    return [file join $jetcor::root build pulse run $kit $corner $cell]
}

proc jetcor::pulse::table_path {folder kit corner cell} {
    return [file join $folder $kit $corner $cell.pulse]
}

# Words of the charge and load lists as the session writes and echoes them
proc jetcor::pulse::charge_words {charges} {
    return [lmap charge $charges {jetcor::strike::coulombs $charge; jetcor::strike::number $charge}]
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

# Control lines of one run at the charge in fC of the control variable charge: again with a window
# twice as long while the output has not returned, an upset's width and edges measured, and the
# control variable crossed set to 1 where it upset. Every echo carries the run's tag.
proc jetcor::pulse::run_lines {tag entry pair_index vdd output header} {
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
    set key "$tag \$load \$charge"

    lappend lines "let coulombs = \$charge * 1e-15"
    lappend lines "alterparam q$pair_index = \$&coulombs"
    lappend lines "reset"
    lappend lines "set window = \"[jetcor::strike::number [expr {$window_ps * 1e-12}]]\""
    lappend lines "repeat [expr {$retries + 1}]"
    lappend lines "destroy all"
    lappend lines "let stop = $t0 + \$window"
    lappend lines "tran $step \$&stop 0 $step"
    lappend lines "meas tran extreme $extreme v($node)"
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    lappend lines "let final = v($node)\[count - 1\]"
    lappend lines "let initial = v($node)\[0\]"
    lappend lines "echo \"RUN $key window=\$window extreme=\$&extreme initial=\$&initial final=\$&final last=\$&last stop=\$&stop\""
    lappend lines "if abs(final - [jetcor::strike::number $rest]) < $return_volts"
    lappend lines "break"
    lappend lines "end"
    lappend lines "let longer = 2 * \$window"
    lappend lines "set window = \"\$&longer\""
    lappend lines "end"
    lappend lines "if abs(final - [jetcor::strike::number $rest]) >= $return_volts"
    lappend lines "echo \"UNSETTLED $key\""
    lappend lines "quit"
    lappend lines "end"
    lappend lines "set crossed = \"0\""
    lappend lines "if extreme $away $half"
    lappend lines "set crossed = \"1\""
    lappend lines "meas tran lead when v($node)=$half $lead"
    lappend lines "meas tran trail when v($node)=$half $trail"
    lappend lines "echo \"WIDTH $key lead=\$&lead trail=\$&trail\""
    lappend lines {*}[jetcor::strike::edge_lines $node [dict get $entry rest] \
        [jetcor::strike::edge_levels $header $vdd [dict get $entry rest]] extreme "" "EDGE $key"]
    lappend lines "end"
    return $lines
}

# Control lines that set an entry's bias and strike its pair, the previous pair's charge cleared
proc jetcor::pulse::bias_lines {entry pair_index previous vdd} {
    foreach {pin level} [dict get $entry bias] {
        lappend lines "alterparam in_$pin = [jetcor::strike::number [expr {$level ? $vdd : 0}]]"
    }
    if {$previous ne "" && $previous != $pair_index} {
        lappend lines "alterparam q$previous = 0"
    }
    return $lines
}

# Control lines of one entry at each of its loads from the smallest: the listed charges from the
# largest down until the first that does not upset; then the onset bisected between that break
# and the last listed upset until the two ends lie within the tolerance, at most a count of
# steps; then the added charges, a few just above the onset and the rest geometric in each of the
# first listed intervals above it, since widths still rise steeply up to about twice the onset
proc jetcor::pulse::entry_lines {index entry pair_index previous loads charges vdd output header onset_inputs} {
    set added [dict get $onset_inputs added]
    set parts {}
    for {set part 1} {$part <= $added} {incr part} {
        lappend parts $part
    }
    set run [list $entry $pair_index $vdd $output $header]

    lappend lines "* entry $index: [bias_text [dict get $entry bias]], [dict get $entry net] [dict get $entry diffusion], $output rests at [dict get $entry rest]"
    lappend lines {*}[bias_lines $entry $pair_index $previous $vdd]
    lappend lines "foreach load [join [load_words $loads]]"
    lappend lines "alterparam cl = \$load"
    lappend lines "set upset_least = \"0\"" "set upset_prior = \"0\"" "set upset_third = \"0\"" "set broke = \"0\""

    # listed charges
    lappend lines "foreach charge [join [charge_words $charges]]"
    lappend lines {*}[run_lines "LISTED $index" {*}$run]
    lappend lines "if \$crossed = 1" "set upset_third = \"\$upset_prior\"" "set upset_prior = \"\$upset_least\"" "set upset_least = \"\$charge\""
    lappend lines "else" "set broke = \"\$charge\"" "break" "end"
    lappend lines "end"

    # bisection of the onset. Each run destroys the plots and the vectors made in them, so the
    # bracket lives in control variables and each step makes its vectors again.
    lappend lines "if \$broke > 0" "if \$upset_least > 0"
    lappend lines "set low = \"\$broke\"" "set high = \"\$upset_least\""
    set twentieth [jetcor::strike::number [expr {[dict get $onset_inputs qs_fC] / 20.0}]]
    lappend lines "repeat [dict get $onset_inputs steps]"
    lappend lines "let tolerance = [jetcor::strike::number [expr {[dict get $onset_inputs tolerance_pct] / 100.0}]] * \$low"
    lappend lines "if tolerance > $twentieth" "let tolerance = $twentieth" "end"
    lappend lines "let gap = \$high - \$low"
    lappend lines "if gap > tolerance"
    lappend lines "let middle = (\$low + \$high) / 2"
    lappend lines "set charge = \"\$&middle\""
    lappend lines {*}[run_lines "BISECTION $index" {*}$run]
    lappend lines "if \$crossed = 1" "set high = \"\$charge\"" "else" "set low = \"\$charge\"" "end"
    lappend lines "end"
    lappend lines "end"

    # added charges above the onset, in each of the listed intervals above it
    lappend lines "let onset = \$high" "let listed = \$upset_least"
    lappend lines "if onset < listed" "set next = \"\$upset_least\"" "set after = \"\$upset_prior\""
    lappend lines "else" "set next = \"\$upset_prior\"" "set after = \"\$upset_third\"" "end"
    if {[dict get $onset_inputs near]} {
        lappend lines "foreach ratio [join [near_ratios $onset_inputs]]"
        lappend lines "let added = \$high * \$ratio"
        lappend lines "if added < [charge_words [list [lindex $charges 0]]]"
        lappend lines "set charge = \"\$&added\""
        lappend lines {*}[run_lines "ADDED $index" {*}$run]
        lappend lines "end"
        lappend lines "end"
    }
    lappend lines "set from = \"\$high\""
    foreach to [lrange {next after} 0 [dict get $onset_inputs intervals]-1] {
        lappend lines "if \$$to > 0"
        lappend lines "foreach part [join $parts]"
        lappend lines "let added = \$from * exp(\$part * ln(\$$to / \$from) / [expr {$added + 1}])"
        lappend lines "set charge = \"\$&added\""
        lappend lines {*}[run_lines "ADDED $index" {*}$run]
        lappend lines "end"
        lappend lines "set from = \"\$$to\""
        lappend lines "end"
    }
    lappend lines "end" "end"
    lappend lines "end"
    return $lines
}

# Control lines of held-out points, each one run at its entry, load and charge
proc jetcor::pulse::point_lines {points entries pairs vdd output header} {
    set previous ""
    set number 0
    foreach point $points {
        set entry [lindex $entries [dict get $point entry]]
        set pair_index [lsearch -exact $pairs [list [dict get $entry net] [dict get $entry diffusion]]]
        lappend lines "* held-out point $number: entry [dict get $point entry], [dict get $point load_fF] fF, [dict get $point charge_fC] fC"
        lappend lines {*}[bias_lines $entry $pair_index $previous $vdd]
        lappend lines "set load = \"[load_words [list [dict get $point load_fF]]]\""
        lappend lines "alterparam cl = \$load"
        lappend lines "set charge = \"[charge_words [list [dict get $point charge_fC]]]\""
        lappend lines {*}[run_lines "POINT $number" $entry $pair_index $vdd $output $header]
        set previous $pair_index
        incr number
    }
    return $lines
}

# Control lines of a table session: each entry at each of its loads, a list of load and grid
# flag pairs, with its listed charges, bisection and added charges. Entries left out have no
# loads.
proc jetcor::pulse::table_lines {entries loads charges vdd output header onset_inputs} {
    set pairs [pairs $entries]
    set lines {}
    set previous ""
    set index 0
    foreach entry $entries entry_loads $loads {
        if {[llength $entry_loads]} {
            set pair_index [lsearch -exact $pairs [list [dict get $entry net] [dict get $entry diffusion]]]
            lappend lines {*}[entry_lines $index $entry $pair_index $previous [dict keys $entry_loads] $charges $vdd $output $header $onset_inputs]
            set previous $pair_index
        }
        incr index
    }
    return $lines
}

# A deck of the cell with a strike source on every struck pair of its entries and the control
# lines given, written into its own folder
proc jetcor::pulse::write_deck {folder kit corner cell text entries load_fF lines} {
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

    set text [string map [list \
        {{CELL}} $cell \
        {{CORNER}} $corner \
        {{MODELS}} [jetcor::deck::models $kit $corner $folder] \
        {{NETLIST}} [file normalize $netlist] \
        {{TEMP}} [jetcor::kit::corner $kit $corner temp] \
        {{VDD}} [jetcor::strike::number $vdd] \
        {{LOAD}} [jetcor::strike::number [expr {$load_fF * 1e-15}]] \
        {{PARAMETERS}} [join $parameters " "] \
        {{SOURCES}} [join $sources \n] \
        {{PORTS}} [join $ports " "] \
        {{OUTPUT}} $output \
        {{RUNS}} [join $lines \n] \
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
        # The deck judges the return on the full value and prints six digits, so a final level
        # within half a printed digit of the limit stands as the deck judged it
        set resolution [expr {$final == 0 ? 0.0 : 0.5 * 10 ** (floor(log10(abs($final))) - 5)}]
        set away [expr {abs($final - $rest_volts)}]
        if {$away < $return_volts - $resolution && $number < [llength $attempts]} {
            error "$context, attempt $number: ran again though the output had returned"
        }
        set previous $window
    }
    if {$away >= $return_volts + $resolution} {
        error "$context: the output ends at $final V, not within [expr {$return_volts * 1000}] mV of $rest_volts V, after [expr {[llength $attempts] - 1}] longer windows"
    }
    return $extreme
}

# Every run of a session's output by its tag, index, load and charge words: the charges of each
# tag, index and load in the order run, and each run's attempts, width and edges
proc jetcor::pulse::collect {log} {
    set text [jetcor::read_text $log "pulse session output"]
    set order {}
    set facts {}
    set last ""
    foreach line [split $text \n] {
        if {![regexp {^(RUN|WIDTH|EDGE|UNSETTLED)\M} $line]} {
            continue
        }
        if {![regexp {^(RUN|WIDTH|EDGE|UNSETTLED) (LISTED|BISECTION|ADDED|POINT|BOUNDARY) (\S+) (\S+) (\S+)(.*)$} $line -> kind tag index load charge rest]
            || ![string is integer -strict $index] || ![string is double -strict $load] || ![string is double -strict $charge]} {
            error "$log: garbled line '$line'"
        }
        set key [list $tag $index $load $charge]
        set context "$log: [string tolower $tag] run of entry or point $index at $load F, $charge fC"
        switch -- $kind {
            RUN {
                if {$key ne $last} {
                    if {[dict exists $facts $key]} {
                        error "$context: a second run"
                    }
                    dict lappend order [list $tag $index $load] $charge
                    dict set facts $key [dict create attempts {}]
                    set last $key
                }
                dict set facts $key attempts [concat [dict get $facts $key attempts] [list $rest]]
            }
            WIDTH {
                if {$key ne $last} {
                    error "$context: a width of no run"
                }
                if {[dict exists $facts $key width]} {
                    error "$context: a second width"
                }
                dict set facts $key width $rest
            }
            EDGE {
                if {$key ne $last || ![regexp {^ (lead|trail) (.*)$} $rest -> side values]} {
                    error "$log: garbled line '$line'"
                }
                if {[dict exists $facts $key edges $side]} {
                    error "$context: a second $side edge"
                }
                dict set facts $key edges $side $values
            }
            UNSETTLED {
                error "$context: the output did not return within [expr {$jetcor::pulse::return_volts * 1000}] mV of its rail after $jetcor::pulse::retries longer windows"
            }
        }
    }
    return [dict create order $order facts $facts used {}]
}

# One run judged from the collected facts: its charge, whether it upset, its amplitude and
# attempts, and an upset's width and both edge transitions
proc jetcor::pulse::run_result {collected key context entry vdd header kind} {
    if {![dict exists $collected facts $key]} {
        error "$context: no run"
    }
    set fact [dict get $collected facts $key]
    set rest_volts [expr {[dict get $entry rest] ? $vdd : 0.0}]
    set half [expr {$vdd / 2.0}]
    set extreme [judge_attempts $context [dict get $fact attempts] $rest_volts]
    set amplitude [expr {[dict get $entry rest] ? $vdd - $extreme : $extreme}]
    set upset [expr {[dict get $entry rest] ? $extreme < $half : $extreme > $half}]
    set run [dict create charge_fC [lindex $key 3] upset $upset amplitude_V [jetcor::strike::volts_text $amplitude] \
        attempts [llength [dict get $fact attempts]] kind $kind]
    if {!$upset} {
        if {[dict exists $fact width] || [dict exists $fact edges]} {
            error "$context: a width or an edge where the output did not pass VDD/2"
        }
        return $run
    }
    if {![dict exists $fact width]} {
        error "$context: the output passed VDD/2 and no width was measured"
    }
    set lead [jetcor::measure::value [dict get $fact width] lead $context]
    set trail [jetcor::measure::value [dict get $fact width] trail $context]
    if {$trail <= $lead} {
        error "$context: the pulse ends at $trail s, not after it begins at $lead s"
    }
    dict set run width_ps [jetcor::strike::time_text [expr {($trail - $lead) * 1e12}]]
    set levels [jetcor::strike::edge_levels $header $vdd [dict get $entry rest]]
    foreach side {lead trail} {
        if {![dict exists $fact edges $side]} {
            error "$context: the output passed VDD/2 and its $side edge was not measured"
        }
        set transition [jetcor::strike::transition $context [dict get $fact edges $side] $levels $side \
            [dict get $entry rest] $extreme $half [set $side]]
        dict set run ${side}_transition_ps [jetcor::strike::time_text $transition]
    }
    return $run
}

# Charge words a tag ran at one index and load, in order
proc jetcor::pulse::ran {collected tag index load_word} {
    set key [list $tag $index $load_word]
    return [expr {[dict exists $collected order $key] ? [dict get $collected order $key] : {}}]
}

# A deck's charge word against the charge the method needs there, within the deck's six digits
proc jetcor::pulse::same_charge {context word expected} {
    if {abs($word - $expected) > 1e-5 * $expected} {
        error "$context: charge $word fC, where the method needs [format %.6g $expected] fC"
    }
}

# One entry's record at one load: the listed charges from the largest down to the break, the
# bisection replayed against the deck's verdicts, and the added charges, each run where the
# method puts it
proc jetcor::pulse::load_record {collected index entry load grid charges vdd header onset_inputs log} {
    set load_word [load_words [list $load]]
    set context "$log: entry $index ([bias_text [dict get $entry bias]], [dict get $entry net] [dict get $entry diffusion]), load $load fF"
    set judged {}
    set made 0

    # listed charges
    set listed_words [ran $collected LISTED $index $load_word]
    set words [charge_words $charges]
    if {[llength $listed_words] > [llength $words] || $listed_words ne [lrange $words 0 [llength $listed_words]-1]} {
        error "$context: listed runs at {$listed_words} fC, where the list runs {$words} fC"
    }
    set break {}
    set upsets {}
    foreach word $listed_words {
        set run [run_result $collected [list LISTED $index $load_word $word] "$context, $word fC" $entry $vdd $header listed]
        incr made
        if {[dict size $break]} {
            error "$context: a run at $word fC below the break at [dict get $break charge_fC] fC"
        }
        if {[dict get $run upset]} {
            lappend upsets $run
        } else {
            set break $run
        }
    }
    if {![dict size $break] && [llength $listed_words] < [llength $words]} {
        error "$context: runs end at [lindex $listed_words end] fC with no break"
    }
    set record [dict create load_fF $load grid $grid boundary 0 runs {} break {} bisection {} made 0]
    set bisection_words [ran $collected BISECTION $index $load_word]
    set added_words [ran $collected ADDED $index $load_word]
    if {![dict size $break] || ![llength $upsets]} {
        if {[llength $bisection_words] || [llength $added_words]} {
            error "$context: a bisection or added charges with no onset to find"
        }
        dict set record runs [lmap run $upsets {strip $run}]
        if {[dict size $break]} {
            dict set record break [strip $break]
        }
        dict set record made $made
        return $record
    }

    # bisection replayed
    set low [dict get $break charge_fC]
    set high [dict get [lindex $upsets end] charge_fC]
    dict set record bisection [dict create low_fC $low high_fC $high runs 0]
    set step 0
    while {$step < [dict get $onset_inputs steps]} {
        set tolerance [expr {min([dict get $onset_inputs tolerance_pct] / 100.0 * $low, [dict get $onset_inputs qs_fC] / 20.0)}]
        if {$high - $low <= $tolerance} {
            break
        }
        if {$step >= [llength $bisection_words]} {
            error "$context: the bisection ends at $low and $high fC, [format %.6g [expr {$high - $low}]] fC apart, more than [format %.6g $tolerance] fC"
        }
        set word [lindex $bisection_words $step]
        same_charge "$context, bisection step [expr {$step + 1}]" $word [expr {($low + $high) / 2.0}]
        set run [run_result $collected [list BISECTION $index $load_word $word] "$context, $word fC" $entry $vdd $header bisection]
        incr made
        if {[dict get $run upset]} {
            set high $word
            lappend upsets $run
        } else {
            set low $word
            set break $run
        }
        incr step
    }
    if {$step != [llength $bisection_words]} {
        error "$context: [llength $bisection_words] bisection runs, where the bracket needs $step"
    }
    set tolerance [expr {min([dict get $onset_inputs tolerance_pct] / 100.0 * $low, [dict get $onset_inputs qs_fC] / 20.0)}]
    if {$high - $low > $tolerance} {
        error "$context: the bisection ends after its bound of $step steps at $low and $high fC, more than [format %.6g $tolerance] fC apart"
    }
    dict set record bisection runs $step

    # added charges
    set expected [added_charges $charges $high $onset_inputs]
    if {[llength $added_words] != [llength $expected]} {
        error "$context: [llength $added_words] added charges, where the onset $high fC needs [llength $expected]"
    }
    set part 0
    foreach word $added_words charge $expected {
        incr part
        same_charge "$context, added charge $part" $word $charge
        set run [run_result $collected [list ADDED $index $load_word $word] "$context, $word fC" $entry $vdd $header added]
        incr made
        if {![dict get $run upset]} {
            error "$context: the added charge $word fC above the onset $high fC did not upset"
        }
        if {[lsearch -exact -real [lmap kept $upsets {dict get $kept charge_fC}] $word] < 0} {
            lappend upsets $run
        }
    }
    set sorted [lsort -real -decreasing -index 0 [lmap run $upsets {list [dict get $run charge_fC] $run}]]
    dict set record runs [lmap pair $sorted {strip [lindex $pair 1]}]
    dict set record break [strip $break]
    dict set record made $made
    return $record
}

# Added charges that a record keeps: a charge that lands on a run the record already has, to the
# deck's six digits, is run but kept once. A bisection middle can land on one, as 31.25 fC times
# 1.04 lands on the middle 32.5 fC between 30 and 35 fC.
proc jetcor::pulse::kept_added {expected others} {
    set kept {}
    foreach charge $expected {
        set found 0
        foreach other [concat $others $kept] {
            if {[jetcor::strike::number $charge] == [jetcor::strike::number $other]} {
                set found 1
            }
        }
        if {!$found} {
            lappend kept $charge
        }
    }
    return $kept
}

# Shares of the onset at which the charges just above it are run: 1, 2, 4% and so on over it
proc jetcor::pulse::near_ratios {onset_inputs} {
    set ratios {}
    for {set part 0} {$part < [dict get $onset_inputs near]} {incr part} {
        lappend ratios [jetcor::strike::number [expr {1 + 0.01 * (1 << $part)}]]
    }
    return $ratios
}

# Charges the method adds above an onset: those just above it below the largest listed charge,
# then a count geometric in each of the first listed intervals above it, the first from the onset
# to the next listed charge
proc jetcor::pulse::added_charges {charges onset onset_inputs} {
    set count [dict get $onset_inputs added]
    set result {}
    foreach ratio [near_ratios $onset_inputs] {
        if {$onset * $ratio < [lindex $charges 0]} {
            lappend result [expr {$onset * $ratio}]
        }
    }
    set from $onset
    for {set interval 0} {$interval < [dict get $onset_inputs intervals]} {incr interval} {
        set to [jetcor::pulsetable::next_listed $charges $from]
        if {$to eq ""} {
            break
        }
        for {set part 1} {$part <= $count} {incr part} {
            lappend result [expr {$from * exp($part * log($to / double($from)) / ($count + 1))}]
        }
        set from $to
    }
    return $result
}

# A run as the table keeps it
proc jetcor::pulse::strip {run} {
    if {[dict get $run upset]} {
        return [dict remove $run upset]
    }
    return [dict create charge_fC [dict get $run charge_fC] amplitude_V [dict get $run amplitude_V] \
        attempts [dict get $run attempts] kind [dict get $run kind]]
}

# Records of every entry at its loads from one table session. Loads is a list of each entry's
# loads with 1 for a grid load and 0 for an added one.
proc jetcor::pulse::parse {log entries loads charges vdd header onset_inputs} {
    set collected [collect $log]
    set results {}
    set index 0
    set consumed 0
    foreach entry $entries entry_loads $loads {
        set records {}
        foreach {load grid} $entry_loads {
            set record [load_record $collected $index $entry $load $grid $charges $vdd $header $onset_inputs $log]
            incr consumed [dict get $record made]
            lappend records $record
        }
        set sensitive [expr {[llength $records] && [llength [dict get [lindex $records 0] runs]] > 0}]
        lappend results [dict merge $entry [dict create sensitive $sensitive loads $records knots {}]]
        incr index
    }
    if {$consumed != [dict size [dict get $collected facts]]} {
        error "$log: [dict size [dict get $collected facts]] runs, of which the entries and loads take $consumed"
    }
    return $results
}

# Held-out points' runs from one session: each point's upset and width; for runs at added
# charges (runs 1) every quantity of an upset; for checks (runs 2) every quantity where it upset
proc jetcor::pulse::parse_points {log points entries vdd header {runs 0}} {
    set collected [collect $log]
    set results {}
    set number 0
    foreach point $points {
        set entry [lindex $entries [dict get $point entry]]
        set key [list POINT $number [load_words [list [dict get $point load_fF]]] [charge_words [list [dict get $point charge_fC]]]]
        set context "$log: [lindex {{held-out point} {added run} check} $runs] $number"
        set run [run_result $collected $key $context $entry $vdd $header repair]
        if {$runs == 1} {
            if {![dict get $run upset]} {
                error "$context: the added charge [dict get $point charge_fC] fC above the onset did not upset"
            }
            lappend results [dict merge $point [dict remove $run charge_fC kind]]
        } elseif {$runs == 2 && [dict get $run upset]} {
            lappend results [dict merge $point [dict remove $run charge_fC kind]]
        } else {
            lappend results [dict merge $point [dict create upset [dict get $run upset] \
                width_ps [expr {[dict get $run upset] ? [dict get $run width_ps] : "0.00"}]]]
        }
        incr number
    }
    if {$number != [dict size [dict get $collected facts]]} {
        error "$log: [dict size [dict get $collected facts]] runs for $number points"
    }
    return $results
}

# Stated inputs of the widths and edges: the kit's slew thresholds and the files' resolution
proc jetcor::pulse::edge_inputs {header} {
    set thresholds [dict map {key value} [dict filter [dict get $header thresholds] key slew_*] {format %g $value}]
    return [dict create slew_thresholds_pct [lsort -stride 2 $thresholds] \
        time_resolution_ps $jetcor::strike::time_resolution_ps amplitude_resolution_V $jetcor::strike::amplitude_resolution_V]
}

# Runs made, checks among them, kept runs of more than one attempt, and listed charges below a
# break that were not run. A break found by the bisection started from the listed break, which
# was run.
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
            incr made [dict get $load made]
            set ran [expr {[dict size [dict get $load break]] > 0}]
            foreach run [dict get $load runs] {
                if {[dict get $run kind] eq "listed"} {
                    incr ran
                }
            }
            incr skipped [expr {$listed - $ran}]
            foreach run $runs {
                if {[dict get $run attempts] > 1} {
                    incr again
                }
            }
        }
    }
    incr made [llength [dict get $table checks]]
    foreach entry [dict get $table entries] {
        foreach knot [dict get $entry knots] {
            incr made [llength [dict get $knot runs]]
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

# Stated inputs of each load's onset: Q_s of the kit, the bisection's tolerance as a share of the
# break, its bound on steps, the charges just above the onset and the added charges in each listed
# interval above it
proc jetcor::pulse::onset_inputs {kit} {
    variable tolerance_pct
    variable bisection_steps
    variable added
    variable intervals
    variable near
    return [dict create qs_fC [jetcor::kit::get $kit qs_fC] tolerance_pct $tolerance_pct steps $bisection_steps \
        near $near added $added intervals $intervals]
}

# Held-out points, or runs at added charges, in a session of their own in a folder of the run.
# Runs keep every measured quantity and must upset.
proc jetcor::pulse::run_points {table points folder kit corner cell text entries header {runs 0}} {
    if {![llength $points]} {
        return {}
    }
    set vdd [dict get $table vdd]
    set lines [point_lines $points $entries [pairs $entries] $vdd [dict get $table output] $header]
    set deck [write_deck $folder $kit $corner $cell $text $entries [lindex [dict get $table loads_fF] 0] $lines]
    set log [jetcor::deck::run $kit $deck]
    return [parse_points $log $points $entries $vdd $header $runs]
}

# A repair round in sessions of its own: the loads of the plan added to their entries with their
# onsets, charges and boundaries, the runs of the plan at their records' loads, kept as repair
# runs and checked beside, and last rounds of probes in the intervals that the added loads made.
# The records stay in load order and the runs from the largest charge down.
proc jetcor::pulse::repair {table plan round folder context} {
    set additions {}
    foreach step $plan {
        if {[dict get $step by] eq "load"} {
            lappend additions [list [dict get $step entry] [dict get $step load_fF]]
        }
    }
    set table [jetcor::pulseloads::add_loads $table $additions repair $round $folder $context]

    # runs at added charges
    set runs {}
    foreach step $plan {
        if {[dict get $step by] eq "charge"} {
            foreach run [dict get $step runs] {
                lappend runs [dict merge $run [dict create entry [dict get $step entry]]]
            }
        }
    }
    set done [run_points $table $runs [file join $folder charges] [dict get $context kit] [dict get $context corner] \
        [dict get $context cell] [dict get $context text] [dict get $context entries] [dict get $context header] 1]

    set merged {}
    set index 0
    foreach entry [dict get $table entries] {
        set records {}
        foreach record [dict get $entry loads] {
            foreach run $done {
                if {[dict get $run entry] == $index && [dict get $run load_fF] == [dict get $record load_fF]} {
                    set kept [dict remove $run entry load_fF upset]
                    dict set kept kind repair
                    dict set record runs [lsort -real -decreasing -index 0 [lmap item [concat [dict get $record runs] [list $kept]] {list [dict get $item charge_fC] $item}]]
                    dict set record runs [lmap pair [dict get $record runs] {lindex $pair 1}]
                    dict incr record made
                }
            }
            lappend records $record
        }
        lappend merged [dict replace $entry loads $records]
        incr index
    }
    set table [dict replace $table entries $merged]
    set table [jetcor::pulsecharges::refine $table [file join $folder charges checks] $context]

    # probes beside the added loads
    return [jetcor::pulseloads::probe $table $folder $context]
}

# One cell's pulse table at one corner: the table session at the grid loads, the boundary loads of
# intervals left open and rounds of probes between the loads, then the rest that finish makes.
# Each session runs in its own folder of the cell's run folder, one after the other. A cell that
# fails writes no table; a cell whose points or cases still miss writes its table, which no
# transient analysis reads.
proc jetcor::pulse::characterise {kit corner cell models} {
    set started [clock milliseconds]
    set path [table_path $models $kit $corner $cell]
    file delete $path
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set loads [dict get [jetcor::libhead::grid $header $cell] load_fF]
    set charges $jetcor::strike::charges_fC
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set onset [onset_inputs $kit]

    set folder [run_folder $kit $corner $cell]
    file delete -force $folder
    file mkdir $folder
    lassign [cell_netlist $kit $cell $folder] text netlist
    set entries [entries $kit $cell $netlist]
    set output [dict get [cell_facts $kit $cell $netlist] output]
    set context [jetcor::pulseloads::context $kit $corner $cell $text $entries $header [lindex $loads 0]]

    # table session
    set grid {}
    foreach load $loads {
        dict set grid $load 1
    }
    set all [lrepeat [llength $entries] $grid]
    set lines [table_lines $entries $all $charges $vdd $output $header $onset]
    set deck [write_deck [file join $folder table] $kit $corner $cell $text $entries [lindex $loads 0] $lines]
    set log [jetcor::deck::run $kit $deck]
    set results [parse $log $entries $all $charges $vdd $header $onset]

    set table [dict create \
        format $jetcor::pulsetable::format \
        generator "jetcor pulse from ngspice runs (make pulse)" \
        kit $kit library [jetcor::kit::get $kit library] corner $corner cell $cell \
        type [jetcor::kit::cell_type $kit $cell] vdd $vdd temp [jetcor::kit::corner $kit $corner temp] \
        output $output strike [jetcor::strike::inputs] edges [edge_inputs $header] \
        window [dict create window_ps $jetcor::pulse::window_ps retries $jetcor::pulse::retries return_V $jetcor::pulse::return_volts] \
        onset $onset heldout [jetcor::pulsepoints::inputs] probe [jetcor::pulseloads::probe_inputs] knot [jetcor::pulseknots::inputs] \
        boundary [jetcor::pulseloads::boundary_inputs] check [jetcor::pulsecharges::inputs] \
        charges_fC $charges loads_fF $loads entries $results boundaries {} probes {} knot_loads {} checks {} points {} repairs {} cases {} runs {}]

    # boundaries and probes
    set table [jetcor::pulseloads::add_loads $table {} grid 0 [file join $folder grid] $context]
    set table [jetcor::pulseloads::probe $table $folder $context]
    return [finish $table $folder $context $path $started]
}

# The rest of one cell's table once its probes settle: the knots between its loads, probes judged
# again against them, then held-out points and for a bounded count of rounds the loads of missed
# points added, knotted and probed and new points drawn beside them, and last the fixed cases of
# the cell. Loads added from the knots on get knots of their own. Writes the table and the
# cell's facts.
proc jetcor::pulse::finish {table folder context path started} {
    set kit [dict get $context kit]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set text [dict get $context text]
    set entries [dict get $context entries]
    set header [dict get $context header]

    # knots
    dict set context knots 1
    set table [jetcor::pulseloads::add_loads $table {} knot 0 [file join $folder knots] $context]
    set table [jetcor::pulseloads::probe $table $folder $context]

    # held-out points and repairs
    set state [dict get $table heldout seed]
    lassign [jetcor::pulsepoints::draw $table $state] drawn state
    set points [run_points $table $drawn [file join $folder points_0] $kit $corner $cell $text $entries $header]
    set points [lmap point $points {jetcor::pulsepoints::judge $table $point}]
    for {set round 1} {$round <= [dict get $table heldout rounds]} {incr round} {
        set missed [jetcor::pulsepoints::unmet $table $points]
        if {![llength $missed]} {
            break
        }
        set plan [jetcor::pulsepoints::repair_plan $table $missed]
        set table [repair $table $plan $round [file join $folder repair_$round] $context]
        foreach step $plan {
            dict lappend table repairs [dict create round $round entry [dict get $step entry] load_fF [dict get $step load_fF] by [dict get $step by]]
        }
        lassign [jetcor::pulsepoints::redraw $table $state $plan $round] drawn state
        lappend points {*}[run_points $table $drawn [file join $folder points_$round] $kit $corner $cell $text $entries $header]
        set points [lmap point $points {jetcor::pulsepoints::judge $table $point}]
    }
    dict set table points $points

    # fixed cases
    set cases [jetcor::pulsecases::points $table [jetcor::pulsecases::all]]
    set ran [run_points $table $cases [file join $folder cases] $kit $corner $cell $text $entries $header]
    dict set table cases [lmap point $ran {jetcor::pulsepoints::judge $table $point}]

    dict set table runs [counts $table]
    jetcor::pulsetable::write $path $table

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open [file join $folder facts.txt] w]
    puts $channel [list kit $kit corner $corner cell $cell session_s [format %.1f $seconds] {*}[dict get $table runs] \
        probes [llength [dict get $table probes]] boundaries [llength [dict get $table boundaries]] \
        points [llength $points] missed [llength [jetcor::pulsepoints::misses $table $points]]]
    close $channel
    return $path
}
