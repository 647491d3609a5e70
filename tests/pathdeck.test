package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]
set work [file join $root build test pathdeck]

# The committed decks are write_path_spice's, of the mapped adder at the typical corners. Their
# .subckt files name the cell bodies bare, where sta wrote absolute paths, so the run below
# writes the bodies beside a copy.
set sg13g2_deck [jetcor::read_text [file join $cases pathdeck_sg13g2_path.sp] "deck"]
set sky130_deck [jetcor::read_text [file join $cases pathdeck_sky130_path.sp] "deck"]

# Stages of report_checks for each deck, in ps and fF
proc report_stages {prefix rows} {
    set stages {}
    foreach {instance type from to in out delay slew load in_slew state} $rows {
        lappend stages [dict create instance $instance cell $prefix$type from_pin $from to_pin $to \
            in_edge $in out_edge $out delay_ps $delay slew_ps $slew load_fF $load in_slew_ps $in_slew state $state]
    }
    return $stages
}

set sg13g2_stages [report_stages sg13g2_ {
    _29_ inv_1   A  Y fall rise  53.9  37.0  3.7 96.6 {}
    _30_ nand2_1 B  Y rise fall  69.2  54.3  7.4 37.0 {A 1}
    _31_ a21oi_1 A1 Y fall rise  77.4  61.8  3.8 54.3 {A2 1 B1 0}
    _32_ inv_1   A  Y rise fall  56.0  34.6  9.0 61.8 {}
    _34_ nand2_1 A  Y fall rise  36.7  36.8  3.8 34.6 {B 1}
    _35_ nand2_1 A  Y rise fall  85.5  82.9 12.7 36.8 {B 1}
    _37_ a21oi_1 A1 Y fall rise  96.9  74.6  5.4 82.9 {A2 1 B1 0}
    _40_ xor2_1  B  X rise rise 117.4  71.6  5.0 74.6 {A 0}
}]

set sky130_stages [report_stages sky130_fd_sc_hd__ {
    _29_ inv_1   A  Y fall rise  58.618  40.694 2.424  53.133 {}
    _30_ nand2_1 B  Y rise fall  60.992  50.509 5.111  40.694 {A 1}
    _31_ a21oi_1 A1 Y fall rise 120.425 108.342 2.418  50.509 {A2 1 B1 0}
    _32_ inv_1   A  Y rise fall  68.565  48.201 6.872 108.342 {}
    _47_ xor2_1  B  X fall rise 167.512 172.478 5.000  48.201 {A 1}
}]

# Input capacitance of a pin as our Liberty writes it, from the committed model
proc pin_capacitance {kit corner cell pin} {
    set model [jetcor::model::read [file join $::root models $kit $corner $cell.le]]
    set edges [dict get $model capacitance_fF $pin]
    return [expr {([dict get $edges rise] + [dict get $edges fall]) / 2.0}]
}

proc sg13g2_options {args} {
    set kit ihp-sg13g2
    set corner typ_1p20V_25C
    set options [dict create \
        folder [file join $::work wrap] \
        subckt [file join $::cases pathdeck_sg13g2_path.subckt] \
        header [jetcor::libhead::read $kit $corner {}] \
        slew_ps 96.6 load_fF 5 arrival_ps 593.1 \
        pin_capacitance_fF [dict create _26_/B [pin_capacitance $kit $corner sg13g2_nand2_1 B]] \
        load_levels {{_49_ B} 0 {_47_ A} 1 {_42_ B} 0 {_46_ A} 1}]
    return [dict merge $options $args]
}

proc with_state {stages instance state out_edge} {
    return [lmap stage $stages {
        if {[dict get $stage instance] eq $instance} {
            dict set stage state $state
            dict set stage out_edge $out_edge
        }
        set stage
    }]
}

# Element cards and .subckt lines, whose words hold the nodes
proc cards_of {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^([RrCcVvXx]|\.subckt )}]
}

proc within {value expected pct} {
    expr {abs($value - $expected) <= abs($expected) * $pct / 100.0}
}

# STAGES

