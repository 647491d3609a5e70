package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]
set work [file join $root build pincap test]

# INVERSION

# Capacitors in fF and their delays in ps, with intervals of unequal slope
set capacitances {1 2 4 8}
set delays {10 20 30 50}

test pincap-invert-1 {a sweep point gives its own capacitor} {
    jetcor::pincap::invert $capacitances $delays 20
} 2.0

test pincap-invert-2 {off the sweep points in the first interval: a quarter of the way from 1 to 2 fF} {
    jetcor::pincap::invert $capacitances $delays 12.5
} 1.25

test pincap-invert-3 {off the sweep points in the last interval: three quarters of the way from 4 to 8 fF} {
    jetcor::pincap::invert $capacitances $delays 45
} 7.0

test pincap-invert-4 {both ends of the sweep are inside it} {
    list [jetcor::pincap::invert $capacitances $delays 10] [jetcor::pincap::invert $capacitances $delays 50]
} {1.0 8.0}

test pincap-invert-5 {just below the sweep fails} -body {
    jetcor::pincap::invert $capacitances $delays 9.999
} -returnCodes error -result {delay 9.999 ps lies outside the sweep, 10 to 50 ps}

test pincap-invert-6 {just above the sweep fails} -body {
    jetcor::pincap::invert $capacitances $delays 50.001
} -returnCodes error -result {delay 50.001 ps lies outside the sweep, 10 to 50 ps}

