package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

set cases [file join $here cases]

proc case {name} {
    return [jetcor::read_text [file join $::cases $name] "paths case"]
}

proc deck_stages {path} {
    lmap stage [dict get $path stages] {
        dict filter $stage key instance from_pin to_pin
    }
}

proc stage_names {path} {
    lmap stage [dict get $path stages] {
        jetcor::paths::stage_name $stage
    }
}

# Every case below comes from one sta_paths run on the adder mapped to the sky130 typical
# library, at an input slew of 53.1329 ps and an output load of 5 fF
set report [case path_adder_sky130.txt]
set paths [jetcor::paths::parse_report $report]
set first [lindex $paths 0]

# PATH REPORT

test paths-1 {the adder report gives ten paths, two to each endpoint} {
    lmap path $paths {
        join [list [dict get $path startpoint] [dict get $path endpoint] [dict get $path arrival_ps] [llength [dict get $path stages]]]
    }
} {{b[0] sum[3] 819.3355 8} {b[0] sum[3] 817.0732 8} {b[0] cout 697.9898 10} {a[0] cout 690.1199 10} {b[0] sum[2] 638.2877 7} {a[0] sum[2] 630.4178 7} {b[0] sum[1] 476.1122 5} {b[0] sum[1] 473.8499 5} {b[0] sum[0] 383.0959 4} {a[0] sum[0] 380.7072 4}}

test paths-2 {a stage joins its input pin row to its output pin row} {
    lindex [dict get $first stages] 0
} {instance _29_ cell sky130_fd_sc_hd__inv_1 from_pin A to_pin Y in_edge fall out_edge rise delay_ps 58.6180 slew_ps 40.6938 load_fF 2.4244 in_slew_ps 53.1329}

test paths-3 {the first path's stages and edges} {
    list [stage_names $first] [dict get $first start_edge] [dict get $first end_edge] [jetcor::paths::deck_title $first]
} {{{_29_ A -> Y} {_30_ B -> Y} {_31_ A1 -> Y} {_32_ A -> Y} {_34_ A -> Y} {_35_ A -> Y} {_37_ A1 -> Y} {_40_ B -> X}} fall rise {* Path from b[0] v to sum[3] ^}}

test paths-4 {with no parasitics, each arrival is the sum of its stage delays} {
    set far {}
    foreach path $paths {
        set sum 0
        foreach stage [dict get $path stages] {
            set sum [expr {$sum + [dict get $stage delay_ps]}]
        }
        if {abs($sum - [dict get $path arrival_ps]) > 0.001 * [llength [dict get $path stages]]} {
            lappend far [dict get $path endpoint]
        }
    }
    set far
} {}

test paths-5 {an unparsed line inside a path fails} -body {
    jetcor::paths::parse_report [string map {"v _29_/A (sky130_fd_sc_hd__inv_1)\n" "v _29_/A (sky130_fd_sc_hd__inv_1)\n  wire load model none\n"} $report]
} -returnCodes error -result {path report line 20: unparsed line 'wire load model none'}

test paths-6 {a path cut before its data arrival time fails} -body {
    jetcor::paths::parse_report [join [lrange [split $report \n] 0 30] \n]
} -returnCodes error -result {path report ends inside the path from b[0] before its data arrival time}

