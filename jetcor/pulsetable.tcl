namespace eval jetcor::pulsetable {
    variable format jetcor-pulse-8
    variable required {
        format generator kit library corner cell type vdd temp output strike edges window onset heldout
        probe knot boundary check charges_fC loads_fF entries boundaries probes knot_loads checks points repairs cases runs
    }
    # Fresh tables against committed ones: widths and edge transitions within 0.5% or 0.5 ps,
    # amplitudes within 0.5% or 0.5 mV
    variable compare_pct 0.5
    variable compare_ps 0.5
    variable compare_volts 0.0005
}

proc jetcor::pulsetable::check_number {path name value} {
    if {![string is double -strict $value]} {
        error "$path: $name '$value' is not a number"
    }
}

proc jetcor::pulsetable::check_keys {where record keys} {
    if {[catch {dict size $record}]} {
        error "$where: not a dict"
    }
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$where: no '$key'"
        }
    }
}

# Widest gap between a load's break and its onset: the smaller of a share of the break and a
# twentieth of Q_s
proc jetcor::pulsetable::tolerance {onset_inputs break_fC} {
    return [expr {min([dict get $onset_inputs tolerance_pct] / 100.0 * $break_fC, [dict get $onset_inputs qs_fC] / 20.0)}]
}

# The listed charge next above a charge, or "" at the top of the list
proc jetcor::pulsetable::next_listed {charges charge_fC} {
    set next ""
    foreach listed $charges {
        if {$listed > $charge_fC} {
            set next $listed
        }
    }
    return $next
}

# FILE

# One load's record: upsets from the largest charge down, the listed ones first in the list's
# order down to the last that upsets, then the bisection's and the added charges above the onset.
# The break is the largest charge that did not upset, the onset the least that did, within the
# tolerance of each other.
proc jetcor::pulsetable::check_record {where record charges half onset_inputs} {
    check_keys $where $record {load_fF grid boundary runs break bisection made}
    set load [dict get $record load_fF]
    check_number $where load_fF $load
    foreach key {grid boundary} {
        if {[dict get $record $key] ni {0 1}} {
            error "$where: $key '[dict get $record $key]' is neither 0 nor 1"
        }
    }
    set where "$where, load $load fF"
    if {[dict get $record grid] && [dict get $record boundary]} {
        error "$where: a grid load marked as a boundary"
    }
    set previous ""
    set listed {}
    set added {}
    set repaired {}
    foreach run [dict get $record runs] {
        check_keys "$where, a run" $run {charge_fC width_ps lead_transition_ps trail_transition_ps amplitude_V attempts kind}
        foreach key {charge_fC width_ps lead_transition_ps trail_transition_ps amplitude_V attempts} {
            check_number $where $key [dict get $run $key]
        }
        set charge [dict get $run charge_fC]
        if {$previous ne "" && $charge >= $previous} {
            error "$where: the run at $charge fC does not lie below the one at $previous fC"
        }
        set previous $charge
        switch -- [dict get $run kind] {
            listed { lappend listed $charge }
            added { lappend added $charge }
            bisection {}
            repair { lappend repaired $charge }
            middle {}
            default { error "$where, $charge fC: kind '[dict get $run kind]' is not listed, bisection, added, repair or middle" }
        }
        if {[dict get $run width_ps] <= 0 || [dict get $run amplitude_V] < $half} {
            error "$where, $charge fC: an upset with width [dict get $run width_ps] ps and amplitude [dict get $run amplitude_V] V"
        }
        if {[dict get $run lead_transition_ps] <= 0 || [dict get $run trail_transition_ps] <= 0} {
            error "$where, $charge fC: an upset with edge transitions of [dict get $run lead_transition_ps] and [dict get $run trail_transition_ps] ps"
        }
    }
    set count [llength $listed]
    foreach charge $listed expected [lrange $charges 0 $count-1] {
        if {$charge != $expected} {
            error "$where: listed runs at {$listed} fC, where the list runs {[lrange $charges 0 $count-1]} fC"
        }
    }
    set runs [dict get $record runs]
    set break [dict get $record break]
    set bisection [dict get $record bisection]
    if {[dict get $record boundary] && !$count} {
        error "$where: a boundary load where the largest listed charge [lindex $charges 0] fC does not upset"
    }

    # nothing upsets, or everything does
    if {![llength $runs]} {
        if {![dict size $break] || [dict get $break kind] ne "listed" || [dict get $break charge_fC] != [lindex $charges 0]} {
            error "$where: no upset, and no break at the largest listed charge [lindex $charges 0] fC"
        }
    }
    if {[llength $repaired] && [lindex $repaired end] <= [dict get [lindex [dict get $record runs] end] charge_fC]} {
        error "$where: a repair run at [lindex $repaired end] fC at or below the onset"
    }
    if {![dict size $break]} {
        if {$count != [llength $charges] || [dict size $bisection] || [llength $added]} {
            error "$where: runs end at [lindex $listed end] fC with no break"
        }
        return
    }
    check_keys "$where, the break" $break {charge_fC amplitude_V attempts kind}
    foreach key {charge_fC amplitude_V attempts} {
        check_number $where "break $key" [dict get $break $key]
    }
    if {[dict get $break amplitude_V] > $half} {
        error "$where: the break's amplitude [dict get $break amplitude_V] V passes VDD/2"
    }
    if {![llength $runs]} {
        if {[dict size $bisection] || [llength $added]} {
            error "$where: a bisection or added charges with no upset"
        }
        return
    }

    # the onset's bracket
    set low [lindex $charges $count]
    set high [lindex $charges $count-1]
    set onset [dict get [lindex $runs end] charge_fC]
    set below [dict get $break charge_fC]
    switch -- [dict get $break kind] {
        listed {
            if {$below != $low} {
                error "$where: the break at $below fC is not the listed charge $low fC after the last listed upset"
            }
        }
        bisection {}
        default { error "$where: the break's kind '[dict get $break kind]' is neither listed nor bisection" }
    }
    check_keys "$where, the bisection" $bisection {low_fC high_fC runs}
    if {[dict get $bisection low_fC] != $low || [dict get $bisection high_fC] != $high} {
        error "$where: the bisection starts from [dict get $bisection low_fC] and [dict get $bisection high_fC] fC, not from the break $low fC and the last listed upset $high fC"
    }
    if {$below < $low || $onset > $high || $below >= $onset} {
        error "$where: break $below fC and onset $onset fC do not lie in order between $low and $high fC"
    }
    set gap [tolerance $onset_inputs $below]
    if {$onset - $below > $gap * (1 + 1e-9)} {
        error "$where: onset $onset fC lies [format %.6g [expr {$onset - $below}]] fC above the break $below fC, more than [format %.6g $gap] fC"
    }

    # the added charges
    set others {}
    foreach run $runs {
        if {[dict get $run kind] in {listed bisection}} {
            lappend others [dict get $run charge_fC]
        }
    }
    set expected [jetcor::pulse::kept_added [jetcor::pulse::added_charges $charges $onset $onset_inputs] $others]
    if {[llength $added] != [llength $expected]} {
        error "$where: [llength $added] added charges above the onset $onset fC, not [llength $expected]"
    }
    foreach charge $added {
        set near 0
        foreach wanted $expected {
            if {abs($charge - $wanted) <= 1e-5 * $wanted} {
                set near 1
            }
        }
        if {!$near} {
            error "$where: added charge $charge fC is none of the charges the method adds above the onset $onset fC"
        }
    }
}

