lappend auto_path [file dirname [file normalize [info script]]]
package require jetcor

namespace eval jetcor::cli {}

proc jetcor::cli::root {args} {
    return [file join $jetcor::root {*}$args]
}

proc jetcor::cli::library {kit} {
    return [jetcor::kit::get $kit library]
}

proc jetcor::cli::netlist_path {kit cell} {
    return [root build netlist [library $kit] $cell.spice]
}

namespace eval jetcor::cli {
    variable run_root ""
    variable left_out_root ""
}

proc jetcor::cli::run_folder {kit corner cell arc} {
    variable run_root
    set base [expr {$run_root eq "" ? [root build run] : $run_root}]
    return [file join $base $kit $corner $cell [jetcor::cells::arc_name $arc]]
}

proc jetcor::cli::left_out_file {kit corner} {
    variable left_out_root
    set base [expr {$left_out_root eq "" ? [root build left_out] : $left_out_root}]
    return [file join $base $kit $corner.txt]
}

# Status of one arc session: ok, or the reason it failed
proc jetcor::cli::arc_status {folder} {
    set path [file join $folder status]
    if {![file isfile $path]} {
        return "no session has run"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

proc jetcor::cli::find_arc {type name} {
    foreach arc [jetcor::cells::arcs $type] {
        if {[jetcor::cells::arc_name $arc] eq $name} {
            return $arc
        }
    }
    error "cell type '$type' has no arc '$name'"
}

proc jetcor::cli::grid_points {grid} {
    set points {}
    foreach slew [dict get $grid slew_ps] {
        foreach load [dict get $grid load_fF] {
            lappend points [dict create slew_ps $slew load_fF $load]
        }
    }
    return $points
}

# The kit's grid of a cell, in ps and fF
proc jetcor::cli::kit_grid {header cell} {
    set units [dict get $header units]
    set grid [dict get $header cells $cell]
    return [dict create \
        slew_ps [lmap value [dict get $grid index_1] {format %.6g [expr {$value * [dict get $units time_unit ps]}]}] \
        load_fF [lmap value [dict get $grid index_2] {format %.6g [expr {$value * [dict get $units capacitive_load_unit fF]}]}]]
}

# COMMANDS

proc jetcor::cli::netlist {kit cell} {
    set folder [file dirname [netlist_path $kit $cell]]
    puts [jetcor::netlist::build $kit $cell $folder]
}

# One ngspice session for every point of one arc at one corner
proc jetcor::cli::arc {kit corner cell name} {
    set type [jetcor::kit::cell_type $kit $cell]
    set arc [find_arc $type $name]
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set grid [kit_grid $header $cell]
    set points [grid_points $grid]
    set middle [dict create \
        slew_ps [lindex [dict get $grid slew_ps] [expr {[llength [dict get $grid slew_ps]] / 2}]] \
        load_fF [lindex [dict get $grid load_fF] [expr {[llength [dict get $grid load_fF]] / 2}]]]
    set folder [run_folder $kit $corner $cell $arc]
    set netlist [netlist_path $kit $cell]
    if {![file exists $netlist]} {
        error "netlist $netlist does not exist: make it first"
    }
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set derate [dict get $header slew_derate_from_library]
    set csv [file join $folder measurements.csv]
    set status [file join $folder status]
    file delete $csv $status

    # a second try with longer windows, once
    set result ""
    foreach settle [list 1.0 $jetcor::deck::retry_factor] {
        set deck [jetcor::deck::write_arc $folder $kit $corner $cell $arc $header $netlist $points $middle $settle]
        set log [jetcor::deck::run $kit $deck]
        if {![catch {jetcor::measure::parse $log $points [dict get $arc sense] $vdd $derate} result]} {
            break
        }
        puts stderr "$cell $name at $corner: $result"
        set result ""
    }
    set channel [open $status w]
    if {$result eq ""} {
        # The fit leaves the cell out, so the rest of the corner is still written
        puts $channel "failed: no measurement after [llength [list 1.0 $jetcor::deck::retry_factor]] sessions, see $log"
        close $channel
        puts stderr "$cell $name at $corner failed: see $log"
        return
    }
    jetcor::measure::write_csv $csv $result
    puts $channel ok
    close $channel
    puts $csv
}

# Fit every named cell of a kit and corner, inv_1 first for tau
proc jetcor::cli::fit {kit corner folder args} {
    set inverter [jetcor::kit::cell_name $kit inv_1]
    set cells [lsort -unique $args]
    if {$inverter in $cells} {
        set cells [concat [list $inverter] [lsearch -all -inline -not -exact $cells $inverter]]
        set tau ""
    } else {
        set tau [dict get [jetcor::model::read [file join $folder $kit $corner $inverter.le]] tau_ps]
    }
    # cells with a failed arc are left out, and said so
    set left_out {}
    foreach cell $cells {
        foreach arc [jetcor::cells::arcs [jetcor::kit::cell_type $kit $cell]] {
            set status [arc_status [run_folder $kit $corner $cell $arc]]
            if {$status ne "ok"} {
                lappend left_out "$cell: arc [jetcor::cells::arc_name $arc]: $status"
                file delete [file join $folder $kit $corner $cell.le]
                set cells [lsearch -all -inline -not -exact $cells $cell]
                break
            }
        }
    }
    file mkdir [file dirname [left_out_file $kit $corner]]
    set channel [open [left_out_file $kit $corner] w]
    puts -nonewline $channel [join [lmap line $left_out {string cat $line \n}] ""]
    close $channel
    if {$tau eq "" && $inverter ni $cells} {
        error "$inverter at $corner is left out, so no cell of the corner can be fitted: [join $left_out {; }]"
    }
    if {![llength $cells]} {
        return
    }

    set header [jetcor::libhead::read $kit $corner $cells]
    # the driver waveform's times are a kit table, so only its name is kept
    set facts [dict remove $header cells kit corner library driver_waveform]
    dict set facts driver_waveform [expr {[dict size [dict get $header driver_waveform]] ? [dict get $header driver_waveform name] : ""}]
    foreach cell $cells {
        set type [jetcor::kit::cell_type $kit $cell]
        set capacitance {}
        set fitted {}
        foreach arc [jetcor::cells::arcs $type] {
            set measured [jetcor::measure::read_csv [file join [run_folder $kit $corner $cell $arc] measurements.csv]]
            set related [dict get $arc related]
            foreach edge {rise fall} {
                set value [dict get $measured capacitance $edge]
                if {![dict exists $capacitance $related $edge] || $value > [dict get $capacitance $related $edge]} {
                    dict set capacitance $related $edge $value
                }
            }
            lappend fitted $arc $measured
        }
        set arcs {}
        foreach {arc measured} $fitted {
            set edges [jetcor::fit::arc [dict get $measured rows] [dict get $capacitance [dict get $arc related]]]
            lappend arcs [dict create related [dict get $arc related] output [dict get $arc output] \
                state [dict get $arc state] edges $edges]
        }
        if {$cell eq $inverter} {
            set tau [jetcor::fit::tau [dict get [lindex $arcs 0] edges]]
        }
        set arcs [lmap arc $arcs {
            dict set arc edges [jetcor::model::rounded_edges [jetcor::fit::edges_in_tau [dict get $arc edges] $tau]]
        }]
        set model [dict create \
            format $jetcor::model::format \
            generator "jetcor fit from ngspice runs (make models)" \
            kit $kit library [library $kit] corner $corner cell $cell type $type \
            area [jetcor::model::round [jetcor::kit::area $kit $cell]] \
            vdd [jetcor::kit::corner $kit $corner vdd] temp [jetcor::kit::corner $kit $corner temp] \
            tau_ps [jetcor::model::round $tau] \
            header $facts \
            capacitance_fF [dict map {pin edges} $capacitance {dict map {edge value} $edges {jetcor::model::round $value}}] \
            grid [kit_grid $header $cell] \
            arcs $arcs]
        puts [jetcor::model::write [file join $folder $kit $corner $cell.le] $model]
    }
}

# One-cell libraries from model files
proc jetcor::cli::lib {folder args} {
    foreach path $args {
        set model [jetcor::model::read $path]
        set kit [dict get $model kit]
        set corner [dict get $model corner]
        set cell [dict get $model cell]
        set output [file join $folder [library $kit] $corner $cell.lib]
        set comment "Generated by jetcor (make lib) from the model file of $cell; do not edit"
        puts [jetcor::liberty::write $output [jetcor::liberty::library_name $kit $corner] [list $model] $comment]
    }
}

# Merge one-cell libraries of a kit and corner under one header
proc jetcor::cli::merge {output args} {
    puts [jetcor::liberty::merge $output $args]
}

proc jetcor::cli::main {argv} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {$command ni {netlist arc fit lib merge rules left_out}} {
        error "usage: cli.tcl netlist|arc|fit|lib|merge|rules|left_out ..."
    }
    $command {*}$arguments
}

# Cells that a fit left out; any is a failure of the job
proc jetcor::cli::left_out {kit_corners} {
    set lines {}
    foreach {kit corner} $kit_corners {
        set path [left_out_file $kit $corner]
        if {![file isfile $path]} {
            error "no fit has run for $kit $corner"
        }
        set channel [open $path]
        foreach line [split [string trim [read $channel]] \n] {
            if {$line ne ""} {
                lappend lines "$kit $corner: $line"
            }
        }
        close $channel
    }
    if {[llength $lines]} {
        error "cells left out of the library:\n[join $lines \n]"
    }
}

# Make rules of every arc session and fit, for kits with their corners and cell types
proc jetcor::cli::rules {kit_corners types} {
    set lines {}
    foreach {kit corner} $kit_corners {
        set cells [lmap type $types {jetcor::kit::cell_name $kit $type}]
        set all {}
        foreach cell $cells {
            set netlist [file join build netlist [library $kit] $cell.spice]
            foreach arc [jetcor::cells::arcs [jetcor::kit::cell_type $kit $cell]] {
                set csv [file join build run $kit $corner $cell [jetcor::cells::arc_name $arc] status]
                lappend all $csv
                lappend lines "$csv: $netlist \$(JETCOR_SOURCES)"
                lappend lines "\t\$(TCLSH) jetcor/cli.tcl arc $kit $corner $cell [jetcor::cells::arc_name $arc] > /dev/null"
            }
            lappend lines "NETLISTS += $netlist"
        }
        set models [lmap cell $cells {file join \$(MODELS) $kit $corner $cell.le}]
        lappend lines "[join $models " "] &: [join $all " "]"
        lappend lines "\t\$(TCLSH) jetcor/cli.tcl fit $kit $corner \$(MODELS) [join $cells " "] > /dev/null"
        lappend lines "MEASUREMENTS += [join $all " "]"
        lappend lines "MODEL_FILES += [join $models " "]"
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jetcor::cli::main $argv} message]} {
        puts stderr "jetcor: $message"
        exit 1
    }
}
