package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]
set work [file join $root build pulseloads test]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

source [file join $here pulsehand.tcl]
set hand [lookup_table]

# The hand table with entry 1's record at 30 fF added as a boundary load: 100 fC upsets there
# just above its onset 99.5 fC, with one added charge between, and nothing in the list upsets at
# 40 fF
proc bounded_table {} {
    set table $::hand
    set entry [lindex [dict get $table entries] 1]
    set boundary [dict create load_fF 30 grid 0 boundary 1 \
        runs [list [hand_run 100 12 20 80 0.61 listed] [hand_run 99.7497 8 21 81 0.605 added] [hand_run 99.5 4 22 82 0.6 bisection]] \
        break {charge_fC 99.25 amplitude_V 0.59 attempts 1 kind bisection} \
        bisection {low_fC 50 high_fC 100 runs 8} made 10]
    dict set entry loads [linsert [dict get $entry loads] 2 $boundary]
    dict set table entries [lreplace [dict get $table entries] 1 1 $entry]
    dict set table boundaries [list [dict create stage grid round 0 entry 1 from_fF 20 to_fF 40 load_fF 30 far_fF 30.2 steps 6]]
    return [jetcor::pulsetable::check bounded $table]
}
set bounded [bounded_table]
set bounded_entry [lindex [dict get $bounded entries] 1]
set hand_entry [lindex [dict get $hand entries] 1]

# INTERVALS

test interval-1 {both, neither, open and bounded intervals, and a record where every listed charge upsets} {
    set records [dict get $bounded_entry loads]
    set every [dict replace [lindex $records 0] break {}]
    list [jetcor::pulseloads::interval_kind [lindex $records 0] [lindex $records 1]] \
        [jetcor::pulseloads::interval_kind [lindex $records 1] [lindex $records 2]] \
        [jetcor::pulseloads::interval_kind [lindex $records 2] [lindex $records 3]] \
        [jetcor::pulseloads::interval_kind [lindex $records 3] [lindex $records 3]] \
        [jetcor::pulseloads::interval_kind [lindex [dict get $hand_entry loads] 1] [lindex [dict get $hand_entry loads] 2]] \
        [catch {jetcor::pulseloads::interval_kind $every [lindex $records 1]} message] $message
} {both both bounded neither open 1 {every listed charge upsets at 10 fF, so the onset there lies below the list}}

# The hand table's entry 1 upsets at 20 fF and not at 40 fF. With its 10 fF record made one at 5
# fF that holds, its upsetting load is the larger of that interval.
test open-1 {an open interval names its upsetting load first, whichever of the two loads it is} {
    set entry $hand_entry
    set records [dict get $entry loads]
    set turned [list [dict replace [lindex $records 2] load_fF 5 grid 0] {*}[lrange $records 1 end]]
    set other [dict replace $hand entries [list [lindex [dict get $hand entries] 0] [dict replace $entry loads $turned]]]
    list [jetcor::pulseloads::open_intervals $hand] [jetcor::pulseloads::open_intervals $bounded] \
        [jetcor::pulseloads::open_intervals $other]
} {{{entry 1 near_fF 20 far_fF 40}} {} {{entry 1 near_fF 20 far_fF 5} {entry 1 near_fF 20 far_fF 40}}}

# LOOKUP ACROSS A BOUNDARY

# Between 20 fF (threshold 79.8 fC) and the boundary at 30 fF the lookup reads as between any two
# records. The boundary's threshold is 99.5 - 4^2 / ((8^2 - 4^2) / 0.2497) = 99.4168 fC, the
# chords 1.6 and 1.96168 fC/fF, the slopes 60 / (30 / 1.6 + 30 / 1.96168) = 1.76248 at 20 fF and
# (30 * 1.96168 - 10 * 1.6) / 20 = 2.14252 at 30 fF, so at 25 fF the threshold is 89.6084 + 10 *
# (1.76248 - 2.14252) / 8 = 89.1333 fC. Past 30 fF nothing in the list upsets.
# Before the boundary was tabled, 35 fF at 90 fC lay above the one onset of an open interval.
test boundary-lookup-1 {the lookup up to a boundary load, on it and past it, and the open interval it closed} {
    list [format %.4f [jetcor::pulsetable::onset $bounded $bounded_entry 25]] \
        [format %.4f [jetcor::pulsetable::width $bounded $bounded_entry 89 25]] \
        [expr {[jetcor::pulsetable::width $bounded $bounded_entry 99.9 25] > 0}] \
        [format %.4f [jetcor::pulsetable::width $bounded $bounded_entry 100 30]] \
        [jetcor::pulsetable::onset $bounded $bounded_entry 35] \
        [format %.4f [jetcor::pulsetable::width $bounded $bounded_entry 100 30.01]] \
        [format %.4f [jetcor::pulsetable::width $bounded $bounded_entry 5 40]] \
        [catch {jetcor::pulsetable::width $hand $hand_entry 90 35} message] $message
} {89.1333 0.0000 1 12.0000 {} 0.0000 0.0000 1 {hand A=1 Y p: 90 fC at 35 fF lies above the onset 80 fC, where the onset leaves the charge list between 20 and 40 fF}}

