namespace eval jetcor::kitpaths {
    # The table check runs on this path of this design at each kit's typical corner
    variable check_design adder4
    variable check_path 1

    # Largest gap between report_dcalc and our reading of the kit's table
    variable check_bound_ps 0.1

    # The four arrivals of a path, as the key of their signed error against ngspice and a name
    variable arrivals {
        error_pct {ours graph-based}
        sta_path_based_pct {ours path-based}
        kit_graph_pct {kit graph-based}
        kit_path_based_pct {kit path-based}
    }

    # Keys of each path in results.txt that hold a number
    variable number_keys {path stages ngspice_ps arrival_ps error_pct path_based_ps path_based_pct sta_path_based_ps sta_path_based_pct}

    variable kinds {graph path_based}
}

proc jetcor::kitpaths::liberty {kit corner} {
    jetcor::kit::corner $kit $corner
    return [jetcor::kit::path $kit liberty $corner]
}

# KIT ARCS

proc jetcor::kitpaths::sense {in_edge out_edge} {
    return [expr {$in_edge eq $out_edge ? "positive_unate" : "negative_unate"}]
}

proc jetcor::kitpaths::stage_text {number stage} {
    return "stage $number ([jetcor::paths::stage_name $stage], [dict get $stage cell])"
}

# Whether a Liberty condition holds under a side state; no condition always holds
proc jetcor::kitpaths::holds {when state} {
    if {[string trim $when] eq ""} {
        return 1
    }
    return [jetcor::cells::evaluate [string map {* & + |} $when] $state]
}

# Timing groups of a kit cell that time a stage's pins and edges, whatever their condition
proc jetcor::kitpaths::serving {groups stage} {
    set sense [sense [dict get $stage in_edge] [dict get $stage out_edge]]
    set result {}
    foreach group $groups {
        if {[dict get $group pin] eq [dict get $stage to_pin] && [dict get $stage from_pin] in [dict get $group related_pin]
            && [dict get $group type] eq "combinational" && [dict get $group sense] in [list $sense non_unate]} {
            lappend result $group
        }
    }
    return $result
}

# Why a kit cell cannot time a stage as our library does, or nothing where it can: no arc
# between its pins, none of the sense its edges need, none whose condition holds under the
# stage's side state, or none with a delay table for its output edge
proc jetcor::kitpaths::stage_lack {groups stage} {
    set from [dict get $stage from_pin]
    set to [dict get $stage to_pin]
    set between 0
    foreach group $groups {
        if {[dict get $group pin] eq $to && $from in [dict get $group related_pin]} {
            incr between
        }
    }
    if {!$between} {
        return "no arc from $from to $to"
    }
    set sense [sense [dict get $stage in_edge] [dict get $stage out_edge]]
    set serving [serving $groups $stage]
    if {![llength $serving]} {
        return "no $sense arc from $from to $to"
    }
    set state [dict get $stage state]
    set held {}
    foreach group $serving {
        if {[holds [dict get $group when] $state]} {
            lappend held $group
        }
    }
    if {![llength $held]} {
        return "no $sense arc from $from to $to whose condition holds under the side state [jetcor::cells::when $state]"
    }
    set table cell_[dict get $stage out_edge]
    foreach group $held {
        if {[dict exists $group tables $table]} {
            return ""
        }
    }
    return "no $table table from $from to $to"
}

# Why report_dcalc cannot time a stage's edges, or nothing where it can
proc jetcor::kitpaths::dcalc_lack {block unit_ps in_edge out_edge} {
    if {[string trim $block] eq ""} {
        return "report_dcalc gives no arc"
    }
    if {[catch {jetcor::paths::parse_dcalc $block $unit_ps} arcs]} {
        if {$arcs eq "report_dcalc block has no arc"} {
            return "report_dcalc gives no arc"
        }
        error $arcs
    }
    if {![dict exists $arcs "$in_edge $out_edge"]} {
        return "report_dcalc gives no $in_edge to $out_edge arc"
    }
    return ""
}

proc jetcor::kitpaths::stage_key {stage} {
    return "[dict get $stage instance] [dict get $stage from_pin] [dict get $stage in_edge] -> [dict get $stage to_pin] [dict get $stage out_edge]"
}

