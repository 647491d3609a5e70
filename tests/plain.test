package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]
set work [file join $root build test plain]
file delete -force $work
file mkdir $work
set jetcor::plain::run_root [file join $work run]

# Liberty of cells given as name, output pin and timing groups of related pin, sense and condition
proc liberty {name cells} {
    lappend lines "library (\"jetcor_test\") \{"
    foreach {cell output groups} $cells {
        lappend lines "    cell (\"$cell\") \{" "        pin (\"$output\") \{" "            direction : output;"
        foreach group $groups {
            lassign $group related sense when
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_sense : $sense;" "                timing_type : combinational;"
            if {$when ne ""} {
                lappend lines "                when : \"$when\";"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}" "    \}"
    }
    lappend lines "\}"
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set groups [liberty groups.lib {
    sky130_fd_sc_hd__inv_1 Y {{A negative_unate}}
    sky130_fd_sc_hd__a21oi_1 Y {{B1 negative_unate} {B1 negative_unate !A1&!A2}}
}]

# Reference rows of one timing group's four tables on a grid of slews x loads, kit and our
# values by table in index order
proc group_rows {cell arc shape kit ours} {
    lassign $shape slews loads
    set rows {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set k 0
        for {set i 0} {$i < $slews} {incr i} {
            for {set j 0} {$j < $loads} {incr j} {
                lappend rows [list $cell $arc $table "$i $j" [lindex [dict get $ours $table] $k] [lindex [dict get $kit $table] $k]]
                incr k
            }
        }
    }
    return $rows
}

# A reference table written and read as signoff's, with senses from a Liberty
proc reference {name rows {liberty ""}} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel cell,arc,timing_type,table,index,own_ps,kit_ps
    foreach row $rows {
        lassign $row cell arc table index own kit
        puts $channel [join [list $cell $arc combinational $table $index $own $kit] ,]
    }
    close $channel
    set liberty [expr {$liberty eq "" ? $::groups : $liberty}]
    return [jetcor::histogram::reference_rows $path sky130A [jetcor::histogram::liberty_senses $liberty]]
}

proc tables {rise_delay rise_transition fall_delay fall_transition} {
    return [dict create rise [dict create delay_ps $rise_delay transition_ps $rise_transition] \
        fall [dict create delay_ps $fall_delay transition_ps $fall_transition]]
}

set inv sky130_fd_sc_hd__inv_1
set a21oi sky130_fd_sc_hd__a21oi_1
set line3 {slew_ps {100} load_fF {1 2 3}}
set square {slew_ps {100 200} load_fF {1 2}}
set line2 {slew_ps {100} load_fF {1 2}}

# Three points a table, plain against kit: rise delay +10, -10, +30; fall delay -20, +20, -10;
# rise slew +5, +10, +15; fall slew 0, 0, +10. Ours: rise delay +5, -5, +20, the rest 0.
set odd_rows [group_rows $inv A-Y {1 3} \
    {cell_rise {100 100 100} cell_fall {50 50 50} rise_transition {200 200 200} fall_transition {80 80 80}} \
    {cell_rise {105 95 120} cell_fall {50 50 50} rise_transition {200 200 200} fall_transition {80 80 80}}]
set odd_results [dict create $inv [dict create A_Y_neg [tables {{110 90 130}} {{210 220 230}} {{40 60 45}} {{80 80 88}}]]]

# MEDIANS

test plain-median-1 {signed medians of an odd count of points, plain and ours} {
    jetcor::plain::medians [jetcor::plain::errors [reference odd.csv $odd_rows] [dict create $inv $line3] $odd_results]
} {cell_rise {points 3 plain_pct 10.00 ours_pct 5.00} cell_fall {points 3 plain_pct -10.00 ours_pct 0.00} rise_transition {points 3 plain_pct 10.00 ours_pct 0.00} fall_transition {points 3 plain_pct 0.00 ours_pct 0.00}}

