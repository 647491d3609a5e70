package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set work [file join $root build pulseknots test]
file delete -force $work
file mkdir $work

set hand_header {thresholds {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}}
source [file join $here pulsehand.tcl]
set hand [lookup_table]

proc knot_run {charge upset width} {
    return [dict create charge_fC $charge upset $upset width_ps $width]
}

# The hand table with knots in entry 1, by default one at 15 fF
proc knotted {threshold {runs ""} {others ""}} {
    set entry [lindex [dict get $::hand entries] 1]
    set knots [concat [list [dict create load_fF 15 stage knot round 0 depth 0 read_fC 71.8 threshold_fC $threshold runs $runs]] $others]
    dict set entry knots [lmap pair [lsort -real -index 0 [lmap knot $knots {list [dict get $knot load_fF] $knot}]] {lindex $pair 1}]
    return [dict replace $::hand entries [lreplace [dict get $::hand entries] 1 1 $entry]]
}

proc entry_loads {planned index} {
    lmap knot $planned {expr {[dict get $knot entry] == $index ? [list [dict get $knot load_fF] [dict get $knot depth]] : [continue]}}
}

# THRESHOLD

# Three upsets: w^2 of 900 and 3600 ps^2 at 100.5 and 101.5 fC, slope 2700 ps^2/fC, zero at
# 100.5 - 900 / 2700 = 100.167 fC. The first held: 900 and 3600 at 101.5 and 103, slope 1800,
# zero at 101.5 - 0.5 = 101. Widths of 60 and 61 ps: slope 121 / 1.5 = 80.667, zero at 56.9 fC,
# held up to the 100.5 fC that did not upset.
test knot-threshold-1 {a knot's threshold from its two least upsets, in either order of its runs, held above a charge that did not upset} {
    list [jetcor::pulseknots::threshold [list [knot_run 100.5 1 30] [knot_run 101.5 1 60] [knot_run 103 1 90]]] \
        [jetcor::pulseknots::threshold [list [knot_run 103 1 90] [knot_run 101.5 1 60] [knot_run 100.5 1 30]]] \
        [jetcor::pulseknots::threshold [list [knot_run 103 1 60] [knot_run 100.5 0 0.00] [knot_run 101.5 1 30]]] \
        [jetcor::pulseknots::threshold [list [knot_run 100.5 0 0.00] [knot_run 101.5 1 60] [knot_run 103 1 61]]]
} {100.167 100.167 101 100.5}

test knot-threshold-2 {a knot with one upset, or whose width does not grow, has no threshold} {
    list [jetcor::pulseknots::threshold [list [knot_run 100.5 0 0.00] [knot_run 101.5 0 0.00] [knot_run 103 1 40]]] \
        [jetcor::pulseknots::threshold [list [knot_run 100.5 1 40] [knot_run 101.5 1 40] [knot_run 103 1 50]]] \
        [jetcor::pulseknots::threshold {}]
} {{} {} {}}

# PLACES

# Thirds along ln C: 10 * 2^(1/3) = 12.5992 and 10 * 2^(2/3) = 15.874 fF, and 25.1984 and 31.748
# fF above 20 fF. Entry 1's records at 10 and 20 fF, with thresholds 63.8 and 79.8 fC held at
# their breaks, give the chord 63.8 + 0.259921 * 16 = 67.9587 fC at 12.5992 fF and 63.8 + 0.587401
# * 16 = 73.1984 fC at 15.874 fF, charged at 1.001, 1.002, 1.004 and 1.01 times that. Its record at
# 40 fF upsets nowhere in the list, so 20 to 40 fF has no knot. Entry 0 at 12.5992 fF, t =
# 0.259921 with lookup-9's slopes 2.01333 and 1.75857: 0.832445 * 12.7 + 0.142363 * 10 * 2.01333
# + 0.167555 * 31.8 - 0.049998 * 10 * 1.75857 = 17.8873 fC.
test knot-plan-1 {knots at the thirds of every interval whose two thresholds lie within the list, charged at shares of the threshold read there} {
    jetcor::pulseknots::plan $hand
} {{entry 0 load_fF 12.5992 depth 0 read_fC 17.8873 charges_fC {17.9052 17.9231 17.9588 18.0662}} {entry 0 load_fF 15.874 depth 0 read_fC 24.2383 charges_fC {24.2625 24.2867 24.3352 24.4806}} {entry 0 load_fF 25.1984 depth 0 read_fC 40.7756 charges_fC {40.8164 40.8571 40.9387 41.1833}} {entry 0 load_fF 31.748 depth 0 read_fC 51.5024 charges_fC {51.5539 51.6054 51.7084 52.0174}} {entry 1 load_fF 12.5992 depth 0 read_fC 67.9587 charges_fC {68.0267 68.0946 68.2306 68.6383}} {entry 1 load_fF 15.874 depth 0 read_fC 73.1984 charges_fC {73.2716 73.3448 73.4912 73.9304}}}

