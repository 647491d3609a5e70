namespace eval jetcor::strikedeck {
    # First window after t0, in ps: the pulse tables' window plus this multiple of the path's arrival
    variable arrival_factor 2
    variable retries 3
    variable return_volts 0.01
}

# LEVELS AND THE FIRST STAGE

# Resting level of each stage's output with the launching input held at a level
proc jetcor::strikedeck::resting {kit stages launch_level} {
    set level $launch_level
    set result {}
    foreach stage $stages {
        set function [dict get [jetcor::cells::get [jetcor::kit::cell_type $kit [dict get $stage cell]]] function]
        set level [jetcor::cells::evaluate $function [dict merge [dict get $stage state] [list [dict get $stage from_pin] $level]]]
        lappend result $level
    }
    return $result
}

# The first stage's pulse-table entry: its bias with the launching input at a level, its output,
# and the diffusion that pulls the output away from its resting rail
proc jetcor::strikedeck::first_entry {kit stages launch_level} {
    set stage [lindex $stages 0]
    set bias [dict merge [dict get $stage state] [list [dict get $stage from_pin] $launch_level]]
    set rest [lindex [resting $kit $stages $launch_level] 0]
    return [dict create bias $bias net [dict get $stage to_pin] diffusion [expr {$rest ? "n" : "p"}] rest $rest]
}

# The first stage's onset at its load as the deck writes it, to six digits and a step of the
# sixth up where rounding lands on the onset or below it, so that the table upsets there; ""
# where no listed charge upsets or every one does, so that the table bisected no onset at the load
proc jetcor::strikedeck::onset {table entry load_fF} {
    set found [jetcor::pulsetable::entry $table [dict get $entry bias] [dict get $entry net] [dict get $entry diffusion]]
    set onset [jetcor::pulsetable::onset $table $found $load_fF]
    if {$onset eq "" || $onset <= [lindex [dict get $table charges_fC] end]} {
        return ""
    }
    return [written_onset $onset]
}

proc jetcor::strikedeck::written_onset {onset_fC} {
    set word [jetcor::strike::number $onset_fC]
    if {$word <= $onset_fC} {
        set word [jetcor::strike::number [expr {$word + pow(10, floor(log10($word)) - 5)}]]
    }
    return $word
}

# Refined charges of a written onset: the onset and the charges the pulse tables add above an
# onset, each to six digits, from the largest down and each once
proc jetcor::strikedeck::refined {charges onset_fC onset_inputs} {
    set result [list $onset_fC]
    foreach charge [jetcor::pulse::added_charges $charges $onset_fC $onset_inputs] {
        lappend result [jetcor::strike::number $charge]
    }
    return [lsort -real -decreasing -unique $result]
}

# A level's charges, from the largest down and each once: the refined ones, and the listed ones
# kept as the list writes them where a refined charge rounds onto one
proc jetcor::strikedeck::merged {listed refined} {
    return [lsort -real -decreasing -unique [concat $refined $listed]]
}

# Charges at which the first stage upsets at its load, by the table, from the largest down: the
# listed ones and the refined ones of its onset there
proc jetcor::strikedeck::charges {table entry load_fF} {
    set found [jetcor::pulsetable::entry $table [dict get $entry bias] [dict get $entry net] [dict get $entry diffusion]]
    set listed {}
    foreach charge [dict get $table charges_fC] {
        if {[jetcor::pulsetable::width $table $found $charge $load_fF] > 0} {
            lappend listed $charge
        }
    }
    set onset [onset $table $entry $load_fF]
    if {$onset eq ""} {
        return $listed
    }
    set refined [refined [dict get $table charges_fC] $onset [dict get $table onset]]
    foreach charge $refined {
        if {[jetcor::pulsetable::width $table $found $charge $load_fF] <= 0} {
            error "[jetcor::pulsetable::context $table $found]: no width at the refined charge $charge fC at $load_fF fF"
        }
    }
    return [merged $listed $refined]
}

# Words of a charge list as the strike deck writes and echoes them, in coulombs
proc jetcor::strikedeck::charge_words {charges} {
    set words [lmap charge $charges {jetcor::strike::number [jetcor::strike::coulombs $charge]}]
    if {[llength [lsort -unique $words]] != [llength $words]} {
        error "charges {$charges} fC give a word twice in the strike deck"
    }
    return $words
}

# DECK