# Four points a table: rise delay +10, +20, -10, +40 (median +15), ours +2, +4, +6, +8 (median +5)
test plain-median-2 {signed medians of an even count of points take the mean of the middle two} {
    set rows [group_rows $inv A-Y {2 2} \
        {cell_rise {100 100 100 100} cell_fall {50 50 50 50} rise_transition {20 20 20 20} fall_transition {10 10 10 10}} \
        {cell_rise {102 104 106 108} cell_fall {50 50 50 50} rise_transition {20 20 20 20} fall_transition {10 10 10 10}}]
    set results [dict create $inv [dict create A_Y_neg [tables {{110 120} {90 140}} {{20 20} {20 20}} {{50 50} {50 50}} {{10 10} {10 10}}]]]
    jetcor::plain::medians [jetcor::plain::errors [reference even.csv $rows] [dict create $inv $square] $results]
} {cell_rise {points 4 plain_pct 15.00 ours_pct 5.00} cell_fall {points 4 plain_pct 0.00 ours_pct 0.00} rise_transition {points 4 plain_pct 0.00 ours_pct 0.00} fall_transition {points 4 plain_pct 0.00 ours_pct 0.00}}

# Sizes of the twelve plain errors above: 0, 0, 5, 10, 10, 10, 10, 10, 15, 20, 20, 30
test plain-median-4 {the kit median takes the size of every error of the four tables} {
    jetcor::plain::kit_median [jetcor::plain::errors [reference odd.csv $odd_rows] [dict create $inv $line3] $odd_results]
} {points 12 plain_pct 10.00 ours_pct 0.00}

test plain-median-3 {a table with no point fails} -body {
    jetcor::plain::medians [dict create cell_rise {{plain_pct 1 ours_pct 1}}]
} -returnCodes error -result {no point of cell_fall}

# SIDE STATES

# B1 of a21oi_1 under its three states. The slowest rise delay is the second state's at the
# first load and the first state's at the second, and the slowest rise slew another state's.
foreach {order first second} {
    forward {{100 300}} {{200 100}}
    reverse {{200 100}} {{100 300}}
} {
    test plain-slowest-$order "an unconditional group takes the slowest state at each point, $order" {
        set per_arc [dict create \
            B1_Y_neg_A1-0_A2-0 [tables $first {{10 10}} {{5 5}} {{1 1}}] \
            B1_Y_neg_A1-0_A2-1 [tables $second {{5 20}} {{5 5}} {{1 1}}] \
            B1_Y_neg_A1-1_A2-0 [tables {{150 150}} {{1 1}} {{5 6}} {{1 1}}]]
        set tables [jetcor::plain::group_tables a21oi_1 B1 Y negative_unate "" $per_arc]
        list [dict get $tables rise delay_ps] [dict get $tables rise transition_ps] [dict get $tables fall delay_ps]
    } {{{200 300}} {{10 20}} {{5 6}}}
}

test plain-when-1 {a when group takes its own state, not the slowest} {
    set per_arc [dict create \
        B1_Y_neg_A1-0_A2-0 [tables {{100 110}} {{10 10}} {{5 5}} {{1 1}}] \
        B1_Y_neg_A1-0_A2-1 [tables {{900 900}} {{90 90}} {{9 9}} {{9 9}}] \
        B1_Y_neg_A1-1_A2-0 [tables {{800 800}} {{80 80}} {{8 8}} {{8 8}}]]
    set rows [group_rows $a21oi B1-Y@!A1&!A2 {1 2} \
        {cell_rise {100 100} cell_fall {5 5} rise_transition {10 10} fall_transition {1 1}} \
        {cell_rise {100 100} cell_fall {5 5} rise_transition {10 10} fall_transition {1 1}}]
    dict get [jetcor::plain::medians [jetcor::plain::errors [reference when.csv $rows] [dict create $a21oi $line2] \
        [dict create $a21oi $per_arc]]] cell_rise
} {points 2 plain_pct 5.00 ours_pct 0.00}

test plain-when-2 {a group whose state has no plain run fails} -body {
    jetcor::plain::group_tables a21oi_1 B1 Y negative_unate "!A1&!A2" [dict create B1_Y_neg_A1-0_A2-1 {}]
} -returnCodes error -result {a21oi_1: no plain run of the arc B1_Y_neg_A1-0_A2-0}

# THE REFERENCE AGAINST THE GRID

