namespace eval jetcor::study {
    variable format jetcor-strike-3
    variable stage_keys {instance cell type from_pin to_pin state load_fF}
    # Bounds of a fresh strike run against the committed one
    variable compare_pct 0.5
    variable compare_ps 0.5
    # The first stage of one path against its pulse table, a deck written apart, at one charge
    variable first_charge_fC 200
    variable first_bound_pct 5.0
}

proc jetcor::study::file_path {folder kit corner name} {
    return [file join $folder $kit $corner $name.strike]
}

proc jetcor::study::run_folder {library corner name index} {
    return [file join $jetcor::root build strike run $library $corner $name path_$index]
}

# SESSIONS

# One path's strike session at both launching levels. The first stage's table gives each level's
# entry, its onset at the stage's load and the charges at which it upsets; the session runs them
# all and is judged run by run.
proc jetcor::study::session {design path index tables} {
    set kit [dict get $design kit]
    set corner [dict get $design corner]
    set folder [run_folder [dict get $design library] $corner [dict get $design name] $index]
    file delete -force $folder
    set setup [jetcor::timedpath::path $design $path $index $folder]
    set stages [dict get $setup stages]
    set first [lindex $stages 0]
    set table_path [jetcor::pulse::table_path $tables $kit $corner [dict get $first cell]]
    lassign [jetcor::pulsepoints::judged $table_path] table left_out
    set vdd [jetcor::kit::corner $kit $corner vdd]

    # A first stage whose table is left out gives no charges, so the path runs nothing
    if {$left_out ne ""} {
        set levels {}
        foreach level {0 1} {
            dict set levels $level [dict create entry [jetcor::strikedeck::first_entry $kit $stages $level] \
                rests [jetcor::strikedeck::resting $kit $stages $level] onset_fC "" runs {}]
        }
        return [dict create path $index from [dict get $path startpoint] to [dict get $path endpoint] \
            arrival_ps [dict get $path arrival_ps] stages [stage_facts $design $stages] levels $levels]
    }
    fits_method $table_path $table [jetcor::pulse::onset_inputs $kit]

    set plan {}
    set rests {}
    foreach level {0 1} {
        set entry [jetcor::strikedeck::first_entry $kit $stages $level]
        dict set plan $level [dict create entry $entry \
            onset [jetcor::strikedeck::onset $table $entry [dict get $first load_fF]] \
            charges [jetcor::strikedeck::charges $table $entry [dict get $first load_fF]]]
        dict set rests $level [jetcor::strikedeck::resting $kit $stages $level]
    }
    set text [jetcor::strikedeck::write $setup $kit $corner $plan]
    set log [jetcor::pathdeck::run $folder $text $kit]
    set runs [jetcor::strikedeck::parse $log $plan $rests $vdd [dict get $design header]]

    set levels {}
    foreach level {0 1} {
        dict set levels $level [dict create entry [dict get $plan $level entry] rests [dict get $rests $level] \
            onset_fC [dict get $plan $level onset] runs [dict get $runs $level]]
    }
    return [dict create path $index from [dict get $path startpoint] to [dict get $path endpoint] \
        arrival_ps [dict get $path arrival_ps] stages [stage_facts $design $stages] levels $levels]
}

# A table's charge list and onset inputs against the strike files', each a number. The strike
# file's check refines each onset again on its own list and inputs, so both must be the table's.
proc jetcor::study::fits_method {path table onset_inputs} {
    set ours [lmap charge $jetcor::strike::charges_fC {expr {double($charge)}}]
    if {[lmap charge [dict get $table charges_fC] {expr {double($charge)}}] ne $ours} {
        error "$path: charges {[dict get $table charges_fC]} fC, where the strike files list {$jetcor::strike::charges_fC} fC"
    }
    set found [dict get $table onset]
    dict for {key value} $onset_inputs {
        if {![dict exists $found $key] || [dict get $found $key] != $value} {
            error "$path: onset inputs {$found}, where the strike files state {$onset_inputs}"
        }
    }
}