# A knot at 15 fF lies 0.0567 of ln 2 from the third at 15.874 fF, within a sixth, and 0.2718
# from 12.5992 fF, past it. Its threshold 71.81 fC lies 0.014% from its reading 71.8 fC.
test knot-plan-2 {a third with a knot within a sixth of its interval along ln C is taken, and one past it is not} {
    entry_loads [jetcor::pulseknots::plan [knotted 71.81]] 1
} {{12.5992 0}}

# 0.02% of 71.8 fC is 0.01436 fC. Past it the gaps from 15 fF to the records at 10 and 20 fF get
# their thirds at depth 1: 10 * 1.5^(1/3) = 11.4471 and 10 * 1.5^(2/3) = 13.1037 fF, and 15 *
# (4/3)^(1/3) = 16.5096 and 15 * (4/3)^(2/3) = 18.1712 fF. 13.1037 fF lies 0.0393 along ln C from
# 12.5992 fF, within a sixth of its gap's 0.405, so the third of the interval takes it.
test knot-plan-3 {a knot that strays from its reading just past the tolerance, above or below it, gets the thirds of the gaps beside it, and one just inside gets none} {
    lmap threshold {71.814 71.815 71.786 71.785} {entry_loads [jetcor::pulseknots::plan [knotted $threshold]] 1}
} {{{12.5992 0}} {{12.5992 0} {11.4471 1} {16.5096 1} {18.1712 1}} {{12.5992 0}} {{12.5992 0} {11.4471 1} {16.5096 1} {18.1712 1}}}

test knot-plan-4 {a knot at the last depth that strays gets no knots beside it} {
    set table [knotted 72]
    set entry [lindex [dict get $table entries] 1]
    set knot [lindex [dict get $entry knots] 0]
    set deep [dict replace $table entries [lreplace [dict get $table entries] 1 1 [dict replace $entry knots [list [dict replace $knot depth 2]]]]]
    entry_loads [jetcor::pulseknots::plan $deep] 1
} {{12.5992 0}}

# Knots at 11.4471 and 16.5096 fF of depth 1 that hold: the gaps of the knot at 15 fF reach past
# them to the records, so their thirds are 13.1037 and 18.1712 fF. 11.4471 fF lies 0.0959 along
# ln C from 12.5992 fF, within a sixth of ln 2, and takes that third. Gaps to the nearest knots,
# 11.4471 to 15 fF and 15 to 16.5096 fF, would put them at 12.5173 and 13.6989, 15.4913 and 15.9923
# fF.
test knot-plan-5 {the gaps of a knot that strays reach to the nearest record or knot no deeper than it} {
    set others [list [dict create load_fF 11.4471 stage knot round 0 depth 1 read_fC 66.0 threshold_fC 66.0 runs {}] \
        [dict create load_fF 16.5096 stage knot round 0 depth 1 read_fC 74.0 threshold_fC 74.0 runs {}]]
    entry_loads [jetcor::pulseknots::plan [knotted 72 {} $others]] 1
} {{13.1037 1} {18.1712 1}}