# How a kit report's path differs from ours, or nothing where it has the same startpoint, the
# same pins and edges through every stage, and the same endpoint and end edge
proc jetcor::kitpaths::same_path {ours theirs} {
    foreach key {startpoint start_edge endpoint end_edge} {
        if {[dict get $ours $key] ne [dict get $theirs $key]} {
            return "has $key [dict get $theirs $key], not [dict get $ours $key]"
        }
    }
    set wanted [lmap stage [dict get $ours stages] {stage_key $stage}]
    set found [lmap stage [dict get $theirs stages] {stage_key $stage}]
    if {$wanted ne $found} {
        return "runs through {[join $found {, }]}, not {[join $wanted {, }]}"
    }
    return ""
}

# KIT RUNS

# Arrival of a path in the kit's report of a kind, or, where sta found no such path, the stages
# that sta_kit.tcl named as {number reason}
proc jetcor::kitpaths::arrival {folder kind index} {
    set lacks_file [file join $folder kit_${kind}_$index.lacks]
    if {[file isfile $lacks_file]} {
        set lacks {}
        foreach line [split [string trim [jetcor::read_text $lacks_file "kit lacks file"]] \n] {
            if {[catch {llength $line} count] || $count != 2 || ![string is integer -strict [lindex $line 0]]} {
                error "$lacks_file: garbled line '$line'"
            }
            lappend lacks $line
        }
        if {![llength $lacks]} {
            error "$lacks_file names no stage"
        }
        return [list "" $lacks]
    }
    set found [jetcor::paths::parse_report [jetcor::read_text [file join $folder kit_${kind}_$index.txt] "kit $kind report"]]
    if {[llength $found] != 1} {
        error "[file join $folder kit_${kind}_$index.txt] holds [llength $found] paths, not one"
    }
    return [list [dict get [lindex $found 0] arrival_ps] {}]
}

# Time every reported path of a design with the kit's own Liberty of its corner, graph-based and
# path-based in one sta, and name each stage that the kit cannot time as we do. At the check's
# design and each kit's typical corner, the table check runs too, and its figures or the reason
# it could not run are kept for verdict.
proc jetcor::kitpaths::run {design top paths} {
    global env
    variable check_design
    variable check_path
    variable kinds
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set folder [dict get $design folder]
    set library [dict get $design library]
    set liberty [liberty $kit $corner]
    set cells [lmap type [jetcor::cells::types] {jetcor::kit::cell_name $kit $type}]
    set groups [jetcor::libhead::timing_groups $liberty $cells]
    set units [dict get $design header units]

    # STA
    array set env [list JETCOR_STEP kit JETCOR_KIT_LIBERTY $liberty JETCOR_KIT_TIME_PS [dict get $units time_unit ps] \
        JETCOR_LIBERTY [file join build lib $library jetcor_${library}_$corner.lib] \
        JETCOR_NETLIST [file join $folder netlist.v] JETCOR_TOP $top JETCOR_OUT $folder \
        JETCOR_SLEW_PS [dict get $design slew_ps] JETCOR_LOAD_FF [dict get $design load_fF]]
    set log [file join $folder sta_kit.txt]
    set failed [catch {exec sta -no_init -exit [file join $jetcor::root jetcor sta_paths.tcl] > $log 2>@1}]
    unset env(JETCOR_STEP) env(JETCOR_KIT_LIBERTY) env(JETCOR_KIT_TIME_PS)
    if {$failed} {
        error "sta failed to time [dict get $design name] with the kit's $liberty, see $log"
    }

    # PATHS
    set study [dict create paths {}]
    set index 0
    foreach path $paths {
        incr index
        set named {}
        set number 0
        foreach stage [dict get $path stages] timed [jetcor::timedpath::stages [dict get $design models] $path] {
            incr number
            set reason [stage_lack [dict get $groups [dict get $stage cell]] [dict merge $stage [list state [dict get $timed state]]]]
            if {$reason ne ""} {
                lappend named [list $number $reason]
            }
        }
        set keys {}
        foreach kind $kinds {
            lassign [arrival $folder $kind $index] arrival lacks
            set texts {}
            foreach item [lsort -integer -index 0 [concat $named $lacks]] {
                lassign $item number reason
                lappend texts "[stage_text $number [lindex [dict get $path stages] [expr {$number - 1}]]]: $reason"
            }
            dict set keys kit_${kind}_ps [expr {[llength $texts] ? "" : $arrival}]
            dict set keys kit_${kind}_lacks $texts
        }
        dict set study paths $index $keys
    }

    # CHECK
    if {[dict get $design name] eq $check_design && $corner eq [jetcor::kit::get $kit typical]} {
        set dcalc [file join $folder kit_dcalc_graph_$check_path.txt]
        if {[catch {check $groups [lindex $paths [expr {$check_path - 1}]] [jetcor::read_text $dcalc "kit report_dcalc file"] $units} outcome]} {
            set outcome [dict create error $outcome]
        }
        dict set study check $outcome
    }
    return $study
}

