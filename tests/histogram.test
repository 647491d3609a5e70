package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]
set work [file join $root build test histogram]
file delete -force $work
file mkdir $work

set kit_edges {-50 -25 -10 -5 0 5 10 25 50}

# Liberty of cells given as name, output pin and timing groups of related pin, sense and condition
proc liberty {path cells} {
    lappend lines "library (\"jetcor_test\") \{"
    foreach {cell output groups} $cells {
        lappend lines "    cell (\"$cell\") \{"
        lappend lines "        pin (\"$output\") \{"
        lappend lines "            direction : output;"
        foreach group $groups {
            lassign $group related sense when
            lappend lines "            timing () \{"
            lappend lines "                related_pin : \"$related\";"
            lappend lines "                timing_sense : $sense;"
            lappend lines "                timing_type : combinational;"
            if {$when ne ""} {
                lappend lines "                when : \"$when\";"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
        lappend lines "    \}"
    }
    lappend lines "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set small_liberty [liberty [file join $work small.lib] {
    sky130_fd_sc_hd__inv_1 Y {{A negative_unate}}
    sky130_fd_sc_hd__nand2_1 Y {{A negative_unate} {B negative_unate}}
    sky130_fd_sc_hd__buf_1 X {{A positive_unate}}
}]

proc reference {name} {
    set senses [jetcor::histogram::liberty_senses $::small_liberty]
    return [jetcor::histogram::reference_errors [file join $::cases $name] sky130A $senses]
}

# BINS

test histogram-1 {a value on an inner edge counts in the bin above it} {
    jetcor::histogram::counts {-5 0 5} {0}
} {0 0 1 0}

test histogram-2 {a value on the lowest edge counts in the first bin, not the underflow} {
    jetcor::histogram::counts {-5 0 5} {-5}
} {0 1 0 0}

test histogram-3 {a value on the highest edge is an overflow} {
    jetcor::histogram::counts {-5 0 5} {5}
} {0 0 0 1}

test histogram-4 {values just past the outermost edges are underflow and overflow} {
    jetcor::histogram::counts {-5 0 5} {-5.000001 5.000001 -4.999999 4.999999}
} {1 1 1 1}

test histogram-5 {a non-number value fails} -body {
    jetcor::histogram::counts {-5 0 5} {1 2.5% 3}
} -returnCodes error -result {histogram value '2.5%' is not a number}

test histogram-6 {a value that is not a number in floating point fails} -body {
    jetcor::histogram::counts {-5 0 5} {NaN}
} -returnCodes error -result {histogram value 'NaN' is not a number}

# Tcl reads Inf as a double, and only abs(value) < Inf keeps it out of the overflow bin
test histogram-6a {an infinite value fails, of either sign} -body {
    lmap value {Inf -Inf} {
        list [catch {jetcor::histogram::counts {-5 0 5} [list 1 $value]} message] $message
    }
} -result {{1 {histogram value 'Inf' is not a number}} {1 {histogram value '-Inf' is not a number}}}

test histogram-6b {an infinite bin edge fails} -body {
    jetcor::histogram::counts {-5 0 Inf} {1}
} -returnCodes error -result {bin edge 'Inf' is not a number}

test histogram-7 {unsorted edges fail} -body {
    jetcor::histogram::counts {-5 5 0} {1}
} -returnCodes error -result {bin edges must rise strictly, '5' is followed by '0'}

test histogram-8 {a repeated edge fails} -body {
    jetcor::histogram::counts {-5 0 0 5} {1}
} -returnCodes error -result {bin edges must rise strictly, '0' is followed by '0'}

test histogram-9 {a single edge fails} -body {
    jetcor::histogram::counts {0} {1}
} -returnCodes error -result {histogram needs at least two bin edges, got '0'}

test histogram-10 {no values give zero in every bin} {
    jetcor::histogram::counts {-5 0 5} {}
} {0 0 0 0}

test histogram-11 {labels name the underflow, each bin with its lower edge inside, and the overflow} {
    jetcor::histogram::bin_labels {-5 0 5}
} {{below -5%} {[-5%, 0%)} {[0%, 5%)} {5% and above}}

test histogram-11a {a share of the bound takes 5% above 40 ps and 2 ps below, signed, by hand} {
    # 110 against 100 ps: 10 ps over a bound of 5 ps; 1 against 3 ps: 2 ps under a bound of 2 ps
    list [jetcor::histogram::share 110 100] [jetcor::histogram::share 1 3]
} {2.0 -1.0}

test histogram-11b {labels of shares carry no percent sign} {
    jetcor::histogram::bin_labels {-1 0 1} ""
} {{below -1} {[-1, 0)} {[0, 1)} {1 and above}}

test histogram-11c {a share against a run of 0 ps fails} -body {
    jetcor::histogram::share 1 0
} -returnCodes error -result {error of 1 against a reference of 0}

# (A) OUR TABLES AGAINST THE KIT'S

# histogram_reference.csv holds 14 rows, every error a whole percent (own - kit over kit of 100 or
# 50 ps). The stacked falls are rows 9 (+6%), 10 (-5%, on the edge), 12 (+1%) and 14 (-4%).
# Rows 10 and 14 lie in [-5%, 0%).
test histogram-12 {one bin counted by hand: stacked, output fall, from -5% to 0%} {
    set groups [jetcor::histogram::groups [reference histogram_reference.csv]]
    lindex [jetcor::histogram::counts $kit_edges [dict get $groups "stacked, fall"]] 4
} 2

# Inverter rises are rows 1 (-3%), 2 (+4%) and 5 (+4%); stacked rises are rows 7 (-2%), 8 (0%, on
# the edge), 11 (-30%) and 13 (-2%)
test histogram-13 {whole columns counted by hand} {
    set groups [jetcor::histogram::groups [reference histogram_reference.csv]]
    list [jetcor::histogram::counts $kit_edges [dict get $groups "inverting single stage, rise"]] \
        [jetcor::histogram::counts $kit_edges [dict get $groups "stacked, rise"]]
} {{0 0 0 0 1 2 0 0 0 0} {0 1 0 0 2 1 0 0 0 0}}

test histogram-14 {the Markdown table has a row per bin, a column per group and the totals} {
    set groups [jetcor::histogram::groups [reference histogram_reference.csv]]
    set lines [jetcor::histogram::table $kit_edges $groups]
    list [llength $lines] [lindex $lines 0] [lindex $lines 6] [lindex $lines end]
} [list 13 \
    {| error | inverting single stage, rise | inverting single stage, fall | stacked, rise | stacked, fall | two-stage positive, rise | two-stage positive, fall | other sense, rise | other sense, fall |} \
    {| [-5%, 0%) | 1 | 1 | 2 | 2 | 0 | 0 | 0 | 0 |} \
    {| total | 3 | 3 | 4 | 4 | 0 | 0 | 0 | 0 |}]

test histogram-14a {the separator has one cell per header cell} {
    lrange [jetcor::histogram::table {0 1} {early {0.5} late {}}] 0 1
} {{| error | early | late |} |---|---|---|}

test histogram-15 {a non-number in own_ps fails, naming the line} -body {
    reference histogram_not_number.csv
} -returnCodes error -match glob -result {*histogram_not_number.csv line 3: own_ps '1O4'*}

test histogram-16 {a row with a column missing fails} -body {
    reference histogram_missing_column.csv
} -returnCodes error -match glob -result {*histogram_missing_column.csv line 3: expected 7 fields}

test histogram-17 {a row of a cell with no arc class fails} -body {
    reference histogram_unclassified.csv
} -returnCodes error -match glob -result {*histogram_unclassified.csv line 3: no arc class for buf_1 from A, positive_unate}

test histogram-18 {a row of a cell that our Liberty lacks fails} -body {
    set senses [jetcor::histogram::liberty_senses [liberty [file join $work inv_only.lib] {
        sky130_fd_sc_hd__inv_1 Y {{A negative_unate}}
    }]]
    jetcor::histogram::reference_errors [file join $cases histogram_reference.csv] sky130A $senses
} -returnCodes error -match glob -result {*line 8: our Liberty has no timing group number 1 of sky130_fd_sc_hd__nand2_1 from A to Y}

test histogram-19 {a missing reference file fails} -body {
    reference histogram_none.csv
} -returnCodes error -match glob -result {*does not exist}

# The same xor2 point twice, 134.42 ps against 126.078 ps first and 36 ps against 40 ps second: the
# first belongs to the pin's first timing group, whichever sense that group has
foreach {order groups classes} {
    positive {{A positive_unate} {A negative_unate}} {{two-stage positive} {other sense}}
    negative {{A negative_unate} {A positive_unate}} {{other sense} {two-stage positive}}
} {
    test histogram-20-$order "xor2 senses by order of the timing groups, $order group first" {
        set path [liberty [file join $work xor2_$order.lib] [list sky130_fd_sc_hd__xor2_1 X $groups]]
        set records [jetcor::histogram::reference_errors [file join $cases histogram_xor2.csv] sky130A \
            [jetcor::histogram::liberty_senses $path]]
        lmap record $records {list [dict get $record class] [format %.2f [dict get $record error_pct]]}
    } [list [list [lindex $classes 0] 6.62] [list [lindex $classes 1] -10.00]]
}

test histogram-21 {a third appearance of a point whose pin has two groups fails} -body {
    set path [liberty [file join $work xor2_one.lib] {sky130_fd_sc_hd__xor2_1 X {{A positive_unate}}}]
    jetcor::histogram::reference_errors [file join $cases histogram_xor2.csv] sky130A [jetcor::histogram::liberty_senses $path]
} -returnCodes error -match glob -result {*line 3: our Liberty has no timing group number 2 of sky130_fd_sc_hd__xor2_1 from A to X}

test histogram-22 {conditional groups are told apart by their condition} {
    set path [liberty [file join $work mux2.lib] {
        sky130_fd_sc_hd__mux2_1 X {{A0 positive_unate} {A0 positive_unate !S&!A1} {S positive_unate} {S negative_unate}}
    }]
    dict get [jetcor::histogram::liberty_senses $path] {sky130_fd_sc_hd__mux2_1 X A0 !S&!A1}
} positive_unate

# CLASSES

test histogram-23 {arc classes of mux2_1 and xor2_1 by pin and sense} {
    list [jetcor::histogram::arc_class mux2_1 A0 positive_unate] [jetcor::histogram::arc_class mux2_1 S positive_unate] \
        [jetcor::histogram::arc_class mux2_1 S negative_unate] [jetcor::histogram::arc_class xor2_1 B negative_unate] \
        [jetcor::histogram::arc_class a21oi_1 B1 negative_unate]
} {{two-stage positive} {other sense} {other sense} {other sense} stacked}

test histogram-24 {an unknown sense fails} -body {
    jetcor::histogram::arc_class xor2_1 A non_unate
} -returnCodes error -result {no arc class for sense 'non_unate' of xor2_1 from A}

# (B) HELD-OUT POINTS

test histogram-25 {held-out records of the hand inverter, both edges and quantities} {
    set model [jetcor::model::read [file join $cases hand.le]]
    lsort [lmap record [jetcor::histogram::heldout_errors $model table] {
        list [dict get $record class] [dict get $record edge] [dict get $record quantity] [dict get $record corner]
    }]
} {{{inverting single stage} fall delay tt_025C_1v80} {{inverting single stage} fall transition tt_025C_1v80} {{inverting single stage} rise delay tt_025C_1v80} {{inverting single stage} rise transition tt_025C_1v80}}

# (C) SIGNOFF'S ARCS ITEMS

# The capacitance item is left out; mux2 A0 at ss has runs of 90, 100 and 95 ps, so its 97 ps is
# held to 100 ps
test histogram-26 {signoff's items by corner, class, edge and slowest run} {
    lmap record [jetcor::histogram::signoff_errors [file join $cases report_arcs.json] sky130A] {
        list [dict get $record corner] [dict get $record class] [dict get $record edge] [dict get $record states] \
            [format %.1f [dict get $record error_pct]]
    }
} {{tt_025C_1v80 {inverting single stage} fall 1 -1.0} {tt_025C_1v80 {other sense} rise 1 2.0} {ss_100C_1v60 {two-stage positive} rise 3 -3.0} {ss_100C_1v60 {two-stage positive} fall 1 0.0}}

test histogram-27 {a report without the arcs section fails} -body {
    jetcor::histogram::signoff_errors [file join $cases report_no_arcs.json] sky130A
} -returnCodes error -match glob -result {*report_no_arcs.json: signoff's report has no arcs items*}

test histogram-28 {a delay item without table_ps fails} -body {
    jetcor::histogram::signoff_errors [file join $cases report_no_table.json] sky130A
} -returnCodes error -match glob -result {*delay item 'sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall' has no table_ps or ngspice_ps}

test histogram-29 {an xor2 item without a sense fails} -body {
    jetcor::histogram::signoff_errors [file join $cases report_no_sense.json] sky130A
} -returnCodes error -match glob -result {*gives no sense, and xor2_1 from A has 2}

# DRAWING

test histogram-30 {gnuplot draws a PNG of two panels} -body {
    set groups [jetcor::histogram::groups [reference histogram_reference.csv]]
    set png [jetcor::histogram::plot [file join $work drawing.png] $work [list "(a) kit's tables" $kit_edges $groups % "error, %" "(c) again" {-1 0 1} $groups "" "share of the bound"]]
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    list [file exists [file join $work drawing.gp]] [string range $magic 1 3]
} -result {1 PNG}

test histogram-31 {without gnuplot on PATH the drawing fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work no_tools]
    file mkdir $env(PATH)
    array unset ::auto_execs
} -body {
    jetcor::histogram::plot [file join $work missing.png] $work [list "(a)" $kit_edges [jetcor::histogram::groups {}] % "error, %"]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {gnuplot is not on PATH*}

cleanupTests
