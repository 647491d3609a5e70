set script [file normalize [info script]]
lappend auto_path [file dirname $script]
package require jetcor

proc setting {name {kind text}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta_paths: $name is not set"
    }
    set value $::env($name)
    switch -- $kind {
        file {
            if {![file isfile $value]} {
                error "sta_paths: $name names $value, which is not a file"
            }
        }
        positive {
            if {![string is double -strict $value] || $value <= 0} {
                error "sta_paths: $name is '$value', not a positive number"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "sta_paths: $name is '$value', not a count of at least 1"
            }
        }
    }
    return $value
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_design {liberty netlist top} {
    read_liberty $liberty
    read_verilog $netlist
    link_design $top
}

# Set the command units after read_liberty, because the first library read sets them to its
# own. Set before, they are dropped without a word and every number below is misread.
proc constrain {slew_ps load_fF} {
    set_cmd_units -time ps -capacitance fF
    create_clock -name virtual -period 10000
    set_input_delay 0 -clock virtual [all_inputs]
    set_output_delay 0 -clock virtual [all_outputs]
    set_input_transition $slew_ps [all_inputs]
    set_load $load_fF [all_outputs]
}

# Disable every other input arc of each stage of a path, so that each pin on the path sees the
# slew of the path's own arc. Returns the disabled arcs as {from to cell} lists.
proc disable_side_arcs {path} {
    set disabled {}
    foreach stage [dict get $path stages] {
        dict with stage {}
        set cell_object [get_cells $instance]
        foreach pin [get_pins -of_objects $cell_object] {
            set name [get_property $pin lib_pin_name]
            if {[get_property $pin direction] eq "input" && $name ne $from_pin} {
                set_disable_timing -from $name -to $to_pin $cell_object
                lappend disabled [list $name $to_pin $cell_object]
            }
        }
    }
    return $disabled
}

# report_dcalc of every stage of a path, each block under its stage line. The timed arc's delay
# must be the one report_checks added up.
proc stage_dcalc {path index library_time_ps {digits 4}} {
    set text ""
    set number 0
    foreach stage [dict get $path stages] {
        incr number
        dict with stage {}
        sta::redirect_string_begin
        report_dcalc -from $instance/$from_pin -to $instance/$to_pin -digits $digits
        set block [sta::redirect_string_end]
        append text "# stage $number $instance $from_pin $to_pin library_time_ps $library_time_ps\n" $block

        set arcs [jetcor::paths::parse_dcalc $block $library_time_ps]
        if {![dict exists $arcs "$in_edge $out_edge"]} {
            error "sta_paths: report_dcalc of path $index stage $number ($instance $from_pin -> $to_pin) has no $in_edge $out_edge arc"
        }
        set dcalc_ps [dict get $arcs "$in_edge $out_edge" delay_ps]
        if {abs($dcalc_ps - $delay_ps) > 0.1} {
            error "sta_paths: path $index stage $number ($instance $from_pin -> $to_pin) is $delay_ps ps in report_checks but $dcalc_ps ps in report_dcalc"
        }
    }
    return $text
}

set liberty [setting JETCOR_LIBERTY file]
set netlist [setting JETCOR_NETLIST file]
set top [setting JETCOR_TOP]
set out [setting JETCOR_OUT]
file mkdir $out

set step [expr {[info exists ::env(JETCOR_STEP)] ? $::env(JETCOR_STEP) : ""}]

# SDF READ BACK
# The paths run starts this script again in a fresh sta with JETCOR_STEP at sdf_read
if {$step eq "sdf_read"} {
    read_design $liberty $netlist $top
    read_sdf [file join $out design.sdf]
    report_annotated_delay
    exit 0
}

set slew_ps [setting JETCOR_SLEW_PS positive]
set load_fF [setting JETCOR_LOAD_FF positive]

# KIT LIBRARY
# The paths run starts this script again in a fresh sta with JETCOR_STEP at kit, which times the
# paths of paths.txt with the kit's own Liberty under the same constraints
if {$step eq "kit"} {
    source [file join [file dirname $script] sta_kit.tcl]
    exit 0
}