# Control lines of one launching level: every charge from the largest down, each run again with a
# window twice as long while any stage output has not returned to its rail, each stage judged by
# its extreme, and its width and edges measured only where it passes VDD/2
proc jetcor::strikedeck::level_lines {level_index launch_volts diffusion charges nodes rests vdd window_ps header} {
    set other [expr {$diffusion eq "n" ? "p" : "n"}]

    lappend lines "* launching level $level_index"
    lappend lines "alterparam launch = [jetcor::strike::number $launch_volts]"
    lappend lines "alterparam q_$other = 0"
    lappend lines "set window = \"[jetcor::strike::number [expr {$window_ps * 1e-12}]]\""
    lappend lines "foreach charge [join [charge_words $charges]]"
    lappend lines "alterparam q_$diffusion = \$charge"
    lappend lines "reset"
    lappend lines {*}[attempt_lines $jetcor::strike::path_step_ps]
    lappend lines "echo \"RUN $level_index \$charge window=\$window last=\$&last stop=\$&stop\""
    lappend lines {*}[node_lines $nodes $rests $vdd "$level_index \$charge"]
    lappend lines "if unsettled = 0"
    lappend lines "break"
    lappend lines "end"
    lappend lines "let longer = 2 * \$window"
    lappend lines "set window = \"\$&longer\""
    lappend lines "end"
    lappend lines "if unsettled > 0"
    lappend lines "echo \"UNSETTLED $level_index \$charge\""
    lappend lines "quit"
    lappend lines "end"
    lappend lines {*}[stage_lines $nodes $rests $vdd $header "$level_index \$charge"]
    lappend lines "end"
    return $lines
}

# Control lines that open the attempts of one run, each a transient over t0 and the window that
# the variable window holds, at a time step
proc jetcor::strikedeck::attempt_lines {step_ps} {
    variable retries
    set t0 [jetcor::strike::number [expr {$jetcor::strike::delay_ps * 1e-12}]]
    set step [jetcor::strike::number [expr {$step_ps * 1e-12}]]
    lappend lines "repeat [expr {$retries + 1}]"
    lappend lines "destroy all"
    lappend lines "let stop = $t0 + \$window"
    lappend lines "tran $step \$&stop 0 $step"
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    return $lines
}

# Control lines that echo each stage output's extreme, first and last values after a run, and
# count the outputs not back within the return limit of their rails in unsettled
proc jetcor::strikedeck::node_lines {nodes rests vdd tag} {
    variable return_volts
    lappend lines "let unsettled = 0"
    set index 0
    foreach node $nodes rest $rests {
        incr index
        set volts [jetcor::strike::number [expr {$rest ? $vdd : 0}]]
        lappend lines "meas tran extreme_$index [expr {$rest ? "min" : "max"}] v($node)"
        lappend lines "let initial_$index = v($node)\[0\]"
        lappend lines "let final_$index = v($node)\[count - 1\]"
        lappend lines "echo \"NODE $tag $index extreme=\$&extreme_$index initial=\$&initial_$index final=\$&final_$index\""
        lappend lines "if abs(final_$index - $volts) >= $return_volts"
        lappend lines "let unsettled = unsettled + 1"
        lappend lines "end"
    }
    return $lines
}

# Control lines that measure the width and both edges of each stage output whose extreme passes
# VDD/2
proc jetcor::strikedeck::stage_lines {nodes rests vdd header tag} {
    set half [jetcor::strike::number [expr {$vdd / 2.0}]]
    set index 0
    foreach node $nodes rest $rests {
        incr index
        lappend lines "if extreme_$index [expr {$rest ? "<" : ">"}] $half"
        lappend lines "meas tran lead_$index when v($node)=$half [expr {$rest ? "fall=1" : "rise=1"}]"
        lappend lines "meas tran trail_$index when v($node)=$half [expr {$rest ? "rise=last" : "fall=last"}]"
        lappend lines "echo \"WIDTH $tag $index lead=\$&lead_$index trail=\$&trail_$index\""
        lappend lines {*}[jetcor::strike::edge_lines $node $rest [jetcor::strike::edge_levels $header $vdd $rest] \
            extreme_$index _$index "EDGE $tag $index"]
        lappend lines "end"
    }
    return $lines
}

# The path deck's circuit with the launching input at the parameter launch, as its lines, each
# stage's output node, VDD and the first window after t0 in ps
proc jetcor::strikedeck::path_circuit {setup kit corner} {
    variable arrival_factor
    set options [dict get $setup options]
    set built [jetcor::pathdeck::circuit [dict get $setup text] $kit $corner [dict get $setup stages] $options "{launch}"]
    set map [dict get $built map]
    set nodes {}
    dict for {index stage_pins} [dict get $built pins] {
        lappend nodes [string tolower [dict get $map [dict get $stage_pins to_pin]]]
    }
    set window [expr {$jetcor::pulse::window_ps + $arrival_factor * [dict get $options arrival_ps]}]
    return [list [dict get $built lines] $nodes [dict get $built vdd] $window]
}