# TABLE CHECK

# The check's stage: the first stage of the path whose kit cell has exactly one timing group
# for its pins and edges, so that report_dcalc prints that group's table alone
proc jetcor::kitpaths::check_stage {groups path} {
    set number 0
    foreach stage [dict get $path stages] {
        incr number
        if {![dict exists $groups [dict get $stage cell]]} {
            error "the kit's timing groups hold no cell [dict get $stage cell]"
        }
        if {[llength [serving [dict get $groups [dict get $stage cell]] $stage]] == 1} {
            return $number
        }
    }
    error "no stage of the path has exactly one kit timing group for its pins and edges"
}

# Delay table of a stage's output edge in the one kit timing group for its pins and edges, with
# at least two values on each axis
proc jetcor::kitpaths::arc_table {groups stage} {
    set name "[jetcor::paths::stage_name $stage] of [dict get $stage cell]"
    set serving [serving $groups $stage]
    if {[llength $serving] != 1} {
        error "the kit has [llength $serving] timing groups for $name, not one"
    }
    set group [lindex $serving 0]
    set kind cell_[dict get $stage out_edge]
    if {![dict exists $group tables $kind]} {
        error "the kit's timing group for $name at line [dict get $group line] has no $kind table"
    }
    set table [dict get $group tables $kind]
    foreach axis {index_1 index_2} {
        if {[llength [dict get $table $axis]] < 2} {
            error "the kit's $kind table for $name has [llength [dict get $table $axis]] value on $axis, not a table on both axes"
        }
    }
    return $table
}

# Input slew, load and delay, in library units, of the one arc of a report_dcalc block with the
# given pins and edges. The slew and load are those printed above its Delay line, since the slew
# table below prints its own.
proc jetcor::kitpaths::dcalc_point {text from_pin to_pin in_edge out_edge} {
    set marks {rise ^ fall v}
    set header "$from_pin [dict get $marks $in_edge] -> $to_pin [dict get $marks $out_edge]"
    set lines [lmap line [split $text \n] {string trim $line}]
    set starts [lsearch -all -exact $lines $header]
    if {[llength $starts] != 1} {
        error "report_dcalc block has [llength $starts] arcs '$header', not one"
    }
    set point {}
    foreach line [lrange $lines [expr {[lindex $starts 0] + 1}] end] {
        if {[regexp {^\S+ [v^] -> \S+ [v^]$} $line] || [string match "Arc sense: *" $line]} {
            break
        }
        foreach {key pattern} {slew {input_net_transition = (\S+)$} load {total_output_net_capacitance = (\S+)$} delay {^Delay = (\S+)$}} {
            if {![dict exists $point $key] && [regexp $pattern $line -> word]} {
                dict set point $key [jetcor::paths::number $word "report_dcalc arc '$header'"]
            }
        }
        if {[dict exists $point delay]} {
            break
        }
    }
    foreach {key name} {slew input_net_transition load total_output_net_capacitance delay Delay} {
        if {![dict exists $point $key]} {
            error "report_dcalc arc '$header' has no $name line"
        }
    }
    return $point
}

