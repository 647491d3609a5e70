package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set work [file join $root build pulsecharges test]
file delete -force $work
file mkdir $work

source [file join $here pulsehand.tcl]
set hand [lookup_table]

# The hand table's intervals of two neighbouring runs, from the largest charge down: entry 0 at
# 10 fF between 50 and 100 fC (300 and 400 ps), 20 and 50 fC (200 and 300 ps), 16 and 20 fC and
# 12.8 and 16 fC, at 20 fF three and at 40 fF two; entry 1 two at 10 fF and two at 20 fF.
proc check_at {entry load low high charge width {round 1}} {
    return [dict create round $round entry $entry load_fF $load low_fC $low high_fC $high charge_fC $charge band 0 \
        upset [expr {$width > 0}] width_ps $width]
}

proc judged {table check kept {probes 0}} {
    return [dict merge [jetcor::pulsecharges::judge $table $check] [dict create kept $kept probes $probes]]
}

# Passed checks on the line of every interval of the hand table but those of entry 0 given by
# load and lower charge, by default 10 fF between 50 and 100 fC
proc other_checks {{left {{10 50}}}} {
    lmap check [dict get [checked_fully $::hand] checks] {
        expr {[dict get $check entry] == 0 && [list [dict get $check load_fF] [dict get $check low_fC]] in $left ? [continue] : $check}
    }
}

# A record's run kept from a missed check at 70.7107 fC, 10 fF, entry 0, every other interval
# checked
proc kept_table {} {
    set run [dict create entry 0 load_fF 10 low_fC 50 high_fC 100 round 1 band 0 upset 1 charge_fC 70.7107 \
        width_ps 380 lead_transition_ps 12 trail_transition_ps 85 amplitude_V 1.0 attempts 1]
    set table [jetcor::pulsecharges::keep $::hand [list $run]]
    dict set table checks [concat [list [judged $::hand [check_at 0 10 50 100 70.7107 380] 1]] [other_checks]]
    return $table
}

# INTERVALS

test due-1 {every interval of two neighbouring runs waits for a check at its geometric middle, near the onset as well as between listed charges} {
    lmap interval [jetcor::pulsecharges::due $hand] {
        list [dict get $interval entry] [dict get $interval load_fF] [dict get $interval low_fC] [dict get $interval high_fC] [dict get $interval charge_fC]
    }
} {{0 10 50 100 70.7107} {0 10 20 50 31.6228} {0 10 16 20 17.8885} {0 10 12.8 16 14.3108} {0 20 50 100 70.7107} {0 20 40 50 44.7214} {0 20 32 40 35.7771} {0 40 80 100 89.4427} {0 40 64 80 71.5542} {1 10 80 100 89.4427} {1 10 64 80 71.5542} {1 20 89.4427 100 94.5742} {1 20 80 89.4427 84.5897}}

test due-2 {an interval with a check waits no more; the halves of a kept run wait; an interval the deck's digits cannot split holds none} {
    set checked [dict replace $hand checks [list [judged $hand [check_at 0 20 50 100 70.7107 330] 0]]]
    set kept [kept_table]
    set entries [dict get $hand entries]
    set entry [lindex $entries 0]
    set records [dict get $entry loads]
    set runs [dict get [lindex $records 1] runs]
    lset runs 1 [dict replace [lindex $runs 1] charge_fC 99.9999]
    lset records 1 [dict replace [lindex $records 1] runs $runs]
    set narrow [dict replace $hand entries [lreplace $entries 0 0 [dict replace $entry loads $records]]]
    lmap table [list $checked $kept $narrow] {
        lmap interval [jetcor::pulsecharges::due $table] {
            list [dict get $interval load_fF] [dict get $interval low_fC] [dict get $interval high_fC]
        }
    }
} {{{10 50 100} {10 20 50} {10 16 20} {10 12.8 16} {20 40 50} {20 32 40} {40 80 100} {40 64 80} {10 80 100} {10 64 80} {20 89.4427 100} {20 80 89.4427}} {{10 70.7107 100} {10 50 70.7107}} {{10 50 100} {10 20 50} {10 16 20} {10 12.8 16} {20 40 99.9999} {20 32 40} {40 80 100} {40 64 80} {10 80 100} {10 64 80} {20 89.4427 100} {20 80 89.4427}}}

# JUDGEMENT

