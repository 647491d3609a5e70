namespace eval jetcor::timedpath {}

proc jetcor::timedpath::folder {library corner name} {
    return [file join build paths $library $corner $name]
}

# The side state of a timed stage whose delay the library wrote for its arc: the only state of
# its pin and sense, or the slowest by the model at the stage's slew and load
proc jetcor::timedpath::stage_state {model stage} {
    set related [dict get $stage from_pin]
    set edge [dict get $stage out_edge]
    set sense [expr {[dict get $stage in_edge] eq $edge ? "positive_unate" : "negative_unate"}]
    set chosen ""
    foreach arc [jetcor::cells::arcs [dict get $model type]] {
        if {[dict get $arc related] ne $related || [dict get $arc sense] ne $sense} {
            continue
        }
        set delay [jetcor::model::playback $model [jetcor::liberty::model_arc $model $arc] $edge delay \
            [dict get $stage in_slew_ps] [dict get $stage load_fF]]
        if {$chosen eq "" || $delay > [lindex $chosen 0]} {
            set chosen [list $delay [dict get $arc state]]
        }
    }
    if {$chosen eq ""} {
        error "[dict get $model cell] has no $sense arc from $related"
    }
    return [lindex $chosen 1]
}

# Stages of a reported path, each with its side state and the edges the circuit makes, which a
# wrong sense in the library would not change
proc jetcor::timedpath::stages {models path} {
    set stages {}
    set edge [dict get $path start_edge]
    foreach stage [dict get $path stages] {
        set model [dict get $models [dict get $stage cell]]
        set state [stage_state $model $stage]
        set out [jetcor::cells::propagate [dict get $model type] [dict get $stage from_pin] $state $edge]
        lappend stages [dict merge $stage [dict create state $state timed_in_edge [dict get $stage in_edge] \
            timed_out_edge [dict get $stage out_edge] in_edge $edge out_edge $out]]
        set edge $out
    }
    return $stages
}

# Instance to cell of a netlist that Yosys wrote
proc jetcor::timedpath::instances {netlist} {
    set result {}
    foreach line [split [jetcor::read_text $netlist "netlist"] \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s*\($} $line -> cell instance] && $cell ni {module input output wire}} {
            dict set result $instance $cell
        }
    }
    return $result
}

# What every path deck of a design at a corner is built from, once the design is mapped into its
# folder: the kit's header, the models the library was written from, the
# middle slew and load of inv_1's kit grid, every input pin's capacitance and the netlist's logic
proc jetcor::timedpath::design {library corner name models} {
    set kit [jetcor::kit::of_library $library]
    set folder [folder $library $corner $name]
    set cells [lmap type [jetcor::cells::types] {jetcor::kit::cell_name $kit $type}]
    set header [jetcor::libhead::read $kit $corner $cells]
    set middle [jetcor::libhead::middle $header [jetcor::kit::cell_name $kit inv_1]]

    # every input pin of the design, as the capacitance our Liberty writes for it
    set capacitance {}
    dict for {instance cell} [instances [file join $folder netlist.v]] {
        dict for {pin edges} [dict get $models $cell capacitance_fF] {
            dict set capacitance $instance/$pin [expr {([dict get $edges rise] + [dict get $edges fall]) / 2.0}]
        }
    }
    return [dict create library $library corner $corner name $name kit $kit folder $folder header $header \
        models $models slew_ps [dict get $middle slew_ps] load_fF [dict get $middle load_fF] capacitance $capacitance \
        netlist [jetcor::logic::read_netlist [jetcor::read_text [file join $folder netlist.v] "netlist"]]]
}

# One path of a design: its write_path_spice deck, its stages, the levels of the off-path load
# gates under a vector that sensitises it, and the options of jetcor::pathdeck::circuit for a run
# folder
proc jetcor::timedpath::path {design path index run} {
    set folder [dict get $design folder]
    set text [jetcor::read_text [file join $folder path_$index.sp] "path deck"]
    set stages [stages [dict get $design models] $path]
    set sensitised [jetcor::logic::sensitise [dict get $design netlist] [dict get $design kit] \
        [dict get $path startpoint] $stages [jetcor::pathdeck::load_pins $text [dict get $design kit]]]
    set options [dict create load_fF [dict get $design load_fF] pin_capacitance_fF [dict get $design capacitance] \
        slew_ps [dict get $design slew_ps] header [dict get $design header] folder [file normalize $run] \
        subckt [file normalize [file join $folder path_$index.subckt]] arrival_ps [dict get $path arrival_ps] \
        load_levels [dict get $sensitised levels]]
    return [dict create text $text stages $stages sensitised $sensitised options $options]
}

# Paths of sta's report in a design's folder
proc jetcor::timedpath::reported {design} {
    return [jetcor::paths::parse_report [jetcor::read_text [file join [dict get $design folder] paths.txt] "path report"]]
}
