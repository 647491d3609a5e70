package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] jetcor]
package require jetcor
source [file join [file dirname $here] jetcor cli.tcl]
source [file join $here control.tcl]

set cases [file join $here cases]

proc close_to {value expected tolerance_pct} {
    expr {abs($value - $expected) <= abs($expected) * $tolerance_pct / 100.0}
}

# Rows of a made-up arc: d = tau (p + g h) per output edge, the same at every slew
proc synthetic_rows {tau capacitance loads slews laws} {
    set rows {}
    foreach slew $slews {
        foreach load $loads {
            foreach {input_edge output_edge} {rise fall fall rise} {
                lassign [dict get $laws $output_edge] p g ps qs
                set h [expr {$load / [dict get $capacitance $input_edge]}]
                lappend rows [dict create slew_ps $slew load_fF $load input_edge $input_edge output_edge $output_edge \
                    delay_ps [expr {$tau * ($p + $g * $h) + 0.1 * $slew}] \
                    transition_ps [expr {$tau * ($ps + $qs * $h)}]]
            }
        }
    }
    return $rows
}

# CELL TABLE AND SENSES

test cells-1 {nand2 arcs are negative with the other input at 1} {
    lmap arc [jetcor::cells::arcs nand2_1] {list [dict get $arc related] [dict get $arc sense] [dict get $arc state]}
} {{A negative_unate {B 1}} {B negative_unate {A 1}}}

test cells-2 {xor2 gives both senses on each input} {
    lmap arc [jetcor::cells::arcs xor2_1] {list [dict get $arc related] [dict get $arc sense]}
} {{A positive_unate} {A negative_unate} {B positive_unate} {B negative_unate}}

test cells-3 {a21oi B1 has three side states} {
    llength [lsearch -all -index 1 [lmap arc [jetcor::cells::arcs a21oi_1] {list x [dict get $arc related]}] B1]
} 3

test cells-4 {an unknown cell type fails} -body {
    jetcor::cells::arcs nand9_1
} -returnCodes error -match glob -result {unknown cell type 'nand9_1'*}

test cells-5 {a garbled function fails} -body {
    jetcor::cells::evaluate {A + B} {A 1 B 0}
} -returnCodes error -match glob -result {*cannot read*}

test cells-6 {when and sdf_cond of a side state} {
    list [jetcor::cells::when {A1 1 A2 0}] [jetcor::cells::sdf_cond {A1 1 A2 0}]
} {A1&!A2 {A1 == 1'b1 && A2 == 1'b0}}

# SLOWEST SIDE STATE

test slowest-1 {the slowest of two tables, first one slower at one point} {
    jetcor::liberty::slowest {{{1 5} {3 4}} {{2 4} {3 1}}}
} {{2 5} {3 4}}

test slowest-2 {the same tables in the other order give the same result} {
    jetcor::liberty::slowest {{{2 4} {3 1}} {{1 5} {3 4}}}
} {{2 5} {3 4}}

test slowest-3 {tables of different shapes fail} -body {
    jetcor::liberty::slowest {{{1 2}} {{1 2 3}}}
} -returnCodes error -result {tables of different shapes}

# FIT

test fit-1 {tau, p and g of a hand-made inverter are recovered within 0.1%} -body {
    set capacitance {rise 2.0 fall 2.5}
    set laws {rise {1.5 1.2 1.0 2.0} fall {0.9 0.8 0.7 1.4}}
    set rows [synthetic_rows 10.0 $capacitance {0.5 1 2 4 8 16 32} {10 30 90} $laws]
    set edges [jetcor::fit::arc $rows $capacitance]
    set tau [jetcor::fit::tau $edges]
    set edges [jetcor::fit::edges_in_tau $edges $tau]
    set rise [lindex [dict get $edges rise columns] 0]
    set fall [lindex [dict get $edges fall columns] 0]
    # the fastest column carries 0.1 * 10 ps of slew term, 0.1 in units of tau
    list [close_to $tau 10.0 0.1] \
        [close_to [lindex [dict get $rise delay] end 2] 1.2 0.1] \
        [close_to [lindex [dict get $rise delay] 0 1] 1.6 0.1] \
        [close_to [lindex [dict get $fall delay] end 2] 0.8 0.1] \
        [close_to [lindex [dict get $fall delay] 0 1] 1.0 0.1] \
        [close_to [lindex [dict get $fall transition] 0 2] 1.4 0.1] \
        [llength [dict get $rise delay]]
} -result {1 1 1 1 1 1 1}

