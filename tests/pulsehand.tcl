set hand_header {thresholds {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}}

# A hand table whose corners all differ: loads 10, 20 and 40 fF, charges 100 to 5 fC, one added
# charge geometric between the onset and the next listed charge. Widths are hand values, and so
# are the onsets, which a bisection would not give exactly. Entry 0 (A=0, Y n):
#   10 fF: onset 12.8 (break 12.7), widths 40 at 12.8, 120 at 16 (added), 200 at 20, 300 at 50, 400 at 100
#   20 fF: onset 32 (break 31.8), widths 60 at 32, 150 at 40 (added), 270 at 50, 380 at 100
#   40 fF: onset 64 (break 63.8), widths 80 at 64, 200 at 80 (added), 360 at 100
# Entry 1 (A=1, Y p): onset 64 at 10 fF, 80 at 20 fF, and no upset at 40 fF. The added charges
# are sqrt(onset * next): 16, 40, 80, 80 and 89.4427 fC.
proc hand_run {charge width lead trail amplitude kind} {
    return [dict create charge_fC $charge width_ps $width lead_transition_ps $lead trail_transition_ps $trail \
        amplitude_V $amplitude attempts 1 kind $kind]
}
proc hand_record {load runs break low high steps made} {
    return [dict create load_fF $load grid 1 boundary 0 runs [lmap run $runs {hand_run {*}$run}] \
        break [dict create charge_fC $break amplitude_V 0.55 attempts 1 kind bisection] \
        bisection [dict create low_fC $low high_fC $high runs $steps] made $made]
}
proc lookup_table {} {
    set zero [list \
        [hand_record 10 {{100 400 10 90 1.0 listed} {50 300 14 80 1.0 listed} {20 200 20 70 0.9 listed}
            {16 120 24 66 0.8 added} {12.8 40 30 60 0.62 bisection}} 12.7 10 20 7 12] \
        [hand_record 20 {{100 380 12 100 1.0 listed} {50 270 17 85 0.9 listed} {40 150 20 80 0.8 added}
            {32 60 28 72 0.61 bisection}} 31.8 20 50 7 11] \
        [hand_record 40 {{100 360 15 120 0.9 listed} {80 200 20 105 0.8 added} {64 80 26 98 0.63 bisection}} 63.8 50 100 8 11]]
    set one [list \
        [hand_record 10 {{100 300 11 50 1.0 listed} {80 150 13 55 0.9 added} {64 50 16 60 0.64 bisection}} 63.8 50 100 8 11] \
        [hand_record 20 {{100 200 14 65 0.9 listed} {89.4427 120 16 70 0.8 added} {80 30 19 75 0.61 bisection}} 79.8 50 100 8 11] \
        [dict create load_fF 40 grid 1 boundary 0 runs {} break {charge_fC 100 amplitude_V 0.3 attempts 1 kind listed} bisection {} made 1]]
    set table [dict create format jetcor-pulse-8 generator test kit ihp-sg13g2 library sg13g2_stdcell \
        corner typ_1p20V_25C cell hand type inv_1 vdd 1.2 temp 25 output Y strike [jetcor::strike::inputs] \
        edges [jetcor::pulse::edge_inputs $::hand_header] window {window_ps 2000.0 retries 3 return_V 0.01} \
        onset {qs_fC 5.0 tolerance_pct 1.0 steps 24 near 0 added 1 intervals 1} heldout [jetcor::pulsepoints::inputs] probe [jetcor::pulseloads::probe_inputs] knot [jetcor::pulseknots::inputs] boundary [jetcor::pulseloads::boundary_inputs] check [jetcor::pulsecharges::inputs] \
        charges_fC {100 50 20 10 5} loads_fF {10 20 40} \
        entries [list [dict create bias {A 0} rest 1 net Y diffusion n sensitive 1 loads $zero knots {}] \
            [dict create bias {A 1} rest 0 net Y diffusion p sensitive 1 loads $one knots {}]] \
        boundaries {} probes {} knot_loads {} checks {} points {} repairs {} cases {} runs {made 57 again 0 skipped 16}]
    return [jetcor::pulsetable::check lookup $table]
}

# A table as the probe rounds leave it when no probe missed: a probe at the middle of every
# interval left unprobed, run at the lookup's own width
proc probed_fully {table} {
    set probes [lmap probe [jetcor::pulseloads::plan $table 1] {
        set entry [lindex [dict get $table entries] [dict get $probe entry]]
        set width [format %.2f [jetcor::pulsetable::width $table $entry [dict get $probe charge_fC] [dict get $probe load_fF]]]
        dict merge [jetcor::pulsepoints::judge $table [dict merge $probe [dict create upset [expr {$width > 0}] width_ps $width]]] {added 0}
    }]
    dict lappend table probes {*}$probes
    return $table
}

# A table as the check rounds leave it when no check missed: a check at the middle of every
# interval of runs that waits, run at its record's own line
proc checked_fully {table} {
    set probes [llength [dict get $table probes]]
    set checks [lmap check [jetcor::pulsecharges::due $table] {
        set record [jetcor::pulsecharges::record $table [dict get $check entry] [dict get $check load_fF]]
        set width [format %.2f [jetcor::pulsetable::load_width $record [dict get $check charge_fC]]]
        dict merge [jetcor::pulsecharges::judge $table [dict merge [dict create round 1] $check [dict create upset 1 width_ps $width]]] \
            [dict create kept 0 probes $probes]
    }]
    dict lappend table checks {*}$checks
    return $table
}

# A table as the knot passes leave it: each planned knot run at the square law 900 ps^2/fC
# above the threshold read there, so that its runs give that threshold back, and its held-out
# points judged again
proc knotted_fully {table} {
    set entries [dict get $table entries]
    foreach knot [jetcor::pulseknots::plan $table] {
        set runs [lmap charge [dict get $knot charges_fC] {
            dict create charge_fC $charge upset 1 width_ps [format %.2f [expr {sqrt(900 * ($charge - [dict get $knot read_fC]))}]]
        }]
        set index [dict get $knot entry]
        set entry [lindex $entries $index]
        set knots [concat [dict get $entry knots] [list [dict create load_fF [dict get $knot load_fF] stage knot round 0 \
            depth [dict get $knot depth] read_fC [dict get $knot read_fC] threshold_fC [jetcor::pulseknots::threshold $runs] runs $runs]]]
        lset entries $index [dict replace $entry knots [lsort -real -index 1 $knots]]
    }
    set table [dict replace $table entries $entries]
    return [dict replace $table points [lmap point [dict get $table points] {jetcor::pulsepoints::judge $table $point}]]
}

# A table as the probe and check rounds leave it when nothing missed
proc finished {table} {
    return [checked_fully [probed_fully $table]]
}