# A held-out point as simulated, with its verdict against the lookup
proc jetcor::pulsetable::check_point {where point entries} {
    check_keys $where $point {round entry load_fF charge_fC band upset width_ps lookup_ps error_ps error_pct pass}
    foreach key {round entry load_fF charge_fC width_ps lookup_ps error_ps} {
        check_number $where $key [dict get $point $key]
    }
    foreach key {band upset pass} {
        if {[dict get $point $key] ni {0 1}} {
            error "$where: $key '[dict get $point $key]' is neither 0 nor 1"
        }
    }
    if {![string is integer -strict [dict get $point entry]] || [dict get $point entry] < 0 || [dict get $point entry] >= $entries} {
        error "$where: no entry [dict get $point entry]"
    }
    if {[dict get $point error_pct] ne "" } {
        check_number $where error_pct [dict get $point error_pct]
    }
    if {[dict get $point upset] != ([dict get $point width_ps] > 0)} {
        error "$where: upset [dict get $point upset] with width [dict get $point width_ps] ps"
    }
}

# Check a table dict; any gap or garbled value is an error naming the file
proc jetcor::pulsetable::check {path table} {
    variable format
    variable required
    if {[catch {dict size $table}]} {
        error "$path: not a pulse table (not a Tcl dict)"
    }
    foreach key $required {
        if {![dict exists $table $key]} {
            error "$path: no '$key'"
        }
    }
    if {[dict get $table format] ne $format} {
        error "$path: format '[dict get $table format]' is not $format"
    }
    foreach key {vdd temp} {
        check_number $path $key [dict get $table $key]
    }
    foreach key {tau_a_ps tau_b_ps delay_ps step_ps} {
        if {![dict exists $table strike $key]} {
            error "$path: strike has no $key"
        }
        check_number $path "strike $key" [dict get $table strike $key]
    }
    set onset_inputs [dict get $table onset]
    check_keys "$path: onset" $onset_inputs {qs_fC tolerance_pct steps near added intervals}
    dict for {key value} $onset_inputs {
        check_number $path "onset $key" $value
        if {$key eq "near" ? ![string is integer -strict $value] || $value < 0 : $value <= 0} {
            error "$path: onset $key is $value, not [expr {$key eq "near" ? "a count" : "positive"}]"
        }
    }
    check_keys "$path: heldout" [dict get $table heldout] {seed count last band bound_pct bound_ps rounds}
    set vdd [dict get $table vdd]
    set half [expr {$vdd / 2.0}]
    foreach {key order} {charges_fC decreasing loads_fF increasing} {
        set values [dict get $table $key]
        if {[llength $values] < 2} {
            error "$path: $key has fewer than two values"
        }
        set previous ""
        foreach value $values {
            check_number $path $key $value
            if {$value <= 0} {
                error "$path: $key holds $value, not positive"
            }
            if {$previous ne "" && ($order eq "increasing" ? $value <= $previous : $value >= $previous)} {
                error "$path: $key is not $order at $value"
            }
            set previous $value
        }
    }
    set charges [dict get $table charges_fC]
    set loads [dict get $table loads_fF]
    if {![llength [dict get $table entries]]} {
        error "$path: no entries"
    }
    set index 0
    foreach entry [dict get $table entries] {
        set where "$path: entry $index"
        check_keys $where $entry {bias rest net diffusion sensitive loads knots}
        if {[dict get $entry rest] ni {0 1} || [dict get $entry diffusion] ni {n p} || [dict get $entry sensitive] ni {0 1}} {
            error "$where: garbled rest, diffusion or sensitive"
        }
        set grid {}
        set previous ""
        foreach record [dict get $entry loads] {
            check_record $where $record $charges $half $onset_inputs
            set load [dict get $record load_fF]
            if {$previous ne "" && $load <= $previous} {
                error "$where: load $load fF does not lie above $previous fF"
            }
            set previous $load
            if {[dict get $record grid]} {
                lappend grid $load
            } elseif {$load <= [lindex $loads 0] || $load >= [lindex $loads end]} {
                error "$where: added load $load fF lies outside the grid"
            }
        }
        if {[llength $grid] != [llength $loads] || [lmap load $grid {expr {double($load)}}] ne [lmap load $loads {expr {double($load)}}]} {
            error "$where: grid loads {$grid} fF are not loads_fF {$loads}"
        }
        jetcor::pulseknots::check $where $entry $charges
        set upset [expr {[llength [dict get [lindex [dict get $entry loads] 0] runs]] > 0}]
        if {$upset != [dict get $entry sensitive]} {
            error "$where: sensitive is [dict get $entry sensitive], but the largest charge at the smallest load [expr {$upset ? {upsets} : {does not upset}}]"
        }
        incr index
    }
    set number 0
    foreach point [dict get $table points] {
        incr number
        check_point "$path: held-out point $number" $point $index
    }

    # probes, boundaries and fixed cases
    check_keys "$path: probe" [dict get $table probe] {ratios rounds}
    check_keys "$path: knot" [dict get $table knot] {places ratios tolerance_pct depth passes}
    jetcor::pulseknots::check_loads $path $table
    check_keys "$path: boundary" [dict get $table boundary] {pct steps}
    set number 0
    foreach probe [dict get $table probes] {
        incr number
        check_point "$path: probe $number" $probe $index
        check_keys "$path: probe $number" $probe {ratio added}
        if {[dict get $probe added] ni {0 1}} {
            error "$path: probe $number: added '[dict get $probe added]' is neither 0 nor 1"
        }
    }
    check_keys "$path: check" [dict get $table check] {rounds share}
    foreach key {rounds share} {
        check_number "$path: check" $key [dict get $table check $key]
    }
    set number 0
    foreach check [dict get $table checks] {
        incr number
        check_point "$path: check $number" $check $index
        check_keys "$path: check $number" $check {low_fC high_fC kept probes}
        foreach key {low_fC high_fC probes} {
            check_number "$path: check $number" $key [dict get $check $key]
        }
        if {[dict get $check kept] ni {0 1} || ([dict get $check kept] && ([dict get $check pass] || ![dict get $check upset]))} {
            error "$path: check $number: kept '[dict get $check kept]' with pass [dict get $check pass] and upset [dict get $check upset]"
        }
        if {!([dict get $check low_fC] < [dict get $check charge_fC] && [dict get $check charge_fC] < [dict get $check high_fC])} {
            error "$path: check $number at [dict get $check charge_fC] fC does not lie between [dict get $check low_fC] and [dict get $check high_fC] fC"
        }
    }
    set number 0
    foreach boundary [dict get $table boundaries] {
        incr number
        check_keys "$path: boundary $number" $boundary {stage round entry from_fF to_fF load_fF far_fF steps}
        if {[dict get $boundary stage] ni {grid probe repair}} {
            error "$path: boundary $number: stage '[dict get $boundary stage]' is none of grid, probe and repair"
        }
        foreach key {round from_fF to_fF load_fF far_fF steps} {
            check_number "$path: boundary $number" $key [dict get $boundary $key]
        }
        set entry [dict get $boundary entry]
        if {![string is integer -strict $entry] || $entry < 0 || $entry >= $index} {
            error "$path: boundary $number: no entry $entry"
        }
        set records [dict get [lindex [dict get $table entries] $entry] loads]
        set found [lsearch -exact -real [lmap record $records {dict get $record load_fF}] [dict get $boundary load_fF]]
        if {$found < 0 || ![dict get [lindex $records $found] boundary]} {
            error "$path: boundary $number at [dict get $boundary load_fF] fF is no boundary load of entry $entry"
        }
    }
    set number 0
    foreach point [dict get $table cases] {
        incr number
        check_point "$path: case $number" $point $index
        check_keys "$path: case $number" $point {name reference_ps}
    }
    set number 0
    foreach repair [dict get $table repairs] {
        incr number
        check_keys "$path: repair $number" $repair {round entry load_fF by}
        if {[dict get $repair by] ni {load charge}} {
            error "$path: repair $number is by '[dict get $repair by]', neither load nor charge"
        }
    }
    return $table
}