test knot-plan-6 {a knot whose second charge lies past the largest listed charge is not placed} {
    set saved $jetcor::pulseknots::ratios
    set jetcor::pulseknots::ratios {1.005 1.5 3}
    set planned [jetcor::pulseknots::plan $hand]
    set jetcor::pulseknots::ratios $saved
    lmap knot $planned {list [dict get $knot entry] [dict get $knot load_fF] [dict get $knot charges_fC]}
} {{0 12.5992 {17.9767 26.8309 53.6619}} {0 15.874 {24.3594 36.3574 72.7148}} {0 25.1984 {40.9795 61.1634}} {0 31.748 {51.7599 77.2535}}}

# LOOKUP

# Points (10, 63.8), (15, 72) and (20, 79.8): chords 1.64 and 1.56, the middle slope
# 2 / (1 / 1.64 + 1 / 1.56) = 1.599, the end slope at 10 fF (15 * 1.64 - 5 * 1.56) / 10 = 1.68.
# At 12.5 fF, t = 0.5 of 5 fF: 0.5 * 63.8 + 0.125 * 5 * 1.68 + 0.5 * 72 - 0.125 * 5 * 1.599 =
# 67.9506 fC, where the chord without the knot reads 67.8 fC. On the knot's load the cubic gives
# its threshold.
test knot-lookup-1 {the threshold between two records runs through the knots between them} {
    set table [knotted 72]
    set entry [lindex [dict get $table entries] 1]
    list [format %.4f [jetcor::pulsetable::onset $table $entry 12.5]] [format %.4f [jetcor::pulsetable::onset $table $entry 15]] \
        [format %.4f [jetcor::pulsetable::onset $hand [lindex [dict get $hand entries] 1] 12.5]]
} {67.9506 72.0000 67.8000}

# 70 fC at 12.5 fF lies 3.02% above the threshold 67.9506 fC with the knot; each record is read
# at that share of its own threshold
test knot-lookup-2 {the width between two records is read at the share of the threshold that the knots give} {
    set table [knotted 72]
    set entry [lindex [dict get $table entries] 1]
    set ratio [expr {70 / 67.950625}]
    set low [jetcor::pulsetable::load_width [lindex [dict get $entry loads] 0] [expr {63.8 * $ratio}] width_ps 1]
    set high [jetcor::pulsetable::load_width [lindex [dict get $entry loads] 1] [expr {79.8 * $ratio}] width_ps 1]
    expr {abs([jetcor::pulsetable::width $table $entry 70 12.5] - ($low + 0.25 * ($high - $low))) < 1e-9}
} 1

# SESSIONS

# Stand-ins for the sessions. Each run's width is sqrt(900 * (Q - true)) ps, the square law from
# a true threshold at the given shares of the hand table's own in entries 0 and 1, so that each
# knot's two least upsets give it back; at entry 1's 15.874 fF nothing below 75 fC upsets. An
# added load copies the record below it with every charge scaled to the hand table's threshold
# there.
proc stand_in_knots {shares} {
    set ::shares $shares
    proc ::jetcor::pulse::run_points {table points args} {
        lmap point $points {
            set entry [lindex [dict get $::hand entries] [dict get $point entry]]
            set true [expr {[lindex $::shares [dict get $point entry]] * [jetcor::pulsetable::onset $::hand $entry [dict get $point load_fF]]}]
            set excess [expr {[dict get $point charge_fC] - $true}]
            set width [expr {$excess > 0 ? sqrt(900 * $excess) : 0}]
            if {[dict get $point entry] == 1 && [dict get $point load_fF] == 15.874 && [dict get $point charge_fC] < 75} {
                set width 0
            }
            dict merge $point [dict create upset [expr {$width > 0}] width_ps [format %.2f $width]]
        }
    }
    proc ::jetcor::pulseloads::table_loads {table additions boundary folder context} {
        lappend ::added {*}$additions
        foreach pair $additions {
            lassign $pair index load
            set entry [lindex [dict get $table entries] $index]
            set records [dict get $entry loads]
            set below [lsearch -exact -real -bisect [lmap record $records {dict get $record load_fF}] $load]
            set record [lindex $records $below]
            set scale [expr {[jetcor::pulsetable::onset $::hand [lindex [dict get $::hand entries] $index] $load] / [jetcor::pulsetable::threshold $record]}]
            dict set record runs [lmap run [dict get $record runs] {dict replace $run charge_fC [expr {[dict get $run charge_fC] * $scale}]}]
            dict set record break charge_fC [expr {[dict get $record break charge_fC] * $scale}]
            dict set entry loads [linsert $records [expr {$below + 1}] [dict replace $record load_fF $load grid 0]]
            dict set table entries [lreplace [dict get $table entries] $index $index $entry]
        }
        return $table
    }
}
set context {kit k corner c cell hand text {} entries {} header {}}