# What the study keeps of each stage
proc jetcor::study::stage_facts {design stages} {
    variable stage_keys
    set kit [dict get $design kit]
    set result {}
    foreach stage $stages {
        set facts {}
        foreach key $stage_keys {
            if {$key eq "type"} {
                dict set facts type [jetcor::kit::cell_type $kit [dict get $stage cell]]
            } else {
                dict set facts $key [dict get $stage $key]
            }
        }
        lappend result $facts
    }
    return $result
}

# STRIKE FILES

proc jetcor::study::check_number {where name value {least ""}} {
    if {![string is double -strict $value] || ($least ne "" && $value < $least)} {
        error "$where: $name '$value' is not a number[expr {$least ne "" ? " of at least $least" : ""}]"
    }
}

# A strike file's content, each path with its stages, both launching levels, and each run's
# stages judged as the session judged them
proc jetcor::study::check {path content} {
    variable format
    variable stage_keys
    if {[catch {dict size $content}]} {
        error "$path: not a strike file"
    }
    if {![dict exists $content format] || [dict get $content format] ne $format} {
        error "$path: format '[expr {[dict exists $content format] ? [dict get $content format] : ""}]', not $format"
    }
    foreach key {kit library corner design vdd strike edges onset paths} {
        if {![dict exists $content $key]} {
            error "$path: no $key"
        }
    }
    set onset_inputs [dict get $content onset]
    foreach key {added intervals} {
        if {[catch {dict get $onset_inputs $key} value] || ![string is integer -strict $value] || $value < 1} {
            error "$path: onset's $key is not a whole number of at least 1"
        }
    }
    set vdd [dict get $content vdd]
    check_number $path vdd $vdd 0
    if {![llength [dict get $content paths]]} {
        error "$path: no paths"
    }
    set charges [dict get $content strike charges_fC]
    set numbers {}
    foreach record [dict get $content paths] {
        if {[catch {dict size $record}]} {
            error "$path: a path is not a record"
        }
        foreach key {path from to arrival_ps stages levels} {
            if {![dict exists $record $key]} {
                error "$path: a path has no $key"
            }
        }
        set where "$path: path [dict get $record path]"
        if {![string is integer -strict [dict get $record path]] || [dict get $record path] in $numbers} {
            error "$where: not a new path number"
        }
        lappend numbers [dict get $record path]
        set count [llength [dict get $record stages]]
        if {!$count} {
            error "$where: no stages"
        }
        foreach stage [dict get $record stages] {
            foreach key $stage_keys {
                if {[catch {dict exists $stage $key} found] || !$found} {
                    error "$where: a stage has no $key"
                }
            }
            check_number $where load_fF [dict get $stage load_fF] 0
        }
        foreach level {0 1} {
            if {![dict exists $record levels $level]} {
                error "$where: no launching level $level"
            }
            set block [dict get $record levels $level]
            foreach key {entry rests onset_fC runs} {
                if {![dict exists $block $key]} {
                    error "$where, launching level $level: no $key"
                }
            }
            set onset [dict get $block onset_fC]
            set refined {}
            if {$onset ne ""} {
                check_number "$where, launching level $level" onset_fC $onset
                if {$onset <= [lindex $charges end] || $onset > [lindex $charges 0]} {
                    error "$where, launching level $level: onset $onset fC lies outside the listed charges' span"
                }
                set refined [jetcor::strikedeck::refined $charges $onset $onset_inputs]
            }
            set rests [dict get $block rests]
            if {[llength $rests] != $count || [llength [lsearch -all -inline -not -regexp $rests {^[01]$}]]} {
                error "$where, launching level $level: resting levels {$rests} are not one 0 or 1 a stage"
            }
            set previous ""
            foreach run [dict get $block runs] {
                foreach key {charge_fC window_ps stages} {
                    if {![dict exists $run $key]} {
                        error "$where, launching level $level: a run has no $key"
                    }
                }
                set charge [dict get $run charge_fC]
                set at "$where, launching level $level, $charge fC"
                check_number $at charge_fC $charge
                if {$previous ne "" && $charge >= $previous} {
                    error "$at: not below the run before"
                }
                set previous $charge
                if {![run_charge $charge $charges $onset $refined]} {
                    error "$at: neither a listed charge at or above the onset '$onset' fC nor one of its refined charges {$refined} fC"
                }
                check_number $at window_ps [dict get $run window_ps] 0
                if {[llength [dict get $run stages]] != $count} {
                    error "$at: [llength [dict get $run stages]] stage results for $count stages"
                }
                set index 0
                foreach result [dict get $run stages] rest $rests {
                    incr index
                    if {[llength $result] != 6} {
                        error "$at, stage $index: '$result' is not extreme, amplitude, upset, width and two edge transitions"
                    }
                    lassign $result extreme amplitude upset width lead trail
                    foreach name {extreme amplitude} {
                        check_number "$at, stage $index" $name [set $name]
                    }
                    foreach name {width lead trail} {
                        check_number "$at, stage $index" $name [set $name] 0
                    }
                    set half [expr {$vdd / 2.0}]
                    set passes [expr {$rest ? $extreme < $half : $extreme > $half}]
                    # An extreme within half the resolution of VDD/2 may have been rounded onto it
                    set rounded [expr {abs($extreme - $half) <= $jetcor::strike::amplitude_resolution_V / 2.0}]
                    if {$upset ni {0 1} || (!$rounded && $upset != $passes) || $upset != ($width > 0)
                            || $upset != ($lead > 0) || $upset != ($trail > 0)} {
                        error "$at, stage $index: upset '$upset' with extreme $extreme V, width $width ps and edges of $lead and $trail ps"
                    }
                }
            }
        }
    }
    return $content
}