test pathdeck-stages-1 {the gate stages of a deck, in order, without the input port's wire} -body {
    lmap stage [jetcor::pathdeck::deck_stages $sg13g2_deck] {
        list [dict get $stage stage] [dict get $stage instance] [dict get $stage cell] [dict get $stage from_pin] [dict get $stage to_pin]
    }
} -result {{2 _29_ sg13g2_inv_1 A Y} {3 _30_ sg13g2_nand2_1 B Y} {4 _31_ sg13g2_a21oi_1 A1 Y} {5 _32_ sg13g2_inv_1 A Y} {6 _34_ sg13g2_nand2_1 A Y} {7 _35_ sg13g2_nand2_1 A Y} {8 _37_ sg13g2_a21oi_1 A1 Y} {9 _40_ sg13g2_xor2_1 B X}}

test pathdeck-stages-2 {a deck without stages fails} -body {
    jetcor::pathdeck::deck_stages "* Path from a ^ to y v\n.include \"path_1.subckt\"\n.end\n"
} -returnCodes error -result {deck has no stages}

# WRAPPER

test pathdeck-side-1 {a side input is set from the stage's state, in both senses} -body {
    set low [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options]]
    set high [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C \
        [with_state $sg13g2_stages _40_ {A 1} fall] [sg13g2_options]]
    list [lsearch -all -inline [split $low \n] {v1 _40__A 0 *}] [lsearch -all -inline [split $high \n] {v1 _40__A 0 *}] \
        [lsearch -all -inline [split $high \n] {v1 _31__A2 0 *}] [lsearch -all -inline [split $high \n] {v2 _31__B1 0 *}]
} -result {{{v1 _40__A 0 0}} {{v1 _40__A 0 1.2}} {{v1 _31__A2 0 1.2}} {{v2 _31__B1 0 0}}}

test pathdeck-side-2 {the sky130 xor2 stage on its negative arc gets A at 1, where write_path_spice tied it to 0 (DR-2)} -body {
    set options [dict create folder [file join $work wrap_sky130] subckt [file join $cases pathdeck_sky130_path.subckt] \
        header [jetcor::libhead::read sky130A tt_025C_1v80 {}] slew_ps 53.1329 load_fF 5 arrival_ps 476.112 \
        pin_capacitance_fF [dict create _26_/B [pin_capacitance sky130A tt_025C_1v80 sky130_fd_sc_hd__nand2_1 B]] \
        load_levels {{_49_ B} 0 {_34_ B} 1}]
    set text [jetcor::pathdeck::wrap $sky130_deck sky130A tt_025C_1v80 $sky130_stages $options]
    list [lsearch -all -inline [split $text \n] {v1 _47__A 0 *}] [lsearch -all -inline [split $text \n] {meas tran delay_5 *}]
} -result {{{v1 _47__A 0 1.8}} {{meas tran delay_5 trig v(_47__B) val=0.9 fall=1 targ v(_47__X) val=0.9 rise=1}}}

test pathdeck-names {no card keeps a slash or bracket, and the measures name the renamed nodes} -body {
    set text [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options]]
    set lines [split $text \n]
    list [llength [lsearch -all -regexp [cards_of $sg13g2_deck] {[/\[\]]}]] [llength [lsearch -all -regexp [cards_of $text] {[/\[\]]}]] \
        [lsearch -all -inline $lines {x_29_ *}] \
        [lsearch -all -inline $lines {meas tran delay_1 *}] \
        [lsearch -all -inline $lines {meas tran path *}]
} -result {81 0 {{x_29_ _29__Y _29__A _29__VDD _29__VSS sg13g2_inv_1}} {{meas tran delay_1 trig v(_29__A) val=0.6 fall=1 targ v(_29__Y) val=0.6 rise=1}} {{meas tran path trig v(b_0_) val=0.6 fall=1 targ v(sum_3_) val=0.6 rise=1}}}

test pathdeck-wires {every 1e-4 ohm wire of the deck is 1 ohm} -body {
    set text [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options]]
    list [llength [lsearch -all -regexp [cards_of $sg13g2_deck] {^R\d+ \S+ \S+ 1\.000e-04$}]] \
        [llength [lsearch -all -regexp [cards_of $text] {^R\d+ \S+ \S+ 1$}]] \
        [llength [lsearch -all -regexp [cards_of $text] {e-04}]]
} -result {14 14 0}

