namespace eval jetcor::pincap {
    # Plain capacitors per decade of the sweep, and how far it reaches past the written capacitances
    variable per_decade 12
    variable reach 2.0
    # The second simulation, a plain capacitor of the matched capacitance in a fresh ngspice
    variable check {type nand2_1 pin A edge rise}
    variable check_pct 0.5
    # A cell output may start this share of the supply away from the level its function gives
    variable level_share 0.1
}

# PLAN

proc jetcor::pincap::side_state {type pin} {
    foreach arc [jetcor::cells::arcs $type] {
        if {[dict get $arc related] eq $pin} {
            return [dict get $arc state]
        }
    }
    error "$type has no arc from pin $pin"
}

proc jetcor::pincap::netlist_path {kit cell} {
    return [file join $jetcor::root build netlist [jetcor::kit::get $kit library] $cell.spice]
}

proc jetcor::pincap::model_path {kit corner cell} {
    return [file join $jetcor::root models $kit $corner $cell.le]
}

namespace eval jetcor::pincap {
    variable format jetcor-pincap-1
}

# The study file of a kit's typical corner in a studies folder
proc jetcor::pincap::study_path {folder kit} {
    return [file join $folder $kit [jetcor::kit::get $kit typical] pincap.txt]
}

# Every input pin of the seven cells with the first side state of its arcs, its cell's middle
# load and the capacitance that the committed model writes for it
proc jetcor::pincap::targets {kit corner header} {
    set targets {}
    foreach type [jetcor::cells::types] {
        set cell [jetcor::kit::cell_name $kit $type]
        set description [jetcor::cells::get $type]
        set model [jetcor::model::read [model_path $kit $corner $cell]]
        set load [dict get [jetcor::libhead::middle $header $cell] load_fF]
        foreach pin [jetcor::cells::inputs [dict get $description function]] {
            lappend targets [dict create index [expr {[llength $targets] + 1}] cell $cell type $type \
                pin $pin output [dict get $description output] state [side_state $type $pin] \
                load_fF $load written_fF [dict get $model capacitance_fF $pin]]
        }
    }
    return $targets
}

