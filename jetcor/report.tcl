lappend auto_path [file dirname [file normalize [info script]]]
package require jetcor

namespace eval jetcor::report {
    # Bin edges: the kit's tables lie tens of percent away, in percent; direct runs as a share of
    # the bound of 5% or 2 ps, since a percentage of a delay near 0 ps says nothing
    variable kit_edges {-50 -25 -10 -5 0 5 10 25 50}
    variable run_edges {-1 -0.5 -0.25 -0.1 0 0.1 0.25 0.5 1}
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}

    # Signed error of our tables against the kit's, as the text and histogram (a) state it. It
    # must read as jetcor::histogram::error_pct computes it, which tests/report.test checks.
    variable kit_error {(ours - kit) / kit}

    # Signed error of a path stage, as histogram (d) labels it. It must read as jetcor::cli::paths
    # computes a stage's error_pct, which tests/report.test checks against that proc's body.
    variable stage_error {(sta - ngspice) / ngspice}

    # Textbook logical effort g and parasitic delay p, in units of the inverter's
    variable textbook {
        inv_1 {1 1} inv_8 {1 1} nand2_1 {4/3 2} nor3_1 {7/3 3}
    }
}

# Inputs of the report come from make, make test and the corner decision run
proc jetcor::report::read_text {path} {
    return [jetcor::read_text $path "report input (run make and make test first)"]
}

# The lines of some result files, each indented as a block, or "not run" where there are none
proc jetcor::report::quoted_files {paths} {
    set lines {}
    foreach path $paths {
        foreach line [split [string trim [read_text $path]] \n] {
            lappend lines "    $line"
        }
    }
    return [expr {[llength $lines] ? $lines : [list "    not run"]}]
}

# Lines of a markdown table, one separator cell per header cell, and every row as wide
proc jetcor::report::markdown_table {header rows} {
    set columns [llength $header]
    if {!$columns} {
        error "markdown table without a column"
    }
    lappend lines "| [join $header { | }] |"
    lappend lines "|[string repeat ---| $columns]"
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "markdown table row has [llength $row] cells, its header $columns: '[join $row { | }]'"
        }
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# Worst of signoff's delay and slew items at a corner as {error_pct name table simulated share},
# by share of the bound of 5% or 2 ps. Items run under one side state are taken apart from those
# run under several, whose table holds the slowest and which signoff passes within its states' range.
proc jetcor::report::worst_arc {records corner several} {
    set worst {}
    foreach record $records {
        if {[dict get $record corner] ne $corner || ([dict get $record states] > 1) != $several} {
            continue
        }
        set table [dict get $record table_ps]
        set simulated [dict get $record ngspice_ps]
        set share [expr {abs($table - $simulated) / [jetcor::grid::bound $simulated]}]
        if {![llength $worst] || $share > [lindex $worst 4]} {
            set worst [list [dict get $record error_pct] [dict get $record name] $table $simulated $share]
        }
    }
    if {![llength $worst]} {
        error "signoff's report has no simulated arc item at $corner"
    }
    return $worst
}

proc jetcor::report::timing_line {path} {
    if {![file isfile $path]} {
        return "not measured in this run"
    }
    return [string trim [read_text $path]]
}

# Arc sessions that ran again with longer windows after a failed first session, named
proc jetcor::report::sessions_line {path} {
    if {![file isfile $path]} {
        return "not counted in this run"
    }
    set count [jetcor::sessions::read_count $path]
    set line "[llength [dict get $count twice]] of [dict get $count total]"
    if {[llength [dict get $count twice]]} {
        append line " ([join [dict get $count twice] {, }])"
    }
    return $line
}

# Seconds of each step of the last make test, and their sum
proc jetcor::report::step_times {path} {
    if {![file isfile $path]} {
        return {}
    }
    set result {}
    foreach line [split [string trim [read_text $path]] \n] {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            error "$path: garbled step time '$line'"
        }
        lappend result {*}$line
    }
    return $result
}

