package require tcltest 2
namespace import ::tcltest::*

namespace eval ::jetcor::test::libhead {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    lappend ::auto_path [file join $root jetcor]
    package require jetcor

    # Each kit file is read once and shared by the tests below
    variable headers [dict create]
    variable wanted {
        sky130A {tt_025C_1v80 {inv_1 nand2_1} ss_100C_1v60 {inv_1}}
        ihp-sg13g2 {typ_1p20V_25C {inv_1 nand2_1 inv_8}}
    }

    proc header {kit corner} {
        variable headers
        variable wanted
        if {![dict exists $headers $kit $corner]} {
            set cells [lmap type [dict get $wanted $kit $corner] {jetcor::kit::cell_name $kit $type}]
            dict set headers $kit $corner [jetcor::libhead::read $kit $corner $cells]
        }
        return [dict get $headers $kit $corner]
    }

    proc grid {kit corner type} {
        return [dict get [header $kit $corner] cells [jetcor::kit::cell_name $kit $type]]
    }

    proc same {expected actual {tolerance 1e-9}} {
        if {[llength $expected] != [llength $actual]} {
            return 0
        }
        foreach a $expected b $actual {
            if {abs($a - $b) > $tolerance * max(1.0, abs($a))} {
                return 0
            }
        }
        return 1
    }

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    # Error message of a script, or a note that it did not fail
    proc failure {script} {
        if {[catch {uplevel 1 $script} message]} {
            return $message
        }
        return "no error"
    }

    # THRESHOLDS, UNITS AND NOMINAL CONDITIONS

    test libhead-units-sky130 {sky130 units in ns, pF, V and nW} -body {
        set units [dict get [header sky130A tt_025C_1v80] units]
        list \
            [dict get $units time_unit given] [dict get $units time_unit ps] \
            [dict get $units capacitive_load_unit given] [dict get $units capacitive_load_unit fF] \
            [dict get $units voltage_unit given] [dict get $units voltage_unit V] \
            [dict get $units leakage_power_unit given] [expr {[dict get $units leakage_power_unit W] == 1e-9}]
    } -result {1ns 1000.0 {1.0000000000 pf} 1000.0 1V 1.0 1nW 1}

    test libhead-units-sg13g2 {sg13g2 units in ns, pF, V and pW} -body {
        set units [dict get [header ihp-sg13g2 typ_1p20V_25C] units]
        list \
            [dict get $units time_unit ps] \
            [dict get $units capacitive_load_unit given] [dict get $units capacitive_load_unit fF] \
            [dict get $units voltage_unit V] \
            [dict get $units leakage_power_unit given] [expr {[dict get $units leakage_power_unit W] == 1e-12}]
    } -result {1000.0 {1 pf} 1000.0 1.0 1pW 1}

    test libhead-thresholds {both kits measure delay at 50% and slew from 20 to 80%} -body {
        set result {}
        foreach {kit corner} {sky130A tt_025C_1v80 ihp-sg13g2 typ_1p20V_25C} {
            set thresholds [dict get [header $kit $corner] thresholds]
            lappend result [same {50 50 50 50 20 20 80 80} [list \
                [dict get $thresholds input_threshold_pct_rise] \
                [dict get $thresholds input_threshold_pct_fall] \
                [dict get $thresholds output_threshold_pct_rise] \
                [dict get $thresholds output_threshold_pct_fall] \
                [dict get $thresholds slew_lower_threshold_pct_rise] \
                [dict get $thresholds slew_lower_threshold_pct_fall] \
                [dict get $thresholds slew_upper_threshold_pct_rise] \
                [dict get $thresholds slew_upper_threshold_pct_fall]]]
        }
        return $result
    } -result {1 1}

    test libhead-derate-nominal {derate and nominal conditions match the kit's corners} -body {
        set result {}
        foreach {kit corner} {sky130A tt_025C_1v80 sky130A ss_100C_1v60 ihp-sg13g2 typ_1p20V_25C} {
            set header [header $kit $corner]
            lappend result [same [list 1 1 \
                    [jetcor::kit::corner $kit $corner vdd] [jetcor::kit::corner $kit $corner temp]] \
                [list [dict get $header slew_derate_from_library] [dict get $header nom_process] \
                    [dict get $header nom_voltage] [dict get $header nom_temperature]]]
        }
        return $result
    } -result {1 1 1}

    test libhead-keys {the header holds its facts and index grids, no table values} -body {
        set header [header ihp-sg13g2 typ_1p20V_25C]
        list [lsort [dict keys $header]] \
            [lsort -unique [concat {*}[lmap {cell grid} [dict get $header cells] {dict keys $grid}]]]
    } -result {{cells corner driver_waveform kit library nom_process nom_temperature nom_voltage slew_derate_from_library thresholds units} {index_1 index_2}}

