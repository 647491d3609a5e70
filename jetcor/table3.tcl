namespace eval jetcor::table3 {
    variable format jetcor-table3-1
    # Ends of the onset bracket, and the top of every target's search. PW(n0) of sg13g2 at
    # 1000 fC is 766 ps at launching level 0, short of its 4 dmax of 1162 ps, so the top is 10 pC.
    variable bottom_fC 1.0
    variable top_fC 10000.0
    variable onset_steps 14
    variable onset_resolution 0.001
    variable targets 9
    variable dmax_factor 4
    variable band_pct 2.0
    variable target_runs 16
    # The deck prints its charges to six digits, at most 5e-6 off, where the last onset step moves
    # the charge by 2.8e-4 and a search's sixteenth run by 3.5e-5
    variable replay_tolerance 1e-5
    # The row that CI runs again, one whose pulse reaches n4 on both kits
    variable check_level 0
    variable check_target 7
}

proc jetcor::table3::run_folder {library corner name part} {
    return [file join $jetcor::root build table3 run $library $corner $name $part]
}

# STATED INPUTS

# Whether the onset's steps narrow its bracket to the stated resolution
proc jetcor::table3::check_steps {} {
    variable bottom_fC
    variable top_fC
    variable onset_steps
    variable onset_resolution
    set reached [expr {($top_fC / $bottom_fC) ** (1.0 / 2 ** $onset_steps) - 1}]
    if {$reached > $onset_resolution} {
        error "$onset_steps steps narrow $bottom_fC to $top_fC fC to [format %.3g [expr {100 * $reached}]]%, not to [expr {100 * $onset_resolution}]%"
    }
    return $reached
}

proc jetcor::table3::strike_inputs {} {
    return [dict merge [jetcor::strike::inputs] [dict create window_ps $jetcor::pulse::window_ps \
        arrival_factor $jetcor::strikedeck::arrival_factor retries $jetcor::strikedeck::retries \
        return_volts $jetcor::strikedeck::return_volts]]
}

proc jetcor::table3::search_inputs {} {
    set result {}
    foreach name {bottom_fC top_fC onset_steps onset_resolution targets dmax_factor band_pct target_runs} {
        dict set result $name [set [namespace current]::$name]
    }
    return $result
}

# TARGETS AND VERDICTS

# The d of every later stage as jetcor::propagation::carry takes it from the first stage's
# resting level, the fit's delay of the pulse's leading output edge at the stage's load
proc jetcor::table3::delays {stages models first_rest} {
    set edges [jetcor::propagation::leading_edges $stages $first_rest]
    set result [list ""]
    foreach stage [lrange $stages 1 end] edge [lrange $edges 1 end] {
        if {$edge eq ""} {
            error "[dict get $stage instance] masks the pulse"
        }
        if {![dict exists $models [dict get $stage cell]]} {
            error "no model of [dict get $stage cell]"
        }
        lappend result [jetcor::propagation::delay [dict get $models [dict get $stage cell]] $stage $edge]
    }
    return $result
}

# Targets for PW(n0) spread evenly from the narrowest pulse to 4 dmax, both ends included, by the
# stated count and factor unless others are given
proc jetcor::table3::targets {narrowest_ps dmax_ps {count ""} {factor ""}} {
    if {$count eq ""} {
        set count $jetcor::table3::targets
    }
    if {$factor eq ""} {
        set factor $jetcor::table3::dmax_factor
    }
    set top [expr {$factor * $dmax_ps}]
    if {$top <= $narrowest_ps} {
        error "$factor dmax = [format %.6g $top] ps (dmax $dmax_ps ps) is not above the narrowest pulse of $narrowest_ps ps"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [jetcor::strike::time_text [expr {$narrowest_ps + ($top - $narrowest_ps) * $index / ($count - 1.0)}]]
    }
    return $result
}

# The band of a target in seconds, as the deck writes it
proc jetcor::table3::bounds {target_ps} {
    variable band_pct
    set low [jetcor::strike::number [expr {$target_ps * (1 - $band_pct / 100.0) * 1e-12}]]
    set high [jetcor::strike::number [expr {$target_ps * (1 + $band_pct / 100.0) * 1e-12}]]
    return [list $low $high]
}

# Whether PW(n0) in seconds lies below a target's band, in it (met) or above it
proc jetcor::table3::verdict {width_s target_ps} {
    lassign [bounds $target_ps] low high
    if {$width_s < $low} {
        return below
    }
    if {$width_s > $high} {
        return above
    }
    return met
}

