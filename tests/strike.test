package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor cli.tcl]
source [file join $root jetcor report.tcl]

set cases [file join $here cases]
set work [file join $root build strike test]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {name} {
    return [jetcor::read_text [file join $::cases $name] "test case"]
}

# A model of one arc whose delay is tau * p with no load term, p set apart for rise and fall
proc flat_model {type related state rise_p fall_p} {
    set model [jetcor::model::read [file join $::cases hand.le]]
    set arc [lindex [dict get $model arcs] 0]
    set output [dict get [jetcor::cells::get $type] output]
    set inputs [jetcor::cells::inputs [dict get [jetcor::cells::get $type] function]]
    dict set model type $type
    dict set model cell sky130_fd_sc_hd__$type
    dict set model capacitance_fF [concat {*}[lmap pin $inputs {list $pin {rise 2 fall 2}}]]
    set edges [dict get $arc edges]
    foreach edge {rise fall} p [list $rise_p $fall_p] {
        dict set edges $edge columns [lmap column [dict get $edges $edge columns] {dict replace $column delay [list [list 0 $p 0]]}]
    }
    dict set model arcs [list [dict merge $arc [dict create related $related output $output state $state edges $edges]]]
    return $model
}

proc stage {instance type related state load} {
    return [dict create instance $instance cell sky130_fd_sc_hd__$type type $type from_pin $related \
        to_pin [dict get [jetcor::cells::get $type] output] state $state load_fF $load]
}

# The recorded session of sg13g2's 2-NAND chain at typ_1p20V_25C, with its plan and resting levels.
# strike_missing_width.out, strike_stopped.out and strike_unsettled.out are copies of it that
# tests/cases/edit_sessions.tcl writes, each with the line its test names edited.
set session_plan {
    0 {entry {bias {B 1 A 0} net Y diffusion n rest 1} charges {1000 500 300 200 100}}
    1 {entry {bias {B 1 A 1} net Y diffusion p rest 0} charges {1000 500 300 200 100 50}}
}
set session_rests {0 {1 0 1 0 1} 1 {0 1 0 1 0}}

set session_header {thresholds {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}}

proc parse_case {name} {
    return [jetcor::strikedeck::parse [file join $::cases $name] $::session_plan $::session_rests 1.2 $::session_header]
}

proc run_widths {runs charge} {
    foreach run $runs {
        if {[dict get $run charge_fC] == $charge} {
            return [lmap result [dict get $run stages] {lindex $result 3}]
        }
    }
    error "no run at $charge fC"
}

# EQ (2)

test eq2-hand-1 {eq (2) on the committed sky130 nand2_1, A to Y falling, at 2.4863 fF, worked by hand on its three branches} -body {
    # tau 12.8456 ps; the fall delay's column at 10 ps has one segment, p 1.56314 and g 1.03957;
    # A's rise capacitance 2.48628 fF, so h = 2.4863 / 2.48628 = 1.0000080 and
    # d = 12.8456 * (1.56314 + 1.03957 * 1.0000080) = 12.8456 * 2.6027183 = 33.4335 ps.
    # PW_i 30 ps < d gives 0; PW_i 50 ps lies between d and 2d = 66.867 ps and gives
    # 2 * (50 - 33.4335) = 33.133 ps; PW_i 80 ps > 2d passes as 80 ps.
    set model [jetcor::model::read [file join $root models sky130A tt_025C_1v80 sky130_fd_sc_hd__nand2_1.le]]
    set nand [stage g1 nand2_1 A {B 1} 2.4863]
    set d [jetcor::propagation::delay $model $nand fall]
    list [format %.1f $d] {*}[lmap width {30 50 80} {format %.1f [jetcor::propagation::eq2 $width $d]}]
} -result {33.4 0.0 33.1 80.0}

test eq2-limits-1 {just below d gives 0 and just above it twice the excess} {
    list [jetcor::propagation::eq2 39.99 40] [format %.2f [jetcor::propagation::eq2 40.01 40]] [jetcor::propagation::eq2 40 40]
} {0.0 0.02 0.0}

test eq2-limits-2 {just below 2d is still attenuated, just above it passes whole} {
    list [format %.2f [jetcor::propagation::eq2 79.99 40]] [jetcor::propagation::eq2 80.01 40] [jetcor::propagation::eq2 80 40]
} {79.98 80.01 80.0}

test eq2-bad-1 {a negative width, a garbled one and a zero delay fail} -body {
    list [catch {jetcor::propagation::eq2 -1 40} a] $a [catch {jetcor::propagation::eq2 x 40} b] $b \
        [catch {jetcor::propagation::eq2 50 0} c] $c
} -result {1 {eq (2): width '-1' is not a number of at least 0} 1 {eq (2): width 'x' is not a number of at least 0} 1 {eq (2): a stage delay of 0 ps}}

# MASKING AND EDGES

test mask-1 {a controlling side input masks the stage, a non-controlling one does not} {
    list [jetcor::propagation::masked nand2_1 A {B 0}] [jetcor::propagation::masked nand2_1 A {B 1}] \
        [jetcor::propagation::masked nor3_1 B {A 1 C 0}] [jetcor::propagation::masked mux2_1 A0 {A1 0 S 1}] \
        [jetcor::propagation::masked xor2_1 A {B 1}]
} {1 0 1 1 0}

test mask-2 {the masked path case gives 0 from the masked stage on} -body {
    set case [read_case strike_masked_path.txt]
    set models {}
    foreach type {nand2_1 inv_1} {
        dict set models sky130_fd_sc_hd__$type [jetcor::model::read [file join $root models sky130A tt_025C_1v80 sky130_fd_sc_hd__$type.le]]
    }
    set carried [jetcor::propagation::carry [dict get $case stages] $models 300 [dict get $case first_rest]]
    list [dict get $carried widths] [dict get $carried edges] [lrange [dict get $carried delays] 2 end]
} -result {{300.0 300.0 0.0 0.0} {rise fall {} {}} {{} {}}}

test edges-1 {an inverting then a non-inverting stage with unequal rise and fall delays: each d from its own leading edge} -body {
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 5] sky130_fd_sc_hd__xor2_1 [flat_model xor2_1 A {B 0} 7 9]]
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2] [stage g2 xor2_1 A {B 0} 2]]
    set carried [jetcor::propagation::carry $stages $models 500 0]
    list [dict get $carried edges] [dict get $carried delays]
} -result {{rise fall fall} {{} 50.0 90.0}}

test edges-2 {the same two stages in the other order} -body {
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 5] sky130_fd_sc_hd__xor2_1 [flat_model xor2_1 A {B 0} 7 9]]
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g2 xor2_1 A {B 0} 2] [stage g1 inv_1 A {} 2]]
    set carried [jetcor::propagation::carry $stages $models 500 0]
    list [dict get $carried edges] [dict get $carried delays]
} -result {{rise rise fall} {{} 70.0 50.0}}