test plain-index-1 {a reference index past the grid fails} -body {
    set rows [lreplace $odd_rows 2 2 [lreplace [lindex $odd_rows 2] 3 3 "0 3"]]
    jetcor::plain::errors [reference past.csv $rows] [dict create $inv $line3] $odd_results
} -returnCodes error -match glob -result {*line 4: index '0 3' is not a point of the 1 x 3 grid of sky130_fd_sc_hd__inv_1}

test plain-index-7 {a reference slew index just past the grid fails} -body {
    set rows [lreplace $odd_rows 2 2 [lreplace [lindex $odd_rows 2] 3 3 "1 2"]]
    jetcor::plain::errors [reference slew_past.csv $rows] [dict create $inv $line3] $odd_results
} -returnCodes error -match glob -result {*line 4: index '1 2' is not a point of the 1 x 3 grid of sky130_fd_sc_hd__inv_1}

test plain-index-2 {a reference table that leaves out a point of the grid fails} -body {
    jetcor::plain::errors [reference short.csv [lreplace $odd_rows 2 2]] [dict create $inv $line3] $odd_results
} -returnCodes error -result {reference table cell_rise of sky130_fd_sc_hd__inv_1 from A covers 2 of the 3 points of its grid}

test plain-index-3 {a reference table on a grid of another shape fails} -body {
    jetcor::plain::errors [reference shape.csv $odd_rows] [dict create $inv $square] $odd_results
} -returnCodes error -match glob -result {*index '0 2' is not a point of the 2 x 2 grid of sky130_fd_sc_hd__inv_1}

test plain-index-4 {a point given twice for one timing group fails} -body {
    set twice [liberty twice.lib {sky130_fd_sc_hd__inv_1 Y {{A negative_unate} {A negative_unate}}}]
    jetcor::plain::errors [reference twice.csv [concat $odd_rows $odd_rows] $twice] [dict create $inv $line3] $odd_results
} -returnCodes error -match glob -result {*point 0 0 of sky130_fd_sc_hd__inv_1 cell_rise is given twice for one timing group}

test plain-index-5 {a garbled index fails} -body {
    set rows [lreplace $odd_rows 0 0 [lreplace [lindex $odd_rows 0] 3 3 "0-0"]]
    jetcor::plain::errors [reference garbled_index.csv $rows] [dict create $inv $line3] $odd_results
} -returnCodes error -match glob -result {*line 2: index '0-0' is not a point*}

test plain-index-6 {a cell with no plain run fails} -body {
    jetcor::plain::errors [reference none.csv $odd_rows] [dict create $inv $line3] {}
} -returnCodes error -match glob -result {*no plain run of sky130_fd_sc_hd__inv_1}

# Our Liberty of the test cases has small_inv on slews 10, 40, 160 ps and loads 0.5, 8 fF
proc kit_header {slews loads} {
    return [dict create units {time_unit {ps 1.0} capacitive_load_unit {fF 1.0}} \
        cells [dict create small_inv [dict create index_1 $slews index_2 $loads]]]
}

test plain-grid-1 {the written grid holds the kit grid} {
    jetcor::plain::written_grids [file join $cases libhead_small.lib] [kit_header {10 160} {0.5 8}] small_inv
} {small_inv {slew_ps {10 40 160} load_fF {0.5 8}}}

