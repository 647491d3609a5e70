package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

proc stage {instance type related state load} {
    return [dict create instance $instance cell sky130_fd_sc_hd__$type type $type from_pin $related \
        to_pin [dict get [jetcor::cells::get $type] output] state $state load_fF $load]
}

# Numbers agree within 0.01 ps, anything else exactly, through nested lists
proc within_ps {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 0.01}]
    }
    if {[llength $expected] < 2 || [llength $actual] < 2} {
        return [expr {$expected eq $actual}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach left $expected right $actual {
        if {![within_ps $left $right]} {
            return 0
        }
    }
    return 1
}
customMatch within within_ps

set nand_models [dict create sky130_fd_sc_hd__nand2_1 \
    [jetcor::model::read [file join $root models sky130A tt_025C_1v80 sky130_fd_sc_hd__nand2_1.le]]]
set two_nands [list [stage g0 nand2_1 A {B 1} 2] [stage g1 nand2_1 A {B 1} 5]]
set three_nands [concat $two_nands [list [stage g2 nand2_1 A {B 1} 3]]]

proc carried {stages args} {
    set result [jetcor::propagation::carry_edges $stages $::nand_models {*}$args]
    return [lmap key {widths lead_delays trail_delays lead_transitions trail_transitions edges clamped} {dict get $result $key}]
}

# HAND CALCULATION

test edges-hand-1 {first output resting at 0, nand2_1's output falls first at 30 ps and rises last at 100 ps, worked by hand} -body {
    # tau is 12.8456 ps. At 5 fF, h = 5 / 2.48628 = 2.011037 for the fall output and 5 / 2.486 = 2.011263 for the rise.
    # Leading fall at 30 ps lies 0.231013 of the way from the 23.0506 column to the 53.1329 column.
    #   d  12.8456 (1.840255 + 1.077815 h) = 51.4823 and 12.8456 (2.690122 + 1.040872 h) = 61.4450 give 53.7839
    #   t  12.8456 (1.064649 + 1.384773 h) = 49.4489 and 12.8456 (1.273184 + 1.300014 h) = 49.9380 give 49.5619
    # Trailing rise at 100 ps lies 0.462417 of the way from the 80.6684 column to the 122.474 column.
    #   d  12.8456 (4.443164 + 1.436531 h) = 94.1892 and 12.8456 (5.959746 + 1.433999 h) = 113.6051 give 103.1674
    #   t  12.8456 (1.681234 + 1.934491 h) = 71.5757 and 12.8456 (2.671202 + 1.608572 h) = 75.8721 give 73.5624
    # 80 ps lies between d and 2d, eq (2) gives 2 (80 - 53.7839) = 52.4323, and the skew adds 103.1674 - 53.7839.
    carried $two_nands 80 30 100 0
} -match within -result {{80 101.8159} {{} 53.7839} {{} 103.1674} {30 49.5619} {100 73.5624} {rise fall} 0}

test edges-hand-2 {first output resting at 1, nand2_1's output rises first at 30 ps and falls last at 100 ps, worked by hand} -body {
    # Leading rise at 30 ps, h = 2.011263, 0.231013 of the way from the 23.0506 column to the 53.1329 column.
    #   d  12.8456 (2.339217 + 1.518104 h) = 69.2702 and 12.8456 (3.377892 + 1.487722 h) = 81.8277 give 72.1711
    #   t  12.8456 (1.455523 + 2.029857 h) = 71.1402 and 12.8456 (1.465904 + 2.028625 h) = 71.2417 give 71.1637
    # Trailing fall at 100 ps, h = 2.011037, 0.462417 of the way from the 80.6684 column to the 122.474 column.
    #   d  12.8456 (3.441104 + 1.040384 h) = 71.0793 and 12.8456 (3.892099 + 1.313692 h) = 83.9329 give 77.0230
    #   t  12.8456 (1.937413 + 1.108327 h) = 53.5186 and 12.8456 (2.645858 + 1.083648 h) = 61.9815 give 57.4320
    # Eq (2) gives 2 (80 - 72.1711) = 15.6577, and the skew adds 77.0230 - 72.1711.
    carried $two_nands 80 30 100 1
} -match within -result {{80 20.5096} {{} 72.1711} {{} 77.0230} {30 71.1637} {100 57.4320} {fall rise} 0}

test edges-chain-1 {each edge's input transition at a third stage is the second stage's output transition of that edge} -body {
    # Third stage at 3 fF. Leading rise at 49.5619 ps, h = 1.206758, 0.881291 of the way from 23.0506 to 53.1329.
    #   d  12.8456 (2.339217 + 1.518104 h) = 53.5816 and 12.8456 (3.377892 + 1.487722 h) = 66.4530 give 64.9251
    #   t  12.8456 (1.455523 + 2.029857 h) = 50.1630 and 12.8456 (1.465904 + 2.028625 h) = 50.2772 give 50.2636
    # Trailing fall at 73.5624 ps, h = 1.206622, 0.741934 of the way from 53.1329 to 80.6684.
    #   d  12.8456 (2.690122 + 1.040872 h) = 50.6895 and 12.8456 (2.985329 + 1.367272 h) = 59.5408 give 57.2566
    #   t  12.8456 (1.500428 + 1.137032 h) = 36.8976 and 12.8456 (1.937413 + 1.108327 h) = 42.0661 give 40.7323
    # 300 ps passes the second stage whole and widens by 49.3835, then narrows by 64.9251 - 57.2566.
    carried $three_nands 300 30 100 0
} -match within -result {{300 349.3836 341.7151} {{} 53.7839 64.9251} {{} 103.1674 57.2566} {30 49.5619 50.2636} {100 73.5624 40.7323} {rise fall rise} 0}

# LIMITS OF EQ (2)

test edges-limits-1 {just below the leading edge's d the pulse dies and stays dead, just above it eq (2)'s excess gains the skew} -body {
    list [carried $three_nands 53.773857 30 100 0] [lindex [carried $three_nands 53.793857 30 100 0] 0 1]
} -match within -result {{{53.7739 0 0} {{} 53.7839 {}} {{} 103.1674 {}} {30 49.5619 {}} {100 73.5624 {}} {rise fall rise} 0} 49.4036}

test edges-limits-2 {just below 2d the pulse is attenuated, just past it passes whole, and both gain the skew of 49.3836} -body {
    list [lindex [carried $two_nands 107.557714 30 100 0] 0 1] [lindex [carried $two_nands 107.577714 30 100 0] 0 1]
} -match within -result {156.9313 156.9613}

test edges-limits-3 {a leading rise at 100 ps and a trailing fall at 30 ps narrow the pulse by 49.3836, and a W' below 0 gives 0} -body {
    # d_lead 103.1674 and d_trail 53.7839 as in edges-hand-1 with the edges exchanged. Eq (2) leaves 48 ps
    # of a pulse 24 ps wider than d_lead and 50 ps of one 25 ps wider.
    list [lindex [carried $two_nands 127.167426 100 30 1] 0 1] [lindex [carried $two_nands 128.167426 100 30 1] 0 1]
} -match within -result {0 0.6164}

# CLAMPING

test edges-clamp-1 {a leading transition below the first column and a trailing one above the last take those columns and count twice} -body {
    # Fall output in the 10 ps column, 12.8456 (1.56314 + 1.03957 h) = 46.9347 and 12.8456 (1.064779 + 1.384739 h) = 49.4496.
    # Rise output in the 1500 ps column, 12.8456 (26.27565 + 4.842728 h) = 462.6426 and 12.8456 (15.21526 + 3.520957 h) = 286.4162.
    list [carried $two_nands 3000 5 2000 0] [lindex [carried $two_nands 3000 5 100 0] end]
} -match within -result {{{3000 3415.7080} {{} 46.9347} {{} 462.6426} {5 49.4496} {2000 286.4162} {rise fall} 2} 1}

test edges-clamp-2 {the same two transitions on the other edges} -body {
    # Fall output in the 1500 ps column, 12.8456 (2.353286 + 4.927324 h) = 157.5168 and 12.8456 (14.00227 + 2.715172 h) = 250.0085.
    # Rise output in the 10 ps column, 12.8456 (2.089318 + 1.429138 h) = 63.7616 and 12.8456 (1.455399 + 2.029867 h) = 71.1389.
    list [carried $two_nands 3000 2000 5 0] [lindex [carried $two_nands 3000 30 5 0] end]
} -match within -result {{{3000 2906.2448} {{} 157.5168} {{} 63.7616} {2000 250.0085} {5 71.1389} {rise fall} 2} 1}

# MASKING AND BAD INPUTS

test edges-mask-1 {a masked stage gives 0 and no delays or transitions from there on} -body {
    set stages [concat $two_nands [list [stage g2 nand2_1 A {B 0} 3] [stage g3 nand2_1 A {B 1} 3]]]
    carried $stages 300 30 100 0
} -match within -result {{300 349.3836 0 0} {{} 53.7839 {} {}} {{} 103.1674 {} {}} {30 49.5619 {} {}} {100 73.5624 {} {}} {rise fall {} {}} 0}

test edges-bad-1 {a trailing transition of exactly 0 takes the 10 ps column, and one below 0, a garbled one, a negative width and a garbled resting level fail} -body {
    # Rise output in the 10 ps column, 12.8456 (2.089318 + 1.429138 h) = 63.7616 as in edges-clamp-2,
    # so 3000 ps passes eq (2) whole and gains 63.7616 - 53.7839.
    set messages [lmap arguments {{80 30 -0.001 0} {80 3O 100 0} {-5 30 100 0} {80 30 100 high}} {
        catch {carried $two_nands {*}$arguments} message
        set message
    }]
    set zero [carried $two_nands 3000 30 0 0]
    list [lindex $zero 2 1] [lindex $zero 0 1] {*}$messages
} -match within -result {63.7616 3009.9777 {edge timing: first stage's trailing transition '-0.001' ps is not a number of at least 0} {edge timing: first stage's leading transition '3O' ps is not a number of at least 0} {edge timing: first stage's width '-5' ps is not a number of at least 0} {edge timing: first stage's resting level 'high' is neither 0 nor 1}}

test edges-bad-2 {a stage with no model fails once the pulse reaches it, and is not asked for once the pulse has died} -body {
    set stages [concat $two_nands [list [stage g2 inv_1 A {} 3]]]
    list [catch {carried $stages 53.793857 30 100 0} message] $message [carried $stages 53.773857 30 100 0]
} -match within -result {1 {no model of sky130_fd_sc_hd__inv_1} {{53.7739 0 0} {{} 53.7839 {}} {{} 103.1674 {}} {30 49.5619 {}} {100 73.5624 {}} {rise fall rise} 0}}

cleanupTests