# Whether a run's charge is one a level runs: a listed charge at or above its onset, or one of the
# onset's refined charges within the deck's six digits
proc jetcor::study::run_charge {charge charges onset refined} {
    foreach listed $charges {
        if {$charge == $listed && ($onset eq "" || $listed >= $onset)} {
            return 1
        }
    }
    foreach wanted $refined {
        if {abs($charge - $wanted) <= 1e-5 * $wanted} {
            return 1
        }
    }
    return 0
}

proc jetcor::study::read {path} {
    return [check $path [jetcor::read_generated $path "strike file"]]
}

proc jetcor::study::write {path content} {
    check $path $content
    return [jetcor::write_generated $path "Generated by jetcor strike from ngspice runs on the path decks; edit the method, not this file" $content paths]
}

# Stated inputs of every strike file
proc jetcor::study::inputs {} {
    return [dict merge [jetcor::strike::inputs] [dict create path_step_ps $jetcor::strike::path_step_ps \
        charges_fC $jetcor::strike::charges_fC window_ps $jetcor::pulse::window_ps \
        arrival_factor $jetcor::strikedeck::arrival_factor retries $jetcor::strikedeck::retries \
        return_volts $jetcor::strikedeck::return_volts]]
}

# The strike file of some paths of a design at a corner
proc jetcor::study::content {design records} {
    set kit [dict get $design kit]
    return [dict create format $jetcor::study::format generator "jetcor strike from ngspice runs (make study)" \
        kit $kit library [dict get $design library] corner [dict get $design corner] design [dict get $design name] \
        vdd [jetcor::kit::corner $kit [dict get $design corner] vdd] strike [inputs] \
        edges [jetcor::pulse::edge_inputs [dict get $design header]] onset [jetcor::pulse::onset_inputs $kit] paths $records]
}

# Strike files of one design merged, paths in order; each path once
proc jetcor::study::merge {parts} {
    set merged ""
    set records {}
    foreach part $parts {
        if {$merged eq ""} {
            set merged $part
        }
        foreach key {kit library corner design vdd strike edges onset} {
            if {[dict get $part $key] ne [dict get $merged $key]} {
                error "strike files differ in $key: [dict get $part $key] and [dict get $merged $key]"
            }
        }
        foreach record [dict get $part paths] {
            if {[dict exists $records [dict get $record path]]} {
                error "path [dict get $record path] of [dict get $part design] is in two strike files"
            }
            dict set records [dict get $record path] $record
        }
    }
    if {$merged eq ""} {
        error "no strike files to merge"
    }
    dict set merged paths [lmap number [lsort -integer [dict keys $records]] {dict get $records $number}]
    return $merged
}

# COMPARISON

proc jetcor::study::bounds_text {} {
    variable compare_pct
    variable compare_ps
    return "widths and edge transitions within $compare_pct% or $compare_ps ps, the same stages upset"
}

