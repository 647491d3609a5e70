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
    # Sessions of an arc in order. round2 also runs the held-out points, and round3 the points
    # of intervals where they missed, with the held-out points of the grid so repaired.
    variable stages {grid round1 round2 round3}
}

proc jetcor::cli::cell_folder {kit corner cell} {
    variable run_root
    set base [expr {$run_root eq "" ? [root build run] : $run_root}]
    return [file join $base $kit $corner $cell]
}

proc jetcor::cli::run_folder {kit corner cell arc} {
    return [file join [cell_folder $kit $corner $cell] [jetcor::cells::arc_name $arc]]
}

# Written grid of a cell as it stands before a stage
proc jetcor::cli::stage_grid {kit corner cell stage header} {
    switch -- $stage {
        grid { return [kit_grid $header $cell] }
        round1 - round2 - round3 { return [jetcor::grid::read [file join [cell_folder $kit $corner $cell] $stage.grid]] }
        default { error "unknown stage '$stage'" }
    }
}

proc jetcor::cli::left_out_file {kit corner} {
    variable left_out_root
    set base [expr {$left_out_root eq "" ? [root build left_out] : $left_out_root}]
    return [file join $base $kit $corner.txt]
}

# Status of one arc session: ok, or the reason it failed
proc jetcor::cli::arc_status {folder {stage round3}} {
    set path [file join $folder $stage.status]
    if {![file isfile $path]} {
        return "no $stage session has run"
    }
    return [string trim [jetcor::read_text $path "status"]]
}

# Training rows of an arc measured up to a stage, with the input capacitance of the first
proc jetcor::cli::measured {folder {upto round3}} {
    variable stages
    set rows {}
    set capacitance {}
    foreach stage $stages {
        set result [jetcor::measure::read_csv [file join $folder $stage.csv] [expr {$stage eq "grid"}]]
        lappend rows {*}[dict get $result rows]
        if {$stage eq "grid"} {
            set capacitance [dict get $result capacitance]
        }
        if {$stage eq $upto} {
            break
        }
    }
    return [dict create rows $rows capacitance $capacitance]
}

# Window estimates of new points from measured ones: delay and slew of the nearest point that
# is no faster, output slew of the nearest that is no slower
proc jetcor::cli::with_estimates {points rows} {
    set measured {}
    foreach row $rows {
        set key [list [dict get $row slew_ps] [dict get $row load_fF]]
        set total [expr {abs([dict get $row delay_ps]) + [dict get $row transition_ps]}]
        set edge [dict get $row transition_ps]
        if {[dict exists $measured $key]} {
            set total [expr {max($total, [dict get $measured $key total])}]
            set edge [expr {min($edge, [dict get $measured $key edge])}]
        }
        dict set measured $key [dict create total $total edge $edge]
    }
    set result {}
    foreach point $points {
        set slew [dict get $point slew_ps]
        set load [dict get $point load_fF]
        set above ""
        set below ""
        dict for {key values} $measured {
            lassign $key s l
            set distance [expr {abs($s - $slew) / $slew + abs($l - $load) / $load}]
            if {$s >= $slew && $l >= $load && ($above eq "" || $distance < [lindex $above 0])} {
                set above [list $distance [dict get $values total]]
            }
            if {$s <= $slew && $l <= $load && ($below eq "" || $distance < [lindex $below 0])} {
                set below [list $distance [dict get $values edge]]
            }
        }
        if {$above eq "" || $below eq ""} {
            error "point at $slew ps and $load fF lies outside the measured grid"
        }
        lappend result [dict merge $point [dict create estimate_ps [lindex $above 1] edge_ps [lindex $below 1]]]
    }
    return $result
}