test boundary-lookup-2 {a boundary load where the largest listed charge holds, and a grid load marked as one, fail the check} {
    set entry $bounded_entry
    set records [dict get $entry loads]
    set holding [dict replace [lindex $records 2] runs {} bisection {} break {charge_fC 100 amplitude_V 0.5 attempts 1 kind listed}]
    set table [dict replace $bounded entries [list [lindex [dict get $bounded entries] 0] [dict replace $entry loads [lreplace $records 2 2 $holding]]]]
    set grid [dict replace $bounded entries [list [lindex [dict get $bounded entries] 0] [dict replace $entry loads [lreplace $records 0 0 [dict replace [lindex $records 0] boundary 1]]]]]
    list [catch {jetcor::pulsetable::check table $table} a] $a [catch {jetcor::pulsetable::check table $grid} b] $b
} {1 {table: entry 1, load 30 fF: a boundary load where the largest listed charge 100 fC does not upset} 1 {table: entry 1, load 10 fF: a grid load marked as a boundary}}

test boundary-lookup-3 {a boundary entry that names no boundary load of its entry fails} -body {
    jetcor::pulsetable::check table [dict replace $bounded boundaries {{stage grid round 0 entry 0 from_fF 20 to_fF 40 load_fF 30 far_fF 30.2 steps 6}}]
} -returnCodes error -result {table: boundary 1 at 30 fF is no boundary load of entry 0}

# BOUNDARY SESSION

# The recorded boundary session of tests/cases/pulse_record.tcl: sg13g2_inv_1 at 1000 fC, entry 0
# from 300 fF, where it upsets, to 3000 fF, where it holds, and entry 3 from 1 fF to 3000 fF
set session_entries {
    {bias {A 0} rest 1 net Y diffusion n}
    {bias {A 0} rest 1 net Y diffusion p}
    {bias {A 1} rest 0 net Y diffusion n}
    {bias {A 1} rest 0 net Y diffusion p}
}
set open_intervals {{entry 0 near_fF 300 far_fF 3000} {entry 3 near_fF 1 far_fF 3000}}
proc parse_boundaries {path {open ""}} {
    if {$open eq ""} {
        set open $::open_intervals
    }
    jetcor::pulseloads::parse_boundaries $path $open $::session_entries 1000 1.2 $::hand_header
}
proc edited_boundaries {name args} {
    set text [jetcor::read_text [file join $::cases pulse_boundaries.out] session]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "no '$from' in the recorded session"
        }
        set text [string map [list $from $to] $text]
    }
    parse_boundaries [write_file [file join $::work $name] $text]
}

# Entry 0 upsets at 948.683 fF (0.3229 V against 0.6 V) and holds at 1687.02 fF; 1422 / 1409.27 =
# 1.00903, within 1%
test boundary-session-1 {the recorded bisections: the last load that upset and the last that held, within 1%} {
    parse_boundaries [file join $cases pulse_boundaries.out]
} {{entry 0 from_fF 300 to_fF 3000 load_fF 1409.27 far_fF 1422 steps 8} {entry 3 from_fF 1 to_fF 3000 load_fF 1351.34 far_fF 1361.95 steps 10}}

test boundary-session-2 {a load off the middle of its bracket fails} -body {
    edited_boundaries off_middle.out "BOUNDARY 0 1.26509E-12 " "BOUNDARY 0 1.26511E-12 "
} -returnCodes error -match glob -result {*boundary 0 (A=0, Y n), step 3: load 1.26511E-12 F, where the method needs 1.26509e-12 F}

test boundary-session-3 {a bisection cut one run short fails, and a run past the bracket fails} {
    set text [jetcor::read_text [file join $cases pulse_boundaries.out] session]
    regsub -all -line {^RUN BOUNDARY 0 1\.422E-12 .*$} $text "" short
    regsub -all -line {^(WIDTH|EDGE[^\n]*) BOUNDARY 0 1\.422E-12 .*$} $short "" short
    set path [write_file [file join $work short.out] $short]
    list [catch {parse_boundaries $path} a] [string match {*boundary 0 (A=0, Y n): the runs end at 1409.27 and 1434.85 fF, more than 1.0% apart} $a] \
        [catch {parse_boundaries [file join $cases pulse_boundaries.out] {{entry 0 near_fF 300 far_fF 3000} {entry 3 near_fF 1 far_fF 1400}}} b] \
        [string match {*boundary 1 (A=1, Y p), step 1: load 5.47723E-14 F, where the method needs 3.74166e-14 F} $b]
} {1 1 1 1}

test boundary-session-4 {a bound of 7 steps where the recorded bisection took 8 fails} -body {
    set saved $jetcor::pulseloads::boundary_steps
    set jetcor::pulseloads::boundary_steps 7
    parse_boundaries [file join $cases pulse_boundaries.out]
} -cleanup {
    set jetcor::pulseloads::boundary_steps $saved
} -returnCodes error -match glob -result {*boundary 0 (A=0, Y n): the bisection ends after its bound of 7 steps at 1409.27 and 1434.85 fF, more than 1.0% apart}