# The line at 70.7107 fC between 300 ps at 50 fC and 400 ps at 100 fC reads 350 ps. A check is
# judged within half the held-out bound, 2.5% or 1 ps: 358.9 ps is 2.48% above the line and
# 359.0 ps 2.51%; 341.5 ps is 2.49% below and 341.4 ps 2.52%.
test judge-1 {a check just past half the bound misses and one just inside passes, either side of the line} {
    lmap width {358.9 359.0 341.5 341.4} {
        dict get [jetcor::pulsecharges::judge $hand [check_at 0 10 50 100 70.7107 $width]] pass
    }
} {1 0 1 0}

test judge-2 {a check reads its own record's line, not the lookup between loads} {
    list [dict get [jetcor::pulsecharges::judge $hand [check_at 0 10 50 100 70.7107 350]] lookup_ps] \
        [dict get [jetcor::pulsecharges::judge $hand [check_at 0 20 50 100 70.7107 325]] lookup_ps]
} {350.00 325.00}

test judge-3 {a check at a load no record has fails} -body {
    jetcor::pulsecharges::judge $hand [check_at 0 15 50 100 70.7107 350]
} -returnCodes error -result {hand: entry 0 has no record at 15 fF}

test keep-1 {kept runs lie in their records from the largest charge down, whichever order they come in, as middle runs} {
    set first [dict create entry 0 load_fF 10 low_fC 50 high_fC 100 round 1 band 0 upset 1 charge_fC 70.7107 \
        width_ps 380 lead_transition_ps 12 trail_transition_ps 85 amplitude_V 1.0 attempts 1]
    set second [dict replace $first low_fC 20 high_fC 50 charge_fC 31.6228 width_ps 260]
    lmap order [list [list $first $second] [list $second $first]] {
        set table [jetcor::pulsecharges::keep $hand $order]
        set record [lindex [dict get [lindex [dict get $table entries] 0] loads] 0]
        lmap run [dict get $record runs] {list [dict get $run charge_fC] [dict get $run kind]}
    }
} {{{100 listed} {70.7107 middle} {50 listed} {31.6228 middle} {20 listed} {16 added} {12.8 bisection}} {{100 listed} {70.7107 middle} {50 listed} {31.6228 middle} {20 listed} {16 added} {12.8 bisection}}}

# NOT BORNE OUT

test unborne-1 {a missed check that kept no run, or whose halves wait, is not borne out; one whose halves both passed is} {
    set kept [kept_table]
    set halves [list [judged $kept [check_at 0 10 50 70.7107 59.4604 345 2] 0] [judged $kept [check_at 0 10 70.7107 100 84.0896 390 2] 0]]
    set borne [dict replace $kept checks [concat [dict get $kept checks] $halves]]
    set half [dict replace $kept checks [concat [dict get $kept checks] [lrange $halves 1 1]]]
    set quiet [dict replace $hand checks [concat [list [judged $hand [check_at 0 10 50 100 70.7107 0] 0]] [other_checks]]]
    list [llength [jetcor::pulsecharges::unborne $kept]] [llength [jetcor::pulsecharges::unborne $borne]] \
        [llength [jetcor::pulsecharges::unborne $half]] [llength [jetcor::pulsecharges::unborne $quiet]] \
        [lmap check $halves {dict get $check pass}]
} {1 0 1 1 {1 1}}

test unborne-3 {an interval near the onset that waits with no check on record, and is no half of a missed check, fails the table} -body {
    jetcor::pulsecharges::unborne [dict replace $hand checks [other_checks {{10 12.8}}]]
} -returnCodes error -result {hand: entry 0 has no check between 12.8 and 16 fC at 10 fF}

test unborne-2 {a table with a check not borne out is left out, the check named} {
    set path [jetcor::pulsetable::write [file join $work unborne.pulse] [dict replace [probed_fully [kept_table]] \
        points {{round 0 entry 0 load_fF 15 charge_fC 28 band 1 upset 1 width_ps 130.75 lookup_ps 130.75 error_ps 0.00 error_pct 0.00 pass 1}}]]
    jetcor::pulsepoints::left_out $path
} {hand typ_1p20V_25C is left out of every transient analysis: 1 held-out points, fixed cases, checks or probes miss, the worst check between 50 and 100 fC, A=0 Y n, 10 fF, 70.7107 fC: ngspice 380 ps, lookup 350.00 ps, -30.00 ps (-7.89%)}

# STANDING CHECKS

test standing-1 {a passed check stands while its two runs are neighbours, and no more once a run lies between them} {
    set check [judged $hand [check_at 0 10 50 100 70.7107 352] 0]
    list [jetcor::pulsecharges::standing $hand $check] [jetcor::pulsecharges::standing [kept_table] $check]
} {1 0}

