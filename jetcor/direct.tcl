namespace eval jetcor::direct {
    variable margin_pct 5.0
    variable margin_fC 1.0
    # Integrated strike current against the requested charge (DR-4, T-3)
    variable charge_pct 1.0
    # Charges are written to six digits, so a run may lie this fraction inside its margin
    variable rounding 1e-5
}

# The direct deck converts its charges itself, apart from the transient code's charge reader, so
# that a unit slip there cannot agree with itself (DR-4)
proc jetcor::direct::to_coulombs {charge_fC} {
    if {![string is double -strict $charge_fC] || $charge_fC <= 0} {
        error "direct run charge '$charge_fC' fC is not a positive number"
    }
    return [format %.9e [expr {$charge_fC * 1.0e-15}]]
}

proc jetcor::direct::margin {qcrit_fC} {
    variable margin_pct
    variable margin_fC
    return [expr {max($qcrit_fC * $margin_pct / 100.0, $margin_fC)}]
}

# Charges below and above a critical charge by the margin, by side. A lower charge that is not
# positive cannot be run and is left out, which the verdict counts as a miss.
proc jetcor::direct::charges {qcrit_fC} {
    if {![string is double -strict $qcrit_fC] || $qcrit_fC <= 0} {
        error "critical charge '$qcrit_fC' fC is not a positive number"
    }
    set margin [margin $qcrit_fC]
    set result {}
    if {$qcrit_fC - $margin > 0} {
        dict set result lower [format %.6g [expr {$qcrit_fC - $margin}]]
    }
    dict set result higher [format %.6g [expr {$qcrit_fC + $margin}]]
    return $result
}

# DECK

# Strike current of one diffusion through a sense source, written here and not by the transient
# code. Each sense current is positive while charge is delivered.
proc jetcor::direct::source_lines {net diffusion parameter} {
    set span [expr {($jetcor::strike::tau_a_ps - $jetcor::strike::tau_b_ps) * 1e-12}]
    set t0 [format %.6g [expr {$jetcor::strike::delay_ps * 1e-12}]]
    set tau_b [format %.6g [expr {$jetcor::strike::tau_b_ps * 1e-12}]]
    set tau_a [format %.6g [expr {$jetcor::strike::tau_a_ps * 1e-12}]]
    set shape "EXP(0 {$parameter/[format %.6g $span]} $t0 $tau_b $t0 $tau_a)"
    switch -- $diffusion {
        n { return [list "Vsense_n $net direct_n 0" "Idirect_n direct_n 0 $shape"] }
        p { return [list "Vsense_p direct_p $net 0" "Idirect_p 0 direct_p $shape"] }
    }
    error "diffusion '$diffusion' is neither n nor p"
}

