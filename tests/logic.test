package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]

# The adder as Yosys mapped it to sg13g2_stdcell at typ_1p20V_25C, and path 5 of the sta_paths
# run on it (b[0] v to cout v), with the side state of every stage as its deck holds it
set adder [jetcor::logic::read_netlist [jetcor::read_text [file join $cases adder4_sg13g2.v] "netlist"]]
set path5_stages {}
foreach {instance state} {
    _29_ {} _30_ {A 1} _31_ {A2 1 B1 0} _32_ {} _34_ {B 1} _35_ {B 1} _42_ {B 1} _43_ {B 1} _44_ {B 1} _45_ {B 1}
} {
    lappend path5_stages [dict create instance $instance state $state]
}
set path5_loads {_49_ B _47_ A _37_ A2 _37_ B1 _46_ A}
set path5_vector {a[3] 0 a[2] 0 a[1] 0 a[0] 0 b[3] 1 b[2] 1 b[1] 1 cin 1}

proc netlist_text {body} {
    return "module top(a, b, y);\n$body\nendmodule\n"
}

# NETLIST

test logic-read-1 {the mapped adder: ports bit by bit, the concatenated assignment, every cell} -body {
    list [dict get $adder inputs] [dict get $adder outputs] [dict get $adder assigns] [dict size [dict get $adder instances]] \
        [dict get $adder instances _49_]
} -result {{{a[3]} {a[2]} {a[1]} {a[0]} {b[3]} {b[2]} {b[1]} {b[0]} cin} {{sum[3]} {sum[2]} {sum[1]} {sum[0]} cout} {{carry[4]} cout {carry[0]} cin} 28 {cell sg13g2_nand2_1 pins {A _07_ B _03_ Y _22_}}}

test logic-read-2 {a range runs either way, and a whole bus on both sides assigns bit by bit} -body {
    set netlist [jetcor::logic::read_netlist [netlist_text "input \[0:1\] a;\ninput \[1:0\] b;\noutput \[1:0\] y;\nassign y = { a\[0\], 1'h1 };"]]
    list [dict get $netlist inputs] [dict get $netlist assigns]
} -result {{{a[0]} {a[1]} {b[1]} {b[0]}} {{y[1]} {a[0]} {y[0]} const1}}

test logic-read-3 {an assignment of unequal widths fails} -body {
    jetcor::logic::read_netlist [netlist_text "input \[1:0\] a;\noutput y;\nassign y = a;"]
} -returnCodes error -result {netlist: assign y = a: 1 nets on the left, 2 on the right}

test logic-read-4 {a statement that is not a port, wire, assignment or cell fails} -body {
    jetcor::logic::read_netlist [netlist_text "input a;\nalways @(a) y = a;"]
} -returnCodes error -result {netlist: unparsed statement 'always @(a) y = a'}

test logic-read-5 {a connection by position fails} -body {
    jetcor::logic::read_netlist [netlist_text "input a;\noutput y;\nsg13g2_inv_1 u1 (a, y);"]
} -returnCodes error -result {netlist: instance u1: connection 'a' is not .PIN(NET)}

test logic-read-6 {text without a module fails} -body {
    jetcor::logic::read_netlist "input a;\n"
} -returnCodes error -result {netlist: no module}

# EVALUATION

test logic-evaluate-1 {levels follow the cells' functions, an undriven net stays undecided, and a controlling level decides past it} -body {
    set netlist [jetcor::logic::read_netlist [netlist_text "input a;\ninput b;\noutput y;\nwire n;\nwire floating;\nsg13g2_nand2_1 u1 (.A(a), .B(b), .Y(n));\nsg13g2_nor3_1 u2 (.A(n), .B(floating), .C(1'b0), .Y(y));"]]
    list [jetcor::logic::evaluate $netlist ihp-sg13g2 {a 1 b 1}] [jetcor::logic::evaluate $netlist ihp-sg13g2 {a 0 b 1}]
} -result {{const0 0 const1 1 a 1 b 1 n 0} {const0 0 const1 1 a 0 b 1 n 1 y 0}}

test logic-evaluate-1a {an undecided input that decides the output leaves it undecided} -body {
    set netlist [jetcor::logic::read_netlist [netlist_text "input a;\ninput b;\noutput y;\nwire floating;\nsg13g2_nand2_1 u1 (.A(a), .B(floating), .Y(y));"]]
    list [dict exists [jetcor::logic::evaluate $netlist ihp-sg13g2 {a 1 b 0}] y] [dict get [jetcor::logic::evaluate $netlist ihp-sg13g2 {a 0 b 0}] y]
} -result {0 1}

test logic-evaluate-2 {a vector that sets a net that is no input fails} -body {
    jetcor::logic::evaluate $adder ihp-sg13g2 {_03_ 1}
} -returnCodes error -result {vector sets '_03_', which is not an input of adder4}

test logic-evaluate-3 {a vector level that is not 0 or 1 fails} -body {
    jetcor::logic::evaluate $adder ihp-sg13g2 {cin x}
} -returnCodes error -result {vector sets cin to 'x', not 0 or 1}

