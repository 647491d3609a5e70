package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor cli.tcl]

set cases [file join $here cases]

# Hand model of a21oi_1 whose B1 arcs differ only in p: d = 10 (p + L / 2) ps at every slew
proc a21oi_model {p_values} {
    set model [jetcor::model::read [file join $::cases hand.le]]
    set arc [lindex [dict get $model arcs] 0]
    dict set model type a21oi_1
    dict set model cell sky130_fd_sc_hd__a21oi_1
    dict set model capacitance_fF {A1 {rise 2 fall 2} A2 {rise 2 fall 2} B1 {rise 2 fall 2}}
    set arcs {}
    foreach state {{A2 1 B1 0} {A1 1 B1 0} {A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}} related {A1 A2 B1 B1 B1} p [list 2 2 {*}$p_values] {
        set edges [dict get $arc edges]
        foreach edge {rise fall} {
            set columns [lmap column [dict get $edges $edge columns] {dict replace $column delay [list [list 0 $p 1]]}]
            dict set edges $edge columns $columns
        }
        lappend arcs [dict merge $arc [dict create related $related state $state edges $edges]]
    }
    dict set model arcs $arcs
    return $model
}

set stage {instance u1 cell sky130_fd_sc_hd__a21oi_1 from_pin B1 to_pin Y in_edge rise out_edge fall in_slew_ps 15 load_fF 2}

# SIDE STATES

test stage-1 {a stage takes the slowest state of its pin and sense, wherever it stands among them} {
    list [jetcor::timedpath::stage_state [a21oi_model {2 5 3}] $stage] [jetcor::timedpath::stage_state [a21oi_model {5 2 3}] $stage] \
        [jetcor::timedpath::stage_state [a21oi_model {2 3 5}] $stage]
} {{A1 0 A2 1} {A1 0 A2 0} {A1 1 A2 0}}

test stage-2 {a stage whose sense the cell does not have fails} -body {
    jetcor::timedpath::stage_state [a21oi_model {2 5 3}] [dict replace $stage out_edge rise]
} -returnCodes error -result {sky130_fd_sc_hd__a21oi_1 has no positive_unate arc from B1}

# EDGES

test edge-1 {the output edge follows the function under the state, for both senses} {
    list [jetcor::cells::propagate nand2_1 A {B 1} rise] [jetcor::cells::propagate xor2_1 A {B 0} rise] \
        [jetcor::cells::propagate xor2_1 A {B 1} rise] [jetcor::cells::propagate mux2_1 S {A0 1 A1 0} fall]
} {fall rise fall rise}

test edge-2 {a state that does not sensitise the pin fails} -body {
    jetcor::cells::propagate nand2_1 A {B 0} rise
} -returnCodes error -result {nand2_1: the state !B does not sensitise A}

# PATH-BASED ARRIVAL

# The first stage of a path sees the stated input slew on both sides, so our tables along the
# path must give report_checks's own delay there: sky130 inv_1 _29_ in the committed report,
# 58.618 ps at 53.1329 ps and 2.4244 fF from the committed typical library
test path-based-1 {the first stage of a path, against report_checks at the same slew and load} {
    set paths [jetcor::paths::parse_report [jetcor::read_text [file join $cases path_adder_sky130.txt] "path report"]]
    set first [lindex [dict get [lindex $paths 0] stages] 0]
    set model [jetcor::model::read [file join $root models sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1.le]]
    set first [dict merge $first [dict create state {} timed_out_edge [dict get $first out_edge]]]
    set own [jetcor::cli::path_based [dict create sky130_fd_sc_hd__inv_1 $model] [list $first] 53.1329]
    list [format %.1f [dict get $first delay_ps]] [expr {abs($own - [dict get $first delay_ps]) < 0.5}]
} {58.6 1}

# The committed adder of sg13g2_stdcell at typ_1p20V_25C, timed again path-based in a fresh sta
# on the committed typical library at the run's 329.4 ps and 64.8 fF. sta gives every other input
# arc of each stage no path, and our tables follow the path's own slews from the model files that
# library was written from. Graph-based, the same path arrives at 896.93 ps.
test path-based-2 {sta's path-based arrival of one committed path against our tables along it, within 0.1 ps} -setup {
    set work [file join $root build test timing sta]
    file delete -force $work
    file mkdir $work
    file copy [file join $cases paths_adder_sg13g2.txt] [file join $work paths.txt]
    set saved [array get ::env]
    array set ::env [list JETCOR_LIBERTY [file join $root lib jetcor_sg13g2_stdcell_typ_1p20V_25C.lib] \
        JETCOR_NETLIST [file join $cases adder4_sg13g2.v] JETCOR_TOP adder4 JETCOR_OUT $work \
        JETCOR_SLEW_PS 329.4 JETCOR_LOAD_FF 64.8 JETCOR_STEP path_based JETCOR_PATH 5]
} -body {
    exec sta -no_init -exit [file join $root jetcor sta_paths.tcl] > [file join $work sta.txt] 2>@1
    set sta [dict get [lindex [jetcor::paths::parse_report [jetcor::read_text [file join $work path_based_5.txt] "report"]] 0] arrival_ps]

    set path [lindex [jetcor::paths::parse_report [jetcor::read_text [file join $cases paths_adder_sg13g2.txt] "report"]] 4]
    set models {}
    set stages {}
    foreach stage [dict get $path stages] {
        set cell [dict get $stage cell]
        dict set models $cell [jetcor::model::read [file join $root models ihp-sg13g2 typ_1p20V_25C $cell.le]]
        lappend stages [dict merge $stage [dict create state [jetcor::timedpath::stage_state [dict get $models $cell] $stage] \
            timed_out_edge [dict get $stage out_edge]]]
    }
    set ours [jetcor::cli::path_based $models $stages 329.4]
    list [format %.2f [dict get $path arrival_ps]] [expr {abs($sta - $ours) <= 0.1}] [expr {[dict get $path arrival_ps] - $sta > 10}]
} -cleanup {
    array unset ::env JETCOR_*
    array set ::env $saved
} -result {896.93 1 1}

cleanupTests
