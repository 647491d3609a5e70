namespace eval jetcor::qcrit {
    variable bottom_fC 0.01
    variable top_fC 1000.0
    variable steps 12
    # The deck echoes its charges to six digits, far inside the last step's 0.28%
    variable replay_tolerance 1e-4
    variable anchor_fF 10.0
    variable anchor_pct 1.0
}

proc jetcor::qcrit::run_folder {library corner name index part} {
    return [file join $jetcor::root build qcrit run $library $corner $name path_$index $part]
}

# Relative to the repository root, as the path folders of jetcor::timedpath::folder are
proc jetcor::qcrit::result_path {library name index} {
    return [file join build qcrit $library ${name}_$index.qcrit]
}

# Charges of a bisection's runs in order: both ends of the bracket, then each step's geometric
# middle, as the deck must have run them given each run's verdict
proc jetcor::qcrit::replay {verdicts} {
    variable bottom_fC
    variable top_fC
    set low $bottom_fC
    set high $top_fC
    set charges [list $low $high]
    foreach crossed [lrange $verdicts 2 end] {
        set charge [expr {sqrt($low * $high)}]
        lappend charges $charge
        if {$crossed} {
            set high $charge
        } else {
            set low $charge
        }
    }
    return [list $charges $low $high]
}

# DECK

# Control lines of the bisection at one launching level. Each run stops at the path end's first
# crossing of VDD/2. A run that does not cross runs its whole window, and again with a window
# twice as long while any watched output has not returned to its rail. Settle of 0 watches no
# return, for a capacitor that keeps its charge.
proc jetcor::qcrit::level_lines {level launch_volts diffusion nodes rests vdd window_ps settle {uic 0} {step_ps ""}} {
    variable bottom_fC
    variable top_fC
    variable steps
    set retries $jetcor::strikedeck::retries
    set return_volts $jetcor::strikedeck::return_volts
    set half [jetcor::strike::number [expr {$vdd / 2.0}]]
    set t0 [jetcor::strike::number [expr {$jetcor::strike::delay_ps * 1e-12}]]
    if {$step_ps eq ""} {
        set step_ps $jetcor::strike::path_step_ps
    }
    set step [jetcor::strike::number [expr {$step_ps * 1e-12}]]
    set scale [jetcor::strike::number [jetcor::strike::coulombs 1]]
    set other [expr {$diffusion eq "n" ? "p" : "n"}]
    set end [lindex $nodes end]
    set end_rest [lindex $rests end]
    set toward [expr {$end_rest ? "<" : ">"}]

    lappend lines "* launching level $level"
    lappend lines "alterparam launch = [jetcor::strike::number $launch_volts]"
    lappend lines "alterparam q_$other = 0"
    lappend lines {*}[bisection_open $bottom_fC $top_fC [expr {$steps + 2}]]
    lappend lines "let coulombs = \$charge * $scale"
    lappend lines "alterparam q_$diffusion = \$&coulombs"
    lappend lines "reset"

    # attempts
    lappend lines "set window = \"[jetcor::strike::number [expr {$window_ps * 1e-12}]]\""
    lappend lines "set crossed = \"0\""
    lappend lines "repeat [expr {$retries + 1}]"
    lappend lines "destroy all"
    lappend lines "let stop = $t0 + \$window"
    lappend lines "stop when v($end) $toward $half"
    lappend lines "tran $step \$&stop 0 $step[expr {$uic ? " uic" : ""}]"
    lappend lines "delete all"
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    lappend lines "meas tran extreme [expr {$end_rest ? "min" : "max"}] v($end)"
    lappend lines "let prior = v($end)\[count - 2\]"
    lappend lines "let final = v($end)\[count - 1\]"
    lappend lines "echo \"BISECT $level \$run \$charge window=\$window last=\$&last stop=\$&stop extreme=\$&extreme prior=\$&prior final=\$&final\""
    lappend lines "let unsettled = 0"
    set index 0
    foreach node $nodes rest $rests {
        incr index
        lappend lines "let initial_$index = v($node)\[0\]"
        lappend lines "let final_$index = v($node)\[count - 1\]"
        lappend lines "echo \"NODE $level \$run $index initial=\$&initial_$index final=\$&final_$index\""
        if {$settle} {
            lappend lines "if abs(final_$index - [jetcor::strike::number [expr {$rest ? $vdd : 0}]]) >= $return_volts"
            lappend lines "let unsettled = unsettled + 1"
            lappend lines "end"
        }
    }
    lappend lines "if extreme $toward $half" "set crossed = \"1\"" "break" "end"
    lappend lines "if unsettled = 0" "break" "end"
    lappend lines "let longer = 2 * \$window"
    lappend lines "set window = \"\$&longer\""
    lappend lines "end"
    lappend lines "if \$crossed = 0" "if unsettled > 0" "echo \"UNSETTLED $level \$run\"" "set searching = \"0\"" "end" "end"

    lappend lines {*}[bisection_close crossed]
    return $lines
}

# Control lines that open a geometric bisection of the variable charge in fC over a count of
# runs: both ends of the bracket first, then its middle, while searching holds 1
proc jetcor::qcrit::bisection_open {bottom_fC top_fC runs} {
    set numbers {}
    for {set index 1} {$index <= $runs} {incr index} {
        lappend numbers $index
    }
    lappend lines "set low = \"[jetcor::strike::number $bottom_fC]\""
    lappend lines "set high = \"[jetcor::strike::number $top_fC]\""
    lappend lines "set searching = \"1\""
    lappend lines "foreach run [join $numbers]"
    lappend lines "if \$searching = 1"
    lappend lines "if \$run = 1" "let charge = \$low" "end"
    lappend lines "if \$run = 2" "let charge = \$high" "end"
    lappend lines "if \$run > 2" "let charge = sqrt(\$low * \$high)" "end"
    lappend lines "set charge = \"\$&charge\""
    return $lines
}