test standing-2 {a standing check whose recorded lookup the file no longer gives fails the table; a check outside its interval or kept though it passed fails the file} {
    set points {{round 0 entry 0 load_fF 15 charge_fC 28 band 1 upset 1 width_ps 130.75 lookup_ps 130.75 error_ps 0.00 error_pct 0.00 pass 1}}
    set check [judged $hand [check_at 0 10 50 100 70.7107 352] 0]
    set good [jetcor::pulsetable::write [file join $work standing.pulse] [dict replace [probed_fully $hand] checks [concat [list $check] [other_checks]] points $points]]
    set bad [jetcor::pulsetable::write [file join $work moved.pulse] [dict replace [probed_fully $hand] checks [concat [list [dict replace $check lookup_ps 340.00]] [other_checks]] points $points]]
    set results [list [jetcor::pulsepoints::left_out $good] [catch {jetcor::pulsepoints::left_out $bad} message] [file tail [lindex $message 0]] [lrange $message 1 end]]
    foreach edit {{charge_fC 120} {kept 1}} {
        lappend results [catch {jetcor::pulsetable::check table [dict replace $hand checks [list [dict replace $check {*}$edit]]]} message] $message
    }
    set results
} {{} 1 moved.pulse: {standing check 1 has lookup_ps 340.00, where the table gives 350.00} 1 {table: check 1 at 120 fC does not lie between 50 and 100 fC} 1 {table: check 1: kept '1' with pass 1 and upset 1}}

test standing-3 {a probe judged before a kept check at one of its records is not judged again from the file; one judged after it is} {
    set kept [kept_table]
    set probe [dict merge [jetcor::pulsepoints::verdict $kept [dict create round 1 entry 0 load_fF 14.1421 charge_fC 31.1294 \
        band 0 ratio 1.5 upset 1 width_ps 200] 200] {added 0}]
    set before [dict replace $kept probes [list $probe] checks [list [dict replace [lindex [dict get $kept checks] 0] probes 1]]]
    set after [dict replace $kept probes [list $probe] checks [list [dict replace [lindex [dict get $kept checks] 0] probes 0]]]
    list [jetcor::pulsepoints::probe_interval_kept t $before $probe] [jetcor::pulsepoints::probe_interval_kept t $after $probe]
} {0 1}

# ROUNDS

# Runs stand in for ngspice. At entry 0 and 10 fF the width bends above the hand table's line
# between 50 and 100 fC, 300 + 100 x ps at x = log2(Q / 50 fC), by 4 x (1 - x) times the bump, and
# it follows every other line of the hand table. With a bump of 20 ps the middle reads 370 ps
# against the line's 350 ps (-5.4%); then the halves read 340 ps against 335 ps (-1.5%) and
# 390 ps against 385 ps (-1.3%).
proc stand_in {bump} {
    proc ::jetcor::pulse::run_points {table points folder kit corner cell text entries header {runs 0}} [string map [list BUMP $bump] {
        lmap point $points {
            set record [jetcor::pulsecharges::record $::hand [dict get $point entry] [dict get $point load_fF]]
            set width [jetcor::pulsetable::load_width $record [dict get $point charge_fC]]
            if {[dict get $point entry] == 0 && [dict get $point load_fF] == 10 && [dict get $point charge_fC] > 50 && [dict get $point charge_fC] < 100} {
                set x [expr {log([dict get $point charge_fC] / 50.0) / log(2.0)}]
                set width [expr {$width + BUMP * 4 * $x * (1 - $x)}]
            }
            dict merge $point [dict create upset 1 width_ps [format %.2f $width] lead_transition_ps 12 trail_transition_ps 85 amplitude_V 1.0 attempts 1]
        }
    }]
}