# PATH-BASED TIMING
# The paths run starts this script again in a fresh sta for each path, with JETCOR_STEP at
# path_based and JETCOR_PATH at the path's number in paths.txt. Every other input arc of each
# stage is disabled, so that each pin on the path sees the slew of the path's own arc.
if {$step eq "path_based"} {
    set index [setting JETCOR_PATH count]
    set paths [jetcor::paths::parse_report [jetcor::read_text [file join $out paths.txt] "path report"]]
    if {$index > [llength $paths]} {
        error "sta_paths: paths.txt holds [llength $paths] paths, not $index"
    }
    set path [lindex $paths [expr {$index - 1}]]
    read_design $liberty $netlist $top
    constrain $slew_ps $load_fF
    set library_time_ps [dict get [jetcor::libhead::read_file $liberty {}] units time_unit ps]

    disable_side_arcs $path
    set through {}
    foreach stage [dict get $path stages] {
        lappend through -[dict get $stage in_edge]_through [get_pins [dict get $stage instance]/[dict get $stage from_pin]]
    }
    set report [file join $out path_based_$index.txt]
    sta::redirect_file_begin $report
    report_units
    report_checks -path_delay max -group_path_count 1 \
        -[dict get $path start_edge]_from [get_ports [dict get $path startpoint]] {*}$through \
        -[dict get $path end_edge]_to [get_ports [dict get $path endpoint]] \
        -format full -fields {input_pin slew capacitance} -digits 4
    sta::redirect_file_end

    # the same stages as the graph-based path, each timed under the path's own slews
    set found [jetcor::paths::parse_report [jetcor::read_text $report "path-based report"]]
    if {[llength $found] != 1} {
        error "sta_paths: the path-based report of path $index holds [llength $found] paths, not one"
    }
    set own [lindex $found 0]
    set names [lmap stage [dict get $own stages] {jetcor::paths::stage_name $stage}]
    set wanted [lmap stage [dict get $path stages] {jetcor::paths::stage_name $stage}]
    if {$names ne $wanted} {
        error "sta_paths: the path-based report of path $index runs through {[join $names {, }]}, not {[join $wanted {, }]}"
    }
    write_text [file join $out dcalc_path_based_$index.txt] [stage_dcalc $own $index $library_time_ps]
    exit 0
}

set count [setting JETCOR_PATHS count]
set subckt [setting JETCOR_SUBCKT file]
set model [setting JETCOR_MODEL file]
set power [setting JETCOR_POWER]
set ground [setting JETCOR_GROUND]

# clear an earlier run
foreach pattern {path_*.sp path_*.subckt dcalc_*.txt paths.txt path_based_*.txt path_based_*.log design.sdf sdf_read.log} {
    file delete {*}[glob -nocomplain -directory $out $pattern]
}

# DESIGN AND CONSTRAINTS
read_design $liberty $netlist $top
constrain $slew_ps $load_fF
set library_time_ps [dict get [jetcor::libhead::read_file $liberty {}] units time_unit ps]

# PATHS
set path_args [list -path_delay max -group_path_count $count -endpoint_path_count 2 -unique_paths_to_endpoint]
set report_path [file join $out paths.txt]
# An arrival of 10 ns or more outgrows its column at four digits, and parse_report refuses it
sta::redirect_file_begin $report_path
report_units
report_checks {*}$path_args -format full -fields {input_pin slew capacitance} -digits 4
sta::redirect_file_end
set paths [jetcor::paths::parse_report [jetcor::read_text $report_path "path report"]]

write_path_spice -path_args $path_args -spice_file [file join $out path] -lib_subckt_file $subckt \
    -model_file $model -power $power -ground $ground -simulator ngspice

# Deck K must be path K of the report, which its title line shows
set decks [glob -nocomplain -directory $out path_*.sp]
if {[llength $decks] != [llength $paths]} {
    error "sta_paths: write_path_spice wrote [llength $decks] decks for [llength $paths] reported paths"
}
set index 0
foreach path $paths {
    incr index
    set deck [file join $out path_$index.sp]
    set title [lindex [split [jetcor::read_text $deck "path deck"] \n] 0]
    if {$title ne [jetcor::paths::deck_title $path]} {
        error "sta_paths: $deck is titled '$title', but path $index of the report is '[jetcor::paths::deck_title $path]'"
    }
}

# STAGE DELAYS
set index 0
foreach path $paths {
    incr index
    write_text [file join $out dcalc_$index.txt] [stage_dcalc $path $index $library_time_ps]
}

# SDF
write_sdf -no_timestamp -no_version -digits 4 [file join $out design.sdf]

set log [file join $out sdf_read.log]
set ::env(JETCOR_STEP) sdf_read
if {[catch {exec [info nameofexecutable] -no_init -exit $script >& $log} message]} {
    error "sta_paths: the read_sdf run failed, see $log: $message"
}

# PATH-BASED RUNS
set ::env(JETCOR_STEP) path_based
for {set index 1} {$index <= [llength $paths]} {incr index} {
    set ::env(JETCOR_PATH) $index
    set path_log [file join $out path_based_$index.log]
    if {[catch {exec [info nameofexecutable] -no_init -exit $script >& $path_log} message]} {
        error "sta_paths: the path-based run of path $index failed, see $path_log: $message"
    }
}
unset ::env(JETCOR_STEP) ::env(JETCOR_PATH)
set log_text [jetcor::read_text $log "read_sdf log"]
jetcor::paths::sdf_clean $log_text
lassign [jetcor::paths::sdf_annotated $log_text] annotated total

puts "sta_paths: [llength $paths] paths of $top in $out, SDF read back with $annotated of $total arcs annotated"
