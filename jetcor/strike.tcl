namespace eval jetcor::strike {
    # Stated inputs of every strike run, never fitted (second review, case 3)
    variable tau_a_ps 200.0
    variable tau_b_ps 50.0
    # The one delay of both exponentials. ngspice replaces a delay of 0 by the time step, which
    # adds Q * tstep / (tau_a - tau_b) of charge, so 0 is refused.
    variable delay_ps 100.0
    # Time step of the pulse-table decks, and of the strike decks of the timed paths, whose
    # crossing decisions need no more (T-4)
    variable step_ps 2.0
    variable path_step_ps 10.0
    # Charge list of the pulse tables, from the largest down, four or more values a decade
    variable charges_fC {1000 500 300 200 100 50 30 20 10 5 3 2 1}
    # Resolution of widths, transitions and amplitudes in the files. Two hosts' runs of release
    # 0.2's tables agreed to 0.001 ps and 0.01 mV but once at a few nanovolts, so we write ten
    # times coarser than that, fixed and not in significant digits.
    variable time_resolution_ps 0.01
    variable amplitude_resolution_V 0.0001
}

# The one place where a charge in fC becomes coulombs
proc jetcor::strike::coulombs {charge_fC} {
    if {![string is double -strict $charge_fC] || $charge_fC <= 0} {
        error "charge '$charge_fC' fC is not a positive number"
    }
    return [expr {$charge_fC / 1e15}]
}

proc jetcor::strike::number {value} {
    return [format %.6g $value]
}

# A value at a fixed resolution, zero without a sign
proc jetcor::strike::rounded {value resolution} {
    set digits [expr {max(0, int(round(-log10($resolution))))}]
    set text [format %.*f $digits $value]
    if {$text == 0} {
        set text [format %.*f $digits 0.0]
    }
    return $text
}

proc jetcor::strike::time_text {picoseconds} {
    variable time_resolution_ps
    return [rounded $picoseconds $time_resolution_ps]
}

proc jetcor::strike::volts_text {volts} {
    variable amplitude_resolution_V
    return [rounded $volts $amplitude_resolution_V]
}

proc jetcor::strike::check_times {tau_a_ps tau_b_ps delay_ps} {
    foreach {name value} [list tau_a $tau_a_ps tau_b $tau_b_ps t0 $delay_ps] {
        if {![string is double -strict $value]} {
            error "strike $name '$value' is not a number"
        }
    }
    if {$delay_ps <= 0} {
        error "strike delay t0 = $delay_ps ps refused: ngspice replaces a zero delay by the time step and adds charge"
    }
    if {$tau_b_ps <= 0 || $tau_a_ps <= $tau_b_ps} {
        error "strike time constants tau_a = $tau_a_ps ps and tau_b = $tau_b_ps ps need tau_a > tau_b > 0"
    }
}

# Eq (1) in amperes at a time in ps after t0, for a charge in fC
proc jetcor::strike::current {charge_fC time_ps {a_ps ""} {b_ps ""}} {
    variable tau_a_ps
    variable tau_b_ps
    if {$a_ps eq ""} {
        set a_ps $tau_a_ps
    }
    if {$b_ps eq ""} {
        set b_ps $tau_b_ps
    }
    if {$time_ps < 0} {
        return 0.0
    }
    set scale [expr {[coulombs $charge_fC] / (($a_ps - $b_ps) * 1e-12)}]
    return [expr {$scale * (exp(-$time_ps / $a_ps) - exp(-$time_ps / $b_ps))}]
}

