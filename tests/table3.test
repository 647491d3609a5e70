package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]
set work [file join $root build table3 test]
file delete -force $work
file mkdir $work

# The recorded onset and target sessions of sg13g2's 2-NAND chain at typ_1p20V_25C, with the
# plan of its target session, and its table 3 file
set session_header {thresholds {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}}
set onset_plan {0 {rests {1 0 1 0 1}} 1 {rests {0 1 0 1 0}}}
set target_plan {
    0 {rests {1 0 1 0 1} searches {{2 150.57 74.9895 100} {3 295.06 100 10000} {4 439.55 100 10000} {5 584.04 100 10000}
        {6 728.53 100 10000} {7 873.02 100 10000} {8 1017.51 100 10000} {9 1162.00 100 10000}}}
    1 {rests {0 1 0 1 0} searches {{2 106.57 52.33 56.2342} {3 205.32 56.2342 100} {4 304.08 56.2342 100} {5 402.83 100 10000}
        {6 501.58 100 10000} {7 600.34 100 10000} {8 699.09 100 10000} {9 797.84 100 10000}}}
}
set table_case [file join $cases table3_sg13g2.table3]

proc onsets {path} {
    return [jetcor::table3::onsets $path $::onset_plan 1.2 $::session_header]
}

proc searches {path} {
    return [jetcor::table3::searches $path $::target_plan 1.2 $::session_header]
}

# A copy of a recorded session with some of its lines replaced, each of which must be there once
proc edited {name replacements} {
    set lines [split [jetcor::read_text [file join $::cases $name] "test case"] \n]
    foreach {from to} $replacements {
        set found [lsearch -all -exact $lines $from]
        if {[llength $found] != 1} {
            error "$name holds the line '$from' [llength $found] times"
        }
        set lines [lreplace $lines [lindex $found 0] [lindex $found 0] {*}$to]
    }
    return [write_copy $name $lines]
}