test pathdeck-loads {the end port carries the set load and the open fanout pin its capacitance} -body {
    set text [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options]]
    list [lsearch -all -inline [split $text \n] {Cload *}] [lsearch -all -inline [split $text \n] {Cpin*}]
} -result {{{Cload sum_3_ 0 5e-15}} {{Cpin1 _26__B 0 3.67222e-15}}}

test pathdeck-window {the window is the ramp, 3 times the arrival and 200 ps, in steps of 1/20 of the fastest edge} -body {
    # ramp 161 ps, fastest stage slew 34.6 ps
    set text [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options]]
    lsearch -all -inline [split $text \n] {tran *}
} -result {{tran 1.73e-12 2.1403e-09}}

test pathdeck-open-pin {an open fanout pin without a capacitance fails} -body {
    jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options pin_capacitance_fF {}]
} -returnCodes error -result {deck: fanout pin _26_/B in stage1 is open and has no input capacitance}

test pathdeck-slew {an input ramp of another slew than the report's fails} -body {
    jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options slew_ps 90]
} -returnCodes error -result {deck's input ramp has a slew of 96.6 ps, not 90 ps}

test pathdeck-edge {an output edge that contradicts the stage's state fails before ngspice runs} -body {
    jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C [with_state $sg13g2_stages _40_ {A 1} rise] [sg13g2_options]
} -returnCodes error -result {stage 8 (_40_ B -> X): under state {A 1} a rise at B gives a fall at the output, but the stage has rise}

test pathdeck-corner {a deck written at another corner's supply fails} -body {
    jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 slow_1p08V_125C $sg13g2_stages \
        [sg13g2_options header [jetcor::libhead::read ihp-sg13g2 slow_1p08V_125C {}]]
} -returnCodes error -match glob -result {input source 'v1 b\[0\] 0 pwl(*' does not ramp between 0 and 1.08 V}

test pathdeck-ramp {an input that moves by its tolerance of 1 mV after its ramp fails, and one just inside it does not} -body {
    set header [jetcor::libhead::read ihp-sg13g2 typ_1p20V_25C {}]
    lmap late {0.000999 0.001} {
        set card [dict create words [list v1 a 0 "pwl(0 1.2 1e-10 0 2e-10 $late)"]]
        if {[catch {jetcor::pathdeck::ramp $card 1.2 $header} result] && [string match {*moves again after its ramp} $result]} {
            set result "moves again"
        }
        set result
    }
} -result {{fall 60.0 100.0} {moves again}}

# LOAD GATES

test pathdeck-load-pins {the load gates of a deck and their tied pins, without the stages' own gates} -body {
    list [jetcor::pathdeck::load_pins $sg13g2_deck ihp-sg13g2] \
        [jetcor::pathdeck::load_pins [jetcor::read_text [file join $cases pathdeck_sg13g2_path5.sp] "deck"] ihp-sg13g2]
} -result {{_49_ B _47_ A _42_ B _46_ A} {_49_ B _47_ A _37_ A2 _37_ B1 _46_ A}}

test pathdeck-load-levels {each load gate pin takes its level, 1 and 0 alike, where write_path_spice tied all to 0} -body {
    set text [jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages [sg13g2_options]]
    set lines [split $text \n]
    list [lsearch -all -inline -regexp [split $sg13g2_deck \n] {^v\d+ _(49|47|42|46)_/[AB] }] \
        [lsearch -all -inline -regexp $lines {^v\d+ _(49|47|42|46)__[AB] }]
} -result {{{v4 _49_/B 0 0.000} {v3 _47_/A 0 0.000} {v4 _42_/B 0 0.000} {v7 _46_/A 0 0.000}} {{v4 _49__B 0 0} {v3 _47__A 0 1.2} {v4 _42__B 0 0} {v7 _46__A 0 1.2}}}

test pathdeck-load-missing {a load gate pin without a level fails} -body {
    jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages \
        [sg13g2_options load_levels {{_49_ B} 0 {_47_ A} 1 {_46_ A} 1}]
} -returnCodes error -result {deck: load gate pin _42_/B has no level}

test pathdeck-load-garbled {a load gate level that is not 0 or 1 fails} -body {
    jetcor::pathdeck::wrap $sg13g2_deck ihp-sg13g2 typ_1p20V_25C $sg13g2_stages \
        [sg13g2_options load_levels {{_49_ B} 0 {_47_ A} 1 {_42_ B} x {_46_ A} 1}]
} -returnCodes error -result {deck: load gate pin _42_/B has level 'x', not 0 or 1}

# PARSING

test pathdeck-parse-failed {a failed measure fails, naming its stage} -body {
    jetcor::pathdeck::parse [file join $cases pathdeck_failed_meas.out] $sg13g2_stages
} -returnCodes error -match glob -result {*pathdeck_failed_meas.out: stage 4 (_32_ A -> Y): measure 'delay' failed}

# RUN

# First run: the committed sg13g2 deck of the path b[0] v to sum[3] ^, wrapped and run whole.
# Stage 5 (_34_, nand2_1 A fall to Y rise with B at 1) is measured in place, driven by stage 4's
# output and loaded by the A pin of _35_, the only pin on its net.
# Second run: our arc deck of nand2_1 A to Y with B at 1 alone, at the slew measured at stage 4's
# output and a capacitor of _35_/A's capacitance as our Liberty writes it, at typ_1p20V_25C.
# 10% catches a factor of 2, and a swapped edge, whose delay here is over 20% longer.
test pathdeck-run {a stage measured in the path agrees with its cell run alone} -setup {
    set kit ihp-sg13g2
    set corner typ_1p20V_25C
    file delete -force $work
    set cells [lmap type {inv_1 nand2_1 a21oi_1 xor2_1} {jetcor::kit::cell_name $kit $type}]
    jetcor::pathdeck::subckt_file $kit $cells [file join $work sta cells.spice]
    file copy [file join $cases pathdeck_sg13g2_path.subckt] [file join $work sta path_1.subckt]
} -body {
    set folder [file join $work path_1]
    set options [sg13g2_options folder $folder subckt [file join $work sta path_1.subckt]]
    set deck [jetcor::pathdeck::wrap $sg13g2_deck $kit $corner $sg13g2_stages $options]
    set measured [jetcor::pathdeck::parse [jetcor::pathdeck::run $folder $deck $kit] $sg13g2_stages]
    set in_path [lindex [dict get $measured stages] 4]
    set slew [dict get [lindex [dict get $measured stages] 3] slew_ps]

    set cell sg13g2_nand2_1
    set alone [file join $work alone]
    set arc [lindex [lmap arc [jetcor::cells::arcs nand2_1] {
        if {[jetcor::cells::arc_name $arc] ne "A_Y_neg_B-1"} continue
        set arc
    }] 0]
    set point [dict create slew_ps [format %.4g $slew] load_fF [pin_capacitance $kit $corner $cell A]]
    set arc_deck [jetcor::deck::write_arc $alone $kit $corner $cell $arc [jetcor::libhead::read $kit $corner [list $cell]] \
        [jetcor::netlist::build $kit $cell $alone] [list $point] {}]
    set rows [dict get [jetcor::measure::parse [jetcor::deck::run $kit $arc_deck] [list $point] [dict get $arc sense] \
        [jetcor::kit::corner $kit $corner vdd] [dict get [dict get $options header] slew_derate_from_library] 0] rows]
    set same [lsearch -inline -index 7 $rows rise]
    set swapped [lsearch -inline -index 7 $rows fall]

    set sum 0.0
    foreach stage [dict get $measured stages] {
        set sum [expr {$sum + [dict get $stage delay_ps]}]
    }
    list [llength [dict get $measured stages]] \
        [within [dict get $in_path delay_ps] [dict get $same delay_ps] 10] \
        [within [dict get $in_path delay_ps] [dict get $swapped delay_ps] 10] \
        [expr {abs([dict get $measured path_ps] - $sum) < 0.5}]
} -result {8 1 0 1}

cleanupTests
