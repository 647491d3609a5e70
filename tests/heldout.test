package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]

proc hand_model {} {
    return [jetcor::model::read [file join $::cases hand.le]]
}

# Hand model with one held-out delay replaced
proc with_heldout {model edge delay} {
    set arc [lindex [dict get $model arcs] 0]
    set rows [lmap row [dict get $arc heldout] {
        expr {[lindex $row 2] eq $edge ? [lreplace $row 3 3 $delay] : $row}
    }]
    dict set arc heldout $rows
    dict set model arcs [list $arc]
    return $model
}

# INTERPOLATION

# Corners all differ, and the fractions differ on the two axes, so a swap of axes shows
set first {10 20 40}
set second {1 3 7}
set rows {{1 2 4} {3 5 9} {6 11 20}}

test table-1 {a grid point is its own value} {
    jetcor::table::bilinear $first $second $rows 20 7
} 9.0

test table-2 {off the grid in both axes, first intervals: 0.25 (1 + 2 + 3 + 5)} {
    jetcor::table::bilinear $first $second $rows 15 2
} 2.75

test table-3 {off the grid in both axes, last intervals at a quarter and three quarters, by hand} {
    # 0.75 0.25 5 + 0.75 0.75 9 + 0.25 0.25 11 + 0.25 0.75 20
    jetcor::table::bilinear $first $second $rows 25 6
} 10.4375

test table-4 {the axes in the other order give another value} {
    expr {[jetcor::table::bilinear $second $first [lmap j {0 1 2} {lmap row $rows {lindex $row $j}}] 6 25] == 10.4375}
} 1

test table-5 {beyond the last values the last intervals extrapolate, as in OpenSTA} {
    # 0.25 5 - 0.75 9 - 0.75 11 + 2.25 20
    jetcor::table::bilinear $first $second $rows 50 9
} 31.25

test table-6 {a table whose rows do not fit its axis fails} -body {
    jetcor::table::bilinear $first $second {{1 2 4} {3 5 9}} 15 2
} -returnCodes error -result {table has 2 rows for 3 values of its first axis}

test table-7 {an axis that does not rise fails} -body {
    jetcor::table::bilinear {10 10 40} $second $rows 15 2
} -returnCodes error -match glob -result {axis * does not rise}

# REFINEMENT

test refine-1 {a bend just past half the bound asks for both midpoints} {
    # curvature 10 per unit squared, error 10/8 ps against half of 2 ps
    lmap ratio [jetcor::grid::interval_ratios {1 2 3} {0 10 10}] {format %.4f $ratio}
} {1.2500 1.2500}

test refine-2 {a bend just inside half the bound asks for none} {
    lmap ratio [jetcor::grid::interval_ratios {1 2 3} {0 7.9 7.9}] {expr {$ratio < 1.0}}
} {1 1}

test refine-3 {a straight line asks for none} {
    jetcor::grid::interval_ratios {1 2 4 8} {3 5 9 17}
} {0.0 0.0 0.0}

test refine-4 {the largest needs come first when the allowance is short, in either order of lines} {
    list [jetcor::grid::choose {1 4 16 64} {{1.5 0.2 3.0} {0.1 2.0 0.1}} 2] \
        [jetcor::grid::choose {1 4 16 64} {{0.1 2.0 0.1} {1.5 0.2 3.0}} 2]
} {{8 32} {8 32}}

test refine-5 {inserted points halve an interval on a log scale} {
    jetcor::grid::choose {1 4 16 64} {{1.5 0.2 0.3}} 6
} 2

test refine-5a {nine times the threshold splits an interval in three, just past nine in four} {
    list [jetcor::grid::choose {1 27} {{9.0}} 6] [jetcor::grid::choose {1 81} {{9.01}} 6]
} {{3 9} {3 9 27}}

test refine-5b {a short allowance splits the interval furthest over first} {
    list [jetcor::grid::choose {1 27 729} {{9.01 4.0}} 1] [jetcor::grid::choose {1 27 729} {{4.0 9.01}} 1]
} {5.19615 140.296}