test edges-3 {a first stage resting high leads with a fall, and the intrinsic delay keeps one edge at every stage} -body {
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 5] sky130_fd_sc_hd__xor2_1 [flat_model xor2_1 A {B 0} 7 9]]
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2] [stage g2 xor2_1 A {B 0} 2]]
    list [dict get [jetcor::propagation::carry $stages $models 500 1] delays] \
        [dict get [jetcor::propagation::carry $stages $models 500 1 intrinsic fall] delays]
} -result {{{} 30.0 70.0} {{} 50.0 90.0}}

test carry-1 {a pulse that dies stays dead, and widths between d and 2d shrink stage by stage} -body {
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 3]]
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2] [stage g2 inv_1 A {} 2] [stage g3 inv_1 A {} 2]]
    dict get [jetcor::propagation::carry $stages $models 50 0] widths
} -result {50.0 40.0 20.0 0.0}

test carry-2 {a stage with no model, and an intrinsic delay without its edge, fail} -body {
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2]]
    list [catch {jetcor::propagation::carry $stages {} 50 0} a] $a [catch {jetcor::propagation::carry $stages {} 50 0 intrinsic} b] $b
} -result {1 {no model of sky130_fd_sc_hd__inv_1} 1 {an intrinsic delay needs one edge, rise or fall, not ''}}

# STRIKE DECK

test levels-1 {resting levels and the first stage's entry follow the launching level} {
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 xor2_1 A {B 0} 2] [stage g2 inv_1 A {} 2]]
    list [jetcor::strikedeck::resting sky130A $stages 0] [jetcor::strikedeck::resting sky130A $stages 1] \
        [jetcor::strikedeck::first_entry sky130A $stages 0] [jetcor::strikedeck::first_entry sky130A $stages 1]
} {{1 1 0} {0 0 1} {bias {B 1 A 0} net Y diffusion n rest 1} {bias {B 1 A 1} net Y diffusion p rest 0}}

# A recorded first stage: sky130 nand2_1 at tt_025C_1v80 from a fresh make pulse, whose held-out
# points pass. Its charges run 1000 to 1 fC, and Q_s is 5 fC, with four charges added in each of
# two listed intervals above an onset.
set stage_table [jetcor::pulsepoints::usable [file join $cases strike_sky130_nand2_1.pulse]]
set inputs [dict get $stage_table onset]

test charges-1 {the listed charges of a level are those whose table width at the stage's load is not zero} -body {
    set entry [jetcor::strikedeck::first_entry sky130A [list [stage g0 nand2_1 A {B 1} 2]] 1]
    set charges [jetcor::strikedeck::charges $stage_table $entry 4.1]
    set listed [lmap charge $charges {expr {[lsearch -exact -real [dict get $stage_table charges_fC] $charge] >= 0 ? $charge : [continue]}}]
    set found [jetcor::pulsetable::entry $stage_table {B 1 A 1} Y p]
    list $listed [jetcor::pulsetable::width $stage_table $found [lindex $listed end] 4.1] \
        [jetcor::pulsetable::width $stage_table $found [lindex [dict get $stage_table charges_fC] [llength $listed]] 4.1]
} -match regexp -result {^\{1000 500 300 200 100\} [1-9][0-9.]* 0\.0$}

# B 1 A 1, Y struck through p. At 3.46659 fF the onset is 58.0079 fC and at 9.12787 fF 66.2109 fC,
# so at 4.1 fF the fraction is (4.1 - 3.46659) / 5.66128 = 0.111885 and the onset
# 58.0079 + 0.111885 * 8.2030 = 58.92569 fC, written 58.9257. Up to 100 fC each step is
# (100 / 58.92569)^(1/5) = 1.111575: 65.5004, 72.8086, 80.9323, 89.9624. From 100 to 200 fC each
# is 2^(1/5): 114.870, 131.951, 151.572, 174.110. The listed charges from 100 fC up upset.
test charges-2 {a recorded first stage between two loads: the listed charges that upset and the refined ones from its onset, worked by hand} -body {
    set entry [jetcor::strikedeck::first_entry sky130A [list [stage g0 nand2_1 A {B 1} 4.1]] 1]
    set found [jetcor::pulsetable::entry $stage_table {B 1 A 1} Y p]
    set charges [jetcor::strikedeck::charges $stage_table $entry 4.1]
    list $charges [jetcor::strikedeck::onset $stage_table $entry 4.1] \
        [expr {[jetcor::pulsetable::width $stage_table $found [lindex $charges end] 4.1] > 0}]
} -result {{1000 500 300 200 174.11 151.572 131.951 114.87 100 89.9624 80.9323 72.8086 65.5004 58.9257} 58.9257 1}

# At 3.5 fF the fraction is 0.03341 / 5.66128 = 0.0059015 and the onset 58.05631 fC, which six
# digits would write 58.0563, below it
test charges-3 {an onset that six digits would write below itself is written one step up, where the table upsets} -body {
    set entry {bias {B 1 A 1} net Y diffusion p}
    set found [jetcor::pulsetable::entry $stage_table {B 1 A 1} Y p]
    set onset [jetcor::pulsetable::onset $stage_table $found 3.5]
    set charges [jetcor::strikedeck::charges $stage_table $entry 3.5]
    list [format %.7g $onset] [lindex $charges end] [expr {[lindex $charges end] > $onset}] \
        [jetcor::pulsetable::width $stage_table $found 58.0563 3.5] [expr {[jetcor::pulsetable::width $stage_table $found 58.0564 3.5] > 0}]
} -result {58.05631 58.0564 1 0.0 1}

# B 1 A 0, Y struck through n, at its load 9.12787 fF: the onset 49.2188 fC lies just below the
# listed 50 fC, and the four charges between are 0.3% apart
test charges-4 {an onset just below a listed charge on a load of the table: the close added charges, the same as the table's own} -body {
    set entry {bias {B 1 A 0} net Y diffusion n}
    set found [jetcor::pulsetable::entry $stage_table {B 1 A 0} Y n]
    set record [lindex [dict get $found loads] 3]
    set kept [lmap run [dict get $record runs] {expr {[dict get $run kind] eq "bisection" ? [continue] : [dict get $run charge_fC]}}]
    set charges [jetcor::strikedeck::charges $stage_table $entry 9.12787]
    list [dict get $record load_fF] $charges [expr {$charges eq [concat $kept [jetcor::pulsetable::load_onset $record]]}]
} -result {9.12787 {1000 500 300 200 100 87.0551 75.7858 65.9754 57.4349 50 49.8428 49.686 49.5298 49.3741 49.2188} 1}