test boundary-session-5 {a run at another charge, a garbled load and an output with no runs fail} {
    set text [jetcor::read_text [file join $cases pulse_boundaries.out] session]
    set charge [write_file [file join $work charge.out] [string map {"RUN BOUNDARY 1 1.36195E-12 1000 " "RUN BOUNDARY 1 1.36195E-12 500 "} $text]]
    set garbled [write_file [file join $work garbled.out] [string map {"RUN BOUNDARY 0 1.422E-12 1000 window=2e-09" "RUN BOUNDARY 0 1.422Ex12 1000 window=2e-09"} $text]]
    set empty [write_file [file join $work empty.out] "ngspice stopped\n"]
    list [catch {parse_boundaries $charge} a] [string match {*boundary 1 (A=1, Y p): runs at {500} fC at 1.36195E-12 F, where it runs 1000 fC once} $a] \
        [catch {parse_boundaries $garbled} b] [string match {*garbled line 'RUN BOUNDARY 0 1.422Ex12 1000 *} $b] \
        [catch {parse_boundaries $empty} c] [string match {*boundary 0 (A=0, Y n): the runs end at 300 and 3000 fF, more than 1.0% apart} $c]
} {1 1 1 1 1 1}

test boundary-deck-1 {the deck bisects on the geometric middle at the largest listed charge until the ends lie within 1%} {
    set entry [lindex $session_entries 0]
    set lines [jetcor::pulseloads::boundary_lines 2 $entry 0 1 300 3000 1000 1.2 Y $hand_header]
    list [lrange $lines 1 10] [lindex $lines 12]
} {{{alterparam in_A = 0} {alterparam q1 = 0} {set charge = "1000"} {set near = "3e-13"} {set far = "3e-12"} {repeat 12} {let ratio = $far / $near} {if ratio < 1} {let ratio = 1 / ratio} end} {let middle = sqrt($near * $far)}}

# PROBES

# Entry 0's thresholds with lookup-9's slopes 2.01333, 1.75857 and 1.39333: at 14.1421 fF, t =
# 0.414214 of 10 fF, 0.627422 * 12.7 + 0.142136 * 10 * 2.01333 + 0.372578 * 31.8 - 0.100504 *
# 10 * 1.75857 = 20.9105 fC; at 28.2843 fF, 0.627415 * 31.8 + 0.142135 * 20 * 1.75857 + 0.372585
# * 63.8 - 0.100506 * 20 * 1.39333 = 45.9211 fC. Three times that, 137.76 fC, lies above the
# list's 100 fC and is not run. Entry 1 from 10 to 20 fF, two records alone, has its threshold
# 63.8 + 0.414214 * 16 = 70.4274 fC at 14.1421 fF, so only 0.98, 1.005 and 1.02 times it lie in
# the list. Its interval from 20 to 40 fF is open and gets no probe.
test probe-plan-1 {probes at the geometric middle of each interval with two onsets, at 0.98, 1.005, 1.02, 1.5 and 3 times the threshold read there} {
    lmap probe [jetcor::pulseloads::plan $hand 1] {list [dict get $probe entry] [dict get $probe load_fF] [dict get $probe charge_fC] [dict get $probe band]}
} {{0 14.1421 20.4923 1} {0 14.1421 21.015 1} {0 14.1421 21.3287 1} {0 14.1421 31.3657 1} {0 14.1421 62.7314 0} {0 28.2843 45.0026 1} {0 28.2843 46.1507 1} {0 28.2843 46.8395 1} {0 28.2843 68.8816 0} {1 14.1421 69.0188 1} {1 14.1421 70.7795 1} {1 14.1421 71.8359 1}}

test probe-plan-2 {a later round probes only the intervals with no probe at their middle} {
    set first [jetcor::pulseloads::plan $hand 1]
    set one [dict replace $hand probes [lrange $first 0 0]]
    set all [dict replace $hand probes $first]
    list [lsort -unique [lmap probe [jetcor::pulseloads::plan $one 2] {list [dict get $probe entry] [dict get $probe load_fF]}]] \
        [jetcor::pulseloads::plan $all 2] \
        [lsort -unique [lmap probe [jetcor::pulseloads::plan $bounded 1] {list [dict get $probe entry] [dict get $probe load_fF]}]]
} {{{0 28.2843} {1 14.1421}} {} {{0 14.1421} {0 28.2843} {1 14.1421} {1 24.4949}}}

# Stand-ins for the two sessions: a probe runs at the lookup's width, or half as wide again at the
# loads named, and an added load copies the record below it, so that its intervals hold onsets, and
# passes its checks
proc stand_in_probes {missing} {
    set ::missing $missing
    proc ::jetcor::pulse::run_points {table points args} {
        lmap point $points {
            set entry [lindex [dict get $table entries] [dict get $point entry]]
            set width [jetcor::pulsetable::width $table $entry [dict get $point charge_fC] [dict get $point load_fF]]
            if {[list [dict get $point round] [dict get $point entry] [dict get $point load_fF]] in $::missing} {
                set width [expr {$width * 1.5 + 10}]
            }
            dict merge $point [dict create upset [expr {$width > 0}] width_ps [format %.2f $width] lead_transition_ps 12 \
                trail_transition_ps 85 amplitude_V 1.0 attempts 1]
        }
    }
    proc ::jetcor::pulseloads::add_loads {table additions stage round folder context} {
        foreach pair $additions {
            lassign $pair index load
            set entry [lindex [dict get $table entries] $index]
            set records [dict get $entry loads]
            set below [lsearch -exact -real -bisect [lmap record $records {dict get $record load_fF}] $load]
            set added [dict replace [lindex $records $below] load_fF $load grid 0]
            dict set entry loads [linsert $records [expr {$below + 1}] $added]
            dict set table entries [lreplace [dict get $table entries] $index $index $entry]
        }
        return [checked_fully $table]
    }
}
proc stand_down_probes {} {
    rename ::jetcor::pulse::run_points {}
    rename ::saved_run_points ::jetcor::pulse::run_points
    rename ::jetcor::pulseloads::add_loads {}
    rename ::saved_add_loads ::jetcor::pulseloads::add_loads
}
set context {kit k corner c cell hand text {} entries {} header {}}

# Round 1 misses at entry 0's 14.1421 fF, which adds that load as a copy of 10 fF. That moves the
# slope of the threshold at 20 fF, so round 2 judges round 1's probes at 28.2843 fF again, two of
# them now miss, and that load is added beside the probes of 11.8921 and 16.8179 fF. Round 3
# likewise adds 16.8179 fF, and round 4's probes beside it pass with all before them.
test probe-rounds-1 {the loads a round adds are probed in the next round, probes judged again add the loads where they now miss, and rounds stop once none misses} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    rename ::jetcor::pulseloads::add_loads ::saved_add_loads
    stand_in_probes {{1 0 14.1421}}
} -body {
    set table [jetcor::pulseloads::probe $hand [file join $work rounds] $context]
    list [lsort -unique [lmap probe [dict get $table probes] {list [dict get $probe round] [dict get $probe entry] [dict get $probe load_fF] [dict get $probe pass]}]] \
        [jetcor::pulseloads::unprobed $table] [jetcor::pulseloads::unborne $table]
} -cleanup {
    stand_down_probes
} -result {{{1 0 14.1421 0} {1 0 28.2843 0} {1 0 28.2843 1} {1 1 14.1421 1} {2 0 11.8921 1} {2 0 16.8179 0} {2 0 16.8179 1} {3 0 23.7842 1} {3 0 33.6359 1} {4 0 15.4221 1} {4 0 18.3401 1}} {} {}}

# With two rounds a pass, round 2 misses too at 11.8921 fF, beside round 1's probes at 28.2843
# fF judged again, which add that load. The rounds then run out, and round 2's probes at 16.8179
# fF, judged against the last table, miss and add their load without probes. The intervals
# beside the three wait, and the three are named. A second pass, as after a repair round,
# numbers its round on as 3 and probes them all.
test probe-rounds-2 {the last round's missed probe leaves its intervals unprobed and is not borne out; a later pass numbers its rounds on and probes them} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    rename ::jetcor::pulseloads::add_loads ::saved_add_loads
    stand_in_probes {{1 0 14.1421} {2 0 11.8921}}
    set saved $jetcor::pulseloads::rounds
    set jetcor::pulseloads::rounds 2
} -body {
    set table [jetcor::pulseloads::probe $hand [file join $work rounds] $context]
    set waiting [lmap interval [jetcor::pulseloads::unprobed $table] {list [dict get $interval low_fF] [dict get $interval high_fF]}]
    set unborne [lmap probe [jetcor::pulseloads::unborne $table] {list [dict get $probe round] [dict get $probe load_fF]}]
    set again [jetcor::pulseloads::probe $table [file join $work rounds] $context]
    list $waiting [lsort -unique $unborne] [lsort -unique [lmap probe [dict get $again probes] {dict get $probe round}]] \
        [jetcor::pulseloads::unprobed $again] [jetcor::pulseloads::unborne $again]
} -cleanup {
    set jetcor::pulseloads::rounds $saved
    stand_down_probes
} -result {{{10 11.8921} {11.8921 14.1421} {14.1421 16.8179} {16.8179 20} {20 28.2843} {28.2843 40}} {{1 28.2843} {2 11.8921} {2 16.8179}} {1 2 3} {} {}}

proc probe {entry load charge width lookup} {
    set point [dict create round 1 entry $entry load_fF $load charge_fC $charge band 0 ratio 1.5 upset [expr {$width > 0}] width_ps $width]
    return [jetcor::pulsepoints::verdict $::hand $point $lookup]
}

# The table of probe-rounds-2 after its two rounds, with one held-out point that passes: the intervals
# beside 11.8921, 16.8179 and 28.2843 fF wait for a probe, so the table is left out with the worst
# of their probes named
test probe-left-1 {a table whose last probe round missed is left out of every transient analysis, the probe named; probed again, it is used} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    rename ::jetcor::pulseloads::add_loads ::saved_add_loads
    stand_in_probes {{1 0 14.1421} {2 0 11.8921}}
    set saved $jetcor::pulseloads::rounds
    set jetcor::pulseloads::rounds 2
} -body {
    set table [jetcor::pulseloads::probe $hand [file join $work rounds] $context]
    set entry [lindex [dict get $table entries] 0]
    set width [format %.2f [jetcor::pulsetable::width $table $entry 28 15]]
    dict set table points [list [jetcor::pulsepoints::judge $table [dict create round 0 entry 0 load_fF 15 charge_fC 28 band 1 upset 1 width_ps $width]]]
    set again [jetcor::pulseloads::probe $table [file join $work rounds] $context]
    set first [jetcor::pulsetable::write [file join $work unprobed.pulse] $table]
    set second [jetcor::pulsetable::write [file join $work probed.pulse] $again]
    list [jetcor::pulsepoints::left_out $first] [jetcor::pulsepoints::left_out $second]
} -cleanup {
    set jetcor::pulseloads::rounds $saved
    stand_down_probes
} -result {{hand typ_1p20V_25C is left out of every transient analysis: 11 held-out points, fixed cases, checks or probes miss, the worst probe of round 1 with an interval beside it unprobed, A=0 Y n, 28.2843 fF, 46.8395 fC in the onset band: ngspice 78.41 ps, lookup 0.00 ps, -78.41 ps (-100.00%)} {}}