# Log-spaced capacitors from the smallest written capacitance over the reach to the largest
# times it, in fF
proc jetcor::pincap::capacitances {targets} {
    variable per_decade
    variable reach
    set values {}
    foreach target $targets {
        lappend values {*}[dict values [dict get $target written_fF]]
    }
    set low [expr {log10([tcl::mathfunc::min {*}$values] / $reach)}]
    set high [expr {log10([tcl::mathfunc::max {*}$values] * $reach)}]
    set count [expr {int(ceil(($high - $low) * $per_decade))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [format %.6g [expr {10 ** ($low + ($high - $low) * $k / $count)}]]
    }
    return $result
}

# Delay plus slew, and slew, of the driver's output edge into a load by its model, in ps
proc jetcor::pincap::estimate {driver slew edge load} {
    set arc [lindex [dict get $driver arcs] 0]
    set delay [jetcor::model::playback $driver $arc $edge delay $slew $load]
    set transition [jetcor::model::playback $driver $arc $edge transition $slew $load]
    return [dict create estimate_ps [expr {abs($delay) + $transition}] edge_ps $transition]
}

# Runs of a session: both edges of every pin, then both edges of every plain capacitor. The
# window of a pin run comes from the driver's model at the pin's written capacitance.
proc jetcor::pincap::runs {targets capacitances driver slew} {
    set runs {}
    foreach target $targets {
        foreach edge {rise fall} {
            lappend runs [dict merge [estimate $driver $slew $edge [dict get $target written_fF $edge]] \
                [dict create kind pin index [dict get $target index] edge $edge]]
        }
    }
    set index 0
    foreach capacitance $capacitances {
        incr index
        foreach edge {rise fall} {
            lappend runs [dict merge [estimate $driver $slew $edge $capacitance] \
                [dict create kind sweep index $index edge $edge capacitance_fF $capacitance]]
        }
    }
    return $runs
}

# DECK

proc jetcor::pincap::state_text {state} {
    if {![dict size $state]} {
        return "none"
    }
    return [join [lmap {pin value} $state {string cat $pin = $value}] " "]
}

# One circuit as a subcircuit: the kit's inv_1 driving a target's pin, with the cell's side
# inputs and output load, or the plain capacitor where there is no target
proc jetcor::pincap::circuit_lines {kit vdd name target} {
    set driver [jetcor::kit::cell_name $kit inv_1]
    set supplies [dict keys [jetcor::kit::get $kit supplies]]
    set driver_ports {}
    foreach port [jetcor::kit::ports $kit $driver] {
        lappend driver_ports [switch -- $port A { string cat in } Y { string cat drive } default { string cat $port }]
    }
    lappend lines ".subckt $name in $supplies"
    lappend lines "Xdriver $driver_ports $driver"
    if {![dict size $target]} {
        lappend lines "Ccap drive 0 {cm}" .ends
        return $lines
    }

    set cell [dict get $target cell]
    set pin [dict get $target pin]
    set output [dict get $target output]
    set ports [jetcor::kit::ports $kit $cell]
    set signals [lmap port $ports {if {$port in $supplies} continue; set port}]
    set sources [jetcor::deck::sources $kit $signals $pin $output [dict get $target state] $vdd]
    if {$sources ne ""} {
        lappend lines $sources
    }
    lappend lines "Xcell [lmap port $ports {expr {$port eq $pin ? "drive" : $port}}] $cell"
    lappend lines "Cload $output 0 [jetcor::deck::number [expr {[dict get $target load_fF] * 1e-15}]]"
    lappend lines .ends
    return $lines
}

proc jetcor::pincap::instance {run} {
    return [expr {[dict get $run kind] eq "pin" ? "xpin[dict get $run index]" : "xplain"}]
}

proc jetcor::pincap::active {run} {
    return [expr {[dict get $run kind] eq "pin" ? "active[dict get $run index]" : "active0"}]
}

# Control lines of one run: its circuit's driver alone takes the ramp, a tran from the operating
# point of the ramp's first level, the delay from the ramp to the driven node, and for a pin the
# cell output's first level
proc jetcor::pincap::run_lines {run previous target ramp header vdd} {
    set edge [dict get $run edge]
    set input_edge [jetcor::cells::output_edge negative_unate $edge]
    set in [jetcor::deck::levels $header $vdd $input_edge]
    set out [jetcor::deck::levels $header $vdd $edge]
    set index [dict get $run index]
    set circuit [instance $run]
    if {[dict get $run kind] eq "pin"} {
        lappend lines "* pin $index [dict get $target cell] [dict get $target pin] $edge"
    } else {
        lappend lines "* capacitor $index [dict get $run capacitance_fF] fF $edge"
        lappend lines "alterparam cm = [jetcor::deck::number [expr {[dict get $run capacitance_fF] * 1e-15}]]"
    }
    if {[dict size $previous] && [active $previous] ne [active $run]} {
        lappend lines "alterparam [active $previous] = 0"
    }
    lappend lines "alterparam [active $run] = 1"
    lappend lines "set estimate = \"[jetcor::deck::number [expr {[dict get $run estimate_ps] * 1e-12}]]\""
    lappend lines "set edge_estimate = \"[jetcor::deck::number [expr {[dict get $run edge_ps] * 1e-12}]]\""
    lappend lines {*}[jetcor::deck::window_lines $ramp 1.0]
    lappend lines {*}[jetcor::deck::edge_lines $input_edge $vdd]
    lappend lines "meas tran delay trig v(ramp) val=[jetcor::deck::number [dict get $in input]] $input_edge=1 td=\$&ta targ v($circuit.drive) val=[jetcor::deck::number [dict get $out output]] $edge=1 td=\$&ta"
    if {[dict get $run kind] eq "pin"} {
        lappend lines "meas tran start find v($circuit.[dict get $target output]) at=0"
        lappend lines "echo \"PIN $index $edge delay=\$&delay start=\$&start\""
    } else {
        lappend lines "echo \"SWEEP $index $edge delay=\$&delay\""
    }
    lappend lines "destroy all"
    return $lines
}

# Write a session deck: a circuit for each target's pin, and one for the plain capacitor where a
# run needs it, all in one netlist, and the runs in order. Each run gives the ramp to its own
# circuit's driver and holds every other driver's input at 0 V.
#
# We keep a session's circuits in one netlist, and give each cell and the sweep a session of its
# own, since every idle circuit is computed in every run. A deck with .if fails on sky130A, since
# it then keeps every model of the kit's library, and some unused ones name parameters that the
# library never defines. Circuits loaded one after another in one session took 20 to 30 s a load
# on sky130A after the first, and more with each load.
proc jetcor::pincap::write_deck {folder kit corner header name targets runs} {
    file mkdir $folder
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set driver [jetcor::kit::cell_name $kit inv_1]
    set ramp [jetcor::libhead::ramp $header [dict get [jetcor::libhead::middle $header $driver] slew_ps]]
    set supplies [dict keys [jetcor::kit::get $kit supplies]]
    set by_index {}
    foreach target $targets {
        dict set by_index [dict get $target index] $target
    }
    set plain [expr {[lsearch -exact [lmap run $runs {dict get $run kind}] sweep] >= 0}]

    set includes [list ".include [file normalize [netlist_path $kit $driver]]"]
    set saved [list ramp]
    set active {}
    set circuits {}
    if {$plain} {
        lappend saved xplain.drive
        lappend active active0=0
        lappend circuits {*}[circuit_lines $kit $vdd plain {}]
        lappend circuits "Eplain inplain 0 ramp 0 {active0}" "Xplain inplain $supplies plain"
    }
    foreach target $targets {
        set index [dict get $target index]
        set line ".include [file normalize [netlist_path $kit [dict get $target cell]]]"
        if {$line ni $includes} {
            lappend includes $line
        }
        lappend saved xpin$index.drive xpin$index.[dict get $target output]
        lappend active active$index=0
        lappend circuits "" "* pin $index [dict get $target cell] [dict get $target pin], side state [state_text [dict get $target state]]"
        lappend circuits {*}[circuit_lines $kit $vdd pin_$index $target]
        lappend circuits "Epin$index inpin$index 0 ramp 0 {active$index}" "Xpin$index inpin$index $supplies pin_$index"
    }

    set capacitance 0
    set previous {}
    set lines {}
    foreach run $runs {
        if {$capacitance == 0 && [dict get $run kind] eq "sweep"} {
            set capacitance [dict get $run capacitance_fF]
        }
        set target {}
        if {[dict get $run kind] eq "pin"} {
            if {![dict exists $by_index [dict get $run index]]} {
                error "run of pin [dict get $run index] has no target in the session"
            }
            set target [dict get $by_index [dict get $run index]]
        }
        lappend lines {*}[run_lines $run $previous $target $ramp $header $vdd]
        set previous $run
    }
    if {![llength $runs]} {
        error "a pin match deck needs a run"
    }

    set times [list v0=0 v1=[jetcor::deck::number $vdd]]
    for {set k 0} {$k < [llength $ramp]} {incr k} {
        lappend times "ta$k=[jetcor::deck::number [expr {10e-12 + [lindex $ramp $k 0] * 1e-12}]]"
    }

    set text [string map [list \
        {{LIBRARY}} [jetcor::kit::get $kit library] \
        {{CORNER}} $corner \
        {{NAME}} $name \
        {{MODELS}} [jetcor::deck::models $kit $corner $folder] \
        {{INCLUDES}} [join $includes \n] \
        {{TEMP}} [jetcor::kit::corner $kit $corner temp] \
        {{VDD}} [jetcor::deck::number $vdd] \
        {{CAPACITANCE}} [jetcor::deck::number [expr {$capacitance * 1e-15}]] \
        {{ACTIVE}} [join $active " "] \
        {{TIMES}} [join $times " "] \
        {{SUPPLIES}} [jetcor::deck::sources $kit $supplies "" "" {} $vdd] \
        {{PWL}} [jetcor::deck::pwl $ramp] \
        {{CIRCUITS}} [join $circuits \n] \
        {{SAVE}} [join $saved " "] \
        {{RUNS}} [join $lines \n] \
    ] [jetcor::deck::template pin_match.sp]]

    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# PARSING

# Delays of a session in ps: each target's pin by edge, and each edge's list over the count of
# plain capacitors. A missing, failed or garbled result fails, and so does a cell output that
# does not start at the level its side state gives.
proc jetcor::pincap::parse {log targets count vdd {edges {rise fall}}} {
    variable level_share
    set text [jetcor::read_text $log "pin match output"]
    set found {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^(PIN|SWEEP)\M} $line]} {
            continue
        }
        if {![regexp {^(PIN|SWEEP) ([1-9]\d*) (rise|fall) (\S.*)$} $line -> kind index edge rest]} {
            error "$log line $line_number: garbled result '$line'"
        }
        if {[dict exists $found $kind $index $edge]} {
            error "$log line $line_number: a second result of $kind $index $edge"
        }
        dict set found $kind $index $edge $rest
    }

    set pins {}
    foreach target $targets {
        set index [dict get $target index]
        set delays {}
        foreach edge {rise fall} {
            set context "$log: pin $index, [dict get $target cell] [dict get $target pin] $edge"
            if {![dict exists $found PIN $index $edge]} {
                error "$context: no result"
            }
            set rest [dict get $found PIN $index $edge]
            dict set delays $edge [expr {[jetcor::measure::value $rest delay $context] * 1e12}]

            # the first level of the pin is the one its edge leaves
            set pin_level [expr {$edge eq "rise" ? 0 : 1}]
            set function [dict get [jetcor::cells::get [dict get $target type]] function]
            set level [expr {$vdd * [jetcor::cells::evaluate $function [dict merge [dict get $target state] [list [dict get $target pin] $pin_level]]]}]
            set start [jetcor::measure::value $rest start $context]
            if {abs($start - $level) > $level_share * $vdd} {
                error "$context: output [dict get $target output] starts at $start V where the side state gives $level V"
            }
        }
        lappend pins $delays
    }

    set sweep {}
    foreach edge $edges {
        set delays {}
        for {set index 1} {$index <= $count} {incr index} {
            set context "$log: capacitor $index $edge"
            if {![dict exists $found SWEEP $index $edge]} {
                error "$context: no result"
            }
            lappend delays [expr {[jetcor::measure::value [dict get $found SWEEP $index $edge] delay $context] * 1e12}]
        }
        dict set sweep $edge $delays
    }
    return [dict create pins $pins sweep $sweep]
}