proc write_copy {name lines} {
    set path [file join $::work [incr ::copies]_$name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}
set copies 0

# The line of a recorded session that starts with a prefix, which must be there once
proc line_of {name prefix} {
    set lines [split [jetcor::read_text [file join $::cases $name] "test case"] \n]
    set found [lsearch -all -inline -glob $lines "$prefix*"]
    if {[llength $found] != 1} {
        error "$name holds [llength $found] lines starting '$prefix'"
    }
    return [lindex $found 0]
}

# A flat nand2_1 model whose delay is tau times p, p set apart for rise and fall
proc flat_nand {rise_p fall_p} {
    set model [jetcor::model::read [file join $::cases hand.le]]
    set arc [lindex [dict get $model arcs] 0]
    set edges [dict get $arc edges]
    foreach edge {rise fall} p [list $rise_p $fall_p] {
        dict set edges $edge columns [lmap column [dict get $edges $edge columns] {dict replace $column delay [list [list 0 $p 0]]}]
    }
    dict set model type nand2_1
    dict set model cell sky130_fd_sc_hd__nand2_1
    dict set model capacitance_fF {A {rise 2 fall 2} B {rise 2 fall 2}}
    dict set model arcs [list [dict merge $arc [dict create related A output Y state {B 1} edges $edges]]]
    return $model
}

proc nand_stage {instance load} {
    return [dict create instance $instance cell sky130_fd_sc_hd__nand2_1 type nand2_1 from_pin A to_pin Y state {B 1} load_fF $load]
}

# SEARCH

test replay-1 {each charge is the geometric middle of the bracket its verdicts left, in both orders} -body {
    list [jetcor::table3::replay 1 10000 {above below met}] [jetcor::table3::replay 1 10000 {below above met}]
} -result {{{100 10 31.6228} 10 100} {{100 1000 316.228} 100 1000}}

test replay-2 {a met run leaves the bracket alone, and another verdict fails} -body {
    list [jetcor::table3::replay 100 10000 {met}] [catch {jetcor::table3::replay 1 100 {up}} message] $message
} -result {{1000 100 10000} 1 {verdict 'up' is not below, met or above}}

test steps-1 {fourteen steps narrow 1 to 10000 fC within 0.1%, thirteen do not} -body {
    set reached [jetcor::table3::check_steps]
    set jetcor::table3::onset_steps 13
    list [format %.4f [expr {100 * $reached}]] [catch {jetcor::table3::check_steps} message] $message
} -cleanup {
    set jetcor::table3::onset_steps 14
} -result {0.0562 1 {13 steps narrow 1.0 to 10000.0 fC to 0.112%, not to 0.1%}}

test verdict-1 {the 2% band: on its bounds is met, just past either is below or above} -body {
    lmap width {97.99 98.0 100 102.0 102.01} {jetcor::table3::verdict [expr {$width * 1e-12}] 100}
} -result {below met met met above}

test verdict-2 {a run that does not upset n0 is below every target} -body {
    jetcor::table3::verdict 0.0 6.08
} -result below

# TARGETS

test targets-1 {nine targets spread evenly from the narrowest pulse to 4 dmax, by hand} -body {
    # 4 dmax = 140 ps, so the step is (140 - 40) / 8 = 12.5 ps
    jetcor::table3::targets 40 35
} -result {40.00 52.50 65.00 77.50 90.00 102.50 115.00 127.50 140.00}

test targets-2 {4 dmax at or below the narrowest pulse fails, naming both} -body {
    list [catch {jetcor::table3::targets 150 37.5} a] $a [catch {jetcor::table3::targets 150 30} b] $b
} -result {1 {4 dmax = 150 ps (dmax 37.5 ps) is not above the narrowest pulse of 150 ps} 1 {4 dmax = 120 ps (dmax 30 ps) is not above the narrowest pulse of 150 ps}}

test delays-1 {each later stage's d is its leading output edge's at its load, and dmax the largest, in both orders} -body {
    set models [dict create sky130_fd_sc_hd__nand2_1 [flat_nand 3 5]]
    set stages [list [nand_stage g0 2] [nand_stage g1 2] [nand_stage g2 2]]
    lmap rest {1 0} {jetcor::table3::delays $stages $models $rest}
} -result {{{} 30.0 50.0} {{} 50.0 30.0}}

test start-1 {an onset run in a target's band is taken; else the nearest runs below and above bracket it} -body {
    set runs {{1 0} {100 258e-12} {74.99 128e-12} {69.78 87e-12} {67.32 59e-12} {65.23 6e-12} {65.19 0}}
    list [jetcor::table3::start $runs 6] [jetcor::table3::start $runs 127] [jetcor::table3::start $runs 86.5] \
        [jetcor::table3::start $runs 150] [jetcor::table3::start $runs 3]
} -result {{met 65.23} {met 74.99} {met 69.78} {bracket 74.99 100} {bracket 65.19 65.23}}

test start-2 {of two onset runs in a target's band the nearer is taken, in both orders} -body {
    list [jetcor::table3::start {{65.23 6.0e-12} {65.25 6.1e-12}} 6.08] [jetcor::table3::start {{65.25 6.1e-12} {65.23 6.0e-12}} 6.08] \
        [jetcor::table3::start {{65.23 6.0e-12} {65.25 6.1e-12}} 6.04]
} -result {{met 65.25} {met 65.25} {met 65.23}}

test start-3 {a target above every onset run, and widths that shrink with charge, fail} -body {
    list [catch {jetcor::table3::start {{1 0} {10000 1233e-12}} 1300} a] $a \
        [catch {jetcor::table3::start {{1 0} {100 50e-12} {200 30e-12}} 40} b] $b
} -result {1 {no onset run reaches PW(n0) of 1300 ps, up to the top's 1233 ps} 1 {PW(n0) does not grow with charge about 40 ps: below it at 200 fC, above it at 100 fC}}

# RECORDED SESSIONS

test onset-1 {the recorded onset session: sixteen runs a level, the charges replayed, the bracket's top giving the narrowest pulse} -body {
    set found [onsets [file join $cases table3_onset.out]]
    lmap level {0 1} {
        set block [dict get $found $level]
        list [llength [dict get $block runs]] [dict get $block bracket_fC] \
            [jetcor::strike::time_text [expr {[dict get $block narrowest_s] * 1e12}]] \
            [jetcor::strike::time_text [expr {[dict get $block top_s] * 1e12}]]
    }
} -result {{16 {65.1942 65.2309} 6.08 1233.49} {16 {49.5528 49.5807} 7.82 1344.67}}

test searches-1 {the recorded target session: every search ends in its band, its charges replayed from its verdicts} -body {
    set found [searches [file join $cases table3_targets.out]]
    set result {}
    foreach level {0 1} {
        foreach search [dict get $target_plan $level searches] {
            lassign $search index target
            set runs [dict get $found $level $index]
            set last [lindex $runs end]
            set width [expr {[dict get $last width_s] * 1e12}]
            lappend result [list [llength $runs] [expr {abs($width / $target - 1) <= 0.02}]]
        }
    }
    set result
} -result {{3 1} {5 1} {5 1} {4 1} {5 1} {3 1} {2 1} {4 1} {2 1} {5 1} {1 1} {6 1} {6 1} {5 1} {4 1} {5 1}}

test searches-2 {a search's last run just past the band on either side has not met its target and fails} -body {
    # Target 2 at level 0 is 150.57 ps, whose band runs from 147.5586 to 153.5814 ps
    set line [line_of table3_targets.out "WIDTH 0 2 3 1 "]
    regexp {lead=(\S+) trail=(\S+)} $line -> lead trail
    set result {}
    foreach width {147.55 153.59} {
        set moved [format "WIDTH 0 2 3 1 lead=%s trail=%.6g" $lead [expr {$lead + $width * 1e-12}]]
        set copy [edited table3_targets.out [list $line [list $moved]]]
        lappend result [catch {searches $copy} message] [string match {*launching level 0, target 2, run 4: no run, though the search had not met its target} $message]
    }
    set result
} -result {1 1 1 1}

test parse-1 {a missing file fails} -body {
    list [catch {onsets [file join $work none.out]} message] $message
} -result [list 1 "table 3 session output [file join $work none.out] does not exist"]

test parse-2 {a garbled line fails, and so do a level, a search and a run number that the session does not hold} -body {
    set run3 [line_of table3_onset.out "RUN 0 onset 3 "]
    set result {}
    foreach replacement [list {RUN 0 onset 3} {RUN 2 onset 3 100 window=1} {RUN 0 target 3 100 window=1} {RUN 0 onset 17 100 window=1}] {
        set copy [edited table3_onset.out [list $run3 [list $run3 $replacement]]]
        lappend result [catch {onsets $copy} message] [string match "*garbled line '$replacement'" $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test parse-3 {a run that stopped before its stop time fails, naming the run} -body {
    set run [line_of table3_targets.out "RUN 1 4 1 "]
    set stopped [string map {last=3.20426E-09 last=1.5E-09} $run]
    list [catch {searches [edited table3_targets.out [list $run [list $stopped]]]} message] \
        [string match {*launching level 1, target 4, run 1, attempt 1: the run stopped at 1.5e-09 s, before its stop time 3.20426e-09 s} $message]
} -result {1 1}

test parse-4 {a missing run, a missing width and a failed measure fail, naming the run} -body {
    set lines [split [jetcor::read_text [file join $cases table3_onset.out] "test case"] \n]
    set missing [write_copy missing.out [lsearch -all -inline -not -regexp $lines {^[A-Z]+ 1 onset 16 }]]
    set width [line_of table3_onset.out "WIDTH 0 onset 3 1 "]
    set blank [regsub {lead=\S+} $width {lead=}]
    list [catch {onsets $missing} a] [string match {*launching level 1, onset run 16: no run} $a] \
        [catch {onsets [edited table3_onset.out [list $width {}]]} b] [string match {*launching level 0, onset run 3: stage 1 passes VDD/2 but has no width} $b] \
        [catch {onsets [edited table3_onset.out [list $width [list $blank]]]} c] [string match {*launching level 0, onset run 3, stage 1: measure 'lead' failed} $c]
} -result {1 1 1 1 1 1}

test parse-5 {an output not back on its rail, and an UNSETTLED line, fail, naming the run} -body {
    set node [line_of table3_targets.out "NODE 0 5 2 5 "]
    set off [regsub {final=\S+} $node {final=1.1}]
    set run [line_of table3_targets.out "RUN 0 5 2 "]
    list [catch {searches [edited table3_targets.out [list $node [list $off]]]} a] \
        [string match {*launching level 0, target 5, run 2: an output has not returned within 10.0 mV of its rail after 0 longer windows} $a] \
        [catch {searches [edited table3_targets.out [list $run [list $run {UNSETTLED 0 5 2}]]]} b] \
        [string match {*launching level 0, target 5, run 2: an output did not return within 10.0 mV of its rail after 3 longer windows} $b]
} -result {1 1 1 1}

test parse-6 {a charge that its bisection did not ask for fails, in the onset and in a search} -body {
    set onset [line_of table3_onset.out "RUN 0 onset 5 "]
    set search [line_of table3_targets.out "RUN 0 3 2 "]
    regexp {^RUN 0 3 2 (\S+) } $search -> charge
    list [catch {onsets [edited table3_onset.out [list $onset [list [string map {{ 31.6228 } { 31.6260 }} $onset]]]]} a] \
        [string match {*launching level 0, onset run 5: charge 31.6260 fC, where the bisection needs 31.6228 fC} $a] \
        [catch {searches [edited table3_targets.out [list $search [list [string map [list " $charge " " [expr {$charge * 1.001}] "] $search]]]]} b] \
        [string match "*launching level 0, target 3, run 2: charge * fC, where the bisection needs $charge fC" $b]
} -result {1 1 1 1}

# A copy of the recorded onset session with one run's lines replaced by another run's, at the
# first run's charge
proc moved_run {level from to charge} {
    set lines {}
    set others {}
    foreach line [split [jetcor::read_text [file join $::cases table3_onset.out] "test case"] \n] {
        if {[regexp "^(\[A-Z\]+) $level onset $from (.*)\$" $line -> kind rest]} {
            if {$kind eq "RUN"} {
                set rest [regsub {^\S+} $rest $charge]
            }
            lappend others "$kind $level onset $to $rest"
        }
    }
    foreach line [split [jetcor::read_text [file join $::cases table3_onset.out] "test case"] \n] {
        if {[regexp "^\[A-Z\]+ $level onset $to " $line]} {
            lappend lines {*}$others
            set others {}
        } else {
            lappend lines $line
        }
    }
    return [write_copy moved.out $lines]
}

test parse-7 {a bracket whose bottom upsets n0, or whose top does not, fails} -body {
    list [catch {onsets [moved_run 0 3 1 1]} a] $a [catch {onsets [moved_run 1 4 2 10000]} b] $b
} -match glob -result {1 {*: launching level 0: n0 already passes VDD/2 at the bracket's bottom, 1.0 fC} 1 {*: launching level 1: n0 does not pass VDD/2 at the bracket's top, 10000.0 fC}}

test parse-8 {a target not met within the stated count of runs fails} -body {
    # Every run past the fourth left out, with a count of four
    set lines {}
    foreach line [split [jetcor::read_text [file join $cases table3_targets.out] "test case"] \n] {
        if {![regexp {^(RUN|NODE|WIDTH|EDGE) \S+ \S+ (\d+)} $line -> kind run] || $run <= 4} {
            lappend lines $line
        }
    }
    set jetcor::table3::target_runs 4
    list [catch {searches [write_copy short.out $lines]} message] $message
} -cleanup {
    set jetcor::table3::target_runs 16
} -match glob -result {1 {*launching level 0, target 3: PW(n0) of 295.06 ps not met within 4 runs}}

test parse-9 {a run after the search met its target fails} -body {
    set lines [split [jetcor::read_text [file join $cases table3_targets.out] "test case"] \n]
    foreach line [lsearch -all -inline -regexp $lines {^(RUN|NODE|WIDTH|EDGE) 0 2 3 }] {
        lappend lines [regsub {^(\S+) 0 2 3 } $line {\1 0 2 4 }]
    }
    list [catch {searches [write_copy again.out $lines]} message] [string match {*launching level 0, target 2, run 4: the search ran on after meeting its target} $message]
} -result {1 1}

# DECK

test deck-1 {a search runs at the pulse tables' 2 ps, starts from its bracket's middle and stops in its band} -body {
    set lines [jetcor::table3::search_lines 0 2 150.57 74.9895 100 n {g0_y g1_y} {1 0} 1.2 3104.26 $session_header]
    list [lsearch -inline -glob $lines {tran *}] [lsearch -inline -glob $lines {foreach run *}] \
        [lsearch -inline -glob $lines {if pulse *}] [lsearch -all -inline -glob $lines {if pulse > *}] \
        [lsearch -inline -glob $lines {set high = *}]
} -result {{tran 2e-12 $&stop 0 2e-12} {foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {if pulse < 1.47559e-10} {{if pulse > 1.53581e-10}} {set high = "100"}}

test deck-2 {the onset runs both ends then sixteen runs in all, and a level zeroes the other diffusion's charge} -body {
    set lines [concat [jetcor::table3::level_lines 1 1.2 p] [jetcor::table3::onset_lines 1 p {g0_y g1_y} {0 1} 1.2 3104.26 $session_header]]
    list [lrange $lines 1 2] [lsearch -inline -glob $lines {foreach run *}] [lsearch -inline -glob $lines {set high = *}] \
        [lsearch -inline -glob $lines {alterparam q_p = *}] [lsearch -inline -glob $lines {if extreme_1 *}]
} -result {{{alterparam launch = 1.2} {alterparam q_n = 0}} {foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {set high = "10000"} {alterparam q_p = $&coulombs} {if extreme_1 > 0.6}}

# TABLE 3 FILES

test file-1 {the recorded table 3 file reads, survives writing, and holds nine rows a level in their bands} -body {
    set content [jetcor::table3::read $table_case]
    set copy [jetcor::table3::write [file join $work copy.table3] $content]
    set again [jetcor::table3::read $copy]
    list [expr {$again eq $content}] [lmap level {0 1} {llength [dict get $content levels $level rows]}] \
        [dict get $content levels 0 dmax_ps] [dict get $content levels 0 targets_ps]
} -result {1 {9 9} 290.50 {6.08 150.57 295.06 439.55 584.04 728.53 873.02 1017.51 1162.00}}

proc altered {path value} {
    set content [jetcor::table3::read $::table_case]
    dict set content {*}$path $value
    return [list [catch {jetcor::table3::check case $content} message] $message]
}

test file-2 {uneven targets, a dmax that is not the largest d, a row past its band and a wide onset bracket fail} -body {
    set content [jetcor::table3::read $table_case]
    set rows [dict get $content levels 0 rows]
    set row [lindex $rows 4]
    set stages [dict get $row stages]
    lset stages 0 3 596.30
    lset rows 4 [dict replace $row stages $stages]
    list {*}[altered {levels 0 targets_ps} {6.08 150.57 295.06 439.55 584.04 728.53 873.02 1017.51 1162.01}] \
        {*}[altered {levels 1 dmax_ps} 200] \
        {*}[altered {levels 0 rows} $rows] \
        {*}[altered {levels 1 onset bracket_fC} {49.5 49.5807}]
} -result {1 {case, launching level 0: targets {6.08 150.57 295.06 439.55 584.04 728.53 873.02 1017.51 1162.01} are not spread evenly from 6.08 ps to 4 dmax} 1 {case, launching level 1: dmax 200 ps is not the largest of the later stages' d {41.02 30.25 41.02 199.46}} 1 {case, launching level 0, target 584.04 ps: PW(n0) 596.30 ps is past the 2.0% band} 1 {case, launching level 1: onset bracket 49.5 to 49.5807 fC is not one of 0.1% within the search's ends}}

test file-3 {a garbled file, another format, a missing level and a stage upset without a width fail} -body {
    set content [jetcor::table3::read $table_case]
    set rows [dict get $content levels 1 rows]
    set row [lindex $rows 2]
    set stages [dict get $row stages]
    lset stages 1 3 0.00
    lset rows 2 [dict replace $row stages $stages]
    list [catch {jetcor::table3::check case "a \{b"} a] $a {*}[altered format jetcor-table3-0] \
        [catch {jetcor::table3::check case [dict remove $content levels]} b] $b \
        {*}[altered {levels 1 rows} $rows]
} -result {1 {case: not a table 3 file} 1 {case: format 'jetcor-table3-0', not jetcor-table3-1} 1 {case: no levels} 1 {case, launching level 1, target 205.32 ps, stage 2: upset '1' with extreme -0.0146 V, width 0.00 ps and edges of 47.78 and 48.24 ps}}

# CI CHECK

test compare-1 {a width or edge 0.5 ps or 0.5% off is the same, just past both differs, and an upset that changed differs} -body {
    set committed {{-0.4 1.6 1 200.00 10.00 100.00} {1.2 1.2 1 400.00 20.00 60.00} {0.6 0.6 0 0.00 0.00 0.00}}
    set near {{-0.4 1.6 1 200.50 10.50 100.50} {1.2 1.2 1 402.00 20.00 60.00} {0.6 0.6 0 0.00 0.00 0.00}}
    set far {{-0.4 1.6 1 201.01 10.00 100.00} {1.2 1.2 1 400.00 20.51 60.00} {0.7 0.5 1 5.00 1.00 1.00}}
    list [jetcor::study::stage_differences row $near $committed] [jetcor::study::stage_differences row $far $committed]
} -result {{} {{row, stage 1: width 201.01 ps, committed 200.00 ps} {row, stage 2: leading edge 20.51 ps, committed 20.00 ps} {row, stage 3: upset is 1, committed 0}}}

# FAULT DRAW SURVIVORS

# Runs at one charge differ here only in how the charge is written, which shows the run kept
test start-4 {the highest charge below and the lowest above bracket a target in both orders, and of runs at one charge the first is kept} -body {
    set spread {{1 0} {65.19 0} {65.23 6e-12} {100 258e-12}}
    set below {{65.20 0} {65.2 0}}
    set above {{100 258e-12} {1e2 258e-12}}
    set band {{65.230 6e-12} {65.23 6e-12}}
    list [jetcor::table3::start $spread 3] [jetcor::table3::start [lreverse $spread] 3] \
        [jetcor::table3::start [concat $below $above] 150] [jetcor::table3::start [concat [lreverse $below] [lreverse $above]] 150] \
        [jetcor::table3::start $band 6] [jetcor::table3::start [lreverse $band] 6]
} -result {{bracket 65.19 65.23} {bracket 65.19 65.23} {bracket 65.20 100} {bracket 65.2 1e2} {met 65.230} {met 65.23}}

cleanupTests