# Keys whose values differ, each a line with its prefix
proc jetcor::study::unequal_keys {prefix ours theirs keys} {
    set lines {}
    foreach key $keys {
        if {[dict get $ours $key] ne [dict get $theirs $key]} {
            lappend lines "[expr {$prefix eq "" ? "" : "$prefix: "}]$key is {[dict get $ours $key]}, committed {[dict get $theirs $key]}"
        }
    }
    return $lines
}

# Differences of fresh paths from the committed ones: the same stages, entries, resting levels
# and charges, each stage upset alike and its width within the bounds
# Strike runs of a strike file at both levels of all its paths
proc jetcor::study::run_count {content} {
    set count 0
    foreach record [dict get $content paths] {
        foreach level {0 1} {
            incr count [llength [dict get $record levels $level runs]]
        }
    }
    return $count
}

proc jetcor::study::differences {fresh committed} {
    variable compare_pct
    variable compare_ps
    set found [unequal_keys "" $fresh $committed {kit corner design vdd strike edges onset}]
    if {[llength $found]} {
        return $found
    }
    set theirs {}
    foreach record [dict get $committed paths] {
        dict set theirs [dict get $record path] $record
    }
    foreach record [dict get $fresh paths] {
        set name "path [dict get $record path]"
        if {![dict exists $theirs [dict get $record path]]} {
            lappend found "$name is not committed"
            continue
        }
        set other [dict get $theirs [dict get $record path]]
        set unequal [unequal_keys $name $record $other {from to}]
        lappend found {*}$unequal
        set same [expr {![llength $unequal]}]
        # Loads come from the written Liberty, whose CI sample is characterised afresh
        set facts [lmap stage [dict get $record stages] {dict remove $stage load_fF}]
        set committed_facts [lmap stage [dict get $other stages] {dict remove $stage load_fF}]
        if {$facts ne $committed_facts} {
            lappend found "$name: stages are {$facts}, committed {$committed_facts}"
            set same 0
        }
        foreach stage [dict get $record stages] stage_other [dict get $other stages] {
            if {$same && abs([dict get $stage load_fF] - [dict get $stage_other load_fF]) > $compare_pct / 100.0 * [dict get $stage_other load_fF]} {
                lappend found "$name: [dict get $stage instance] loaded by [dict get $stage load_fF] fF, committed [dict get $stage_other load_fF] fF"
                set same 0
            }
        }
        if {!$same} {
            continue
        }
        foreach level {0 1} {
            set ours [dict get $record levels $level]
            set block [dict get $other levels $level]
            set unequal [unequal_keys "$name, launching level $level" $ours $block {entry rests onset_fC}]
            lappend found {*}$unequal
            if {[llength $unequal]} {
                set same 0
            }
            set charges [lmap run [dict get $ours runs] {dict get $run charge_fC}]
            set committed_charges [lmap run [dict get $block runs] {dict get $run charge_fC}]
            if {$charges ne $committed_charges} {
                lappend found "$name, launching level $level: charges {$charges}, committed {$committed_charges}"
                set same 0
            }
            if {!$same} {
                continue
            }
            foreach run [dict get $ours runs] run_other [dict get $block runs] {
                lappend found {*}[stage_differences "$name, launching level $level, [dict get $run charge_fC] fC" \
                    [dict get $run stages] [dict get $run_other stages]]
            }
        }
    }
    return $found
}

# Differences of one run's stage results from the committed run's: each stage upset alike, with
# its width and edge transitions within the bounds
proc jetcor::study::stage_differences {at fresh committed} {
    variable compare_pct
    variable compare_ps
    if {[llength $fresh] != [llength $committed]} {
        return [list "$at: [llength $fresh] stages, committed [llength $committed]"]
    }
    set found {}
    set index 0
    foreach result $fresh other $committed {
        incr index
        if {[lindex $result 2] != [lindex $other 2]} {
            lappend found "$at, stage $index: upset is [lindex $result 2], committed [lindex $other 2]"
            continue
        }
        foreach position {3 4 5} quantity {width {leading edge} {trailing edge}} {
            set difference [expr {abs([lindex $result $position] - [lindex $other $position])}]
            if {$difference > $compare_ps && $difference > $compare_pct / 100.0 * [lindex $other $position]} {
                lappend found "$at, stage $index: $quantity [lindex $result $position] ps, committed [lindex $other $position] ps"
            }
        }
    }
    return $found
}