# INVERSION

# Capacitance that gives a delay, linear between the two sweep points around it
proc jetcor::pincap::invert {capacitances delays delay} {
    if {[llength $capacitances] < 2 || [llength $capacitances] != [llength $delays]} {
        error "a sweep needs two or more capacitors with one delay each, not [llength $capacitances] and [llength $delays]"
    }
    foreach values [list $capacitances $delays] name {capacitances delays} {
        for {set k 1} {$k < [llength $values]} {incr k} {
            if {[lindex $values $k] <= [lindex $values $k-1]} {
                error "the sweep's $name do not increase at [lindex $values $k], after [lindex $values $k-1]"
            }
        }
    }
    if {$delay < [lindex $delays 0] || $delay > [lindex $delays end]} {
        error "delay $delay ps lies outside the sweep, [lindex $delays 0] to [lindex $delays end] ps"
    }
    set k 0
    while {[lindex $delays $k+1] < $delay} {
        incr k
    }
    set fraction [expr {($delay - [lindex $delays $k]) / double([lindex $delays $k+1] - [lindex $delays $k])}]
    return [expr {[lindex $capacitances $k] + $fraction * ([lindex $capacitances $k+1] - [lindex $capacitances $k])}]
}

# STUDY

# The whole study of a kit at its typical corner: the session, the inversion, the second
# simulation, and the study file in a studies folder, written before a miss of the second
# simulation fails
proc jetcor::pincap::run {kit studies} {
    variable check
    variable check_pct
    set started [clock milliseconds]
    set corner [jetcor::kit::get $kit typical]
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set cells [lmap type [jetcor::cells::types] {jetcor::kit::cell_name $kit $type}]
    foreach cell $cells {
        if {![file isfile [netlist_path $kit $cell]]} {
            error "netlist [netlist_path $kit $cell] does not exist: make it first"
        }
    }
    set header [jetcor::libhead::read $kit $corner $cells]
    set driver_cell [jetcor::kit::cell_name $kit inv_1]
    set driver [jetcor::model::read [model_path $kit $corner $driver_cell]]
    set slew [dict get [jetcor::libhead::middle $header $driver_cell] slew_ps]
    set targets [targets $kit $corner $header]
    set capacitances [capacitances $targets]

    # SESSIONS
    # one for the pins of each cell, and one for the sweep
    set folder [file join $jetcor::root build pincap $kit]
    file delete -force $folder
    set session_s 0.0
    set sessions 0
    set pins {}
    foreach cell $cells {
        set cell_targets [lmap target $targets {
            if {[dict get $target cell] ne $cell} continue
            set target
        }]
        set deck [write_deck [file join $folder $cell] $kit $corner $header $cell $cell_targets \
            [runs $cell_targets {} $driver $slew]]
        set begun [clock milliseconds]
        set log [jetcor::deck::run $kit $deck]
        set session_s [expr {$session_s + ([clock milliseconds] - $begun) / 1000.0}]
        incr sessions
        lappend pins {*}[dict get [parse $log $cell_targets 0 $vdd] pins]
    }
    set deck [write_deck [file join $folder sweep] $kit $corner $header sweep {} [runs {} $capacitances $driver $slew]]
    set begun [clock milliseconds]
    set log [jetcor::deck::run $kit $deck]
    set session_s [expr {$session_s + ([clock milliseconds] - $begun) / 1000.0}]
    incr sessions
    set measured [dict create pins $pins sweep [dict get [parse $log {} [llength $capacitances] $vdd] sweep]]

    # MATCHED CAPACITANCE
    set rows {}
    foreach target $targets delays [dict get $measured pins] {
        foreach edge {rise fall} {
            set delay [dict get $delays $edge]
            if {[catch {invert $capacitances [dict get $measured sweep $edge] $delay} matched]} {
                error "[dict get $target cell] [dict get $target pin] $edge: $matched"
            }
            lappend rows [dict create cell [dict get $target cell] pin [dict get $target pin] edge $edge \
                written_fF [dict get $target written_fF $edge] matched_fF [format %.6g $matched] \
                pin_delay_ps [format %.6g $delay] state [dict get $target state] load_fF [dict get $target load_fF]]
        }
    }

    # SECOND SIMULATION
    set cell [jetcor::kit::cell_name $kit [dict get $check type]]
    set chosen {}
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row pin] eq [dict get $check pin] && [dict get $row edge] eq [dict get $check edge]} {
            set chosen $row
        }
    }
    if {![dict size $chosen]} {
        error "$kit: no pin $cell [dict get $check pin] for the second simulation"
    }
    set edge [dict get $check edge]
    set matched [dict get $chosen matched_fF]
    set run [dict merge [estimate $driver $slew $edge $matched] [dict create kind sweep index 1 edge $edge capacitance_fF $matched]]
    set check_deck [write_deck [file join $folder check] $kit $corner $header \
        "check [dict get $check type] [dict get $check pin] $edge" {} [list $run]]
    set again [lindex [dict get [parse [jetcor::deck::run $kit $check_deck] {} 1 $vdd $edge] sweep $edge] 0]
    set expected [dict get $chosen pin_delay_ps]
    set error_pct [expr {100.0 * ($again - $expected) / abs($expected)}]
    set outcome [dict create cell $cell pin [dict get $check pin] edge $edge matched_fF $matched \
        pin_delay_ps $expected check_delay_ps [format %.6g $again] error_pct [format %.3f $error_pct]]

    # RESULTS
    # Count the cores without OMP_NUM_THREADS, which jetcor::deck::run sets to 1 and nproc obeys
    set path [study_path $studies $kit]
    set content [dict create format $jetcor::pincap::format generator "jetcor pincap from ngspice runs (make pincap)" \
        kit $kit corner $corner driver $driver_cell slew_ps $slew \
        sweep [dict create count [llength $capacitances] first_fF [lindex $capacitances 0] last_fF [lindex $capacitances end]] \
        check $outcome sessions $sessions session_s [format %.0f $session_s] cores [exec env -u OMP_NUM_THREADS nproc] \
        total_s [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] rows $rows]
    check_study $path $content
    jetcor::write_generated $path "Generated by jetcor pincap from ngspice runs (make pincap); edit the method, not this file" $content rows

    if {abs($error_pct) > $check_pct} {
        error "$cell [dict get $check pin] $edge: a plain [format %.4g $matched] fF gave [format %.4g $again] ps in a fresh run,\
            [format %+.3f $error_pct]% off the pin's [format %.4g $expected] ps, past $check_pct%"
    }
    puts $path
    puts [format "%s %s %s: %.4g fF gave %.2f ps in a fresh run against the pin's %.2f ps, %+.3f%%" \
        $cell [dict get $check pin] $edge $matched $again $expected $error_pct]
}