proc jetcor::pulsetable::read {path} {
    return [check $path [jetcor::read_generated $path "pulse table"]]
}

proc jetcor::pulsetable::write {path table} {
    check $path $table
    return [jetcor::write_generated $path "Generated by jetcor pulse from ngspice runs (make pulse); edit the method, not this file" $table entries]
}

# The entry of a bias, struck net and diffusion
proc jetcor::pulsetable::entry {table bias net diffusion} {
    foreach entry [dict get $table entries] {
        if {[dict get $entry net] eq $net && [dict get $entry diffusion] eq $diffusion && [same_bias [dict get $entry bias] $bias]} {
            return $entry
        }
    }
    error "[dict get $table cell]: no entry for [jetcor::pulse::bias_text $bias], $net $diffusion"
}

proc jetcor::pulsetable::same_bias {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {pin level} $first {
        if {![dict exists $second $pin] || [dict get $second $pin] != $level} {
            return 0
        }
    }
    return 1
}

# LOOKUP

# The least charge that upsets at one load, or "" where no listed charge does
proc jetcor::pulsetable::load_onset {record} {
    set runs [dict get $record runs]
    if {![llength $runs]} {
        return ""
    }
    return [dict get [lindex $runs end] charge_fC]
}

# Where one load's record starts to upset: the charge where the square of the width, linear in
# Q through the two least upsets, falls to zero, held between the break and the least upset.
# The least upset stands where the record has one upset only or the width does not grow.
proc jetcor::pulsetable::threshold {record} {
    set onset [load_onset $record]
    set runs [dict get $record runs]
    if {$onset eq "" || [llength $runs] < 2 || ![dict size [dict get $record break]]} {
        return $onset
    }
    set least [lindex $runs end]
    set next [lindex $runs end-1]
    set slope [expr {([dict get $next width_ps] ** 2 - [dict get $least width_ps] ** 2) / double([dict get $next charge_fC] - $onset)}]
    if {$slope <= 0} {
        return $onset
    }
    set found [expr {$onset - [dict get $least width_ps] ** 2 / $slope}]
    return [expr {max($found, double([dict get $record break charge_fC]))}]
}