# Entry 1 at 15.874 fF upsets at none of its charges, so that knot adds its load as a record. The
# two intervals beside it want no knots, and the knot at 12.5992 fF stays, at its threshold, the
# chord 63.8 + 1.6 * (C - 10) = 67.9587 fC, read back as 67.9588 fC from widths printed to 0.01
# ps. Entry 0's four knots all hold.
test knot-add-1 {knots in every interval, each at its threshold; a knot with no upset adds its load, and the intervals beside it want none} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    rename ::jetcor::pulseloads::table_loads ::saved_table_loads
    stand_in_knots {1 1}
    set ::added {}
} -body {
    set table [jetcor::pulseknots::add $hand knot 0 [file join $work knots] $context]
    set entry [lindex [dict get $table entries] 1]
    list $::added [lmap knot [dict get $entry knots] {list [dict get $knot load_fF] [dict get $knot threshold_fC]}] \
        [lmap record [dict get $entry loads] {dict get $record load_fF}] [jetcor::pulseknots::plan $table] \
        [lmap knot [dict get [lindex [dict get $table entries] 0] knots] {list [dict get $knot load_fF] [dict get $knot stage] [dict get $knot depth]}]
} -cleanup {
    rename ::jetcor::pulse::run_points {}
    rename ::saved_run_points ::jetcor::pulse::run_points
    rename ::jetcor::pulseloads::table_loads {}
    rename ::saved_table_loads ::jetcor::pulseloads::table_loads
} -result {{{1 15.874}} {{12.5992 67.9588}} {10 15.874 20 40} {} {{12.5992 knot 0} {15.874 knot 0} {25.1984 knot 0} {31.748 knot 0}}}

# Entry 0's true threshold lies 0.1% above the hand table's, so each knot of depth 0 strays and
# the gaps beside it get thirds of depth 1: 10 * 1.25992^(1/3) = 10.8006 fF and so on, taken from
# the knots' loads as the deck writes them, so that 11.6653 fF stands where 10 * 2^(2/9) gives
# 11.6652 fF, and about twice that above 20 fF. Every knot finds the true threshold,
# and after the last depth nothing is wanted.
test knot-add-2 {knots that stray get knots in the gaps beside them, pass after pass, down to the last depth} -setup {
    rename ::jetcor::pulse::run_points ::saved_run_points
    rename ::jetcor::pulseloads::table_loads ::saved_table_loads
    stand_in_knots {1.001 1}
    set ::added {}
} -body {
    set table [jetcor::pulseknots::add $hand knot 0 [file join $work knots] $context]
    set entry [lindex [dict get $table entries] 0]
    set found {}
    foreach knot [dict get $entry knots] {
        set true [expr {1.001 * [jetcor::pulsetable::onset $hand [lindex [dict get $hand entries] 0] [dict get $knot load_fF]]}]
        if {abs([dict get $knot threshold_fC] / $true - 1) > 1e-4} {
            lappend found [dict get $knot load_fF]
        }
    }
    list [lmap knot [dict get $entry knots] {expr {[dict get $knot depth] == 1 ? [dict get $knot load_fF] : [continue]}}] \
        [lsort -unique [lmap knot [dict get $entry knots] {dict get $knot depth}]] $found [jetcor::pulseknots::plan $table]
} -cleanup {
    rename ::jetcor::pulse::run_points {}
    rename ::saved_run_points ::jetcor::pulse::run_points
    rename ::jetcor::pulseloads::table_loads {}
    rename ::saved_table_loads ::jetcor::pulseloads::table_loads
} -result {{10.8006 11.6653 13.6079 14.6973 17.1449 18.5175 21.6012 23.3306 27.2158 29.3947 34.2897 37.035} {0 1 2} {} {}}