# Entry 1 holds 10, 20, a boundary load at 30 and 40 fF, with its two intervals of onsets left
# unprobed. A probe that missed at 20 fF lies beside both. One at 40 fF lies beside 20 to 30 fF
# past the boundary load alone, but not beside 10 to 20 fF, which then fails.
test probe-unborne-1 {an unprobed interval is laid to the missed probe beside it, past boundary loads alone, and one beside none fails} {
    set base [finished $bounded]
    set base [dict replace $base probes [lmap probe [dict get $base probes] {expr {[dict get $probe entry] == 1 ? [continue] : $probe}}]]
    set missed [dict merge [probe 1 20 70 200 100] {added 1}]
    set past [dict merge [probe 1 40 70 200 100] {added 1}]
    set near [dict replace $base probes [concat [dict get $base probes] [list $missed]]]
    set far [dict replace $base probes [concat [dict get $base probes] [list $past]]]
    list [lmap interval [jetcor::pulseloads::unprobed $near] {list [dict get $interval entry] [dict get $interval low_fF] [dict get $interval high_fF]}] \
        [lmap probe [jetcor::pulseloads::unborne $near] {dict get $probe load_fF}] [catch {jetcor::pulseloads::unborne $far} message] $message
} {{{1 10 20} {1 20 30}} 20 1 {hand: entry 1 has no probe between 10 and 20 fF, and no probe that missed lies beside it}}