# The internal node of B 1 A 0 upsets only from 877.929 fC at 0.5 fF and 930.176 fC at 1.31655 fF
test charges-5 {a load with no onset within the list gives no charges, a load where the onset leaves the list fails, and an onset near the top refines up to it alone} -body {
    set entry {bias {B 1 A 0} net a_113_47# diffusion n}
    list [jetcor::strikedeck::charges $stage_table $entry 3.46659] [jetcor::strikedeck::onset $stage_table $entry 3.46659] \
        [catch {jetcor::strikedeck::charges $stage_table $entry 2} message] $message \
        [jetcor::strikedeck::charges $stage_table $entry 1]
} -result {{} {} 1 {sky130_fd_sc_hd__nand2_1 A=0 B=1 a_113_47# n: 1000 fC at 2 fF lies above the onset 930.176 fC, where the onset leaves the charge list between 1.31655 and 3.46659 fF} {1000 981.298 962.945 944.936 927.264 909.922}}

# The test case's table was made before the charges just above each onset, so it states none
test fits-1 {a table of the strike files' charge list and onset inputs fits, one of another count, Q_s or list fails} -body {
    set kit_inputs [dict replace [jetcor::pulse::onset_inputs sky130A] near 0]
    set other_qs [dict replace $stage_table onset [dict replace [dict get $stage_table onset] qs_fC 5.1]]
    list [jetcor::study::fits_method t $stage_table $kit_inputs] \
        [catch {jetcor::study::fits_method t $stage_table [dict replace $kit_inputs added 5]} a] $a \
        [catch {jetcor::study::fits_method t $other_qs $kit_inputs} b] [string match {t: onset inputs *} $b] \
        [catch {jetcor::study::fits_method t [dict replace $stage_table charges_fC {1000 500}] $kit_inputs} c] $c
} -result {{} 1 {t: onset inputs {qs_fC 5.0 tolerance_pct 1.0 steps 24 near 0 added 4 intervals 2}, where the strike files state {qs_fC 5.0 tolerance_pct 1.0 steps 24 near 0 added 5 intervals 2}} 1 1 1 {t: charges {1000 500} fC, where the strike files list {1000 500 300 200 100 50 30 20 10 5 3 2 1} fC}}

test written-1 {an onset just above its six digits goes one step up, one just below stays, and a step up may reach the next decade} {
    list [jetcor::strikedeck::written_onset 58.92574] [jetcor::strikedeck::written_onset 58.92576] \
        [jetcor::strikedeck::written_onset 58.9257] [jetcor::strikedeck::written_onset 9.9999949]
} {58.9258 58.9258 58.9257 10}

# From 49.9999 to 50 fC each step is 4e-7 fC: 49.99992 and 49.99994 write as the onset, 49.99996
# and 49.99998 as 50
test refined-1 {added charges that six digits round onto the onset or a listed charge are run once, the listed one as the list writes it} -body {
    set refined [jetcor::strikedeck::refined {100 50.0 20} 49.9999 $inputs]
    list $refined [jetcor::strikedeck::merged {100 50.0} $refined]
} -result {{87.0551 75.7858 65.9754 57.4349 50 49.9999} {100 87.0551 75.7858 65.9754 57.4349 50.0 49.9999}}

test words-1 {the strike deck writes and echoes its charges in coulombs, and two charges of one word fail} -body {
    list [jetcor::strikedeck::charge_words {1000 58.9257}] [catch {jetcor::strikedeck::charge_words {50 50.0000001}} message] $message
} -result {{1e-12 5.89257e-14} 1 {charges {50 50.0000001} fC give a word twice in the strike deck}}

# SESSION OUTPUT

test parse-1 {the recorded session: every run judged, widths in ps, a stage the pulse did not reach a measured zero} -body {
    set runs [parse_case strike_session.out]
    list [llength [dict get $runs 0]] [llength [dict get $runs 1]] \
        [lmap width [run_widths [dict get $runs 0] 100] {expr {$width > 0}}] \
        [lmap width [run_widths [dict get $runs 1] 50] {expr {$width > 0}}]
} -result {5 6 {1 1 1 1 0} {1 0 0 0 0}}

test parse-2 {a stage's width is its trailing crossing less its leading one} -body {
    set runs [parse_case strike_session.out]
    set text [read_case strike_session.out]
    regexp {WIDTH 0 1e-12 1 lead=(\S+) trail=(\S+)} $text -> lead trail
    expr {abs([lindex [run_widths [dict get $runs 0] 1000] 0] - ($trail - $lead) * 1e12) <= 0.005}
} -result 1

test parse-3 {a missing width of a stage that passes VDD/2 fails} -body {
    parse_case strike_missing_width.out
} -returnCodes error -match glob -result {*launching level 0, 300 fC: stage 3 passes VDD/2 but has no width}

test parse-4 {a run that stopped before its stop time fails and never counts as no upset} -body {
    parse_case strike_stopped.out
} -returnCodes error -match glob -result {*launching level 1, 200 fC, attempt 1: the run stopped at 1.5e-09 s, before its stop time 3.20426e-09 s}

test parse-5 {an output that never returned fails} -body {
    parse_case strike_unsettled.out
} -returnCodes error -match glob -result {*launching level 0, 1000 fC: an output did not return within 10.0 mV of its rail after 3 longer windows}

test parse-6 {a misnamed node fails, from a real session} -body {
    parse_case strike_misnamed_node.out
} -returnCodes error -match glob -result {*launching level 0, 1000 fC, attempt 1, stage 1: measure 'extreme' *}

test parse-7 {a missing file and a garbled line fail} -body {
    set garbled [write_file [file join $work garbled.out] "RUN 0 7e-15 window=1 last=1 stop=1\n"]
    list [catch {parse_case no_such_session.out} a] [string match "*does not exist" $a] \
        [catch {jetcor::strikedeck::parse $garbled $::session_plan $::session_rests 1.2 $::session_header} b] $b
} -result [list 1 1 1 "[file join $work garbled.out]: garbled line 'RUN 0 7e-15 window=1 last=1 stop=1'"]

test parse-8 {a run with no line at all fails} -body {
    set text [read_case strike_session.out]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^(RUN|NODE|WIDTH|EDGE) 1 5e-14 }]
    parse_case_text [join $lines \n]
} -setup {
    proc parse_case_text {text} {
        jetcor::strikedeck::parse [write_file [file join $::work cut.out] $text] $::session_plan $::session_rests 1.2 $::session_header
    }
} -returnCodes error -match glob -result {*launching level 1, 50 fC: no run}

# Level 0 at 1000 fC, stage 1: lead 1.10522e-10 - 1.03403e-10 s, trail 9.54577e-10 - 8.44518e-10 s.
# Level 1 at 50 fC, stage 1 peaks at 0.613 V, short of the far 0.96 V: lead (2.28275e-10 -
# 1.44103e-10) s and trail (3.7909e-10 - 2.64342e-10) s to VDD/2, each times 0.72 / 0.36.
test parse-11 {stage edges between the kit's thresholds, and a pulse short of the far threshold by its ramp to VDD/2} -body {
    set runs [parse_case strike_session.out]
    list [lrange [lindex [dict get [lindex [dict get $runs 0] 0] stages] 0] 3 5] \
        [lrange [lindex [dict get [lindex [dict get $runs 1] end] stages] 0] 3 5] \
        [lindex [dict get [lindex [dict get $runs 1] end] stages] 1]
} -result {{768.53 7.12 110.06} {36.07 168.34 229.50} {1.0894 0.1106 0 0.00 0.00 0.00}}

test parse-12 {each run's window is written in ps} -body {
    lsort -unique [lmap run [dict get [parse_case strike_session.out] 0] {dict get $run window_ps}]
} -result 3104.26

proc edited_strike {name from to} {
    set text [read_case strike_session.out]
    if {[string first $from $text] < 0} {
        error "no '$from' in the recorded session"
    }
    jetcor::strikedeck::parse [write_file [file join $::work $name] [string map [list $from $to] $text]] \
        $::session_plan $::session_rests 1.2 $::session_header
}

test parse-13 {a stage that upsets without its trailing edge fails} -body {
    edited_strike no_trail.out "EDGE 0 1e-12 1 trail near=9.54577E-10 far=8.44518E-10" ""
} -returnCodes error -match glob -result {*launching level 0, 1000 fC: stage 1 passes VDD/2 but has no trail edge}

test parse-14 {an edge on a stage that does not pass VDD/2 fails} -body {
    edited_strike stray_edge.out "NODE 1 5e-14 2 extreme=1.08943 initial=1.2 final=1.2" \
        "NODE 1 5e-14 2 extreme=1.08943 initial=1.2 final=1.2\nEDGE 1 5e-14 2 lead near=1e-10"
} -returnCodes error -match glob -result {*launching level 1, 50 fC: stage 2 has a width or an edge but does not pass VDD/2}

test parse-15 {a far crossing where the stage stops short of the far threshold fails, and a second edge fails} -body {
    list [catch {edited_strike far.out "EDGE 1 5e-14 1 lead near=1.44103E-10" "EDGE 1 5e-14 1 lead near=1.44103E-10 far=2.5E-10"} a] $a \
        [catch {edited_strike second.out "EDGE 0 1e-12 1 lead near=1.03403E-10 far=1.10522E-10" \
            "EDGE 0 1e-12 1 lead near=1.03403E-10 far=1.10522E-10\nEDGE 0 1e-12 1 lead near=1.03403E-10 far=1.10522E-10"} b] $b
} -match glob -result {1 {*launching level 1, 50 fC, stage 1: the lead edge's far crossing of 0.96 V is measured, where the extreme 0.613441 V does not pass it} 1 {*launching level 0, 1000 fC: a second lead edge at stage 1}}

test judge-1 {the return limit: 9.9 mV off is back, 10.1 mV off runs again} -body {
    set run {window=2e-09 last=2.1e-09 stop=2.1e-09}
    set good [list [list $run {1 {extreme=1.2 initial=0 final=0.0099}}]]
    set bad [list [list $run {1 {extreme=1.2 initial=0 final=0.0101}}]]
    list [jetcor::strikedeck::judge_attempts c $good {0} 1.2] [catch {jetcor::strikedeck::judge_attempts c $bad {0} 1.2} message] $message
} -result {{1.2 2e-09} 1 {c: an output has not returned within 10.0 mV of its rail after 0 longer windows}}

test judge-2 {a second attempt after every output had returned fails, and so does a window that did not double} -body {
    set first {window=2e-09 last=2.1e-09 stop=2.1e-09}
    set second {window=3e-09 last=3.1e-09 stop=3.1e-09}
    set returned {1 {extreme=1.2 initial=0 final=0}}
    list [catch {jetcor::strikedeck::judge_attempts c [list [list $first $returned] [list {window=4e-09 last=4.1e-09 stop=4.1e-09} $returned]] {0} 1.2} a] $a \
        [catch {jetcor::strikedeck::judge_attempts c [list [list $first {1 {extreme=1.2 initial=0 final=0.5}}] [list $second $returned]] {0} 1.2} b] $b
} -result {1 {c, attempt 1: ran again though every output had returned} 1 {c, attempt 2: window 3e-09 s is not twice the 2e-09 s before it}}

# STRIKE FILES

test file-1 {a strike file survives writing and reading} -body {
    set content [strike_content]
    set path [jetcor::study::write [file join $work one.strike] $content]
    set read [jetcor::study::read $path]
    expr {[dict replace $read paths [lrange [dict get $read paths] 0 end]] eq $content}
} -setup {
    proc strike_content {} {
        set record [dict create path 1 from a to n4 arrival_ps 500 stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 nand2_1 A {B 1} 9]] \
            levels [dict create 0 {entry {bias {B 1 A 0} net Y diffusion n rest 1} rests {1 0} onset_fC {} runs {{charge_fC 100 window_ps 3000 stages {{0.1 1.7 1 400 10 20} {1.6 1.6 1 420 10 20}}} {charge_fC 50 window_ps 3000 stages {{0.5 1.3 1 150 10 20} {0.6 0.6 0 0 0 0}}}}} \
                1 {entry {bias {B 1 A 1} net Y diffusion p rest 0} rests {0 1} onset_fC {} runs {}}]]
        return [dict create format jetcor-strike-3 kit sky130A library sky130_fd_sc_hd corner tt_025C_1v80 design nand2_chain \
            vdd 1.8 strike [jetcor::study::inputs] edges [jetcor::pulse::edge_inputs $::session_header] \
            onset [jetcor::pulse::onset_inputs sky130A] paths [list $record]]
    }
} -result 1

test file-2 {a width on a stage that did not upset, a charge out of order and a garbled file fail} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set widened [dict replace $content paths [list [dict set record levels 0 runs [list {charge_fC 100 window_ps 3000 stages {{0.1 1.7 1 400 10 20} {1.6 1.6 0 420 0 0}}}]]]]
    set record [lindex [dict get $content paths] 0]
    set order [dict replace $content paths [list [dict set record levels 0 runs [list {charge_fC 50 window_ps 3000 stages {{0.1 1.7 1 400 10 20} {1.6 1.6 1 420 10 20}}} {charge_fC 100 window_ps 3000 stages {{0.1 1.7 1 400 10 20} {1.6 1.6 1 420 10 20}}}]]]]
    set garbled [write_file [file join $work garbled.strike] "format jetcor-strike-3\npaths \{\n"]
    list [catch {jetcor::study::check w $widened} a] $a [catch {jetcor::study::check o $order} b] $b [catch {jetcor::study::read $garbled} c]
} -result {1 {w: path 1, launching level 0, 100 fC, stage 2: upset '0' with extreme 1.6 V, width 420 ps and edges of 0 and 0 ps} 1 {o: path 1, launching level 0, 100 fC: not below the run before} 1}