# The strike as an ngspice EXP source. A net with n-diffusion is pulled toward ground, so the
# current leaves it; a net with p-diffusion is pulled toward the supply, so the current enters it.
# The charge is a parameter name holding coulombs, or a number of fC.
proc jetcor::strike::source {name net diffusion charge} {
    variable tau_a_ps
    variable tau_b_ps
    variable delay_ps
    check_times $tau_a_ps $tau_b_ps $delay_ps
    set span [number [expr {($tau_a_ps - $tau_b_ps) * 1e-12}]]
    if {[string is double -strict $charge]} {
        set amplitude [number [expr {[coulombs $charge] / $span}]]
    } elseif {[regexp {^[a-z_][a-z0-9_]*$} $charge]} {
        set amplitude "{$charge/$span}"
    } else {
        error "strike charge '$charge' is neither a number of fC nor a parameter name"
    }
    switch -- $diffusion {
        n { set nodes [list $net 0] }
        p { set nodes [list 0 $net] }
        default { error "diffusion '$diffusion' is neither n nor p" }
    }
    set t0 [number [expr {$delay_ps * 1e-12}]]
    return "$name [join $nodes] EXP(0 $amplitude $t0 [number [expr {$tau_b_ps * 1e-12}]] $t0 [number [expr {$tau_a_ps * 1e-12}]])"
}

# Largest time step of any strike deck, at which the hand calculation runs
proc jetcor::strike::largest_step_ps {} {
    variable step_ps
    variable path_step_ps
    return [expr {max($step_ps, $path_step_ps)}]
}

# The window of one attempt of a strike run from its keys: its last time point must equal its
# stop time, and its window must be twice the one of the attempt before, if any
proc jetcor::strike::attempt_window {context text previous} {
    foreach key {window last stop} {
        set $key [jetcor::measure::value $text $key $context]
    }
    if {$last < $stop * (1 - 1e-6) || $last > $stop * (1 + 1e-6)} {
        error "$context: the run stopped at [format %.6g $last] s, before its stop time [format %.6g $stop] s"
    }
    if {$previous ne "" && abs($window - 2 * $previous) > 1e-6 * $window} {
        error "$context: window $window s is not twice the $previous s before it"
    }
    return $window
}

# EDGES OF A PULSE

# Thresholds of a pulse's two edges from the kit's slew thresholds: each edge's near threshold
# lies toward the output's resting rail, its far one toward the pulse's extreme
proc jetcor::strike::edge_levels {header vdd rest} {
    set result {}
    set thresholds [dict get $header thresholds]
    foreach side {lead trail} edge [expr {$rest ? {fall rise} : {rise fall}}] {
        foreach name {lower upper} {
            set $name [expr {$vdd * [dict get $thresholds slew_${name}_threshold_pct_$edge] / 100.0}]
        }
        dict set result $side [dict create edge $edge near [expr {$rest ? $upper : $lower}] far [expr {$rest ? $lower : $upper}]]
    }
    return $result
}

# Control lines that echo both edges' threshold crossings of an upset output, after its extreme
# (a control vector) is known. A far threshold that the extreme does not reach is not measured.
proc jetcor::strike::edge_lines {node rest levels extreme suffix echo} {
    set beyond [expr {$rest ? "<" : ">"}]
    foreach side {lead trail} {
        set edge [dict get $levels $side edge]
        set count [expr {$side eq "lead" ? "$edge=1" : "$edge=last"}]
        set near ${side}_near$suffix
        set far ${side}_far$suffix
        lappend lines "meas tran $near when v($node)=[number [dict get $levels $side near]] $count"
        lappend lines "if $extreme $beyond [number [dict get $levels $side far]]"
        lappend lines "meas tran $far when v($node)=[number [dict get $levels $side far]] $count"
        lappend lines "echo \"$echo $side near=\$&$near far=\$&$far\""
        lappend lines "else"
        lappend lines "echo \"$echo $side near=\$&$near\""
        lappend lines "end"
    }
    return $lines
}