test fit-2 {a bent column gets a knot at the bend and holds the tolerance} -body {
    set hs {1 2 3 4 5 6 7}
    set values {10 20 30 40 45 50 55}
    set fitted [jetcor::fit::column $hs $values]
    list [llength [dict get $fitted segments]] [lindex [dict get $fitted segments] 1 0] [expr {[dict get $fitted worst] <= 1.0}]
} -result {2 4 1}

test fit-3 {a straight column keeps one segment} {
    llength [dict get [jetcor::fit::column {1 2 4 8} {3 5 9 17}] segments]
} 1

test fit-4 {a column of one point fails} -body {
    jetcor::fit::column {1} {2}
} -returnCodes error -result {a column needs at least two points}

test fit-5 {tau that is not positive fails} -body {
    jetcor::fit::tau {rise {columns {{delay {{0 1 -1}}}}} fall {columns {{delay {{0 1 -2}}}}}}
} -returnCodes error -match glob -result {tau is not positive*}

test fit-6 {the tolerance is 1% or 0.5 ps, whichever is larger} {
    list [jetcor::fit::tolerance 10.0] [jetcor::fit::tolerance 100.0] [jetcor::fit::tolerance -200.0]
} {0.5 1.0 2.0}

# A zigzag of n points bends at every interior point, so it needs n - 1 segments
proc zigzag {count} {
    set hs {}
    set values {}
    for {set h 1} {$h <= $count} {incr h} {
        lappend hs $h
        lappend values [expr {$h % 2 ? 100.0 : 200.0}]
    }
    return [list $hs $values]
}

test fit-7 {a column that needs exactly the segment limit gets it and holds the tolerance} -body {
    set fitted [jetcor::fit::column {*}[zigzag [expr {$jetcor::fit::max_segments + 1}]]]
    list [expr {[llength [dict get $fitted segments]] == $jetcor::fit::max_segments}] [expr {[dict get $fitted worst] <= 1.0}]
} -result {1 1}

test fit-8 {a column that needs one segment past the limit stops at the limit and misses the tolerance} -body {
    set fitted [jetcor::fit::column {*}[zigzag [expr {$jetcor::fit::max_segments + 2}]]]
    list [expr {[llength [dict get $fitted segments]] == $jetcor::fit::max_segments}] [expr {[dict get $fitted worst] > 1.0}]
} -result {1 1}

# Three points with the middle 0.75 ps off a straight line leave its fit exactly one
# tolerance of 0.5 ps from the middle point
test fit-9 {a column whose one segment misses by exactly the tolerance keeps it, and one just past gets a knot} -body {
    lmap middle {10.75 10.7500001} {
        set fitted [jetcor::fit::column {1 2 3} [list 10 $middle 10]]
        list [llength [dict get $fitted segments]] [expr {[dict get $fitted worst] <= 1.0}]
    }
} -result {{1 1} {2 1}}

# MEASUREMENTS

test measure-1 {a session with a failed meas fails its point, and nothing is defaulted} -body {
    jetcor::measure::parse [file join $cases session_failed_meas.out] \
        {{slew_ps 10 load_fF 1} {slew_ps 10 load_fF 2}} negative_unate 1.8 1.0
} -returnCodes error -match glob -result {*point 1 (rise input, slew 10 ps, load 2 fF): measure 'delay' failed}

test measure-2 {a whole session is read in ps and fF} -body {
    set result [jetcor::measure::parse [file join $cases session_good.out] \
        {{slew_ps 10 load_fF 1}} negative_unate 1.8 1.0]
    list [format %.2f [dict get [lindex [dict get $result rows] 0] delay_ps]] \
        [dict get [lindex [dict get $result rows] 0] output_edge] \
        [format %.4f [dict get $result capacitance rise]]
} -result {13.71 fall 2.4000}

test measure-3 {a missing session output fails} -body {
    jetcor::measure::parse [file join $cases no_such.out] {{slew_ps 10 load_fF 1}} negative_unate 1.8 1.0
} -returnCodes error -match glob -result {*does not exist}

test measure-4 {a missing input charge fails} -body {
    jetcor::measure::parse [file join $cases session_no_charge.out] {{slew_ps 10 load_fF 1}} negative_unate 1.8 1.0
} -returnCodes error -match glob -result {*no input charge for the fall edge}