test compare-1 {a width 0.5 ps or 0.5% off is the same, just past both differs, and an upset that changed differs} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set lower [lindex [dict get $record levels 0 runs] 1]
    set result {}
    foreach second {{1.6 1.6 1 420.5 10 20} {1.6 1.6 1 422.2 10 20} {0.6 0.6 0 0 0 0}} {
        set run [list charge_fC 100 window_ps 3000 stages [list {0.1 1.7 1 400 10 20} $second]]
        set changed $record
        dict set changed levels 0 runs [list $run $lower]
        lappend result [jetcor::study::differences [dict replace $content paths [list $changed]] $content]
    }
    set result
} -result {{} {{path 1, launching level 0, 100 fC, stage 2: width 422.2 ps, committed 420 ps}} {{path 1, launching level 0, 100 fC, stage 2: upset is 0, committed 1}}}

test compare-2 {a stage load 0.5% off is the same, just past it differs, and another state differs} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set result {}
    foreach {key value} {load_fF 9.045 load_fF 9.046 state {B 0}} {
        set changed $record
        dict set changed stages [list [lindex [dict get $record stages] 0] [dict replace [lindex [dict get $record stages] 1] $key $value]]
        lappend result [llength [jetcor::study::differences [dict replace $content paths [list $changed]] $content]]
    }
    set result
} -result {0 1 1}