proc jetcor::cli::write_status {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc jetcor::cli::find_arc {type name} {
    foreach arc [jetcor::cells::arcs $type] {
        if {[jetcor::cells::arc_name $arc] eq $name} {
            return $arc
        }
    }
    error "cell type '$type' has no arc '$name'"
}

# The kit's grid of a cell, in ps and fF
proc jetcor::cli::kit_grid {header cell} {
    return [jetcor::libhead::grid $header $cell]
}

# COMMANDS

proc jetcor::cli::netlist {kit cell} {
    set folder [file dirname [netlist_path $kit $cell]]
    puts [jetcor::netlist::build $kit $cell $folder]
}

proc jetcor::cli::by_place {points} {
    return [lsort -command {apply {{a b} {
        set order [expr {[dict get $a slew_ps] < [dict get $b slew_ps] ? -1 : [dict get $a slew_ps] > [dict get $b slew_ps]}]
        if {$order == 0} {
            set order [expr {[dict get $a load_fF] < [dict get $b load_fF] ? -1 : [dict get $a load_fF] > [dict get $b load_fF]}]
        }
        return $order
    }}} $points]
}

# Run one ngspice session on a list of points and parse it. A failed session is run once more
# with longer windows, and its first output is kept as first.out, which marks the session as
# run twice. A second failure returns the reason.
proc jetcor::cli::session {folder kit corner cell arc header netlist points charge_point} {
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set derate [dict get $header slew_derate_from_library]
    set name "$cell [jetcor::cells::arc_name $arc] at $corner"
    set first [file join $folder first.out]
    file delete $first
    foreach settle [list 1.0 $jetcor::deck::retry_factor] {
        set deck [jetcor::deck::write_arc $folder $kit $corner $cell $arc $header $netlist $points $charge_point $settle]
        set log [jetcor::deck::run $kit $deck]
        if {![catch {jetcor::measure::parse $log $points [dict get $arc sense] $vdd $derate [dict size $charge_point]} result]} {
            return [list ok $result]
        }
        if {![file exists $first]} {
            file rename $log $first
            puts stderr "$name: $result; running the session again with windows $jetcor::deck::retry_factor times as long"
        } else {
            puts stderr "$name: $result; the second session failed too, so the arc fails and its cell is left out of $corner"
        }
    }
    return [list failed "no measurement after 2 sessions, see $first and $log"]
}

# One ngspice session of one arc at one corner: the kit grid, the points a refinement round
# inserted with the held-out points of the written grid in round2, or the points of a repair
# with the held-out points of the repaired grid in round3
proc jetcor::cli::arc {kit corner cell name stage} {
    variable stages
    if {$stage ni $stages} {
        error "unknown stage '$stage': the stages are [join $stages {, }]"
    }
    set type [jetcor::kit::cell_type $kit $cell]
    set arc [find_arc $type $name]
    set folder [run_folder $kit $corner $cell $arc]
    set status [file join $folder $stage.status]
    set csv [file join $folder $stage.csv]
    set heldout_csv [file join $folder heldout.csv]
    file mkdir $folder
    file delete $status $csv

    set index [lsearch -exact $stages $stage]
    if {$index > 0} {
        set before [arc_status $folder [lindex $stages $index-1]]
        if {$before ne "ok"} {
            write_status $status "failed: the [lindex $stages $index-1] session did not pass"
            return
        }
    }

    set netlist [netlist_path $kit $cell]
    if {![file exists $netlist]} {
        error "netlist $netlist does not exist: make it first"
    }
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set grid [stage_grid $kit $corner $cell $stage $header]
    if {$stage eq "grid"} {
        set training [jetcor::grid::points $grid]
        set heldout {}
        set slews [dict get $grid slew_ps]
        set loads [dict get $grid load_fF]
        set charge_point [dict create slew_ps [lindex $slews [expr {[llength $slews] / 2}]] \
            load_fF [lindex $loads [expr {[llength $loads] / 2}]]]
    } else {
        set rows [dict get [measured $folder [lindex $stages $index-1]] rows]
        set training [with_estimates [jetcor::grid::missing $grid $rows] $rows]
        set heldout {}
        if {$stage eq "round2" || ($stage eq "round3" && [llength $training])} {
            file delete $heldout_csv
            set heldout [with_estimates [jetcor::grid::heldout_points $grid] $rows]
        }
        set charge_point {}
    }
    set points [by_place [concat $training $heldout]]

    if {![llength $points]} {
        jetcor::measure::write_csv $csv [dict create rows {} capacitance {}]
    } else {
        lassign [session [file join $folder $stage] $kit $corner $cell $arc $header $netlist $points $charge_point] outcome result
        if {$outcome ne "ok"} {
            # The fit leaves the cell out, so the rest of the corner is still written
            write_status $status "failed: $stage: $result"
            puts stderr "$cell $name at $corner failed in its $stage session"
            return
        }
        set places {}
        foreach point $heldout {
            dict set places [list [dict get $point slew_ps] [dict get $point load_fF]] 1
        }
        set kept {}
        set held {}
        foreach row [dict get $result rows] {
            if {[dict exists $places [list [dict get $row slew_ps] [dict get $row load_fF]]]} {
                lappend held $row
            } else {
                lappend kept $row
            }
        }
        jetcor::measure::write_csv $csv [dict create rows $kept capacitance [dict get $result capacitance]]
        if {[llength $heldout]} {
            jetcor::measure::write_csv $heldout_csv [dict create rows $held capacitance {}]
        }
    }
    write_status $status ok
    puts $csv
}

# Measured surfaces of every arc of a cell on a grid, rows by slew and columns by load
proc jetcor::cli::surfaces {grid rows} {
    set values {}
    foreach row $rows {
        foreach quantity {delay_ps transition_ps} {
            dict set values [dict get $row output_edge] $quantity \
                [list [jetcor::grid::number [dict get $row slew_ps]] [jetcor::grid::number [dict get $row load_fF]]] \
                [dict get $row $quantity]
        }
    }
    set result {}
    dict for {edge quantities} $values {
        dict for {quantity table} $quantities {
            set surface {}
            foreach slew [dict get $grid slew_ps] {
                set line {}
                foreach load [dict get $grid load_fF] {
                    set key [list [jetcor::grid::number $slew] [jetcor::grid::number $load]]
                    if {![dict exists $table $key]} {
                        error "no $edge $quantity measured at $slew ps and $load fF"
                    }
                    lappend line [dict get $table $key]
                }
                lappend surface $line
            }
            lappend result $surface
        }
    }
    return $result
}

# The written grid of a committed model as a cell's grid after a round, for a cell whose arcs
# run only in part
proc jetcor::cli::model_grid {model output} {
    puts [jetcor::grid::write $output [dict get [jetcor::model::read $model] grid]]
}

# One refinement round of a cell's written grid, over the surfaces of all its arcs, or in
# round 3 the repair of the intervals where its held-out points missed
proc jetcor::cli::refine {kit corner cell round} {
    variable stages
    if {$round ni {1 2 3}} {
        error "refinement round '$round' is not 1, 2 or 3"
    }
    set stage [lindex $stages [expr {$round - 1}]]
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set grid [stage_grid $kit $corner $cell $stage $header]
    set output [file join [cell_folder $kit $corner $cell] round$round.grid]
    set surfaces {}
    foreach arc [jetcor::cells::arcs [jetcor::kit::cell_type $kit $cell]] {
        set folder [run_folder $kit $corner $cell $arc]
        if {[arc_status $folder $stage] ne "ok"} {
            # the arc's next sessions will not run, and the fit leaves the cell out
            jetcor::grid::write $output $grid
            return
        }
        lappend surfaces {*}[surfaces $grid [dict get [measured $folder $stage] rows]]
    }
    if {$round == 3} {
        set misses {}
        foreach result [jetcor::heldout::check [cell_model $kit $corner $cell $grid $stage 1.0]] {
            if {[dict get $result ratio] > 1.0} {
                lappend misses [list [dict get $result slew_ps] [dict get $result load_fF] [dict get $result ratio]]
            }
        }
        puts [jetcor::grid::write $output [jetcor::grid::repair $grid [kit_grid $header $cell] $misses]]
        return
    }
    puts [jetcor::grid::write $output [jetcor::grid::refine $grid [kit_grid $header $cell] $surfaces]]
}

# First session of an arc that did not pass, or ok
proc jetcor::cli::arc_outcome {folder} {
    variable stages
    foreach stage $stages {
        set status [arc_status $folder $stage]
        if {$status ne "ok"} {
            return $status
        }
    }
    return ok
}

# Fit every named cell of a kit and corner, inv_1 first for tau. Where inv_1 is not among
# them, tau comes from the model file given with -tau, or from inv_1's model in the folder.
# -pins names cells with the related pins whose arcs ran; such a cell is fitted on those arcs
# alone and keeps every other arc of its committed model.
proc jetcor::cli::fit {kit corner folder args} {
    variable stages
    set inverter [jetcor::kit::cell_name $kit inv_1]
    set tau_model [file join $folder $kit $corner $inverter.le]
    set partial {}
    while {[lindex $args 0] in {-tau -pins}} {
        if {[lindex $args 0] eq "-tau"} {
            set tau_model [lindex $args 1]
        } else {
            set partial [lindex $args 1]
        }
        set args [lrange $args 2 end]
    }
    set cells [lsort -unique $args]
    if {$inverter in $cells} {
        set cells [concat [list $inverter] [lsearch -all -inline -not -exact $cells $inverter]]
        set tau ""
    } else {
        set tau [dict get [jetcor::model::read $tau_model] tau_ps]
    }
    # cells with a failed arc are left out, and said so
    set left_out {}
    foreach cell $cells {
        foreach arc [jetcor::cells::arcs [jetcor::kit::cell_type $kit $cell]] {
            if {[dict exists $partial $cell] && [dict get $arc related] ni [dict get $partial $cell]} {
                continue
            }
            set status [arc_outcome [run_folder $kit $corner $cell $arc]]
            if {$status ne "ok"} {
                lappend left_out "$cell: arc [jetcor::cells::arc_name $arc]: $status"
                file delete [file join $folder $kit $corner $cell.le]
                set cells [lsearch -all -inline -not -exact $cells $cell]
                break
            }
        }
    }
    if {$tau eq "" && $inverter ni $cells} {
        write_left_out $kit $corner $left_out
        error "$inverter at $corner is left out, so no cell of the corner can be fitted: [join $left_out {; }]"
    }

    # the driver waveform's times are a kit table, so only its name is kept
    if {[llength $cells]} {
        set header [jetcor::libhead::read $kit $corner $cells]
        set facts [dict remove $header cells kit corner library driver_waveform]
        dict set facts driver_waveform [expr {[dict size [dict get $header driver_waveform]] ? [dict get $header driver_waveform name] : ""}]
    }
    foreach cell $cells {
        set type [jetcor::kit::cell_type $kit $cell]
        set grid [jetcor::grid::read [file join [cell_folder $kit $corner $cell] [lindex $stages end].grid]]
        if {[dict exists $partial $cell]} {
            set model [partial_model $kit $corner $cell [dict get $partial $cell] $grid]
            set worst [jetcor::heldout::worst [jetcor::heldout::gate $model]]
            if {[dict get $worst ratio] > 1.0} {
                lappend left_out "$cell: held-out miss: [jetcor::heldout::describe $worst]"
            }
            puts [jetcor::model::write [file join $folder $kit $corner $cell.le] $model]
            continue
        }
        set fitted [fitted_cell $kit $corner $cell $grid [lindex $stages end]]
        set capacitance [dict get $fitted capacitance]
        set arcs [dict get $fitted arcs]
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
            kit_grid [kit_grid $header $cell] \
            grid $grid \
            arcs $arcs]
        set worst [jetcor::heldout::worst [jetcor::heldout::gate $model]]
        dict set model heldout_worst [heldout_record $worst]
        if {[dict get $worst ratio] > 1.0} {
            lappend left_out "$cell: held-out miss: [jetcor::heldout::describe $worst]"
        }
        puts [jetcor::model::write [file join $folder $kit $corner $cell.le] $model]
    }
    write_left_out $kit $corner $left_out
}

# The worst held-out point of a model as the model file records it
proc jetcor::cli::heldout_record {worst} {
    return [dict create pct [format %.2f [dict get $worst error_pct]] \
        share_of_bound [format %.3f [dict get $worst ratio]] at [jetcor::heldout::describe $worst]]
}

# A cell's committed model with the arcs from some of its pins fitted again from this run, and
# those pins' input capacitance measured again. The cell keeps the committed written grid and tau,
# so that the arcs it keeps read in ps as committed.
proc jetcor::cli::partial_model {kit corner cell pins grid} {
    set path [root models $kit $corner $cell.le]
    set model [jetcor::model::read $path]
    foreach axis {slew_ps load_fF} {
        set ours [lmap value [dict get $grid $axis] {jetcor::grid::number $value}]
        set theirs [lmap value [dict get $model grid $axis] {jetcor::grid::number $value}]
        if {$ours ne $theirs} {
            error "$cell at $corner: the runs' $axis {$ours} is not the written grid of $path"
        }
    }
    set tau [dict get $model tau_ps]
    set fitted [fitted_cell $kit $corner $cell $grid [lindex $jetcor::cli::stages end] $pins]
    set fresh {}
    foreach arc [dict get $fitted arcs] {
        dict set arc edges [jetcor::model::rounded_edges [jetcor::fit::edges_in_tau [dict get $arc edges] $tau]]
        dict set fresh [list [dict get $arc related] [dict get $arc output] [dict get $arc state]] $arc
    }
    set arcs {}
    foreach arc [dict get $model arcs] {
        set key [list [dict get $arc related] [dict get $arc output] [dict get $arc state]]
        if {[dict get $arc related] in $pins} {
            if {![dict exists $fresh $key]} {
                error "$cell at $corner: no run of the committed arc from [dict get $arc related] under {[dict get $arc state]}"
            }
            set arc [dict get $fresh $key]
            dict unset fresh $key
        }
        lappend arcs $arc
    }
    if {[dict size $fresh]} {
        error "$cell at $corner: arcs run that $path does not hold: [join [dict keys $fresh] {, }]"
    }
    dict for {pin edges} [dict get $fitted capacitance] {
        dict set model capacitance_fF $pin [dict map {edge value} $edges {jetcor::model::round $value}]
    }
    dict set model generator "jetcor fit from ngspice runs of the arcs from [join $pins {, }], the others from the committed model (make sample)"
    dict set model arcs $arcs
    dict set model heldout_worst [heldout_record [jetcor::heldout::worst [jetcor::heldout::gate $model]]]
    return $model
}