test refine-1 {a bend that the middle run finds is kept, its halves pass in the next round, and the table stands borne out} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    stand_in 20
} -body {
    set table [jetcor::pulsecharges::refine $hand [file join $work refine] {kit k corner c cell hand text {} entries {} header {}}]
    set record [lindex [dict get [lindex [dict get $table entries] 0] loads] 0]
    list [lmap check [dict get $table checks] {list [dict get $check round] [dict get $check charge_fC] [dict get $check pass] [dict get $check kept]}] \
        [lmap run [lrange [dict get $record runs] 0 2] {list [dict get $run charge_fC] [dict get $run kind]}] \
        [llength [jetcor::pulsecharges::unborne $table]] [llength [jetcor::pulsecharges::due $table]]
} -cleanup {
    rename ::jetcor::pulse::run_points {}
    rename ::saved_run_points ::jetcor::pulse::run_points
} -result {{{1 70.7107 0 1} {1 31.6228 1 0} {1 17.8885 1 0} {1 14.3108 1 0} {1 70.7107 1 0} {1 44.7214 1 0} {1 35.7771 1 0} {1 89.4427 1 0} {1 71.5542 1 0} {1 89.4427 1 0} {1 71.5542 1 0} {1 94.5742 1 0} {1 84.5897 1 0} {2 84.0897 1 0} {2 59.4604 1 0}} {{100 listed} {70.7107 middle} {50 listed}} 0 0}

test refine-2 {a bend that every round misses stops after the rounds and leaves the table not borne out} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    proc ::jetcor::pulse::run_points {table points args} {
        lmap point $points {
            set record [jetcor::pulsecharges::record $table [dict get $point entry] [dict get $point load_fF]]
            set width [expr {[jetcor::pulsetable::load_width $record [dict get $point charge_fC]] * 1.5}]
            dict merge $point [dict create upset 1 width_ps [format %.2f $width] lead_transition_ps 12 trail_transition_ps 85 amplitude_V 1.0 attempts 1]
        }
    }
} -body {
    set table [jetcor::pulsecharges::refine $hand [file join $work refine] {kit k corner c cell hand text {} entries {} header {}}]
    list [lsort -unique [lmap check [dict get $table checks] {dict get $check round}]] [expr {[llength [jetcor::pulsecharges::unborne $table]] > 0}] \
        [expr {[llength [jetcor::pulsecharges::due $table]] > 0}]
} -cleanup {
    rename ::jetcor::pulse::run_points {}
    rename ::saved_run_points ::jetcor::pulse::run_points
} -result {{1 2 3 4 5} 1 1}

# A repair by charge at 75 fC on entry 0 at 10 fF splits that record's checked interval from 50 to
# 100 fC. Its two halves are checked in the repair's own rounds, before the probes beside it.
test repair-checks-1 {the runs of a repair round are checked like every other run} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    rename ::jetcor::pulseloads::add_loads ::saved_add_loads
    rename ::jetcor::pulseloads::probe ::saved_probe
    proc ::jetcor::pulseloads::add_loads {table args} {return $table}
    proc ::jetcor::pulseloads::probe {table args} {
        set ::waiting_at_probe [llength [jetcor::pulsecharges::due $table]]
        return $table
    }
    stand_in 0
} -body {
    set table [checked_fully $hand]
    set plan [list [dict create entry 0 load_fF 10 by charge runs [list [dict create load_fF 10 charge_fC 75]]]]
    set repaired [jetcor::pulse::repair $table $plan 1 [file join $work repair] {kit k corner c cell hand text {} entries {} header {}}]
    set added [lrange [dict get $repaired checks] [llength [dict get $table checks]] end]
    list [lmap check $added {list [dict get $check load_fF] [dict get $check low_fC] [dict get $check high_fC] [dict get $check pass]}] \
        $::waiting_at_probe
} -cleanup {
    rename ::jetcor::pulse::run_points {}
    rename ::saved_run_points ::jetcor::pulse::run_points
    rename ::jetcor::pulseloads::add_loads {}
    rename ::saved_add_loads ::jetcor::pulseloads::add_loads
    rename ::jetcor::pulseloads::probe {}
    rename ::saved_probe ::jetcor::pulseloads::probe
} -result {{{10 75 100 1} {10 50 75 1}} 0}

# REPORT

test report-1 {the report counts checks by round and names the worst check whichever order the checks take} {
    set small [judged $hand [check_at 0 20 50 100 70.7107 345 1] 0]
    set large [judged $hand [check_at 0 10 50 100 70.7107 390 2] 1]
    set within [judged $hand [check_at 0 10 20 50 31.6228 250 1] 0]
    lmap order [list [list $small $large $within] [list $within $large $small]] {
        set counts [jetcor::pulsereport::check_counts [dict replace $hand checks [concat $order [other_checks {{20 50} {10 50} {10 20}}]]]]
        list [dict get $counts run] [dict get $counts missed] [dict get $counts kept] [dict get [dict get $counts worst] width_ps]
    }
} {{{12 1 0 0 0} {1 1 0 0 0} 1 390} {{12 1 0 0 0} {1 1 0 0 0} 1 390}}

cleanupTests
