package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here pending.tcl]

set cases [file join $here cases]

test pending-1 {a row on an accuracy gate is found, an unbuilt part is not} {
    lmap row [pending::gated [pending::rows [file join $cases pending_mixed]]] {lindex $row 0}
} {sky130_fd_sc_hd:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/rise jetcor:heldout:nor3_1}

test pending-2 {the committed list names no accuracy gate} {
    pending::gated [pending::rows [file join [file dirname $here] signoff pending]]
} {}

test pending-3 {a row with no reason fails} -body {
    pending::rows [file join $cases pending_garbled]
} -returnCodes error -match glob -result {*line 2: a row needs a key and a reason}

test pending-4 {a missing list fails} -body {
    pending::rows [file join $cases no_pending]
} -returnCodes error -match glob -result {*does not exist}

cleanupTests