test merge-1 {parts merge in path order, and a path in two parts fails} -body {
    set one [strike_content]
    set two [dict replace $one paths [list [dict replace [lindex [dict get $one paths] 0] path 2]]]
    list [lmap record [dict get [jetcor::study::merge [list $two $one]] paths] {dict get $record path}] \
        [catch {jetcor::study::merge [list $one $one]} message] $message
} -result {{1 2} 1 {path 1 of nand2_chain is in two strike files}}

# THE STUDY

test width-1 {the kinds of zero, in both orders} {
    list [jetcor::study::compare_width 0 100] [jetcor::study::compare_width 100 0] [jetcor::study::compare_width 0 0] \
        [jetcor::study::compare_width 110 100] [jetcor::study::compare_width 100 110]
} {{predicted_zero {}} {simulated_zero {}} {both_zero {}} {error 10.0} {error -9.090909090909092}}

test summary-1 {a pulse that dies in the circuit is counted apart at its stage and the path end, not failed} -body {
    set rows [list [dict create simulated {200 150 0} predicted {210 180 170}] [dict create simulated {300 300 300} predicted {270 330 0}]]
    lassign [jetcor::study::summary $rows] groups zeros
    list $groups $zeros [jetcor::study::end_error $rows]
} -result {{{first stage} {5.0 -10.0} {later stages} {20.0 10.0} {path end} {}} {{first stage} {predicted_zero 0 simulated_zero 0 both_zero 0} {later stages} {predicted_zero 1 simulated_zero 1 both_zero 0} {path end} {predicted_zero 1 simulated_zero 1 both_zero 0}} {mean_pct 100.0 counted 1 left 1}}

test summary-2 {the recorded session's dead stages are counted as simulated zeros against eq (2)} -body {
    set runs [parse_case strike_session.out]
    set rows {}
    foreach run [dict get $runs 1] {
        set simulated [run_widths [dict get $runs 1] [dict get $run charge_fC]]
        lappend rows [dict create simulated $simulated predicted [lrepeat 5 100.0]]
    }
    dict get [lindex [jetcor::study::summary $rows] 1] {later stages}
} -result {predicted_zero 0 simulated_zero 4 both_zero 0}

test end-1 {the path end's mean counts each run once, a predicted zero as 100%, in either order} {
    set a [dict create simulated {100 200} predicted {100 220}]
    set b [dict create simulated {100 100} predicted {100 0}]
    list [jetcor::study::end_error [list $a $b]] [jetcor::study::end_error [list $b $a]]
} {{mean_pct 55.0 counted 2 left 0} {mean_pct 55.0 counted 2 left 0}}

test first-1 {the first stage against its table: 4.9% passes, 5.1% fails either way, a missing run and a dead first stage fail} -body {
    proc first_rows {simulated table} {
        return [list [dict create path 1 level 0 charge_fC 200 simulated [list $simulated 10] predicted [list $table 10]] \
            [dict create path 1 level 1 charge_fC 200 simulated {100 10} predicted {100 10}]]
    }
    list [llength [jetcor::study::first_stage [first_rows 100 104.9] 1]] [llength [jetcor::study::first_stage [first_rows 100 95.1] 1]] \
        [catch {jetcor::study::first_stage [first_rows 100 105.1] 1}] [catch {jetcor::study::first_stage [first_rows 100 94.9] 1}] \
        [catch {jetcor::study::first_stage [lrange [first_rows 100 100] 0 0] 1} a] $a [catch {jetcor::study::first_stage [first_rows 0 100] 1} b] $b
} -result {2 2 1 1 1 {path 1, launching level 1: no strike run at 200 fC to hold against the pulse table} 1 {path 1, launching level 0, 200 fC: the first stage does not upset in the strike deck, where its table gives 100 ps}}

# WHAT A SURVEY OF ONE-LINE CHANGES FOUND UNTESTED

test deck-1 {a level zeroes the other diffusion's charge and sweeps its own} -body {
    set lines [jetcor::strikedeck::level_lines 0 0 n {100} {n1} {1} 1.2 1000 $::session_header]
    list [lsearch -inline -glob $lines "alterparam q_p*"] [lsearch -inline -glob $lines "alterparam q_n*"]
} -result {{alterparam q_p = 0} {alterparam q_n = $charge}}

test deck-2 {a stage resting high is judged by its min, upsets below VDD/2 and leads with a fall; one resting low the reverse} -body {
    set lines [jetcor::strikedeck::level_lines 0 0 n {100} {n1 n2} {1 0} 1.2 1000 $::session_header]
    lsearch -all -inline -regexp $lines {^(meas tran (extreme|lead|trail)_[0-9]|if extreme_[0-9]+ [<>] 0.6$)}
} -result {{meas tran extreme_1 min v(n1)} {meas tran extreme_2 max v(n2)} {if extreme_1 < 0.6} {meas tran lead_1 when v(n1)=0.6 fall=1} {meas tran trail_1 when v(n1)=0.6 rise=last} {if extreme_2 > 0.6} {meas tran lead_2 when v(n2)=0.6 rise=1} {meas tran trail_2 when v(n2)=0.6 fall=last}}

