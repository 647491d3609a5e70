namespace eval jetcor::propagation {}

# Eq (2) of the reference paper, section 2.2: the output width of a stage of delay d
proc jetcor::propagation::eq2 {width_ps d_ps} {
    foreach {name value} [list width $width_ps d $d_ps] {
        if {![string is double -strict $value] || $value < 0} {
            error "eq (2): $name '$value' is not a number of at least 0"
        }
    }
    if {$d_ps == 0} {
        error "eq (2): a stage delay of 0 ps"
    }
    if {$width_ps < $d_ps} {
        return 0.0
    }
    if {$width_ps <= 2 * $d_ps} {
        return [expr {2.0 * ($width_ps - $d_ps)}]
    }
    return [expr {double($width_ps)}]
}

# A stage masks a pulse where its side inputs make the output the same whichever level the pin
# on the path holds
proc jetcor::propagation::masked {type related state} {
    set function [dict get [jetcor::cells::get $type] function]
    if {$related ni [jetcor::cells::inputs $function]} {
        error "$type has no input $related"
    }
    set low [jetcor::cells::evaluate $function [dict merge $state [list $related 0]]]
    set high [jetcor::cells::evaluate $function [dict merge $state [list $related 1]]]
    return [expr {$low == $high}]
}

# The model's arc of a stage's pin and side state
proc jetcor::propagation::stage_arc {model stage} {
    set output [dict get [jetcor::cells::get [dict get $model type]] output]
    return [jetcor::liberty::model_arc $model [dict create related [dict get $stage from_pin] output $output \
        state [dict get $stage state]]]
}

# Delay of a stage's output edge at its load, from the fit's fastest slew column
proc jetcor::propagation::delay {model stage output_edge} {
    set arc [stage_arc $model $stage]
    set fastest [dict get [lindex [dict get $arc edges $output_edge columns] 0] slew_ps]
    return [jetcor::model::value $model [dict get $model tau_ps] $arc $output_edge delay $fastest [dict get $stage load_fF]]
}

# The fit's intrinsic delay of an output edge, tau times p at no load, from the fastest slew column
proc jetcor::propagation::intrinsic {model stage output_edge} {
    set arc [stage_arc $model $stage]
    set column [lindex [dict get $arc edges $output_edge columns] 0]
    return [jetcor::fit::evaluate [dict get $column delay] [dict get $model tau_ps] 0.0]
}

# Leading edge of the pulse at each stage's output, from the first stage's resting level
proc jetcor::propagation::leading_edges {stages first_rest} {
    set edge [expr {$first_rest ? "fall" : "rise"}]
    set result [list $edge]
    foreach stage [lrange $stages 1 end] {
        if {[masked [dict get $stage type] [dict get $stage from_pin] [dict get $stage state]]} {
            lappend result ""
            set edge ""
            continue
        }
        if {$edge eq ""} {
            lappend result ""
            continue
        }
        set edge [jetcor::cells::propagate [dict get $stage type] [dict get $stage from_pin] [dict get $stage state] $edge]
        lappend result $edge
    }
    return $result
}

# Widths by eq (2) at every stage from the first stage's width. Delays are by stage, from the
# models by cell: "load" takes each stage's leading output edge at its load, "intrinsic" the one
# edge given at no load. A masked stage gives 0, and every stage after a zero is 0.
proc jetcor::propagation::carry {stages models first_width_ps first_rest {kind load} {edge ""}} {
    if {$kind ni {load intrinsic}} {
        error "delay kind '$kind' is neither load nor intrinsic"
    }
    if {$kind eq "intrinsic" && $edge ni {rise fall}} {
        error "an intrinsic delay needs one edge, rise or fall, not '$edge'"
    }
    set edges [leading_edges $stages $first_rest]
    set width [expr {double($first_width_ps)}]
    set widths [list $width]
    set delays [list ""]
    foreach stage [lrange $stages 1 end] output_edge [lrange $edges 1 end] {
        if {$output_edge eq "" || $width == 0} {
            lappend delays ""
            set width 0.0
            lappend widths $width
            continue
        }
        if {![dict exists $models [dict get $stage cell]]} {
            error "no model of [dict get $stage cell]"
        }
        set model [dict get $models [dict get $stage cell]]
        set d [expr {$kind eq "load" ? [delay $model $stage $output_edge] : [intrinsic $model $stage $edge]}]
        set width [eq2 $width $d]
        lappend delays $d
        lappend widths $width
    }
    return [dict create widths $widths delays $delays edges $edges]
}