# The kit's report_dcalc delay of the check's stage against our bilinear reading of the kit's
# own table at the slew and load report_dcalc gives, beyond the grid as sta extrapolates
proc jetcor::kitpaths::check {groups path dcalc_text units} {
    set number [check_stage $groups $path]
    set stage [lindex [dict get $path stages] [expr {$number - 1}]]
    set block [lindex [jetcor::paths::dcalc_stages $dcalc_text] [expr {$number - 1}]]
    if {$block eq "" || [dict get $block instance] ne [dict get $stage instance]} {
        error "the kit's report_dcalc file has no block for [stage_text $number $stage]"
    }
    set table [arc_table [dict get $groups [dict get $stage cell]] $stage]
    set point [dcalc_point [dict get $block text] [dict get $stage from_pin] [dict get $stage to_pin] \
        [dict get $stage in_edge] [dict get $stage out_edge]]
    set time_ps [dict get $units time_unit ps]
    set read [jetcor::table::bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
        [dict get $point slew] [dict get $point load]]
    return [dict create stage [stage_text $number $stage] edges "[dict get $stage in_edge] to [dict get $stage out_edge]" \
        table cell_[dict get $stage out_edge] \
        slew_ps [expr {[dict get $point slew] * $time_ps}] load_fF [expr {[dict get $point load] * [dict get $units capacitive_load_unit fF]}] \
        dcalc_ps [expr {[dict get $point delay] * $time_ps}] table_ps [expr {$read * $time_ps}] \
        difference_ps [expr {($read - [dict get $point delay]) * $time_ps}]]
}

proc jetcor::kitpaths::within {check} {
    variable check_bound_ps
    return [expr {abs([dict get $check difference_ps]) <= $check_bound_ps}]
}

proc jetcor::kitpaths::check_text {check} {
    variable check_bound_ps
    if {[dict exists $check error]} {
        return "the kit table check could not run: [dict get $check error]"
    }
    return [format "kit table check, %s, %s, at %.4f ps and %.4f fF: report_dcalc %.6f ps, our reading of the kit's %s %.6f ps, %+.6f ps apart (bound %s ps)" \
        [dict get $check stage] [dict get $check edges] [dict get $check slew_ps] [dict get $check load_fF] \
        [dict get $check dcalc_ps] [dict get $check table] [dict get $check table_ps] [dict get $check difference_ps] $check_bound_ps]
}

# RESULTS

# Paths of a results file with the kit's arrivals, their signed errors against the same ngspice
# figure, and the stages the kit lacks
proc jetcor::kitpaths::merge {results study} {
    variable kinds
    set merged {}
    foreach result $results {
        set index [dict get $result path]
        if {![dict exists $study paths $index]} {
            error "the kit runs have no path $index"
        }
        set keys [dict get $study paths $index]
        set simulated [dict get $result ngspice_ps]
        foreach kind $kinds {
            set arrival [dict get $keys kit_${kind}_ps]
            dict set keys kit_${kind}_pct [expr {$arrival eq "" ? "" : 100.0 * ($arrival - $simulated) / abs($simulated)}]
        }
        lappend merged [dict merge $result $keys]
    }
    return $merged
}

# The check's keys of a results file, where the check ran at this design and corner
proc jetcor::kitpaths::check_keys {study} {
    if {![dict exists $study check]} {
        return {}
    }
    return [list kit_check [dict get $study check]]
}

# Print each path's kit arrivals and the table check, and fail where the check missed its bound
# or could not run
proc jetcor::kitpaths::verdict {label results study} {
    foreach result $results {
        puts [format "%s path %d, kit: graph-based %s, path-based %s" $label [dict get $result path] \
            [arrival_cell $result graph] [arrival_cell $result path_based]]
    }
    if {![dict exists $study check]} {
        return
    }
    set check [dict get $study check]
    set text "$label: [check_text $check]"
    if {[dict exists $check error] || ![within $check]} {
        error $text
    }
    puts $text
}

# Mean and worst of signed errors, the worst being the largest either way, and the first of equals
proc jetcor::kitpaths::summary {values} {
    if {![llength $values]} {
        error "no signed error to summarise"
    }
    foreach value $values {
        jetcor::paths::number $value "signed error"
    }
    set worst [jetcor::paths::worst [lmap value $values {dict create error_pct $value}]]
    return [dict create count [llength $values] mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] \
        worst [dict get $worst error_pct]]
}