# Width in ps of one load's record at a charge, or another quantity of its runs: zero below the
# threshold, the square of the width linear in Q from there through the least upset to the next
# run, and every other quantity the least upset's below it. Between two higher runs, and for
# every other quantity above the least upset, linear in ln Q. Above the largest run the record
# is extended only where asked, for the reading at equal Q/threshold of a load whose threshold
# lies higher: the square of the width linear in Q through the threshold and the largest run,
# and every other quantity the largest run's. A line in ln Q through the two largest runs is not
# extended, since a boundary load's runs lie within a fraction of a percent of each other.
proc jetcor::pulsetable::load_width {record charge_fC {key width_ps} {extend 0}} {
    set runs [dict get $record runs]
    set load [dict get $record load_fF]
    set onset [load_onset $record]
    set threshold [threshold $record]
    if {$onset eq "" || $charge_fC < $threshold} {
        if {![dict size [dict get $record break]]} {
            error "$charge_fC fC lies below every run at $load fF"
        }
        return 0.0
    }
    if {$charge_fC < $onset} {
        set least [lindex $runs end]
        if {$key ne "width_ps"} {
            return [expr {double([dict get $least $key])}]
        }
        return [expr {[dict get $least width_ps] * sqrt(($charge_fC - $threshold) / ($onset - $threshold))}]
    }
    set top [lindex $runs 0]
    if {$charge_fC > [dict get $top charge_fC]} {
        if {!$extend} {
            error "$charge_fC fC lies above every run at $load fF"
        }
        if {$key ne "width_ps" || [dict get $top charge_fC] <= $threshold} {
            return [expr {double([dict get $top $key])}]
        }
        return [expr {[dict get $top width_ps] * sqrt(($charge_fC - $threshold) / ([dict get $top charge_fC] - $threshold))}]
    }
    for {set k 0} {$k < [llength $runs]} {incr k} {
        set high [lindex $runs $k]
        if {$charge_fC == [dict get $high charge_fC]} {
            return [expr {double([dict get $high $key])}]
        }
        set low [lindex $runs $k+1]
        if {$charge_fC > [dict get $low charge_fC]} {
            break
        }
    }
    if {$key eq "width_ps" && [dict get $low charge_fC] == $onset} {
        set fraction [expr {($charge_fC - $onset) / double([dict get $high charge_fC] - $onset)}]
        return [expr {sqrt([dict get $low width_ps] ** 2 + $fraction * ([dict get $high width_ps] ** 2 - [dict get $low width_ps] ** 2))}]
    }
    set fraction [expr {log($charge_fC / double([dict get $low charge_fC])) / log([dict get $high charge_fC] / double([dict get $low charge_fC]))}]
    return [expr {[dict get $low $key] + $fraction * ([dict get $high $key] - [dict get $low $key])}]
}