# Control lines that close the bisection on a control variable of 1 or 0: a bottom that is 1 or
# a top that is 0 ends the search, and any later run moves one end of the bracket
proc jetcor::qcrit::bisection_close {verdict} {
    lappend lines "if \$run = 1" "if \$$verdict = 1" "set searching = \"0\"" "end" "end"
    lappend lines "if \$run = 2" "if \$$verdict = 0" "set searching = \"0\"" "end" "end"
    lappend lines "if \$run > 2" "if \$$verdict = 1" "set high = \"\$charge\"" "else" "set low = \"\$charge\"" "end" "end"
    lappend lines "end" "end"
    return $lines
}

# The bisection deck of one path: the path deck's circuit with the launching input at a parameter
# level, a strike source of each diffusion on the first stage's output, and both launching levels'
# searches. Plan holds each level's first-stage entry and resting levels.
proc jetcor::qcrit::write {setup kit corner plan} {
    lassign [jetcor::strikedeck::path_circuit $setup $kit $corner] lines nodes vdd window
    set struck [lindex $nodes 0]

    lappend lines "* STRIKE ON THE FIRST STAGE'S OUTPUT" ".param launch=0 q_n=0 q_p=0" \
        [jetcor::strike::source Istrike_n $struck n q_n] [jetcor::strike::source Istrike_p $struck p q_p] ""
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save [join $nodes]"
    foreach level {0 1} {
        lappend lines {*}[level_lines $level [expr {$level ? $vdd : 0}] [dict get $plan $level entry diffusion] \
            $nodes [dict get $plan $level rests] $vdd $window 1]
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text [join $lines \n] nodes $nodes window_ps $window vdd $vdd]
}

# SESSION OUTPUT

# Verdict of one run from its attempts, each a BISECT text and its NODE texts. Every watched
# output starts at its rail. A run that crossed ended at the path end's first point past VDD/2 or
# ran its whole window; one that did not ran its whole window, and only its last attempt has
# every output back on its rail where settle is asked for. Gives crossed and the last window in s.
proc jetcor::qcrit::judge {context attempts rests vdd settle} {
    set retries $jetcor::strikedeck::retries
    set return_volts $jetcor::strikedeck::return_volts
    set half [expr {$vdd / 2.0}]
    set end_rest [lindex $rests end]
    if {![llength $attempts]} {
        error "$context: no run"
    }
    jetcor::strike::check_attempts $context [llength $attempts] $retries
    set previous ""
    set number 0
    foreach attempt $attempts {
        incr number
        set at "$context, attempt $number"
        lassign $attempt run nodes
        foreach key {window last stop extreme prior final} {
            set $key [jetcor::measure::value $run $key $at]
        }
        if {$previous ne "" && abs($window - 2 * $previous) > 1e-6 * $window} {
            error "$at: window $window s is not twice the $previous s before it"
        }
        set previous $window
        set returned [jetcor::strike::returned $at $nodes $rests $vdd $return_volts]
        set passes [expr {$end_rest ? $extreme < $half : $extreme > $half}]
        set final_passes [expr {$end_rest ? $final < $half : $final > $half}]
        set prior_passes [expr {$end_rest ? $prior < $half : $prior > $half}]
        if {$last > $stop * (1 + 1e-6)} {
            error "$at: the run ended at [format %.6g $last] s, past its stop time [format %.6g $stop] s"
        }
        set whole [expr {$last >= $stop * (1 - 1e-6)}]
        if {!$whole && !($passes && $final_passes && !$prior_passes)} {
            error "$at: the run stopped at [format %.6g $last] s, before its stop time [format %.6g $stop] s, and not at the path end's first crossing of VDD/2"
        }
        set last_attempt [expr {$number == [llength $attempts]}]
        if {$passes || !$settle || $returned} {
            if {!$last_attempt} {
                error "$at: ran again though its verdict was known"
            }
            return [list $passes $window]
        }
        if {$last_attempt} {
            if {$number == $retries + 1} {
                error "$context: an output has not returned within [expr {$return_volts * 1000}] mV of its rail after $retries longer windows"
            }
            error "$context: an output has not returned to its rail and the run was not made again"
        }
    }
}