test measure-5 {a garbled measurement file fails} -body {
    jetcor::measure::read_csv [file join $cases measurements_garbled.csv]
} -returnCodes error -match glob -result {*line 3: 'fast' is not a number}

# WINDOWS OF A POINT

# A sky130 mux2_1 A1 to X session at ss_100C_1v60 with A0 and S at 1, recorded to the end of its
# point 0. The fall delay there is 469 ps against 169 ps for the rise.
set window_point {{slew_ps 10 load_fF 0.5}}

# A session output of the given lines, under the test's build folder
proc session_file {name lines} {
    set folder [file join [file dirname $::here] build test window]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc window_lines {spans} {
    set lines {}
    foreach span $spans {
        lappend lines "WINDOW 0 rise span=$span stop=[expr {$span * 4.5e-10}] final=0"
    }
    lappend lines "POINT 0 rise delay=1.4E-11 edge=8.1E-12" "WINDOW 0 fall span=1 stop=4.5e-10 final=1.8" \
        "POINT 0 fall delay=2.5E-11 edge=2.0E-11"
    return $lines
}

test window-1 {the first session of the deck before runs of one edge failed at point 0, on its fall edge} -body {
    jetcor::measure::parse [file join $cases window_first_session.out] $window_point positive_unate 1.6 1.0 0
} -returnCodes error -match glob -result {*point 0 (fall input, slew 10 ps, load 0.5 fF): measure 'delay' failed}

# Each edge needs the ramp's start, its full ramp and the output's delay and 20 to 80% edge
test window-2 {point 0's first window fell short of its slower edge, and the run three times as long covers both} -body {
    set path [file join $cases window_session.out]
    set rows [dict get [jetcor::measure::parse $path $window_point positive_unate 1.6 1.0 0] rows]
    set windows [jetcor::measure::windows [jetcor::read_text $path "session"] $path]
    set full_ps [expr {10 / 0.6}]
    lmap row $rows {
        set edge [dict get $row input_edge]
        set needed_ps [expr {10 + $full_ps + [dict get $row delay_ps] + [dict get $row transition_ps]}]
        set runs [dict get $windows 0 $edge]
        list $edge [llength $runs] [expr {[lindex $runs 0 1] * 1e12 >= $needed_ps}] [expr {[lindex $runs end 1] * 1e12 >= $needed_ps}]
    }
} -result {{rise 1 1 1} {fall 2 0 1}}

test window-3 {every edge runs again at most three times while its output is short of its far slew threshold} -body {
    set header [jetcor::libhead::read sky130A ss_100C_1v60 sky130_fd_sc_hd__mux2_1]
    set arc [jetcor::cli::find_arc mux2_1 A1_X_pos_A0-1_S-1]
    set folder [file join [file dirname $here] build test deck_windows]
    set deck [jetcor::deck::write_arc $folder sky130A ss_100C_1v60 sky130_fd_sc_hd__mux2_1 $arc $header \
        [file join $cases hand.le] $window_point {}]
    set text [jetcor::read_text $deck "deck"]
    list [regexp -all -line {^repeat 3$} $text] [regexp -all -line {^if final > 1.28$} $text] \
        [regexp -all -line {^if final < 0.32$} $text] [regexp -all -line {^let wider = \$span \* 3$} $text] \
        [regexp -all -line {^let settle = full \+ 4 \* \$estimate \* 1 \* \$span \+ 20e-12$} $text]
} -result {2 1 1 2 2}

test window-4 {three runs of one edge are read, a fourth fails} -body {
    set three [jetcor::measure::windows [join [window_lines {1 3 9}] \n] three]
    list [lmap run [dict get $three 0 rise] {lindex $run 0}] \
        [catch {jetcor::measure::windows [join [window_lines {1 3 9 27}] \n] four} message] $message
} -result {{1 3 9} 1 {four: point 0, rise input, ran more than 3 times}}

test window-5 {a run whose window does not widen by three from the last fails} -body {
    jetcor::measure::windows [join [window_lines {1 2}] \n] spans
} -returnCodes error -result {spans: point 0, rise input, run 2 has a window span of 2, not 3}

test window-6 {a garbled window line fails} -body {
    jetcor::measure::windows "WINDOW 0 rise span=1 stop=4.5e-10 final=high" garbled
} -returnCodes error -result {garbled: point 0, rise input, window: measure 'final' gave 'high', not a number}

test window-7 {a window line without an edge fails} -body {
    jetcor::measure::windows "WINDOW 0 span=1 stop=4.5e-10 final=0" garbled
} -returnCodes error -result {garbled: garbled window line 'WINDOW 0 span=1 stop=4.5e-10 final=0'}

test window-8 {a run without its window line fails} -body {
    set path [session_file no_window.out [lrange [window_lines 1] 1 end]]
    jetcor::measure::parse $path {{slew_ps 10 load_fF 1}} negative_unate 1.8 1.0 0
} -returnCodes error -match glob -result {*point 0 (rise input, slew 10 ps, load 1 fF): no window line}

# SESSIONS RUN TWICE

# The session's ngspice is replaced by a copy of recorded outputs, one a session
proc recorded_sessions {outputs} {
    set ::recorded $outputs
    rename jetcor::deck::run real_deck_run
    proc jetcor::deck::run {kit deck} {
        set log [file join [file dirname $deck] session.out]
        file copy -force [file join $::cases [lindex $::recorded 0]] $log
        set ::recorded [lrange $::recorded 1 end]
        return $log
    }
}

proc real_sessions {} {
    rename jetcor::deck::run {}
    rename real_deck_run jetcor::deck::run
}

proc inverter_session {folder} {
    set header [jetcor::libhead::read sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1]
    set arc [lindex [jetcor::cells::arcs inv_1] 0]
    jetcor::cli::session $folder sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 $arc $header \
        [file join $::cases hand.le] {{slew_ps 10 load_fF 1}} {slew_ps 10 load_fF 1}
}

test session-1 {a failed first session says that it runs again, keeps its output as first.out, and the second passes} -setup {
    recorded_sessions {session_no_charge.out session_good.out}
} -body {
    set folder [file join [file dirname $here] build test session_twice grid]
    file delete -force $folder
    set outcome [lindex [inverter_session $folder] 0]
    list $outcome [file exists [file join $folder first.out]]
} -cleanup {
    real_sessions
} -match glob -result {ok 1} \
    -errorOutput "sky130_fd_sc_hd__inv_1 A_Y_neg at tt_025C_1v80: *session.out: no input charge for the fall edge; running the session again with windows 3 times as long\n"

test session-2 {a second failure says that the arc fails and names both outputs} -setup {
    recorded_sessions {session_no_charge.out session_no_charge.out}
} -body {
    set folder [file join [file dirname $here] build test session_failed grid]
    file delete -force $folder
    inverter_session $folder
} -cleanup {
    real_sessions
} -match glob -result {failed {no measurement after 2 sessions, see */first.out and */session.out}} \
    -errorOutput {*running the session again*the second session failed too, so the arc fails and its cell is left out of tt_025C_1v80*}

test session-3 {a session that passes at once removes an earlier first.out} -setup {
    recorded_sessions {session_good.out}
} -body {
    set folder [file join [file dirname $here] build test session_once grid]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder first.out] w]
    list [lindex [inverter_session $folder] 0] [file exists [file join $folder first.out]]
} -cleanup {
    real_sessions
} -result {ok 0}