# Slopes of a monotone cubic through points, after Fritsch and Carlson: zero at a point where
# the data turns, the weighted harmonic mean of the two chords inside, and three-point slopes at
# both ends, held to the chord's sign and to three times the chord
proc jetcor::pulsetable::monotone_slopes {xs ys} {
    set count [llength $xs]
    set steps {}
    set chords {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend steps [expr {double([lindex $xs $k+1] - [lindex $xs $k])}]
        lappend chords [expr {([lindex $ys $k+1] - [lindex $ys $k]) / [lindex $steps end]}]
    }
    if {$count == 2} {
        return [list [lindex $chords 0] [lindex $chords 0]]
    }
    set slopes {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k == 0 || $k == $count - 1} {
            set near [expr {$k == 0 ? 0 : $count - 2}]
            set far [expr {$k == 0 ? 1 : $count - 3}]
            set h0 [lindex $steps $near]
            set h1 [lindex $steps $far]
            set d0 [lindex $chords $near]
            set d1 [lindex $chords $far]
            set slope [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
            if {$slope * $d0 <= 0} {
                set slope 0.0
            } elseif {$d0 * $d1 <= 0 && abs($slope) > 3 * abs($d0)} {
                set slope [expr {3 * $d0}]
            }
            lappend slopes $slope
            continue
        }
        set d0 [lindex $chords $k-1]
        set d1 [lindex $chords $k]
        if {$d0 * $d1 <= 0} {
            lappend slopes 0.0
            continue
        }
        set h0 [lindex $steps $k-1]
        set h1 [lindex $steps $k]
        set first [expr {2 * $h1 + $h0}]
        set second [expr {$h1 + 2 * $h0}]
        lappend slopes [expr {($first + $second) / ($first / $d0 + $second / $d1)}]
    }
    return $slopes
}