test logic-evaluate-4 {a cell whose output is left open fails} -body {
    set netlist [jetcor::logic::read_netlist [netlist_text "input a;\noutput y;\nsg13g2_inv_1 u1 (.A(a));"]]
    jetcor::logic::evaluate $netlist ihp-sg13g2 {a 1}
} -returnCodes error -result {netlist: instance u1 leaves its output Y unconnected}

test logic-steady {a net that follows the launching input is left out, one that does not is kept} -body {
    set levels [jetcor::logic::steady $adder ihp-sg13g2 [dict remove $path5_vector] b\[0\]]
    list [dict exists $levels _06_] [dict get $levels _03_] [dict get $levels _05_]
} -result {0 1 1}

# PATH LEVELS

# By hand from the netlist, with a[0] at 0: _49_/B is _03_ = !(a[0] & b[0]) = 1 whatever b[0];
# _47_/A is _10_ = a[1] ^ b[1] = 1; _37_/A2 and _46_/A are _13_ = a[2] ^ b[2] = 1; _37_/B1 is
# _01_ = !!(a[2] & b[2]) = 0
test logic-levels-hand {path 5's load gates at the levels worked out by hand} -body {
    set levels [jetcor::logic::pin_levels $adder ihp-sg13g2 $path5_vector b\[0\] $path5_stages $path5_loads]
    lmap {instance pin} $path5_loads {dict get $levels "$instance $pin"}
} -result {1 1 1 0 1}

test logic-levels-undecided {a vector that leaves a load gate's level to the launching input fails} -body {
    jetcor::logic::pin_levels $adder ihp-sg13g2 [dict replace $path5_vector a\[0\] 1] b\[0\] {} $path5_loads
} -returnCodes error -result {vector a[3]=0 a[2]=0 a[1]=0 a[0]=1 b[3]=1 b[2]=1 b[1]=1 cin=1 leaves _49_/B (net _03_) undecided while b[0] moves}

test logic-levels-side {a vector that gives a side input another level than its stage's state fails} -body {
    jetcor::logic::pin_levels $adder ihp-sg13g2 [dict replace $path5_vector cin 0] b\[0\] $path5_stages {}
} -returnCodes error -result {vector a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=0 gives _31_/A2 level 0, not the stage's 1}

test logic-levels-launch {a vector that sets the launching input fails} -body {
    jetcor::logic::pin_levels $adder ihp-sg13g2 [dict replace $path5_vector b\[0\] 1] b\[0\] {} {}
} -returnCodes error -result {vector sets the launching input b[0]}

test logic-levels-pin {a load pin that the netlist does not have fails} -body {
    jetcor::logic::pin_levels $adder ihp-sg13g2 $path5_vector b\[0\] {} {_49_ C}
} -returnCodes error -result {netlist has no pin _49_/C}

# SEARCH

test logic-search-1 {the search finds the first vector in counting order, the one of the hand check} -body {
    set found [jetcor::logic::sensitise $adder ihp-sg13g2 b\[0\] $path5_stages $path5_loads]
    list [jetcor::logic::vector_text [dict get $found vector]] [dict get $found levels {_49_ B}] [dict get $found levels {_31_ A2}]
} -result {{a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1} 1 1}

# _30_/A at 0 needs a[0] at 1, and _31_/B1 at 0 then needs b[0] at 0, which is the launching input
test logic-search-2 {side states that no vector gives fail} -body {
    catch {jetcor::logic::sensitise $adder ihp-sg13g2 b\[0\] [lreplace $path5_stages 1 1 {instance _30_ state {A 0}}] {}} message
    string match "no vector of adder4's inputs sensitises the path from b\\\[0\\\]: the last tried failed with: vector *" $message
} -result 1

test logic-search-3 {a launching input that the design does not have fails} -body {
    jetcor::logic::sensitise $adder ihp-sg13g2 d\[0\] {} {}
} -returnCodes error -result {launching input d[0] is not an input of adder4}

test logic-search-4 {free inputs up to the search's limit are searched, one more is refused} -setup {
    set saved $jetcor::logic::search_inputs
    set jetcor::logic::search_inputs 2
    set netlist [jetcor::logic::read_netlist [netlist_text "input a;\ninput b;\ninput c;\ninput d;\noutput y;\nsg13g2_nor3_1 u1 (.A(a), .B(b), .C(c), .Y(y));"]]
} -body {
    set two [jetcor::logic::read_netlist [netlist_text "input a;\ninput b;\ninput c;\noutput y;\nsg13g2_nor3_1 u1 (.A(a), .B(b), .C(c), .Y(y));"]]
    list [dict get [jetcor::logic::sensitise $two ihp-sg13g2 a {{instance u1 state {B 0 C 0}}} {}] vector] \
        [catch {jetcor::logic::sensitise $netlist ihp-sg13g2 a {} {}} message] $message
} -cleanup {
    set jetcor::logic::search_inputs $saved
} -result {{b 0 c 0} 1 {top has 3 free inputs, past the search's 2}}

cleanupTests