# Control lines of one run: the whole window, again with one twice as long while an output has
# not returned to its rail, the strike current integrated from t0 to the window's end
proc jetcor::direct::run_lines {level side launch_volts diffusion charge_fC nodes rests vdd window_ps} {
    set retries $jetcor::strikedeck::retries
    set return_volts $jetcor::strikedeck::return_volts
    set t0 [format %.6g [expr {$jetcor::strike::delay_ps * 1e-12}]]
    set step [format %.6g [expr {$jetcor::strike::path_step_ps * 1e-12}]]
    set other [expr {$diffusion eq "n" ? "p" : "n"}]
    set end [lindex $nodes end]
    set end_rest [lindex $rests end]

    lappend lines "* launching level $level, $side"
    lappend lines "alterparam launch = [format %.6g $launch_volts]"
    lappend lines "alterparam direct_$other = 0"
    lappend lines "alterparam direct_$diffusion = [to_coulombs $charge_fC]"
    lappend lines "reset"
    lappend lines "set window = \"[format %.6g [expr {$window_ps * 1e-12}]]\""
    lappend lines "repeat [expr {$retries + 1}]"
    lappend lines "destroy all"
    lappend lines "let stop = $t0 + \$window"
    lappend lines "tran $step \$&stop 0 $step"
    lappend lines "let count = length(time)"
    lappend lines "let last = time\[count - 1\]"
    lappend lines "meas tran extreme [expr {$end_rest ? "min" : "max"}] v($end)"
    lappend lines "meas tran delivered integ i(vsense_$diffusion) from=$t0 to=\$&stop"
    lappend lines "echo \"DIRECT $level $side $charge_fC window=\$window last=\$&last stop=\$&stop extreme=\$&extreme delivered=\$&delivered\""
    lappend lines "let unsettled = 0"
    set index 0
    foreach node $nodes rest $rests {
        incr index
        lappend lines "let initial_$index = v($node)\[0\]"
        lappend lines "let final_$index = v($node)\[count - 1\]"
        lappend lines "echo \"OUTPUT $level $side $index initial=\$&initial_$index final=\$&final_$index\""
        lappend lines "if abs(final_$index - [format %.6g [expr {$rest ? $vdd : 0}]]) >= $return_volts"
        lappend lines "let unsettled = unsettled + 1"
        lappend lines "end"
    }
    lappend lines "if extreme [expr {$end_rest ? "<" : ">"}] [format %.6g [expr {$vdd / 2.0}]]" "break" "end"
    lappend lines "if unsettled = 0" "break" "end"
    lappend lines "let longer = 2 * \$window"
    lappend lines "set window = \"\$&longer\""
    lappend lines "end"
    return $lines
}