test plain-grid-2 {a kit slew that the written grid lacks fails} -body {
    jetcor::plain::written_grids [file join $cases libhead_small.lib] [kit_header {10 80} {0.5 8}] small_inv
} -returnCodes error -match glob -result {*the grid of small_inv lacks the kit's slew_ps 80}

test plain-grid-3 {a kit load that the written grid lacks fails} -body {
    jetcor::plain::written_grids [file join $cases libhead_small.lib] [kit_header {10 40} {0.5 8.01}] small_inv
} -returnCodes error -match glob -result {*the grid of small_inv lacks the kit's load_fF 8.01}

# MEASURED TABLES

set measured {
    {slew_ps 100 load_fF 1 input_edge fall output_edge rise delay_ps 11 transition_ps 21}
    {slew_ps 100 load_fF 1 input_edge rise output_edge fall delay_ps 12 transition_ps 22}
    {slew_ps 100 load_fF 2 input_edge fall output_edge rise delay_ps 13 transition_ps 23}
    {slew_ps 100 load_fF 2 input_edge rise output_edge fall delay_ps 14 transition_ps 24}
}

test plain-tables-1 {an arc's rows become tables by edge and quantity} {
    jetcor::plain::arc_tables $line2 $measured
} {rise {delay_ps {{11 13}} transition_ps {{21 23}}} fall {delay_ps {{12 14}} transition_ps {{22 24}}}}

test plain-tables-2 {a grid point with no row fails} -body {
    jetcor::plain::arc_tables $line2 [lrange $measured 0 2]
} -returnCodes error -result {no fall delay_ps measured at 100 ps and 2 fF}

test plain-tables-3 {a point measured twice fails} -body {
    jetcor::plain::arc_tables $line2 [concat $measured [lrange $measured 0 0]]
} -returnCodes error -result {rise edge measured twice at 100 ps and 1 fF}

test plain-session-1 {an arc with no session fails} -body {
    jetcor::plain::cell_results ff_n40C_1v95 $inv $line2
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 A_Y_neg at ff_n40C_1v95: no plain session has run}

test plain-session-2 {an arc whose session failed fails with its reason} -body {
    set folder [jetcor::plain::run_folder ff_n40C_1v95 $inv A_Y_neg]
    file mkdir $folder
    set channel [open [file join $folder plain.status] w]
    puts $channel "failed: no measurement after 2 sessions"
    close $channel
    jetcor::plain::cell_results ff_n40C_1v95 $inv $line2
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 A_Y_neg at ff_n40C_1v95: failed: no measurement after 2 sessions}

# PROBE

test plain-probe-1 {the probe is the kit grid's fourth slew and load, found in the written grid by value} {
    set header [dict create units {time_unit {ps 1.0} capacitive_load_unit {fF 1.0}} \
        cells [dict create $inv {index_1 {1 2 3 4} index_2 {10 20 30 40}}]]
    set grid {slew_ps {1 2 2.5 3 4} load_fF {10 15 20 30 40}}
    set rows {}
    for {set i 0} {$i < 5} {incr i} {
        lappend rows [lmap j {0 1 2 3 4} {expr {100 * $i + $j}}]
    }
    set results [dict create $inv [dict create A_Y_neg [tables $rows [lmap row $rows {lmap value $row {expr {$value + 1000}}}] $rows $rows]]]
    set probe [jetcor::plain::probe_values $header [dict create $inv $grid] $results]
    dict filter $probe key index slew_ps load_fF delay_ps transition_ps input_edge
} {input_edge fall slew_ps 4 load_fF 40 index {4 4} delay_ps 404.0000 transition_ps 1404.0000}

# STUDY FILE

proc study_content {} {
    set content [dict create kit sky130A run {make plain at 0000000, 1 s on 8 cores, 2026-12-21, JOBS=4}]
    foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            dict set content $corner $table [dict create points 3 plain_pct 1.50 ours_pct 2.50]
        }
        dict set content $corner kit_median [dict create points 12 plain_pct 13.05 ours_pct 2.50]
    }
    dict set content probe [dict create corner ff_n40C_1v95 cell sky130_fd_sc_hd__inv_1 related A output Y \
        input_edge fall output_edge rise slew_ps 122.474 load_fF 10.8888 index {4 6} delay_ps 100.0 transition_ps 50.0]
    return $content
}

proc study {name content {first ""}} {
    set path [file join $::work $name]
    jetcor::write_generated $path [expr {$first eq "" ? $jetcor::plain::generator : $first}] $content ""
    return $path
}

test plain-study-1 {a study written by the summary's writer reads back} {
    set study [jetcor::plain::read_study [study good.txt [study_content]]]
    list [dict get $study ff_n40C_1v95 cell_rise] [dict get $study probe delay_ps]
} {{points 3 plain_pct 1.50 ours_pct 2.50} 100.0}

test plain-study-2 {a missing study fails} -body {
    jetcor::plain::read_study [file join $work nothing.txt]
} -returnCodes error -match glob -result {plain study (run make plain) *nothing.txt does not exist}