# THE STUDY

# Every run of a strike file with eq (2)'s widths beside the simulated ones: chained from the
# first stage's table width (the method), and chained from the simulated first stage's width
# (eq (2) alone). The edge-timing model runs from both starts too, each with its first stage's
# edge transitions. Models and tables are by cell.
proc jetcor::study::carried {content models tables} {
    set rows {}
    foreach record [dict get $content paths] {
        set stages [dict get $record stages]
        set first [lindex $stages 0]
        set table [dict get $tables [dict get $first cell]]
        if {$table eq ""} {
            foreach level {0 1} {
                if {[llength [dict get $record levels $level runs]] || [dict get $record levels $level onset_fC] ne ""} {
                    error "path [dict get $record path], launching level $level: runs or an onset where the first stage's table is left out"
                }
            }
            continue
        }
        foreach level {0 1} {
            set block [dict get $record levels $level]
            set entry [dict get $block entry]
            set found [jetcor::pulsetable::entry $table [dict get $entry bias] [dict get $entry net] [dict get $entry diffusion]]
            set rest [lindex [dict get $block rests] 0]
            set onset [jetcor::strikedeck::onset $table $entry [dict get $first load_fF]]
            if {$onset ne [dict get $block onset_fC]} {
                error "path [dict get $record path], launching level $level: the strike file's onset '[dict get $block onset_fC]' fC is not the first stage's table's '$onset' fC at [dict get $first load_fF] fF"
            }
            foreach run [dict get $block runs] {
                set charge [dict get $run charge_fC]
                set simulated [lmap result [dict get $run stages] {lindex $result 3}]
                set start {}
                foreach key {width_ps lead_transition_ps trail_transition_ps} {
                    lappend start [jetcor::pulsetable::width $table $found $charge [dict get $first load_fF] $key]
                }
                set method [jetcor::propagation::carry $stages $models [lindex $start 0] $rest]
                set alone [jetcor::propagation::carry $stages $models [lindex $simulated 0] $rest]
                set timed [jetcor::propagation::carry_edges $stages $models {*}$start $rest]
                set timed_alone [jetcor::propagation::carry_edges $stages $models {*}[lrange [lindex [dict get $run stages] 0] 3 5] $rest]
                lappend rows [dict create path [dict get $record path] from [dict get $record from] to [dict get $record to] \
                    level $level charge_fC $charge simulated $simulated predicted [dict get $method widths] \
                    alone [dict get $alone widths] delays [dict get $method delays] edges [dict get $method edges] \
                    timed [dict get $timed widths] timed_alone [dict get $timed_alone widths] \
                    clamped [expr {[dict get $timed clamped] + [dict get $timed_alone clamped]}]]
            }
        }
    }
    return $rows
}

# The first stage's width in the strike deck against its pulse table at both launching levels of
# a path at one charge; a missing run or a gap past the bound fails
proc jetcor::study::first_stage {rows path} {
    variable first_charge_fC
    variable first_bound_pct
    set result {}
    foreach level {0 1} {
        set found ""
        foreach row $rows {
            if {[dict get $row path] == $path && [dict get $row level] == $level && [dict get $row charge_fC] == $first_charge_fC} {
                set found $row
            }
        }
        if {$found eq ""} {
            error "path $path, launching level $level: no strike run at $first_charge_fC fC to hold against the pulse table"
        }
        set simulated [lindex [dict get $found simulated] 0]
        set table [lindex [dict get $found predicted] 0]
        if {$simulated <= 0} {
            error "path $path, launching level $level, $first_charge_fC fC: the first stage does not upset in the strike deck, where its table gives $table ps"
        }
        set error [jetcor::histogram::error_pct $table $simulated]
        if {abs($error) > $first_bound_pct} {
            error "path $path, launching level $level, $first_charge_fC fC: the first stage's table gives $table ps against $simulated ps in the strike deck ([format %+.2f $error]%), past $first_bound_pct%"
        }
        lappend result [dict create level $level charge_fC $first_charge_fC simulated_ps $simulated table_ps $table error_pct $error]
    }
    return $result
}