# Charges of a geometric bisection from a bracket given each run's verdict, each the middle of
# the bracket before as the deck prints it. A run below raises the bracket's bottom and one above
# lowers its top. Gives the charges and the last bracket.
proc jetcor::table3::replay {low high verdicts} {
    set charges {}
    foreach verdict $verdicts {
        set charge [jetcor::strike::number [expr {sqrt($low * $high)}]]
        lappend charges $charge
        switch -- $verdict {
            below { set low $charge }
            above { set high $charge }
            met {}
            default { error "verdict '$verdict' is not below, met or above" }
        }
    }
    return [list $charges $low $high]
}

# The onset run that meets a target, the nearest if several do, else the bracket of the nearest
# runs below and above it. Runs are {charge width_s} of the onset session.
proc jetcor::table3::start {runs target_ps} {
    set met ""
    set low ""
    set high ""
    foreach run $runs {
        lassign $run charge width
        switch -- [verdict $width $target_ps] {
            met {
                set off [expr {abs($width * 1e12 - $target_ps)}]
                if {$met eq "" || $off < [lindex $met 1]} {
                    set met [list $charge $off]
                }
            }
            below {
                if {$low eq "" || $charge > $low} {
                    set low $charge
                }
            }
            above {
                if {$high eq "" || $charge < $high} {
                    set high $charge
                }
            }
        }
    }
    if {$met ne ""} {
        return [list met [lindex $met 0]]
    }
    if {$high eq ""} {
        error "no onset run reaches PW(n0) of $target_ps ps, up to the top's [format %.6g [expr {[lindex [lindex [lsort -real -index 0 $runs] end] 1] * 1e12}]] ps"
    }
    if {$low eq "" || $low >= $high} {
        error "PW(n0) does not grow with charge about $target_ps ps: below it at [expr {$low eq "" ? "no charge" : "$low fC"}], above it at $high fC"
    }
    return [list bracket $low $high]
}

# DECK

# Control lines of one run at the charge in fC that the variable charge holds, numbered by the
# variable run. Each attempt's window is twice the one before while any stage output has not
# returned to its rail, each stage is judged by its extreme, and its width and edges are measured
# only where it passes VDD/2. The vector pulse holds n0's width in seconds, or 0.
proc jetcor::table3::run_lines {level search diffusion nodes rests vdd window_ps header} {
    set half [jetcor::strike::number [expr {$vdd / 2.0}]]
    set tag "$level $search \$run"

    lappend lines "let coulombs = \$charge * [jetcor::strike::number [jetcor::strike::coulombs 1]]"
    lappend lines "alterparam q_$diffusion = \$&coulombs"
    lappend lines "reset"
    lappend lines "set window = \"[jetcor::strike::number [expr {$window_ps * 1e-12}]]\""
    lappend lines {*}[jetcor::strikedeck::attempt_lines $jetcor::strike::step_ps]
    lappend lines "echo \"RUN $tag \$charge window=\$window last=\$&last stop=\$&stop\""
    lappend lines {*}[jetcor::strikedeck::node_lines $nodes $rests $vdd $tag]
    lappend lines "if unsettled = 0" "break" "end"
    lappend lines "let longer = 2 * \$window"
    lappend lines "set window = \"\$&longer\""
    lappend lines "end"
    lappend lines "if unsettled > 0" "echo \"UNSETTLED $tag\"" "quit" "end"

    lappend lines {*}[jetcor::strikedeck::stage_lines $nodes $rests $vdd $header $tag]
    lappend lines "let pulse = 0"
    lappend lines "if extreme_1 [expr {[lindex $rests 0] ? "<" : ">"}] $half" "let pulse = trail_1 - lead_1" "end"
    return $lines
}

# The launching input and the other diffusion's charge of a level
proc jetcor::table3::level_lines {level vdd diffusion} {
    set other [expr {$diffusion eq "n" ? "p" : "n"}]
    return [list "* launching level $level" "alterparam launch = [jetcor::strike::number [expr {$level ? $vdd : 0}]]" \
        "alterparam q_$other = 0"]
}

# Control lines of the onset's bisection at one level. Both ends of the bracket run first, then
# each step's geometric middle, while the bottom leaves n0 at rest and the top upsets it.
proc jetcor::table3::onset_lines {level diffusion nodes rests vdd window_ps header} {
    variable bottom_fC
    variable top_fC
    variable onset_steps
    check_steps
    set half [jetcor::strike::number [expr {$vdd / 2.0}]]

    lappend lines "* onset"
    lappend lines {*}[jetcor::qcrit::bisection_open $bottom_fC $top_fC [expr {$onset_steps + 2}]]
    lappend lines {*}[run_lines $level onset $diffusion $nodes $rests $vdd $window_ps $header]

    # bracket
    lappend lines "set upset = \"0\""
    lappend lines "if extreme_1 [expr {[lindex $rests 0] ? "<" : ">"}] $half" "set upset = \"1\"" "end"
    lappend lines {*}[jetcor::qcrit::bisection_close upset]
    return $lines
}