test refine-6 {a bend along loads inserts loads only, and the grid keeps its kit values} {
    set grid {slew_ps {10 20 40} load_fF {1 4 16}}
    # curvature 0.1 per fF squared: 1.8 ps off in the middle of the last interval, 0.11 ps in the first
    set surface {{0 3 6} {0 3 6} {0 3 6}}
    jetcor::grid::refine $grid $grid [list $surface]
} {slew_ps {10 20 40} load_fF {1 4 8 16}}

test refine-7 {no more than six indices are inserted on an axis over all rounds} {
    set kit {slew_ps {10 20 40} load_fF {1 4 16}}
    set grid {slew_ps {10 20 40} load_fF {1 1.5 2 3 4 6 8 12 16}}
    set surface [lrepeat 3 {0 20 30 40 40 40 40 40 40}]
    dict get [jetcor::grid::refine $grid $kit [list $surface]] load_fF
} {1 1.5 2 3 4 6 8 12 16}

test refine-8 {held-out points lie a third of the way along every interval, the last included} {
    lmap point [jetcor::grid::heldout_points {slew_ps {10 40} load_fF {1 4 7}}] {
        list [dict get $point slew_ps] [dict get $point load_fF]
    }
} {{20 2} {20 5}}

test refine-9 {a garbled grid file fails} -body {
    jetcor::grid::read [file join $cases grid_garbled.grid]
} -returnCodes error -match glob -result {*slew_ps does not rise at 20}

test refine-10 {a missing grid file fails} -body {
    jetcor::grid::read [file join $cases none.grid]
} -returnCodes error -match glob -result {*does not exist}

# REPAIR

set small_grid {slew_ps {10 20 40} load_fF {1 4 16}}

test repair-1 {a miss splits its slew and its load interval on a log scale, by hand} {
    # 1.425 of the bound is 2.85 times the refinement threshold, so two parts bring it under
    jetcor::grid::repair $small_grid $small_grid {{13.3333 2 1.425}}
} {slew_ps {10 14.1421 20 40} load_fF {1 2 4 16}}

test repair-2 {half the bound is at the threshold and splits nothing, just past it splits} {
    list [jetcor::grid::repair $small_grid $small_grid {{13.3333 2 0.5}}] \
        [dict get [jetcor::grid::repair $small_grid $small_grid {{13.3333 2 0.51}}] load_fF]
} {{slew_ps {10 20 40} load_fF {1 4 16}} {1 2 4 16}}

test repair-3 {of two misses in one interval the larger decides, in either order} {
    # 4.6 of the bound is 9.2 times the threshold, and three parts would leave 1.02 of it, so
    # four; 1.425 would ask for two
    list [dict get [jetcor::grid::repair $small_grid $small_grid {{13.3333 2 1.425} {16 3 4.6}}] load_fF] \
        [dict get [jetcor::grid::repair $small_grid $small_grid {{16 3 4.6} {13.3333 2 1.425}}] load_fF]
} {{1 1.41421 2 2.82843 4 16} {1 1.41421 2 2.82843 4 16}}

test repair-4 {an axis whose six indices are spent is not repaired} {
    set kit {slew_ps {10 40} load_fF {1 16}}
    set grid {slew_ps {10 12 14 16 20 25 30 40} load_fF {1 4 16}}
    dict get [jetcor::grid::repair $grid $kit {{11 2 3.0}}] slew_ps
} {10 12 14 16 20 25 30 40}

test repair-5 {a miss outside the grid fails} -body {
    jetcor::grid::repair $small_grid $small_grid {{50 2 1.5}}
} -returnCodes error -result {held-out miss at 50 on the slew_ps axis lies outside the grid}

test repair-6 {a garbled miss fails} -body {
    jetcor::grid::repair $small_grid $small_grid {{13.3333 2 far}}
} -returnCodes error -result {held-out miss '13.3333 2 far' is not a slew, a load and a share of the bound}

# HELD-OUT POINTS

test heldout-1 {the worst of two results is the one nearest its bound, in either order} {
    set small {ratio 0.5 name small}
    set large {ratio 0.8 name large}
    list [dict get [jetcor::heldout::worst [list $small $large]] name] \
        [dict get [jetcor::heldout::worst [list $large $small]] name]
} {large large}