# Arcs of a cell fitted in ps on its written grid from the runs up to a stage, each with its
# held-out rows, and the largest input capacitance of each pin and edge over its arcs. Pins, where
# given, limits the arcs to those related to them.
proc jetcor::cli::fitted_cell {kit corner cell grid upto {pins {}}} {
    set capacitance {}
    set fitted {}
    foreach arc [jetcor::cells::arcs [jetcor::kit::cell_type $kit $cell]] {
        if {[llength $pins] && [dict get $arc related] ni $pins} {
            continue
        }
        set arc_folder [run_folder $kit $corner $cell $arc]
        set measured [measured $arc_folder $upto]
        # every point of the written grid must have been measured
        surfaces $grid [dict get $measured rows]
        set related [dict get $arc related]
        foreach edge {rise fall} {
            set value [dict get $measured capacitance $edge]
            if {![dict exists $capacitance $related $edge] || $value > [dict get $capacitance $related $edge]} {
                dict set capacitance $related $edge $value
            }
        }
        set heldout [dict get [jetcor::measure::read_csv [file join $arc_folder heldout.csv] 0] rows]
        if {![llength $heldout]} {
            error "$cell [jetcor::cells::arc_name $arc]: no held-out point was measured"
        }
        lappend fitted $arc $measured $heldout
    }
    set arcs {}
    foreach {arc measured heldout} $fitted {
        set edges [jetcor::fit::arc [dict get $measured rows] [dict get $capacitance [dict get $arc related]]]
        set held [lmap row $heldout {
            list [dict get $row slew_ps] [dict get $row load_fF] [dict get $row output_edge] \
                [jetcor::model::round [dict get $row delay_ps]] [jetcor::model::round [dict get $row transition_ps]]
        }]
        lappend arcs [dict create related [dict get $arc related] output [dict get $arc output] \
            state [dict get $arc state] edges $edges heldout $held]
    }
    return [dict create capacitance $capacitance arcs $arcs]
}

# A cell's model as far as the held-out check reads it, from the runs up to a stage, with the
# segments left in ps under a tau of 1 ps
proc jetcor::cli::cell_model {kit corner cell grid upto tau} {
    set fitted [fitted_cell $kit $corner $cell $grid $upto]
    return [dict create kit $kit corner $corner cell $cell type [jetcor::kit::cell_type $kit $cell] \
        tau_ps $tau grid $grid capacitance_fF [dict get $fitted capacitance] arcs [dict get $fitted arcs]]
}

proc jetcor::cli::write_left_out {kit corner lines} {
    file mkdir [file dirname [left_out_file $kit $corner]]
    set channel [open [left_out_file $kit $corner] w]
    puts -nonewline $channel [join [lmap line $lines {string cat $line \n}] ""]
    close $channel
}

# One-cell libraries from model files. A model that misses its held-out bound is not written
# and is said so in the folder's left_out.txt; sources.txt names the model of each cell written.
proc jetcor::cli::lib {folder args} {
    file mkdir $folder
    set sources [open [file join $folder sources.txt] a]
    set left_out [open [file join $folder left_out.txt] a]
    foreach path $args {
        set model [jetcor::model::read $path]
        set kit [dict get $model kit]
        set corner [dict get $model corner]
        set cell [dict get $model cell]
        set worst [jetcor::heldout::worst [jetcor::heldout::gate $model]]
        if {[dict get $worst ratio] > 1.0} {
            set line "$kit $corner $cell: held-out miss: [jetcor::heldout::describe $worst]"
            puts $left_out $line
            puts stderr "left out of the library: $line"
            continue
        }
        set output [file join $folder [library $kit] $corner $cell.lib]
        set comment "Generated by jetcor (make lib) from the model file of $cell; do not edit"
        puts [jetcor::liberty::write $output [jetcor::liberty::library_name $kit $corner] [list $model] $comment]
        puts $sources [list $kit $corner $cell $path]
    }
    close $sources
    close $left_out
}

# Model file of each cell that a lib folder holds, from its sources.txt
proc jetcor::cli::written_models {folder} {
    set result {}
    foreach line [split [string trim [jetcor::read_text [file join $folder sources.txt] "list of written models"]] \n] {
        if {[llength $line] != 4} {
            error "[file join $folder sources.txt]: garbled line '$line'"
        }
        lassign $line kit corner cell path
        dict set result [list $kit $corner $cell] $path
    }
    return $result
}

# The held-out gate over a lib folder: the worst point of each cell written, and each cell
# left out for a miss, which must stand in the pending list as LIBRARY:liberty:CELL/CORNER/present
proc jetcor::cli::heldout {folder pending} {
    set listed [jetcor::read_text $pending "pending list"]
    dict for {key path} [written_models $folder] {
        set model [jetcor::model::read $path]
        set line [format "%-28s %-16s worst held-out" [lindex $key 2] [lindex $key 1]]
        foreach source {table playback} {
            set worst [jetcor::heldout::worst [jetcor::heldout::check $model $source]]
            append line [format ", %s %+7.2f%% (%.2f of the bound)" $source [dict get $worst error_pct] [dict get $worst ratio]]
        }
        puts $line
    }
    set unlisted {}
    foreach line [split [string trim [jetcor::read_text [file join $folder left_out.txt] "list of cells left out"]] \n] {
        if {$line eq ""} {
            continue
        }
        puts "left out: $line"
        if {![regexp {^(\S+) (\S+) (\S+): } $line -> kit corner cell]} {
            error "[file join $folder left_out.txt]: garbled line '$line'"
        }
        set key "[library $kit]:liberty:$cell/$corner/present"
        if {![regexp -line "^[string map {. \\.} $key]\\s" $listed]} {
            lappend unlisted "$line (no row $key)"
        }
    }
    if {[llength $unlisted]} {
        error "held-out miss not in the pending list:\n[join $unlisted \n]"
    }
}

# Points of a test case file, grouped by kit, corner, cell and arc
proc jetcor::cli::case_points {path} {
    set groups {}
    foreach {number fields} [jetcor::read_csv $path {kit corner cell arc output_edge slew_ps load_fF} "test case of held-out points"] {
        lassign $fields kit corner cell name edge slew load
        if {$edge ni {rise fall} || ![string is double -strict $slew] || ![string is double -strict $load] || $slew <= 0 || $load <= 0} {
            error "$path line $number: garbled point"
        }
        dict lappend groups [list $kit $corner $cell $name] [dict create output_edge $edge slew_ps $slew load_fF $load]
    }
    if {![dict size $groups]} {
        error "$path: no point"
    }
    return $groups
}

