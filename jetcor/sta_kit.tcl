set kit_liberty [setting JETCOR_KIT_LIBERTY file]
set kit_time_ps [setting JETCOR_KIT_TIME_PS positive]

# clear an earlier run
foreach pattern {kit_graph_* kit_path_based_* kit_dcalc_*} {
    file delete {*}[glob -nocomplain -directory $out $pattern]
}

set paths [jetcor::paths::parse_report [jetcor::read_text [file join $out paths.txt] "path report"]]
read_design $kit_liberty $netlist $top
constrain $slew_ps $load_fF

# A path's report through the same startpoint, pins, edges and endpoint as ours
proc kit_report {path} {
    set through {}
    foreach stage [dict get $path stages] {
        dict with stage {}
        lappend through -${in_edge}_through [get_pins $instance/$from_pin] -${out_edge}_through [get_pins $instance/$to_pin]
    }
    sta::redirect_string_begin
    report_units
    report_checks -path_delay max -group_path_count 1 \
        -[dict get $path start_edge]_from [get_ports [dict get $path startpoint]] {*}$through \
        -[dict get $path end_edge]_to [get_ports [dict get $path endpoint]] \
        -format full -fields {input_pin slew capacitance} -digits 4
    return [sta::redirect_string_end]
}

# One path into kit_KIND_INDEX.txt with its report_dcalc, or, where the kit library has no such
# path, the stages whose arc report_dcalc does not give into kit_KIND_INDEX.lacks
proc kit_path {path index kind} {
    global out kit_time_ps
    set text [kit_report $path]
    if {[string match "*No paths found.*" $text]} {
        set lacks {}
        set number 0
        foreach stage [dict get $path stages] {
            incr number
            dict with stage {}
            sta::redirect_string_begin
            report_dcalc -from $instance/$from_pin -to $instance/$to_pin -digits 4
            set block [sta::redirect_string_end]
            set reason [jetcor::kitpaths::dcalc_lack $block $kit_time_ps $in_edge $out_edge]
            if {$reason ne ""} {
                lappend lacks [list $number $reason]
            }
        }
        if {![llength $lacks]} {
            error "sta_kit: the kit library has no $kind path $index, yet report_dcalc gives every stage its arc"
        }
        write_text [file join $out kit_${kind}_$index.lacks] "[join $lacks \n]\n"
        return
    }

    write_text [file join $out kit_${kind}_$index.txt] $text
    set found [jetcor::paths::parse_report $text]
    if {[llength $found] != 1} {
        error "sta_kit: the kit's $kind report of path $index holds [llength $found] paths, not one"
    }
    set problem [jetcor::kitpaths::same_path $path [lindex $found 0]]
    if {$problem ne ""} {
        error "sta_kit: the kit's $kind report of path $index $problem"
    }
    write_text [file join $out kit_dcalc_${kind}_$index.txt] [stage_dcalc [lindex $found 0] $index $kit_time_ps 8]
}

# GRAPH-BASED TIMING
set index 0
foreach path $paths {
    incr index
    kit_path $path $index graph
}
set first [kit_report [lindex $paths 0]]

# PATH-BASED TIMING
# Each path disables every other input arc of its stages, as the path_based step does, and
# enables them again before the next path
set index 0
foreach path $paths {
    incr index
    set disabled [disable_side_arcs $path]
    kit_path $path $index path_based
    foreach item $disabled {
        lassign $item from to cell_object
        unset_disable_timing -from $from -to $to $cell_object
    }
}

# once every arc is enabled again, the first path must time as it did
if {[kit_report [lindex $paths 0]] ne $first} {
    error "sta_kit: path 1 times otherwise after the path-based runs, so an arc is still disabled"
}
puts "sta_kit: [llength $paths] paths of $top timed with $kit_liberty"