# Signed error in percent of a predicted width against a simulated one, or the kind of zero
proc jetcor::study::compare_width {predicted simulated} {
    if {$simulated > 0 && $predicted > 0} {
        return [list error [jetcor::histogram::error_pct $predicted $simulated]]
    }
    if {$simulated > 0} {
        return [list predicted_zero ""]
    }
    if {$predicted > 0} {
        return [list simulated_zero ""]
    }
    return [list both_zero ""]
}

# Errors of the rows in three groups, first stage, later stages and path end, with the zeros of
# each group counted apart
proc jetcor::study::summary {rows {key predicted}} {
    set groups {}
    set zeros {}
    foreach group {{first stage} {later stages} {path end}} {
        dict set groups $group {}
        dict set zeros $group [dict create predicted_zero 0 simulated_zero 0 both_zero 0]
    }
    foreach row $rows {
        set count [llength [dict get $row simulated]]
        set index 0
        foreach predicted [dict get $row $key] simulated [dict get $row simulated] {
            incr index
            set names [expr {$index == 1 ? {{first stage}} : {{later stages}}}]
            if {$index == $count && $count > 1} {
                lappend names {path end}
            }
            lassign [compare_width $predicted $simulated] kind value
            foreach name $names {
                if {$kind eq "error"} {
                    dict lappend groups $name $value
                } else {
                    dict set zeros $name $kind [expr {[dict get $zeros $name $kind] + 1}]
                }
            }
        }
    }
    return [list $groups $zeros]
}

# Mean absolute error in percent at the path end over runs whose simulated end is not zero, a
# predicted zero there counting 100%; with the runs counted and those left out
proc jetcor::study::end_error {rows {key predicted}} {
    set total 0.0
    set counted 0
    set left 0
    foreach row $rows {
        set simulated [lindex [dict get $row simulated] end]
        set predicted [lindex [dict get $row $key] end]
        if {$simulated == 0} {
            incr left
            continue
        }
        set total [expr {$total + abs(100.0 * ($predicted - $simulated) / $simulated)}]
        incr counted
    }
    return [dict create mean_pct [expr {$counted ? $total / $counted : ""}] counted $counted left $left]
}

# The rows of the paper's Table 3 for the 2-NAND chain at one launching level: PW(n0) and PW(n4)
# from ngspice, and PW(n4) by eq (2) from the simulated PW(n0), with the fit's intrinsic delay of
# n0's leading edge at every stage and with each stage's own edge at its load, and by the
# edge-timing model from n0's simulated width and edges. Runs are strike runs, each with its
# charge and stage results.
proc jetcor::study::table3_rows {stages rest runs models} {
    set edge [expr {$rest ? "fall" : "rise"}]
    set rows {}
    foreach run $runs {
        set simulated [lmap result [dict get $run stages] {lindex $result 3}]
        set n0 [lindex $simulated 0]
        set n4 [lindex $simulated end]
        set intrinsic [lindex [dict get [jetcor::propagation::carry $stages $models $n0 $rest intrinsic $edge] widths] end]
        set load [lindex [dict get [jetcor::propagation::carry $stages $models $n0 $rest] widths] end]
        set timed [lindex [dict get [jetcor::propagation::carry_edges $stages $models \
            {*}[lrange [lindex [dict get $run stages] 0] 3 5] $rest] widths] end]
        set row [dict create charge_fC [dict get $run charge_fC] n0_ps $n0 n4_ps $n4 intrinsic_ps $intrinsic load_ps $load timed_ps $timed]
        foreach kind {intrinsic load timed} {
            dict set row ${kind}_pct [expr {$n4 > 0 ? 100.0 * ([dict get $row ${kind}_ps] - $n4) / $n4 : ""}]
        }
        lappend rows $row
    }
    return $rows
}