test sessions-1 {the count names each session that ran twice} -body {
    set root [file join [file dirname $here] build test sessions]
    file delete -force $root
    foreach {arc stage twice} {A_Y_neg grid 1  A_Y_neg round1 0  B_Y_neg grid 0} {
        set folder [file join $root ihp-sg13g2 typ_1p20V_25C sg13g2_nand2_1 $arc $stage]
        file mkdir $folder
        close [open [file join $folder session.out] w]
        if {$twice} {
            close [open [file join $folder first.out] w]
        }
    }
    file mkdir [file join $root ihp-sg13g2 typ_1p20V_25C sg13g2_inv_1 A_Y_neg grid]
    jetcor::sessions::count_text [jetcor::sessions::count $root {ihp-sg13g2 typ_1p20V_25C} {inv_1 nand2_1}]
} -result "1 of 3 arc sessions ran twice\nihp-sg13g2 typ_1p20V_25C sg13g2_nand2_1 A_Y_neg grid"

test sessions-2 {a count file reads back, and one that names fewer sessions than it counts fails} -body {
    set good [session_file count.txt {{1 of 3 arc sessions ran twice} {sky130A ss_100C_1v60 sky130_fd_sc_hd__mux2_1 S_X_neg_A0-1_A1-0 grid}}]
    set short [session_file short.txt {{2 of 3 arc sessions ran twice} {sky130A ss_100C_1v60 sky130_fd_sc_hd__mux2_1 S_X_neg_A0-1_A1-0 grid}}]
    list [dict get [jetcor::sessions::read_count $good] total] [catch {jetcor::sessions::read_count $short} message] $message
} -match glob -result {3 1 {*short.txt: 2 sessions ran twice, but 1 are named}}