# The monotone cubic through points at a value between two of them
proc jetcor::pulsetable::monotone {xs ys x} {
    set slopes [monotone_slopes $xs $ys]
    set k [jetcor::table::interval $xs $x]
    set step [expr {double([lindex $xs $k+1] - [lindex $xs $k])}]
    set t [expr {($x - [lindex $xs $k]) / $step}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    return [expr {(2 * $t ** 3 - 3 * $t ** 2 + 1) * $y0 + ($t ** 3 - 2 * $t ** 2 + $t) * $step * [lindex $slopes $k] \
        + (3 * $t ** 2 - 2 * $t ** 3) * $y1 + ($t ** 3 - $t ** 2) * $step * [lindex $slopes $k+1]}]
}

# The two records around a load of an entry, with the load's fraction between them
proc jetcor::pulsetable::bracket {table entry load_fF} {
    set records [dict get $entry loads]
    set loads [lmap record $records {dict get $record load_fF}]
    if {![string is double -strict $load_fF] || $load_fF < [lindex $loads 0] || $load_fF > [lindex $loads end]} {
        error "[dict get $table cell]: load '$load_fF' fF lies outside the loads"
    }
    set index [jetcor::table::interval $loads $load_fF]
    set low [lindex $loads $index]
    set high [lindex $loads $index+1]
    return [list [lindex $records $index] [lindex $records $index+1] [expr {($load_fF - $low) / double($high - $low)}]]
}

proc jetcor::pulsetable::context {table entry} {
    return "[dict get $table cell] [jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry net] [dict get $entry diffusion]"
}

# Whether one of two neighbouring records upsets within the list and is the boundary load, where
# the largest listed charge just upsets, so that nothing in the list upsets between the two
proc jetcor::pulsetable::bounded {low high} {
    set low_onset [load_onset $low]
    set high_onset [load_onset $high]
    if {($low_onset eq "") == ($high_onset eq "")} {
        return 0
    }
    set upsetting [expr {$low_onset eq "" ? $high : $low}]
    return [dict get $upsetting boundary]
}

# The threshold of an entry between two of its records, a monotone cubic in load through the
# thresholds of the unbroken run of records around them that upset within the list and of the
# knots among those records, so that the bend of the threshold over load is read from its
# neighbours and the knots
proc jetcor::pulsetable::threshold_between {entry low load_fF} {
    set records [dict get $entry loads]
    set loads [lmap record $records {dict get $record load_fF}]
    set at [lsearch -exact -real $loads [dict get $low load_fF]]
    set first $at
    while {$first > 0 && [usable [lindex $records $first-1]]} {
        incr first -1
    }
    set last [expr {$at + 1}]
    while {$last < [llength $records] - 1 && [usable [lindex $records $last+1]]} {
        incr last
    }
    set points [lmap record [lrange $records $first $last] {list [dict get $record load_fF] [threshold $record]}]
    lappend points {*}[jetcor::pulseknots::between $entry [lindex $loads $first] [lindex $loads $last]]
    set points [lsort -real -index 0 $points]
    return [monotone [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}] $load_fF]
}

# Whether a record's threshold lies within the list
proc jetcor::pulsetable::usable {record} {
    return [expr {[load_onset $record] ne "" && [dict size [dict get $record break]]}]
}

# The threshold of an entry at a load; "" where neither record around it upsets within the list,
# or where one does and is a boundary load. Where only one of them does and it is no boundary
# load, the threshold between them lies past the list and is an error.
proc jetcor::pulsetable::onset {table entry load_fF} {
    lassign [bracket $table $entry $load_fF] low high fraction
    if {$fraction == 0} {
        return [threshold $low]
    }
    if {$fraction == 1} {
        return [threshold $high]
    }
    foreach record [list $low $high] {
        if {[llength [dict get $record runs]] && ![dict size [dict get $record break]]} {
            error "[context $table $entry]: every listed charge upsets at [dict get $record load_fF] fF, so the onset there lies below the list"
        }
    }
    set low_onset [load_onset $low]
    set high_onset [load_onset $high]
    if {$low_onset eq "" && $high_onset eq ""} {
        return ""
    }
    if {$low_onset eq "" || $high_onset eq ""} {
        if {[bounded $low $high]} {
            return ""
        }
        error "[context $table $entry]: the onset leaves the charge list between [dict get $low load_fF] and [dict get $high load_fF] fF"
    }
    return [threshold_between $entry $low $load_fF]
}