# Mean absolute error of one model's PW(n4) over Table 3 rows whose n4 is not zero in ngspice,
# with the rows counted and those left out
proc jetcor::study::table3_mean {rows kind} {
    set total 0.0
    set counted 0
    set zero 0
    foreach row $rows {
        if {[dict get $row n4_ps] > 0} {
            set total [expr {$total + abs([dict get $row ${kind}_pct])}]
            incr counted
        } else {
            incr zero
        }
    }
    return [dict create mean_pct [expr {$counted ? $total / $counted : ""}] counted $counted zero $zero]
}

# Table 3 in the paper's regime from a table 3 file, whose path must be the strike file's: each
# level's bisected rows by every model, with the level's onset, narrowest pulse and largest d
proc jetcor::study::regime {table content models path} {
    set keys {instance cell from_pin to_pin state}
    set record [lindex [dict get $content paths] 0]
    set ours [lmap stage [dict get $table stages] {dict filter $stage key {*}$keys}]
    set theirs [lmap stage [dict get $record stages] {dict filter $stage key {*}$keys}]
    if {$ours ne $theirs} {
        error "$path: stages {$ours} are not those of the strike file, {$theirs}"
    }
    set levels {}
    foreach level {0 1} {
        set block [dict get $table levels $level]
        dict set levels $level [dict create onset_fC [lindex [dict get $block onset bracket_fC] 1] \
            narrowest_ps [dict get $block narrowest_ps] dmax_ps [dict get $block dmax_ps] \
            rows [table3_rows [dict get $table stages] [lindex [dict get $block rests] 0] [dict get $block rows] $models]]
    }
    return [dict create file $path step_ps [dict get $table strike step_ps] target_pct [dict get $table search band_pct] levels $levels]
}

# Table 3's wide-pulse rows: the strike file's runs of the chain at the listed charges, leaving
# out the refined ones near the onset
proc jetcor::study::table3 {content models level} {
    set record [lindex [dict get $content paths] 0]
    set block [dict get $record levels $level]
    set charges [dict get $content strike charges_fC]
    set runs {}
    foreach run [dict get $block runs] {
        if {[lsearch -exact -real $charges [dict get $run charge_fC]] >= 0} {
            lappend runs $run
        }
    }
    return [table3_rows [dict get $record stages] [lindex [dict get $block rests] 0] $runs $models]
}

# COMMANDS

# Strike session of one path of a design at a corner, written as a strike file of that path
proc jetcor::study::run_path {design index tables output} {
    set paths [jetcor::timedpath::reported $design]
    if {![string is integer -strict $index] || $index < 1 || $index > [llength $paths]} {
        error "[dict get $design name] has no path '$index'; sta reported [llength $paths]"
    }
    set record [session $design [lindex $paths $index-1] $index $tables]
    return [write $output [content $design [list $record]]]
}

# The stages of a committed strike file against those of sta's report in this run
proc jetcor::study::same_paths {content design} {
    set paths [jetcor::timedpath::reported $design]
    set records [dict get $content paths]
    if {[llength $records] != [llength $paths]} {
        error "[dict get $content design] at [dict get $content corner]: the strike file has [llength $records] paths, sta reported [llength $paths]"
    }
    foreach record $records path $paths {
        set stages [jetcor::timedpath::stages [dict get $design models] $path]
        set ours [lmap stage [dict get $record stages] {dict filter $stage key instance cell from_pin to_pin state}]
        set theirs [lmap stage $stages {dict filter $stage key instance cell from_pin to_pin state}]
        if {$ours ne $theirs || [dict get $record from] ne [dict get $path startpoint] || [dict get $record to] ne [dict get $path endpoint]} {
            error "[dict get $content design] at [dict get $content corner]: path [dict get $record path] of the strike file is not the path sta reported"
        }
    }
}

# Pulse tables of the first stages of a strike file's paths, by cell
proc jetcor::study::tables {content folder} {
    set tables {}
    foreach record [dict get $content paths] {
        set cell [dict get [lindex [dict get $record stages] 0] cell]
        if {![dict exists $tables $cell]} {
            lassign [jetcor::pulsepoints::judged [jetcor::pulse::table_path $folder [dict get $content kit] [dict get $content corner] $cell]] table left_out
            dict set tables $cell [expr {$left_out eq "" ? $table : ""}]
        }
    }
    return $tables
}