test sessions-3 {a garbled or missing count file fails} -body {
    list [catch {jetcor::sessions::read_count [session_file garbled.txt {{4 of 3 arc sessions ran twice}}]} message] $message \
        [catch {jetcor::sessions::read_count [file join $cases no_such_count.txt]} missing] $missing
} -match glob -result {1 {*garbled session count '4 of 3 arc sessions ran twice'} 1 {session count * does not exist}}

# MODEL FILES

test model-1 {a garbled model file fails} -body {
    jetcor::model::read [file join $cases garbled.le]
} -returnCodes error -match glob -result {*garbled.le: *}

test model-2 {a model with a missing key fails} -body {
    jetcor::model::read [file join $cases no_tau.le]
} -returnCodes error -match glob -result {*no_tau.le: no 'tau_ps'}

test model-3 {a missing model file fails} -body {
    jetcor::model::read [file join $cases none.le]
} -returnCodes error -match glob -result {*does not exist}

# LIBERTY WRITER

test liberty-1 {tau 10 ps, p 2, g 1, C_in 2 fF and 4 fF of load give 40 ps, written as 0.04 ns} -body {
    set model [jetcor::model::read [file join $cases hand.le]]
    set text [jetcor::liberty::library_text test [list $model] "test"]
    regexp {cell_fall \(delay_inv_1\) \{[^\}]*values \("([^"]*)"} $text -> row
    list [lindex [split $row ,] 1] [regexp {fall_capacitance : 0.002;} $text]
} -result {{ 0.04} 1}

test liberty-2 {ps and fF become the kit's ns and pF in one place} {
    set units {time_unit {given 1ns ps 1000.0} capacitive_load_unit {given {1 pf} fF 1000.0}}
    list [jetcor::liberty::convert 40.0 time $units] [jetcor::liberty::convert 2.0 capacitance $units]
} {0.04 0.002}

test liberty-3 {the sense of each timing group comes from the arc code} -body {
    set model [jetcor::model::read [file join $cases hand.le]]
    set text [jetcor::liberty::library_text test [list $model] "test"]
    list [regexp -all {timing_sense : negative_unate;} $text] [regexp -all {related_pin : "A";} $text]
} -result {1 1}

test liberty-5 {xor2 gets one group per related pin and sense, never non_unate} -body {
    set model [jetcor::model::read [file join $cases hand.le]]
    set edges [dict get [lindex [dict get $model arcs] 0] edges]
    dict set model type xor2_1
    dict set model cell sky130_fd_sc_hd__xor2_1
    dict set model capacitance_fF {A {rise 2 fall 2} B {rise 2 fall 2}}
    dict set model arcs [list \
        [dict create related A output X state {B 0} edges $edges] \
        [dict create related A output X state {B 1} edges $edges] \
        [dict create related B output X state {A 0} edges $edges] \
        [dict create related B output X state {A 1} edges $edges]]
    set text [jetcor::liberty::library_text test [list $model] "test"]
    list [regexp -all {timing_sense : positive_unate;} $text] [regexp -all {timing_sense : negative_unate;} $text] \
        [regexp -all {non_unate} $text] [regexp -all {when :} $text]
} -result {2 2 0 0}

test liberty-4 {a fragment that is not a jetcor library fails to merge} -body {
    jetcor::liberty::merge [file join [temporaryDirectory] merged.lib] [list [file join $cases measurements_garbled.csv]]
} -returnCodes error -match glob -result {*is not a one-cell library written by jetcor}

