package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor cli.tcl]
source [file join $root jetcor report.tcl]
source [file join $here control.tcl]

set cases [file join $here cases]
set work [file join $root build qcrit test]
file delete -force $work
file mkdir $work

# The recorded bisection and direct sessions of sg13g2's adder4 path 9 (b[0] to sum[0], three
# stages) at typ_1p20V_25C, and the recorded anchor session of sg13g2
set session_rests {0 {1 0 0} 1 {0 1 1}}
set direct_plan {
    0 {rests {1 0 0} charges {lower 121.726 higher 134.54}}
    1 {rests {0 1 1} charges {lower 63.0588 higher 69.6966}}
}

# A copy of a recorded session with some of its lines replaced; each line must be there once
proc edited {name replacements} {
    set lines [split [jetcor::read_text [file join $::cases $name] "test case"] \n]
    foreach {from to} $replacements {
        set found [lsearch -all -exact $lines $from]
        if {[llength $found] != 1} {
            error "$name holds the line '$from' [llength $found] times"
        }
        set lines [lreplace $lines [lindex $found 0] [lindex $found 0] {*}$to]
    }
    set path [file join $::work [incr ::copies]_$name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}
set copies 0

proc parse_session {path} {
    return [jetcor::qcrit::parse $path $::session_rests 1.2 1]
}

set level0_run1 {BISECT 0 1 0.01 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=5.78803E-08 prior=5.43048E-08 final=5.43048E-08}
set level0_run2 {BISECT 0 2 1000 window=3.35532e-09 last=5.728E-10 stop=3.45532E-09 extreme=0.603581 prior=0.589562 final=0.60358}
set level0_run3 {BISECT 0 3 3.16228 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=1.20083E-06 prior=5.43058E-08 final=5.43036E-08}

# A flat model of inv_1 whose delay is tau times p, p set apart for rise and fall, and a stage
proc flat_inverter {rise_p fall_p} {
    set model [jetcor::model::read [file join $::cases hand.le]]
    set arc [lindex [dict get $model arcs] 0]
    set edges [dict get $arc edges]
    foreach edge {rise fall} p [list $rise_p $fall_p] {
        dict set edges $edge columns [lmap column [dict get $edges $edge columns] {dict replace $column delay [list [list 0 $p 0]]}]
    }
    dict set model type inv_1
    dict set model cell sky130_fd_sc_hd__inv_1
    dict set model arcs [list [dict merge $arc [dict create related A output Y state {} edges $edges]]]
    return $model
}

proc stage {instance type related state load} {
    return [dict create instance $instance cell sky130_fd_sc_hd__$type type $type from_pin $related \
        to_pin [dict get [jetcor::cells::get $type] output] state $state load_fF $load]
}

# BISECTION

test replay-1 {the bisection's charges are geometric middles of the bracket, and twelve steps leave a bracket under 0.3%} -body {
    lassign [jetcor::qcrit::replay {0 1 1 0 0 1 1 1 1 0 0 1 1 1}] charges low high
    list [llength $charges] [lrange [lmap charge $charges {format %.6g $charge}] 0 4] [expr {$high / $low - 1 < 0.003}]
} -result {14 {0.01 1000 3.16228 0.177828 0.749894} 1}

test least-1 {the smaller launching level is the path's critical charge, in both orders} {
    list [jetcor::qcrit::least {0 86.6939 1 77.2572}] [jetcor::qcrit::least {0 77.2572 1 86.6939}]
} {{1 77.2572} {0 77.2572}}

test least-2 {a tie keeps the first; a missing, zero or garbled charge fails} -body {
    list [jetcor::qcrit::least {0 50 1 50}] [catch {jetcor::qcrit::least {}} a] $a \
        [catch {jetcor::qcrit::least {0 0 1 5}} b] $b [catch {jetcor::qcrit::least {0 x 1 5}} c] $c
} -result {{0 50} 1 {no critical charges to compare} 1 {critical charge '0' of 0 is not a positive number} 1 {critical charge 'x' of 0 is not a positive number}}

test least-3 {the path of least critical charge, in both orders} -body {
    set one [dict create design adder4 path 3 qcrit_fC 51.8322]
    set two [dict create design chain path 2 qcrit_fC 63.6373]
    list [jetcor::qcrit::least_path [list $one $two]] [jetcor::qcrit::least_path [list $two $one]]
} -result {{{adder4 3} 51.8322} {{adder4 3} 51.8322}}

test parse-1 {the recorded session: fourteen runs a level, the charges replayed, the bracket's top as each level's critical charge} -body {
    set levels [parse_session [file join $cases qcrit_session.out]]
    set result {}
    foreach level {0 1} {
        set block [dict get $levels $level]
        lassign [dict get $block bracket_fC] low high
        lappend result [llength [dict get $block runs]] [dict get $block qcrit_fC] [expr {$high / $low - 1 < 0.003}] \
            [lmap run [lrange [dict get $block runs] 0 1] {lrange $run 0 1}]
    }
    set result
} -result {14 128.133 1 {{0.01 0} {1000 1}} 14 66.3777 1 {{0.01 0} {1000 1}}}

test parse-2 {a bracket whose bottom already crosses fails} -body {
    parse_session [edited qcrit_session.out [list $level0_run1 \
        [list {BISECT 0 1 0.01 window=3.35532e-09 last=5E-10 stop=3.45532E-09 extreme=0.7 prior=0.5 final=0.7}]]]
} -returnCodes error -match glob -result {*launching level 0: the path end already crosses VDD/2 at the bracket's bottom, 0.01 fC}

test parse-3 {a bracket whose top does not cross fails} -body {
    parse_session [edited qcrit_session.out [list \
        $level0_run2 [list {BISECT 0 2 1000 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=0.5 prior=5E-08 final=5E-08}] \
        {NODE 0 2 1 initial=1.2 final=-0.930326} [list {NODE 0 2 1 initial=1.2 final=1.2}] \
        {NODE 0 2 2 initial=2.82672E-07 final=1.20193} [list {NODE 0 2 2 initial=2.82672E-07 final=2E-07}] \
        {NODE 0 2 3 initial=5.43048E-08 final=0.60358} [list {NODE 0 2 3 initial=5.43048E-08 final=5E-08}]]]
} -returnCodes error -match glob -result {*launching level 0: the path end does not cross VDD/2 at the bracket's top, 1000.0 fC}

test parse-4 {a run that stopped before its stop time, not at a crossing, fails and never counts as no crossing} -body {
    parse_session [edited qcrit_session.out [list $level0_run3 \
        [list {BISECT 0 3 3.16228 window=3.35532e-09 last=1.2E-09 stop=3.45532E-09 extreme=1.20083E-06 prior=5.43058E-08 final=5.43036E-08}]]]
} -returnCodes error -match glob -result {*launching level 0, run 3, attempt 1: the run stopped at 1.2e-09 s, before its stop time 3.45532e-09 s, and not at the path end's first crossing of VDD/2}

test parse-5 {a run with the path end's extreme missing fails} -body {
    parse_session [edited qcrit_session.out [list $level0_run3 \
        [list {BISECT 0 3 3.16228 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme= prior=5.43058E-08 final=5.43036E-08}]]]
} -returnCodes error -match glob -result {*launching level 0, run 3, attempt 1: measure 'extreme' failed}

test parse-6 {a stopped run whose point before the last had crossed already fails} -body {
    parse_session [edited qcrit_session.out [list $level0_run2 \
        [list {BISECT 0 2 1000 window=3.35532e-09 last=5.728E-10 stop=3.45532E-09 extreme=0.603581 prior=0.61 final=0.60358}]]]
} -returnCodes error -match glob -result {*launching level 0, run 2, attempt 1: the run stopped at 5.728e-10 s, before its stop time*}

test parse-7 {a missing last run, a charge the bisection did not ask for and a garbled line fail} -body {
    set missing [edited qcrit_session.out {
        {BISECT 1 14 66.3777 window=3.35532e-09 last=5.428E-10 stop=3.45532E-09 extreme=0.598342 prior=0.611151 final=0.598342} {}
        {NODE 1 14 1 initial=2.87894E-07 final=0.151088} {}
        {NODE 1 14 2 initial=1.2 final=1.03507} {}
        {NODE 1 14 3 initial=1.2 final=0.598342} {}}]
    set moved [edited qcrit_session.out [list $level0_run3 \
        [list {BISECT 0 3 3.2 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=1.20083E-06 prior=5.43058E-08 final=5.43036E-08}]]]
    set garbled [edited qcrit_session.out [list $level0_run3 [list {BISECT 0 3 3.16228 window=3.35532e-09} {BISECT 2 3 1 x=1}]]]
    list [catch {parse_session $missing} a] [string match {*launching level 1, run 14: no run} $a] \
        [catch {parse_session $moved} b] [string match {*run 3: charge 3.2 fC, where the bisection needs 3.16228 fC} $b] \
        [catch {parse_session $garbled} c] [string match {*garbled line 'BISECT 2 3 1 x=1'} $c] \
        [catch {parse_session [file join $work none.out]} d] $d
} -result [list 1 1 1 1 1 1 1 "bisection output [file join $work none.out] does not exist"]

test parse-8 {an UNSETTLED line and a stage starting off its rail fail} -body {
    set unsettled [edited qcrit_session.out [list $level0_run3 [list $level0_run3 {UNSETTLED 0 3}]]]
    set off [edited qcrit_session.out {{NODE 0 3 2 initial=2.82672E-07 final=2.82654E-07} {{NODE 0 3 2 initial=0.02 final=2.82654E-07}}}]
    list [catch {parse_session $unsettled} a] [string match {*run 3: an output did not return within 10.0 mV of its rail after 3 longer windows} $a] \
        [catch {parse_session $off} b] [string match {*run 3, attempt 1: stage 2 starts at 0.02 V, not at its resting 0.0 V} $b]
} -result {1 1 1 1}

# JUDGING ONE RUN

proc attempt {window last extreme prior final finals} {
    set nodes {}
    set index 0
    foreach value $finals {
        incr index
        dict set nodes $index "initial=[expr {$index == 1 ? 0 : 1.2}] final=$value"
    }
    return [list "window=$window last=$last stop=[expr {$window + 1e-10}] extreme=$extreme prior=$prior final=$final" $nodes]
}

test judge-1 {the return limit: 9.9 mV off is back, 10.1 mV off runs again, and three longer windows are the most} -body {
    set back [attempt 2e-09 2.1e-09 1.1 1.2 1.2 {0.0099 1.2}]
    set away [attempt 2e-09 2.1e-09 1.1 1.2 1.2 {0.0101 1.2}]
    set again [attempt 4e-09 4.1e-09 1.1 1.2 1.2 {0 1.2}]
    set long [attempt 1.6e-08 1.61e-08 1.1 1.2 1.2 {0.0101 1.2}]
    list [jetcor::qcrit::judge run [list $back] {0 1} 1.2 1] [jetcor::qcrit::judge run [list $away $again] {0 1} 1.2 1] \
        [catch {jetcor::qcrit::judge run [list $away] {0 1} 1.2 1} a] $a \
        [catch {jetcor::qcrit::judge run [list $away $away $away $long] {0 1} 1.2 1} b] $b
} -result {{0 2e-09} {0 4e-09} 1 {run: an output has not returned to its rail and the run was not made again} 1 {run, attempt 2: window 2e-09 s is not twice the 2e-09 s before it}}

test judge-2 {a crossing ends the run at once; an attempt after a known verdict and a last point past the stop time fail} -body {
    set crossed [attempt 2e-09 6e-10 0.59 0.61 0.59 {0.5 0.59}]
    set not_settled [attempt 2e-09 2.1e-09 1.1 1.2 1.2 {0.5 1.2}]
    set crossed_later [attempt 4e-09 6e-10 0.59 0.61 0.59 {0.5 0.59}]
    set past [attempt 2e-09 2.2e-09 1.1 1.2 1.2 {0 1.2}]
    list [jetcor::qcrit::judge run [list $crossed] {0 1} 1.2 1] [jetcor::qcrit::judge run [list $not_settled $crossed_later] {0 1} 1.2 1] \
        [catch {jetcor::qcrit::judge run [list $crossed $crossed] {0 1} 1.2 1} a] $a \
        [catch {jetcor::qcrit::judge run [list $past] {0 1} 1.2 1} b] $b
} -result {{1 2e-09} {1 4e-09} 1 {run, attempt 1: ran again though its verdict was known} 1 {run, attempt 1: the run ended at 2.2e-09 s, past its stop time 2.1e-09 s}}

test judge-3 {the path end resting low crosses above VDD/2, one resting high below it} -body {
    set up [attempt 2e-09 6e-10 0.61 0.59 0.61 {1.2 0.61}]
    set down [attempt 2e-09 6e-10 0.59 0.61 0.59 {0 0.59}]
    set up_nodes [lindex $up 1]
    dict set up_nodes 1 "initial=1.2 final=0"
    dict set up_nodes 2 "initial=0 final=0.61"
    list [jetcor::qcrit::judge run [list [list [lindex $up 0] $up_nodes]] {1 0} 1.2 1] [jetcor::qcrit::judge run [list $down] {0 1} 1.2 1] \
        [catch {jetcor::qcrit::judge run [list $down] {1 0} 1.2 1}]
} -result {{1 2e-09} {1 2e-09} 1}

# ANCHOR

test anchor-1 {the recorded sg13g2 anchor: 10 fF at 1.2 V needs 6 fC at both levels, within 1%} -body {
    set levels [jetcor::qcrit::parse [file join $cases qcrit_anchor.out] {0 0 1 1} 1.2 0]
    lmap row [jetcor::qcrit::anchor_check $levels 1.2] {list [dict get $row qcrit_fC] [dict get $row expected_fC]}
} -result {{6.01924 6} {6.01924 6}}

test anchor-2 {0.99% off passes and 1.01% off fails, at either level} -body {
    set result {}
    foreach {low high} {6.0594 6.0606 6.0606 6.0594} {
        lappend result [catch {jetcor::qcrit::anchor_check [dict create 0 [dict create qcrit_fC $low] 1 [dict create qcrit_fC $high]] 1.2} message]
    }
    list {*}$result [catch {jetcor::qcrit::anchor_check {0 {qcrit_fC 5.9394} 1 {qcrit_fC 6}} 1.2}] \
        [llength [jetcor::qcrit::anchor_check {0 {qcrit_fC 5.9406} 1 {qcrit_fC 6}} 1.2]]
} -result {1 1 1 2}

test anchor-3 {the anchor deck starts the capacitor at each level's rail from uic and strikes it toward the other} -body {
    set text [jetcor::qcrit::anchor_deck 1.2]
    list [regexp {Cbare bare 0 1e-14 IC=\{launch\}} $text] [llength [regexp -all -inline {tran 1e-11 \$&stop 0 1e-11 uic} $text]] \
        [regexp {stop when v\(bare\) > 0.6} $text] [regexp {stop when v\(bare\) < 0.6} $text]
} -result {1 2 1 1}

# DECKS

test deck-1 {each level's search: fourteen runs, its own diffusion's charge in coulombs at 1e-15 a fC, the other zeroed, the stop at the path end} -body {
    set lines [jetcor::qcrit::level_lines 1 1.8 p {a b c} {0 1 1} 1.8 2500 1]
    list [lsearch -inline $lines {foreach run *}] [lsearch -inline $lines {let coulombs = *}] \
        [lsearch -inline $lines {alterparam q_* = *}] [lsearch -all -inline $lines {stop when *}] \
        [lsearch -inline $lines {set window = *}] [lsearch -inline $lines {tran *}] \
        [llength [lsearch -all $lines {if abs(final_* - *) >= 0.01}]]
} -result {{foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {let coulombs = $charge * 1e-15} {alterparam q_n = 0} {{stop when v(c) < 0.9}} {set window = "2.5e-09"} {tran 1e-11 $&stop 0 1e-11} 3}

test deck-2 {a path end resting low stops above VDD/2, and a search without settling watches no return} -body {
    set lines [jetcor::qcrit::level_lines 0 0 n {a b} {1 0} 1.2 2000 0]
    list [lsearch -all -inline $lines {stop when *}] [lsearch -all -inline $lines {meas tran extreme *}] \
        [llength [lsearch -all $lines {if abs(final_*}]] [lsearch -inline $lines {alterparam q_n = *}]
} -result {{{stop when v(b) > 0.6}} {{meas tran extreme max v(b)}} 0 {alterparam q_n = $&coulombs}}

test direct-deck-1 {the direct deck converts fC to coulombs itself, and its sense currents are positive while charge is delivered} -body {
    list [jetcor::direct::to_coulombs 1] [jetcor::direct::to_coulombs 1000] [jetcor::direct::source_lines y n direct_n] \
        [jetcor::direct::source_lines y p direct_p] [catch {jetcor::direct::to_coulombs 0}] [catch {jetcor::direct::source_lines y x direct_x}]
} -result {1.000000000e-15 1.000000000e-12 {{Vsense_n y direct_n 0} {Idirect_n direct_n 0 EXP(0 {direct_n/1.5e-10} 1e-10 5e-11 1e-10 2e-10)}} {{Vsense_p direct_p y 0} {Idirect_p 0 direct_p EXP(0 {direct_p/1.5e-10} 1e-10 5e-11 1e-10 2e-10)}} 1 1}

test direct-deck-2 {a direct run sets its charge in coulombs, zeroes the other diffusion and integrates its own sense current to the window's end} -body {
    set lines [jetcor::direct::run_lines 0 lower 0 n 121.726 {a b c} {1 0 0} 1.2 3355.32]
    list [lsearch -inline $lines {alterparam direct_n = *}] [lsearch -inline $lines {alterparam direct_p = *}] \
        [lsearch -inline $lines {meas tran delivered *}] [lsearch -inline $lines {tran *}] [lsearch -all -inline $lines {stop when*}]
} -result {{alterparam direct_n = 1.217260000e-13} {alterparam direct_p = 0} {meas tran delivered integ i(vsense_n) from=1e-10 to=$&stop} {tran 1e-11 $&stop 0 1e-11} {}}

# DIRECT RUNS

test margin-1 {the margin is 5% of the critical charge or 1 fC, whichever is larger} {
    list [jetcor::direct::margin 40] [jetcor::direct::margin 20] [jetcor::direct::margin 10] \
        [jetcor::direct::charges 40] [jetcor::direct::charges 10] [jetcor::direct::charges 0.5]
} {2.0 1.0 1.0 {lower 38 higher 42} {lower 9 higher 11} {higher 1.5}}

test direct-1 {the recorded direct session: four runs, delivered charge within 0.2%, each level held} -body {
    set runs [jetcor::direct::parse [file join $cases qcrit_direct.out] $direct_plan 1.2]
    set result {}
    foreach level {0 1} qcrit {128.133 66.3777} {
        foreach side {lower higher} {
            set run [dict get $runs $level $side]
            lappend result [dict get $run crossed] [expr {abs([dict get $run delivered_fC] / [dict get $run charge_fC] - 1) < 0.002}]
        }
        lappend result [jetcor::direct::verdict $qcrit [dict get $runs $level]]
    }
    set result
} -result {0 1 1 1 {} 0 1 1 1 {}}

proc run {charge delivered crossed} {
    return [dict create charge_fC $charge delivered_fC $delivered crossed $crossed]
}

test direct-2 {a lower charge 4.9% below is inside the margin and fails, 5.1% below passes; so for the higher} -body {
    list [jetcor::direct::verdict 40 [dict create lower [run 38.04 38.04 0] higher [run 42 42 1]]] \
        [jetcor::direct::verdict 40 [dict create lower [run 37.96 37.96 0] higher [run 42 42 1]]] \
        [jetcor::direct::verdict 40 [dict create lower [run 38 38 0] higher [run 41.96 41.96 1]]] \
        [jetcor::direct::verdict 40 [dict create lower [run 38 38 0] higher [run 42.04 42.04 1]]]
} -result {{{the lower run's 38.04 fC is within 2.0 fC of the critical charge 40 fC}} {} {{the higher run's 41.96 fC is within 2.0 fC of the critical charge 40 fC}} {}}

test direct-3 {below 20 fC the margin is 1 fC: 0.99 fC away fails and 1.01 fC passes} -body {
    list [jetcor::direct::verdict 10 [dict create lower [run 9.01 9.01 0] higher [run 11.01 11.01 1]]] \
        [jetcor::direct::verdict 10 [dict create lower [run 8.99 8.99 0] higher [run 10.99 10.99 1]]]
} -result {{{the lower run's 9.01 fC is within 1.0 fC of the critical charge 10 fC}} {{the higher run's 10.99 fC is within 1.0 fC of the critical charge 10 fC}}}

test direct-4 {delivered charge 0.99% off passes and 1.01% off fails, either way} -body {
    list [jetcor::direct::verdict 40 [dict create lower [run 38 38.3762 0] higher [run 42 41.5842 1]]] \
        [llength [jetcor::direct::verdict 40 [dict create lower [run 38 38.3838 0] higher [run 42 41.5758 1]]]]
} -result {{} 2}

test direct-5 {a lower run that crosses, a higher run that does not and a missing run each fail} -body {
    list [jetcor::direct::verdict 40 [dict create lower [run 38 38 1] higher [run 42 42 0]]] \
        [jetcor::direct::verdict 0.5 [dict create higher [run 1.5 1.5 1]]]
} -result {{{the path end crosses VDD/2 at the lower charge, 38 fC} {the path end does not cross VDD/2 at the higher charge, 42 fC}} {{no lower run at -0.5 fC, which is not a positive charge}}}

test direct-6 {a direct run that stopped before its stop time, one with another charge, and a missing run fail} -body {
    set line {DIRECT 1 higher 69.6966 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=0.421008 delivered=6.97564E-14}
    set stopped [edited qcrit_direct.out [list $line [list [string map {last=3.45532E-09 last=3E-09} $line]]]]
    set moved [edited qcrit_direct.out [list $line [list [string map {69.6966 70} $line]]]]
    set missing [edited qcrit_direct.out [list $line {} \
        {OUTPUT 1 higher 1 initial=2.87894E-07 final=9.12315E-06} {} {OUTPUT 1 higher 2 initial=1.2 final=1.19998} {} \
        {OUTPUT 1 higher 3 initial=1.2 final=1.19993} {}]]
    list [catch {jetcor::direct::parse $stopped $direct_plan 1.2} a] [string match {*higher charge, attempt 1: the run stopped at 3e-09 s, before its stop time 3.45532e-09 s} $a] \
        [catch {jetcor::direct::parse $moved $direct_plan 1.2} b] [string match {*attempt 1: charge 70 fC, planned 69.6966 fC} $b] \
        [catch {jetcor::direct::parse $missing $direct_plan 1.2} c] [string match {*launching level 1, higher charge: no run} $c]
} -result {1 1 1 1 1 1}

# THE MODEL'S FIGURE

test model-1 {the model's critical charge worked by hand on the committed sky130 nand2_1 table and an inverter of unequal edges} -body {
    # At 9.12787 fF, a grid load, the table's entry A=0 B=1 pulling Y down gives 69.587 ps at
    # 50 fC and 529.52 ps at 100 fC, and no upset at 30 fC. Y rests high, so the inverter's
    # output leads with a rise. With a rise delay of 100 ps eq (2) kills 69.6 ps and passes
    # 529.5 ps: 100 fC. With the rise at 50 ps it leaves 2 * (69.587 - 50) = 39.2 ps: 50 fC.
    # At 600 ps, 529.5 ps dies and 696.88 ps at 200 fC leaves 193.8 ps: 200 fC. At 2000 ps
    # even 1044.5 ps at 1000 fC dies, so none.
    set table [jetcor::pulsetable::read [file join $root models sky130A tt_025C_1v80 sky130_fd_sc_hd__nand2_1.pulse]]
    set entry {bias {A 0 B 1} net Y diffusion n rest 1}
    set stages [list [stage g0 nand2_1 A {B 1} 9.12787] [stage g1 inv_1 A {} 2]]
    list [jetcor::qcrit::model $stages [dict create sky130_fd_sc_hd__inv_1 [flat_inverter 10 5]] $table $entry 1] \
        [jetcor::qcrit::model $stages [dict create sky130_fd_sc_hd__inv_1 [flat_inverter 5 10]] $table $entry 1] \
        [jetcor::qcrit::model $stages [dict create sky130_fd_sc_hd__inv_1 [flat_inverter 60 60]] $table $entry 1] \
        [jetcor::qcrit::model $stages [dict create sky130_fd_sc_hd__inv_1 [flat_inverter 200 200]] $table $entry 1]
} -result {100 50 200 {}}

test model-2 {the model's least over both levels skips a level with none, and is empty where neither has one} -body {
    list [jetcor::qcrit::model_least {0 {model_fC 200} 1 {model_fC 100}}] [jetcor::qcrit::model_least {0 {model_fC 100} 1 {model_fC 200}}] \
        [jetcor::qcrit::model_least {0 {model_fC {}} 1 {model_fC 300}}] [jetcor::qcrit::model_least {0 {model_fC {}} 1 {model_fC {}}}]
} -result {100 100 300 {}}

# RESULT FILES

proc record {} {
    set block {entry {bias {A 1 B 0} net Y diffusion n rest 1} rests {1 0 0} qcrit_fC 128.133 bracket_fC {127.774 128.133}
        runs {} direct {} failures {} model_fC 200}
    return [dict create format jetcor-qcrit-1 kit ihp-sg13g2 library sg13g2_stdcell corner typ_1p20V_25C design adder4 path 9 \
        from b\[0\] to sum\[0\] stages {} levels [dict create 0 $block 1 [dict replace $block qcrit_fC 66.3777 model_fC 100]] \
        qcrit_fC 66.3777 level 1 model_fC 100 bisection_s 5.4 direct_s 1.1]
}

test file-1 {a result whose critical charge is not its levels' least, one without a key and one that is not a record fail} -body {
    list [dict get [jetcor::qcrit::check r [record]] qcrit_fC] \
        [catch {jetcor::qcrit::check r [dict replace [record] qcrit_fC 128.133 level 0]} a] $a \
        [catch {jetcor::qcrit::check r [dict remove [record] direct_s]} b] $b \
        [catch {jetcor::qcrit::check r {a b c}} c] $c
} -result {66.3777 1 {r: critical charge 128.133 fC at level 0, where the levels give 66.3777 fC at level 1} 1 {r: no direct_s} 1 {r: not a critical-charge file}}

test collect-1 {every reported path needs its result: a missing one and one that its direct runs missed fail} -body {
    set folder [file join $work collect]
    file mkdir [file join $folder build paths sg13g2_stdcell typ_1p20V_25C adder4]
    file copy -force [file join $cases paths_adder_sg13g2.txt] [file join $folder build paths sg13g2_stdcell typ_1p20V_25C adder4 paths.txt]
    set here_before [pwd]
    cd $folder
    set paths [jetcor::paths::parse_report [jetcor::read_text build/paths/sg13g2_stdcell/typ_1p20V_25C/adder4/paths.txt "report"]]
    set index 0
    foreach path $paths {
        incr index
        set content [dict replace [record] path $index from [dict get $path startpoint] to [dict get $path endpoint]]
        if {$index == 2} {
            dict set content levels 0 failures {{the path end does not cross VDD/2 at the higher charge, 134.54 fC}}
        }
        if {$index != 3} {
            jetcor::write_generated [jetcor::qcrit::result_path sg13g2_stdcell adder4 $index] test $content stages
        }
    }
    set status [catch {jetcor::qcrit::collect sg13g2_stdcell adder4} message]
    cd $here_before
    list [llength $paths] $status [lmap line [split $message \n] {regsub {: build/qcrit/.*} $line {}}]
} -result {10 1 {{adder4 path 2, launching level 0: the path end does not cross VDD/2 at the higher charge, 134.54 fC} {adder4 path 3 has no critical charge}}}

test parse-9 {a charge 0.9e-4 off the bisection's passes as printing, 1.1e-4 off fails} -body {
    set near [edited qcrit_session.out [list $level0_run3 [list [string map {{ 3.16228 } { 3.16256 }} $level0_run3]]]]
    set far [edited qcrit_session.out [list $level0_run3 [list [string map {{ 3.16228 } { 3.16263 }} $level0_run3]]]]
    list [dict get [parse_session $near] 0 qcrit_fC] [catch {parse_session $far} message] [string match {*run 3: charge 3.16263 fC, where the bisection needs 3.16228 fC} $message]
} -result {128.133 1 1}

test direct-7 {rounding: a lower run 0.9e-5 inside its margin passes, 1.1e-5 inside fails, and a garbled line fails} -body {
    set line {DIRECT 1 higher 69.6966 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=0.421008 delivered=6.97564E-14}
    set garbled [edited qcrit_direct.out [list $line [list [string map {{DIRECT 1 higher} {DIRECT 1 highest}} $line]]]]
    list [jetcor::direct::verdict 40 [dict create lower [run 38.000342 38.000342 0] higher [run 42 42 1]]] \
        [llength [jetcor::direct::verdict 40 [dict create lower [run 38.000418 38.000418 0] higher [run 42 42 1]]]] \
        [catch {jetcor::direct::parse $garbled $direct_plan 1.2} message] [string match {*garbled line 'DIRECT 1 highest*} $message]
} -result {{} 1 1 1}

# REPORT

test report-1 {a critical charge within the model's interval: above the listed charge below its figure, at most the figure} {
    list [jetcor::qcritreport::within_model 100 66] [jetcor::qcritreport::within_model 100 50] [jetcor::qcritreport::within_model 100 50.01] \
        [jetcor::qcritreport::within_model 100 100] [jetcor::qcritreport::within_model 100 100.01] [jetcor::qcritreport::within_model {} 66] \
        [jetcor::qcritreport::within_model 1 0.5]
} {1 0 1 1 0 0 1}

test report-2 {a summary without its records fails, and one not written says the step did not run} -body {
    set folder [file join $work report]
    file mkdir [file join $folder build qcrit]
    set channel [open [file join $folder build qcrit summary_sg13g2_stdcell.txt] w]
    puts $channel {library sg13g2_stdcell designs adder4 anchor {} least {}}
    close $channel
    set here_before [pwd]
    cd $folder
    set status [catch {jetcor::qcritreport::lines sg13g2_stdcell} message]
    set absent [jetcor::qcritreport::lines sky130_fd_sc_hd]
    cd $here_before
    list $status $message $absent
} -result {1 {build/qcrit/summary_sg13g2_stdcell.txt: no 'records'} {{The critical charges did not run in this `make test`.} {}}}

# FOUND BY A SURVEY OF ONE-LINE CHANGES

test deck-3 {a run's charge is the bracket's bottom, then its top, then the middle; a crossing lowers the top, and a bracket end on the wrong side stops the search} -body {
    set lines [jetcor::qcrit::level_lines 1 1.8 p {a b c} {0 1 1} 1.8 2500 1]
    set first [lsearch -exact $lines {if $run = 1}]
    set bracket [lsearch -exact -start [expr {$first + 1}] $lines {if $run = 1}]
    list [lrange $lines $first [expr {$first + 8}]] [lrange $lines $bracket [expr {$bracket + 16}]]
} -result {{{if $run = 1} {let charge = $low} end {if $run = 2} {let charge = $high} end {if $run > 2} {let charge = sqrt($low * $high)} end} {{if $run = 1} {if $crossed = 1} {set searching = "0"} end end {if $run = 2} {if $crossed = 0} {set searching = "0"} end end {if $run > 2} {if $crossed = 1} {set high = "$charge"} else {set low = "$charge"} end end}}

test deck-4 {each run: four attempts at most, the last point and the one before it, each stage held to its own rail, the crossing on the path end's side and a window twice as long} -body {
    set lines [jetcor::qcrit::level_lines 1 1.8 p {a b c} {0 1 1} 1.8 2500 1]
    lsearch -all -inline -regexp $lines {^(repeat|let (last|prior|final|longer) =|if extreme|if abs)}
} -result {{repeat 4} {let last = time[count - 1]} {let prior = v(c)[count - 2]} {let final = v(c)[count - 1]} {if abs(final_1 - 0) >= 0.01} {if abs(final_2 - 1.8) >= 0.01} {if abs(final_3 - 1.8) >= 0.01} {if extreme < 0.9} {let longer = 2 * $window}}

test deck-5 {the bisection deck strikes the first stage's output and launches level 0 at 0 V and level 1 at VDD} -body {
    set kit ihp-sg13g2
    set corner typ_1p20V_25C
    set stages {}
    foreach {instance type from to in out delay slew load in_slew state} {
        _29_ inv_1   A  Y fall rise  53.9  37.0  3.7 96.6 {}
        _30_ nand2_1 B  Y rise fall  69.2  54.3  7.4 37.0 {A 1}
        _31_ a21oi_1 A1 Y fall rise  77.4  61.8  3.8 54.3 {A2 1 B1 0}
        _32_ inv_1   A  Y rise fall  56.0  34.6  9.0 61.8 {}
        _34_ nand2_1 A  Y fall rise  36.7  36.8  3.8 34.6 {B 1}
        _35_ nand2_1 A  Y rise fall  85.5  82.9 12.7 36.8 {B 1}
        _37_ a21oi_1 A1 Y fall rise  96.9  74.6  5.4 82.9 {A2 1 B1 0}
        _40_ xor2_1  B  X rise rise 117.4  71.6  5.0 74.6 {A 0}
    } {
        lappend stages [dict create instance $instance cell sg13g2_$type from_pin $from to_pin $to in_edge $in out_edge $out \
            delay_ps $delay slew_ps $slew load_fF $load in_slew_ps $in_slew state $state]
    }
    set options [dict create folder [file join $work write] subckt [file join $cases pathdeck_sg13g2_path.subckt] \
        header [jetcor::libhead::read $kit $corner {}] slew_ps 96.6 load_fF 5 arrival_ps 593.1 \
        pin_capacitance_fF {_26_/B 2.5} load_levels {{_49_ B} 0 {_47_ A} 1 {_42_ B} 0 {_46_ A} 1}]
    set setup [dict create text [jetcor::read_text [file join $cases pathdeck_sg13g2_path.sp] "test case"] stages $stages options $options]
    set plan {}
    foreach level {0 1} {
        dict set plan $level [dict create entry [jetcor::strikedeck::first_entry $kit $stages $level] \
            rests [jetcor::strikedeck::resting $kit $stages $level]]
    }
    set lines [split [dict get [jetcor::qcrit::write $setup $kit $corner $plan] text] \n]
    list [lsearch -all -inline -glob $lines {Istrike_*}] [lsearch -all -inline -glob $lines {alterparam launch*}]
} -result {{{Istrike_n _29__y 0 EXP(0 {q_n/1.5e-10} 1e-10 5e-11 1e-10 2e-10)} {Istrike_p 0 _29__y EXP(0 {q_p/1.5e-10} 1e-10 5e-11 1e-10 2e-10)}} {{alterparam launch = 0} {alterparam launch = 1.2}}}

test judge-4 {a last point just past the stop time or just short of it fails, and four attempts that never return give the retry limit} -body {
    set past [attempt 2e-09 2.10003e-09 1.1 1.2 1.2 {0 1.2}]
    set short [attempt 2e-09 2.09e-09 1.1 1.2 1.2 {0 1.2}]
    set attempts {}
    foreach window {2e-09 4e-09 8e-09 1.6e-08} {
        lappend attempts [attempt $window [expr {$window + 1e-10}] 1.1 1.2 1.2 {0.0101 1.2}]
    }
    list [catch {jetcor::qcrit::judge run [list $past] {0 1} 1.2 1} a] $a \
        [catch {jetcor::qcrit::judge run [list $short] {0 1} 1.2 1} b] $b \
        [catch {jetcor::qcrit::judge run $attempts {0 1} 1.2 1} c] $c
} -result {1 {run, attempt 1: the run ended at 2.10003e-09 s, past its stop time 2.1e-09 s} 1 {run, attempt 1: the run stopped at 2.09e-09 s, before its stop time 2.1e-09 s, and not at the path end's first crossing of VDD/2} 1 {run: an output has not returned within 10.0 mV of its rail after 3 longer windows}}

test parse-10 {a run 0, a second attempt at another charge and a stage given twice in one attempt fail} -body {
    set zero [edited qcrit_session.out [list $level0_run1 [list {BISECT 0 0 0.01 x=1} $level0_run1]]]
    set again [edited qcrit_session.out [list $level0_run3 [list $level0_run3 [string map {3.16228 3.2} $level0_run3]]]]
    set node {NODE 0 3 2 initial=2.82672E-07 final=2.82654E-07}
    set twice [edited qcrit_session.out [list $node [list $node $node]]]
    list [catch {parse_session $zero} a] [string match {*garbled line 'BISECT 0 0 0.01 x=1'} $a] \
        [catch {parse_session $again} b] [string match {*launching level 0, run 3: charge 3.2 fC after 3.16228 fC} $b] \
        [catch {parse_session $twice} c] [string match {*launching level 0, run 3: a second result of stage 2 in one attempt} $c]
} -result {1 1 1 1 1 1}

test anchor-4 {the anchor strikes with p at level 0 and n at level 1, and its rows name them so} -body {
    list [regexp -all -inline {alterparam q_[np] = \S+} [jetcor::qcrit::anchor_deck 1.2]] \
        [lmap row [jetcor::qcrit::anchor_check {0 {qcrit_fC 6} 1 {qcrit_fC 6}} 1.2] {dict get $row diffusion}]
} -result {{{alterparam q_n = 0} {alterparam q_p = $&coulombs} {alterparam q_p = 0} {alterparam q_n = $&coulombs}} {p n}}

test file-2 {a result with the right charge at the wrong level, the wrong charge at the right level, or another format fails} -body {
    list [catch {jetcor::qcrit::check r [dict replace [record] level 0]} a] $a \
        [catch {jetcor::qcrit::check r [dict replace [record] qcrit_fC 70]} b] $b \
        [catch {jetcor::qcrit::check r [dict replace [record] format jetcor-qcrit-0]} c] $c
} -result {1 {r: critical charge 66.3777 fC at level 0, where the levels give 66.3777 fC at level 1} 1 {r: critical charge 70 fC at level 1, where the levels give 66.3777 fC at level 1} 1 {r: format 'jetcor-qcrit-0', not jetcor-qcrit-1}}

test collect-2 {a result of another corner or another library fails} -body {
    set folder [file join $work collect2]
    set report [file join $folder build paths sg13g2_stdcell typ_1p20V_25C adder4 paths.txt]
    file mkdir [file dirname $report]
    file copy -force [file join $cases paths_adder_sg13g2.txt] $report
    set here_before [pwd]
    cd $folder
    set index 0
    foreach path [jetcor::paths::parse_report [jetcor::read_text $report "report"]] {
        incr index
        set content [dict replace [record] path $index from [dict get $path startpoint] to [dict get $path endpoint]]
        switch -- $index {
            4 { dict set content corner typ_1p50V_25C }
            5 { dict set content library sg13g2_other }
        }
        jetcor::write_generated [jetcor::qcrit::result_path sg13g2_stdcell adder4 $index] test $content stages
    }
    set status [catch {jetcor::qcrit::collect sg13g2_stdcell adder4} message]
    cd $here_before
    list $status [split $message \n]
} -result {1 {{build/qcrit/sg13g2_stdcell/adder4_4.qcrit is not the result of adder4 path 4 at typ_1p20V_25C} {build/qcrit/sg13g2_stdcell/adder4_5.qcrit is not the result of adder4 path 5 at typ_1p20V_25C}}}

test direct-deck-3 {each direct run: four attempts at most, the path end's extreme on its side, each stage held to its own rail and a window twice as long} -body {
    set lines [jetcor::direct::run_lines 1 higher 1.2 p 69.6966 {a b c} {0 1 1} 1.2 3355.32]
    lsearch -all -inline -regexp $lines {^(repeat|meas tran extreme|if extreme|if abs|let longer)}
} -result {{repeat 4} {meas tran extreme min v(c)} {if abs(final_1 - 0) >= 0.01} {if abs(final_2 - 1.2) >= 0.01} {if abs(final_3 - 1.2) >= 0.01} {if extreme < 0.6} {let longer = 2 * $window}}

test direct-9 {the recorded window in ps; a run just short of its stop, one not back on its rail, a window not doubled and five attempts fail} -body {
    set line {DIRECT 0 lower 121.726 window=3.35532e-09 last=3.45532E-09 stop=3.45532E-09 extreme=0.576685 delivered=1.21831E-13}
    set first {OUTPUT 0 lower 1 initial=1.2 final=1.19997}
    set second {OUTPUT 0 lower 2 initial=2.82672E-07 final=-1.15389E-06}
    set third {OUTPUT 0 lower 3 initial=5.43048E-08 final=5.91715E-08}
    set away [string map {final=-1.15389E-06 final=0.3} $second]
    set short [edited qcrit_direct.out [list $line [list [string map {last=3.45532E-09 last=3.45528E-09} $line]]]]
    set unreturned [edited qcrit_direct.out [list $second [list $away]]]
    set same [edited qcrit_direct.out [list $line [list $line $first $away $third $line]]]
    set attempts {}
    foreach scale {1 2 4 8 16} {
        set window [format %.6g [expr {3.35532e-09 * $scale}]]
        set stop [format %.6g [expr {$window + 1e-10}]]
        lappend attempts [string map [list window=3.35532e-09 window=$window last=3.45532E-09 last=$stop stop=3.45532E-09 stop=$stop] $line]
        if {$scale < 16} {
            lappend attempts $first $away $third
        }
    }
    set five [edited qcrit_direct.out [list $line $attempts]]
    set runs [jetcor::direct::parse [file join $cases qcrit_direct.out] $direct_plan 1.2]
    list [dict get $runs 0 lower window_ps] \
        [catch {jetcor::direct::parse $short $direct_plan 1.2} a] [string match {*lower charge, attempt 1: the run stopped at 3.45528e-09 s, before its stop time 3.45532e-09 s} $a] \
        [catch {jetcor::direct::parse $unreturned $direct_plan 1.2} b] [string match {*launching level 0, lower charge: an output has not returned within 10.0 mV of its rail after 0 longer windows} $b] \
        [catch {jetcor::direct::parse $same $direct_plan 1.2} c] [string match {*lower charge, attempt 2: window 3.35532e-09 s is not twice the 3.35532e-09 s before it} $c] \
        [catch {jetcor::direct::parse $five $direct_plan 1.2} d] [string match {*launching level 0, lower charge: 5 attempts, more than 4} $d]
} -result {3355.32 1 1 1 1 1 1 1 1}

# The session's deck, ngspice run and parser are replaced for this test, so that it sees the
# plan the session builds without running ngspice
test direct-10 {the direct session plans each level's own resting levels and its charges around its critical charge} -setup {
    rename jetcor::direct::write saved_write
    rename jetcor::pathdeck::run saved_run
    rename jetcor::direct::parse saved_parse
    proc jetcor::direct::write {setup kit corner plan} { return [dict create text "" vdd 1.2] }
    proc jetcor::pathdeck::run {folder text kit} { return "" }
    proc jetcor::direct::parse {log plan vdd} { return $plan }
} -body {
    set design [dict create kit ihp-sg13g2 corner typ_1p20V_25C library test_library name stub]
    set bisection [dict create setup {options {}} levels [dict create \
        0 [dict create entry low rests {1 0 0} qcrit_fC 128.133] 1 [dict create entry high rests {0 1 1} qcrit_fC 66.3777]]]
    jetcor::direct::session $design 1 $bisection
} -cleanup {
    rename jetcor::direct::write {}
    rename jetcor::pathdeck::run {}
    rename jetcor::direct::parse {}
    rename saved_write jetcor::direct::write
    rename saved_run jetcor::pathdeck::run
    rename saved_parse jetcor::direct::parse
} -result {0 {entry low rests {1 0 0} charges {lower 121.726 higher 134.54}} 1 {entry high rests {0 1 1} charges {lower 63.0588 higher 69.6966}}}

test direct-deck-4 {a direct run stops one window after the strike's t0, as the recorded session did} -body {
    set lines [jetcor::direct::run_lines 0 lower 0 n 121.726 {a b c} {1 0 0} 1.2 3355.32]
    set vectors [dict get [control [lrange $lines 0 [lsearch -glob $lines {let stop = *}]]] vectors]
    format %.6g [dict get $vectors stop]
} -result 3.45532e-09

# The report and the session are replaced, so that the test sees which index gets past the check
test path-1 {the last path sta reported is run, and one past it fails} -setup {
    rename jetcor::timedpath::reported saved_reported
    rename jetcor::qcrit::session saved_session
    proc jetcor::timedpath::reported {design} { return {first second third} }
    proc jetcor::qcrit::session {design path index} { error "session of path $index, $path" }
} -body {
    set design [dict create kit ihp-sg13g2 corner typ_1p20V_25C name adder4]
    lmap index {3 4} {
        catch {jetcor::qcrit::run_path $design $index {} {}} message
        set message
    }
} -cleanup {
    rename jetcor::timedpath::reported {}
    rename jetcor::qcrit::session {}
    rename saved_reported jetcor::timedpath::reported
    rename saved_session jetcor::qcrit::session
} -result {{session of path 3, third} {adder4 has no path '4'; sta reported 3}}

cleanupTests
