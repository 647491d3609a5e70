namespace eval jetcor::liberty {
    variable tables {
        rise {delay cell_rise transition rise_transition}
        fall {delay cell_fall transition fall_transition}
    }
}

# UNITS

# The one place where Jetcor's ps and fF become the kit's units
proc jetcor::liberty::convert {value quantity units} {
    switch -- $quantity {
        time { set size [dict get $units time_unit ps] }
        capacitance { set size [dict get $units capacitive_load_unit fF] }
        default { error "no unit for quantity '$quantity'" }
    }
    return [expr {$value / $size}]
}

proc jetcor::liberty::number {value} {
    return [format %.7g $value]
}

proc jetcor::liberty::numbers {values} {
    return [join [lmap value $values {number $value}] ", "]
}

# TABLES

# Worst of several tables of one sense at every point
proc jetcor::liberty::slowest {tables} {
    if {![llength $tables]} {
        error "no table to take the slowest of"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "tables of different shapes"
        }
        set rows {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {
                error "tables of different shapes"
            }
            lappend rows [lmap a $row b $other {expr {max($a, $b)}}]
        }
        set result $rows
    }
    return $result
}

# One table of an arc in ps, rows by slew and columns by load
proc jetcor::liberty::arc_table {model arc output_edge quantity} {
    set tau [dict get $model tau_ps]
    set rows {}
    foreach slew [dict get $model grid slew_ps] {
        set row {}
        foreach load [dict get $model grid load_fF] {
            lappend row [jetcor::model::value $model $tau $arc $output_edge $quantity $slew $load]
        }
        lappend rows $row
    }
    return $rows
}

# One template per cell, since grids are the cell's own
proc jetcor::liberty::template_name {model} {
    return "delay_[dict get $model type]"
}

proc jetcor::liberty::table_text {indent group template model table} {
    set units [dict get $model header units]
    set slews [lmap value [dict get $model grid slew_ps] {convert $value time $units}]
    set loads [lmap value [dict get $model grid load_fF] {convert $value capacitance $units}]
    lappend lines "$indent$group ($template) \{"
    lappend lines "$indent    index_1 (\"[numbers $slews]\");"
    lappend lines "$indent    index_2 (\"[numbers $loads]\");"
    set rows [lmap row $table {format {"%s"} [numbers [lmap value $row {convert $value time $units}]]}]
    lappend lines "$indent    values ([join $rows ", \\\n$indent        "]);"
    lappend lines "$indent\}"
    return $lines
}

# CELL

# The model arc of a sensitised arc, matched by related pin and side state
proc jetcor::liberty::model_arc {model arc} {
    foreach candidate [dict get $model arcs] {
        if {[dict get $candidate related] eq [dict get $arc related]
                && [dict get $candidate output] eq [dict get $arc output]
                && [lsort -stride 2 [dict get $candidate state]] eq [lsort -stride 2 [dict get $arc state]]} {
            return $candidate
        }
    }
    error "[dict get $model cell]: no model of the arc from [dict get $arc related] under '[jetcor::cells::when [dict get $arc state]]'"
}

proc jetcor::liberty::timing_text {model template related sense values condition} {
    set indent "            "
    lappend lines "        timing () \{"
    lappend lines "${indent}related_pin : \"$related\";"
    lappend lines "${indent}timing_sense : $sense;"
    lappend lines "${indent}timing_type : combinational;"
    if {[dict size $condition]} {
        lappend lines "${indent}when : \"[jetcor::cells::when $condition]\";"
        lappend lines "${indent}sdf_cond : \"[jetcor::cells::sdf_cond $condition]\";"
    }
    foreach output_edge {rise fall} {
        foreach quantity {delay transition} {
            set group [dict get $jetcor::liberty::tables $output_edge $quantity]
            lappend lines {*}[table_text $indent $group $template $model [dict get $values $output_edge $quantity]]
        }
    }
    lappend lines "        \}"
    return $lines
}