# A has the larger rise capacitance and B the larger fall, so neither can stand in for the other
test liberty-6 {each input pin writes its own rise and fall capacitance and their mean} -body {
    set model [jetcor::model::read [file join $cases hand_nand2.le]]
    set text [jetcor::liberty::library_text test [list $model] "test"]
    set written {}
    foreach pin {A B} {
        set body [lindex [regexp -inline [format {pin \("%s"\) \{[^\}]*\}} $pin] $text] 0]
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            lappend written $pin $attribute [lindex [regexp -inline -line "^ *$attribute : (\\S+);" $body] 1]
        }
    }
    set written
} -result {A capacitance 0.0025 A rise_capacitance 0.003 A fall_capacitance 0.002 B capacitance 0.002 B rise_capacitance 0.0015 B fall_capacitance 0.0025}

# LEAVING A CELL OUT

test fit-left-out {a cell with a failed arc is left out and said so; the rest of the corner is fitted} -setup {
    set work [file join [file dirname $here] build test fit]
    file delete -force $work
    set jetcor::cli::run_root [file join $cases run]
    set jetcor::cli::left_out_root [file join $work left_out]
} -body {
    jetcor::cli::fit sky130A tt_025C_1v80 [file join $work models] sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
    set channel [open [file join $work left_out sky130A tt_025C_1v80.txt]]
    set said [string trim [read $channel]]
    close $channel
    list [file exists [file join $work models sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1.le]] \
        [file exists [file join $work models sky130A tt_025C_1v80 sky130_fd_sc_hd__nand2_1.le]] $said \
        [catch {jetcor::cli::left_out {sky130A tt_025C_1v80}} message] [lindex [split $message \n] 0]
} -cleanup {
    set jetcor::cli::run_root ""
    set jetcor::cli::left_out_root ""
} -match glob -result {1 0 {sky130_fd_sc_hd__nand2_1: arc A_Y_neg_B-1: failed: grid: no measurement*} 1 {cells left out of the library:}}

test fit-inverter-failed {with inv_1 left out no cell of the corner is fitted} -setup {
    set work [file join [file dirname $here] build test fit_inverter]
    file delete -force $work
    file mkdir $work/run
    file copy [file join $cases run sky130A] [file join $work run sky130A]
    set channel [open [file join $work run sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 A_Y_neg round1.status] w]
    puts $channel "failed: round1: no measurement"
    close $channel
    set jetcor::cli::run_root [file join $work run]
    set jetcor::cli::left_out_root [file join $work left_out]
} -body {
    jetcor::cli::fit sky130A tt_025C_1v80 [file join $work models] sky130_fd_sc_hd__inv_1
} -cleanup {
    set jetcor::cli::run_root ""
    set jetcor::cli::left_out_root ""
} -returnCodes error -match glob -result {sky130_fd_sc_hd__inv_1 at tt_025C_1v80 is left out*round1: no measurement*}

# THE CI SAMPLE