proc report_stages {prefix rows} {
    set stages {}
    foreach {instance type from to in out delay slew load in_slew state} $rows {
        lappend stages [dict create instance $instance cell $prefix$type from_pin $from to_pin $to \
            in_edge $in out_edge $out delay_ps $delay slew_ps $slew load_fF $load in_slew_ps $in_slew state $state]
    }
    return $stages
}
test deck-3 {the strike deck launches level 0 at 0 V and level 1 at VDD} -body {
    set kit ihp-sg13g2
    set corner typ_1p20V_25C
    set stages [report_stages sg13g2_ {
        _29_ inv_1   A  Y fall rise  53.9  37.0  3.7 96.6 {}
        _30_ nand2_1 B  Y rise fall  69.2  54.3  7.4 37.0 {A 1}
        _31_ a21oi_1 A1 Y fall rise  77.4  61.8  3.8 54.3 {A2 1 B1 0}
        _32_ inv_1   A  Y rise fall  56.0  34.6  9.0 61.8 {}
        _34_ nand2_1 A  Y fall rise  36.7  36.8  3.8 34.6 {B 1}
        _35_ nand2_1 A  Y rise fall  85.5  82.9 12.7 36.8 {B 1}
        _37_ a21oi_1 A1 Y fall rise  96.9  74.6  5.4 82.9 {A2 1 B1 0}
        _40_ xor2_1  B  X rise rise 117.4  71.6  5.0 74.6 {A 0}
    }]
    set model [jetcor::model::read [file join $root models $kit $corner sg13g2_nand2_1.le]]
    set edges [dict get $model capacitance_fF B]
    set options [dict create folder [file join $work m08] subckt [file join $::cases pathdeck_sg13g2_path.subckt] \
        header [jetcor::libhead::read $kit $corner {}] slew_ps 96.6 load_fF 5 arrival_ps 593.1 \
        pin_capacitance_fF [dict create _26_/B [expr {([dict get $edges rise] + [dict get $edges fall]) / 2.0}]] \
        load_levels {{_49_ B} 0 {_47_ A} 1 {_42_ B} 0 {_46_ A} 1}]
    set setup [dict create text [read_case pathdeck_sg13g2_path.sp] stages $stages options $options]
    set plan [dict create 0 [dict create entry [jetcor::strikedeck::first_entry $kit $stages 0] charges {100}] \
        1 [dict create entry [jetcor::strikedeck::first_entry $kit $stages 1] charges {100}]]
    lsearch -all -inline -glob [split [jetcor::strikedeck::write $setup $kit $corner $plan] \n] "alterparam launch*"
} -result {{alterparam launch = 0} {alterparam launch = 1.2}}

test judge-3 {a run that returns only on its third longer window is accepted} -body {
    set out {1 {extreme=1.2 initial=0 final=0.5}}
    set back {1 {extreme=1.2 initial=0 final=0}}
    set attempts [list [list {window=1e-09 last=1e-09 stop=1e-09} $out] [list {window=2e-09 last=2e-09 stop=2e-09} $out] \
        [list {window=4e-09 last=4e-09 stop=4e-09} $out] [list {window=8e-09 last=8e-09 stop=8e-09} $back]]
    jetcor::strikedeck::judge_attempts c $attempts {0} 1.2
} -result {1.2 8e-09}

test judge-4 {a stage output that does not start at its rail fails} -body {
    jetcor::strikedeck::judge_attempts c [list [list {window=2e-09 last=2.1e-09 stop=2.1e-09} {1 {extreme=1.2 initial=0.5 final=0}}]] {0} 1.2
} -returnCodes error -result {c: stage 1 starts at 0.5 V, not at its resting 0.0 V}

test parse-9 {a NODE line of stage 0 is garbled} -body {
    set path [write_file [file join $work stage0.out] "[read_case strike_session.out]\nNODE 0 1e-12 0 extreme=0 initial=0 final=0\n"]
    jetcor::strikedeck::parse $path $::session_plan $::session_rests 1.2 $::session_header
} -returnCodes error -match glob -result {*garbled line 'NODE 0 1e-12 0 *'}

test parse-10 {amplitude is the swing away from the rail: VDD less the extreme for a stage resting high, the extreme for one resting low} -body {
    set stages [dict get [lindex [dict get [parse_case strike_session.out] 0] 0] stages]
    lassign [lindex $stages 0] e1 a1
    lassign [lindex $stages 1] e2 a2
    list [expr {abs($e1 + $a1 - 1.2) < 1e-4}] [expr {$a2 == $e2}]
} -result {1 1}

test carry-3 {a stage after a dead pulse has no delay} -body {
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 3]]
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2] [stage g2 inv_1 A {} 2] [stage g3 inv_1 A {} 2] [stage g4 inv_1 A {} 2]]
    set carried [jetcor::propagation::carry $stages $models 50 0]
    list [dict get $carried widths] [dict get $carried delays]
} -result {{50.0 40.0 20.0 0.0 0.0} {{} 30.0 30.0 30.0 {}}}

test file-3 {a path number twice in one strike file fails} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    jetcor::study::check w [dict replace $content paths [list $record $record]]
} -returnCodes error -result {w: path 1: not a new path number}

test file-4 {two runs at the same charge fail} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set run {charge_fC 100 window_ps 3000 stages {{0.1 1.7 1 400 10 20} {1.6 1.6 1 420 10 20}}}
    dict set record levels 0 runs [list $run $run]
    jetcor::study::check w [dict replace $content paths [list $record]]
} -returnCodes error -result {w: path 1, launching level 0, 100 fC: not below the run before}

test compare-3 {a width 1 ps off but within 0.5% is the same} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set lower [lindex [dict get $record levels 0 runs] 1]
    dict set record levels 0 runs [list {charge_fC 100 window_ps 3000 stages {{0.1 1.7 1 400 10 20} {1.6 1.6 1 421 10 20}}} $lower]
    jetcor::study::differences [dict replace $content paths [list $record]] $content
} -result {}

# The first stage loaded by 2 fF has its onset of B 1 A 0 at 39.2746 fC, where launching at 0
# strikes it, and the strike file records it
proc onset_content {} {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    dict set record levels 0 onset_fC 39.2746
    dict set record levels 1 onset_fC [jetcor::strikedeck::onset $::stage_table {bias {B 1 A 1} net Y diffusion p} 2]
    return [dict replace $content paths [list $record]]
}

test carried-1 {carried leads with the first stage's own resting level} -body {
    set cell sky130_fd_sc_hd__nand2_1
    set models [dict create $cell [jetcor::model::read [file join $root models sky130A tt_025C_1v80 $cell.le]]]
    dict get [lindex [jetcor::study::carried [onset_content] $models [dict create $cell $stage_table]] 0] edges
} -result {fall rise}