# Width in ps of an entry at a charge and load, or another quantity of its runs. On a record's
# load the record is read alone. Between two records the lookup is zero below the entry's
# threshold there, and above it each record is read at the same Q/threshold and the two values
# are linear in load, so that no width is mixed with the zero below the other record's. Where
# only one record upsets within the list, charges below its onset read zero and others fail,
# unless that record is a boundary load, past which the whole list reads zero.
proc jetcor::pulsetable::width {table entry charge_fC load_fF {key width_ps}} {
    foreach {name value} [list charge $charge_fC load $load_fF] {
        if {![string is double -strict $value] || $value <= 0} {
            error "[dict get $table cell]: $name '$value' is not a positive number"
        }
    }
    set charges [dict get $table charges_fC]
    if {$charge_fC > [lindex $charges 0] || $charge_fC < [lindex $charges end]} {
        error "[dict get $table cell]: $charge_fC fC lies outside the charge list"
    }
    set context [context $table $entry]
    lassign [bracket $table $entry $load_fF] low high fraction
    foreach {record at} [list $low 0 $high 1] {
        if {$fraction == $at} {
            if {[catch {load_width $record $charge_fC $key} value]} {
                error "$context: $value"
            }
            return $value
        }
    }
    foreach record [list $low $high] {
        if {[llength [dict get $record runs]] && ![dict size [dict get $record break]]} {
            error "$context: every listed charge upsets at [dict get $record load_fF] fF, so the onset there lies below the list"
        }
    }
    set low_onset [load_onset $low]
    set high_onset [load_onset $high]
    if {$low_onset eq "" && $high_onset eq ""} {
        return 0.0
    }
    if {$low_onset eq "" || $high_onset eq ""} {
        set known [expr {$low_onset eq "" ? $high_onset : $low_onset}]
        if {$charge_fC < $known || [bounded $low $high]} {
            return 0.0
        }
        error "$context: $charge_fC fC at $load_fF fF lies above the onset $known fC, where the onset leaves the charge list between [dict get $low load_fF] and [dict get $high load_fF] fF"
    }
    set threshold [threshold_between $entry $low $load_fF]
    if {$charge_fC < $threshold} {
        return 0.0
    }
    set ratio [expr {$charge_fC / $threshold}]
    set at_low [load_width $low [expr {[threshold $low] * $ratio}] $key 1]
    set at_high [load_width $high [expr {[threshold $high] * $ratio}] $key 1]
    return [expr {$at_low + $fraction * ($at_high - $at_low)}]
}

# COMPARISON

proc jetcor::pulsetable::bounds_text {} {
    variable compare_pct
    variable compare_ps
    variable compare_volts
    return "widths and edge transitions within $compare_pct% or $compare_ps ps, amplitudes within $compare_pct% or [expr {$compare_volts * 1000}] mV"
}

proc jetcor::pulsetable::apart {ours theirs absolute} {
    variable compare_pct
    set difference [expr {abs($ours - $theirs)}]
    return [expr {$difference > $absolute && $difference > $compare_pct / 100.0 * abs($theirs)}]
}

# Differences of a fresh table from a committed one: the same entries, loads, charges, breaks
# and held-out points, widths and amplitudes within the bounds
proc jetcor::pulsetable::differences {fresh committed} {
    variable compare_ps
    variable compare_volts
    set found {}
    foreach key {cell corner charges_fC loads_fF strike edges onset heldout probe knot boundary check} {
        if {[dict get $fresh $key] ne [dict get $committed $key]} {
            lappend found "$key is {[dict get $fresh $key]}, committed {[dict get $committed $key]}"
        }
    }
    if {[llength $found]} {
        return $found
    }
    set entries [dict get $fresh entries]
    set theirs [dict get $committed entries]
    if {[llength $entries] != [llength $theirs]} {
        return [list "[llength $entries] entries, committed [llength $theirs]"]
    }
    foreach entry $entries other $theirs {
        set name "[jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry net] [dict get $entry diffusion]"
        set same 1
        foreach key {rest net diffusion sensitive} {
            if {[dict get $entry $key] ne [dict get $other $key]} {
                lappend found "$name: $key is [dict get $entry $key], committed [dict get $other $key]"
                set same 0
            }
        }
        if {![same_bias [dict get $entry bias] [dict get $other bias]]} {
            lappend found "$name: committed bias [jetcor::pulse::bias_text [dict get $other bias]]"
            set same 0
        }
        set ours_loads [lmap record [dict get $entry loads] {dict get $record load_fF}]
        set their_loads [lmap record [dict get $other loads] {dict get $record load_fF}]
        if {$ours_loads ne $their_loads} {
            lappend found "$name: loads {$ours_loads} fF, committed {$their_loads} fF"
            set same 0
        }
        if {!$same} {
            continue
        }
        foreach record [dict get $entry loads] record_other [dict get $other loads] {
            set load [dict get $record load_fF]
            set ours_break [dict get $record break]
            set their_break [dict get $record_other break]
            set ours_charge [expr {[dict size $ours_break] ? [dict get $ours_break charge_fC] : "none"}]
            set their_charge [expr {[dict size $their_break] ? [dict get $their_break charge_fC] : "none"}]
            if {$ours_charge ne $their_charge} {
                lappend found "$name at $load fF: break at $ours_charge fC, committed $their_charge fC"
                continue
            }
            set ours_charges [lmap run [dict get $record runs] {dict get $run charge_fC}]
            set their_charges [lmap run [dict get $record_other runs] {dict get $run charge_fC}]
            if {$ours_charges ne $their_charges} {
                lappend found "$name at $load fF: upsets at {$ours_charges} fC, committed {$their_charges} fC"
                continue
            }
            if {[dict size $ours_break] && [apart [dict get $ours_break amplitude_V] [dict get $their_break amplitude_V] $compare_volts]} {
                lappend found "$name at $load fF: break amplitude [dict get $ours_break amplitude_V] V, committed [dict get $their_break amplitude_V] V"
            }
            foreach run [dict get $record runs] run_other [dict get $record_other runs] {
                set at "$name at $load fF, [dict get $run charge_fC] fC"
                foreach {key quantity} {width_ps width lead_transition_ps {leading edge} trail_transition_ps {trailing edge}} {
                    if {[apart [dict get $run $key] [dict get $run_other $key] $compare_ps]} {
                        lappend found "$at: $quantity [dict get $run $key] ps, committed [dict get $run_other $key] ps"
                    }
                }
                if {[apart [dict get $run amplitude_V] [dict get $run_other amplitude_V] $compare_volts]} {
                    lappend found "$at: amplitude [dict get $run amplitude_V] V, committed [dict get $run_other amplitude_V] V"
                }
            }
        }
        lappend found {*}[knot_differences $name [dict get $entry knots] [dict get $other knots]]
    }

    # probes, held-out points and fixed cases
    foreach {key name} {probes probe checks check points {held-out point} cases {fixed case}} {
        lappend found {*}[point_differences $key $name [dict get $fresh $key] [dict get $committed $key]]
    }
    foreach key {boundaries repairs knot_loads} {
        if {[dict get $fresh $key] ne [dict get $committed $key]} {
            lappend found "$key {[dict get $fresh $key]}, committed {[dict get $committed $key]}"
        }
    }
    return $found
}