test rules-pins-1 {a cell fitted from one pin runs only that pin's arcs and takes each round's grid from its committed model} -body {
    set lines [split [jetcor::cli::rule_text {sky130A tt_025C_1v80} {inv_1 nor3_1} {nor3_1 A}] \n]
    set nor3 [lsearch -all -inline -glob $lines {build/run/*nor3_1/*status:*}]
    list [lsort -unique [lmap line $nor3 {lindex [file split [lindex [split $line :] 0]] end-1}]] \
        [llength [lsearch -all -glob $lines {*cli.tcl model_grid models/sky130A/tt_025C_1v80/sky130_fd_sc_hd__nor3_1.le *}]] \
        [llength [lsearch -all -glob $lines {*cli.tcl refine sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 *}]] \
        [llength [lsearch -all -glob $lines {*cli.tcl refine *nor3_1*}]] \
        [lsearch -inline -glob $lines {*cli.tcl fit *}]
} -result {A_Y_neg_B-0_C-0 3 3 0 {	$(TCLSH) jetcor/cli.tcl fit sky130A tt_025C_1v80 $(MODELS) $(TAU_sky130A) -pins "sky130_fd_sc_hd__nor3_1 A" sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor3_1 > /dev/null}}

test rules-pins-2 {pins of a pin with no arc, of a type not run, or not in pairs fail} -body {
    list [catch {jetcor::cli::rule_text {sky130A tt_025C_1v80} {nor3_1} {nor3_1 D}} a] $a \
        [catch {jetcor::cli::rule_text {sky130A tt_025C_1v80} {inv_1} {nor3_1 A}} b] $b \
        [catch {jetcor::cli::rule_text {sky130A tt_025C_1v80} {nor3_1} {nor3_1}} c] $c
} -result {1 {nor3_1 has no arc from D} 1 {pins of nor3_1, which is not among the cell types inv_1} 1 {pins 'nor3_1' are not pairs of a cell type and its related pins}}

test fit-pins-1 {a cell fitted from its runs of A keeps the committed model's tau, grid and header and takes the fresh arc, its held-out rows and A's capacitance} -setup {
    set work [file join [file dirname $here] build test fit_pins]
    file delete -force $work
    set jetcor::cli::run_root [file join $cases run]
    set jetcor::cli::left_out_root [file join $work left_out]
} -body {
    set inverter sky130_fd_sc_hd__inv_1
    jetcor::cli::fit sky130A tt_025C_1v80 [file join $work models] -pins [list $inverter A] $inverter
    set model [jetcor::model::read [file join $work models sky130A tt_025C_1v80 $inverter.le]]
    set committed [jetcor::model::read [file join [file dirname $here] models sky130A tt_025C_1v80 $inverter.le]]
    set rows [dict get [jetcor::measure::read_csv [file join $cases run sky130A tt_025C_1v80 $inverter A_Y_neg heldout.csv] 0] rows]
    list [dict get $model generator] [expr {[dict get $model tau_ps] == [dict get $committed tau_ps]}] \
        [expr {[dict get $model grid] eq [dict get $committed grid] && [dict get $model header] eq [dict get $committed header]}] \
        [expr {[llength [dict get [lindex [dict get $model arcs] 0] heldout]] == [llength $rows]}] \
        [dict keys [dict get $model capacitance_fF]]
} -cleanup {
    set jetcor::cli::run_root ""
    set jetcor::cli::left_out_root ""
} -result {{jetcor fit from ngspice runs of the arcs from A, the others from the committed model (make sample)} 1 1 1 A}

test fit-pins-2 {runs on a grid other than the committed model's written grid fail} -setup {
    set work [file join [file dirname $here] build test fit_pins_grid]
    file delete -force $work
    file mkdir $work/run
    file copy [file join $cases run sky130A] [file join $work run sky130A]
    set grid [file join $work run sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 round3.grid]
    jetcor::grid::write $grid [dict replace [jetcor::grid::read $grid] load_fF {0.5 1.33517 2.18182}]
    set jetcor::cli::run_root [file join $work run]
    set jetcor::cli::left_out_root [file join $work left_out]
} -body {
    jetcor::cli::fit sky130A tt_025C_1v80 [file join $work models] -pins {sky130_fd_sc_hd__inv_1 A} sky130_fd_sc_hd__inv_1
} -cleanup {
    set jetcor::cli::run_root ""
    set jetcor::cli::left_out_root ""
} -returnCodes error -match glob -result {sky130_fd_sc_hd__inv_1 at tt_025C_1v80: the runs' load_fF {0.5 1.33517 2.18182} is not the written grid of *sky130_fd_sc_hd__inv_1.le}

# DECKS

# Six point edges each free their vectors before every run and after the last, and the two
# charge runs after theirs
test deck-1 {one session frees its vectors after every run and saves only the measured nodes} -body {
    set header [jetcor::libhead::read sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1]
    set arc [lindex [jetcor::cells::arcs inv_1] 0]
    set folder [file join [file dirname $here] build test deck]
    set points {{slew_ps 10 load_fF 1} {slew_ps 10 load_fF 5} {slew_ps 50 load_fF 1}}
    set deck [jetcor::deck::write_arc $folder sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 $arc $header \
        [file join $cases hand.le] $points {slew_ps 10 load_fF 1}]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^tran } $text] [regexp -all -line {^destroy all$} $text] \
        [regexp -all -line {^save A Y vin#branch$} $text] [regexp -all -line {^set num_threads=1$} $text] \
        [regexp -all -line {^Xcell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1$} $text]
} -result {8 14 1 1 1}

test deck-1a {each edge starts from the operating point of its own initial level} -body {
    set lines [jetcor::deck::edge_lines fall 1.8]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [jetcor::deck::pwl {{0 0} {50 0.5} {100 1}}]
} -result {{alterparam v0 = 1.8} {alterparam v1 = 0} reset {0 {v0} {ta0} {v0+(v1-v0)*0} {ta1} {v0+(v1-v0)*0.5} {ta2} {v0+(v1-v0)*1}}}

test deck-3 {points with estimates set their own windows, and an empty charge point runs no charge} -body {
    set header [jetcor::libhead::read sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1]
    set arc [lindex [jetcor::cells::arcs inv_1] 0]
    set folder [file join [file dirname $here] build test deck_estimates]
    set points {{slew_ps 10 load_fF 1 estimate_ps 40 edge_ps 8} {slew_ps 10 load_fF 5 estimate_ps 90 edge_ps 9}}
    set deck [jetcor::deck::write_arc $folder sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 $arc $header \
        [file join $cases hand.le] $points {}]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^set estimate = "9e-11"$} $text] [regexp -all -line {^set edge_estimate = "8e-12"$} $text] \
        [regexp -all {CHARGE} $text] [regexp -all -line {^tran } $text]
} -result {1 1 0 4}

test deck-4 {window estimates come from the nearest measured point no faster, and slews from one no slower} -body {
    set rows {}
    foreach {slew load delay transition} {10 1 20 10  10 4 50 30  40 1 30 20  40 4 70 40} {
        foreach edge {rise fall} {
            lappend rows [dict create slew_ps $slew load_fF $load output_edge $edge delay_ps $delay transition_ps $transition]
        }
    }
    set point [lindex [jetcor::cli::with_estimates {{slew_ps 20 load_fF 2}} $rows] 0]
    list [dict get $point estimate_ps] [dict get $point edge_ps]
} -result {110 10}

test deck-5 {a point outside the measured grid has no estimate and fails} -body {
    jetcor::cli::with_estimates {{slew_ps 50 load_fF 2}} [list [dict create slew_ps 10 load_fF 1 output_edge rise delay_ps 20 transition_ps 10]]
} -returnCodes error -match glob -result {*outside the measured grid}

# Rise has the larger total and the shorter edge, so no single row gives both estimates
test deck-6 {two rows at one point give the longer total and the shorter edge, in either order} -body {
    set rise [dict create slew_ps 10 load_fF 1 output_edge rise delay_ps 50 transition_ps 10]
    set fall [dict create slew_ps 10 load_fF 1 output_edge fall delay_ps 20 transition_ps 30]
    lmap rows [list [list $rise $fall] [list $fall $rise]] {
        set point [lindex [jetcor::cli::with_estimates {{slew_ps 10 load_fF 1}} $rows] 0]
        list [dict get $point estimate_ps] [dict get $point edge_ps]
    }
} -result {{60 10} {60 10}}

test deck-2 {a port that is neither a supply nor a side input fails} -body {
    jetcor::deck::sources sky130A {A B VGND VPWR Y} A Y {} 1.8
} -returnCodes error -result {port 'B' is neither a supply nor a side input of the arc}

test deck-7 {the largest time step is a twentieth of the shorter of input ramp and output edge} -body {
    lmap edge {8e-12 400e-12} {
        set vectors [dict get [control [jetcor::deck::window_lines {{0 0} {100 1}} 1] [list estimate 2e-9 edge_estimate $edge]] vectors]
        format %.4g [expr {[dict get $vectors step] * 1e12}]
    }
} -result {0.4 5}

# Each edge's measures are given to the lines after its echo. Each case has one negative
# delay, and each edge has the longer total in one case.
test deck-8 {the next point's estimate is the longer delay plus edge of both edges, and its edge estimate the shorter edge} -body {
    set header [dict get [jetcor::model::read [file join $cases hand.le]] header]
    set lines [jetcor::deck::point_lines 0 {slew_ps 10 load_fF 1} {{0 0} {10 1}} $header 1.8 A Y negative_unate 1 0]
    lmap measured {{-50e-12 10e-12 20e-12 30e-12} {20e-12 10e-12 -40e-12 30e-12}} {
        set variables {}
        foreach input_edge {rise fall} {delay edge} $measured {
            set first [expr {[lsearch -glob $lines "echo \"POINT 0 $input_edge *"] + 1}]
            set last [lsearch -exact -start $first $lines "destroy all"]
            set variables [dict get [control [lrange $lines $first $last] $variables [list delay $delay edge $edge]] variables]
        }
        lmap name {estimate edge_estimate} {format %.4g [expr {[dict get $variables $name] * 1e12}]}
    }
} -result {{60 10} {70 10}}

cleanupTests