    # DRIVER WAVEFORM

    test libhead-waveform-sky130 {sky130 gives its ramp as a normalized driver waveform} -body {
        set waveform [dict get [header sky130A tt_025C_1v80] driver_waveform]
        set slews [dict get $waveform slews]
        set times [dict get $waveform times]
        list [dict get $waveform name] [llength $slews] [llength $times] \
            [same {0.01 1.5} [list [lindex $slews 0] [lindex $slews end]]] \
            [same {0 0.5 1} [dict get $waveform voltages]] \
            [same {0 0.0083333333 0.016666667} [lindex $times 0]] \
            [same {0 1.25 2.5} [lindex $times end]]
    } -result {ramp 8 8 1 1 1 1}

    test libhead-waveform-sg13g2 {sg13g2 has no driver waveform} -body {
        dict get [header ihp-sg13g2 typ_1p20V_25C] driver_waveform
    } -result {}

    # GRIDS

    test libhead-grid-sky130-inv {sky130 inv_1 at tt uses its tables' indices, not the template's 1 to 7} -body {
        set grid [grid sky130A tt_025C_1v80 inv_1]
        list \
            [same {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} [dict get $grid index_1]] \
            [same {0.0005 0.00133517 0.00356533 0.00952062 0.0254232 0.0678883 0.181284} [dict get $grid index_2]]
    } -result {1 1}

    test libhead-grid-sky130-nand2 {sky130 nand2_1 at tt} -body {
        set grid [grid sky130A tt_025C_1v80 nand2_1]
        list \
            [same {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} [dict get $grid index_1]] \
            [same {0.0005 0.00131655 0.00346659 0.00912787 0.0240345 0.0632852 0.166636} [dict get $grid index_2]]
    } -result {1 1}

    test libhead-grid-sky130-ss {sky130 inv_1 at ss_100C_1v60 has its own grid, with slews to 5 ns} -body {
        set grid [grid sky130A ss_100C_1v60 inv_1]
        list \
            [same {0.01 0.0281727 0.0793701 0.223607 0.629961 1.77477 5.0} [dict get $grid index_1]] \
            [same {0.0005 0.00152952 0.00467884 0.0143127 0.0437831 0.133934 0.409708} [dict get $grid index_2]]
    } -result {1 1}

    test libhead-grid-sg13g2 {sg13g2 inv_1 and nand2_1 share the template's grid} -body {
        set result {}
        foreach type {inv_1 nand2_1} {
            set grid [grid ihp-sg13g2 typ_1p20V_25C $type]
            lappend result \
                [same {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} [dict get $grid index_1]] \
                [same {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} [dict get $grid index_2]]
        }
        return $result
    } -result {1 1 1 1}

    test libhead-grid-sg13g2-inv8 {sg13g2 inv_8's loads run to 2.4 pF, past the template's 0.3 pF} -body {
        set grid [grid ihp-sg13g2 typ_1p20V_25C inv_8]
        list \
            [same {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} [dict get $grid index_1]] \
            [same {0.001 0.1872 0.312 0.5184 0.864 1.44 2.4} [dict get $grid index_2]]
    } -result {1 1}

    test libhead-grid-fallback {a table without an index takes its template's} -body {
        set header [jetcor::libhead::read_file [case libhead_small.lib] {small_inv small_nand}]
        list [dict get $header cells small_inv] [dict get $header cells small_nand]
    } -result {{index_1 {10 40 160} index_2 {0.5 8}} {index_1 {1 2 3} index_2 {0.5 8}}}

    # small_inv has three slews and two loads, in a library of 1 ps and 1 fF
    test libhead-middle {the grid in ps and fF, and its middle at index [llength]/2 of an odd and an even axis} -body {
        set header [jetcor::libhead::read_file [case libhead_small.lib] {small_inv}]
        list [jetcor::libhead::grid $header small_inv] [jetcor::libhead::middle $header small_inv]
    } -result {{slew_ps {10 40 160} load_fF {0.5 8}} {slew_ps 40 load_fF 8}}

    test libhead-small-header {units, thresholds and derate of a small library} -body {
        set header [jetcor::libhead::read_file [case libhead_small.lib] {}]
        set units [dict get $header units]
        list [dict get $header library] \
            [dict get $units time_unit ps] [dict get $units capacitive_load_unit fF] \
            [dict get $units voltage_unit V] [expr {[dict get $units leakage_power_unit W] == 1e-6}] \
            [dict get $header thresholds slew_lower_threshold_pct_fall] \
            [dict get $header slew_derate_from_library] [dict get $header nom_voltage]
    } -result {libhead_small 1.0 1.0 0.001 1 30 0.5 1100}

    # INPUT RAMP