test heldout-2 {the hand model meets its held-out points exactly} {
    set worst [jetcor::heldout::worst [jetcor::heldout::check [hand_model]]]
    list [format %.6f [dict get $worst table_ps]] [format %.6f [dict get $worst ratio]]
} {30.000000 0.000000}

test heldout-3 {a direct run 2.1 ps off a table of 30 ps fails the 2 ps part of the bound} {
    set worst [jetcor::heldout::worst [jetcor::heldout::check [with_heldout [hand_model] fall 32.1]]]
    list [dict get $worst edge] [expr {[dict get $worst ratio] > 1.0}] [format %.2f [dict get $worst error_ps]]
} {fall 1 -2.10}

test heldout-4 {a direct run 1.9 ps off passes} {
    set worst [jetcor::heldout::worst [jetcor::heldout::check [with_heldout [hand_model] rise 28.1]]]
    expr {[dict get $worst ratio] <= 1.0}
} 1

test heldout-5 {above 40 ps the 5% part of the bound holds: 5.1% fails, 4.9% passes} {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    # at 20 ps and 10 fF the table extrapolates to 70 ps; the held-out rows below are set against it
    set results {}
    foreach simulated [list [expr {70.0 / 1.051}] [expr {70.0 / 1.049}]] {
        dict set arc heldout [list [list 20 10 rise $simulated 60] [list 20 10 fall 70 60]]
        dict set model arcs [list $arc]
        lappend results [expr {[dict get [jetcor::heldout::worst [jetcor::heldout::check $model]] ratio] > 1.0}]
    }
    set results
} {1 0}

test heldout-6 {an arc with no held-out point fails} -body {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    dict set arc heldout {}
    dict set model arcs [list $arc]
    jetcor::heldout::check $model
} -returnCodes error -match glob -result {*has no held-out point}

test heldout-7 {a garbled held-out row fails the model file} -body {
    jetcor::model::read [file join $cases heldout_garbled.le]
} -returnCodes error -match glob -result {*garbled held-out row*}

test heldout-8 {a pin with several side states is also held to its slowest table} -body {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    dict set model type a21oi_1
    dict set model cell sky130_fd_sc_hd__a21oi_1
    dict set model capacitance_fF {A1 {rise 2 fall 2} A2 {rise 2 fall 2} B1 {rise 2 fall 2}}
    set arcs {}
    foreach state {{A2 1 B1 0} {A1 1 B1 0} {A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}} related {A1 A2 B1 B1 B1} {
        lappend arcs [dict merge $arc [dict create related $related state $state]]
    }
    dict set model arcs $arcs
    set names [lsort -unique [lmap result [jetcor::heldout::check $model] {dict get $result arc}]]
    lsearch -all -inline $names {B1*}
} -result {{B1 to Y, negative_unate when !A1&!A2} {B1 to Y, negative_unate when !A1&A2} {B1 to Y, negative_unate when A1&!A2} {B1 to Y, negative_unate, slowest state}}

# PLAYBACK

# Hand model whose slow column bends at h = 1.5: d = tau (4 + h) below and tau (1 + 3 h) above,
# with tau 10 ps and C_in 2 fF. At 13.3333 ps and 2 fF (h = 1) the columns give 30 and 50 ps,
# so the model plays back 30 + 20 / 3 = 36.667 ps. The table interpolates 25, 40, 45 and 70 ps
# at the grid's corners with weights 4/9, 2/9, 2/9 and 1/9, which gives 37.778 ps.
proc bent_model {rise_delay} {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    set columns [dict get $arc edges rise columns]
    lset columns 1 [dict replace [lindex $columns 1] delay {{0 4 1} {1.5 1 3}}]
    dict set arc edges rise columns $columns
    dict set arc heldout [list [list 13.3333 2 rise $rise_delay 20] {13.3333 2 fall 30 20}]
    dict set model arcs [list $arc]
    return $model
}

proc rise_delay {model source} {
    foreach result [jetcor::heldout::check $model $source] {
        if {[dict get $result edge] eq "rise" && [dict get $result quantity] eq "delay"} {
            return [format %.3f [dict get $result table_ps]]
        }
    }
}

test playback-1 {the model plays back its own segments, which the table does not, by hand} {
    set model [bent_model 36.667]
    list [rise_delay $model playback] [rise_delay $model table]
} {36.667 37.778}