# Entry 1's 20 to 30 fF lies beside missed probes at 20 and at 40 fF, and 10 to 20 fF beside the
# one at 20 fF alone. Of the two, the later round's is named, whichever comes first in the table.
test probe-unborne-2 {of two missed probes beside an interval, the later round's is named, in either order of rounds and of the list} {
    set base [finished $bounded]
    set base [dict replace $base probes [lmap probe [dict get $base probes] {expr {[dict get $probe entry] == 1 ? [continue] : $probe}}]]
    set results {}
    foreach {near_round far_round} {2 1 1 2} {
        set near [dict merge [probe 1 20 70 200 100] [dict create round $near_round added 1]]
        set far [dict merge [probe 1 40 70 200 100] [dict create round $far_round added 1]]
        foreach order [list [list $near $far] [list $far $near]] {
            set table [dict replace $base probes [concat [dict get $base probes] $order]]
            lappend results [lsort -real [lmap probe [jetcor::pulseloads::unborne $table] {dict get $probe load_fF}]]
        }
    }
    set results
} {20 20 {20 40} {20 40}}

# 200 ps wide: 10.02 ps is 5.01% and 9.98 ps 4.99%. 20 ps wide: 2.01 ps is 10.05% and 1.99 ps
# passes on its ps.
test probe-bound-1 {a probe just past 5% and 2 ps misses, and one just inside passes, either side of ngspice} {
    lmap case {{200 210.02} {200 189.98} {200 209.98} {200 190.02} {20 22.01} {20 17.99} {20 21.99} {20 18.01}} {
        dict get [probe 0 14.1421 31.1294 {*}$case] pass
    }
} {0 0 1 1 0 0 1 1}

test probe-add-1 {a probe whose verdict differs from the lookup adds its load, once for its interval; one that agrees within the bound adds none} {
    set agree [probe 0 14.1421 31.1294 200 204]
    set differs [probe 0 14.1421 20.3378 0 3.2]
    set wide [probe 0 14.1421 62.2587 300 330]
    set quiet [probe 0 28.2843 44.3497 0 0]
    list [dict get $differs pass] [jetcor::pulseloads::additions [list $agree $quiet]] \
        [jetcor::pulseloads::additions [list $agree $differs $wide $quiet]] [jetcor::pulseloads::additions [list $quiet $wide]]
} {0 {} {{0 14.1421}} {{0 14.1421}}}