test carried-2 {a strike file whose onset is not the table's at the stage's load fails} -body {
    set cell sky130_fd_sc_hd__nand2_1
    set models [dict create $cell [jetcor::model::read [file join $root models sky130A tt_025C_1v80 $cell.le]]]
    set content [onset_content]
    set record [lindex [dict get $content paths] 0]
    dict set record levels 0 onset_fC 39.2747
    list [catch {jetcor::study::carried [dict replace $content paths [list $record]] $models [dict create $cell $stage_table]} a] $a \
        [catch {jetcor::study::carried [strike_content] $models [dict create $cell $stage_table]} b] $b
} -result {1 {path 1, launching level 0: the strike file's onset '39.2747' fC is not the first stage's table's '39.2746' fC at 2 fF} 1 {path 1, launching level 0: the strike file's onset '' fC is not the first stage's table's '39.2746' fC at 2 fF}}

# A level with its onset at 58.9257 fC: the refined charges from it up to 100 fC are 65.5004,
# 72.8086, 80.9323 and 89.9624, and from 100 to 200 fC 114.87 to 174.11
proc refined_content {runs {onset 58.9257}} {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set stages {{1.7 1.7 1 300 10 20} {0.1 1.7 1 320 10 20}}
    dict set record levels 1 onset_fC $onset
    dict set record levels 1 runs [lmap charge $runs {dict create charge_fC $charge window_ps 3000 stages $stages}]
    return [dict replace $content paths [list $record]]
}

test file-5 {refined charges survive writing and reading, and Table 3's wide-pulse rows keep the listed charges alone} -body {
    set content [refined_content {200 114.87 100 89.9624 65.5004 58.9257}]
    set read [jetcor::study::read [jetcor::study::write [file join $work refined.strike] $content]]
    set models [dict create sky130_fd_sc_hd__nand2_1 [flat_model nand2_1 A {B 1} 3 5]]
    list [lmap run [dict get [lindex [dict get $read paths] 0] levels 1 runs] {dict get $run charge_fC}] [dict get [lindex [dict get $read paths] 0] levels 1 onset_fC] \
        [lmap row [jetcor::study::table3 $read $models 1] {dict get $row charge_fC}]
} -result {{200 114.87 100 89.9624 65.5004 58.9257} 58.9257 {200 100}}

test file-6 {a refined charge out of order, garbled, past the deck's six digits or with no onset fails, and a listed charge below the onset fails} -body {
    set result {}
    foreach {runs onset} {
        {200 89.9624 100 58.9257} 58.9257
        {200 89.96x4 58.9257} 58.9257
        {200 89.9634 58.9257} 58.9257
        {200 89.9632 58.9257} 58.9257
        {200 89.9624} {}
        {200 58.9257 50} 58.9257
        {200 100} 58.92x
    } {
        lappend result [catch {jetcor::study::check f [refined_content $runs $onset]} message] [expr {[string match f:* $message] ? $message : {}}]
    }
    set result
} -result {1 {f: path 1, launching level 1, 100 fC: not below the run before} 1 {f: path 1, launching level 1, 89.96x4 fC: charge_fC '89.96x4' is not a number} 1 {f: path 1, launching level 1, 89.9634 fC: neither a listed charge at or above the onset '58.9257' fC nor one of its refined charges {174.11 151.572 131.951 114.87 89.9624 80.9323 72.8086 65.5004 61.2827 60.1042 59.515 58.9257} fC} 0 {} 1 {f: path 1, launching level 1, 89.9624 fC: neither a listed charge at or above the onset '' fC nor one of its refined charges {} fC} 1 {f: path 1, launching level 1, 50 fC: neither a listed charge at or above the onset '58.9257' fC nor one of its refined charges {174.11 151.572 131.951 114.87 89.9624 80.9323 72.8086 65.5004 61.2827 60.1042 59.515 58.9257} fC} 1 {f: path 1, launching level 1: onset_fC '58.92x' is not a number}}

test file-7 {an onset outside the list's span, onset inputs without their counts, and a strike file of the last format fail} -body {
    set content [refined_content {200} 1000.5]
    list [catch {jetcor::study::check f $content} a] $a \
        [catch {jetcor::study::check f [dict replace [refined_content {200}] onset {qs_fC 5}]} b] $b \
        [catch {jetcor::study::check f [dict replace [refined_content {200}] format jetcor-strike-2]} c] $c
} -result {1 {f: path 1, launching level 1: onset 1000.5 fC lies outside the listed charges' span} 1 {f: onset's added is not a whole number of at least 1} 1 {f: format 'jetcor-strike-2', not jetcor-strike-3}}

test summary-3 {a one-stage path has no path end} -body {
    lindex [jetcor::study::summary [list [dict create simulated {100} predicted {110}]]] 0
} -result {{first stage} 10.0 {later stages} {} {path end} {}}

test table3-1 {table3's intrinsic delay takes n0's leading edge, a fall where the first stage rests high} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    dict set record stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2]]
    dict set record levels 0 runs [list {charge_fC 100 window_ps 3000 stages {{0.1 1.7 1 80 10 20} {0.6 0.6 1 60 10 20}}}]
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 5]]
    dict get [lindex [jetcor::study::table3 [dict replace $content paths [list $record]] $models 0] 0] intrinsic_ps
} -result 60.0

test design-1 {a pin's capacitance in a design is the mean of its rise and fall} -body {
    set kit ihp-sg13g2
    set corner typ_1p20V_25C
    set folder [file join $work design build paths sg13g2_stdcell $corner adder4]
    file mkdir $folder
    file copy -force [file join $::cases adder4_sg13g2.v] [file join $folder netlist.v]
    set models {}
    foreach type [jetcor::cells::types] {
        set cell [jetcor::kit::cell_name $kit $type]
        if {[file exists [file join $root models $kit $corner $cell.le]]} {
            dict set models $cell [jetcor::model::read [file join $root models $kit $corner $cell.le]]
        }
    }
    set saved [pwd]
    cd [file join $work design]
    try {
        set design [jetcor::timedpath::design sg13g2_stdcell $corner adder4 $models]
    } finally {
        cd $saved
    }
    set edges [dict get $models sg13g2_nand2_1 capacitance_fF B]
    expr {[dict get $design capacitance _30_/B] == ([dict get $edges rise] + [dict get $edges fall]) / 2.0}
} -result 1

# TABLE 3