test playback-2 {the gate takes the worse of table and playback, in either order} {
    # 38.767 ps: playback 2.1 ps under fails, table 0.99 ps under passes; 35.0 ps the other way round
    set results {}
    foreach run {38.767 35.0} {
        set worst [jetcor::heldout::worst [jetcor::heldout::gate [bent_model $run]]]
        lappend results [dict get $worst source] [expr {[dict get $worst ratio] > 1.0}]
    }
    set results
} {playback 1 table 1}

test playback-3 {a slew outside the model's columns fails} -body {
    set model [hand_model]
    jetcor::model::playback $model [lindex [dict get $model arcs] 0] rise delay 25 2
} -returnCodes error -match glob -result {*lies outside the model's columns}

test playback-4 {a garbled point fails} -body {
    set model [hand_model]
    jetcor::model::playback $model [lindex [dict get $model arcs] 0] rise delay 15 {}
} -returnCodes error -match glob -result {*is not a point}

test playback-5 {a pin with several side states plays back its slowest state} {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    dict set model type a21oi_1
    dict set model cell sky130_fd_sc_hd__a21oi_1
    dict set model capacitance_fF {A1 {rise 2 fall 2} A2 {rise 2 fall 2} B1 {rise 2 fall 2}}
    set arcs {}
    foreach state {{A2 1 B1 0} {A1 1 B1 0} {A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}} related {A1 A2 B1 B1 B1} p {2 2 2 3 2} {
        set edges [dict get $arc edges]
        set columns [lmap column [dict get $edges rise columns] {dict replace $column delay [list [list 0 $p 1]]}]
        dict set edges rise columns $columns
        lappend arcs [dict merge $arc [dict create related $related state $state edges $edges]]
    }
    dict set model arcs $arcs
    foreach result [jetcor::heldout::check $model playback] {
        if {[string match "*slowest state" [dict get $result arc]] && [dict get $result edge] eq "rise"
                && [dict get $result quantity] eq "delay"} {
            # tau (3 + 1) from the state !A1&A2
            return [format %.3f [dict get $result table_ps]]
        }
    }
} 40.000

test playback-6 {a check against neither table nor playback fails} -body {
    jetcor::heldout::check [hand_model] liberty
} -returnCodes error -result {held-out check against 'liberty': neither table nor playback}

test playback-7 {a slew at the first column plays back that column, and one just below it fails} -body {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    list [jetcor::model::playback $model $arc rise delay 10 2] [catch {jetcor::model::playback $model $arc rise delay 9.999999 2} message] $message
} -result {30.0 1 {sky130_fd_sc_hd__inv_1: slew 9.999999 ps lies outside the model's columns}}

# A slew of 1e9 times 2^-26 has the exact binary 2^-26 as its tolerance of one part in 1e9, so a
# column can lie exactly that far from it, and one more bit farther
test value-1 {a column exactly one part in 1e9 from the slew is read, one bit farther is not, and a column at 0 ps is read at 0 ps} -body {
    set model [hand_model]
    set arc [lindex [dict get $model arcs] 0]
    set slew [expr {2.0 ** -26 * 1e9}]
    set result {}
    foreach column_slew [list [expr {$slew + 2.0 ** -26}] [expr {$slew + 2.0 ** -26 + 2.0 ** -49}] 0.0] query [list $slew $slew 0.0] {
        set columns [dict get $arc edges rise columns]
        lset columns 0 [dict replace [lindex $columns 0] slew_ps $column_slew]
        dict set arc edges rise columns $columns
        if {[catch {jetcor::model::value $model 10 $arc rise delay $query 2} value] && [string match {*is not a column of the model} $value]} {
            set value refused
        }
        lappend result $value
    }
    set result
} -result {30.0 refused 30.0}

# THE GATE OVER A WRITTEN LIBRARY

source [file join $root jetcor cli.tcl]

proc lib_folder {left_out} {
    set folder [file join [temporaryDirectory] lib_gate]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder sources.txt] w]
    set channel [open [file join $folder left_out.txt] w]
    puts $channel $left_out
    close $channel
    return $folder
}

set miss "ihp-sg13g2 typ_1p20V_25C sg13g2_inv_1: held-out miss: A to Y, rise delay at 225.8 ps and 2.9 fF: table 68.33 ps, ngspice 72.59 ps (-5.87%)"

test gate-1 {a cell left out for a miss and not listed fails the gate} -body {
    jetcor::cli::heldout [lib_folder $miss] [file join $cases pending_mixed]
} -returnCodes error -match glob -result {held-out miss not in the pending list:*sg13g2_stdcell:liberty:sg13g2_inv_1/typ_1p20V_25C/present*}

test gate-2 {a cell left out for a miss and listed by name passes the gate} -body {
    jetcor::cli::heldout [lib_folder $miss] [file join $cases pending_left_out]
} -output "left out: $miss\n"

test gate-3 {a garbled line of cells left out fails} -body {
    jetcor::cli::heldout [lib_folder "sg13g2_inv_1 held out"] [file join $cases pending_left_out]
} -returnCodes error -match glob -result {*garbled line*} -output "left out: sg13g2_inv_1 held out\n"

test gate-4 {a missing list of cells left out fails} -body {
    set folder [lib_folder ""]
    file delete [file join $folder left_out.txt]
    jetcor::cli::heldout $folder [file join $cases pending_left_out]
} -returnCodes error -match glob -result {*does not exist}

# Round 3 on the inv_1 runs of tests/cases/run: its held-out points pass, so the grid stays, and
# a held-out rise delay moved 40% off makes round 3 split the intervals around it
proc repair_run {factor} {
    set work [file join $::root build test repair_run]
    file delete -force $work
    file mkdir $work
    file copy [file join $::cases run sky130A] [file join $work sky130A]
    set folder [file join $work sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1]
    set path [file join $folder A_Y_neg heldout.csv]
    set lines [split [string trim [jetcor::read_text $path "held-out runs"]] \n]
    lset lines 2 [join [lreplace [split [lindex $lines 2] ,] 4 4 [expr {[lindex [split [lindex $lines 2] ,] 4] * $factor}]] ,]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set jetcor::cli::run_root $work
    file delete [file join $folder round3.grid]
    catch {jetcor::cli::refine sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 3} message
    set jetcor::cli::run_root ""
    set grids [list [jetcor::grid::read [file join $folder round2.grid]] [jetcor::grid::read [file join $folder round3.grid]]]
    return [lmap key {slew_ps load_fF} {expr {[llength [dict get [lindex $grids 1] $key]] - [llength [dict get [lindex $grids 0] $key]]}}]
}

test repair-7 {round 3 leaves a grid whose held-out points pass, and repairs one that misses} -body {
    list [repair_run 1.0] [repair_run 1.4]
} -result {{0 0} {1 1}} -match glob -output {*}

test case-1 {a test case that misses must be listed, and one that passes must not} -body {
    set pending [file join $cases pending_left_out]
    list [catch {jetcor::cli::case_verdict first_load_interval 2 $pending} message] [string match "*is not listed*" $message] \
        [catch {jetcor::cli::case_verdict listed_case 0 $pending} message] [string match "*must leave*" $message] \
        [catch {jetcor::cli::case_verdict listed_case 1 $pending}] [catch {jetcor::cli::case_verdict first_load_interval 0 $pending}]
} -result {1 1 1 1 0 0}

test case-2 {a garbled test case fails} -body {
    jetcor::cli::case_points [file join $cases case_garbled.csv]
} -returnCodes error -match glob -result {*line 3: garbled point}

file delete -force [file join [temporaryDirectory] lib_gate]

# PACKAGE

test package-1 {a part missing from a copy of the package fails package require, naming the file} -setup {
    set copy [file join [temporaryDirectory] jetcor_copy]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root jetcor] [file join $copy jetcor]
    file delete [file join $copy jetcor grid.tcl]
} -body {
    set script [makeFile "lappend auto_path [list [file join $copy jetcor]]; package require jetcor" load.tcl]
    list [catch {exec tclsh $script 2>@1} message] [string match "*part 'grid' is missing*grid.tcl*" $message]
} -cleanup {
    file delete -force $copy
} -result {1 1}

test package-2 {the tree loads every part} -body {
    exec tclsh << "lappend auto_path [list [file join $root jetcor]]; puts \[package require jetcor\]"
} -result 0.1

cleanupTests