# Control lines of one target's search, geometric middles of its bracket until PW(n0) lies in
# the target's band, at most the stated count of runs
proc jetcor::table3::search_lines {level index target_ps low high diffusion nodes rests vdd window_ps header} {
    variable target_runs
    lassign [bounds $target_ps] lower upper
    set numbers {}
    for {set run 1} {$run <= $target_runs} {incr run} {
        lappend numbers $run
    }

    lappend lines "* target $index, $target_ps ps"
    lappend lines "set low = \"$low\""
    lappend lines "set high = \"$high\""
    lappend lines "set searching = \"1\""
    lappend lines "foreach run [join $numbers]"
    lappend lines "if \$searching = 1"
    lappend lines "let charge = sqrt(\$low * \$high)"
    lappend lines "set charge = \"\$&charge\""
    lappend lines {*}[run_lines $level $index $diffusion $nodes $rests $vdd $window_ps $header]
    lappend lines "if pulse < $lower" "set low = \"\$charge\"" "else"
    lappend lines "if pulse > $upper" "set high = \"\$charge\"" "else" "set searching = \"0\"" "end" "end"
    lappend lines "end" "end"
    return $lines
}

# Control lines of one run at a given charge
proc jetcor::table3::check_lines {level charge_fC diffusion nodes rests vdd window_ps header} {
    set lines [level_lines $level $vdd $diffusion]
    lappend lines "foreach run 1"
    lappend lines "set charge = \"[jetcor::strike::number $charge_fC]\""
    lappend lines {*}[run_lines $level check $diffusion $nodes $rests $vdd $window_ps $header]
    lappend lines "end"
    return $lines
}