proc jetcor::liberty::cell_text {model} {
    set kit [dict get $model kit]
    set cell [dict get $model cell]
    set type [dict get $model type]
    set units [dict get $model header units]
    set description [jetcor::cells::get $type]
    set output [dict get $description output]
    set function [dict get $description function]
    set power [jetcor::kit::get $kit power]
    set ground [jetcor::kit::get $kit ground]
    set template [template_name $model]

    lappend lines "    cell (\"$cell\") \{"
    lappend lines "        area : [number [dict get $model area]];"
    dict for {name supply} [jetcor::kit::get $kit supplies] {
        lappend lines "        pg_pin (\"$name\") \{"
        lappend lines "            pg_type : [dict get $supply type];"
        lappend lines "            voltage_name : \"$name\";"
        lappend lines "        \}"
    }

    foreach pin [jetcor::cells::inputs $function] {
        set rise [dict get $model capacitance_fF $pin rise]
        set fall [dict get $model capacitance_fF $pin fall]
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : input;"
        lappend lines "            capacitance : [number [convert [expr {($rise + $fall) / 2.0}] capacitance $units]];"
        lappend lines "            rise_capacitance : [number [convert $rise capacitance $units]];"
        lappend lines "            fall_capacitance : [number [convert $fall capacitance $units]];"
        lappend lines "            related_power_pin : \"$power\";"
        lappend lines "            related_ground_pin : \"$ground\";"
        lappend lines "        \}"
    }

    lappend lines "        pin (\"$output\") \{"
    lappend lines "            direction : output;"
    lappend lines "            function : \"$function\";"
    lappend lines "            related_power_pin : \"$power\";"
    lappend lines "            related_ground_pin : \"$ground\";"

    # group the sensitised arcs by related pin and sense, in the arc code's order
    set groups {}
    foreach arc [jetcor::cells::arcs $type] {
        dict lappend groups [list [dict get $arc related] [dict get $arc sense]] $arc
    }
    dict for {key arcs} $groups {
        lassign $key related sense
        set per_state {}
        foreach arc $arcs {
            set source [model_arc $model $arc]
            set tables {}
            foreach output_edge {rise fall} {
                foreach quantity {delay transition} {
                    dict set tables $output_edge $quantity [arc_table $model $source $output_edge $quantity]
                }
            }
            lappend per_state [dict get $arc state] $tables
        }
        set worst {}
        foreach output_edge {rise fall} {
            foreach quantity {delay transition} {
                set candidates {}
                foreach {state tables} $per_state {
                    lappend candidates [dict get $tables $output_edge $quantity]
                }
                dict set worst $output_edge $quantity [slowest $candidates]
            }
        }
        lappend lines {*}[timing_text $model $template $related $sense $worst {}]
        if {[llength $per_state] > 2} {
            foreach {state tables} $per_state {
                lappend lines {*}[timing_text $model $template $related $sense $tables $state]
            }
        }
    }
    lappend lines "        \}"
    lappend lines "    \}"
    return [join $lines \n]
}

# LIBRARY

proc jetcor::liberty::header_text {name models comment} {
    set model [lindex $models 0]
    set kit [dict get $model kit]
    set corner [dict get $model corner]
    set header [dict get $model header]
    set units [dict get $header units]
    set vdd [dict get $model vdd]
    set temp [dict get $model temp]

    lappend lines "/* $comment */"
    lappend lines "library (\"$name\") \{"
    lappend lines "    delay_model : table_lookup;"
    lappend lines "    time_unit : \"[dict get $units time_unit given]\";"
    lappend lines "    voltage_unit : \"[dict get $units voltage_unit given]\";"
    lappend lines "    leakage_power_unit : \"[dict get $units leakage_power_unit given]\";"
    lassign [dict get $units capacitive_load_unit given] count suffix
    lappend lines "    capacitive_load_unit ([number $count], $suffix);"
    lappend lines "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    current_unit : \"1mA\";"
    dict for {threshold value} [dict get $header thresholds] {
        lappend lines "    $threshold : [number $value];"
    }
    lappend lines "    slew_derate_from_library : [number [dict get $header slew_derate_from_library]];"
    lappend lines "    nom_process : [number [dict get $header nom_process]];"
    lappend lines "    nom_temperature : [number $temp];"
    lappend lines "    nom_voltage : [number $vdd];"
    lappend lines "    operating_conditions (\"$corner\") \{"
    lappend lines "        process : [number [dict get $header nom_process]];"
    lappend lines "        temperature : [number $temp];"
    lappend lines "        voltage : [number $vdd];"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : \"$corner\";"
    dict for {supply description} [jetcor::kit::get $kit supplies] {
        set level [expr {[dict get $description level] eq "vdd" ? $vdd : [dict get $description level]}]
        lappend lines "    voltage_map (\"$supply\", [number $level]);"
    }

    foreach model $models {
        set grid [dict get $model grid]
        lappend lines "    lu_table_template (\"[template_name $model]\") \{"
        lappend lines "        variable_1 : input_net_transition;"
        lappend lines "        variable_2 : total_output_net_capacitance;"
        lappend lines "        index_1 (\"[numbers [lmap value [dict get $grid slew_ps] {convert $value time $units}]]\");"
        lappend lines "        index_2 (\"[numbers [lmap value [dict get $grid load_fF] {convert $value capacitance $units}]]\");"
        lappend lines "    \}"
    }
    return $lines
}

