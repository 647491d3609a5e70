namespace eval jetcor::heldout {}

# Error of a table value against a direct run, and its share of the bound
proc jetcor::heldout::compare {table simulated} {
    if {![string is double -strict $table] || ![string is double -strict $simulated]} {
        error "held-out comparison of '$table' with '$simulated': not numbers"
    }
    if {$simulated == 0} {
        error "held-out comparison with a direct run of 0 ps"
    }
    set error [expr {$table - $simulated}]
    return [dict create table_ps $table ngspice_ps $simulated error_ps $error \
        error_pct [expr {100.0 * $error / abs($simulated)}] \
        ratio [expr {abs($error) / [jetcor::grid::bound $simulated]}]]
}

# The result nearest its bound; the first of equals
proc jetcor::heldout::worst {results} {
    if {![llength $results]} {
        error "no held-out result to take the worst of"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[dict get $result ratio] > [dict get $chosen ratio]} {
            set chosen $result
        }
    }
    return $chosen
}

# Held-out rows of a model arc by point and output edge
proc jetcor::heldout::measured {arc} {
    set result {}
    foreach row [dict get $arc heldout] {
        lassign $row slew load edge delay transition
        dict set result [list $slew $load $edge] [dict create delay $delay transition $transition]
    }
    return $result
}

# Every held-out point of a model against the written tables, or against the model itself
# played back at the point: each side state on its own, and each pin with several states by
# its slowest table or playback against its slowest run
proc jetcor::heldout::check {model {source table}} {
    if {$source ni {table playback}} {
        error "held-out check against '$source': neither table nor playback"
    }
    set slews [dict get $model grid slew_ps]
    set loads [dict get $model grid load_fF]
    set groups {}
    foreach arc [jetcor::cells::arcs [dict get $model type]] {
        dict lappend groups [list [dict get $arc related] [dict get $arc sense]] $arc
    }
    set results {}
    dict for {key arcs} $groups {
        lassign $key related sense
        set states {}
        foreach arc $arcs {
            set source_arc [jetcor::liberty::model_arc $model $arc]
            if {![llength [dict get $source_arc heldout]]} {
                error "[dict get $model cell]: arc from $related under '[jetcor::cells::when [dict get $arc state]]' has no held-out point"
            }
            lappend states [dict get $arc state] $source_arc
        }
        foreach edge {rise fall} {
            foreach quantity {delay transition} {
                set tables {}
                set runs {}
                foreach {state source_arc} $states {
                    set table [jetcor::liberty::arc_table $model $source_arc $edge $quantity]
                    lappend tables $table
                    set name "$related to [dict get $source_arc output], $sense"
                    if {[dict size $state]} {
                        append name " when [jetcor::cells::when $state]"
                    }
                    dict for {place values} [measured $source_arc] {
                        lassign $place slew load output_edge
                        if {$output_edge ne $edge} {
                            continue
                        }
                        set simulated [dict get $values $quantity]
                        dict lappend runs [list $slew $load] $simulated
                        if {$source eq "table"} {
                            set value [jetcor::table::bilinear $slews $loads $table $slew $load]
                        } else {
                            set value [jetcor::model::playback $model $source_arc $edge $quantity $slew $load]
                        }
                        lappend results [dict merge [compare $value $simulated] \
                            [dict create arc $name related $related sense $sense edge $edge quantity $quantity slew_ps $slew load_fF $load source $source]]
                    }
                }
                if {[llength $states] > 2} {
                    set slowest [jetcor::liberty::slowest $tables]
                    dict for {place values} $runs {
                        if {[llength $values] != [llength $states] / 2} {
                            error "[dict get $model cell]: held-out point $place of $related is not run under every side state"
                        }
                        lassign $place slew load
                        if {$source eq "table"} {
                            set value [jetcor::table::bilinear $slews $loads $slowest $slew $load]
                        } else {
                            set value [tcl::mathfunc::max {*}[lmap {state source_arc} $states {
                                jetcor::model::playback $model $source_arc $edge $quantity $slew $load
                            }]]
                        }
                        lappend results [dict merge [compare $value [tcl::mathfunc::max {*}$values]] \
                            [dict create arc "$related to [dict get $source_arc output], $sense, slowest state" \
                                related $related sense $sense edge $edge quantity $quantity slew_ps $slew load_fF $load source $source]]
                    }
                }
            }
        }
    }
    return $results
}

# Both held-out checks of a model, the written tables and the playback
proc jetcor::heldout::gate {model} {
    return [concat [check $model table] [check $model playback]]
}

proc jetcor::heldout::describe {result} {
    set source [expr {[dict exists $result source] && [dict get $result source] eq "playback" ? "model" : "table"}]
    return [format "%s, %s %s at %s ps and %s fF: %s %.2f ps, ngspice %.2f ps (%+.2f%%)" \
        [dict get $result arc] [dict get $result edge] [dict get $result quantity] \
        [dict get $result slew_ps] [dict get $result load_fF] $source \
        [dict get $result table_ps] [dict get $result ngspice_ps] [dict get $result error_pct]]
}
