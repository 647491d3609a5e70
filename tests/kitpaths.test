package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::jetcor::test::kitpaths {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    lappend ::auto_path [file join $root jetcor]
    package require jetcor

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    proc failure {script} {
        if {[catch {uplevel 1 $script} message]} {
            return $message
        }
        return "no error"
    }

    proc stage {instance cell from to in out {state {}}} {
        return [dict create instance $instance cell $cell from_pin $from to_pin $to in_edge $in out_edge $out state $state]
    }

    # A made-up library in ns and pF, each table's four corners different
    variable groups [jetcor::libhead::timing_groups [case kitpaths_kit.lib] {kit_inv kit_buf kit_cond}]
    variable units {time_unit {ps 1000.0} capacitive_load_unit {fF 1000.0}}

    # u1 B rise to X fall of kit_cond, then u2 A fall to Y rise of kit_inv
    variable path [dict create startpoint in start_edge rise endpoint out end_edge rise stages [list \
        [stage u1 kit_cond B X rise fall {A 1 C 0}] [stage u2 kit_inv A Y fall rise]]]

    # TABLE READER

    test read-1 {the kit's groups give pins, senses, conditions and tables} -body {
        lmap group [dict get $groups kit_cond] {
            list [dict get $group related_pin] [dict get $group sense] [dict get $group type] [dict get $group when] [dict keys [dict get $group tables]]
        }
    } -result {{A negative_unate combinational {(B * !C)} cell_fall} {B non_unate combinational {} cell_fall} {B negative_unate combinational {(A + C)} cell_fall}}

    test read-2 {a table's index and values, rows along index_1, and index_2 from the template where the table has none} -body {
        set timing [lindex [dict get $groups kit_inv] 0]
        list [dict get $timing tables cell_rise] [dict get $timing tables cell_fall index_2]
    } -result {{index_1 {0.01 0.05 0.25} index_2 {0.001 0.004 0.016} values {{0.020 0.035 0.090} {0.030 0.048 0.110} {0.070 0.095 0.180}}} {0.001 0.004 0.016}}

    test read-3 {a garbled value fails, naming its line} -body {
        jetcor::libhead::timing_groups [case kitpaths_garbled.lib] {kit_inv}
    } -returnCodes error -result "[case kitpaths_garbled.lib] line 40: values has '0.0x36', which is not a number"

    test read-4 {a row short of a value, and a row too many, fail} -body {
        set text [jetcor::read_text [case kitpaths_kit.lib] "case"]
        set short [makeFile [string map {{"0.015, 0.025, 0.060"} {"0.015, 0.025"}} $text] short.lib]
        set long [makeFile [string map {{"0.050, 0.066, 0.123");} {"0.050, 0.066, 0.123", "0.1, 0.2, 0.3");}} $text] long.lib]
        list [failure {jetcor::libhead::timing_groups $short {kit_inv}}] [failure {jetcor::libhead::timing_groups $long {kit_inv}}]
    } -cleanup {
        removeFile short.lib
        removeFile long.lib
    } -match glob -result {{*line 40: cell_fall of pin Y from A of cell 'kit_inv' has a row of 2 values for 3 values of index_2} {*line 40: cell_fall of pin Y from A of cell 'kit_inv' has 4 rows of values for 3 values of index_1}}

    test read-5 {a cell the library does not hold fails} -body {
        jetcor::libhead::timing_groups [case kitpaths_kit.lib] {kit_nand}
    } -returnCodes error -result "[case kitpaths_kit.lib]: cell 'kit_nand' is not in the library"

    test table-1 {a missing table fails} -body {
        jetcor::kitpaths::arc_table [dict get $groups kit_buf] [stage u3 kit_buf A Y fall fall]
    } -returnCodes error -result {the kit's timing group for u3 A -> Y of kit_buf at line 56 has no cell_fall table}

    test table-2 {two groups for a stage's pins and edges fail the table lookup} -body {
        jetcor::kitpaths::arc_table [dict get $groups kit_cond] [stage u1 kit_cond B X rise fall]
    } -returnCodes error -result {the kit has 2 timing groups for u1 B -> X of kit_cond, not one}

    test table-3 {a table of two values on each axis serves, and one of a single value on either axis fails} -body {
        set two {index_1 {0.01 0.05} index_2 {0.001 0.004} values {{0.02 0.035} {0.03 0.048}}}
        set one_slew {index_1 {0.05} index_2 {0.001 0.004} values {{0.03 0.048}}}
        set one_load {index_1 {0.01 0.05} index_2 {0.004} values {{0.035} {0.048}}}
        set stage [stage u4 kit_flat A Y rise rise]
        lmap table [list $two $one_slew $one_load] {
            set group [dict create pin Y related_pin A sense positive_unate type combinational when {} line 1 tables [list cell_rise $table]]
            failure {jetcor::kitpaths::arc_table [list $group] $stage}
        }
    } -result {{no error} {the kit's cell_rise table for u4 A -> Y of kit_flat has 1 value on index_1, not a table on both axes} {the kit's cell_rise table for u4 A -> Y of kit_flat has 1 value on index_2, not a table on both axes}}

    # INTERPOLATION

    # Bilinear by hand on cell_rise of kit_inv, in ps: inside the first intervals, in the last
    # interval of both axes, in the last of one and the first of the other, and past both ends
    test interpolate-1 {the kit table read and interpolated off the grid in both axes and in the last interval} -body {
        set table [jetcor::kitpaths::arc_table [dict get $groups kit_inv] [stage u2 kit_inv A Y fall rise]]
        lmap point {{0.02 0.002} {0.1 0.01} {0.15 0.002} {0.35 0.022} {0.005 0.0005}} {
            format %.4f [expr {1000.0 * [jetcor::table::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] {*}$point]}]
        }
    } -result {27.7500 93.6250 57.1667 263.2500 16.3125}

    # DCALC POINT

    test point-1 {the slew, load and delay of one arc of a report_dcalc block} -body {
        set block [dict get [lindex [jetcor::paths::dcalc_stages [jetcor::read_text [case kitpaths_dcalc.txt] case]] 1] text]
        list [jetcor::kitpaths::dcalc_point $block A Y fall rise] [jetcor::kitpaths::dcalc_point $block A Y rise fall]
    } -result {{slew 0.10000000 load 0.01000000 delay 0.09362500} {slew 0.10000000 load 0.01000000 delay 0.06600000}}

    test point-2 {an arc printed twice, and an arc without its input_net_transition, fail} -body {
        set blocks [jetcor::paths::dcalc_stages [jetcor::read_text [case kitpaths_dcalc.txt] case]]
        set second [dict get [lindex $blocks 1] text]
        list [failure {jetcor::kitpaths::dcalc_point [dict get [lindex $blocks 0] text] B X rise fall}] \
            [failure {jetcor::kitpaths::dcalc_point [string map {"------- input_net_transition = 0.10000000\n|       total_output_net_capacitance = 0.01000000\n|        0.00400000     0.01600000\nv      --------------------\n0.05000000 | 0.04800000" "0.05000000 | 0.04800000"} $second] A Y fall rise}]
    } -result {{report_dcalc block has 2 arcs 'B ^ -> X v', not one} {report_dcalc arc 'A v -> Y ^' has no input_net_transition line}}

    # TABLE CHECK

    test check-1 {the check takes the first stage with one kit group and agrees with report_dcalc} -body {
        set check [jetcor::kitpaths::check $groups $path [jetcor::read_text [case kitpaths_dcalc.txt] case] $units]
        list [dict get $check stage] [dict get $check edges] [dict get $check table] [format %.6f [dict get $check table_ps]] \
            [format %.6f [dict get $check dcalc_ps]] [format %.6f [dict get $check difference_ps]] [jetcor::kitpaths::within $check]
    } -result {{stage 2 (u2 A -> Y, kit_inv)} {fall to rise} cell_rise 93.625000 93.625000 0.000000 1}

    test check-2 {report_dcalc 0.0999 ps away passes and 0.1001 ps away fails, on both sides} -body {
        set text [jetcor::read_text [case kitpaths_dcalc.txt] case]
        lmap delay {0.0937249 0.0937251 0.0935251 0.0935249} {
            jetcor::kitpaths::within [jetcor::kitpaths::check $groups $path [string map [list "Delay = 0.09362500" "Delay = $delay"] $text] $units]
        }
    } -result {1 0 1 0}

    test check-3 {a path with no stage of one kit group, and a stage whose table is missing, cannot run} -body {
        set text [jetcor::read_text [case kitpaths_dcalc.txt] case]
        set first [dict replace $path stages [lrange [dict get $path stages] 0 0]]
        set missing [dict replace $path stages [list [stage u3 kit_buf A Y fall fall] [stage u2 kit_inv A Y fall rise]]]
        list [failure {jetcor::kitpaths::check $groups $first $text $units}] [failure {jetcor::kitpaths::check $groups $missing $text $units}]
    } -result {{no stage of the path has exactly one kit timing group for its pins and edges} {the kit's report_dcalc file has no block for stage 1 (u3 A -> Y, kit_buf)}}

    test check-4 {the check's table missing from the kit fails} -body {
        set text [string map {"u1 B X" "u3 A Y" "B ^ -> X v" "A v -> Y v"} [jetcor::read_text [case kitpaths_dcalc.txt] case]]
        jetcor::kitpaths::check $groups [dict replace $path stages [list [stage u3 kit_buf A Y fall fall]]] $text $units
    } -returnCodes error -result {the kit's timing group for u3 A -> Y of kit_buf at line 56 has no cell_fall table}

    test check-5 {a check that could not run fails the verdict, and so does a miss} -body {
        set miss [dict create stage {stage 1 (u2 A -> Y, kit_inv)} edges {fall to rise} table cell_rise slew_ps 100 load_fF 10 \
            dcalc_ps 93.5249 table_ps 93.625 difference_ps 0.1001]
        list [failure {jetcor::kitpaths::verdict label {} {check {error {table not found}}}}] \
            [failure {jetcor::kitpaths::verdict label {} [dict create check $miss]}]
    } -match glob -result {{label: the kit table check could not run: table not found} {label: kit table check, stage 1 (u2 A -> Y, kit_inv), fall to rise, * +0.100100 ps apart (bound 0.1 ps)}}

    # MISSING ARCS

    test lack-1 {a kit cell without the arc's sense, condition, table or pins is named} -body {
        list [jetcor::kitpaths::stage_lack [dict get $groups kit_buf] [stage u3 kit_buf A Y rise fall]] \
            [jetcor::kitpaths::stage_lack [dict get $groups kit_cond] [stage u1 kit_cond A X rise fall {B 0 C 1}]] \
            [jetcor::kitpaths::stage_lack [dict get $groups kit_buf] [stage u3 kit_buf A Y fall fall]] \
            [jetcor::kitpaths::stage_lack [dict get $groups kit_cond] [stage u1 kit_cond C X rise fall {A 1 B 0}]]
    } -result {{no negative_unate arc from A to Y} {no negative_unate arc from A to X whose condition holds under the side state !B&C} {no cell_fall table from A to Y} {no arc from C to X}}

    test lack-2 {a kit cell with the arc, by condition or by non_unate, lacks nothing} -body {
        list [jetcor::kitpaths::stage_lack [dict get $groups kit_cond] [stage u1 kit_cond A X rise fall {B 1 C 0}]] \
            [jetcor::kitpaths::stage_lack [dict get $groups kit_cond] [stage u1 kit_cond B X rise fall {A 1 C 0}]] \
            [jetcor::kitpaths::stage_lack [dict get $groups kit_inv] [stage u2 kit_inv A Y fall rise]]
    } -result {{} {} {}}

    test lack-holds-1 {a condition of * and + holds by the side state, and one naming a pin the state lacks fails} -body {
        list [jetcor::kitpaths::holds "(A + C)" {A 0 C 1}] [jetcor::kitpaths::holds "(A + C)" {A 0 C 0}] \
            [jetcor::kitpaths::holds "(B * !C)" {B 1 C 0}] [jetcor::kitpaths::holds "(B * !C)" {B 1 C 1}] \
            [jetcor::kitpaths::holds "" {}] [failure {jetcor::kitpaths::holds "B" {A 1}}]
    } -result {1 0 1 0 1 {function 'B': no value for input 'B'}}

    test lack-3 {report_dcalc without the stage's edges, or without any arc, is named, and a garbled block fails} -body {
        set block [dict get [lindex [jetcor::paths::dcalc_stages [jetcor::read_text [case kitpaths_dcalc.txt] case]] 1] text]
        set one [string range $block 0 [string first "A v -> Y ^" $block]-1]
        list [jetcor::kitpaths::dcalc_lack $one 1000.0 fall rise] [jetcor::kitpaths::dcalc_lack $one 1000.0 rise fall] \
            [jetcor::kitpaths::dcalc_lack "\n" 1000.0 fall rise] \
            [failure {jetcor::kitpaths::dcalc_lack [string map {"Delay = 0.06600000" ""} $one] 1000.0 rise fall}]
    } -result {{report_dcalc gives no fall to rise arc} {} {report_dcalc gives no arc} {report_dcalc arc A ^ -> Y v has no Delay line}}

    test lack-4 {a path whose kit lacks a stage names it in place of both kit figures} -setup {
        set folder [file join [temporaryDirectory] kitpaths_lacks]
        file mkdir $folder
        set channel [open [file join $folder kit_graph_1.lacks] w]
        puts $channel [list 2 "report_dcalc gives no fall to rise arc"]
        close $channel
    } -body {
        lassign [jetcor::kitpaths::arrival $folder graph 1] arrival lacks
        set result [dict create kit_graph_ps "" kit_graph_pct "" \
            kit_graph_lacks [list "[jetcor::kitpaths::stage_text 2 [lindex [dict get $path stages] 1]]: [lindex $lacks 0 1]"]]
        list $arrival $lacks [jetcor::kitpaths::arrival_cell $result graph]
    } -cleanup {
        file delete -force $folder
    } -result {{} {{2 {report_dcalc gives no fall to rise arc}}} {lacks stage 2 (u2 A -> Y, kit_inv): report_dcalc gives no fall to rise arc}}

    test lack-5 {a garbled or empty lacks file fails} -setup {
        set folder [file join [temporaryDirectory] kitpaths_lacks]
        file mkdir $folder
    } -body {
        set channel [open [file join $folder kit_graph_1.lacks] w]
        puts $channel "two no arc"
        close $channel
        set channel [open [file join $folder kit_graph_2.lacks] w]
        close $channel
        list [failure {jetcor::kitpaths::arrival $folder graph 1}] [failure {jetcor::kitpaths::arrival $folder graph 2}] \
            [failure {jetcor::kitpaths::arrival $folder graph 3}]
    } -cleanup {
        file delete -force $folder
    } -match glob -result {{*kit_graph_1.lacks: garbled line 'two no arc'} {*kit_graph_2.lacks names no stage} {kit graph report *kit_graph_3.txt does not exist}}

    # SAME PATH

    test same-1 {a kit path through the same pins and edges passes, and one through another edge or endpoint fails} -body {
        set other [dict replace $path stages [list [lindex [dict get $path stages] 0] [stage u2 kit_inv A Y rise fall]]]
        list [jetcor::kitpaths::same_path $path $path] [jetcor::kitpaths::same_path $path $other] \
            [jetcor::kitpaths::same_path $path [dict replace $path endpoint out2]]
    } -result {{} {runs through {u1 B rise -> X fall, u2 A rise -> Y fall}, not {u1 B rise -> X fall, u2 A fall -> Y rise}} {has endpoint out2, not out}}

    # SUMMARY

    test summary-1 {the worst is the larger error either way, in both orders, and the mean is signed} -body {
        lmap values {{3 -5} {-5 3} {-3 5} {5 -3}} {
            set summary [jetcor::kitpaths::summary $values]
            list [dict get $summary mean] [dict get $summary worst]
        }
    } -result {{-1.0 -5} {-1.0 -5} {1.0 5} {1.0 5}}

    test summary-2 {of equal errors either way the first is the worst} -body {
        list [dict get [jetcor::kitpaths::summary {4 -4}] worst] [dict get [jetcor::kitpaths::summary {-4 4}] worst]
    } -result {4 -4}

    test summary-3 {no error, or one that is not a number, fails} -body {
        list [failure {jetcor::kitpaths::summary {}}] [failure {jetcor::kitpaths::summary {1.5 n/a}}]
    } -result {{no signed error to summarise} {signed error: 'n/a' is not a number}}

    test summary-4 {a design's row gives each arrival's mean and worst, over the paths its kit could time} -body {
        set results [list \
            {error_pct 3 sta_path_based_pct 1 kit_graph_pct -12 kit_path_based_pct {}} \
            {error_pct -5 sta_path_based_pct -2 kit_graph_pct -8 kit_path_based_pct -9}]
        jetcor::kitpaths::summary_row tt adder4 $results
    } -result {tt adder4 2 {-1.00% (-5.00%)} {-0.50% (-2.00%)} {-10.00% (-12.00%)} {-9.00% (-9.00%), 1 of 2 paths}}

    # RESULTS FILE

    variable good {path 1 from a to y stages 2 arrival_ps 100 ngspice_ps 98 error_pct 2.04 path_based_ps 99 path_based_pct 1.02 sta_path_based_ps 99 sta_path_based_pct 1.02 vector {} kit_graph_ps 90 kit_graph_pct -8.16 kit_graph_lacks {} kit_path_based_ps {} kit_path_based_pct {} kit_path_based_lacks {{stage 1 (u1 A -> Y, kit_inv): no cell_rise table from A to Y}}}

    test results-1 {a results file with our arrivals and the kit's reads back} -body {
        set file [makeFile [list slew_ps 100 load_fF 5 paths [list $good]] results.txt]
        dict get [lindex [dict get [jetcor::kitpaths::read_results $file] paths] 0] kit_graph_ps
    } -cleanup {
        removeFile results.txt
    } -result 90

    test results-2 {a missing results file fails} -body {
        jetcor::kitpaths::read_results [file join [temporaryDirectory] no_such_folder results.txt]
    } -returnCodes error -match glob -result {results file (run make paths first) *no_such_folder/results.txt does not exist}

    test results-3 {a garbled results file fails: not a dict, a kit key missing, a kit figure not a number, a figure beside a lacking stage} -body {
        set texts [list "paths \{unclosed" \
            [list paths [list [dict remove $good kit_graph_pct]]] \
            [list paths [list [dict replace $good kit_graph_ps 90ps]]] \
            [list paths [list [dict replace $good kit_path_based_ps 91]]]]
        set messages {}
        foreach text $texts {
            set file [makeFile $text results.txt]
            lappend messages [failure {jetcor::kitpaths::read_results $file}]
            removeFile results.txt
        }
        set messages
    } -match glob -result {{*results.txt: garbled results, not a dict with paths} {*results.txt: path 1 has no kit_graph_pct} {*results.txt: path 1 kit_graph_ps: '90ps' is not a number} {*results.txt: path 1 gives a path_based kit arrival for a path whose kit lacks a stage}}

    test results-4 {the check's line reads its figures, and a check without its delay fails} -body {
        set check {stage {stage 1 (u2 A -> Y, kit_inv)} edges {fall to rise} table cell_rise slew_ps 100 load_fF 10 dcalc_ps 93.625 table_ps 93.625001 difference_ps 0.000001}
        list [jetcor::kitpaths::check_line [list kit_check $check]] [jetcor::kitpaths::check_line {}] \
            [failure {jetcor::kitpaths::check_line [list kit_check [dict remove $check dcalc_ps]]}]
    } -result {{Kit table check: stage 1 (u2 A -> Y, kit_inv), fall to rise, at 100.0 ps and 10.00 fF as report_dcalc gives them. report_dcalc 93.625000 ps, our bilinear reading of the kit's cell_rise table 93.625001 ps, +0.000001 ps apart against a bound of 0.1 ps.} {} {the kit table check has no dcalc_ps}}

    test merge-1 {the kit's signed errors are against the same ngspice figure, and a lacking path keeps none} -body {
        set study {paths {1 {kit_graph_ps 90 kit_graph_lacks {} kit_path_based_ps {} kit_path_based_lacks {{stage 1: no arc}}}}}
        set merged [lindex [jetcor::kitpaths::merge [list {path 1 ngspice_ps 80}] $study] 0]
        list [dict get $merged kit_graph_pct] [dict get $merged kit_path_based_pct] [failure {jetcor::kitpaths::merge [list {path 2 ngspice_ps 80}] $study}]
    } -result {12.5 {} {the kit runs have no path 2}}

    cleanupTests
}
namespace delete ::jetcor::test::kitpaths
