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

cleanupTests