# FILE

test knot-file-1 {a knot whose runs give its threshold passes the check, and one whose runs give another fails} {
    set runs [list [knot_run 72.36 1 30] [knot_run 73.08 1 60] [knot_run 74.16 1 90]]
    set found [jetcor::pulseknots::threshold $runs]
    list $found [dict size [jetcor::pulsetable::check table [knotted $found $runs]]] \
        [catch {jetcor::pulsetable::check table [knotted 72 $runs]} message] $message
} {72.12 30 1 {table: entry 1: knot at 15 fF: threshold 72 fC, where its runs give '72.12'}}

test knot-file-2 {a knot on a record, outside the loads or out of order, a garbled run and a missing key fail} {
    set runs [list [knot_run 72.36 1 30] [knot_run 73.08 1 60]]
    set found [jetcor::pulseknots::threshold $runs]
    set table [knotted $found $runs]
    set entry [lindex [dict get $table entries] 1]
    set knot [lindex [dict get $entry knots] 0]
    set result {}
    foreach knots [list [list [dict replace $knot load_fF 20]] [list [dict replace $knot load_fF 45]] \
        [list $knot [dict replace $knot load_fF 12]] [list [dict replace $knot runs [list [knot_run 72.36 yes 30] [knot_run 73.08 1 60]]]] \
        [list [dict remove $knot threshold_fC]] [list [dict replace $knot runs [list [knot_run 172.36 1 30] [knot_run 73.08 1 60]]]]] {
        set damaged [dict replace $table entries [lreplace [dict get $table entries] 1 1 [dict replace $entry knots $knots]]]
        catch {jetcor::pulsetable::check table $damaged} message
        lappend result $message
    }
    set result
} {{table: entry 1: knot at 20 fF lies outside the loads or on a record} {table: entry 1: knot at 45 fF lies outside the loads or on a record} {table: entry 1: knot at 12 fF does not lie above 15 fF} {table: entry 1: knot at 15 fF: run upset 'yes' is neither 0 nor 1} {table: entry 1: knot: no 'threshold_fC'} {table: entry 1: knot at 15 fF: run at 172.36 fC lies outside the charge list}}

test knot-file-3 {a table whose knot inputs lack the tolerance or the depth fails} {
    set runs [list [knot_run 72.36 1 30] [knot_run 73.08 1 60]]
    set table [knotted [jetcor::pulseknots::threshold $runs] $runs]
    set result {}
    foreach key {tolerance_pct depth} {
        catch {jetcor::pulsetable::check table [dict replace $table knot [dict remove [dict get $table knot] $key]]} message
        lappend result $message
    }
    set result
} {{table: knot: no 'tolerance_pct'} {table: knot: no 'depth'}}

test knot-compare-1 {a fresh knot at another load, or with another upset or a width past the bounds, differs from the committed one} {
    set runs [list [knot_run 72.36 1 30] [knot_run 73.08 1 60]]
    set ours [dict get [lindex [dict get [knotted 72.12 $runs] entries] 1] knots]
    set moved [list [dict replace [lindex $ours 0] load_fF 15.5]]
    set wider [list [dict replace [lindex $ours 0] runs [list [knot_run 72.36 1 30.6] [knot_run 73.08 1 60]]]]
    set held [list [dict replace [lindex $ours 0] runs [list [knot_run 72.36 0 0.00] [knot_run 73.08 1 60]]]]
    list [jetcor::pulsetable::knot_differences e $ours $ours] [jetcor::pulsetable::knot_differences e $moved $ours] \
        [jetcor::pulsetable::knot_differences e $wider $ours] [jetcor::pulsetable::knot_differences e $held $ours]
} {{} {{e: knots at {15.5} fF, committed {15} fF}} {{e: knot at 15 fF, 72.36 fC: width 30.6 ps, committed 30 ps}} {{e: knot at 15 fF, 72.36 fC: upset 0, committed 1}}}

cleanupTests