# REPORT

# A kit's study file: the run's facts, the second simulation and a row per pin and edge
proc jetcor::pincap::check_study {path content} {
    variable format
    if {[catch {dict size $content}]} {
        error "$path: not a pin capacitance study file"
    }
    foreach key {format kit corner driver slew_ps sweep check sessions session_s cores rows} {
        if {![dict exists $content $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $content format] ne $format} {
        error "$path: format '[dict get $content format]', not $format"
    }
    foreach {key keys} {sweep {count first_fF last_fF} check {cell pin edge matched_fF pin_delay_ps check_delay_ps error_pct}} {
        foreach name $keys {
            if {[catch {dict get $content $key $name}]} {
                error "$path: $key has no $name"
            }
        }
    }
    if {![llength [dict get $content rows]]} {
        error "$path: no rows"
    }
    set number 0
    foreach row [dict get $content rows] {
        incr number
        if {[catch {dict size $row}]} {
            error "$path row $number: not a Tcl dict"
        }
        foreach key {cell pin edge written_fF matched_fF pin_delay_ps state} {
            if {![dict exists $row $key]} {
                error "$path row $number: no '$key'"
            }
        }
        foreach key {written_fF matched_fF pin_delay_ps} {
            if {![string is double -strict [dict get $row $key]]} {
                error "$path row $number: $key '[dict get $row $key]' is not a number"
            }
        }
    }
    return $content
}

proc jetcor::pincap::read_study {path} {
    return [check_study $path [jetcor::read_generated $path "pin capacitance study file"]]
}

# Markdown of a kit's study: a paragraph on the run and its method, then a row per pin and edge
proc jetcor::pincap::report_lines {kit path} {
    set facts [read_study $path]
    set rows [dict get $facts rows]
    set check [dict get $facts check]
    set type [jetcor::kit::cell_type $kit [dict get $check cell]]

    lappend lines "Delay-matched pin capacitance at [dict get $facts corner], from the committed study file of \`make pincap\`\
        (\`studies/$kit/[dict get $facts corner]/pincap.txt\`), whose [dict get $facts sessions] ngspice sessions took\
        [dict get $facts session_s] s in all, one after another and single-threaded, on a machine of [dict get $facts cores] cores.\
        Each cell's pins are one session and the plain capacitors another.\
        [dict get $facts driver] fed an ideal ramp of [dict get $facts slew_ps] ps, the middle slew of inv_1's kit grid, drives each input pin,\
        one tran for each edge of the pin from the operating point.\
        The cell's output carries the middle load of its own kit grid, and its side inputs stand in the first side state of the pin's arcs in jetcor::cells::arcs order.\
        The delay-matched capacitance is the plain capacitor that gives the driver the same delay, from the ramp's input threshold to the pin's output threshold,\
        read linearly between the two nearest of [dict get $facts sweep count] log-spaced capacitors from\
        [format %.3g [dict get $facts sweep first_fF]] fF to [format %.3g [dict get $facts sweep last_fF]] fF.\
        The written capacitance is the committed model's, the largest input charge over swing of the pin's side states.\
        A fresh ngspice run of $type [dict get $check pin] [dict get $check edge] into its matched [format %.3f [dict get $check matched_fF]] fF\
        gave [format %.2f [dict get $check check_delay_ps]] ps against the pin's [format %.2f [dict get $check pin_delay_ps]] ps\
        ([format %+.2f [dict get $check error_pct]]%)."
    lappend lines ""
    lappend lines "| cell | pin | side state | edge | written fF | delay-matched fF | (matched - written) / written |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row $rows {
        set written [dict get $row written_fF]
        set matched [dict get $row matched_fF]
        lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %+.1f%% |" \
            [jetcor::kit::cell_type $kit [dict get $row cell]] [dict get $row pin] \
            [state_text [dict get $row state]] [dict get $row edge] $written $matched \
            [expr {100.0 * ($matched - $written) / $written}]]
    }
    return $lines
}