test paths-7 {an output pin row without its input pin row fails} -body {
    set lines [split $report \n]
    set index [lsearch -glob $lines {* _30_/B (*}]
    jetcor::paths::parse_report [join [lreplace $lines $index $index] \n]
} -returnCodes error -result {path report line 21: output pin row _30_/Y has no input pin row of _30_ before it}

test paths-8 {an empty report, or one in other units, fails} -body {
    list [catch {jetcor::paths::parse_report ""} message] $message \
        [catch {jetcor::paths::parse_report [string map {" time 1ps" " time 1ns"} $report]} message] $message
} -result {1 {path report holds no path} 1 {path report line 8: the report must give its time unit as 1ps, ahead of the first path}}

# STAGES AGAINST THE DECK

test paths-9 {the report's own stages match} {
    jetcor::paths::match [dict get $first stages] [deck_stages $first]
} 8

test paths-10 {a report with a stage removed fails against the full deck} -body {
    set short [lindex [jetcor::paths::parse_report [case path_missing_stage.txt]] 0]
    jetcor::paths::match [dict get $short stages] [deck_stages $first]
} -returnCodes error -result {deck stages disagree with the report: deck stage 4 (_32_ A -> Y) is not on the report's path}

test paths-11 {a deck with a stage missing or one more fails} -body {
    set deck [deck_stages $first]
    list [catch {jetcor::paths::match [dict get $first stages] [lreplace $deck 2 2]} message] $message \
        [catch {jetcor::paths::match [dict get $first stages] [linsert $deck 3 {instance _33_ from_pin A to_pin X}]} message] $message
} -result {1 {deck stages disagree with the report: report stage 3 (_31_ A1 -> Y) is missing from the deck} 1 {deck stages disagree with the report: deck stage 4 (_33_ A -> X) is not on the report's path}}

test paths-12 {a deck with two stages swapped fails} -body {
    set deck [deck_stages $first]
    jetcor::paths::match [dict get $first stages] [lreplace $deck 4 5 [lindex $deck 5] [lindex $deck 4]]
} -returnCodes error -result {deck stages disagree with the report: report stage 5 (_34_ A -> Y) stands in the deck as stage 6}

# RESULTS

test paths-13 {the worst path is the one of larger error either way, in both orders} {
    set small {path 1 error_pct 3.5}
    set large {path 2 error_pct -7.25}
    list [dict get [jetcor::paths::worst [list $small $large]] path] [dict get [jetcor::paths::worst [list $large $small]] path]
} {2 2}

test paths-14 {of equal errors the first is the worst} {
    dict get [jetcor::paths::worst {{path 1 error_pct -4} {path 2 error_pct 4}}] path
} 1

# STAGE DELAYS

set stages [jetcor::paths::dcalc_stages [case dcalc_adder_sky130.txt]]

test paths-15 {the dcalc file holds every stage of the first path} {
    lmap stage $stages {
        list [dict get $stage stage] [dict get $stage instance] [dict get $stage from_pin] [dict get $stage to_pin] [lsort [dict keys [dict get $stage arcs]]]
    }
} {{1 _29_ A Y {{fall rise} {rise fall}}} {2 _30_ B Y {{fall rise} {rise fall}}} {3 _31_ A1 Y {{fall rise} {rise fall}}} {4 _32_ A Y {{fall rise} {rise fall}}} {5 _34_ A Y {{fall rise} {rise fall}}} {6 _35_ A Y {{fall rise} {rise fall}}} {7 _37_ A1 Y {{fall rise} {rise fall}}} {8 _40_ B X {{fall fall} {fall rise} {rise fall} {rise rise}}}}

test paths-16 {xor2 gives both senses, in ps} {
    set arcs [dict get [lindex $stages 7] arcs]
    lmap key {{rise fall} {fall rise} {rise rise} {fall fall}} {
        set arc [dict get $arcs $key]
        list [dict get $arc sense] [format %.1f [dict get $arc delay_ps]] [format %.1f [dict get $arc slew_ps]]
    }
} {{negative_unate 105.7 74.4} {negative_unate 179.2 156.5} {positive_unate 202.4 171.3} {positive_unate 170.4 49.3}}

test paths-17 {each timed arc in report_dcalc is the delay report_checks added up} {
    set far {}
    foreach stage [dict get $first stages] block $stages {
        set arc [dict get $block arcs "[dict get $stage in_edge] [dict get $stage out_edge]"]
        if {abs([dict get $arc delay_ps] - [dict get $stage delay_ps]) > 0.1} {
            lappend far [dict get $stage instance]
        }
    }
    set far
} {}

# The report's slew at a pin is the worst over every arc into it, so a stage whose slowest
# edge comes from another input shows more than its own arc's slew
test paths-18 {the report's slew is at least the timed arc's own} {
    set more {}
    foreach stage [dict get $first stages] block $stages {
        set arc [dict get $block arcs "[dict get $stage in_edge] [dict get $stage out_edge]"]
        set excess [expr {[dict get $stage slew_ps] - [dict get $arc slew_ps]}]
        if {$excess < -0.1} {
            error "[dict get $stage instance]: report slew below its own arc"
        }
        if {$excess > 0.1} {
            lappend more [dict get $stage instance]
        }
    }
    set more
} {_31_ _34_ _35_ _37_ _40_}

set nand2_block [lindex [split [case dcalc_adder_sky130.txt] "#"] 2]
set nand2_block [string range $nand2_block [string first \n $nand2_block] end]

test paths-19 {a block without a Delay or a Slew line fails} -body {
    list [catch {jetcor::paths::parse_dcalc [string map {"Delay = 0.0610" ""} $nand2_block] 1000} message] $message \
        [catch {jetcor::paths::parse_dcalc [string map {"Slew = 0.0799" ""} $nand2_block] 1000} message] $message \
        [catch {jetcor::paths::parse_dcalc "" 1000} message] $message
} -result {1 {report_dcalc arc B ^ -> Y v has no Delay line} 1 {report_dcalc arc B v -> Y ^ has no Slew line} 1 {report_dcalc block has no arc}}

test paths-20 {an arc printed twice keeps its larger delay} {
    set slower [string map {"Delay = 0.0610" "Delay = 0.0650"} $nand2_block]
    set arcs [jetcor::paths::parse_dcalc "$nand2_block$slower" 1000]
    set arcs_reversed [jetcor::paths::parse_dcalc "$slower$nand2_block" 1000]
    list [format %.1f [dict get $arcs {rise fall} delay_ps]] [format %.1f [dict get $arcs_reversed {rise fall} delay_ps]]
} {65.0 65.0}

# SDF

test paths-21 {a clean read_sdf log passes with every arc annotated} {
    set log [case sdf_read_clean.txt]
    list [jetcor::paths::sdf_clean $log] [jetcor::paths::sdf_annotated $log]
} {{} {127 127}}

test paths-22 {a read_sdf log with warnings fails and lists them} -body {
    jetcor::paths::sdf_clean [case sdf_read_warning.txt]
} -returnCodes error -result {read_sdf log has 5 warning or error lines:
Warning 186: ./design.sdf line 41, pin _30_/A not found.
Warning 186: ./design.sdf line 42, pin _30_/B not found.
Warning 185: ./design.sdf line 43, pin _30_/Y not found.
Warning 185: ./design.sdf line 44, pin _30_/Y not found.
Warning 195: ./design.sdf line 143, instance _30_ not found.}

test paths-23 {an empty read_sdf log fails} -body {
    jetcor::paths::sdf_clean "\n"
} -returnCodes error -result {read_sdf log is empty}

# The SDF and the dcalc file come from the same sta run, so nand2 instance _30_ (path 1,
# stage 2) is timed at the same input slew and load in both. IOPATH B Y holds the output
# rise and fall, which the falling and rising input give.
test paths-24 {an SDF IOPATH equals report_dcalc's delays for the same arc} {
    lassign [jetcor::paths::sdf_iopath [case sdf_adder_sky130.sdf] _30_ B Y] rise_ps fall_ps
    set arcs [dict get [lindex $stages 1] arcs]
    list [expr {abs($rise_ps - [dict get $arcs {fall rise} delay_ps]) <= 0.5}] \
        [expr {abs($fall_ps - [dict get $arcs {rise fall} delay_ps]) <= 0.5}] \
        [format "%.1f %.1f" $rise_ps $fall_ps]
} {1 1 {77.8 61.0}}

test paths-25 {an IOPATH the SDF does not hold fails} -body {
    jetcor::paths::sdf_iopath [case sdf_adder_sky130.sdf] _30_ C Y
} -returnCodes error -result {SDF has no IOPATH C -> Y of instance _30_}

# FAULT DRAW SURVIVORS

# A clock's falling edge launches and captures the paths of negative-edge flops and of delays set
# with -clock_fall
test paths-26 {a report clocked at the falling edge parses as at the rising edge, and a clock edge of neither kind fails} -body {
    set falling [jetcor::paths::parse_report [string map {"(rise edge)" "(fall edge)"} $report]]
    set late [string map {"10000.0000   clock virtual (rise edge)" "10000.0000   clock virtual (late edge)"} $report]
    list [expr {$falling eq $paths}] [catch {jetcor::paths::parse_report $late} message] $message
} -result {1 1 {path report line 38: unparsed line '0.0000 10000.0000 10000.0000   clock virtual (late edge)'}}

cleanupTests