# Transition in ps of one edge of an upset output, by the kit's slew thresholds. Where the
# extreme stops short of the far threshold, the edge's ramp through the near threshold and VDD/2
# is scaled to the thresholds' span. The far crossing must be there exactly where it is reached.
proc jetcor::strike::transition {context values levels side rest extreme half crossing} {
    set near [dict get $levels $side near]
    set far [dict get $levels $side far]
    set reached [expr {$rest ? $extreme < $far : $extreme > $far}]
    set near_time [jetcor::measure::value $values near "$context, $side edge"]
    set measured [regexp {(?:^|\s)far=} $values]
    if {$reached != $measured} {
        error "$context: the $side edge's far crossing of [number $far] V is [expr {$measured ? "measured" : "missing"}], where the extreme $extreme V [expr {$reached ? "passes" : "does not pass"}] it"
    }
    if {$reached} {
        set seconds [expr {abs([jetcor::measure::value $values far "$context, $side edge"] - $near_time)}]
    } else {
        set seconds [expr {abs($crossing - $near_time) * abs($far - $near) / abs($half - $near)}]
    }
    return [expr {$seconds * 1e12}]
}

# Stated inputs for a table file or a report
proc jetcor::strike::inputs {} {
    variable tau_a_ps
    variable tau_b_ps
    variable delay_ps
    variable step_ps
    return [dict create tau_a_ps $tau_a_ps tau_b_ps $tau_b_ps delay_ps $delay_ps step_ps $step_ps]
}

# ATTEMPTS OF A RUN

# A run has at most its first attempt and the retries
proc jetcor::strike::check_attempts {context count retries} {
    if {$count > $retries + 1} {
        error "$context: $count attempts, more than [expr {$retries + 1}]"
    }
}

# Attempts by key, each a list whose last item holds stage results by index: one stage's result
# added to the key's last attempt, once
proc jetcor::strike::add_result {attempts key index values context} {
    set list [dict get $attempts $key]
    set attempt [lindex $list end]
    if {[dict exists [lindex $attempt end] $index]} {
        error "$context: a second result of stage $index in one attempt"
    }
    lset attempt end [dict merge [lindex $attempt end] [list $index $values]]
    lset list end $attempt
    dict set attempts $key $list
    return $attempts
}

# Whether every stage output of one attempt ended back within the return limit of its rail. A
# stage without a result, a result too many and an output that did not start at its rail fail.
proc jetcor::strike::returned {context results rests vdd return_volts} {
    if {[dict size $results] != [llength $rests]} {
        error "$context: [dict size $results] stage results for [llength $rests] stages"
    }
    set returned 1
    set index 0
    foreach rest $rests {
        incr index
        if {![dict exists $results $index]} {
            error "$context: stage $index has no result"
        }
        set rail [expr {$rest ? $vdd : 0.0}]
        set initial [jetcor::measure::value [dict get $results $index] initial "$context, stage $index"]
        set final [jetcor::measure::value [dict get $results $index] final "$context, stage $index"]
        if {abs($initial - $rail) >= $return_volts} {
            error "$context: stage $index starts at $initial V, not at its resting $rail V"
        }
        if {abs($final - $rail) >= $return_volts} {
            set returned 0
        }
    }
    return $returned
}

# DIFFUSION

# n or p of a MOSFET model name
proc jetcor::strike::device_kind {model} {
    set name [string tolower $model]
    if {[string match *nfet* $name] || [string match *nmos* $name]} {
        return n
    }
    if {[string match *pfet* $name] || [string match *pmos* $name]} {
        return p
    }
    error "device model '$model' is neither an n nor a p transistor"
}

# Diffusion kinds of every net that a drain or source touches, but the supplies and inputs, from a
# netlist dict of jetcor::netlist::read_netlist
proc jetcor::strike::diffusions {netlist kit inputs} {
    set supplies [dict keys [jetcor::kit::get $kit supplies]]
    set kinds {}
    foreach device [dict get $netlist devices] {
        set nodes [dict get $device nodes]
        if {[llength $nodes] != 4} {
            error "device [dict get $device name] has [llength $nodes] nodes, not four"
        }
        set kind [device_kind [dict get $device model]]
        foreach net [list [lindex $nodes 0] [lindex $nodes 2]] {
            if {$net in $supplies || $net in $inputs} {
                continue
            }
            if {![dict exists $kinds $net] || $kind ni [dict get $kinds $net]} {
                dict lappend kinds $net $kind
            }
        }
    }
    dict for {net found} $kinds {
        dict set kinds $net [lsort $found]
    }
    return $kinds
}
