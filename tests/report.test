package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor report.tcl]
source [file join $root jetcor cli.tcl]

set cases [file join $here cases]
set work [file join $root build test report]
file delete -force $work
file mkdir $work

proc decision_file {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test report-1 {the corner decision file gives each corner's median, bound and library} {
    set path [decision_file good.txt "tt_025C_1v80 7.24 10 written\nss_100C_1v60 12.5 10 left_out"]
    jetcor::report::decisions $path sky130A
} {tt_025C_1v80 {median 7.24 bound 10 library written} ss_100C_1v60 {median 12.5 bound 10 library left_out}}

test report-2 {a corner of another kit fails} -body {
    jetcor::report::decisions [decision_file other.txt "typ_1p20V_25C 3.58 25 written"] sky130A
} -returnCodes error -match glob -result {*line 1: 'typ_1p20V_25C' is not a corner of sky130A}

test report-3 {a library neither written nor left out fails} -body {
    jetcor::report::decisions [decision_file garbled.txt "tt_025C_1v80 7.24 10 written\nss_100C_1v60 12.5 10 dropped"] sky130A
} -returnCodes error -match glob -result {*line 2: garbled decision*}

test report-4 {a corner decided twice fails} -body {
    jetcor::report::decisions [decision_file twice.txt "tt_025C_1v80 7.24 10 written\ntt_025C_1v80 7.24 10 written"] sky130A
} -returnCodes error -match glob -result {*line 2: corner tt_025C_1v80 is decided twice}

test report-5 {a missing decision file fails} -body {
    jetcor::report::decisions [file join $work none.txt] sky130A
} -returnCodes error -match glob -result {report input * does not exist}

# At ss, mux2 A0 ran 90, 100 and 95 ps under its side states and the 97 ps table is held to 100 ps
test report-6 {the worst signoff item of one side state and of several, per corner} {
    set records [jetcor::histogram::signoff_errors [file join $cases report_arcs.json] sky130A]
    list [lindex [jetcor::report::worst_arc $records tt_025C_1v80 0] 1] \
        [format %.2f [lindex [jetcor::report::worst_arc $records ss_100C_1v60 1] 0]]
} {sky130_fd_sc_hd__xor2_1/tt_025C_1v80/delay/A-X~neg/rise/between -3.00}

test report-7 {a corner without items of several side states fails} -body {
    set records [jetcor::histogram::signoff_errors [file join $cases report_arcs.json] sky130A]
    jetcor::report::worst_arc $records tt_025C_1v80 1
} -returnCodes error -result {signoff's report has no simulated arc item at tt_025C_1v80}

test report-steps-1 {step times are read in order, and a missing file gives none} -body {
    set path [file join $::root build test steps.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "tests 120\nsample 300"
    close $channel
    list [jetcor::report::step_times $path] [jetcor::report::step_times [file join $::root build test none.txt]]
} -result {{tests 120 sample 300} {}}

test report-steps-2 {a garbled step time fails} -body {
    set path [file join $::root build test steps.txt]
    set channel [open $path w]
    puts $channel "tests 2m"
    close $channel
    jetcor::report::step_times $path
} -returnCodes error -match glob -result {*garbled step time 'tests 2m'}

# MARKDOWN TABLES

# Columns of each line, as a markdown reader splits it
proc table_columns {lines} {
    lsort -unique [lmap line $lines {expr {[llength [split $line |]] - 2}}]
}

test report-table-1 {a table of one column keeps one column on every line} -body {
    set lines [jetcor::report::markdown_table {seconds} {{45} {680}}]
    list [table_columns $lines] [llength $lines]
} -result {1 4}

test report-table-2 {the steps table has as many columns on every line as its header} -body {
    set lines [jetcor::report::markdown_table {tests sample paths sum} {{45 680 165 890}}]
    list [table_columns $lines] [join $lines \n]
} -result {4 {| tests | sample | paths | sum |
|---|---|---|---|
| 45 | 680 | 165 | 890 |}}

test report-table-3 {a row short of a cell fails} -body {
    jetcor::report::markdown_table {tests sample sum} {{45 680 725} {45 680}}
} -returnCodes error -result {markdown table row has 2 cells, its header 3: '45 | 680'}

test report-table-4 {a row of one cell too many fails} -body {
    jetcor::report::markdown_table {seconds} {{45 680}}
} -returnCodes error -result {markdown table row has 2 cells, its header 1: '45 | 680'}

# LEGEND

# The legend's formula with numbers put in for ours and kit, in percent as histogram (a) bins it
proc legend_pct {ours kit} {
    expr "100.0 * ([string map [list ours $ours kit $kit] $jetcor::report::kit_error])"
}

test report-legend-1 {the legend of histogram (a) gives what error_pct computes, above and below the kit} -body {
    lmap {ours kit} {110.0 100.0 90.0 100.0} {
        list [format %.2f [legend_pct $ours $kit]] [format %.2f [jetcor::histogram::error_pct $ours $kit]]
    }
} -result {{10.00 10.00} {-10.00 -10.00}}

# The label of histogram (d) with numbers put in, beside the stage's error_pct read from the body
# of jetcor::cli::paths, so that a change to either formula shows here
proc stage_label_pct {sta ngspice} {
    expr "100.0 * ([string map [list sta $sta ngspice $ngspice] $jetcor::report::stage_error])"
}

proc stage_error_pct {timed delay} {
    if {![regexp {ngspice_ps \$delay error_pct \[expr \{([^\n]*?)\}\]} [info body jetcor::cli::paths] -> formula]} {
        error "jetcor::cli::paths writes no error_pct of a stage"
    }
    expr $formula
}

test report-legend-2 {the label of histogram (d) gives a stage's error_pct, above and below ngspice} -body {
    lmap {sta ngspice} {55.0 50.0 45.0 50.0} {
        list [format %.2f [stage_label_pct $sta $ngspice]] [format %.2f [stage_error_pct $sta $ngspice]]
    }
} -result {{10.00 10.00} {-10.00 -10.00}}

test quoted-1 {result files quoted in order as one block, none is "not run", and a named file that is missing fails} -body {
    file mkdir $work
    foreach {name text} {first.txt "one\ntwo\n" second.txt "three\n"} {
        set channel [open [file join $work $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    list [jetcor::report::quoted_files [list [file join $work first.txt] [file join $work second.txt]]] \
        [jetcor::report::quoted_files {}] [catch {jetcor::report::quoted_files [list [file join $work none.txt]]}]
} -result {{{    one} {    two} {    three}} {{    not run}} 1}

# PULSE SECTION

set pulse_onset {qs_fC 5.0 tolerance_pct 1.0 steps 24 near 0 added 4 intervals 2}
set pulse_charges {100 50 20 10 5}

# A load record: listed upsets down to the last above the onset, the onset bisected to within gap
# of its break, and the charges the method adds above it. The width is 20 ps at the onset and
# rises by slope ps per e-fold of Q over it.
proc pulse_record {load onset slope {gap 0.2} {grid 1}} {
    set listed [lmap charge $::pulse_charges {expr {$charge > $onset ? $charge : [continue]}}]
    set added [lmap charge [jetcor::pulse::added_charges $::pulse_charges $onset $::pulse_onset] {jetcor::strike::number $charge}]
    set pairs [list [list $onset bisection]]
    foreach charge $listed {
        lappend pairs [list $charge listed]
    }
    foreach charge $added {
        lappend pairs [list $charge added]
    }
    set runs [lmap pair [lsort -real -decreasing -index 0 $pairs] {
        lassign $pair charge kind
        dict create charge_fC $charge amplitude_V 1.1 attempts 1 kind $kind \
            width_ps [format %.2f [expr {20 + $slope * log($charge / double($onset))}]] lead_transition_ps 10.0 trail_transition_ps 20.0
    }]
    set steps 7
    return [dict create load_fF $load grid $grid boundary 0 runs $runs \
        break [dict create charge_fC [jetcor::strike::number [expr {$onset - $gap}]] amplitude_V 0.3 attempts 1 kind bisection] \
        bisection [dict create low_fC [lindex $::pulse_charges [llength $listed]] high_fC [lindex $listed end] runs $steps] \
        made [expr {[llength $listed] + 1 + $steps + [llength $added]}]]
}

# A load record where the largest charge does not upset
proc quiet_record {load} {
    dict create load_fF $load grid 1 boundary 0 runs {} break {charge_fC 100 amplitude_V 0.2 attempts 1 kind listed} bisection {} made 1
}

# A small table of sky130A at tt: A=0 upsets at every load with onsets 30.2, 40.1 and 60.2 fC, A=1
# at none. Each point is {entry load charge band width}, judged against the table, and a repair
# round can add the A=0 record of 30 fF with its onset at 55.1 fC.
source [file join $here pulsehand.tcl]
proc pulse_table {type points {repaired 0} {gaps {0.2 0.2 0.2}}} {
    set records [list [pulse_record 10 30.2 100 [lindex $gaps 0]] [pulse_record 20 40.1 120 [lindex $gaps 1]] [pulse_record 40 60.2 150 [lindex $gaps 2]]]
    set repairs {}
    if {$repaired} {
        set records [linsert $records 2 [pulse_record 30 55.1 135 0.2 0]]
        set repairs {{round 1 entry 0 load_fF 30 by load}}
    }
    set upset [dict create bias {A 0} rest 1 net Y diffusion n sensitive 1 loads $records knots {}]
    set quiet [dict create bias {A 1} rest 0 net Y diffusion p sensitive 0 loads [lmap load {10 20 40} {quiet_record $load}] knots {}]
    set table [dict create format jetcor-pulse-8 generator test kit sky130A library sky130_fd_sc_hd corner tt_025C_1v80 \
        cell [jetcor::kit::cell_name sky130A $type] type $type vdd 1.8 temp 25 output Y \
        strike {tau_a_ps 200.0 tau_b_ps 50.0 delay_ps 100.0 step_ps 2.0} edges {} \
        window {window_ps 2000.0 retries 3 return_V 0.01} onset $::pulse_onset \
        heldout {seed 25 count 10 last 0 band 5 bound_pct 5.0 bound_ps 2.0 rounds 2} \
        probe [jetcor::pulseloads::probe_inputs] knot [jetcor::pulseknots::inputs] boundary [jetcor::pulseloads::boundary_inputs] check [jetcor::pulsecharges::inputs] charges_fC $::pulse_charges loads_fF {10 20 40} entries [list $upset $quiet] boundaries {} probes {} knot_loads {} checks {} points {} repairs $repairs cases {} runs {}]
    set table [finished $table]
    dict set table runs [jetcor::pulse::counts $table]
    set judged {}
    foreach point $points {
        lassign $point entry load charge band width
        set point [dict create round 0 entry $entry load_fF $load charge_fC $charge band $band upset [expr {$width > 0}] width_ps $width]
        lappend judged [jetcor::pulsepoints::judge $table $point]
    }
    dict set table points $judged
    return [jetcor::pulsetable::check $type $table]
}

# A width off the small table's lookup of a point by a number of ps
proc lookup_off {entry load charge off {repaired 0}} {
    set table [pulse_table inv_1 {} $repaired]
    set lookup [jetcor::pulsetable::width $table [lindex [dict get $table entries] $entry] $charge $load]
    format %.2f [expr {$lookup + $off}]
}

# Points of a cell that passes: below the onset at 15 fF, 1.5 ps off in the band and 3 ps off above it
set passing_points [list {0 15 33 1 0.0} [list 0 15 38 1 [lookup_off 0 15 38 -1.5]] [list 0 30 80 0 [lookup_off 0 30 80 3]] {1 25 90 0 0.0}]

# Points of a cell left out after a repair: 20 ps and 30 ps off above the band at 25 fF and
# 35 fF, and the repaired load's own point, tabled
set missing_points [list [list 0 25 70 0 [lookup_off 0 25 70 -20 1]] [list 0 35 90 0 [lookup_off 0 35 90 30 1]] {0 30 80 0 1.0}]

test pulse-report-1 {a load's least upsetting charge is its bisected onset, none where nothing upsets, and at most the least listed charge where every one does} {
    set every {load_fF 1 grid 1 boundary 0 runs {{charge_fC 5 width_ps 30 kind listed}} break {} bisection {} made 5}
    list [jetcor::pulsereport::least [pulse_record 10 30.2 100]] [jetcor::pulsereport::least [quiet_record 10]] \
        [jetcor::pulsereport::least $every] [jetcor::pulsereport::bisected $every]
} {{30.2 fC} none {at most 5 fC} {}}

test pulse-report-2 {the least and largest onset of unequal records in both orders, one onset alone, and none} {
    set low [pulse_record 10 30.2 100]
    set high [pulse_record 10 60.2 100]
    list [jetcor::pulsereport::onset_range [list $low $high]] [jetcor::pulsereport::onset_range [list $high $low]] \
        [jetcor::pulsereport::onset_range [list $low [quiet_record 10]]] [jetcor::pulsereport::onset_range [list [quiet_record 10]]]
} {{30.2 to 60.2 fC} {30.2 to 60.2 fC} {30.2 fC} none}

test pulse-report-3 {a cell's onset row: its largest gap from break to onset over its tolerance of 0.25 fC, unequal gaps in both orders} {
    set first [jetcor::pulsereport::onset_row [pulse_table inv_1 {} 0 {0.1 0.24 0.2}]]
    set second [jetcor::pulsereport::onset_row [pulse_table inv_1 {} 0 {0.24 0.1 0.2}]]
    list $first [lindex $second 4]
} {{inv_1 {3 of 6} {30.2 fC at 10 fF} {60.2 fC at 40 fF} 0.96 21 20 0 0 77} 0.96}

test pulse-report-4 {a repaired cell counts its added load and its repair run, and its bias rows the runs made and listed charges skipped} {
    set table [pulse_table nand2_1 {} 1]
    set entry [lindex [dict get $table entries] 0]
    set records [dict get $entry loads]
    set record [lindex $records 1]
    set run [dict create charge_fC 45 amplitude_V 1.1 attempts 1 kind repair width_ps 33.52 lead_transition_ps 10.0 trail_transition_ps 20.0]
    set pairs [lmap item [concat [dict get $record runs] [list $run]] {list [dict get $item charge_fC] $item}]
    dict set record runs [lmap pair [lsort -real -decreasing -index 0 $pairs] {lindex $pair 1}]
    dict incr record made
    lset records 1 $record
    set table [dict replace $table entries [lreplace [dict get $table entries] 0 0 [dict replace $entry loads $records]]]
    dict set table runs [jetcor::pulse::counts $table]
    list [lrange [jetcor::pulsereport::onset_row $table] 1 end] [jetcor::pulsereport::bias_rows $table]
} {{{4 of 7} {30.2 fC at 10 fF} {60.2 fC at 40 fF} 0.80 28 24 1 1 96} {{nand2_1 A=0 1 {Y n (30.2 fC, 60.2 fC)} 63 10} {nand2_1 A=1 0 none 3 12}}}

test pulse-report-5 {a cell that passes: its points counted, the worst named, none left out} {
    set table [pulse_table inv_1 $passing_points]
    set summary [jetcor::pulsereport::point_summary $table]
    list [jetcor::pulsereport::point_rows [list $table] [list $summary]] [jetcor::pulsereport::left_out [list $table] [list $summary]]
} {{{inv_1 4 2 0 4 0 0 {A=0 Y n, 30 fF, 80 fC: ngspice 86.16 ps, lookup 83.16 ps, -3.00 ps (-3.48%)}} {{all cells} 4 2 0 4 0 0 -}} {}}

test pulse-report-6 {a cell with a missed point after a repair, and no point in the onset band, is left out, named with its worst error whichever order its misses take} {
    set table [pulse_table nand2_1 $missing_points 1]
    set summary [jetcor::pulsereport::point_summary $table]
    set swapped [dict replace $table points [lreverse [dict get $table points]]]
    list [lindex [jetcor::pulsereport::point_rows [list $table] [list $summary]] 0] \
        [jetcor::pulsereport::left_out [list $table] [list $summary]] \
        [jetcor::pulsereport::left_out [list $swapped] [list [jetcor::pulsereport::point_summary $swapped]]]
} {{nand2_1 2 0 1 0 2 0 {A=0 Y n, 35 fF, 90 fC: ngspice 111.18 ps, lookup 81.18 ps, -30.00 ps (-26.99%)}} {{- sky130_fd_sc_hd__nand2_1 is left out of every transient analysis: 2 held-out points, fixed cases, checks or probes miss after 1 of 2 repair rounds, the worst A=0 Y n, 35 fF, 90 fC: ngspice 111.18 ps, lookup 81.18 ps, -30.00 ps (-26.99%).}} {{- sky130_fd_sc_hd__nand2_1 is left out of every transient analysis: 2 held-out points, fixed cases, checks or probes miss after 1 of 2 repair rounds, the worst A=0 Y n, 35 fF, 90 fC: ngspice 111.18 ps, lookup 81.18 ps, -30.00 ps (-26.99%).}}}

test pulse-report-7 {a cell with no point in the onset band gives its errors to the columns above the band, and errors on a bin edge fall in the bin above} {
    set table [pulse_table nor3_1 [list [list 0 30 80 0 [lookup_off 0 30 80 -5]] [list 0 30 70 0 [lookup_off 0 30 70 -4.99]] {1 25 90 0 0.0}]]
    set summary [jetcor::pulsereport::point_summary $table]
    list [lindex [jetcor::pulsereport::point_rows [list $table] [list $summary]] 0 2] \
        [jetcor::pulsereport::error_table [jetcor::pulsereport::error_groups [list $summary]]]
} {0 {{| error size, either sign | in ps, in the onset band | in ps, above the band | in %, in the onset band | in %, above the band |} |---|---|---|---|---| {| below 1 | 0 | 1 | 0 | 0 |} {| [1, 2) | 0 | 0 | 0 | 0 |} {| [2, 5) | 0 | 1 | 0 | 0 |} {| [5, 10) | 0 | 1 | 0 | 2 |} {| [10, 25) | 0 | 0 | 0 | 0 |} {| 25 and above | 0 | 0 | 0 | 0 |} {| no width in ngspice | - | - | 0 | 1 |} {| total | 0 | 3 | 0 | 3 |}}}

# A table file of the small table in a models tree, with its text edited where asked
proc pulse_tree {name table {from ""} {to ""}} {
    set models [file join $::work $name]
    file delete -force $models
    set path [jetcor::pulse::table_path $models sky130A tt_025C_1v80 [dict get $table cell]]
    jetcor::pulsetable::write $path $table
    if {$from eq ""} {
        return $models
    }
    set text [jetcor::read_text $path table]
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $models
}

test pulse-report-8 {the tables of a kit read from a models tree; a garbled or truncated held-out point fails} -body {
    set table [pulse_table inv_1 $passing_points]
    set good [pulse_tree report_pulse_good $table]
    set garbled [pulse_tree report_pulse_garbled $table "width_ps 86.16" "width_ps 86.16.4"]
    set truncated [pulse_tree report_pulse_truncated $table " pass 1\}\}" "\}\}"]
    list [llength [jetcor::pulsereport::tables $good sky130A]] \
        [catch {jetcor::pulsereport::tables $garbled sky130A} a] $a [catch {jetcor::pulsereport::tables $truncated sky130A} b] $b
} -match glob -result {1 1 {*held-out point 3: width_ps '86.16.4' is not a number} 1 {*held-out point 4: no 'pass'}}

test pulse-report-9 {a point whose recorded verdict or error the table does not give again fails} -body {
    set table [pulse_table inv_1 $passing_points]
    set points [dict get $table points]
    lset points 2 [dict replace [lindex $points 2] width_ps 99.16]
    jetcor::pulsereport::point_summary [dict replace $table points $points]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 tt_025C_1v80: held-out point 3 has error_ps -3.00, where the table gives -16.00}

test pulse-report-10 {inputs stated alike by every table are given once; a table stating another Q_s fails} -body {
    set first [pulse_table inv_1 $passing_points]
    set second [pulse_table nand2_1 $passing_points]
    set rows [jetcor::pulsereport::input_rows sky130A [jetcor::pulsereport::stated [list $first $second]]]
    set other [dict replace $second onset [dict replace $::pulse_onset qs_fC 10.0]]
    list [lrange $rows 6 end] [catch {jetcor::pulsereport::stated [list $first $other]} message] $message
} -result {{{{Q_s of sky130A (stated, its source in `doc/method.md`)} {5.0 fC}} {{onset tolerance, break to onset} {1.0% of the break or Q_s/20 = 0.25 fC, whichever is smaller, in at most 24 bisection steps}} {{charges added above the onset} {4 geometric in each of the 2 listed intervals above it, the first from the onset to the next listed charge}} {probes {at the geometric middle of each load interval with an onset at both loads, at 0.98, 1.005, 1.02, 1.5, 3 times the threshold read there, within the charge list, in every such interval not yet probed; a load added where one misses, for at most 8 rounds after the grid and after each repair round}} {knots {at shares 0.333 and 0.667 along ln C of each load interval whose two thresholds lie within the list, once the probes settle, each run at 1.001, 1.002, 1.004, 1.01 times the threshold read there, its threshold where the square of the width, linear in Q through its two least upsets, reaches zero. The lookup's threshold between two loads runs through them. A knot more than 0.02% from its reading gets knots at the same shares of the gaps to its nearest record or knot no deeper on either side, down to depth 2. A knot with fewer than two upsets adds its load as a record, with no knots beside it; at most 4 passes}} {{boundary loads} {where one load of an interval upsets within the list and the other does not, the load where the largest listed charge just upsets, bisected on ln C to 1.0% in at most 12 steps, and tabled}} {{held-out points a cell} {10 drawn with seed 25, 0 of them in the last grid load interval, half of each part in the band between two loads' onsets}} {{held-out bound} {the lookup's upset verdict, and its width within 5.0% or 2.0 ps of ngspice's}} {{repair rounds} {at most 2}}} 1 {sky130_fd_sc_hd__nand2_1 states onset {qs_fC 10.0 tolerance_pct 1.0 steps 24 near 0 added 4 intervals 2}, sky130_fd_sc_hd__inv_1 {qs_fC 5.0 tolerance_pct 1.0 steps 24 near 0 added 4 intervals 2}}}

test pulse-report-11 {the section of a kit with a cell left out names it, and one whose cells pass says none is; no table fails} -body {
    set passing [pulse_table inv_1 $passing_points]
    set missing [pulse_table nand2_1 $missing_points 1]
    set lines [jetcor::pulsereport::lines sky130A [list $passing $missing] pulse.png points.png]
    set clean [jetcor::pulsereport::lines sky130A [list $passing] pulse.png points.png]
    list [lsearch -all -inline -glob $lines {- *}] [lindex [lsearch -all -inline -glob $lines {| all cells *}] end] \
        [lsearch -inline -glob $clean {No cell*}] [catch {jetcor::pulsereport::lines sky130A {} pulse.png points.png} message] $message
} -result {{{- sky130_fd_sc_hd__nand2_1 is left out of every transient analysis: 2 held-out points, fixed cases, checks or probes miss after 1 of 2 repair rounds, the worst A=0 Y n, 35 fF, 90 fC: ngspice 111.18 ps, lookup 81.18 ps, -30.00 ps (-26.99%).}} {| all cells | 6 | 2 | 1 | 4 | 2 | 0 | - |} {No cell is left out: every held-out point and fixed case passes.} 1 {no committed pulse table of sky130A at tt_025C_1v80}}

test pulse-report-12 {gnuplot draws the held-out errors and the widths with a mark at each curve's onset} -body {
    set tables [list [pulse_table inv_1 $passing_points] [pulse_table nand2_1 $missing_points 1]]
    set groups [jetcor::pulsereport::error_groups [lmap table $tables {jetcor::pulsereport::point_summary $table}]]
    set points [jetcor::pulsereport::points_plot [file join $work points.png] $work $groups]
    set widths [jetcor::pulsereport::plot [file join $work widths.png] $work $tables]
    list [expr {[file size $points] > 0}] [expr {[file size $widths] > 0}] \
        [string trim [jetcor::read_text [file join $work widths.onsets.dat] marks]]
} -result "1 1 {30.2\t20.00\n\n\n30.2\t20.00}"

test pulse-report-13 {a held-out bound in ps or in percent that is no bin edge fails the plot} -body {
    set groups [jetcor::pulsereport::error_groups [list [jetcor::pulsereport::point_summary [pulse_table inv_1 $passing_points]]]]
    set kept $jetcor::pulsereport::error_edges
    set messages {}
    foreach edges {{1 3 5 10 25} {1 2 4 10 25}} {
        set jetcor::pulsereport::error_edges $edges
        catch {jetcor::pulsereport::points_plot [file join $work edges.png] $work $groups} message
        lappend messages $message
    }
    set jetcor::pulsereport::error_edges $kept
    set messages
} -result {{the error bins {1 3 5 10 25} have no edge at the held-out bound 2.0 ps} {the error bins {1 2 4 10 25} have no edge at the held-out bound 5.0 %}}

cleanupTests