    test libhead-ramp-sky130 {a 100 ps slew spans 0.6 of a 166.7 ps sky130 ramp} -body {
        set points [jetcor::libhead::ramp [header sky130A tt_025C_1v80] 100]
        same {0 0 83.333 0.5 166.667 1} [concat {*}$points] 1e-4
    } -result 1

    test libhead-ramp-outside {beyond the waveform's slews the nearest row is scaled} -body {
        set header [header sky130A tt_025C_1v80]
        list \
            [same {0 0 4.1667 0.5 8.3333 1} [concat {*}[jetcor::libhead::ramp $header 5]] 1e-4] \
            [same {0 0 4166.67 0.5 8333.33 1} [concat {*}[jetcor::libhead::ramp $header 5000]] 1e-5]
    } -result {1 1}

    test libhead-ramp-sg13g2 {without a waveform the ramp is straight from the slew thresholds} -body {
        set points [jetcor::libhead::ramp [header ihp-sg13g2 typ_1p20V_25C] 100 fall]
        same {0 0 166.667 1} [concat {*}$points] 1e-5
    } -result 1

    test libhead-ramp-derate {the slew times the derate spans the slew thresholds} -body {
        set header [jetcor::libhead::read_file [case libhead_small.lib] {}]
        list [jetcor::libhead::ramp $header 100 rise] [jetcor::libhead::ramp $header 100 fall]
    } -result {{{0.0 0.0} {62.5 1.0}} {{0.0 0.0} {125.0 1.0}}}

    test libhead-ramp-bad-slew {a slew must be a positive number} -body {
        failure {jetcor::libhead::ramp [header ihp-sg13g2 typ_1p20V_25C] 0}
    } -result {slew '0' is not a positive number of ps}

    # BAD INPUTS

    test libhead-missing-file {a missing file is an error} -body {
        failure {jetcor::libhead::read_file [case libhead_missing.lib] {}}
    } -match glob -result {Liberty file *libhead_missing.lib does not exist}

    test libhead-missing-kit-file {a kit file missing under PDK_ROOT is an error} -setup {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [makeDirectory libhead_empty_pdk]
    } -body {
        failure {jetcor::libhead::read sky130A tt_025C_1v80 {}}
    } -cleanup {
        set ::env(PDK_ROOT) $saved
        removeDirectory libhead_empty_pdk
    } -match glob -result {kit 'sky130A': liberty file * does not exist}

    test libhead-no-time-unit {a header without time_unit is an error} -body {
        failure {jetcor::libhead::read_file [case libhead_no_time_unit.lib] {small_inv}}
    } -match glob -result {*: the library header has no time_unit}

    test libhead-bad-number {an unparsable number is an error} -body {
        failure {jetcor::libhead::read_file [case libhead_bad_number.lib] {small_inv}}
    } -match glob -result {* line 18: nom_voltage has '1.1.0', which is not a number}

    test libhead-unbalanced {a file with unbalanced braces is an error} -body {
        failure {jetcor::libhead::read_file [case libhead_unbalanced.lib] {small_inv}}
    } -match glob -result {*: unbalanced braces, 11 '\{' against 10 '\}'}

    test libhead-early-close {a header that closes the library before its cells is an error} -body {
        failure {jetcor::libhead::read_file [case libhead_early_close.lib] {small_inv}}
    } -match glob -result {* line 22: unbalanced braces, '\}' closes the library before its cells}

    test libhead-grid-disagree {delay tables that disagree on their grid are an error naming the cell} -body {
        failure {jetcor::libhead::read_file [case libhead_small.lib] {small_bad_grid}}
    } -match glob -result {*: cell 'small_bad_grid' has delay tables that disagree on their grid: *}

    test libhead-swapped-axes {a template with loads on index_1 is an error} -body {
        failure {jetcor::libhead::read_file [case libhead_small.lib] {small_swapped}}
    } -match glob -result {*template 'swapped_2x2' has variable_1 total_output_net_capacitance where Jetcor reads input_net_transition}

    test libhead-absent-cell {a named cell that is absent is an error, also where its name starts another} -body {
        list \
            [failure {jetcor::libhead::read_file [case libhead_small.lib] {small_in}}] \
            [failure {jetcor::libhead::read sky130A tt_025C_1v80 {sky130_fd_sc_hd__inv_99}}]
    } -match glob -result {{*: cell 'small_in' is not in the library} {*: cell 'sky130_fd_sc_hd__inv_99' is not in the library}}

    test libhead-unknown-kit {an unknown kit is an error} -body {
        failure {jetcor::libhead::read nokit tt_025C_1v80 {}}
    } -match glob -result {unknown kit 'nokit'*}

    test libhead-unknown-corner {a corner the kit does not list is an error} -body {
        failure {jetcor::libhead::read ihp-sg13g2 typ_1p50V_25C {}}
    } -match glob -result {kit 'ihp-sg13g2' has no corner 'typ_1p50V_25C'*}
}

cleanupTests