# A probe kept in a table is judged again from the file while its interval is unchanged
proc probed {probes} {
    return [dict replace [finished [dict replace $::hand probes $probes]] points {{round 0 entry 0 load_fF 15 charge_fC 28 band 1 upset 1 width_ps 130.75 lookup_ps 130.75 error_ps 0.00 error_pct 0.00 pass 1}}]
}

test probe-recheck-1 {a kept probe whose verdict the table still gives passes; a missed probe not added, or an added one whose load is no record, fails} {
    set lookup [format %.2f [jetcor::pulsetable::width $hand [lindex [dict get $hand entries] 0] 31.1294 14.1421]]
    set good [dict merge [probe 0 14.1421 31.1294 $lookup $lookup] {added 0}]
    set missed [dict merge [probe 0 14.1421 31.1294 300 $lookup] {added 0}]
    set added [dict merge $good {added 1}]
    list $lookup [jetcor::pulsepoints::recheck table [probed [list $good]]] \
        [catch {jetcor::pulsepoints::recheck table [probed [list $missed]]} a] $a \
        [catch {jetcor::pulsepoints::recheck table [probed [list $added]]} b] $b
} {205.01 {} 1 {table: the probe at 31.1294 fC and 14.1421 fF of entry 0 has pass 0 and added 0, where its load is not a record} 1 {table: the probe at 31.1294 fC and 14.1421 fF of entry 0 has pass 1 and added 1, where its load is not a record}}

test probe-recheck-2 {a kept probe whose recorded verdict the table no longer gives fails} -body {
    set lookup [format %.2f [jetcor::pulsetable::width $hand [lindex [dict get $hand entries] 0] 31.1294 14.1421]]
    set good [dict merge [probe 0 14.1421 31.1294 $lookup $lookup] {added 0}]
    jetcor::pulsepoints::recheck table [probed [list [dict replace $good lookup_ps 150.00]]]
} -returnCodes error -result {table: unchanged probe 1 has lookup_ps 150.00, where the table gives 205.01}

# A repair's run at 10 fF changes the lookup at 14.1421 fF, so the probe is no longer judged again
test probe-recheck-3 {a probe whose interval's record gained a repair run is not judged again} {
    set lookup [format %.2f [jetcor::pulsetable::width $hand [lindex [dict get $hand entries] 0] 31.1294 14.1421]]
    set stale [dict merge [probe 0 14.1421 31.1294 $lookup $lookup] {added 0 lookup_ps 150.00}]
    set entry [lindex [dict get $hand entries] 0]
    set records [dict get $entry loads]
    set record [lindex $records 0]
    dict set record runs [linsert [dict get $record runs] 2 [hand_run 30 240 18 72 0.95 repair]]
    set repaired [dict replace $hand entries [lreplace [dict get $hand entries] 0 0 [dict replace $entry loads [lreplace $records 0 0 $record]]]]
    set table [dict replace [finished [dict replace $repaired probes [list $stale]]] points {{round 0 entry 0 load_fF 12 charge_fC 12 band 1 upset 0 width_ps 0 lookup_ps 0.00 error_ps 0.00 error_pct {} pass 1}}]
    list [jetcor::pulsepoints::probe_interval_kept table $table $stale] [jetcor::pulsepoints::recheck table $table]
} {0 {}}

# HELD-OUT POINTS IN THE LAST INTERVAL

test draw-last-1 {a quarter of the points lie in the last grid load interval, half of each part in the band} {
    lassign [jetcor::pulsepoints::draw $hand 25] points
    set inside [lmap point $points {expr {[dict get $point load_fF] >= 20 ? $point : [continue]}}]
    set outside [lmap point $points {expr {[dict get $point load_fF] < 20 ? $point : [continue]}}]
    list [llength $points] [llength $inside] [llength [lmap point $inside {expr {[dict get $point band] ? 1 : [continue]}}]] \
        [llength $outside] [llength [lmap point $outside {expr {[dict get $point band] ? 1 : [continue]}}]]
} {40 10 5 30 15}

test draw-last-2 {a table with no interval of two onsets in its last grid load interval draws every point below it} {
    set entries [lmap entry [dict get $hand entries] {
        set records [dict get $entry loads]
        dict set entry loads [lreplace $records end end [dict replace [lindex $records end] runs {} bisection {} break {charge_fC 100 amplitude_V 0.3 attempts 1 kind listed}]]
    }]
    lassign [jetcor::pulsepoints::draw [dict replace $hand entries $entries] 25] points
    list [llength $points] [llength [lmap point $points {expr {[dict get $point load_fF] >= 20 ? 1 : [continue]}}]]
} {40 0}

# FIXED CASES