# A kit arrival of the paths table: its figure and signed error, or the stages the kit lacks
proc jetcor::kitpaths::arrival_cell {result kind} {
    set lacks [dict get $result kit_${kind}_lacks]
    if {[llength $lacks]} {
        return "lacks [join $lacks {; }]"
    }
    return [format "%.1f ps, %+.2f%%" [dict get $result kit_${kind}_ps] [dict get $result kit_${kind}_pct]]
}

# Summary row of a design at a corner: the mean and worst signed error of each arrival over the
# paths it timed
proc jetcor::kitpaths::summary_row {corner design results} {
    variable arrivals
    set row [list $corner $design [llength $results]]
    dict for {key name} $arrivals {
        set values {}
        foreach result $results {
            if {[dict get $result $key] ne ""} {
                lappend values [dict get $result $key]
            }
        }
        if {![llength $values]} {
            lappend row "none, each path lacks a stage"
            continue
        }
        set summary [summary $values]
        set cell [format "%+.2f%% (%+.2f%%)" [dict get $summary mean] [dict get $summary worst]]
        if {[llength $values] < [llength $results]} {
            append cell ", [llength $values] of [llength $results] paths"
        }
        lappend row $cell
    }
    return $row
}

proc jetcor::kitpaths::summary_header {} {
    variable arrivals
    return [list corner design paths {*}[dict values $arrivals]]
}

# A design's results file, each path holding our arrivals and the kit's, every figure a number
# and a kit figure left empty only where the kit lacks a stage
proc jetcor::kitpaths::read_results {path} {
    variable number_keys
    variable kinds
    set text [jetcor::read_text $path "results file (run make paths first)"]
    if {[catch {dict size $text}] || ![dict exists $text paths]} {
        error "$path: garbled results, not a dict with paths"
    }
    set paths [dict get $text paths]
    if {![llength $paths]} {
        error "$path: no path in the results"
    }
    foreach result $paths {
        if {[catch {dict size $result}]} {
            error "$path: garbled path '$result'"
        }
        set context "$path: path [expr {[dict exists $result path] ? [dict get $result path] : {without a number}}]"
        foreach key [list from to {*}$number_keys] {
            if {![dict exists $result $key]} {
                error "$context has no $key"
            }
        }
        foreach key $number_keys {
            jetcor::paths::number [dict get $result $key] "$context $key"
        }
        foreach kind $kinds {
            foreach key [list kit_${kind}_ps kit_${kind}_pct kit_${kind}_lacks] {
                if {![dict exists $result $key]} {
                    error "$context has no $key"
                }
            }
            if {[llength [dict get $result kit_${kind}_lacks]]} {
                if {[dict get $result kit_${kind}_ps] ne "" || [dict get $result kit_${kind}_pct] ne ""} {
                    error "$context gives a $kind kit arrival for a path whose kit lacks a stage"
                }
                continue
            }
            foreach key [list kit_${kind}_ps kit_${kind}_pct] {
                jetcor::paths::number [dict get $result $key] "$context $key"
            }
        }
    }
    return $text
}

# The table check's line of the report, from the results of the design and corner it ran at
proc jetcor::kitpaths::check_line {results} {
    if {![dict exists $results kit_check]} {
        return ""
    }
    set check [dict get $results kit_check]
    if {[catch {dict size $check}]} {
        error "garbled kit table check '$check'"
    }
    if {[dict exists $check error]} {
        return "The kit table check could not run: [dict get $check error]."
    }
    foreach key {stage edges table slew_ps load_fF dcalc_ps table_ps difference_ps} {
        if {![dict exists $check $key]} {
            error "the kit table check has no $key"
        }
    }
    foreach key {slew_ps load_fF dcalc_ps table_ps difference_ps} {
        jetcor::paths::number [dict get $check $key] "kit table check $key"
    }
    return [format "Kit table check: %s, %s, at %.1f ps and %.2f fF as report_dcalc gives them. report_dcalc %.6f ps, our bilinear reading of the kit's %s table %.6f ps, %+.6f ps apart against a bound of %s ps." \
        [dict get $check stage] [dict get $check edges] [dict get $check slew_ps] [dict get $check load_fF] \
        [dict get $check dcalc_ps] [dict get $check table] [dict get $check table_ps] [dict get $check difference_ps] \
        $jetcor::kitpaths::check_bound_ps]
}