# Differences of an entry's fresh knots from committed ones: the same loads and charges, the
# same upsets and widths within the bounds
proc jetcor::pulsetable::knot_differences {name knots their_knots} {
    variable compare_ps
    set ours [lmap knot $knots {dict get $knot load_fF}]
    set theirs [lmap knot $their_knots {dict get $knot load_fF}]
    if {$ours ne $theirs} {
        return [list "$name: knots at {$ours} fF, committed {$theirs} fF"]
    }
    set found {}
    foreach knot $knots other $their_knots {
        set at "$name: knot at [dict get $knot load_fF] fF"
        set charges [lmap run [dict get $knot runs] {dict get $run charge_fC}]
        set their_charges [lmap run [dict get $other runs] {dict get $run charge_fC}]
        if {$charges ne $their_charges} {
            lappend found "$at: runs at {$charges} fC, committed {$their_charges} fC"
            continue
        }
        foreach run [dict get $knot runs] run_other [dict get $other runs] {
            if {[dict get $run upset] != [dict get $run_other upset]} {
                lappend found "$at, [dict get $run charge_fC] fC: upset [dict get $run upset], committed [dict get $run_other upset]"
            } elseif {[apart [dict get $run width_ps] [dict get $run_other width_ps] $compare_ps]} {
                lappend found "$at, [dict get $run charge_fC] fC: width [dict get $run width_ps] ps, committed [dict get $run_other width_ps] ps"
            }
        }
    }
    return $found
}

# Differences of fresh runs at places from committed ones: the same places, verdicts and widths
# within the bounds
proc jetcor::pulsetable::point_differences {key name points their_points} {
    variable compare_ps
    set found {}
    if {[llength $points] != [llength $their_points]} {
        return [list "[llength $points] [expr {$key eq "points" ? "held-out points" : $key}], committed [llength $their_points]"]
    }
    set number 0
    foreach point $points other $their_points {
        incr number
        set place {}
        set their_place {}
        foreach key {round entry load_fF charge_fC band} {
            lappend place [dict get $point $key]
            lappend their_place [dict get $other $key]
        }
        if {$place ne $their_place} {
            lappend found "$name $number: round, entry, load, charge and band {$place}, committed {$their_place}"
            continue
        }
        if {[dict get $point upset] != [dict get $other upset] || [dict get $point pass] != [dict get $other pass]} {
            lappend found "$name $number: upset [dict get $point upset] and pass [dict get $point pass], committed [dict get $other upset] and [dict get $other pass]"
        } elseif {[apart [dict get $point width_ps] [dict get $other width_ps] $compare_ps]} {
            lappend found "$name $number: width [dict get $point width_ps] ps, committed [dict get $other width_ps] ps"
        }
    }
    return $found
}