# The strike deck of one path: the path deck's circuit with the launching input at a parameter
# level, a strike source of each diffusion on the first stage's output, and one block of runs a
# launching level. Plan holds, for each launching level, the entry of jetcor::strikedeck::first_entry
# and its charges.
proc jetcor::strikedeck::write {setup kit corner plan} {
    lassign [path_circuit $setup $kit $corner] lines nodes vdd window
    set stages [dict get $setup stages]
    set struck [lindex $nodes 0]

    lappend lines "* STRIKE ON THE FIRST STAGE'S OUTPUT" ".param launch=0 q_n=0 q_p=0" \
        [jetcor::strike::source Istrike_n $struck n q_n] [jetcor::strike::source Istrike_p $struck p q_p] ""
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save [join $nodes]"
    foreach level {0 1} {
        set entry [dict get $plan $level entry]
        set charges [dict get $plan $level charges]
        if {![llength $charges]} {
            lappend lines "* launching level $level: the first stage does not upset at any listed charge"
            continue
        }
        lappend lines {*}[level_lines $level [expr {$level ? $vdd : 0}] [dict get $entry diffusion] $charges $nodes \
            [resting $kit $stages $level] $vdd $window [dict get $setup options header]]
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# SESSION OUTPUT

# One run's attempts, each a RUN text and its NODE texts, judged: the last time point equals the
# stop time, each window twice the one before, every stage output starts at its rail, and only
# the last attempt has every output back within the return limit. Gives each stage's extreme.
proc jetcor::strikedeck::judge_attempts {context attempts rests vdd} {
    variable retries
    variable return_volts
    jetcor::strike::check_attempts $context [llength $attempts] $retries
    set previous ""
    set number 0
    foreach attempt $attempts {
        incr number
        lassign $attempt run nodes
        set window [jetcor::strike::attempt_window "$context, attempt $number" $run $previous]
        set previous $window
        set returned 1
        set extremes {}
        set index 0
        foreach rest $rests {
            incr index
            if {![dict exists $nodes $index]} {
                error "$context, attempt $number: stage $index has no result"
            }
            foreach key {extreme initial final} {
                set $key [jetcor::measure::value [dict get $nodes $index] $key "$context, attempt $number, stage $index"]
            }
            set volts [expr {$rest ? $vdd : 0.0}]
            if {abs($initial - $volts) >= $return_volts} {
                error "$context: stage $index starts at $initial V, not at its resting $volts V"
            }
            if {abs($final - $volts) >= $return_volts} {
                set returned 0
            }
            lappend extremes $extreme
        }
        if {[dict size $nodes] != [llength $rests]} {
            error "$context, attempt $number: [dict size $nodes] stage results for [llength $rests] stages"
        }
        if {$returned && $number < [llength $attempts]} {
            error "$context, attempt $number: ran again though every output had returned"
        }
    }
    if {!$returned} {
        error "$context: an output has not returned within [expr {$return_volts * 1000}] mV of its rail after [expr {[llength $attempts] - 1}] longer windows"
    }
    return [list $extremes $window]
}

# Each stage's result of one run, {extreme_V amplitude_V upset width_ps lead_transition_ps
# trail_transition_ps}, from its extremes and the WIDTH and EDGE texts of the run by stage index.
# A stage upsets where its extreme passes VDD/2 away from its rail, and only then has a width and
# two edges, which it must have.
proc jetcor::strikedeck::stage_results {context extremes rests widths edges vdd header} {
    set half [expr {$vdd / 2.0}]
    set stages {}
    set index 0
    foreach extreme $extremes rest $rests {
        incr index
        set levels [jetcor::strike::edge_levels $header $vdd $rest]
        set transitions {0 0}
        set amplitude [expr {$rest ? $vdd - $extreme : $extreme}]
        set upset [expr {$rest ? $extreme < $half : $extreme > $half}]
        set width 0.0
        if {$upset} {
            if {![dict exists $widths $index]} {
                error "$context: stage $index passes VDD/2 but has no width"
            }
            set values [dict get $widths $index]
            set lead [jetcor::measure::value $values lead "$context, stage $index"]
            set trail [jetcor::measure::value $values trail "$context, stage $index"]
            set width [expr {($trail - $lead) * 1e12}]
            if {$width <= 0} {
                error "$context: stage $index has a width of [format %.6g $width] ps"
            }
            set transitions {}
            foreach side {lead trail} crossing [list $lead $trail] {
                if {![dict exists $edges $index $side]} {
                    error "$context: stage $index passes VDD/2 but has no $side edge"
                }
                lappend transitions [jetcor::strike::transition "$context, stage $index" [dict get $edges $index $side] \
                    $levels $side $rest $extreme $half $crossing]
            }
        } elseif {[dict exists $widths $index] || [dict exists $edges $index]} {
            error "$context: stage $index has a width or an edge but does not pass VDD/2"
        }
        lappend stages [list [jetcor::strike::volts_text $extreme] [jetcor::strike::volts_text $amplitude] $upset \
            [jetcor::strike::time_text $width] {*}[lmap transition $transitions {jetcor::strike::time_text $transition}]]
    }
    return $stages
}

# Runs of a strike session as a list per launching level of {charge window_ps stages}, each stage
# {extreme_V amplitude_V upset width_ps lead_transition_ps trail_transition_ps}. A stage upsets
# where its extreme passes VDD/2 away from its rail, and only then has a width and two edges, which
# it must have; a stage that does not is a measured zero.
proc jetcor::strikedeck::parse {log plan rests vdd header} {
    set text [jetcor::read_text $log "strike session output"]
    set attempts {}
    set widths {}
    set edges {}
    set words {}
    foreach level {0 1} {
        dict set words $level [charge_words [dict get $plan $level charges]]
    }
    foreach line [split $text \n] {
        if {![regexp {^(RUN|NODE|WIDTH|EDGE|UNSETTLED) (\S+) (\S+)(.*)$} $line -> kind level charge rest]} {
            continue
        }
        if {$level ni {0 1} || [lsearch -exact [dict get $words $level] $charge] < 0} {
            error "$log: garbled line '$line'"
        }
        set key [list $level $charge]
        set charge_fC [lindex [dict get $plan $level charges] [lsearch -exact [dict get $words $level] $charge]]
        switch -- $kind {
            RUN {
                dict lappend attempts $key [list $rest {}]
            }
            NODE - WIDTH - EDGE {
                if {![regexp {^ (\d+) (.*)$} $rest -> index values] || $index < 1 || $index > [llength [dict get $rests $level]]} {
                    error "$log: garbled line '$line'"
                }
                if {$kind eq "EDGE"} {
                    if {![regexp {^(lead|trail) (.*)$} $values -> side values]} {
                        error "$log: garbled line '$line'"
                    }
                    if {[dict exists $edges $key $index $side]} {
                        error "$log: launching level $level, $charge_fC fC: a second $side edge at stage $index"
                    }
                    dict set edges $key $index $side $values
                    continue
                }
                if {$kind eq "WIDTH"} {
                    if {[dict exists $widths $key $index]} {
                        error "$log: launching level $level, $charge_fC fC: a second width at stage $index"
                    }
                    dict set widths $key $index $values
                    continue
                }
                if {![dict exists $attempts $key]} {
                    error "$log: garbled line '$line' before its run"
                }
                set attempts [jetcor::strike::add_result $attempts $key $index $values "$log: launching level $level, $charge_fC fC"]
            }
            UNSETTLED {
                error "$log: launching level $level, $charge_fC fC: an output did not return within [expr {$jetcor::strikedeck::return_volts * 1000}] mV of its rail after $jetcor::strikedeck::retries longer windows"
            }
        }
    }

    set result {}
    foreach level {0 1} {
        set runs {}
        foreach charge [dict get $plan $level charges] word [dict get $words $level] {
            set key [list $level $word]
            set context "$log: launching level $level, $charge fC"
            if {![dict exists $attempts $key]} {
                error "$context: no run"
            }
            lassign [judge_attempts $context [dict get $attempts $key] [dict get $rests $level] $vdd] extremes window
            set found_widths [expr {[dict exists $widths $key] ? [dict get $widths $key] : {}}]
            set found_edges [expr {[dict exists $edges $key] ? [dict get $edges $key] : {}}]
            set stages [stage_results $context $extremes [dict get $rests $level] $found_widths $found_edges $vdd $header]
            lappend runs [dict create charge_fC $charge window_ps [format %.6g [expr {$window * 1e12}]] stages $stages]
        }
        dict set result $level $runs
    }
    return $result
}