# The direct deck of one path: the path deck's circuit, its own strike sources on the first
# stage's output, and the lower and higher charge of each launching level. Plan holds each
# level's entry, resting levels and critical charge.
proc jetcor::direct::write {setup kit corner plan} {
    lassign [jetcor::strikedeck::path_circuit $setup $kit $corner] lines nodes vdd window

    lappend lines "* DIRECT STRIKE ON THE FIRST STAGE'S OUTPUT" ".param launch=0 direct_n=0 direct_p=0"
    lappend lines {*}[source_lines [lindex $nodes 0] n direct_n] {*}[source_lines [lindex $nodes 0] p direct_p] ""
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save [join $nodes] vsense_n#branch vsense_p#branch"
    foreach level {0 1} {
        set diffusion [dict get $plan $level entry diffusion]
        dict for {side charge} [dict get $plan $level charges] {
            lappend lines {*}[run_lines $level $side [expr {$level ? $vdd : 0}] $diffusion $charge $nodes \
                [dict get $plan $level rests] $vdd $window]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text [join $lines \n] vdd $vdd]
}

# SESSION OUTPUT

# Each run of a direct session: its charge, the charge its strike current delivered in fC, and
# whether the path end crossed VDD/2. Every run must reach its stop time, every output must start
# at its rail, and a run that did not cross must end with every output back on its rail.
proc jetcor::direct::parse {log plan vdd} {
    set retries $jetcor::strikedeck::retries
    set return_volts $jetcor::strikedeck::return_volts
    set text [jetcor::read_text $log "direct run output"]
    set attempts {}
    foreach line [split $text \n] {
        if {![regexp {^(DIRECT|OUTPUT) (\S+) (\S+) (\S+) (.*)$} $line -> kind level side word values]} {
            continue
        }
        if {![dict exists $plan $level charges $side]} {
            error "$log: garbled line '$line'"
        }
        set key [list $level $side]
        if {$kind eq "DIRECT"} {
            if {![string is double -strict $word]} {
                error "$log: garbled line '$line'"
            }
            dict lappend attempts $key [list $word $values {}]
            continue
        }
        if {![dict exists $attempts $key] || ![string is integer -strict $word]} {
            error "$log: garbled line '$line'"
        }
        set attempts [jetcor::strike::add_result $attempts $key $word $values "$log: launching level $level, $side charge"]
    }

    set half [expr {$vdd / 2.0}]
    set result {}
    dict for {level block} $plan {
        set level_rests [dict get $block rests]
        set end_rest [lindex $level_rests end]
        dict for {side planned} [dict get $block charges] {
            set context "$log: launching level $level, $side charge"
            if {![dict exists $attempts [list $level $side]]} {
                error "$context: no run"
            }
            set list [dict get $attempts [list $level $side]]
            jetcor::strike::check_attempts $context [llength $list] $retries
            set number 0
            set previous ""
            foreach attempt $list {
                incr number
                lassign $attempt charge values outputs
                set at "$context, attempt $number"
                if {$charge != $planned} {
                    error "$at: charge $charge fC, planned $planned fC"
                }
                foreach key {extreme delivered} {
                    set $key [jetcor::measure::value $values $key $at]
                }
                set window [jetcor::strike::attempt_window $at $values $previous]
                set previous $window
                set returned [jetcor::strike::returned $at $outputs $level_rests $vdd $return_volts]
                set crossed [expr {$end_rest ? $extreme < $half : $extreme > $half}]
                set done [expr {$crossed || $returned}]
                if {$done != ($number == [llength $list])} {
                    if {$done} {
                        error "$at: ran again though its verdict was known"
                    }
                    error "$context: an output has not returned within [expr {$return_volts * 1000}] mV of its rail after [expr {$number - 1}] longer windows"
                }
            }
            dict set result $level $side [dict create charge_fC $charge delivered_fC [format %.6g [expr {$delivered * 1.0e15}]] \
                crossed $crossed window_ps [format %.6g [expr {$window * 1e12}]]]
        }
    }
    return $result
}

# VERDICT

# The direct runs of one launching level against its critical charge: the lower charge at least
# the margin below and not crossing, the higher at least the margin above and crossing, and each
# run's delivered charge within its bound of the requested one. Gives the failures, none if held.
proc jetcor::direct::verdict {qcrit_fC runs} {
    variable charge_pct
    variable rounding
    set margin [margin $qcrit_fC]
    set failures {}
    foreach side {lower higher} {
        if {![dict exists $runs $side]} {
            set charge [expr {$side eq "lower" ? $qcrit_fC - $margin : $qcrit_fC + $margin}]
            lappend failures "no $side run at [format %.6g $charge] fC[expr {$charge > 0 ? "" : ", which is not a positive charge"}]"
            continue
        }
        set run [dict get $runs $side]
        set charge [dict get $run charge_fC]
        set delivered [dict get $run delivered_fC]
        if {$side eq "lower" && $charge > ($qcrit_fC - $margin) * (1 + $rounding)} {
            lappend failures "the lower run's $charge fC is within $margin fC of the critical charge $qcrit_fC fC"
        }
        if {$side eq "higher" && $charge < ($qcrit_fC + $margin) * (1 - $rounding)} {
            lappend failures "the higher run's $charge fC is within $margin fC of the critical charge $qcrit_fC fC"
        }
        set error [expr {100.0 * ($delivered - $charge) / $charge}]
        if {abs($error) > $charge_pct} {
            lappend failures "the $side run delivered $delivered fC for $charge fC ([format %+.3f $error]%), past $charge_pct%"
        }
        if {$side eq "lower" && [dict get $run crossed]} {
            lappend failures "the path end crosses VDD/2 at the lower charge, $charge fC"
        }
        if {$side eq "higher" && ![dict get $run crossed]} {
            lappend failures "the path end does not cross VDD/2 at the higher charge, $charge fC"
        }
    }
    return $failures
}

# SESSION

# One path's direct runs at both launching levels in a fresh ngspice process
proc jetcor::direct::session {design index bisection} {
    set setup [dict get $bisection setup]
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set folder [jetcor::qcrit::run_folder [dict get $design library] $corner [dict get $design name] $index direct]
    file delete -force $folder
    dict set setup options folder [file normalize $folder]

    set plan {}
    foreach level {0 1} {
        set block [dict get $bisection levels $level]
        dict set plan $level [dict create entry [dict get $block entry] rests [dict get $block rests] \
            charges [charges [dict get $block qcrit_fC]]]
    }
    set deck [write $setup $kit $corner $plan]
    set log [jetcor::pathdeck::run $folder [dict get $deck text] $kit]
    return [parse $log $plan [dict get $deck vdd]]
}