# Kit median, bound and library of each corner of the corner decision run
proc jetcor::report::decisions {path kit} {
    set corners [jetcor::kit::get $kit corners]
    set result {}
    set number 0
    foreach line [split [string trim [read_text $path]] \n] {
        incr number
        if {[llength $line] != 4} {
            error "$path line $number: expected corner, median, bound and written or left_out"
        }
        lassign $line corner median bound library
        if {![dict exists $corners $corner]} {
            error "$path line $number: '$corner' is not a corner of $kit"
        }
        if {[dict exists $result $corner]} {
            error "$path line $number: corner $corner is decided twice"
        }
        if {![string is double -strict $median] || ![string is double -strict $bound] || $library ni {written left_out}} {
            error "$path line $number: garbled decision '$line'"
        }
        dict set result $corner [dict create median $median bound $bound library $library]
    }
    if {![dict size $result]} {
        error "$path decides no corner"
    }
    return $result
}

# Our merged Liberty of a corner, written or left out
proc jetcor::report::our_liberty {library corner} {
    set name jetcor_${library}_$corner.lib
    foreach path [list [file join build lib $library $name] [file join build lib $library left_out $name]] {
        if {[file isfile $path]} {
            return $path
        }
    }
    error "no Liberty of $library at $corner in build/lib/$library or its left_out folder (run make and the corner decision first)"
}

proc jetcor::report::arc_name {arc} {
    set name "[dict get $arc related] to [dict get $arc output]"
    if {[dict size [dict get $arc state]]} {
        append name " ([jetcor::cells::when [dict get $arc state]])"
    }
    return $name
}

proc jetcor::report::corner_list {corners} {
    return [join $corners ", "]
}

# Stages of every timed path of a library, as histogram records
proc jetcor::report::stage_records {kit library {key error_pct}} {
    set records {}
    foreach path [lsort [glob -nocomplain [file join build paths $library * * stages.txt]]] {
        foreach line [split [string trim [read_text $path]] \n] {
            if {[catch {dict size $line}] || ![dict exists $line type] || ![dict exists $line $key]} {
                error "$path: garbled stage '$line'"
            }
            lappend records [dict create class [jetcor::histogram::arc_class [dict get $line type] \
                [dict get $line related] [dict get $line sense]] edge [dict get $line edge] error_pct [dict get $line $key]]
        }
    }
    return $records
}