test plain-study-3 {a study whose first line is not make plain's fails} -body {
    jetcor::plain::read_study [study hand.txt [study_content] "Written by hand"]
} -returnCodes error -match glob -result {*hand.txt: the first line is not make plain's}

test plain-study-4 {a garbled median fails} -body {
    set content [study_content]
    dict set content ss_100C_1v60 cell_fall plain_pct n/a
    jetcor::plain::read_study [study garbled.txt $content]
} -returnCodes error -match glob -result {*plain_pct of cell_fall at ss_100C_1v60 is 'n/a'}

test plain-study-5 {a corner left out fails} -body {
    set content [study_content]
    dict unset content tt_025C_1v80
    jetcor::plain::read_study [study corner.txt $content]
} -returnCodes error -match glob -result {*no points of cell_rise at tt_025C_1v80}

test plain-study-6 {a count of no points fails} -body {
    set content [study_content]
    dict set content ff_n40C_1v95 fall_transition points 0
    jetcor::plain::read_study [study zero.txt $content]
} -returnCodes error -match glob -result {*points of fall_transition at ff_n40C_1v95 is '0'}

test plain-study-9 {a study without its kit median fails} -body {
    set content [study_content]
    dict unset content ff_n40C_1v95 kit_median
    jetcor::plain::read_study [study no_median.txt $content]
} -returnCodes error -match glob -result {*no points of kit_median at ff_n40C_1v95}

test plain-study-7 {a probe without its delay fails} -body {
    set content [study_content]
    dict unset content probe delay_ps
    jetcor::plain::read_study [study probe.txt $content]
} -returnCodes error -match glob -result {*the probe has no delay_ps}

test plain-study-8 {a study that is not a dict fails} -body {
    set path [file join $work unbalanced.txt]
    set channel [open $path w]
    puts $channel "# $jetcor::plain::generator"
    puts $channel "kit sky130A run"
    close $channel
    jetcor::plain::read_study $path
} -returnCodes error -match glob -result {*unbalanced.txt: not a study file}

# REPORT

set study [jetcor::plain::read_study [study report.txt [study_content]]]
set report_errors {cell_rise {2.5 0 5} cell_fall {2.5 2.5 9} rise_transition {1 2.5 3} fall_transition {2.5 2.5 2.5}}

test plain-report-1 {a kit whose netlist is its own has no plain columns} {
    list [jetcor::plain::report_header {}] [jetcor::plain::report_cells {} tt_025C_1v80 $report_errors 2.5] [jetcor::plain::report_lines {}]
} {{} {} {}}

test plain-report-2 {plain cells where the study's counts and ours medians are the report's} {
    list [jetcor::plain::report_header $study] [jetcor::plain::report_cells $study tt_025C_1v80 $report_errors 2.5]
} {{{plain kit median} {plain cell_rise} {plain cell_fall} {plain rise_transition} {plain fall_transition}} {13.05% +1.5% +1.5% +1.5% +1.5%}}

test plain-report-3 {ours median 0.005 off the study's rounding passes, 0.006 off fails} {
    set results {}
    foreach median {2.505 2.506} {
        lappend results [catch {jetcor::plain::report_cells $study tt_025C_1v80 [dict replace $report_errors cell_rise [list 0 $median 5]] 2.5}]
    }
    set results
} {0 1}

test plain-report-4 {a study of another count of points fails} -body {
    jetcor::plain::report_cells $study ss_100C_1v60 [dict replace $report_errors cell_fall {2.5 2.5} rise_transition {1 2.5 3 2.5}] 2.5
} -returnCodes error -match glob -result {the plain study's cell_fall at ss_100C_1v60 has 3 points*the reference tables give 2*}

test plain-report-5 {a kit median of signoff's 0.006 off the study's ours fails} -body {
    jetcor::plain::report_cells $study ff_n40C_1v95 $report_errors 2.506
} -returnCodes error -match glob -result {the plain study's kit median at ff_n40C_1v95 has 12 points and ours at 2.50%*give 12 and 2.51%*}

# CHECK

proc check_log {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test plain-check-1 {the check's line gives delay and slew in ps, slew by the derate} {
    jetcor::plain::check_parse [check_log good.out "Circuit: check\ndelay = 1.3e-10\nPLAIN CHECK delay=1.32e-10 edge=5.0e-11"] 0.5
} {delay_ps 132.0 transition_ps 100.0}

foreach {name text message} {
    none "Circuit: check\nError: measure delay failed" {*0 check lines, not one}
    twice "PLAIN CHECK delay=1e-10 edge=1e-11\nPLAIN CHECK delay=1e-10 edge=1e-11" {*2 check lines, not one}
    failed "PLAIN CHECK delay=failed edge=1e-11" {*garbled check line 'PLAIN CHECK delay=failed edge=1e-11'}
    cut "PLAIN CHECK delay=1e-10" {*garbled check line*}
    zero "PLAIN CHECK delay=1e-10 edge=0" {*output slew 0 is not positive}
} {
    test plain-check-garbled-$name "check output that is $name fails" -body [list \
        jetcor::plain::check_parse [check_log $name.out $text] 1.0] -returnCodes error -match glob -result $message
}

test plain-check-2 {a missing check output fails} -body {
    jetcor::plain::check_parse [file join $work no_check.out] 1.0
} -returnCodes error -match glob -result {check output *no_check.out does not exist}

# The bound is 1% of the study's figure: 100.99 and 99.01 lie inside, 101.01 and 98.99 past
test plain-check-3 {the check's bound, just inside and just past on both sides} {
    set probe {delay_ps 100.0 transition_ps 50.0}
    lmap delay {100.99 99.01 101.01 98.99} {
        lindex [jetcor::plain::check_verdict [dict create delay_ps $delay transition_ps 50.0] $probe] 0
    }
} {1 1 0 0}

test plain-check-4 {a slew past the bound fails the check whatever the delay} {
    set verdict [jetcor::plain::check_verdict {delay_ps 100.0 transition_ps 50.51} {delay_ps 100.0 transition_ps 50.0}]
    list [lindex $verdict 0] [lindex $verdict 1 1]
} {0 {transition 50.510 ps against the study's 50.000 ps, +1.020%, past the 1.0% bound}}

# Thresholds unlike the kit's: input 60% falling, output 45% rising, slews 30 to 70% falling and
# 10 to 90% rising, derate 0.5. A 100 ps slew is then a 125 ps ramp, which starts at 20 ps.
test plain-check-5 {the check's deck takes its ramp and thresholds from the header} {
    set header [dict create slew_derate_from_library 0.5 thresholds {
        input_threshold_pct_fall 60 output_threshold_pct_rise 45
        slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 70
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90}]
    set probe {corner ff_n40C_1v95 cell sky130_fd_sc_hd__inv_1 related A output Y input_edge fall output_edge rise
        slew_ps 100 load_fF 10 delay_ps 50 transition_ps 40}
    set folder [file join $work deck]
    file mkdir $folder
    set text [jetcor::read_text [jetcor::plain::check_deck $folder $header $probe [file join $folder cell.spice]] deck]
    lsearch -all -inline -regexp [split $text \n] {^(Vin|Cload|meas|VVP)}
} {{VVPB VPB 0 1.95} {VVPWR VPWR 0 1.95} {Vin A 0 PWL(0 1.95 2.000000e-11 1.95 1.450000e-10 0)} {Cload Y 0 1.000000e-14} {meas tran delay trig v(A) val=1.17 fall=1 targ v(Y) val=0.8775 rise=1} {meas tran edge trig v(Y) val=0.195 rise=1 targ v(Y) val=1.755 rise=1}}

# FAULT DRAW SURVIVORS

# The ramp of plain-check-5 ends at 145 ps, and the window runs on for five times delay and slew
# and 100 ps more
test plain-check-6 {the check's window grows with the probe's delay and slew} {
    set header [dict create slew_derate_from_library 0.5 thresholds {
        input_threshold_pct_fall 60 output_threshold_pct_rise 45
        slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 70
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90}]
    set folder [file join $work window]
    file mkdir $folder
    lmap delay {50 150} {
        set probe [dict create corner ff_n40C_1v95 cell sky130_fd_sc_hd__inv_1 related A output Y input_edge fall output_edge rise \
            slew_ps 100 load_fF 10 delay_ps $delay transition_ps 40]
        set text [jetcor::read_text [jetcor::plain::check_deck $folder $header $probe [file join $folder cell.spice]] deck]
        lsearch -inline -regexp [split $text \n] {^tran }
    }
} {{tran 4.000000e-13 6.950000e-10 0 8.000000e-13} {tran 4.000000e-13 1.195000e-09 0 8.000000e-13}}

cleanupTests