# EDGE TIMING

# Delay and output transition of one output edge at its own input transition and the stage's
# load, with the input transition taken to the nearest slew column where it lies outside them
proc jetcor::propagation::edge_timing {model arc output_edge transition_ps load_fF} {
    set slews [lmap column [dict get $arc edges $output_edge columns] {dict get $column slew_ps}]
    set slew [expr {min(max($transition_ps, [lindex $slews 0]), [lindex $slews end])}]
    set clamped [expr {$slew != $transition_ps}]
    set delay [jetcor::model::playback $model $arc $output_edge delay $slew $load_fF]
    set transition [jetcor::model::playback $model $arc $output_edge transition $slew $load_fF]
    return [list $delay $transition $clamped]
}

# Both edges of the pulse down the path from the first stage's width and edge transitions. At
# each later stage eq (2) with the leading edge's delay removes or shortens the pulse, and what
# is left moves by the trailing edge's delay less the leading edge's. A masked stage gives 0,
# and every stage after a zero is 0.
proc jetcor::propagation::carry_edges {stages models first_width_ps first_lead_ps first_trail_ps first_rest} {
    foreach {name value} [list width $first_width_ps "leading transition" $first_lead_ps \
        "trailing transition" $first_trail_ps] {
        if {![string is double -strict $value] || $value < 0} {
            error "edge timing: first stage's $name '$value' ps is not a number of at least 0"
        }
    }
    if {$first_rest ni {0 1}} {
        error "edge timing: first stage's resting level '$first_rest' is neither 0 nor 1"
    }

    set edges [leading_edges $stages $first_rest]
    set width [expr {double($first_width_ps)}]
    set lead [expr {double($first_lead_ps)}]
    set trail [expr {double($first_trail_ps)}]
    set widths [list $width]
    set lead_delays [list ""]
    set trail_delays [list ""]
    set lead_transitions [list $lead]
    set trail_transitions [list $trail]
    set clamped 0

    foreach stage [lrange $stages 1 end] lead_edge [lrange $edges 1 end] {
        if {$lead_edge eq "" || $width == 0} {
            set width 0.0
            lappend widths $width
            lappend lead_delays ""
            lappend trail_delays ""
            lappend lead_transitions ""
            lappend trail_transitions ""
            continue
        }
        if {![dict exists $models [dict get $stage cell]]} {
            error "no model of [dict get $stage cell]"
        }
        set model [dict get $models [dict get $stage cell]]
        set arc [stage_arc $model $stage]
        set trail_edge [expr {$lead_edge eq "rise" ? "fall" : "rise"}]
        set load [dict get $stage load_fF]

        # each edge at its own input transition
        lassign [edge_timing $model $arc $lead_edge $lead $load] lead_delay lead lead_clamped
        lassign [edge_timing $model $arc $trail_edge $trail $load] trail_delay trail trail_clamped
        incr clamped [expr {$lead_clamped + $trail_clamped}]

        # eq (2) then the skew
        set base [eq2 $width $lead_delay]
        set width [expr {$base == 0 ? 0.0 : max(0.0, $base + $trail_delay - $lead_delay)}]

        lappend widths $width
        lappend lead_delays $lead_delay
        lappend trail_delays $trail_delay
        lappend lead_transitions $lead
        lappend trail_transitions $trail
    }
    return [dict create widths $widths lead_delays $lead_delays trail_delays $trail_delays \
        lead_transitions $lead_transitions trail_transitions $trail_transitions edges $edges clamped $clamped]
}