test cases-1 {the review's nine points and the ninety-three found later, each with its bias, net, diffusion, load and charge, and an empty earlier width} {
    set read [jetcor::pulsecases::all]
    list [llength $read] [lindex $read 0] [lindex $read 13] [lsort -unique [lmap case $read {dict get $case cell}]]
} {102 {name {pulse_review line 2} kit sky130A cell sky130_fd_sc_hd__mux2_1 bias {A0 0 S 0 A1 0} net a_76_199# diffusion n load_fF 99.41 charge_fC 43.05 reference_ps 609.21} {name {pulse_cases line 6} kit sky130A cell sky130_fd_sc_hd__inv_1 bias {A 0} net Y diffusion n load_fF 162.73 charge_fC 639.83 reference_ps {}} {sg13g2_a21oi_1 sg13g2_inv_1 sg13g2_inv_8 sg13g2_mux2_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_xor2_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__xor2_1}}

test cases-2 {a garbled bias, diffusion, load or header, and a missing file, fail} {
    set header "kit,cell,bias,net,diffusion,load_fF,charge_fC,reference_ps"
    set results {}
    foreach row {
        "sky130A,c,A=2,Y,n,1,2,3"
        "sky130A,c,A=1,Y,x,1,2,3"
        "sky130A,c,A=1,Y,n,-1,2,3"
        "sky130A,c,A=1,Y,n,1,2"
    } {
        set path [write_file [file join $work cases.csv] "$header\n$row\n"]
        lappend results [catch {jetcor::pulsecases::read $path} message] [string range $message [string length $path] end]
    }
    set path [write_file [file join $work cases.csv] "kit,cell\nsky130A,c\n"]
    lappend results [catch {jetcor::pulsecases::read $path} message] [string range $message [string length $path] end]
    lappend results [catch {jetcor::pulsecases::read [file join $work none.csv]} message]
} {1 { line 2: bias 'A=2' is not a list of PIN=0 or PIN=1} 1 { line 2: diffusion 'x' is neither n nor p} 1 { line 2: load_fF '-1' is not a positive number} 1 { line 2: expected 8 fields} 1 {: not a pulse case list} 1}

test cases-3 {a case becomes a point of its cell's entry, and a case of an entry the cell does not have fails} {
    set rows [list [dict create name {line 2} kit ihp-sg13g2 cell hand bias {A 0} net Y diffusion n load_fF 15 charge_fC 28 reference_ps 140] \
        [dict create name {line 3} kit ihp-sg13g2 cell other bias {A 0} net Y diffusion n load_fF 15 charge_fC 28 reference_ps 140]]
    set wrong [list [dict create name {line 4} kit ihp-sg13g2 cell hand bias {A 0} net Z diffusion n load_fF 15 charge_fC 28 reference_ps 140]]
    list [jetcor::pulsecases::points $hand $rows] [catch {jetcor::pulsecases::points $hand $wrong} message] $message
} {{{round 0 entry 0 load_fF 15 charge_fC 28 band 1 name {line 2} reference_ps 140}} 1 {hand: no entry for A=0, Z n}}

test cases-4 {a fixed case that misses leaves its table out, with the case named as the worst} {
    set case [jetcor::pulsepoints::judge $hand {round 0 entry 0 load_fF 15 charge_fC 28 band 1 name {line 2} reference_ps 140 upset 1 width_ps 160}]
    set path [jetcor::pulsetable::write [file join $work missed.pulse] [dict replace [finished $hand] cases [list $case] \
        points {{round 0 entry 0 load_fF 15 charge_fC 28 band 1 upset 1 width_ps 130.75 lookup_ps 130.75 error_ps 0.00 error_pct 0.00 pass 1}}]]
    list [dict get $case pass] [jetcor::pulsepoints::left_out $path]
} {0 {hand typ_1p20V_25C is left out of every transient analysis: 1 held-out points, fixed cases, checks or probes miss, the worst fixed case line 2, A=0 Y n, 15 fF, 28 fC in the onset band: ngspice 160 ps, lookup 130.75 ps, -29.25 ps (-18.28%)}}

test cases-5 {a table whose recorded cases are the case files' passes; a case added to a file, or one moved, fails; a missing case file fails} {
    set rows [list [dict create name {line 2} kit ihp-sg13g2 cell hand bias {A 0} net Y diffusion n load_fF 15 charge_fC 28 reference_ps 140]]
    set recorded [jetcor::pulsecases::points $hand $rows]
    set table [dict replace $hand cases $recorded]
    set added [concat $rows [list [dict replace [lindex $rows 0] name {line 3} charge_fC 40]]]
    set moved [list [dict replace [lindex $rows 0] load_fF 16]]
    set saved $jetcor::pulsecases::paths
    set jetcor::pulsecases::paths [list [file join $work none.csv]]
    set missing [catch {jetcor::pulsecases::all} message]
    set jetcor::pulsecases::paths $saved
    list [jetcor::pulsecases::held t.pulse $table $rows] [catch {jetcor::pulsecases::held t.pulse $table $added} a] $a \
        [catch {jetcor::pulsecases::held t.pulse $table $moved} b] $b $missing [string match {pulse case list * does not exist} $message]
} {{} 1 {t.pulse: the case files give the cases {{{line 2} 0 15 28} {{line 3} 0 15 40}}, where the table holds {{{line 2} 0 15 28}}} 1 {t.pulse: the case files give the cases {{{line 2} 0 16 28}}, where the table holds {{{line 2} 0 15 28}}} 1 1}

test cases-6 {a fixed case that misses on a record's load is named as the worst over a lesser miss, in either order; a tabled point is passed over} {
    set case [jetcor::pulsepoints::judge $hand {round 0 entry 0 load_fF 20 charge_fC 45 band 0 name {line 2} reference_ps {} upset 1 width_ps 260}]
    set point [jetcor::pulsepoints::judge $hand {round 0 entry 0 load_fF 15 charge_fC 28 band 1 upset 1 width_ps 150}]
    set tabled [jetcor::pulsepoints::judge $hand {round 0 entry 0 load_fF 10 charge_fC 45 band 0 upset 1 width_ps 500}]
    list [dict get $case error_ps] [dict get $point error_ps] \
        [lmap order [list [list $case $point $tabled] [list $tabled $point $case]] {dict get [jetcor::pulsepoints::worst $hand $order] width_ps}]
} {-46.66 -19.25 {260 260}}

# REPORT

# Round 1: three probes, one missed at 14.1421 fF, whose load was added with its interval's other
# probe, and six that pass in the intervals left; round 2: one probe that passed. Two boundaries
# of 6 and 8 runs, and one repair by load.
test report-loads-1 {probes by round, the loads they added once each, knots and the loads they added, boundary loads with their runs and repairs by load} {
    set probes [list \
        [dict merge [probe 0 14.1421 20.3378 0 3.2] {added 1}] [dict merge [probe 0 14.1421 31.1294 200 204] {added 1}] \
        [dict merge [probe 0 28.2843 44.3497 0 0] {added 0}] [dict merge [probe 0 12 15 100 101] {round 2 added 0}]]
    set table [dict replace [finished [dict replace $bounded probes $probes]] repairs {{round 1 entry 0 load_fF 15 by load} {round 1 entry 0 load_fF 25 by charge}} \
        boundaries {{stage grid round 0 entry 1 from_fF 20 to_fF 40 load_fF 30 far_fF 30.2 steps 6} {stage probe round 1 entry 1 from_fF 20 to_fF 40 load_fF 30 far_fF 30.2 steps 8}} \
        knot_loads {{stage grid round 0 entry 0 load_fF 20}}]
    set entry [lindex [dict get $table entries] 0]
    dict set entry knots {{load_fF 12.6 threshold_fC 18} {load_fF 15.9 threshold_fC 24.3} {load_fF 25.2 threshold_fC 40.9}}
    set table [dict replace $table entries [lreplace [dict get $table entries] 0 0 $entry]]
    list [jetcor::pulsereport::load_counts $table] [jetcor::pulsereport::load_rows [list $table $table]]
} {{run {9 1} missed {1 0} probe 1 knots 3 knot_loads 1 boundary 2 boundary_runs 14 repair 1 unborne 0} {{inv_1 {9 / 1} {1 / 0} 10 1 1 3 1 2 14 1 0} {inv_1 {9 / 1} {1 / 0} 10 1 1 3 1 2 14 1 0} {{all cells} - - 20 2 2 6 2 4 28 2 0}}}

# STACK NET

# The strike tests' sky130 nand2_1 table with the stack net's record at 9.12787 fF, the middle grid
# load, holding at every listed charge
test stack-2 {the committed record that a fresh table session meets keeps its listed, bisection and added runs, and sets aside repair and middle runs} {
    set record [hand_record 10 {{100 400 10 90 1.0 listed} {70.7107 380 12 85 1.0 middle} {50 300 14 80 1.0 listed} {35 250 15 78 1.0 repair}
        {20 200 20 70 0.9 listed} {16 120 24 66 0.8 added} {12.8 40 30 60 0.62 bisection}} 12.7 10 20 7 12]
    lmap run [dict get [jetcor::pulsecheck::session_runs $record] runs] {dict get $run charge_fC}
} {100 50 20 16 12.8}

test stack-1 {the stack net's check refuses another kit's table and an entry with no upset at the middle load} {
    set path [jetcor::pulsetable::write [file join $work other.pulse] $hand]
    set table [jetcor::pulsetable::read [file join $cases strike_sky130_nand2_1.pulse]]
    set entries [lmap entry [dict get $table entries] {
        if {[dict get $entry net] eq "a_113_47#" && [dict get $entry bias] eq {A 1 B 0}} {
            set records [dict get $entry loads]
            lset records 3 [dict create load_fF 9.12787 grid 1 boundary 0 runs {} \
                break {charge_fC 1000 amplitude_V 0.2 attempts 1 kind listed} bisection {} made 1]
            dict set entry loads $records
        }
        set entry
    }]
    set quiet [jetcor::pulsetable::write [file join $work quiet.pulse] [dict replace $table entries $entries]]
    list [catch {jetcor::pulsecheck::stack $path} a] [string match {*other.pulse is not the table of sky130A nand2_1} $a] \
        [catch {jetcor::pulsecheck::stack $quiet} b] $b
} {1 1 1 {sky130_fd_sc_hd__nand2_1 A=1 B=0 a_113_47# n: no upset at the middle grid load 9.12787 fF to hold}}

cleanupTests
