package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor cli.tcl]

set cases [file join $here cases]
set work [file join $root build test mapping]
file mkdir $work
set liberty [file join $root lib jetcor_sky130_fd_sc_hd_tt_025C_1v80.lib]

proc map_case {verilog top liberty} {
    jetcor::cli::run_map $verilog $top $liberty [file join $::work $top.v] [file join $::work $top.txt]
    jetcor::cli::mapping_stat [file join $::work $top.txt]
}

# MAPPING

test mapping-1 {the adder maps with the committed sky130 library and its netlist proves equal} {
    dict get [map_case [file join $root designs adder4.v] adder4 $liberty] cells
} 28

test mapping-2 {a flip-flop, which no library of ours holds, leaves a generic cell and fails} -body {
    map_case [file join $cases register.v] register $liberty
} -returnCodes error -match glob -result {Yosys failed to map*}

test mapping-3 {a library Yosys cannot read fails} -body {
    map_case [file join $root designs adder4.v] adder4 [file join $cases liberty_unclosed.lib]
} -returnCodes error -match glob -result {Yosys failed to map*}

test mapping-4 {a log without statistics fails} -body {
    set path [file join $work empty.txt]
    close [open $path w]
    jetcor::cli::mapping_stat $path
} -returnCodes error -match glob -result {*Yosys printed no statistics}

cleanupTests