# Mapping and timed paths of a library at every corner that make paths or make test ran
proc jetcor::report::path_section {kit library} {
    lappend lines "## Mapping and timed paths"
    lappend lines ""
    lappend lines "Yosys maps each design with the written library of a corner (\`designs/map.tcl\`), and the netlist is proven equal to the design. sta times it at the middle slew and load of inv_1's kit grid, \`write_path_spice\` exports each path, and our wrapper runs it in ngspice with the side inputs of every stage at the state the library wrote for its arc. The gate is the specification's: sta's arrival within 10% of ngspice on every path. \`make paths\` took [timing_line build/timing/paths.txt]."
    lappend lines ""
    set folders [lsort [glob -nocomplain -type d [file join build paths $library * *]]]
    if {![llength $folders]} {
        lappend lines "No design was mapped or timed in this run."
        lappend lines ""
        return $lines
    }
    set rows {}
    foreach folder $folders {
        set stat [read_text [file join $folder stat.txt]]
        set counts [join [lmap {name count} [dict get $stat counts] {string cat $count " " $name}] ", "]
        lappend rows [list [file tail [file dirname $folder]] [file tail $folder] [dict get $stat cells] [dict get $stat area] $counts]
    }
    lappend lines {*}[markdown_table {corner design cells area {cells by type}} $rows]
    lappend lines ""
    lappend lines "Each path against ngspice, timed three ways. Graph-based is \`report_checks\` on the whole design, where sta takes at each pin the worst slew of any arc into it, and the gate stands on it. sta path-based times the path again in a fresh sta with every other input arc of its stages disabled, so each pin sees the slew of the path's own arc. Our tables along the path take each stage's delay and output slew from the state's own table at the slew its driver gives on this path. The off-path load gates of every deck hold the levels that the design gives under the path's sensitising vector."
    lappend lines ""
    set rows {}
    set worst {}
    set summary_rows {}
    set check_lines {}
    foreach folder $folders {
        set corner [file tail [file dirname $folder]]
        set results [jetcor::kitpaths::read_results [file join $folder results.txt]]
        lappend summary_rows [jetcor::kitpaths::summary_row $corner [file tail $folder] [dict get $results paths]]
        set check_line [jetcor::kitpaths::check_line $results]
        if {$check_line ne ""} {
            lappend check_lines "$corner [file tail $folder]: $check_line"
        }
        foreach result [dict get $results paths] {
            lappend rows [list $corner [file tail $folder] \
                [format "%d, %s to %s" [dict get $result path] [dict get $result from] [dict get $result to]] \
                [format %d [dict get $result stages]] [format "%.1f ps" [dict get $result ngspice_ps]] \
                [format "%.1f ps, %+.2f%%" [dict get $result arrival_ps] [dict get $result error_pct]] \
                [format "%.1f ps, %+.2f%%" [dict get $result sta_path_based_ps] [dict get $result sta_path_based_pct]] \
                [format "%.1f ps, %+.2f%%" [dict get $result path_based_ps] [dict get $result path_based_pct]] \
                [jetcor::kitpaths::arrival_cell $result graph] [jetcor::kitpaths::arrival_cell $result path_based]]
            dict set result where "$corner [file tail $folder] path [dict get $result path], [dict get $result from] to [dict get $result to]"
            lappend worst $result
        }
    }
    lappend lines {*}[markdown_table {corner design path stages ngspice {sta graph-based} {sta path-based} {our tables path-based} {kit graph-based} {kit path-based}} $rows]
    set chosen [jetcor::paths::worst $worst]
    lappend lines ""
    lappend lines [format "Worst path: %s, %+.2f%%." [dict get $chosen where] [dict get $chosen error_pct]]
    lappend lines ""
    lappend lines "The kit's columns time the same mapped netlist under the same constraints with the kit's own Liberty of the corner, graph-based and path-based, through the same startpoint, pins, edges and endpoint as ours. A stage whose kit cell has no arc for its pins, edges or side state is named in place of the figure. It is a study and carries no bound. Each design's mean and worst signed error (sta - ngspice) / ngspice over its paths, the worst being the largest either way:"
    lappend lines ""
    lappend lines {*}[markdown_table [jetcor::kitpaths::summary_header] $summary_rows]
    lappend lines ""
    foreach line $check_lines {
        lappend lines $line
        lappend lines ""
    }
    return $lines
}

