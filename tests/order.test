package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor cli.tcl]

# LONGEST FIRST

test order-1 {the costlier of two sessions comes first, in either order} {
    list [jetcor::cli::longest_first {short 10 long 30}] [jetcor::cli::longest_first {long 30 short 10}]
} {{long short} {long short}}

test order-2 {sessions of equal cost go by name} {
    jetcor::cli::longest_first {b 5 a 5 c 7}
} {c a b}

test order-3 {a garbled cost fails} -body {
    jetcor::cli::longest_first {a 5 b fast}
} -returnCodes error -result {session b: cost 'fast' is not a number of at least 0}

test order-3a {a cost of exactly 0 is taken} {
    jetcor::cli::longest_first {idle 0 busy 5}
} {busy idle}

test order-3b {a cost just below 0 fails} -body {
    jetcor::cli::longest_first {a 5 b -0.001}
} -returnCodes error -result {session b: cost '-0.001' is not a number of at least 0}

test order-4 {a cost without its name fails} -body {
    jetcor::cli::longest_first {a 5 b}
} -returnCodes error -result {session costs are not name and cost pairs}

# A header of two slews and three loads, thresholds at 20% and 80% and no derate, so a ramp
# takes 100 / 60 of its slew: windows of 166.67 + 420 and 333.33 + 420 ps, 670 ps on average.
# sky130 inv_1 has two transistors, so the cost is 6 points x 670 ps x 2 = 8040.
test order-5 {the estimated cost of a session, by hand} {
    set cell sky130_fd_sc_hd__inv_1
    set header [dict create units {time_unit {ps 1.0} capacitive_load_unit {fF 1.0}} \
        cells [dict create $cell {index_1 {100 200} index_2 {1 2 3}}] \
        thresholds {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80} \
        slew_derate_from_library 1.0 driver_waveform {}]
    format %.1f [jetcor::cli::session_cost sky130A $header $cell]
} 8040.0

test order-6 {a cell the kit's netlist does not hold fails} -body {
    jetcor::cli::transistors sky130A sky130_fd_sc_hd__nokit_1
} -returnCodes error -result {the netlist of kit sky130A has no .subckt sky130_fd_sc_hd__nokit_1}

# The rules list mux2_1's sessions (twelve transistors) before inv_1's (two), whichever type is named first
proc first_session {types} {
    set rules [exec tclsh [file join $::root jetcor cli.tcl] rules "sky130A tt_025C_1v80" $types]
    regexp -line {^SESSION_ORDER \+= (\S+)} $rules -> first
    return [lindex [file split $first] 4]
}

test order-7 {make starts the costlier cell first, in either order of types} {
    list [first_session "inv_1 mux2_1"] [first_session "mux2_1 inv_1"]
} {sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_1}

cleanupTests