# Both launching levels of a bisection session: each run judged, the charges replayed from the
# verdicts, and the bracket's top as the level's critical charge. A bracket whose bottom crosses
# or whose top does not, a missing run or a line that cannot be read fails the search.
proc jetcor::qcrit::parse {log rests vdd settle} {
    variable bottom_fC
    variable top_fC
    variable steps
    variable replay_tolerance
    set text [jetcor::read_text $log "bisection output"]
    set runs [expr {$steps + 2}]
    set attempts {}
    set charges {}
    foreach line [split $text \n] {
        if {![regexp {^(BISECT|NODE|UNSETTLED) (\S+) (\S+)(.*)$} $line -> kind level run rest]} {
            continue
        }
        if {$level ni [dict keys $rests] || ![string is integer -strict $run] || $run < 1 || $run > $runs} {
            error "$log: garbled line '$line'"
        }
        set key [list $level $run]
        switch -- $kind {
            BISECT {
                if {![regexp {^ (\S+) (.*)$} $rest -> charge values] || ![string is double -strict $charge]} {
                    error "$log: garbled line '$line'"
                }
                if {[dict exists $charges $key] && [dict get $charges $key] != $charge} {
                    error "$log: launching level $level, run $run: charge $charge fC after [dict get $charges $key] fC"
                }
                dict set charges $key $charge
                dict lappend attempts $key [list $values {}]
            }
            NODE {
                if {![regexp {^ (\d+) (.*)$} $rest -> index values] || ![dict exists $attempts $key]} {
                    error "$log: garbled line '$line'"
                }
                set attempts [jetcor::strike::add_result $attempts $key $index $values "$log: launching level $level, run $run"]
            }
            UNSETTLED {
                error "$log: launching level $level, run $run: an output did not return within [expr {$jetcor::strikedeck::return_volts * 1000}] mV of its rail after $jetcor::strikedeck::retries longer windows"
            }
        }
    }

    set result {}
    foreach level [dict keys $rests] {
        set verdicts {}
        set records {}
        for {set run 1} {$run <= $runs} {incr run} {
            set key [list $level $run]
            set context "$log: launching level $level, run $run"
            if {![dict exists $attempts $key]} {
                error "$context: no run"
            }
            lassign [judge $context [dict get $attempts $key] [dict get $rests $level] $vdd $settle] crossed window
            set expected [lindex [lindex [replay [concat $verdicts 0]] 0] $run-1]
            set charge [dict get $charges $key]
            if {abs($charge - $expected) > $replay_tolerance * $expected} {
                error "$context: charge $charge fC, where the bisection needs [format %.6g $expected] fC"
            }
            if {$run == 1 && $crossed} {
                error "$log: launching level $level: the path end already crosses VDD/2 at the bracket's bottom, $bottom_fC fC"
            }
            if {$run == 2 && !$crossed} {
                error "$log: launching level $level: the path end does not cross VDD/2 at the bracket's top, $top_fC fC"
            }
            lappend verdicts $crossed
            lappend records [list [format %.6g $charge] $crossed [format %.6g [expr {$window * 1e12}]]]
        }
        set low ""
        set top ""
        foreach record $records {
            lassign $record charge crossed
            if {$crossed && ($top eq "" || $charge < $top)} {
                set top $charge
            }
            if {!$crossed && ($low eq "" || $charge > $low)} {
                set low $charge
            }
        }
        dict set result $level [dict create qcrit_fC $top bracket_fC [list $low $top] runs $records]
    }
    return $result
}

# The smaller of two critical charges by key, with its key; a tie keeps the first
proc jetcor::qcrit::least {values} {
    set found ""
    dict for {key value} $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "critical charge '$value' of $key is not a positive number"
        }
        if {$found eq "" || $value < [lindex $found 1]} {
            set found [list $key $value]
        }
    }
    if {$found eq ""} {
        error "no critical charges to compare"
    }
    return $found
}

# SESSIONS

# One path's bisection at both launching levels in one ngspice session
proc jetcor::qcrit::session {design path index} {
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set folder [run_folder [dict get $design library] $corner [dict get $design name] $index bisection]
    file delete -force $folder
    set setup [jetcor::timedpath::path $design $path $index $folder]
    set stages [dict get $setup stages]

    set plan {}
    set rests {}
    foreach level {0 1} {
        dict set rests $level [jetcor::strikedeck::resting $kit $stages $level]
        dict set plan $level [dict create entry [jetcor::strikedeck::first_entry $kit $stages $level] rests [dict get $rests $level]]
    }
    set deck [write $setup $kit $corner $plan]
    set log [jetcor::pathdeck::run $folder [dict get $deck text] $kit]
    set levels [parse $log $rests [dict get $deck vdd] 1]
    foreach level {0 1} {
        dict set levels $level [dict merge [dict get $plan $level] [dict get $levels $level]]
    }
    return [dict create setup $setup plan $plan levels $levels window_ps [dict get $deck window_ps]]
}

# ANCHOR