# A test case of held-out points: each point simulated directly and compared with the written
# table. The result goes to OUTPUT; a miss must stand in the pending list as jetcor:case:NAME,
# and a pass must not.
proc jetcor::cli::case {path folder output pending} {
    set name [file rootname [file tail $path]]
    set written [written_models $folder]
    set results {}
    dict for {key points} [case_points $path] {
        lassign $key kit corner cell arc_name
        if {![dict exists $written [list $kit $corner $cell]]} {
            error "$cell at $corner is not in the written library, so case $name cannot run"
        }
        set model [jetcor::model::read [dict get $written [list $kit $corner $cell]]]
        set arc [find_arc [dict get $model type] $arc_name]
        set source [jetcor::liberty::model_arc $model $arc]
        set slews [dict get $model grid slew_ps]
        set loads [dict get $model grid load_fF]
        set tables {}
        foreach edge {rise fall} {
            foreach quantity {delay transition} {
                dict set tables $edge $quantity [jetcor::liberty::arc_table $model $source $edge $quantity]
            }
        }

        # windows from the written tables, which bound the run's delay and slew closely
        set runs {}
        foreach point $points {
            set slew [dict get $point slew_ps]
            set load [dict get $point load_fF]
            set total 0.0
            set edge_ps ""
            foreach edge {rise fall} {
                set delay [jetcor::table::bilinear $slews $loads [dict get $tables $edge delay] $slew $load]
                set transition [jetcor::table::bilinear $slews $loads [dict get $tables $edge transition] $slew $load]
                set total [expr {max($total, abs($delay) + $transition)}]
                set edge_ps [expr {$edge_ps eq "" ? $transition / 2.0 : min($edge_ps, $transition / 2.0)}]
            }
            lappend runs [dict create slew_ps $slew load_fF $load estimate_ps $total edge_ps $edge_ps]
        }
        set runs [by_place $runs]
        set header [jetcor::libhead::read $kit $corner [list $cell]]
        set netlist [netlist_path $kit $cell]
        if {![file exists $netlist]} {
            jetcor::netlist::build $kit $cell [file dirname $netlist]
        }
        set session_folder [root build case $name $cell $arc_name]
        lassign [session $session_folder $kit $corner $cell $arc $header $netlist $runs {}] outcome result
        if {$outcome ne "ok"} {
            error "case $name, $cell $arc_name: $result"
        }
        foreach point $points {
            set edge [dict get $point output_edge]
            set row ""
            foreach candidate [dict get $result rows] {
                if {[dict get $candidate output_edge] eq $edge
                        && [dict get $candidate slew_ps] == [dict get $point slew_ps]
                        && [dict get $candidate load_fF] == [dict get $point load_fF]} {
                    set row $candidate
                }
            }
            if {$row eq ""} {
                error "case $name, $cell $arc_name: no run at [dict get $point slew_ps] ps and [dict get $point load_fF] fF"
            }
            foreach quantity {delay transition} {
                set value [jetcor::table::bilinear $slews $loads [dict get $tables $edge $quantity] [dict get $point slew_ps] [dict get $point load_fF]]
                lappend results [dict merge [jetcor::heldout::compare $value [dict get $row ${quantity}_ps]] \
                    [dict create arc "$cell [dict get $arc related] to [dict get $arc output]" edge $edge quantity $quantity \
                        slew_ps [dict get $point slew_ps] load_fF [dict get $point load_fF]]]
            }
        }
    }

    set worst [jetcor::heldout::worst $results]
    set misses 0
    foreach result $results {
        if {[dict get $result ratio] > 1.0} {
            incr misses
        }
    }
    set lines [list "case $name: [llength $results] comparisons, $misses past the bound of 5% or 2 ps" \
        "worst: [jetcor::heldout::describe $worst]"]
    foreach result $results {
        lappend lines [format "  %s %s %s at %s ps, %s fF: table %.2f ps, ngspice %.2f ps, %+.2f%%%s" \
            [dict get $result arc] [dict get $result edge] [dict get $result quantity] \
            [dict get $result slew_ps] [dict get $result load_fF] [dict get $result table_ps] \
            [dict get $result ngspice_ps] [dict get $result error_pct] [expr {[dict get $result ratio] > 1.0 ? " MISS" : ""}]]
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    puts [join [lrange $lines 0 1] \n]

    case_verdict $name $misses $pending
}

# A case that misses must stand in the pending list, and one that passes must not
proc jetcor::cli::case_verdict {name misses pending} {
    set listed [regexp -line "^jetcor:case:$name\\s" [jetcor::read_text $pending "pending list"]]
    if {$misses && !$listed} {
        error "case $name misses and is not listed as jetcor:case:$name in $pending"
    }
    if {!$misses && $listed} {
        error "case $name passes, so its row jetcor:case:$name must leave $pending"
    }
}

proc jetcor::cli::typical {kit} {
    puts [jetcor::kit::get $kit typical]
}

# Model file of a kit's inv_1 at its typical corner in a models folder
proc jetcor::cli::inverter_model {folder kit} {
    set path [file join $folder $kit [jetcor::kit::get $kit typical] [jetcor::kit::cell_name $kit inv_1].le]
    if {![file isfile $path]} {
        error "no model $path"
    }
    puts $path
}

# CORNERS

proc jetcor::cli::kit_of {library} {
    return [jetcor::kit::of_library $library]
}

# Merged library of each corner of a kit, written or left out; a corner with none is an error
proc jetcor::cli::corner_libraries {library} {
    set result {}
    foreach corner [dict keys [jetcor::kit::get [kit_of $library] corners]] {
        set name jetcor_${library}_$corner.lib
        foreach path [list [file join build lib $library $name] [file join build lib $library left_out $name]] {
            if {[file isfile $path]} {
                dict set result $corner $path
                break
            }
        }
        if {![dict exists $result $corner]} {
            error "no library of $library at $corner was merged, written or left out"
        }
    }
    return $result
}

# Merge the one-cell libraries of each corner of a library under one header. A corner that the
# configuration gives a lib is written; any other goes to left_out/, for the corner decision.
# A library with no cell written gets no file, and signoff fails on it.
proc jetcor::cli::merge_corners {library config} {
    set written [jetcor::corners::configured [jetcor::read_text $config "configuration"]]
    set folders [lsearch -all -inline -not -exact [lsort [glob -nocomplain -type d [file join build lib $library *]]] \
        [file join build lib $library left_out]]
    if {![llength $folders]} {
        puts stderr "no cell of $library was written"
        return
    }
    foreach folder $folders {
        set corner [file tail $folder]
        set name jetcor_${library}_$corner.lib
        set output [expr {$corner in $written ? [file join build lib $library $name] : [file join build lib $library left_out $name]}]
        file mkdir [file dirname $output]
        puts [jetcor::liberty::merge $output [lsort [glob [file join $folder *.lib]]]]
    }
}

# Scratch configuration of every corner of a library, for signoff's reference check alone
proc jetcor::cli::corner_config {library output} {
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [jetcor::corners::config_text $library [corner_libraries $library]]
    close $channel
    puts $output
}

# The corner decision from signoff's report of the scratch run: the median of each corner
# against the kit's bound, kept in FOLDER with the run's reference tables, and held to the
# pending list and the configuration
proc jetcor::cli::corners {library run folder pending config} {
    package require json
    set report [json::json2dict [jetcor::read_text [file join $run report.json] "signoff report"]]
    set decisions [jetcor::corners::decisions [kit_of $library] $report]
    file mkdir $folder
    file copy -force [file join $run report.json] $folder
    foreach decision $decisions {
        set table [file join $run models reference.[dict get $decision corner].csv]
        if {![file isfile $table]} {
            error "signoff's run wrote no reference table $table"
        }
        file copy -force $table $folder
    }
    set channel [open [file join $folder decision.txt] w]
    puts -nonewline $channel [jetcor::corners::decision_text $decisions]
    close $channel
    set configured [jetcor::corners::configured [jetcor::read_text $config "configuration"]]
    foreach decision $decisions {
        set said [string map {_ " "} [dict get $decision decision]]
        if {$said eq "written" && [dict get $decision corner] ni $configured} {
            set said "passes, and stays out while a timed path misses"
        }
        puts [format "%s %-16s median %6.2f%% against %s%%: %s" $library [dict get $decision corner] \
            [dict get $decision median] [dict get $decision bound] $said]
    }
    set lines [jetcor::corners::disagreements $library $decisions \
        [jetcor::read_text $pending "pending list"] [jetcor::read_text $config "configuration"]]
    if {[llength $lines]} {
        error "the corner decision disagrees with $pending or $config:\n[join $lines \n]"
    }
}

# TIMED PATHS

namespace eval jetcor::cli {
    # Designs timed at every written corner: Verilog (%s is the library), top and paths sta reports
    variable designs {
        adder4 {verilog designs/adder4.v top adder4 paths 10}
        chain {verilog designs/chain_%s.v top chain paths 2}
        nand2_chain {verilog designs/nand2_chain.v top nand2_chain paths 1 defines {NAND2 nand2_1}}
    }
    # The specification's bound on a whole path against ngspice
    variable path_bound_pct 10.0
}

proc jetcor::cli::design {name} {
    variable designs
    if {![dict exists $designs $name]} {
        error "unknown design '$name': the designs are [join [dict keys $designs] {, }]"
    }
    return [dict get $designs $name]
}

proc jetcor::cli::path_folder {library corner name} {
    return [jetcor::timedpath::folder $library $corner $name]
}

# Corners of a library that its configuration writes
proc jetcor::cli::written_corners {library} {
    puts [jetcor::corners::configured [jetcor::read_text [file join signoff $library.toml] "configuration"]]
}

# Cell counts and area of the last statistics of a Yosys log
proc jetcor::cli::mapping_stat {log} {
    set lines [split [jetcor::read_text $log "Yosys log"] \n]
    set start [lsearch -all -regexp $lines {Printing statistics}]
    if {![llength $start]} {
        error "$log: Yosys printed no statistics"
    }
    set cells ""
    set counts {}
    foreach line [lrange $lines [lindex $start end] end] {
        if {[regexp {^\s*(\d+)\s+([0-9.]+)\s+cells$} $line -> count area]} {
            set cells [list $count $area]
        } elseif {$cells ne "" && [regexp {^\s*(\d+)\s+([0-9.]+)\s+(\S+)$} $line -> count area name]} {
            dict set counts $name $count
        } elseif {$cells ne ""} {
            break
        }
    }
    if {$cells eq "" || ![dict size $counts]} {
        error "$log: no cell count and area in Yosys's last statistics"
    }
    return [dict create cells [lindex $cells 0] area [lindex $cells 1] counts $counts]
}

# One run of the mapping script; a generic cell left, a library that Yosys does not read or a
# netlist that differs from the design fails
proc jetcor::cli::run_map {verilog top liberty netlist log {defines {}}} {
    global env
    array set env [list JETCOR_VERILOG $verilog JETCOR_TOP $top JETCOR_LIBERTY $liberty JETCOR_NETLIST $netlist \
        JETCOR_DEFINES $defines]
    if {[catch {exec yosys -c [root designs map.tcl] > $log 2>@1} message]} {
        error "Yosys failed to map $verilog with $liberty, see $log"
    }
}

# Map a design with the library of a written corner
proc jetcor::cli::map {library corner name} {
    set description [design $name]
    set folder [path_folder $library $corner $name]
    file mkdir $folder
    set liberty [file join build lib $library jetcor_${library}_$corner.lib]
    if {![file isfile $liberty]} {
        error "no written library $liberty"
    }
    set log [file join $folder map.txt]
    set defines {}
    if {[dict exists $description defines]} {
        dict for {macro type} [dict get $description defines] {
            lappend defines $macro=[jetcor::kit::cell_name [kit_of $library] $type]
        }
    }
    run_map [format [dict get $description verilog] $library] [dict get $description top] $liberty \
        [file join $folder netlist.v] $log $defines
    set stat [mapping_stat $log]
    set channel [open [file join $folder stat.txt] w]
    puts $channel $stat
    close $channel
    puts "$library $corner $name: [dict get $stat cells] cells, area [dict get $stat area]"
}

# The path timed again from our tables with its own slews: each stage's delay and output slew
# at the slew its driver gives on this path, where sta takes the worst slew of any arc into a pin
proc jetcor::cli::path_based {models stages slew} {
    set total 0.0
    foreach stage $stages {
        set model [dict get $models [dict get $stage cell]]
        set arc [jetcor::liberty::model_arc $model [dict create related [dict get $stage from_pin] \
            output [dict get [jetcor::cells::get [dict get $model type]] output] state [dict get $stage state]]]
        set edge [dict get $stage timed_out_edge]
        set load [dict get $stage load_fF]
        set slews [dict get $model grid slew_ps]
        set loads [dict get $model grid load_fF]
        set delay [jetcor::table::bilinear $slews $loads [jetcor::liberty::arc_table $model $arc $edge delay] $slew $load]
        set slew [jetcor::table::bilinear $slews $loads [jetcor::liberty::arc_table $model $arc $edge transition] $slew $load]
        set total [expr {$total + $delay}]
    }
    return $total
}

# The models the library of a corner was written from, the CI sample's fresh ones among them
proc jetcor::cli::corner_models {kit corner} {
    set written [written_models [file join build lib]]
    set models {}
    foreach type [jetcor::cells::types] {
        set cell [jetcor::kit::cell_name $kit $type]
        if {![dict exists $written [list $kit $corner $cell]]} {
            error "$cell at $corner is not in the written library"
        }
        dict set models $cell [jetcor::model::read [dict get $written [list $kit $corner $cell]]]
    }
    return $models
}

# Map, time and simulate every path of a design at a written corner. Each stage is compared
# with report_dcalc and each path with its arrival; a path past the bound fails, after the
# results are written.
proc jetcor::cli::paths {library corner name} {
    global env
    variable path_bound_pct
    map $library $corner $name
    set kit [kit_of $library]
    set description [design $name]
    set folder [path_folder $library $corner $name]
    set liberty [file join build lib $library jetcor_${library}_$corner.lib]
    set cells [lmap type [jetcor::cells::types] {jetcor::kit::cell_name $kit $type}]
    set design [jetcor::timedpath::design $library $corner $name [corner_models $kit $corner]]

    # STA
    foreach cell $cells {
        if {$kit eq "sky130A" && ![file isfile [netlist_path $kit $cell]]} {
            jetcor::netlist::build $kit $cell [file dirname [netlist_path $kit $cell]]
        }
    }
    set subckt [file normalize [file join $folder cells.subckt]]
    jetcor::pathdeck::subckt_file $kit $cells $subckt
    set model_file [file normalize [file join $folder models.sp]]
    set channel [open $model_file w]
    puts $channel [jetcor::deck::models $kit $corner $folder]
    close $channel
    set slew [dict get $design slew_ps]
    set load [dict get $design load_fF]
    array set env [list JETCOR_LIBERTY $liberty JETCOR_NETLIST [file join $folder netlist.v] \
        JETCOR_TOP [dict get $description top] JETCOR_OUT $folder JETCOR_SLEW_PS $slew JETCOR_LOAD_FF $load \
        JETCOR_PATHS [dict get $description paths] JETCOR_SUBCKT $subckt JETCOR_MODEL $model_file \
        JETCOR_POWER [jetcor::kit::get $kit power] JETCOR_GROUND [jetcor::kit::get $kit ground]]
    set log [file join $folder sta.txt]
    if {[catch {exec sta -no_init -exit jetcor/sta_paths.tcl > $log 2>@1} message]} {
        error "sta failed on $name with $liberty, see $log"
    }
    set models [dict get $design models]
    set paths [jetcor::timedpath::reported $design]

    # KIT LIBRARY
    set kit_study [jetcor::kitpaths::run $design [dict get $description top] $paths]

    # DECKS
    set results {}
    set stage_rows {}
    set index 0
    foreach path $paths {
        incr index
        set dcalc [jetcor::paths::dcalc_stages [jetcor::read_text [file join $folder dcalc_$index.txt] "report_dcalc file"]]
        set own_path [lindex [jetcor::paths::parse_report [jetcor::read_text [file join $folder path_based_$index.txt] "path-based report"]] 0]
        set own_dcalc [jetcor::paths::dcalc_stages [jetcor::read_text [file join $folder dcalc_path_based_$index.txt] "path-based report_dcalc file"]]

        # off-path load gates at the levels the design gives under a vector that sensitises the path
        set setup [jetcor::timedpath::path $design $path $index [file join $folder run_$index]]
        set stages [dict get $setup stages]
        set sensitised [dict get $setup sensitised]
        set options [dict get $setup options]
        set deck [jetcor::pathdeck::wrap [dict get $setup text] $kit $corner $stages $options]
        set measured [jetcor::pathdeck::parse [jetcor::pathdeck::run [dict get $options folder] $deck $kit] $stages]

        # STAGES AGAINST REPORT_DCALC
        foreach stage $stages simulated [dict get $measured stages] block $dcalc own_block $own_dcalc {
            set key "[dict get $stage timed_in_edge] [dict get $stage timed_out_edge]"
            set timed [dict get $block arcs $key delay_ps]
            set own_timed [dict get $own_block arcs $key delay_ps]
            set delay [dict get $simulated delay_ps]
            lappend stage_rows [dict create path $index instance [dict get $stage instance] cell [dict get $stage cell] \
                type [dict get [dict get $models [dict get $stage cell]] type] \
                related [dict get $stage from_pin] \
                sense [expr {[dict get $stage in_edge] eq [dict get $stage out_edge] ? "positive_unate" : "negative_unate"}] \
                edge [dict get $stage out_edge] timed_edge [dict get $stage timed_out_edge] \
                dcalc_ps $timed ngspice_ps $delay error_pct [expr {100.0 * ($timed - $delay) / abs($delay)}] \
                dcalc_slew_ps [dict get $block arcs $key slew_ps] ngspice_slew_ps [dict get $simulated slew_ps] \
                path_based_dcalc_ps $own_timed path_based_error_pct [expr {100.0 * ($own_timed - $delay) / abs($delay)}]]
        }
        set arrival [dict get $path arrival_ps]
        set simulated [dict get $measured path_ps]
        set own [path_based $models $stages $slew]
        set sta_own [dict get $own_path arrival_ps]
        lappend results [dict create path $index from [dict get $path startpoint] to [dict get $path endpoint] \
            stages [llength $stages] arrival_ps $arrival ngspice_ps $simulated \
            error_pct [expr {100.0 * ($arrival - $simulated) / abs($simulated)}] \
            path_based_ps $own path_based_pct [expr {100.0 * ($own - $simulated) / abs($simulated)}] \
            sta_path_based_ps $sta_own sta_path_based_pct [expr {100.0 * ($sta_own - $simulated) / abs($simulated)}] \
            vector [dict get $sensitised vector]]
    }

    # RESULTS
    set results [jetcor::kitpaths::merge $results $kit_study]
    set channel [open [file join $folder results.txt] w]
    puts $channel [list slew_ps $slew load_fF $load paths $results {*}[jetcor::kitpaths::check_keys $kit_study]]
    close $channel
    set channel [open [file join $folder stages.txt] w]
    foreach row $stage_rows {
        puts $channel $row
    }
    close $channel
    set misses {}
    foreach result $results {
        set line [format "%s %s %s path %d, %s to %s, %d stages: sta %.1f ps, ngspice %.1f ps, %+.2f%% (path-based: our tables %+.2f%%, sta %+.2f%%)" \
            $library $corner $name [dict get $result path] [dict get $result from] [dict get $result to] \
            [dict get $result stages] [dict get $result arrival_ps] [dict get $result ngspice_ps] [dict get $result error_pct] \
            [dict get $result path_based_pct] [dict get $result sta_path_based_pct]]
        puts $line
        if {abs([dict get $result error_pct]) > $path_bound_pct} {
            lappend misses $line
        }
    }
    jetcor::kitpaths::verdict "$library $corner $name" $results $kit_study
    if {[llength $misses]} {
        error "paths past the bound of $path_bound_pct% against ngspice:\n[join $misses \n]"
    }
}

# The delay-matched pin capacitance study of a kit at its typical corner
proc jetcor::cli::pincap {kit studies} {
    jetcor::pincap::run $kit $studies
}

# PULSE TABLES

proc jetcor::cli::pulse {kit corner cell models} {
    puts [jetcor::pulse::characterise $kit $corner $cell $models]
}

proc jetcor::cli::pulse_order {kit_corners types} {
    puts [join [jetcor::pulse::order $kit_corners $types] " "]
}

# Fresh tables against the committed ones; every difference is listed before the step fails
proc jetcor::cli::pulse_compare {fresh committed kit_corners types} {
    set lines {}
    set failed 0
    foreach {kit corner} $kit_corners {
        foreach type $types {
            set cell [jetcor::kit::cell_name $kit $type]
            set ours [jetcor::pulsetable::read [jetcor::pulse::table_path $fresh $kit $corner $cell]]
            set theirs [jetcor::pulsetable::read [jetcor::pulse::table_path $committed $kit $corner $cell]]
            set found [jetcor::pulsetable::differences $ours $theirs]
            if {[llength $found]} {
                set failed 1
                lappend lines "$cell $corner: [llength $found] differences"
                foreach difference $found {
                    lappend lines "  $difference"
                }
            } else {
                lappend lines "$cell $corner: same entries and breaks, [jetcor::pulsetable::bounds_text]"
            }
        }
    }
    jetcor::pulsecheck::write_lines [root build pulse compare.txt] $lines
    puts [join $lines \n]
    if {$failed} {
        error "fresh pulse tables differ from the committed ones"
    }
}

# Every cell's committed table loads and its held-out points are judged again from the file. A
# cell whose points miss, or that has no table, stands in the pending list by name; a listed cell
# that passes fails.
proc jetcor::cli::pulse_tables {models kit_corners types pending} {
    set text [jetcor::read_text $pending "pending list"]
    set problems {}
    set lines {}
    foreach {kit corner} $kit_corners {
        foreach type $types {
            set cell [jetcor::kit::cell_name $kit $type]
            set key "jetcor:pulse:$cell/$corner"
            set path [jetcor::pulse::table_path $models $kit $corner $cell]
            set listed [regexp -line "^[string map {. \\.} $key]\\s" $text]
            if {![file exists $path]} {
                if {!$listed} {
                    lappend problems "$path does not exist and $key does not stand in $pending"
                }
                continue
            }
            if {[catch {
                set table [jetcor::pulsetable::read $path]
                jetcor::pulsecases::held $path $table [jetcor::pulsecases::all]
                if {[dict get $table knot] ne [jetcor::pulseknots::inputs]} {
                    error "$path: knots placed by {[dict get $table knot]}, where the method sets {[jetcor::pulseknots::inputs]}"
                }
                set wanting [jetcor::pulseknots::plan $table]
                if {[llength $wanting]} {
                    error "$path: [llength $wanting] knots of the method are missing, the first in entry [dict get [lindex $wanting 0] entry] at [dict get [lindex $wanting 0] load_fF] fF"
                }
                set missed [jetcor::pulsepoints::recheck $path $table]
            } message]} {
                lappend problems $message
                continue
            }
            set points [dict get $table points]
            set held [llength [lmap point $points {expr {[jetcor::pulsepoints::tabled $table $point] ? [continue] : 1}}]]
            if {[llength $missed]} {
                set worst [jetcor::pulsepoints::describe $table [jetcor::pulsepoints::worst $table $missed]]
                set cases [dict get $table cases]
                set missed_cases [llength [lmap point $cases {expr {[dict get $point pass] ? [continue] : 1}}]]
                set unborne [llength [jetcor::pulsecharges::unborne $table]]
                set unprobed [llength [jetcor::pulseloads::unborne $table]]
                lappend lines "$cell $corner: [expr {[llength $missed] - $missed_cases - $unborne - $unprobed}] of $held held-out points, $missed_cases of [llength $cases] fixed cases, $unborne of [llength [dict get $table checks]] checks and $unprobed of [llength [dict get $table probes]] probes miss, the worst $worst"
                if {!$listed} {
                    lappend problems "$cell $corner: [llength $missed] held-out points, fixed cases, checks or probes miss and $key does not stand in $pending"
                }
            } else {
                set worst [jetcor::pulsepoints::worst $table $points]
                set by [lmap repair [dict get $table repairs] {dict get $repair by}]
                lappend lines "$cell $corner: $held held-out points and [llength [dict get $table cases]] fixed cases pass, with [llength [dict get $table checks]] checks along the charge axis, after [llength [lsearch -all -exact $by load]] loads and [llength [lsearch -all -exact $by charge]] points' runs added, the worst point [jetcor::pulsepoints::describe $table $worst]"
                if {$listed} {
                    lappend problems "$key stands in $pending, but its table passes its held-out points, fixed cases, checks and probes"
                }
            }
        }
    }
    jetcor::pulsecheck::write_lines [root build pulse heldout.txt] $lines
    puts [join $lines \n]
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

proc jetcor::cli::pulse_hand {} {
    set result [jetcor::pulsecheck::hand]
    foreach row [dict get $result rows] {
        puts "strike on [dict get $result capacitor_fF] fF, [dict get $result charge_fC] fC, [dict get $row diffusion] diffusion:\
            [dict get $row swing_V] V ([dict get $row swing_pct]%), [dict get $row charge_fC] fC integrated ([dict get $row charge_pct]%)"
    }
}

proc jetcor::cli::pulse_second {table} {
    set result [jetcor::pulsecheck::second $table]
    puts "[dict get $result cell] [jetcor::pulse::bias_text [dict get $result bias]] [dict get $result net] [dict get $result diffusion],\
        [dict get $result load_fF] fF, [dict get $result charge_fC] fC: [dict get $result width_ps] ps against the table's\
        [dict get $result table_width_ps] ps ([dict get $result error_pct]%)"
}

proc jetcor::cli::pulse_stack {table} {
    puts [jetcor::pulsecheck::stack $table]
}

# STRIKE DECKS

# Strike session of one path of a design at a corner after make paths, into a strike file
proc jetcor::cli::strike {library corner name index tables output} {
    set design [jetcor::timedpath::design $library $corner $name [corner_models [kit_of $library] $corner]]
    jetcor::study::run_path $design $index $tables $output
}

# Make targets of one kind for every path of the designs at each library's typical corner, the
# paths with the most stages first
proc jetcor::cli::path_targets {libraries names prefix} {
    puts [join [path_targets_list $libraries $names $prefix]]
}

proc jetcor::cli::path_targets_list {libraries names prefix} {
    set targets {}
    foreach library $libraries {
        set corner [jetcor::kit::get [kit_of $library] typical]
        foreach name $names {
            set report [file join [path_folder $library $corner $name] paths.txt]
            set index 0
            foreach path [jetcor::paths::parse_report [jetcor::read_text $report "path report"]] {
                incr index
                lappend targets [list [llength [dict get $path stages]] $prefix/$library/$name/$index]
            }
        }
    }
    return [lmap target [lsort -integer -decreasing -index 0 $targets] {lindex $target 1}]
}

proc jetcor::cli::strike_targets {libraries names} {
    path_targets $libraries $names strike-path
}

# Strike files of one path each merged into one file of the design
proc jetcor::cli::strike_merge {output args} {
    jetcor::study::write $output [jetcor::study::merge [lmap part $args {jetcor::study::read $part}]]
}

# Fresh strike runs against the committed file of their design
proc jetcor::cli::strike_compare {fresh committed} {
    set ours [jetcor::study::read $fresh]
    # A fresh path that ran no strike, as one whose first stage's table is left out, holds nothing
    if {![jetcor::study::run_count $ours]} {
        error "$fresh: no strike run, so it holds nothing of $committed"
    }
    set differences [jetcor::study::differences $ours [jetcor::study::read $committed]]
    set channel [open [file rootname $fresh].compare.txt w]
    puts $channel [expr {[llength $differences] ? [join $differences \n] : "no difference ([jetcor::study::bounds_text])"}]
    close $channel
    if {[llength $differences]} {
        error "$fresh differs from $committed:\n[join $differences \n]"
    }
    puts "$fresh: no difference from $committed ([jetcor::study::bounds_text])"
}

# The eq (2) study of every committed strike file of a library's typical corner, whose paths must
# be the ones make paths timed in this run, with Table 3 of the chain design; its rows go to the
# report
proc jetcor::cli::strike_study {library studies tables output chain args} {
    set kit [kit_of $library]
    set corner [jetcor::kit::get $kit typical]
    set models [corner_models $kit $corner]
    set result {}
    foreach name $args {
        set path [jetcor::study::file_path $studies $kit $corner $name]
        set content [jetcor::study::read $path]
        set design [jetcor::timedpath::design $library $corner $name $models]
        jetcor::study::same_paths $content $design
        set first_tables [jetcor::study::tables $content $tables]
        set rows [jetcor::study::carried $content $models $first_tables]
        set left [lmap record [dict get $content paths] {
            expr {[dict get $first_tables [dict get [lindex [dict get $record stages] 0] cell]] eq "" ? [dict get $record path] : [continue]}
        }]
        dict set result $name [dict create rows $rows runs [llength $rows] left_out $left]
        if {$name eq $chain} {
            dict set result $name table3 [dict create 0 [jetcor::study::table3 $content $models 0] 1 [jetcor::study::table3 $content $models 1]]
            set regime [file join $studies $kit $corner $name.table3]
            dict set result $name regime [jetcor::study::regime [jetcor::table3::read $regime] $content $models $regime]
            # The chain's first stage is held to its table only where the table is not left out
            if {1 ni $left} {
                dict set result $name first_stage [jetcor::study::first_stage $rows 1]
            }
        }
        puts "$library $corner $name: [llength [dict get $content paths]] paths, [llength $rows] strike runs carried by eq (2),\
            [llength $left] paths with no runs, their first stage's table left out"
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [list library $library kit $kit corner $corner chain $chain designs $result]
    close $channel
}

# TABLE 3

# Table 3 of a design's one path at a library's corner after make paths, into a table 3 file
proc jetcor::cli::table3 {library corner name models output} {
    set design [jetcor::timedpath::design $library $corner $name [corner_models [kit_of $library] $corner]]
    set content [jetcor::table3::run $design $models $output]
    foreach level {0 1} {
        set block [dict get $content levels $level]
        puts "$library $corner $name, launching level $level: onset [join [dict get $block onset bracket_fC] { to }] fC,\
            narrowest [dict get $block narrowest_ps] ps, dmax [dict get $block dmax_ps] ps,\
            [llength [dict get $block rows]] rows in [tcl::mathop::+ {*}[lmap row [dict get $block rows] {dict get $row runs}]] target runs"
    }
}

# One committed row of a design's table 3 file run again after make paths
proc jetcor::cli::table3_check {library corner name committed output} {
    set design [jetcor::timedpath::design $library $corner $name [corner_models [kit_of $library] $corner]]
    set row [jetcor::table3::verify $design $committed $output]
    puts "$committed: no difference at [dict get $row charge_fC] fC ([jetcor::study::bounds_text])"
}

# CRITICAL CHARGE

# One path's critical charge at a library's corner after make paths, into a result file
proc jetcor::cli::qcrit {library corner name index tables output} {
    set design [jetcor::timedpath::design $library $corner $name [corner_models [kit_of $library] $corner]]
    set content [jetcor::qcrit::run_path $design $index $tables $output]
    puts "$library $name path $index: [dict get $content qcrit_fC] fC at launching level [dict get $content level],\
        held by its direct runs"
}

proc jetcor::cli::qcrit_targets {libraries names} {
    path_targets $libraries $names qcrit-path
}

# One path's committed critical charges held by its direct runs after make paths, into a result file
proc jetcor::cli::qcrit_hold {library corner name index tables studies output} {
    set design [jetcor::timedpath::design $library $corner $name [corner_models [kit_of $library] $corner]]
    set study [jetcor::qcrit::study_path $studies [kit_of $library] $corner $name]
    set content [jetcor::qcrit::hold_path $design $index $study $tables $output]
    puts "$library $name path $index: the committed [dict get $content qcrit_fC] fC at launching level [dict get $content level],\
        held by its direct runs"
}

# The CI step's targets: one path of each library bisected afresh, and every other path held at
# its committed critical charges, the paths with the most stages first
proc jetcor::cli::qcrit_check_targets {libraries names bisected index} {
    set targets {}
    foreach target [path_targets_list $libraries $names qcrit-hold] {
        lassign [split $target /] prefix library name number
        if {$name eq $bisected && $number == $index} {
            set target qcrit-path/$library/$name/$number
        }
        lappend targets $target
    }
    puts [join $targets]
}

# A design's study file of a library's typical corner from every path's result of make qcrit
proc jetcor::cli::qcrit_merge {library name studies} {
    set kit [kit_of $library]
    set corner [jetcor::kit::get $kit typical]
    set design [jetcor::timedpath::design $library $corner $name [corner_models $kit $corner]]
    set content [jetcor::qcrit::study_content $design [jetcor::qcrit::collect $library [list $name]]]
    set path [jetcor::qcrit::study_path $studies $kit $corner $name]
    jetcor::qcrit::same_paths $path $content $design
    puts [jetcor::qcrit::write_study $path $content]
}

# The committed study files of a library against the paths sta timed in this run, and the path
# bisected afresh against its committed result; the comparison goes to OUTPUT for the report
proc jetcor::cli::qcrit_compare {library studies bisected index output args} {
    set kit [kit_of $library]
    set corner [jetcor::kit::get $kit typical]
    set models [corner_models $kit $corner]
    set problems {}
    foreach name $args {
        set path [jetcor::qcrit::study_path $studies $kit $corner $name]
        if {[catch {jetcor::qcrit::same_paths $path [jetcor::qcrit::read_study $path] \
                [jetcor::timedpath::design $library $corner $name $models]} message]} {
            lappend problems $message
        }
    }
    set fresh [jetcor::qcrit::read [jetcor::qcrit::result_path $library $bisected $index]]
    if {[catch {jetcor::qcrit::compare $fresh [jetcor::qcrit::study_path $studies $kit $corner $bisected]} result]} {
        lappend problems $result
    } else {
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts $channel $result
        close $channel
        foreach row [dict get $result rows] {
            puts "$library $bisected path $index, launching level [dict get $row level]: bisected [dict get $row fresh_fC] fC\
                against the committed [dict get $row committed_fC] fC ([dict get $row error_pct]%, bound [dict get $result bound_pct]%)"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

# The bare-capacitor anchor of a kit through the bisection
proc jetcor::cli::qcrit_anchor {kit output} {
    set result [jetcor::qcrit::anchor $kit]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $result
    close $channel
    foreach row [dict get $result rows] {
        puts "$kit bare [dict get $result capacitor_fF] fF, [dict get $row diffusion] diffusion: [dict get $row qcrit_fC] fC against\
            C VDD/2 = [dict get $row expected_fC] fC ([dict get $row error_pct]%)"
    }
}

# Every path's result of the designs at a library's typical corner, with the kit's anchor, into
# the report's file; a missing or missed path fails
proc jetcor::cli::qcrit_summary {library anchor output args} {
    set records [jetcor::qcrit::collect $library $args]
    set anchor_result [jetcor::read_text $anchor "anchor result"]
    lassign [jetcor::qcrit::least_path $records] least value
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [list library $library designs $args anchor $anchor_result least [list $least $value] records $records]
    close $channel
    puts "$library: [llength $records] paths held by their direct runs, least critical charge $value fC on $least"
}

# PLAIN NETLISTS

proc jetcor::cli::plain_order {types} {
    set kit $jetcor::plain::kit
    puts [jetcor::plain::order [dict keys [jetcor::kit::get $kit corners]] $types [corner_libraries [library $kit]]]
}

proc jetcor::cli::plain_arc {corner cell name} {
    puts [jetcor::plain::arc $corner $cell $name [dict get [corner_libraries [library $jetcor::plain::kit]] $corner]]
}

proc jetcor::cli::plain_summary {output run} {
    puts [jetcor::plain::summary $output [corner_libraries [library $jetcor::plain::kit]] $run]
}

proc jetcor::cli::plain_check {study} {
    jetcor::plain::check $study
}

proc jetcor::cli::main {argv} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {$command ni {netlist arc refine model_grid fit lib rules left_out sessions heldout case typical inverter_model merge_corners corner_config corners map paths written_corners pincap pulse pulse_order pulse_compare pulse_tables pulse_hand pulse_second pulse_stack strike strike_targets strike_merge strike_compare strike_study table3 table3_check qcrit qcrit_targets qcrit_hold qcrit_check_targets qcrit_merge qcrit_compare qcrit_anchor qcrit_summary plain_order plain_arc plain_summary plain_check}} {
        error "usage: cli.tcl netlist|arc|refine|model_grid|fit|lib|rules|left_out|sessions|heldout|case|typical|inverter_model|merge_corners|corner_config|corners|map|paths|written_corners|pincap|pulse|pulse_order|pulse_compare|pulse_tables|pulse_hand|pulse_second|pulse_stack|strike|strike_targets|strike_merge|strike_compare|strike_study|table3|table3_check|qcrit|qcrit_targets|qcrit_hold|qcrit_check_targets|qcrit_merge|qcrit_compare|qcrit_anchor|qcrit_summary|plain_order|plain_arc|plain_summary|plain_check ..."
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

# Arc sessions of kits, corners and cell types in the run folder, and those that ran twice
proc jetcor::cli::sessions {kit_corners types} {
    puts [jetcor::sessions::count_text [jetcor::sessions::count [root build run] $kit_corners $types]]
}

# ORDER OF SESSIONS

namespace eval jetcor::cli {
    # Cost of one transistor's time step in each kit's models, relative to sky130A, from the
    # session times of the typical corners (PSP through OSDI against BSIM4)
    variable step_cost {sky130A 1.0 ihp-sg13g2 2.0}
    # Window of a point past its input ramp before anything is measured: the deck's first settle
    variable window_allowance_ps 420
}

# Transistors of a cell in the kit's own netlist
proc jetcor::cli::transistors {kit cell} {
    set text [jetcor::read_text [jetcor::kit::path $kit schematic] "kit netlist"]
    set body [lindex [jetcor::netlist::subckt_body $text $cell "the netlist of kit $kit"] 1]
    set count [llength [lsearch -all -regexp -nocase $body {^\s*[mx]}]]
    if {!$count} {
        error "cell '$cell' has no transistor in the kit's netlist"
    }
    return $count
}

# Estimated cost of one session of a cell's arc: the kit grid's points times their mean window,
# by the cell's transistors and the kit's cost of a step
proc jetcor::cli::session_cost {kit header cell} {
    variable step_cost
    variable window_allowance_ps
    set grid [kit_grid $header $cell]
    set windows 0.0
    foreach slew [dict get $grid slew_ps] {
        set windows [expr {$windows + [lindex [jetcor::libhead::ramp $header $slew] end 0] + $window_allowance_ps}]
    }
    set points [expr {[llength [dict get $grid slew_ps]] * [llength [dict get $grid load_fF]]}]
    set window [expr {$windows / [llength [dict get $grid slew_ps]]}]
    return [expr {$points * $window * [transistors $kit $cell] * [dict get $step_cost $kit]}]
}

# Names of sessions longest first by estimated cost, equal costs by name
proc jetcor::cli::longest_first {costs} {
    if {[llength $costs] % 2} {
        error "session costs are not name and cost pairs"
    }
    foreach {name cost} $costs {
        if {![string is double -strict $cost] || $cost < 0} {
            error "session $name: cost '$cost' is not a number of at least 0"
        }
    }
    set sorted [lsort -stride 2 -index 1 -real -decreasing [lsort -stride 2 -index 0 $costs]]
    return [lmap {name cost} $sorted {set name}]
}

# Make rules of every arc session, refinement round and fit, for kits with their corners and
# cell types. A cell's round of refinement waits for every arc of the cell, since its written
# grid is shared by all of them. Sessions are listed longest first within each stage. Pins
# names some types with the related pins whose arcs alone run; such a cell takes each round's
# grid from its committed model, and the fit keeps that model's other arcs.
proc jetcor::cli::rules {kit_corners types {pins {}}} {
    puts [rule_text $kit_corners $types $pins]
}

proc jetcor::cli::rule_text {kit_corners types pins} {
    variable stages
    if {[llength $pins] % 2} {
        error "pins '$pins' are not pairs of a cell type and its related pins"
    }
    dict for {type related} $pins {
        if {$type ni $types} {
            error "pins of $type, which is not among the cell types $types"
        }
    }
    set lines {}
    set costs {}
    foreach {kit corner} $kit_corners {
        set cells [lmap type $types {jetcor::kit::cell_name $kit $type}]
        set header [jetcor::libhead::read $kit $corner $cells]
        set last {}
        set partial {}
        foreach cell $cells {
            set type [jetcor::kit::cell_type $kit $cell]
            set cost [session_cost $kit $header $cell]
            set netlist [file join build netlist [library $kit] $cell.spice]
            set folder [file join build run $kit $corner $cell]
            set related [expr {[dict exists $pins $type] ? [dict get $pins $type] : ""}]
            set arcs {}
            foreach arc [jetcor::cells::arcs $type] {
                if {$related eq "" || [dict get $arc related] in $related} {
                    lappend arcs [jetcor::cells::arc_name $arc]
                }
            }
            if {$related ne ""} {
                if {![llength $arcs]} {
                    error "$type has no arc from [join $related {, }]"
                }
                lappend partial $cell $related
            }
            set previous ""
            foreach stage $stages {
                set statuses {}
                foreach name $arcs {
                    set status [file join $folder $name $stage.status]
                    lappend statuses $status
                    dict lappend costs $stage $status $cost
                    set needs [expr {$stage eq "grid" ? "$netlist \$(JETCOR_SOURCES)" : $previous}]
                    lappend lines "$status: $needs"
                    lappend lines "\t\$(TCLSH) jetcor/cli.tcl arc $kit $corner $cell $name $stage > /dev/null"
                }
                set round [expr {[lsearch -exact $stages $stage] + 1}]
                if {$round < [llength $stages]} {
                    set previous [file join $folder round$round.grid]
                    if {$related eq ""} {
                        lappend lines "$previous: [join $statuses " "]"
                        lappend lines "\t\$(TCLSH) jetcor/cli.tcl refine $kit $corner $cell $round > /dev/null"
                    } else {
                        set committed [file join models $kit $corner $cell.le]
                        lappend lines "$previous: [join $statuses " "] $committed"
                        lappend lines "\t\$(TCLSH) jetcor/cli.tcl model_grid $committed $previous > /dev/null"
                    }
                }
            }
            lappend last {*}$statuses
            lappend lines "NETLISTS += $netlist"
        }
        set models [lmap cell $cells {file join \$(MODELS) $kit $corner $cell.le}]
        lappend lines "[join $models " "] &: [join $last " "]"
        set keep [expr {[llength $partial] ? "-pins \"$partial\" " : ""}]
        lappend lines "\t\$(TCLSH) jetcor/cli.tcl fit $kit $corner \$(MODELS) \$(TAU_$kit) $keep[join $cells " "] > /dev/null"
        lappend lines "MEASUREMENTS += [join $last " "]"
        lappend lines "MODEL_FILES += [join $models " "]"
    }

    # make starts ready sessions in this order, so the last to start are short
    foreach stage $stages {
        lappend lines "SESSION_ORDER += [join [longest_first [dict get $costs $stage]] " "]"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jetcor::cli::main $argv} message]} {
        puts stderr "jetcor: $message"
        exit 1
    }
}