test pincap-invert-7 {a sweep whose delay stands still fails, though the target lies inside it} -body {
    jetcor::pincap::invert $capacitances {10 20 20 50} 35
} -returnCodes error -result {the sweep's delays do not increase at 20, after 20}

test pincap-invert-8 {a sweep whose delay falls fails} -body {
    jetcor::pincap::invert $capacitances {10 30 25 50} 40
} -returnCodes error -result {the sweep's delays do not increase at 25, after 30}

test pincap-invert-9 {capacitors out of order fail} -body {
    jetcor::pincap::invert {1 4 2 8} $delays 15
} -returnCodes error -result {the sweep's capacitances do not increase at 2, after 4}

# PARSING

# One pin, inv_1 A of sg13g2, and a sweep of two capacitors
set inverter [dict create index 1 cell sg13g2_inv_1 type inv_1 pin A output Y state {} \
    load_fF 64.8 written_fF {rise 3.75067 fall 3.75105}]

test pincap-parse-1 {a recorded session gives each pin's delays and each edge's sweep, in ps} -body {
    set result [jetcor::pincap::parse [file join $cases pincap_session.out] [list $inverter] 2 1.2]
    list [lmap value [dict values [lindex [dict get $result pins] 0]] {format %.4f $value}] \
        [lmap value [dict get $result sweep rise] {format %.4f $value}] \
        [lmap value [dict get $result sweep fall] {format %.4f $value}]
} -result {{83.1869 84.0718} {71.6986 88.9422} {74.5808 89.9207}}

test pincap-parse-2 {a failed measure fails, naming the pin and edge} -body {
    jetcor::pincap::parse [file join $cases pincap_missing_measure.out] [list $inverter] 2 1.2
} -returnCodes error -match glob -result {*pincap_missing_measure.out: pin 1, sg13g2_inv_1 A fall: measure 'delay' failed}

test pincap-parse-3 {a garbled result line fails, naming its line} -body {
    jetcor::pincap::parse [file join $cases pincap_garbled.out] [list $inverter] 2 1.2
} -returnCodes error -match glob -result {*pincap_garbled.out line 30: garbled result 'SWEEP 2 fall'}

test pincap-parse-4 {a capacitor the session never reached fails} -body {
    jetcor::pincap::parse [file join $cases pincap_session.out] [list $inverter] 3 1.2
} -returnCodes error -match glob -result {*pincap_session.out: capacitor 3 rise: no result}

test pincap-parse-5 {an output that starts off the level of its side state fails} -body {
    jetcor::pincap::parse [file join $cases pincap_session.out] [list [dict replace $inverter type nand2_1 state {B 0}]] 2 1.2
} -returnCodes error -match glob -result {*pin 1, sg13g2_inv_1 A fall: output Y starts at 5.43047E-08 V where the side state gives 1.2 V}

# DECK

# The deck of two pins of each kit: sky130 nand2_1 B with A at 1, and sg13g2 mux2_1 S with A0 at
# 0 and A1 at 1, each with its cell's middle load
proc pin_deck {kit type pin} {
    set corner [jetcor::kit::get $kit typical]
    set cells [lmap name [jetcor::cells::types] {jetcor::kit::cell_name $kit $name}]
    set header [jetcor::libhead::read $kit $corner $cells]
    set targets {}
    foreach target [jetcor::pincap::targets $kit $corner $header] {
        if {[dict get $target type] eq $type && [dict get $target pin] eq $pin} {
            lappend targets [dict replace $target index 1]
        }
    }
    set runs [list [dict create kind pin index 1 edge rise estimate_ps 200 edge_ps 50] \
        [dict create kind sweep index 1 edge rise capacitance_fF 2.5 estimate_ps 200 edge_ps 50]]
    set folder [file join $::work $kit]
    jetcor::pincap::write_deck $folder $kit $corner $header test $targets $runs
    return [jetcor::read_text [file join $folder deck.sp] "deck"]
}

# Lines of a subcircuit, without its title
proc subcircuit {text name} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt $name *" $line]} {
            set inside 1
        } elseif {$inside && $line eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "no subcircuit $name"
}

test pincap-deck-1 {sky130 nand2_1 B: A held at 1.8 V, B on the driver, Y at the middle load of 9.13 fF} -body {
    subcircuit [pin_deck sky130A nand2_1 B] pin_1
} -result {{Xdriver in VGND VNB VPB VPWR drive sky130_fd_sc_hd__inv_1} {VA A 0 1.8} {Xcell A drive VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1} {Cload Y 0 9.12787e-15}}

test pincap-deck-2 {sg13g2 mux2_1 S: A0 at 0 V and A1 at 1.2 V, X at the middle load of 64.8 fF} -body {
    subcircuit [pin_deck ihp-sg13g2 mux2_1 S] pin_1
} -result {{Xdriver drive in VDD VSS sg13g2_inv_1} {VA0 A0 0 0} {VA1 A1 0 1.2} {Xcell X A0 A1 drive VDD VSS sg13g2_mux2_1} {Cload X 0 6.48e-14}}

test pincap-deck-3 {the plain capacitor takes cm, and each run gives the ramp to its own driver alone} -body {
    set text [pin_deck ihp-sg13g2 mux2_1 S]
    list [subcircuit $text plain] [regexp -all -line {^alterparam active\d = \d$} $text] \
        [regexp -line {^alterparam active1 = 1$} $text] [regexp -line {^alterparam active1 = 0$} $text] \
        [regexp -line {^alterparam active0 = 1$} $text] [regexp -line {^Epin1 inpin1 0 ramp 0 \{active1\}$} $text]
} -result {{{Xdriver drive in VDD VSS sg13g2_inv_1} {Ccap drive 0 {cm}}} 3 1 1 1 1}

# REPORT

# A study file of two pin edges with some of its values set at paths of keys
proc study {args} {
    set content [dict create format jetcor-pincap-1 generator test kit ihp-sg13g2 corner typ_1p20V_25C driver sg13g2_inv_1 \
        slew_ps 329.4 sweep {count 19 first_fF 1.76 last_fF 49.1} \
        check {cell sg13g2_nand2_1 pin A edge rise matched_fF 3.0 pin_delay_ps 82.9 check_delay_ps 82.95 error_pct 0.06} \
        sessions 8 session_s 300 cores 2 total_s 310.0 rows [list \
        [list cell sg13g2_nand2_1 pin A edge rise written_fF 3.75 matched_fF 3.0 pin_delay_ps 82.9 state {B 1}] \
        [list cell sg13g2_inv_1 pin A edge fall written_fF 4 matched_fF 4.2 pin_delay_ps 84.1 state {}]]]
    foreach {keys value} $args {
        dict set content {*}$keys $value
    }
    return $content
}

proc study_file {name content} {
    return [jetcor::write_generated [jetcor::pincap::study_path [file join $::work $name] ihp-sg13g2] test $content rows]
}

test pincap-report {the table gives the cell type, the side state and the change against the written capacitance} -body {
    lrange [jetcor::pincap::report_lines ihp-sg13g2 [study_file report [study]]] end-1 end
} -result {{| nand2_1 | A | B=1 | rise | 3.750 | 3.000 | -20.0% |} {| inv_1 | A | none | fall | 4.000 | 4.200 | +5.0% |}}

test pincap-study-1 {the study file lies under the kit's typical corner; a missing one, one without rows and one of another format fail} -body {
    set rowless [study]
    dict set rowless rows {}
    list [file tail [file dirname [jetcor::pincap::study_path studies sky130A]]] \
        [catch {jetcor::pincap::read_study [file join $work none pincap.txt]} a] [string match {*does not exist} $a] \
        [catch {jetcor::pincap::read_study [study_file rowless $rowless]} b] [string match {*: no rows} $b] \
        [catch {jetcor::pincap::read_study [study_file old [study format jetcor-pincap-0]]} c] [string match {*: format 'jetcor-pincap-0', not jetcor-pincap-1} $c]
} -result {tt_025C_1v80 1 1 1 1 1 1}

test pincap-study-2 {a row whose matched capacitance is not a number, a row without its state and a check without its delay fail} -body {
    set rows [dict get [study] rows]
    set garbled [study rows [list [dict replace [lindex $rows 0] matched_fF x] [lindex $rows 1]]]
    set stateless [study rows [list [dict remove [lindex $rows 0] state] [lindex $rows 1]]]
    set unchecked [study]
    dict unset unchecked check check_delay_ps
    list [catch {jetcor::pincap::read_study [study_file garbled $garbled]} a] [string match {*row 1: matched_fF 'x' is not a number} $a] \
        [catch {jetcor::pincap::read_study [study_file stateless $stateless]} b] [string match {*row 1: no 'state'} $b] \
        [catch {jetcor::pincap::read_study [study_file unchecked $unchecked]} c] [string match {*: check has no check_delay_ps} $c]
} -result {1 1 1 1 1 1}

file delete -force $work

cleanupTests