# A bare capacitor with no driver through the same bisection, at the largest step of any strike
# deck: pulled up by the p diffusion from 0 V at launching level 0, and down by the n diffusion
# from VDD at level 1. Both must need C VDD/2 within the anchor's bound.
proc jetcor::qcrit::anchor_deck {vdd} {
    variable anchor_fF
    set window $jetcor::pulse::window_ps

    # The node floats on its capacitor alone and starts from its IC, as it has no operating point
    lappend lines "* jetcor critical charge of a bare capacitor"
    lappend lines ".option numdgt=8"
    lappend lines ".param launch=0 q_n=0 q_p=0"
    lappend lines "Cbare bare 0 [jetcor::strike::number [expr {$anchor_fF * 1e-15}]] IC={launch}"
    lappend lines [jetcor::strike::source Istrike_n bare n q_n] [jetcor::strike::source Istrike_p bare p q_p] ""
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save bare"
    set step [jetcor::strike::largest_step_ps]
    lappend lines {*}[level_lines 0 0 p bare 0 $vdd $window 0 1 $step]
    lappend lines {*}[level_lines 1 $vdd n bare 1 $vdd $window 0 1 $step]
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Each level's critical charge against C VDD/2; a miss past the bound fails
proc jetcor::qcrit::anchor_check {levels vdd} {
    variable anchor_fF
    variable anchor_pct
    set expected [expr {$anchor_fF * $vdd / 2.0}]
    set rows {}
    set failures {}
    foreach level {0 1} {
        set found [dict get $levels $level qcrit_fC]
        set error [expr {100.0 * ($found - $expected) / $expected}]
        lappend rows [dict create level $level diffusion [expr {$level ? "n" : "p"}] qcrit_fC $found expected_fC [format %.6g $expected] error_pct [format %.4f $error]]
        if {abs($error) > $anchor_pct} {
            lappend failures "launching level $level: $found fC against C VDD/2 = [format %.6g $expected] fC ([format %+.3f $error]%), past $anchor_pct%"
        }
    }
    if {[llength $failures]} {
        error "critical charge of a bare $anchor_fF fF capacitor: [join $failures {; }]"
    }
    return $rows
}

proc jetcor::qcrit::anchor {kit} {
    set corner [jetcor::kit::get $kit typical]
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set folder [file join $jetcor::root build qcrit anchor $kit]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [anchor_deck $vdd]
    close $channel
    set log [jetcor::deck::run "" $deck]
    set levels [parse $log [dict create 0 0 1 1] $vdd 0]
    return [dict create kit $kit corner $corner vdd $vdd capacitor_fF $jetcor::qcrit::anchor_fF \
        step_ps [jetcor::strike::largest_step_ps] rows [anchor_check $levels $vdd]]
}

# THE MODEL'S FIGURE

namespace eval jetcor::qcrit {
    # Sixteen halvings of ln(1000/1) leave a bracket of 0.011% on the charge list of both kits
    variable model_steps 16
}

# Eq (2) down the path from the first stage's lookup at a charge. A lookup that fails, as where
# the onset leaves the charge list between two loads, fails the model's figure with the charge
# named, and is never read as no pulse.
proc jetcor::qcrit::model_run {stages models table entry load rest charge} {
    if {[catch {jetcor::pulsetable::width $table $entry $charge $load} width]} {
        error "the model at [jetcor::strike::number $charge] fC: $width"
    }
    return [jetcor::propagation::carry $stages $models $width $rest]
}

proc jetcor::qcrit::reaches {carried} {
    return [expr {[lindex [dict get $carried widths] end] > 0}]
}

# Where a pulse that does not reach the path's end dies: the stage whose width is zero first,
# that stage's d and the width it was given, with the first stage's width at the figure and the
# first stage's onset at its load
proc jetcor::qcrit::limit {carried first_ps onset} {
    set widths [dict get $carried widths]
    set stage [expr {[lsearch -exact -real $widths 0.0] + 1}]
    if {$stage == 0} {
        error "the model's limit of a pulse that reaches the path's end"
    }
    set delay ""
    set cut ""
    if {$stage > 1} {
        set delay [lindex [dict get $carried delays] $stage-1]
        set cut [jetcor::strike::time_text [lindex $widths $stage-2]]
        if {$delay ne ""} {
            set delay [jetcor::strike::time_text $delay]
        }
    }
    return [dict create stage $stage delay_ps $delay cut_ps $cut first_ps [jetcor::strike::time_text $first_ps] \
        onset_fC [expr {$onset eq "" ? "" : [jetcor::strike::number $onset]}]]
}

# The model's critical charge at one launching level, bisected geometrically on the first stage's
# lookup and eq (2) between the table's least and largest listed charges: the bracket's top after
# model_steps steps. Gives the figure, "" where the largest charge does not reach the path's end,
# and the limit at the bracket's bottom, or at its top where there is no figure. A bottom that
# already reaches the end leaves the figure below the table and fails.
proc jetcor::qcrit::model {stages models table entry rest} {
    variable model_steps
    set found [jetcor::pulsetable::entry $table [dict get $entry bias] [dict get $entry net] [dict get $entry diffusion]]
    set load [dict get [lindex $stages 0] load_fF]
    set charges [dict get $table charges_fC]
    set low [lindex $charges end]
    set high [lindex $charges 0]

    # bracket
    set at_low [model_run $stages $models $table $found $load $rest $low]
    if {[reaches $at_low]} {
        error "[jetcor::pulsetable::context $table $found]: eq (2) carries the pulse at the table's least charge, $low fC, to the path's end"
    }
    set at_high [model_run $stages $models $table $found $load $rest $high]
    set onset [jetcor::pulsetable::onset $table $found $load]
    if {![reaches $at_high]} {
        return [dict create model_fC "" limit [limit $at_high [lindex [dict get $at_high widths] 0] $onset]]
    }

    # bisection
    for {set step 0} {$step < $model_steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set carried [model_run $stages $models $table $found $load $rest $middle]
        if {[reaches $carried]} {
            set high $middle
            set at_high $carried
        } else {
            set low $middle
            set at_low $carried
        }
    }
    return [dict create model_fC [jetcor::strike::number $high] \
        limit [limit $at_low [lindex [dict get $at_high widths] 0] $onset]]
}

# The model's error against the path's bisection in percent, or "" without a figure
proc jetcor::qcrit::model_error {model_fC qcrit_fC} {
    if {$model_fC eq ""} {
        return ""
    }
    return [format %.2f [expr {100.0 * ($model_fC - $qcrit_fC) / $qcrit_fC}]]
}

# RESULT FILES

namespace eval jetcor::qcrit {
    variable format jetcor-qcrit-3
}

# A figure of the model with its error against the bisection's charge: a positive charge or
# none, and the error as the two charges give it to its two decimals
proc jetcor::qcrit::check_model {where model_fC error_pct qcrit_fC} {
    if {$model_fC eq ""} {
        if {$error_pct ne ""} {
            error "$where: a model error of '$error_pct'% with no model figure"
        }
        return
    }
    if {![string is double -strict $model_fC] || $model_fC <= 0} {
        error "$where: model figure '$model_fC' is not a positive number or none"
    }
    if {![string is double -strict $error_pct]} {
        error "$where: model error '$error_pct' is not a number"
    }
    set expected [expr {100.0 * ($model_fC - $qcrit_fC) / $qcrit_fC}]
    if {abs($error_pct - $expected) > 0.005 + 1e-9} {
        error "$where: model error $error_pct%, where $model_fC fC against $qcrit_fC fC gives [format %.2f $expected]%"
    }
}

# Where the model's pulse dies below its figure: a stage of the path, with that stage's d and
# the width it was given from the second stage on
proc jetcor::qcrit::check_limit {where limit count} {
    if {[catch {dict size $limit}]} {
        error "$where: model limit '$limit' is not a record"
    }
    if {[dict exists $limit left_out]} {
        if {[dict size $limit] != 1 || [dict get $limit left_out] eq ""} {
            error "$where: a model limit of a left-out table with no reason or with other keys"
        }
        return
    }
    foreach key {stage delay_ps cut_ps first_ps onset_fC} {
        if {![dict exists $limit $key]} {
            error "$where: model limit has no $key"
        }
    }
    set stage [dict get $limit stage]
    if {![string is integer -strict $stage] || $stage < 1 || $stage > $count} {
        error "$where: model limit at stage '$stage', not one of the path's $count stages"
    }
    foreach key {delay_ps first_ps onset_fC} {
        set value [dict get $limit $key]
        if {$value ne "" && ![string is double -strict $value]} {
            error "$where: model limit's $key '$value' is not a number"
        }
    }
    set cut [dict get $limit cut_ps]
    if {$stage > 1 != [string is double -strict $cut]} {
        error "$where: model limit at stage $stage with a cut width of '$cut' ps"
    }
}

# A path's result, each launching level with its search, direct runs and the model's figure; a
# record that lacks a key, holds a charge that is not positive or an error its charges do not
# give fails
proc jetcor::qcrit::check {path content} {
    variable format
    if {[catch {dict size $content}]} {
        error "$path: not a critical-charge file"
    }
    foreach key {format kit library corner design path source from to stages levels qcrit_fC level model_fC model_error_pct bisection_s direct_s} {
        if {![dict exists $content $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $content format] ne $format} {
        error "$path: format '[dict get $content format]', not $format"
    }
    set bisected [expr {[dict get $content source] eq "bisection"}]
    if {$bisected != [string is double -strict [dict get $content bisection_s]]} {
        error "$path: critical charges from '[dict get $content source]' with a bisection time of '[dict get $content bisection_s]' s"
    }
    set count [llength [dict get $content stages]]
    set levels {}
    foreach level {0 1} {
        if {![dict exists $content levels $level]} {
            error "$path: no launching level $level"
        }
        set block [dict get $content levels $level]
        foreach key {entry rests qcrit_fC bracket_fC runs direct failures model_fC model_error_pct model_limit} {
            if {![dict exists $block $key]} {
                error "$path, launching level $level: no $key"
            }
        }
        dict set levels $level [dict get $block qcrit_fC]
        check_model "$path, launching level $level" [dict get $block model_fC] [dict get $block model_error_pct] [dict get $block qcrit_fC]
        check_limit "$path, launching level $level" [dict get $block model_limit] $count
    }
    lassign [least $levels] level value
    if {$level != [dict get $content level] || $value != [dict get $content qcrit_fC]} {
        error "$path: critical charge [dict get $content qcrit_fC] fC at level [dict get $content level], where the levels give $value fC at level $level"
    }
    set model [dict get $content model_fC]
    set least_model [model_least [dict get $content levels]]
    if {$model eq "" ? $least_model ne "" : ($least_model eq "" || $model != $least_model)} {
        error "$path: model figure '$model' fC, where the levels give '$least_model' fC"
    }
    check_model $path $model [dict get $content model_error_pct] $value
    return $content
}

proc jetcor::qcrit::read {path} {
    return [check $path [jetcor::read_generated $path "critical-charge file"]]
}

# The model's least charge over both levels, where either level has one
proc jetcor::qcrit::model_least {levels} {
    set found {}
    dict for {level block} $levels {
        if {[dict get $block model_fC] ne ""} {
            dict set found $level [dict get $block model_fC]
        }
    }
    return [expr {[dict size $found] ? [lindex [least $found] 1] : ""}]
}

# COMMANDS

# One reported path of a design by its index
proc jetcor::qcrit::reported_path {design index} {
    set paths [jetcor::timedpath::reported $design]
    if {![string is integer -strict $index] || $index < 1 || $index > [llength $paths]} {
        error "[dict get $design name] has no path '$index'; sta reported [llength $paths]"
    }
    return [lindex $paths $index-1]
}

# The first stage's pulse table, or the reason it is left out of the transient analyses
proc jetcor::qcrit::first_table {design cell tables} {
    set table_path [jetcor::pulse::table_path $tables [dict get $design kit] [dict get $design corner] $cell]
    lassign [jetcor::pulsepoints::judged $table_path] table left_out
    if {$left_out ne ""} {
        return [dict create left_out $left_out]
    }
    return [dict create table $table]
}

# The model's figure at both launching levels from the first stage's table. A table left out
# gives no figure, with the reason as its limit.
proc jetcor::qcrit::model_levels {design index stages levels first} {
    set models {}
    foreach level {0 1} {
        set block [dict get $levels $level]
        if {[dict exists $first left_out]} {
            dict set models $level [dict create model_fC "" limit [dict create left_out [dict get $first left_out]]]
            continue
        }
        if {[catch {model $stages [dict get $design models] [dict get $first table] [dict get $block entry] [lindex [dict get $block rests] 0]} found]} {
            error "[dict get $design name] path $index, launching level $level: $found"
        }
        dict set models $level $found
    }
    return $models
}

# A path's result from each level's critical charge, its direct runs and the model's figure,
# written whether or not the direct runs hold it; a path they do not hold fails. Source names
# where the critical charges come from, this run's bisection or a committed study file.
proc jetcor::qcrit::write_result {design path index stages levels direct models source times output} {
    set results {}
    set qcrits {}
    set failures {}
    foreach level {0 1} {
        set block [dict get $levels $level]
        set qcrit [dict get $block qcrit_fC]
        set missed [jetcor::direct::verdict $qcrit [dict get $direct $level]]
        lappend failures {*}[lmap failure $missed {string cat "launching level $level: " $failure}]
        dict set qcrits $level $qcrit
        set model [dict get $models $level model_fC]
        dict set results $level [dict create entry [dict get $block entry] rests [dict get $block rests] qcrit_fC $qcrit \
            bracket_fC [dict get $block bracket_fC] runs [dict get $block runs] direct [dict get $direct $level] \
            failures $missed model_fC $model model_error_pct [model_error $model $qcrit] model_limit [dict get $models $level limit]]
    }
    lassign [least $qcrits] least_level least_fC
    set model [model_least $results]
    set content [dict create format $jetcor::qcrit::format \
        generator "jetcor qcrit from ngspice runs on the path decks (make qcrit)" \
        kit [dict get $design kit] library [dict get $design library] corner [dict get $design corner] \
        design [dict get $design name] path $index source $source \
        from [dict get $path startpoint] to [dict get $path endpoint] \
        stages $stages qcrit_fC $least_fC level $least_level \
        model_fC $model model_error_pct [model_error $model $least_fC] {*}$times levels $results]
    check $output $content
    jetcor::write_generated $output "Generated by jetcor qcrit from ngspice runs on the path decks; edit the method, not this file" $content stages
    if {[llength $failures]} {
        error "[dict get $design name] path $index: critical charge not held by its direct runs: [join $failures {; }]"
    }
    return $content
}

# One path's critical charge: the bisection, the model's figure, and the direct runs in a fresh
# process. The model runs before the direct runs.
proc jetcor::qcrit::run_path {design index tables output} {
    set path [reported_path $design $index]
    set first [first_table $design [dict get [lindex [dict get $path stages] 0] cell] $tables]

    set start [clock milliseconds]
    set bisection [session $design $path $index]
    set middle [clock milliseconds]
    set stages [jetcor::study::stage_facts $design [dict get $bisection setup stages]]
    set models [model_levels $design $index $stages [dict get $bisection levels] $first]
    set direct_start [clock milliseconds]
    set direct [jetcor::direct::session $design $index $bisection]
    set end [clock milliseconds]
    set times [dict create bisection_s [format %.1f [expr {($middle - $start) / 1000.0}]] \
        direct_s [format %.1f [expr {($end - $direct_start) / 1000.0}]]]
    return [write_result $design $path $index $stages [dict get $bisection levels] $direct $models bisection $times $output]
}

# One path's committed critical charges held by its direct runs in a fresh process, with the
# model's figure from the pulse tables. The committed path must be the one sta reported in this
# run, stage by stage, and each level's entry and resting levels must follow from it as before.
proc jetcor::qcrit::hold_path {design index study tables output} {
    set path [reported_path $design $index]
    set first [first_table $design [dict get [lindex [dict get $path stages] 0] cell] $tables]
    set record [study_path_record $study [read_study $study] $index "[dict get $design name] path $index"]
    set folder [run_folder [dict get $design library] [dict get $design corner] [dict get $design name] $index direct]
    set setup [jetcor::timedpath::path $design $path $index $folder]
    set stages [jetcor::study::stage_facts $design [dict get $setup stages]]
    set problems [path_differences $record $path $stages]
    if {[llength $problems]} {
        error "$study: [dict get $design name] path $index is no longer the path that sta timed: [join $problems {; }]"
    }

    set levels {}
    set kit [dict get $design kit]
    foreach level {0 1} {
        set block [dict get $record levels $level]
        set entry [jetcor::strikedeck::first_entry $kit [dict get $setup stages] $level]
        set rests [jetcor::strikedeck::resting $kit [dict get $setup stages] $level]
        if {$entry ne [dict get $block entry] || $rests ne [dict get $block rests]} {
            error "$study: [dict get $design name] path $index, launching level $level: entry {[dict get $block entry]} resting at {[dict get $block rests]}, where the path gives {$entry} resting at {$rests}"
        }
        dict set levels $level $block
    }
    set models [model_levels $design $index $stages $levels $first]
    set start [clock milliseconds]
    set direct [jetcor::direct::session $design $index [dict create setup $setup levels $levels]]
    set times [dict create bisection_s "" direct_s [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]]
    return [write_result $design $path $index $stages $levels $direct $models $study $times $output]
}

# Every path's result of some designs at a library's typical corner, against sta's report of
# this run: a path without a result, a result of another path or one its direct runs missed fails
proc jetcor::qcrit::collect {library names} {
    set kit [jetcor::kit::of_library $library]
    set corner [jetcor::kit::get $kit typical]
    set records {}
    set problems {}
    foreach name $names {
        set report [file join [jetcor::timedpath::folder $library $corner $name] paths.txt]
        set index 0
        foreach path [jetcor::paths::parse_report [jetcor::read_text $report "path report"]] {
            incr index
            set file [result_path $library $name $index]
            if {![file isfile $file]} {
                lappend problems "$name path $index has no critical charge: $file does not exist"
                continue
            }
            if {[catch {read $file} record]} {
                lappend problems $record
                continue
            }
            if {[dict get $record from] ne [dict get $path startpoint] || [dict get $record to] ne [dict get $path endpoint]
                || [dict get $record corner] ne $corner || [dict get $record library] ne $library} {
                lappend problems "$file is not the result of $name path $index at $corner"
                continue
            }
            foreach level {0 1} {
                foreach failure [dict get $record levels $level failures] {
                    lappend problems "$name path $index, launching level $level: $failure"
                }
            }
            lappend records $record
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $records
}

# The path of least critical charge among records, as design and path with its charge
proc jetcor::qcrit::least_path {records} {
    set values {}
    foreach record $records {
        dict set values "[dict get $record design] [dict get $record path]" [dict get $record qcrit_fC]
    }
    return [least $values]
}

# STUDY FILES

namespace eval jetcor::qcrit {
    variable study_format jetcor-qcrit-study-1
}

proc jetcor::qcrit::study_path {folder kit corner name} {
    return [file join $folder $kit $corner $name.qcrit]
}

# The last step's bracket in percent, which bounds how far two bisections of one path may part
proc jetcor::qcrit::bracket_pct {} {
    variable bottom_fC
    variable top_fC
    variable steps
    return [expr {(pow($top_fC / $bottom_fC, 1.0 / (1 << $steps)) - 1) * 100}]
}

# Settings that a study file's charges depend on
proc jetcor::qcrit::study_inputs {} {
    variable bottom_fC
    variable top_fC
    variable steps
    set strike [jetcor::strike::inputs]
    return [dict create tau_a_ps [dict get $strike tau_a_ps] tau_b_ps [dict get $strike tau_b_ps] \
        delay_ps [dict get $strike delay_ps] path_step_ps $jetcor::strike::path_step_ps \
        bottom_fC $bottom_fC top_fC $top_fC steps $steps margin_pct $jetcor::direct::margin_pct \
        margin_fC $jetcor::direct::margin_fC charge_pct $jetcor::direct::charge_pct]
}

# What a study file keeps of a path's result: its stages, and each level's search and direct
# runs. The model's figure is left out, since each run takes it from the pulse tables of the day.
proc jetcor::qcrit::study_record {result} {
    set levels {}
    foreach level {0 1} {
        dict set levels $level [dict filter [dict get $result levels $level] key entry rests qcrit_fC bracket_fC runs direct]
    }
    return [dict create path [dict get $result path] from [dict get $result from] to [dict get $result to] \
        stages [lmap stage [dict get $result stages] {lrange $stage 0 end}] qcrit_fC [dict get $result qcrit_fC] level [dict get $result level] levels $levels]
}

proc jetcor::qcrit::study_content {design records} {
    return [dict create format $jetcor::qcrit::study_format generator "jetcor qcrit from ngspice runs on the path decks (make qcrit)" \
        kit [dict get $design kit] library [dict get $design library] corner [dict get $design corner] \
        design [dict get $design name] inputs [study_inputs] paths [lmap record $records {study_record $record}]]
}

# One committed path: its stages, and at each level a positive critical charge at the top of its
# bracket, resting levels for every stage, and direct runs that hold it
proc jetcor::qcrit::check_study_path {where record} {
    foreach key {path from to stages qcrit_fC level levels} {
        if {![dict exists $record $key]} {
            error "$where: no $key"
        }
    }
    set stages [dict get $record stages]
    if {![llength $stages]} {
        error "$where: no stages"
    }
    set number 0
    foreach stage $stages {
        incr number
        if {[catch {dict size $stage}]} {
            error "$where, stage $number: not a record"
        }
        foreach key $jetcor::study::stage_keys {
            if {![dict exists $stage $key]} {
                error "$where, stage $number: no $key"
            }
        }
        set load [dict get $stage load_fF]
        if {![string is double -strict $load] || $load <= 0} {
            error "$where, stage $number: load '$load' fF is not a positive number"
        }
    }
    set charges {}
    foreach level {0 1} {
        set at "$where, launching level $level"
        if {![dict exists $record levels $level]} {
            error "$where: no launching level $level"
        }
        set block [dict get $record levels $level]
        foreach key {entry rests qcrit_fC bracket_fC runs direct} {
            if {![dict exists $block $key]} {
                error "$at: no $key"
            }
        }
        set qcrit [dict get $block qcrit_fC]
        if {![string is double -strict $qcrit] || $qcrit <= 0} {
            error "$at: critical charge '$qcrit' fC is not a positive number"
        }
        set bracket [dict get $block bracket_fC]
        if {[llength $bracket] != 2 || ![string is double -strict [lindex $bracket 0]] || [lindex $bracket 1] != $qcrit
            || [lindex $bracket 0] >= $qcrit} {
            error "$at: bracket '$bracket' fC does not close on the critical charge $qcrit fC"
        }
        if {[llength [dict get $block rests]] != [llength $stages]} {
            error "$at: [llength [dict get $block rests]] resting levels for [llength $stages] stages"
        }
        set direct [dict get $block direct]
        if {[catch {dict size $direct}]} {
            error "$at: direct runs '$direct' are not a record"
        }
        dict for {side run} $direct {
            if {$side ni {lower higher} || [catch {dict size $run}] || ![dict exists $run charge_fC] || ![dict exists $run delivered_fC]
                || ![dict exists $run crossed] || ![string is double -strict [dict get $run charge_fC]]
                || ![string is double -strict [dict get $run delivered_fC]] || [dict get $run crossed] ni {0 1}} {
                error "$at: garbled $side direct run '$run'"
            }
        }
        set failures [jetcor::direct::verdict $qcrit $direct]
        if {[llength $failures]} {
            error "$at: the direct runs did not hold it: [join $failures {; }]"
        }
        dict set charges $level $qcrit
    }
    lassign [least $charges] level value
    if {$level != [dict get $record level] || $value != [dict get $record qcrit_fC]} {
        error "$where: critical charge [dict get $record qcrit_fC] fC at level [dict get $record level], where the levels give $value fC at level $level"
    }
}

# A study file of one design: its settings the method's of today, and its paths numbered from 1
proc jetcor::qcrit::check_study {path content} {
    variable study_format
    if {[catch {dict size $content}]} {
        error "$path: not a critical-charge study file"
    }
    foreach key {format generator kit library corner design inputs paths} {
        if {![dict exists $content $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $content format] ne $study_format} {
        error "$path: format '[dict get $content format]', not $study_format"
    }
    dict for {key value} [study_inputs] {
        if {![dict exists $content inputs $key] || ![string is double -strict [dict get $content inputs $key]]
            || [dict get $content inputs $key] != $value} {
            error "$path: made with $key '[expr {[dict exists $content inputs $key] ? [dict get $content inputs $key] : ""}]', where the method now has $value"
        }
    }
    if {![llength [dict get $content paths]]} {
        error "$path: no paths"
    }
    set number 0
    foreach record [dict get $content paths] {
        incr number
        if {[catch {dict size $record}] || ![dict exists $record path] || [dict get $record path] ne $number} {
            error "$path: path $number is not the file's path $number"
        }
        check_study_path "$path, path $number" $record
    }
    return $content
}

proc jetcor::qcrit::read_study {path} {
    return [check_study $path [jetcor::read_generated $path "critical-charge study file"]]
}

proc jetcor::qcrit::write_study {path content} {
    check_study $path $content
    return [jetcor::write_generated $path "Generated by jetcor qcrit from ngspice runs on the path decks (make qcrit); edit the method, not this file" $content paths]
}

# Where a committed path differs from a path of sta's report with its stages as the study keeps
# them: its ends, and each stage's instance, cell, pins, side state and load
proc jetcor::qcrit::path_differences {record path stages} {
    set problems {}
    foreach key {from to} theirs [list [dict get $path startpoint] [dict get $path endpoint]] {
        if {[dict get $record $key] ne $theirs} {
            lappend problems "$key [dict get $record $key], timed $theirs"
        }
    }
    set ours [dict get $record stages]
    if {[llength $ours] != [llength $stages]} {
        lappend problems "[llength $ours] stages, timed [llength $stages]"
        return $problems
    }
    set number 0
    foreach committed $ours timed $stages {
        incr number
        foreach key $jetcor::study::stage_keys {
            set value [dict get $committed $key]
            set other [dict get $timed $key]
            if {$key eq "load_fF" ? !([string is double -strict $other] && $value == $other) : $value ne $other} {
                lappend problems "stage $number ([dict get $committed instance]) $key {$value}, timed {$other}"
            }
        }
    }
    return $problems
}

# A study file against sta's report of this run: every path sta reported, and each the same path
proc jetcor::qcrit::same_paths {path content design} {
    set paths [jetcor::timedpath::reported $design]
    set records [dict get $content paths]
    set problems {}
    if {[llength $records] != [llength $paths]} {
        lappend problems "[llength $records] paths, sta reported [llength $paths]"
    }
    foreach record $records timed $paths {
        if {$record eq "" || $timed eq ""} {
            break
        }
        set stages [jetcor::study::stage_facts $design [jetcor::timedpath::stages [dict get $design models] $timed]]
        foreach problem [path_differences $record $timed $stages] {
            lappend problems "path [dict get $record path]: $problem"
        }
    }
    if {[llength $problems]} {
        error "$path is no longer the result of the paths that sta timed:\n[join $problems \n]"
    }
}

# A path bisected in this run against its committed result: the same path, and each level's
# critical charge within the last step's bracket
# A study file's record of one path, which must be there
proc jetcor::qcrit::study_path_record {study content index name} {
    foreach candidate [dict get $content paths] {
        if {[dict get $candidate path] == $index} {
            return $candidate
        }
    }
    error "$study: no $name"
}

proc jetcor::qcrit::compare {fresh study} {
    set bound [bracket_pct]
    set index [dict get $fresh path]
    set record [study_path_record $study [read_study $study] $index "path $index"]
    set problems [path_differences $record [dict create startpoint [dict get $fresh from] endpoint [dict get $fresh to]] [dict get $fresh stages]]
    if {[llength $problems]} {
        error "$study: path $index is not the path bisected in this run: [join $problems {; }]"
    }
    set rows {}
    set misses {}
    foreach level {0 1} {
        set ours [dict get $fresh levels $level qcrit_fC]
        set theirs [dict get $record levels $level qcrit_fC]
        set error [expr {100.0 * ($ours - $theirs) / $theirs}]
        lappend rows [dict create level $level fresh_fC $ours committed_fC $theirs error_pct [format %.4f $error]]
        if {abs($error) > $bound} {
            lappend misses "launching level $level: $ours fC against the committed $theirs fC ([format %+.3f $error]%), past [format %.2f $bound]%"
        }
    }
    if {[llength $misses]} {
        error "$study, path $index: [join $misses {; }]"
    }
    return [dict create design [dict get $fresh design] path $index bound_pct [format %.4f $bound] rows $rows]
}