# One library of the given models under one header
proc jetcor::liberty::library_text {name models comment} {
    foreach model $models {
        if {[dict get $model kit] ne [dict get [lindex $models 0] kit] || [dict get $model corner] ne [dict get [lindex $models 0] corner]} {
            error "models of different kits or corners in one library"
        }
    }
    set lines [header_text $name $models $comment]
    foreach model [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $models] {
        lappend lines [cell_text $model]
    }
    lappend lines "\}"
    return [join $lines \n]
}

proc jetcor::liberty::library_name {kit corner} {
    return "jetcor_[jetcor::kit::get $kit library]_$corner"
}

proc jetcor::liberty::write {path name models comment} {
    set text [library_text $name $models $comment]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# MERGING

# Split a one-cell library into its header lines, template blocks and cell block
proc jetcor::liberty::fragments {path} {
    set lines [split [string trimright [jetcor::read_text $path "Liberty fragment"]] \n]
    set header {}
    set templates {}
    set cells {}
    set block {}
    set kind header
    foreach line [lrange $lines 2 end-1] {
        if {$kind eq "header"} {
            if {[string match {    lu_table_template (*} $line]} {
                set kind template
            } elseif {[string match {    cell (*} $line]} {
                set kind cell
            }
        }
        switch -- $kind {
            header { lappend header $line }
            default {
                lappend block $line
                if {$line eq "    \}"} {
                    if {$kind eq "template"} { lappend templates [join $block \n] } else { lappend cells [join $block \n] }
                    set block {}
                    set kind header
                }
            }
        }
    }
    if {[llength $block] || ![llength $cells] || ![string match {library (*} [lindex $lines 1]] || [lindex $lines end] ne "\}"} {
        error "$path is not a one-cell library written by jetcor"
    }
    return [dict create first [lrange $lines 0 1] header $header templates $templates cells $cells]
}

# Merge one-cell libraries of one kit and corner; their headers must agree
proc jetcor::liberty::merge {output paths} {
    if {![llength $paths]} {
        error "nothing to merge into $output"
    }
    set merged ""
    foreach path [lsort $paths] {
        set parts [fragments $path]
        if {$merged eq ""} {
            set merged $parts
            continue
        }
        if {[dict get $parts header] ne [dict get $merged header] || [lindex [dict get $parts first] 1] ne [lindex [dict get $merged first] 1]} {
            error "$path has another header than [lindex $paths 0]"
        }
        dict lappend merged templates {*}[dict get $parts templates]
        dict lappend merged cells {*}[dict get $parts cells]
    }
    set library [lindex [dict get $merged first] 1]
    set cells [llength [dict get $merged cells]]
    set lines [list "/* Generated by jetcor (make lib): $cells cells merged from one-cell libraries written from model files; do not edit */" $library]
    lappend lines {*}[dict get $merged header] {*}[dict get $merged templates] {*}[dict get $merged cells] "\}"
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    return $output
}