# A deck on the path deck's circuit of jetcor::strikedeck::path_circuit, with a strike source of
# each diffusion on the first stage's output, and its control lines
proc jetcor::table3::deck {circuit control} {
    lassign $circuit lines nodes

    # The initial solution's table is left out, which would more than triple a session's output
    lappend lines ".option noinit"
    lappend lines "* STRIKE ON THE FIRST STAGE'S OUTPUT" ".param launch=0 q_n=0 q_p=0" \
        [jetcor::strike::source Istrike_n [lindex $nodes 0] n q_n] [jetcor::strike::source Istrike_p [lindex $nodes 0] p q_p] ""
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save [join $nodes]"
    lappend lines {*}$control
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Control lines of the onset session, both levels. Plan holds each level's entry and rests.
proc jetcor::table3::onset_control {plan circuit header} {
    lassign $circuit - nodes vdd window
    set lines {}
    foreach level {0 1} {
        lappend lines {*}[level_lines $level $vdd [dict get $plan $level entry diffusion]]
        lappend lines {*}[onset_lines $level [dict get $plan $level entry diffusion] $nodes [dict get $plan $level rests] \
            $vdd $window $header]
    }
    return $lines
}

# Control lines of the target session, each level's searches
proc jetcor::table3::target_control {plan circuit header} {
    lassign $circuit - nodes vdd window
    set lines {}
    foreach level {0 1} {
        set block [dict get $plan $level]
        if {![llength [dict get $block searches]]} {
            continue
        }
        set diffusion [dict get $block entry diffusion]
        lappend lines {*}[level_lines $level $vdd $diffusion]
        foreach search [dict get $block searches] {
            lassign $search index target low high
            lappend lines {*}[search_lines $level $index $target $low $high $diffusion $nodes [dict get $block rests] \
                $vdd $window $header]
        }
    }
    return $lines
}

# SESSION OUTPUT

proc jetcor::table3::run_name {level search run} {
    switch -- $search {
        onset { return "launching level $level, onset run $run" }
        check { return "launching level $level, check run" }
        default { return "launching level $level, target $search, run $run" }
    }
}

# The tagged lines of a session by run, each run {level search number} with its charge, its
# attempts as RUN texts with their NODE texts by stage, and its WIDTH and EDGE texts by stage.
# Searches give the most runs of each search word at each level, and counts the stages of each
# level.
proc jetcor::table3::collect {log searches counts} {
    set text [jetcor::read_text $log "table 3 session output"]
    set runs {}
    foreach line [split $text \n] {
        if {![regexp {^(RUN|NODE|WIDTH|EDGE|UNSETTLED) (\S+) (\S+) (\S+)(.*)$} $line -> kind level search run rest]} {
            continue
        }
        if {![dict exists $searches $level $search] || ![string is integer -strict $run] || $run < 1
                || $run > [dict get $searches $level $search]} {
            error "$log: garbled line '$line'"
        }
        set key [list $level $search $run]
        set context "$log: [run_name $level $search $run]"
        if {$kind eq "RUN"} {
            if {![regexp {^ (\S+) (.*)$} $rest -> charge values] || ![string is double -strict $charge]} {
                error "$log: garbled line '$line'"
            }
            if {[dict exists $runs $key] && [dict get $runs $key charge] != $charge} {
                error "$context: charge $charge fC after [dict get $runs $key charge] fC"
            }
            if {![dict exists $runs $key]} {
                dict set runs $key [dict create charge $charge attempts {} widths {} edges {}]
            }
            dict set runs $key attempts [linsert [dict get $runs $key attempts] end [list $values {}]]
            continue
        }
        if {$kind eq "UNSETTLED"} {
            error "$context: an output did not return within [expr {$jetcor::strikedeck::return_volts * 1000}] mV of its rail after $jetcor::strikedeck::retries longer windows"
        }
        if {![regexp {^ (\d+) (.*)$} $rest -> index values] || $index < 1 || $index > [dict get $counts $level]
                || ![dict exists $runs $key]} {
            error "$log: garbled line '$line'"
        }
        switch -- $kind {
            NODE {
                set attempts [jetcor::strike::add_result [dict create $key [dict get $runs $key attempts]] $key $index $values $context]
                dict set runs $key attempts [dict get $attempts $key]
            }
            WIDTH {
                if {[dict exists $runs $key widths $index]} {
                    error "$context: a second width at stage $index"
                }
                dict set runs $key widths $index $values
            }
            EDGE {
                if {![regexp {^(lead|trail) (.*)$} $values -> side values]} {
                    error "$log: garbled line '$line'"
                }
                if {[dict exists $runs $key edges $index $side]} {
                    error "$context: a second $side edge at stage $index"
                }
                dict set runs $key edges $index $side $values
            }
        }
    }
    return $runs
}

# One run judged as the strike decks judge theirs, giving its charge, last window, every stage's
# result and PW(n0) in seconds, 0 where n0 does not pass VDD/2
proc jetcor::table3::judge {log runs key rests vdd header} {
    set context "$log: [run_name {*}$key]"
    if {![dict exists $runs $key]} {
        error "$context: no run"
    }
    set record [dict get $runs $key]
    lassign [jetcor::strikedeck::judge_attempts $context [dict get $record attempts] $rests $vdd] extremes window
    set stages [jetcor::strikedeck::stage_results $context $extremes $rests [dict get $record widths] [dict get $record edges] $vdd $header]
    set width 0.0
    if {[lindex $stages 0 2]} {
        set values [dict get $record widths 1]
        set width [expr {[jetcor::measure::value $values trail $context] - [jetcor::measure::value $values lead $context]}]
    }
    return [dict create charge [dict get $record charge] window_ps [format %.6g [expr {$window * 1e12}]] stages $stages width_s $width]
}

# A charge the deck ran against the one its bisection needs
proc jetcor::table3::same_charge {context charge expected} {
    variable replay_tolerance
    if {abs($charge - $expected) > $replay_tolerance * $expected} {
        error "$context: charge $charge fC, where the bisection needs $expected fC"
    }
}

# The onset of each level of an onset session. Every run is judged and its charge replayed from
# the verdicts before it, the bottom must leave n0 at rest and the top upset it, and the bracket's
# top gives the narrowest pulse. Plan holds each level's rests.
proc jetcor::table3::onsets {log plan vdd header} {
    variable bottom_fC
    variable top_fC
    variable onset_steps
    variable onset_resolution
    set count [expr {$onset_steps + 2}]
    set searches {}
    set counts {}
    dict for {level block} $plan {
        dict set searches $level onset $count
        dict set counts $level [llength [dict get $block rests]]
    }
    set runs [collect $log $searches $counts]

    set result {}
    dict for {level block} $plan {
        set rests [dict get $block rests]
        set verdicts {}
        set judged {}
        for {set run 1} {$run <= $count} {incr run} {
            set found [judge $log $runs [list $level onset $run] $rests $vdd $header]
            set upset [lindex [dict get $found stages] 0 2]
            set context "$log: [run_name $level onset $run]"
            if {$run == 1} {
                same_charge $context [dict get $found charge] [jetcor::strike::number $bottom_fC]
                if {$upset} {
                    error "$log: launching level $level: n0 already passes VDD/2 at the bracket's bottom, $bottom_fC fC"
                }
            } elseif {$run == 2} {
                same_charge $context [dict get $found charge] [jetcor::strike::number $top_fC]
                if {!$upset} {
                    error "$log: launching level $level: n0 does not pass VDD/2 at the bracket's top, $top_fC fC"
                }
            } else {
                lappend verdicts [expr {$upset ? "above" : "below"}]
                set expected [lindex [lindex [replay $bottom_fC $top_fC [concat [lrange $verdicts 0 end-1] below]] 0] end]
                same_charge $context [dict get $found charge] $expected
            }
            lappend judged [dict set found upset $upset]
        }

        set low ""
        set high ""
        foreach found $judged {
            set charge [dict get $found charge]
            if {[dict get $found upset]} {
                if {$high eq "" || $charge < [dict get $high charge]} {
                    set high $found
                }
            } elseif {$low eq "" || $charge > $low} {
                set low $charge
            }
        }
        if {[dict get $high charge] / $low - 1 > $onset_resolution} {
            error "$log: launching level $level: the onset bracket $low to [dict get $high charge] fC is wider than [expr {100 * $onset_resolution}]%"
        }
        dict set result $level [dict create bracket_fC [list $low [dict get $high charge]] narrowest_s [dict get $high width_s] \
            top_s [dict get [lindex $judged 1] width_s] runs $judged]
    }
    return $result
}

# The runs of each target's search in a target session. Every run is judged and its charge
# replayed from the verdicts before it, and the last run must lie in its target's band. Plan holds
# each level's rests and its searches, each {index target_ps low high}.
proc jetcor::table3::searches {log plan vdd header} {
    variable target_runs
    set searches {}
    set counts {}
    dict for {level block} $plan {
        dict set searches $level {}
        foreach search [dict get $block searches] {
            dict set searches $level [lindex $search 0] $target_runs
        }
        dict set counts $level [llength [dict get $block rests]]
    }
    set runs [collect $log $searches $counts]

    set result {}
    dict for {level block} $plan {
        dict set result $level {}
        foreach search [dict get $block searches] {
            lassign $search index target low high
            set verdicts {}
            set judged {}
            set run 0
            while {![llength $verdicts] || [lindex $verdicts end] ne "met"} {
                incr run
                set key [list $level $index $run]
                set context "$log: [run_name {*}$key]"
                if {![dict exists $runs $key]} {
                    if {$run > $target_runs} {
                        error "$log: launching level $level, target $index: PW(n0) of $target ps not met within $target_runs runs"
                    }
                    error "$context: no run, though the search had not met its target"
                }
                set found [judge $log $runs $key [dict get $block rests] $vdd $header]
                lappend verdicts [verdict [dict get $found width_s] $target]
                same_charge $context [dict get $found charge] [lindex [lindex [replay $low $high $verdicts] 0] end]
                lappend judged $found
            }
            if {[dict exists $runs [list $level $index [incr run]]]} {
                error "$log: [run_name $level $index $run]: the search ran on after meeting its target"
            }
            dict set result $level $index $judged
        }
    }
    return $result
}

# SESSIONS

# Each level's first-stage entry, resting levels and diffusion for a path's stages
proc jetcor::table3::plan {kit stages} {
    set plan {}
    foreach level {0 1} {
        set entry [jetcor::strikedeck::first_entry $kit $stages $level]
        dict set plan $level [dict create entry $entry rests [jetcor::strikedeck::resting $kit $stages $level]]
    }
    return $plan
}

# Table 3 of a design's one path, from the onset session of both levels and then the target
# session of every target that no onset run met. Models give each later stage's d.
proc jetcor::table3::session {design models} {
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set library [dict get $design library]
    set name [dict get $design name]
    set header [dict get $design header]
    set paths [jetcor::timedpath::reported $design]
    if {[llength $paths] != 1} {
        error "$name: sta reported [llength $paths] paths, where Table 3 takes one"
    }
    set path [lindex $paths 0]

    # ONSET
    set folder [run_folder $library $corner $name onset]
    file delete -force $folder
    set setup [jetcor::timedpath::path $design $path 1 $folder]
    set stages [jetcor::study::stage_facts $design [dict get $setup stages]]
    set plan [plan $kit [dict get $setup stages]]
    set circuit [jetcor::strikedeck::path_circuit $setup $kit $corner]
    set vdd [lindex $circuit 2]
    set log [jetcor::pathdeck::run $folder [deck $circuit [onset_control $plan $circuit $header]] $kit]
    set onsets [onsets $log $plan $vdd $header]

    # TARGETS
    set levels {}
    foreach level {0 1} {
        set where "$name at $corner, launching level $level"
        set onset [dict get $onsets $level]
        set delays [delays $stages $models [lindex [dict get $plan $level rests] 0]]
        set dmax [jetcor::strike::time_text [tcl::mathfunc::max {*}[lrange $delays 1 end]]]
        set narrowest [jetcor::strike::time_text [expr {[dict get $onset narrowest_s] * 1e12}]]
        if {[catch {targets $narrowest $dmax} targets]} {
            error "$where: $targets"
        }
        set candidates [lmap run [dict get $onset runs] {list [dict get $run charge] [dict get $run width_s]}]
        set starts {}
        set searches {}
        set index 0
        foreach target $targets {
            incr index
            if {[catch {start $candidates $target} found]} {
                error "$where, target $index: $found"
            }
            lappend starts $found
            if {[lindex $found 0] eq "bracket"} {
                lappend searches [list $index $target {*}[lrange $found 1 2]]
            }
        }
        dict set plan $level searches $searches
        dict set levels $level [dict create entry [dict get $plan $level entry] rests [dict get $plan $level rests] \
            onset [dict create bracket_fC [dict get $onset bracket_fC] runs [lmap run [dict get $onset runs] {
                list [dict get $run charge] [dict get $run upset] [jetcor::strike::time_text [expr {[dict get $run width_s] * 1e12}]]
            }]] \
            narrowest_ps $narrowest top_ps [jetcor::strike::time_text [expr {[dict get $onset top_s] * 1e12}]] \
            delays_ps [lmap d $delays {if {$d eq ""} {string cat} else {jetcor::strike::time_text $d}}] dmax_ps $dmax \
            targets_ps $targets starts $starts]
    }
    set found {}
    if {[llength [dict get $plan 0 searches]] || [llength [dict get $plan 1 searches]]} {
        set folder [run_folder $library $corner $name targets]
        file delete -force $folder
        set setup [jetcor::timedpath::path $design $path 1 $folder]
        set circuit [jetcor::strikedeck::path_circuit $setup $kit $corner]
        set log [jetcor::pathdeck::run $folder [deck $circuit [target_control $plan $circuit $header]] $kit]
        set found [searches $log $plan $vdd $header]
    }

    # ROWS
    foreach level {0 1} {
        set block [dict get $levels $level]
        set rows {}
        set index 0
        foreach target [dict get $block targets_ps] begun [dict get $block starts] {
            incr index
            if {[lindex $begun 0] eq "met"} {
                set count 0
                foreach run [dict get $onsets $level runs] {
                    if {[dict get $run charge] eq [lindex $begun 1]} {
                        set accepted $run
                    }
                }
            } else {
                set count [llength [dict get $found $level $index]]
                set accepted [lindex [dict get $found $level $index] end]
            }
            lappend rows [dict create target_ps $target charge_fC [dict get $accepted charge] runs $count \
                stages [dict get $accepted stages]]
        }
        dict set levels $level [dict merge [dict remove $block starts] [dict create rows $rows]]
    }
    return [dict create path [dict create path 1 from [dict get $path startpoint] to [dict get $path endpoint] \
        arrival_ps [dict get $path arrival_ps]] vdd $vdd stages $stages levels $levels]
}

# TABLE 3 FILES

# A table 3 file's content with its stated inputs, path and stages, and each launching level with
# its onset, narrowest pulse, d of every later stage, targets and rows, each row's stages judged as
# a strike file's are. A row's runs are those of its search in the target session, 0
# where an onset run met its target.
proc jetcor::table3::check {path content} {
    variable format
    if {[catch {dict size $content}]} {
        error "$path: not a table 3 file"
    }
    foreach key {format kit library corner design vdd path stages strike search edges levels} {
        if {![dict exists $content $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $content format] ne $format} {
        error "$path: format '[dict get $content format]', not $format"
    }
    set vdd [dict get $content vdd]
    jetcor::study::check_number $path vdd $vdd 0
    set stages [dict get $content stages]
    set count [llength $stages]
    if {!$count} {
        error "$path: no stages"
    }
    foreach stage $stages {
        foreach key $jetcor::study::stage_keys {
            if {[catch {dict exists $stage $key} found] || !$found} {
                error "$path: a stage has no $key"
            }
        }
    }
    set search [dict get $content search]
    foreach key {bottom_fC top_fC onset_resolution targets dmax_factor band_pct target_runs} {
        if {[catch {dict get $search $key} value]} {
            error "$path: the search states no $key"
        }
        jetcor::study::check_number $path $key $value 0
    }

    foreach level {0 1} {
        set where "$path, launching level $level"
        if {![dict exists $content levels $level]} {
            error "$path: no launching level $level"
        }
        set block [dict get $content levels $level]
        foreach key {entry rests onset narrowest_ps top_ps delays_ps dmax_ps targets_ps rows} {
            if {![dict exists $block $key]} {
                error "$where: no $key"
            }
        }
        set rests [dict get $block rests]
        if {[llength $rests] != $count || [llength [lsearch -all -inline -not -regexp $rests {^[01]$}]]} {
            error "$where: resting levels {$rests} are not one 0 or 1 a stage"
        }

        # onset
        lassign [dict get $block onset bracket_fC] low high
        jetcor::study::check_number $where "onset bracket's bottom" $low 0
        jetcor::study::check_number $where "onset bracket's top" $high 0
        if {$low < [dict get $search bottom_fC] || $high > [dict get $search top_fC] || $low >= $high
                || $high / $low - 1 > [dict get $search onset_resolution]} {
            error "$where: onset bracket $low to $high fC is not one of [expr {100 * [dict get $search onset_resolution]}]% within the search's ends"
        }

        # targets
        foreach key {narrowest_ps dmax_ps top_ps} {
            jetcor::study::check_number $where $key [dict get $block $key] 0
        }
        set delays [lrange [dict get $block delays_ps] 1 end]
        if {[llength [dict get $block delays_ps]] != $count || [lindex [dict get $block delays_ps] 0] ne ""
                || [dict get $block dmax_ps] != [tcl::mathfunc::max {*}$delays]} {
            error "$where: dmax [dict get $block dmax_ps] ps is not the largest of the later stages' d {$delays}"
        }
        set targets [dict get $block targets_ps]
        set expected [lmap target [targets [dict get $block narrowest_ps] [dict get $block dmax_ps] \
            [dict get $search targets] [dict get $search dmax_factor]] {expr {double($target)}}]
        if {[lmap target $targets {expr {double($target)}}] ne $expected} {
            error "$where: targets {$targets} are not spread evenly from [dict get $block narrowest_ps] ps to [dict get $search dmax_factor] dmax"
        }

        # rows
        set rows [dict get $block rows]
        if {[llength $rows] != [llength $targets]} {
            error "$where: [llength $rows] rows for [llength $targets] targets"
        }
        foreach row $rows target $targets {
            foreach key {target_ps charge_fC runs stages} {
                if {[catch {dict exists $row $key} found] || !$found} {
                    error "$where: a row has no $key"
                }
            }
            set at "$where, target $target ps"
            if {[dict get $row target_ps] != $target} {
                error "$at: a row of target [dict get $row target_ps] ps"
            }
            set charge [dict get $row charge_fC]
            jetcor::study::check_number $at charge_fC $charge 0
            if {$charge <= $low || $charge > [dict get $search top_fC]} {
                error "$at: charge $charge fC lies outside the onset's $low fC and the top's [dict get $search top_fC] fC"
            }
            set runs [dict get $row runs]
            if {![string is integer -strict $runs] || $runs < 0 || $runs > [dict get $search target_runs]} {
                error "$at: '$runs' runs is not a count of 0 to [dict get $search target_runs]"
            }
            check_stages $at [dict get $row stages] $rests $vdd
            set width [lindex [dict get $row stages] 0 3]
            set band [expr {[dict get $search band_pct] / 100.0 * $target + $jetcor::strike::time_resolution_ps / 2.0}]
            if {abs($width - $target) > $band} {
                error "$at: PW(n0) $width ps is past the [dict get $search band_pct]% band"
            }
        }
    }
    return $content
}

# Every stage result of a row, as a strike file's runs are judged
proc jetcor::table3::check_stages {where results rests vdd} {
    if {[llength $results] != [llength $rests]} {
        error "$where: [llength $results] stage results for [llength $rests] stages"
    }
    set half [expr {$vdd / 2.0}]
    set index 0
    foreach result $results rest $rests {
        incr index
        if {[llength $result] != 6} {
            error "$where, stage $index: '$result' is not extreme, amplitude, upset, width and two edge transitions"
        }
        lassign $result extreme amplitude upset width lead trail
        foreach name {extreme amplitude} {
            jetcor::study::check_number "$where, stage $index" $name [set $name]
        }
        foreach name {width lead trail} {
            jetcor::study::check_number "$where, stage $index" $name [set $name] 0
        }
        set passes [expr {$rest ? $extreme < $half : $extreme > $half}]
        # An extreme within half the resolution of VDD/2 may have been rounded onto it
        set rounded [expr {abs($extreme - $half) <= $jetcor::strike::amplitude_resolution_V / 2.0}]
        if {$upset ni {0 1} || (!$rounded && $upset != $passes) || $upset != ($width > 0)
                || $upset != ($lead > 0) || $upset != ($trail > 0)} {
            error "$where, stage $index: upset '$upset' with extreme $extreme V, width $width ps and edges of $lead and $trail ps"
        }
    }
}

proc jetcor::table3::read {path} {
    return [check $path [jetcor::read_generated $path "table 3 file"]]
}

proc jetcor::table3::write {path content} {
    check $path $content
    return [jetcor::write_generated $path "Generated by jetcor table3 from ngspice runs on the 2-NAND chain's strike deck; edit the method, not this file" \
        $content levels]
}

# COMMANDS

# Table 3 of a design at its corner after make paths, written to a table 3 file. Each later
# stage's d is taken from the models in a folder, which must be the ones the written library came
# from.
proc jetcor::table3::run {design folder output} {
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set models {}
    foreach stage [dict get [lindex [jetcor::timedpath::reported $design] 0] stages] {
        set cell [dict get $stage cell]
        if {[dict exists $models $cell]} {
            continue
        }
        set file [file join $folder $kit $corner $cell.le]
        set model [jetcor::model::read $file]
        if {$model ne [dict get $design models $cell]} {
            error "$file is not the model that the written library of $corner came from"
        }
        dict set models $cell $model
    }
    set found [session $design $models]
    set content [dict create format $jetcor::table3::format generator "jetcor table3 from ngspice runs (make study)" \
        kit $kit library [dict get $design library] corner $corner design [dict get $design name] vdd [dict get $found vdd] \
        path [dict get $found path] stages [dict get $found stages] strike [strike_inputs] search [search_inputs] \
        edges [jetcor::pulse::edge_inputs [dict get $design header]] levels [dict get $found levels]]
    write $output $content
    return $content
}

# One committed row run again in one session at its charge, each stage against the committed
# one within the strike files' bounds. The stated inputs, the path's stages and loads must be the
# committed ones. Writes the differences, or none, to a file, and fails on any.
proc jetcor::table3::verify {design committed output} {
    variable check_level
    variable check_target
    set content [read $committed]
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set name [dict get $design name]
    set pct $jetcor::study::compare_pct

    set differences [jetcor::study::unequal_keys "" [dict create kit $kit library [dict get $design library] corner $corner \
        design $name strike [strike_inputs] edges [jetcor::pulse::edge_inputs [dict get $design header]]] $content \
        {kit library corner design strike edges}]
    set paths [jetcor::timedpath::reported $design]
    set path [lindex $paths 0]
    set folder [run_folder [dict get $design library] $corner $name check]
    file delete -force $folder
    set setup [jetcor::timedpath::path $design $path 1 $folder]
    set stages [jetcor::study::stage_facts $design [dict get $setup stages]]
    set keys {instance cell from_pin to_pin state}
    set ours [lmap stage $stages {dict filter $stage key {*}$keys}]
    set theirs [lmap stage [dict get $content stages] {dict filter $stage key {*}$keys}]
    if {[llength $paths] != 1 || $ours ne $theirs} {
        lappend differences "the stages of sta's path are {$ours}, committed {$theirs}"
    } else {
        foreach stage $stages other [dict get $content stages] {
            set load [dict get $other load_fF]
            if {abs([dict get $stage load_fF] - $load) > $pct / 100.0 * $load} {
                lappend differences "[dict get $stage instance] loaded by [dict get $stage load_fF] fF, committed $load fF"
            }
        }
    }

    if {![llength $differences]} {
        set row [lindex [dict get $content levels $check_level rows] $check_target-1]
        set charge [dict get $row charge_fC]
        set plan [plan $kit [dict get $setup stages]]
        set rests [dict get $plan $check_level rests]
        set circuit [jetcor::strikedeck::path_circuit $setup $kit $corner]
        lassign $circuit - nodes vdd window
        set control [check_lines $check_level $charge [dict get $plan $check_level entry diffusion] $nodes $rests $vdd $window \
            [dict get $design header]]
        set log [jetcor::pathdeck::run $folder [deck $circuit $control] $kit]
        set runs [collect $log [dict create $check_level {check 1}] [dict create $check_level [llength $rests]]]
        set found [judge $log $runs [list $check_level check 1] $rests $vdd [dict get $design header]]
        lappend differences {*}[jetcor::study::stage_differences "launching level $check_level, target $check_target, $charge fC" \
            [dict get $found stages] [dict get $row stages]]
    }

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [expr {[llength $differences] ? [join $differences \n] : "no difference ([jetcor::study::bounds_text])"}]
    close $channel
    if {[llength $differences]} {
        error "$committed differs from a fresh run:\n[join $differences \n]"
    }
    return $row
}
