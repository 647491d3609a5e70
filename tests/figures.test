package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor

# The logical-effort figures of the committed sg13g2 models against a second simulation: four
# points per arc at the fastest slew, slopes and intercepts taken by hand from pairs of points.
# 10% catches a factor of 2, and a swap of rise and fall, whose g differ by more than 30% here.

set kit ihp-sg13g2
set corner typ_1p20V_25C
set work [file join $root build test figures]

proc second_simulation {kit corner cell folder} {
    set netlist [jetcor::netlist::build $kit $cell $folder]
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set grid [dict get $header cells $cell]
    set slew [expr {[lindex [dict get $grid index_1] 0] * 1000.0}]
    set loads [lmap value [lindex [list [dict get $grid index_2]] 0] {expr {$value * 1000.0}}]
    set chosen [list [lindex $loads 0] [lindex $loads 1] [lindex $loads end-1] [lindex $loads end]]
    set points [lmap load $chosen {dict create slew_ps $slew load_fF $load}]
    set arc [lindex [jetcor::cells::arcs [jetcor::kit::cell_type $kit $cell]] 0]
    set deck [jetcor::deck::write_arc [file join $folder [jetcor::cells::arc_name $arc]] $kit $corner $cell $arc \
        $header $netlist $points [lindex $points 1]]
    set log [jetcor::deck::run $kit $deck]
    set result [jetcor::measure::parse $log $points [dict get $arc sense] [jetcor::kit::corner $kit $corner vdd] 1.0]
    return [dict create rows [dict get $result rows] capacitance [dict get $result capacitance] loads $chosen]
}

# Slope per unit h of the two heaviest points, and the zero-load intercept of the two lightest, in ps
proc by_hand {measured output_edge} {
    set rows [lsearch -all -inline -index 7 [lmap row [dict get $measured rows] {list {*}$row}] $output_edge]
    set rows [lsort -real -index 3 $rows]
    set input_edge [dict get [lindex $rows 0] input_edge]
    set capacitance [dict get $measured capacitance $input_edge]
    lassign [lmap row $rows {expr {[dict get $row load_fF] / $capacitance}}] h1 h2 h3 h4
    lassign [lmap row $rows {dict get $row delay_ps}] d1 d2 d3 d4
    set slope [expr {($d4 - $d3) / ($h4 - $h3)}]
    set intercept [expr {$d1 - ($d2 - $d1) / ($h2 - $h1) * $h1}]
    return [list $slope $intercept]
}

proc committed {kit corner cell output_edge} {
    set model [jetcor::model::read [file join $::root models $kit $corner $cell.le]]
    set column [lindex [dict get [lindex [dict get $model arcs] 0] edges $output_edge columns] 0]
    set segments [dict get $column delay]
    return [list [dict get $model tau_ps] [lindex $segments end 2] [lindex $segments 0 1]]
}

proc within {value expected pct} {
    expr {abs($value - $expected) <= abs($expected) * $pct / 100.0}
}

set inverter [second_simulation $kit $corner sg13g2_inv_1 [file join $work inv_1]]
set nand [second_simulation $kit $corner sg13g2_nand2_1 [file join $work nand2_1]]

test figures-tau {tau is the mean of the inverter's rise and fall slopes} -body {
    set slopes [lmap edge {rise fall} {lindex [by_hand $inverter $edge] 0}]
    set tau [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2.0}]
    within [lindex [committed $kit $corner sg13g2_inv_1 rise] 0] $tau 10
} -result 1

foreach edge {rise fall} {
    test figures-g-$edge "nand2 A to Y, output $edge: g against two heavy points" -body {
        lassign [committed $kit $corner sg13g2_nand2_1 $edge] tau g p
        within $g [expr {[lindex [by_hand $nand $edge] 0] / $tau}] 10
    } -result 1

    test figures-p-$edge "nand2 A to Y, output $edge: p against two light points" -body {
        lassign [committed $kit $corner sg13g2_nand2_1 $edge] tau g p
        within $p [expr {[lindex [by_hand $nand $edge] 1] / $tau}] 10
    } -result 1
}

# One held-out point of the committed nor3_1 model against a second, separate run of that point
# alone: the point of the arc from A with the largest held-out error, both output edges
test figures-heldout {a held-out run of nor3_1 agrees with a second run of the same point within 1%} -body {
    set cell sg13g2_nor3_1
    set model [jetcor::model::read [file join $root models $kit $corner $cell.le]]
    set source [lindex [dict get $model arcs] 0]
    set worst ""
    foreach result [jetcor::heldout::check $model] {
        if {[dict get $result related] eq [dict get $source related]
                && ($worst eq "" || [dict get $result ratio] > [dict get $worst ratio])} {
            set worst $result
        }
    }
    set point [dict create slew_ps [dict get $worst slew_ps] load_fF [dict get $worst load_fF]]
    set estimate 0.0
    set edge_ps ""
    foreach stored [dict get $source heldout] {
        lassign $stored slew load edge delay transition
        if {$slew == [dict get $point slew_ps] && $load == [dict get $point load_fF]} {
            set estimate [expr {max($estimate, abs($delay) + $transition)}]
            set edge_ps [expr {$edge_ps eq "" ? $transition / 2.0 : min($edge_ps, $transition / 2.0)}]
        }
    }
    # the window and step come from the first run; the measured values do not
    set run_point [dict merge $point [dict create estimate_ps $estimate edge_ps $edge_ps]]
    set folder [file join $work heldout]
    set netlist [jetcor::netlist::build $kit $cell $folder]
    set header [jetcor::libhead::read $kit $corner [list $cell]]
    set arc [lindex [jetcor::cells::arcs nor3_1] 0]
    set deck [jetcor::deck::write_arc [file join $folder run] $kit $corner $cell $arc $header $netlist [list $run_point] {}]
    set rows [dict get [jetcor::measure::parse [jetcor::deck::run $kit $deck] [list $point] [dict get $arc sense] \
        [jetcor::kit::corner $kit $corner vdd] 1.0 0] rows]
    set agree {}
    foreach row $rows {
        foreach stored [dict get $source heldout] {
            lassign $stored slew load edge delay transition
            if {$slew == [dict get $point slew_ps] && $load == [dict get $point load_fF] && $edge eq [dict get $row output_edge]} {
                lappend agree [within [dict get $row delay_ps] $delay 1] [within [dict get $row transition_ps] $transition 1]
            }
        }
    }
    set agree
} -result {1 1 1 1}

test figures-swap {rise and fall g of nand2 differ by more than the test's margin, so a swap would show} -body {
    set rise [lindex [committed $kit $corner sg13g2_nand2_1 rise] 1]
    set fall [lindex [committed $kit $corner sg13g2_nand2_1 fall] 1]
    expr {abs($rise - $fall) / min($rise, $fall) > 0.2}
} -result 1

cleanupTests