proc jetcor::report::kit_report {kit output} {
    variable kit_edges
    variable run_edges
    variable table_kinds
    variable textbook
    variable kit_error
    variable stage_error
    set library [jetcor::kit::get $kit library]
    set typical [jetcor::kit::get $kit typical]
    set decided [decisions [file join build corners $library decision.txt] $kit]
    set configured [jetcor::corners::configured [read_text [file join signoff $library.toml]]]

    # CORNERS
    set models {}
    set corners {}
    foreach corner [dict keys [jetcor::kit::get $kit corners]] {
        set paths [lsort [glob -nocomplain models/$kit/$corner/*.le]]
        if {[llength $paths]} {
            dict set models $corner $paths
        } elseif {[dict exists $decided $corner]} {
            error "no committed model of $kit at $corner, which the corner decision run names"
        }
        if {[llength $paths] || [dict exists $decided $corner]} {
            lappend corners $corner
        }
    }
    if {![dict exists $models $typical]} {
        error "no committed model of $kit at $typical"
    }

    # REFERENCE TABLES
    set reference {}
    set reference_corners {}
    foreach corner $corners {
        if {![dict exists $decided $corner]} {
            continue
        }
        set senses [jetcor::histogram::liberty_senses [our_liberty $library $corner]]
        set path [file join build corners $library reference.$corner.csv]
        dict set reference $corner [jetcor::histogram::reference_errors $path $kit $senses]
        lappend reference_corners $corner
    }

    # SIGNOFF
    set arcs [jetcor::histogram::signoff_errors [file join build signoff $library report.json] $kit]
    set arcs_corners {}
    foreach record $arcs {
        if {[dict get $record corner] ni $arcs_corners} {
            lappend arcs_corners [dict get $record corner]
        }
    }

    # HELD-OUT POINTS
    set heldout {}
    set counts {}
    dict for {corner paths} $models {
        foreach path $paths {
            set model [jetcor::model::read $path]
            set type [dict get $model type]
            foreach source {table playback} {
                dict lappend heldout $source {*}[jetcor::histogram::heldout_errors $model $source]
            }
            set grid [dict get $model grid]
            set kit_grid [dict get $model kit_grid]
            set written [expr {[llength [dict get $grid slew_ps]] * [llength [dict get $grid load_fF]]}]
            foreach arc [dict get $model arcs] {
                set held [expr {[llength [dict get $arc heldout]] / 2}]
                lappend counts [list $corner $type [arc_name $arc] \
                    "[llength [dict get $kit_grid slew_ps]] x [llength [dict get $kit_grid load_fF]]" \
                    "[llength [dict get $grid slew_ps]] x [llength [dict get $grid load_fF]]" \
                    $written $held [expr {$written + $held + 1}]]
            }
        }
    }

    lappend lines "# $library"
    lappend lines ""
    lappend lines "Generated by \`make report\` (jetcor/report.tcl) from the committed model files of \`make\`, pulse tables of \`make pulse\` and strike files of \`make study\`, signoff's report.json and the test case of the last \`make test\`, and the decision file, reference tables and libraries of the corner decision run. Do not edit."
    lappend lines ""
    lappend lines {*}[markdown_table {run {wall time} {arc sessions run twice}} [list \
        [list "\`make models\`, seven cells of both kits at three corners each (42 cell-corners) from scratch, as one process" \
            [timing_line build/timing/make.txt] [sessions_line build/timing/make_sessions.txt]] \
        [list "\`make test\`, which \`.ci/run\` calls after its tool checks" [timing_line build/timing/test.txt] \
            "[sessions_line build/timing/sample_sessions.txt] of the CI sample"]]]
    lappend lines ""
    set steps [step_times build/timing/steps.txt]
    if {[llength $steps]} {
        lappend lines "Steps of that \`make test\`, in seconds, against the budget of 40 minutes (2400 s) for CI on 2 cores:"
        lappend lines ""
        set seconds [dict values $steps]
        lappend lines {*}[markdown_table [list {*}[dict keys $steps] sum] [list [list {*}$seconds [tcl::mathop::+ {*}$seconds]]]]
        lappend lines ""
    }

    set plain [jetcor::plain::report_study $kit]
    lappend lines "## Corners"
    lappend lines ""
    lappend lines "The kit median, its bound and whether the corner's library is written or left out come from the corner decision run. The medians per table are signed medians of $kit_error over that run's reference tables. Positive means our runs are slower than the kit's tables."
    lappend lines ""
    # Header only. The rows below write a blank cell as one space, which markdown_table would widen.
    lappend lines {*}[markdown_table [list corner {kit median} bound library {*}$table_kinds {*}[jetcor::plain::report_header $plain]] {}]
    foreach corner $corners {
        if {![dict exists $decided $corner]} {
            lappend lines "| $corner | not in the corner decision run |[string repeat { |} [expr {2 + [llength $table_kinds] + [llength [jetcor::plain::report_header $plain]]}]]"
            continue
        }
        set decision [dict get $decided $corner]
        set errors {}
        foreach record [dict get $reference $corner] {
            dict lappend errors [dict get $record table] [dict get $record error_pct]
        }
        set said [string map {_ " "} [dict get $decision library]]
        if {$said eq "written" && $corner ni $configured} {
            set said "left out while a timed path misses"
        }
        set row "| $corner | [format %.2f%% [dict get $decision median]] | [dict get $decision bound]% | $said |"
        foreach kind $table_kinds {
            if {![dict exists $errors $kind]} {
                error "reference tables of $library at $corner have no $kind"
            }
            append row " [format %+.1f%% [jetcor::histogram::median [dict get $errors $kind]]] |"
        }
        foreach cell [jetcor::plain::report_cells $plain $corner $errors [dict get $decision median]] {
            append row " $cell |"
        }
        lappend lines $row
    }
    lappend lines ""
    foreach line [jetcor::plain::report_lines $plain] {
        lappend lines $line ""
    }
    lappend lines "signoff's arcs items nearest their bound of 5% or 2 ps in the last \`make test\`, at the written corners. An item of an unconditional group whose pin has several side states lists one ngspice run per state, and its row gives the gap to the slowest of them."
    lappend lines ""
    lappend lines {*}[markdown_table {corner items {worst arc error (signoff arcs)} {share of the bound} at} {}]
    foreach corner $corners {
        if {![dict exists $decided $corner]} {
            lappend lines "| $corner | | not in the corner decision run | | |"
            continue
        }
        if {$corner ni $configured} {
            lappend lines "| $corner | | library left out, not run by signoff | | |"
            continue
        }
        foreach {several label} {0 "one side state" 1 "several side states, against the slowest"} {
            lassign [worst_arc $arcs $corner $several] error name table simulated share
            lappend lines "| $corner | $label | [format %+.2f%% $error] ([format %.1f $table] ps against [format %.1f $simulated] ps) | [format %.2f $share] | $name |"
        }
    }
    lappend lines ""

    lappend lines "## Held-out points"
    lappend lines ""
    lappend lines "Each held-out point lies a third of the way along an interval of both axes of the written grid and is simulated directly. We compare it with the bilinear interpolation of the written table, and with the playback of the model file: each slew column's fitted segments at the point's h, linear in slew between columns. The bound is 5% or 2 ps, whichever is larger. Arc classes:"
    lappend lines ""
    set rows {}
    dict for {class members} $jetcor::histogram::classes {
        lappend rows [list $class $members]
    }
    lappend lines {*}[markdown_table {{arc class} {cells and arcs}} $rows]
    lappend lines ""
    foreach {source phrase} {table "the written table" playback "the playback"} {
        lappend lines "Worst point of each arc class and corner against $phrase, over delay and slew, both edges, every side state and each pin's slowest-state comparison:"
        lappend lines ""
        lappend lines {*}[markdown_table {{arc class} corner {worst error} {share of the bound} at} {}]
        set by_class {}
        foreach result [dict get $heldout $source] {
            dict lappend by_class [list [dict get $result class] [dict get $result corner]] $result
        }
        foreach class [jetcor::histogram::class_names] {
            foreach corner [dict keys $models] {
                set results [expr {[dict exists $by_class [list $class $corner]] ? [dict get $by_class [list $class $corner]] : {}}]
                if {![llength $results]} {
                    lappend lines "| $class | $corner | no model | | |"
                    continue
                }
                set result [jetcor::heldout::worst $results]
                lappend lines "| $class | $corner | [format %+.2f%% [dict get $result error_pct]] ([format %+.2f [dict get $result error_ps]] ps) | [format %.2f [dict get $result ratio]] | [dict get $result cell] [jetcor::heldout::describe $result] |"
            }
        }
        lappend lines ""
    }
    set case build/case/first_load_interval.txt
    lappend lines "Test case \`tests/cases/first_load_interval.csv\` (sg13g2_inv_1 and sg13g2_nand2_1 output rise at 2 to 4 fF and 0.27 to 1.8 ns, inside the kit grid's first load interval), from the last \`make test\`:"
    lappend lines ""
    if {[file isfile $case]} {
        foreach line [lrange [split [string trim [read_text $case]] \n] 0 1] {
            lappend lines "    $line"
        }
    } else {
        lappend lines "    not run"
    }
    lappend lines ""

    # TIMED PATHS
    set path_lines [path_section $kit $library]
    set stage_records [stage_records $kit $library]
    set own_stage_records [stage_records $kit $library path_based_error_pct]

    # HISTOGRAMS
    set all_reference [concat {*}[dict values $reference]]
    set percent "$kit_error, %"
    set shares "(ours - ngspice) / bound of 5% or 2 ps"
    set stage_percent "$stage_error, %"
    set panels [list \
        "(a) our tables against the kit's" $kit_edges [jetcor::histogram::groups $all_reference] % $percent \
        "(b) held-out points, written table" $run_edges [jetcor::histogram::groups [dict get $heldout table] share] "" $shares \
        "(b) held-out points, playback" $run_edges [jetcor::histogram::groups [dict get $heldout playback] share] "" $shares \
        "(c) signoff's arcs items" $run_edges [jetcor::histogram::groups $arcs share] "" $shares \
        "(d) path stages, report_dcalc against ngspice" $kit_edges [jetcor::histogram::groups $stage_records] % $stage_percent \
        "(d) path stages, report_dcalc under path-based slews" $kit_edges [jetcor::histogram::groups $own_stage_records] % $stage_percent]
    set png [file join [file dirname $output] $library.png]
    jetcor::histogram::plot $png [file join build report] $panels

    lappend lines "## Error histograms"
    lappend lines ""
    lappend lines "Counts per arc class and output edge over every corner with data. (a) bins the signed error $kit_error in percent. (b) and (c) bin the signed error against ngspice as a share of the bound of 5% or 2 ps, so a point beyond -1 or 1 misses it. A bin holds its lower edge. Drawn in \`$png\`, one panel per histogram and output edge."
    lappend lines ""
    lappend lines "### (a) Our tables against the kit's"
    lappend lines ""
    lappend lines "Every point of the four tables of every timing group in the reference tables of the corner decision run at [corner_list $reference_corners]. Where a pin has a group of each sense (xor2_1, mux2_1 S), each point appears once per group, and the k-th appearance takes the sense of the pin's k-th timing group in our Liberty."
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $kit_edges [lindex $panels 2]]
    lappend lines ""
    lappend lines "### (b) Held-out points against the written table"
    lappend lines ""
    lappend lines "Delay and slew of every held-out point at [corner_list [dict keys $models]], each pin's slowest-state comparisons counted with the others."
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $run_edges [lindex $panels 7] ""]
    lappend lines ""
    lappend lines "### (b) Held-out points against the playback"
    lappend lines ""
    lappend lines "The same points and runs against the model file's own values."
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $run_edges [lindex $panels 12] ""]
    lappend lines ""
    lappend lines "### (c) signoff's arcs items"
    lappend lines ""
    lappend lines "signoff's delay and slew items of the last \`make test\` at [expr {[llength $arcs_corners] ? [corner_list $arcs_corners] : "no corner"}], each against the slowest of its runs. Capacitance items are not counted."
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $run_edges [lindex $panels 17] ""]
    lappend lines ""
    lappend lines "### (d) Stages of the timed paths against report_dcalc"
    lappend lines ""
    lappend lines "Each stage of every timed path of the last \`make paths\` or \`make test\`: the delay that report_dcalc gives for the timed arc against the stage's delay in the path deck, by the edge the circuit made. In percent, since path stages run at the grid's middle and not near 0 ps."
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $kit_edges [lindex $panels 22]]
    lappend lines ""
    lappend lines "### (d) Stages of the timed paths against report_dcalc under path-based slews"
    lappend lines ""
    lappend lines "The same stages against report_dcalc in the path-based sta run of their path, where every other input arc of each stage is disabled."
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $kit_edges [lindex $panels 27]]
    lappend lines ""
    lappend lines {*}$path_lines

    # PIN CAPACITANCE
    lappend lines "## Delay-matched pin capacitance"
    lappend lines ""
    lappend lines {*}[jetcor::pincap::report_lines $kit [jetcor::pincap::study_path [file join $jetcor::root studies] $kit]]
    lappend lines ""

    # PULSE GENERATION
    lappend lines "## Pulse generation at $typical"
    lappend lines ""
    set pulse_png [file join [file dirname $output] ${library}_pulse.png]
    set points_png [file join [file dirname $output] ${library}_pulse_points.png]
    set pulse_tables [jetcor::pulsereport::tables models $kit]
    lappend lines {*}[jetcor::pulsereport::lines $kit $pulse_tables $pulse_png $points_png]
    jetcor::pulsereport::plot $pulse_png [file join build report] $pulse_tables
    jetcor::pulsereport::points_plot $points_png [file join build report] \
        [jetcor::pulsereport::error_groups [lmap table $pulse_tables {jetcor::pulsereport::point_summary $table}]]
    lappend lines {*}[jetcor::pulsereport::check_lines]

    # PULSES ON THE TIMED PATHS
    lappend lines "## Pulses carried down the timed paths at $typical"
    lappend lines ""
    set study_png [file join [file dirname $output] ${library}_eq2.png]
    lappend lines {*}[jetcor::studyreport::lines $library $study_png]

    # CRITICAL CHARGE
    lappend lines "## Critical charge of the timed paths at $typical"
    lappend lines ""
    lappend lines {*}[jetcor::qcritreport::lines $library]

    # POINTS
    lappend lines "## Simulated points per arc"
    lappend lines ""
    lappend lines "Each arc runs on the written grid (the kit's grid of the cell with the points that refinement inserted), at its held-out points, and once for the input charge."
    lappend lines ""
    lappend lines {*}[markdown_table {corner cell arc {kit grid} {written grid} {grid points} {held-out points} {simulated points}} $counts]
    lappend lines ""

    # LOGICAL EFFORT
    lappend lines "## Logical effort at $typical"
    lappend lines ""
    lappend lines "g is the slope of the highest-h segment and p the zero-load intercept, both at the fastest slew column, in units of tau. Textbook values are those of the static CMOS gate with the inverter's pull-up to pull-down ratio."
    lappend lines ""
    set rows {}
    set tau ""
    foreach path [dict get $models $typical] {
        set model [jetcor::model::read $path]
        set type [dict get $model type]
        set tau [dict get $model tau_ps]
        lassign [expr {[dict exists $textbook $type] ? [dict get $textbook $type] : {{} {}}}] book_g book_p
        foreach arc [dict get $model arcs] {
            foreach edge {rise fall} {
                set column [lindex [dict get $arc edges $edge columns] 0]
                set segments [dict get $column delay]
                lappend rows [list $type [arc_name $arc] $edge [format %.3f [lindex $segments end 2]] \
                    [format %.3f [lindex $segments 0 1]] $book_g $book_p [llength $segments]]
            }
        }
    }
    lappend lines {*}[markdown_table {cell arc {output edge} g p {textbook g} {textbook p} {segments, delay}} $rows]
    lappend lines ""
    lappend lines "tau is [format %.3f $tau] ps."
    lappend lines ""

    # SENSES
    lappend lines "## Senses of xor2_1 and mux2_1 S"
    lappend lines ""
    lappend lines "The writer gives each related pin one unconditional timing group per sense, each holding the slowest side state of that sense, and never writes non_unate. One non_unate group would time the negative arc of xor2 with the positive arc's delay (second review, case 2)."
    lappend lines ""

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    puts $output
    puts $png
    puts $pulse_png
    puts $points_png
    if {[file isfile $study_png]} {
        puts $study_png
    }
}

proc jetcor::report::main {folder} {
    file mkdir $folder
    foreach kit [jetcor::kit::names] {
        kit_report $kit [file join $folder [jetcor::kit::get $kit library].md]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jetcor::report::main [lindex $argv 0]} message]} {
        puts stderr "report: $message"
        exit 1
    }
}