# inv_1 of tau 10 ps with p 3 on the rise and 5 on the fall, n0 resting at 1. At 400 ps the
# intrinsic d is the fall's 50 ps and ours the rise's 30 ps, both below half the width, and edge
# timing adds the trailing fall's 50 ps less the leading rise's 30 ps. At 60 ps eq (2) gives
# 2 (60 - 50) and 2 (60 - 30), and edge timing 60 + 20.
test table3-1 {each model's PW(n4), a zero n4 in ngspice left without an error, and the mean over the rest} -body {
    set models [dict create sky130_fd_sc_hd__inv_1 [flat_model inv_1 A {} 3 5]]
    set stages [list [stage g0 nand2_1 A {B 1} 2] [stage g1 inv_1 A {} 2]]
    set runs [list {charge_fC 200 stages {{0.1 1.7 1 400 10 20} {1.7 1.7 1 410 12 22}}} \
        {charge_fC 50 stages {{0.5 1.3 1 60 30 40} {1.7 0.1 0 0 0 0}}}]
    set rows [jetcor::study::table3_rows $stages 1 $runs $models]
    list [lmap row $rows {dict filter $row key *_ps}] [lmap row $rows {expr {[dict get $row timed_pct] eq "" ? "" : [format %.3f [dict get $row timed_pct]]}}] \
        [jetcor::study::table3_mean $rows timed] [jetcor::study::table3_mean [lreverse $rows] intrinsic]
} -result {{{n0_ps 400 n4_ps 410 intrinsic_ps 400.0 load_ps 400.0 timed_ps 420.0} {n0_ps 60 n4_ps 0 intrinsic_ps 20.0 load_ps 60.0 timed_ps 80.0}} {2.439 {}} {mean_pct 2.4390243902439024 counted 1 zero 1} {mean_pct 2.4390243902439024 counted 1 zero 1}}

test regime-1 {the committed sky130 Table 3 in its regime: nine rows a level, and a table 3 file of other stages fails} -body {
    set folder [file join $root studies sky130A tt_025C_1v80]
    set table [jetcor::table3::read [file join $folder nand2_chain.table3]]
    set content [jetcor::study::read [file join $folder nand2_chain.strike]]
    set models [dict create sky130_fd_sc_hd__nand2_1 [jetcor::model::read [file join $root models sky130A tt_025C_1v80 sky130_fd_sc_hd__nand2_1.le]]]
    set regime [jetcor::study::regime $table $content $models t3]
    set other [dict replace $table stages [lreplace [dict get $table stages] 1 1 [dict replace [lindex [dict get $table stages] 1] from_pin B]]]
    list [lmap level {0 1} {llength [dict get $regime levels $level rows]}] [dict get $regime step_ps] \
        [catch {jetcor::study::regime $other $content $models t3} message] [string match {t3: stages * are not those of the strike file*} $message]
} -result {{9 9} 2.0 1 1}

# REPORT

test report-1 {the report's Table 3 means count only runs whose n4 is not zero, and a missing study says it did not run} -body {
    set rows {{charge_fC 300 n0_ps 500 n4_ps 400 intrinsic_ps 440 intrinsic_pct 10.0 load_ps 380 load_pct -5.0 timed_ps 404 timed_pct 1.0}
        {charge_fC 200 n0_ps 400 n4_ps 200 intrinsic_ps 260 intrinsic_pct 30.0 load_ps 210 load_pct 5.0 timed_ps 190 timed_pct -5.0}
        {charge_fC 100 n0_ps 100 n4_ps 0 intrinsic_ps 100 intrinsic_pct {} load_ps 0 load_pct {} timed_ps 0 timed_pct {}}}
    set level [dict create onset_fC 90 narrowest_ps 20 dmax_ps 60 rows $rows]
    set regime [dict create file studies/x.table3 step_ps 2.0 target_pct 2.0 levels [dict create 0 $level 1 $level]]
    set design [dict create rows [list [dict create simulated {500 400} predicted {510 380} alone {500 380} timed {510 410} \
        timed_alone {500 396} clamped 2]] runs 1 table3 [dict create 0 $rows 1 {}] regime $regime]
    file mkdir [file join $root build strike]
    set path [jetcor::studyreport::study_path test_library]
    write_file $path [list library test_library kit sky130A corner tt_025C_1v80 chain nand2_chain designs [dict create nand2_chain $design]]
    set lines [jetcor::studyreport::lines test_library [file join $work eq2.png]]
    file delete $path
    list [lsearch -inline -glob $lines {| mean absolute error |*}] [lsearch -inline -glob $lines {| 100 fC |*}] \
        [lsearch -inline -glob $lines {| all | from the pulse table |*}] [lsearch -inline -glob $lines {| rows with n4 zero*}] \
        [llength [lsearch -all -glob $lines {*2 edge lookups*}]] \
        [lindex [jetcor::studyreport::lines no_library [file join $work none.png]] 0]
} -result {{| mean absolute error |  |  |  | 20.00% |  | 5.00% |  | 3.00% |} {| 100 fC | 100.0 ps | 0.0 ps | 100.0 ps | none | 0.0 ps | none | 0.0 ps | none |} {| all | from the pulse table | 5.00% | 2.50% | 1 | 0 |} {| rows with n4 zero in ngspice |  | 1 |  |  |  |  |  |  |} 1 {The eq (2) study did not run in this `make test`.}}

test report-2 {a study file without its rows or its chain's Table 3 fails} -body {
    set path [write_file [file join $work study.txt] "library x kit sky130A corner tt designs {adder4 {runs 1}} chain nand2_chain"]
    set chainless [write_file [file join $work chainless.txt] "library x kit sky130A corner tt designs {adder4 {rows {} runs 0}}"]
    list [catch {jetcor::studyreport::read_study $path} a] $a [catch {jetcor::studyreport::read_study $chainless} b] $b
} -result [list 1 "[file join $work study.txt]: design adder4 has no rows" 1 "[file join $work chainless.txt]: no 'chain'"]

# A FRESH WIDTH AT THE BOUND

# 0.5% of a committed width of 60 ps is 0.3 ps, so the bound of 0.5 ps decides alone
test compare-4 {a width 0.5 ps off a narrow committed width is the same, and just past it differs} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set upper [lindex [dict get $record levels 0 runs] 0]
    set files {}
    foreach width {60 60.5 60.51} {
        dict set record levels 0 runs [list $upper [list charge_fC 50 window_ps 3000 stages [list [list 0.5 1.3 1 $width 10 20] {0.6 0.6 0 0 0 0}]]]
        lappend files [dict replace $content paths [list $record]]
    }
    lassign $files committed same past
    list [jetcor::study::differences $same $committed] [jetcor::study::differences $past $committed]
} -result {{} {{path 1, launching level 0, 50 fC, stage 1: width 60.51 ps, committed 60 ps}}}


# LEFT-OUT FIRST STAGE

test leftout-1 {a path whose first stage's table is left out carries no rows, and one that holds runs or an onset fails} -body {
    set content [strike_content]
    set record [lindex [dict get $content paths] 0]
    set empty $record
    foreach level {0 1} {
        dict set empty levels $level runs {}
        dict set empty levels $level onset_fC ""
    }
    set tables [dict create sky130_fd_sc_hd__nand2_1 ""]
    list [jetcor::study::carried [dict replace $content paths [list $empty]] {} $tables] \
        [catch {jetcor::study::carried $content {} $tables} message] $message
} -result {{} 1 {path 1, launching level 0: runs or an onset where the first stage's table is left out}}

cleanupTests
