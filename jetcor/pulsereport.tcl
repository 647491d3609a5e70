namespace eval jetcor::pulsereport {
    # Bins of a held-out point's |error|, the same edges in ps and in percent of ngspice's width.
    # The held-out bounds must be edges, which the plot marks.
    variable error_edges {1 2 5 10 25}
}

# Committed tables of a kit's typical corner, in the cell table's order
proc jetcor::pulsereport::tables {models kit} {
    set corner [jetcor::kit::get $kit typical]
    set tables {}
    foreach type [jetcor::cells::types] {
        set cell [jetcor::kit::cell_name $kit $type]
        set path [jetcor::pulse::table_path $models $kit $corner $cell]
        if {[file exists $path]} {
            lappend tables [jetcor::pulsetable::read $path]
        }
    }
    return $tables
}

# ONSETS

# The bisected onset of a load record, or "" where no onset was bisected: no listed charge upsets,
# or every one does
proc jetcor::pulsereport::bisected {record} {
    set runs [dict get $record runs]
    if {![llength $runs] || ![dict size [dict get $record break]]} {
        return ""
    }
    return [dict get [lindex $runs end] charge_fC]
}

# The least charge that upsets a load record, its bisected onset. Where every listed charge upsets
# no onset was bisected, and it is at most the least listed charge.
proc jetcor::pulsereport::least {record} {
    set runs [dict get $record runs]
    if {![llength $runs]} {
        return none
    }
    set onset [dict get [lindex $runs end] charge_fC]
    if {![dict size [dict get $record break]]} {
        return "at most $onset fC"
    }
    return "$onset fC"
}

# Listed charges run at a load: its listed upsets and the listed charge where it first broke,
# which a bisection then starts from
proc jetcor::pulsereport::listed_runs {record} {
    set count 0
    foreach run [dict get $record runs] {
        if {[dict get $run kind] eq "listed"} {
            incr count
        }
    }
    if {[dict size [dict get $record break]]} {
        incr count
    }
    return $count
}

# Least and largest bisected onset among load records
proc jetcor::pulsereport::onset_range {records} {
    set onsets {}
    foreach record $records {
        set onset [bisected $record]
        if {$onset ne ""} {
            lappend onsets $onset
        }
    }
    if {![llength $onsets]} {
        return none
    }
    set sorted [lsort -real $onsets]
    if {[lindex $sorted 0] == [lindex $sorted end]} {
        return "[lindex $sorted 0] fC"
    }
    return "[lindex $sorted 0] to [lindex $sorted end] fC"
}

# One row per cell and bias: its sensitive nets with the onset at the smallest and largest load,
# the runs made at its loads and the listed charges skipped below each load's break
proc jetcor::pulsereport::bias_rows {table} {
    set rows {}
    set order {}
    set groups {}
    foreach entry [dict get $table entries] {
        set bias [jetcor::pulse::bias_text [dict get $entry bias]]
        if {$bias ni $order} {
            lappend order $bias
        }
        dict lappend groups $bias $entry
    }
    set listed [llength [dict get $table charges_fC]]
    foreach bias $order {
        set sensitive {}
        set made 0
        set skipped 0
        set rest ""
        foreach entry [dict get $groups $bias] {
            set rest [dict get $entry rest]
            set records [dict get $entry loads]
            if {[dict get $entry sensitive]} {
                lappend sensitive "[dict get $entry net] [dict get $entry diffusion] ([least [lindex $records 0]], [least [lindex $records end]])"
            }
            foreach record $records {
                incr made [dict get $record made]
                incr skipped [expr {$listed - [listed_runs $record]}]
            }
        }
        lappend rows [list [dict get $table type] $bias $rest \
            [expr {[llength $sensitive] ? [join $sensitive "; "] : "none"}] $made $skipped]
    }
    return $rows
}

# One row per cell: its entry-loads with a bisected onset, the onsets at the smallest and the
# largest grid load, the largest gap from break to onset as a share of its tolerance, and the
# runs of each kind
proc jetcor::pulsereport::onset_row {table} {
    set loads [dict get $table loads_fF]
    set first [lindex $loads 0]
    set last [lindex $loads end]
    set count 0
    set found 0
    set smallest {}
    set largest {}
    set gap ""
    set steps 0
    set added 0
    set repair 0
    set repaired_loads 0
    foreach entry [dict get $table entries] {
        foreach record [dict get $entry loads] {
            incr count
            set load [dict get $record load_fF]
            if {$load == $first} {
                lappend smallest $record
            }
            if {$load == $last} {
                lappend largest $record
            }
            foreach run [dict get $record runs] {
                switch -- [dict get $run kind] {
                    added { incr added }
                    repair { incr repair }
                }
            }
            set onset [bisected $record]
            if {$onset eq ""} {
                continue
            }
            incr found
            incr steps [dict get $record bisection runs]
            set below [dict get $record break charge_fC]
            set share [expr {($onset - $below) / [jetcor::pulsetable::tolerance [dict get $table onset] $below]}]
            if {$gap eq "" || $share > $gap} {
                set gap $share
            }
        }
    }
    if {$gap eq ""} {
        set gap none
    } else {
        set gap [format %.2f $gap]
    }
    return [list [dict get $table type] "$found of $count" "[onset_range $smallest] at $first fF" \
        "[onset_range $largest] at $last fF" $gap $steps $added $repair [dict get [load_counts $table] repair] [dict get $table runs made]]
}

# LOADS BETWEEN THE GRID

# Probes and the loads that each stage added: probes run and missed in each round, those after the
# grid and then those after each repair round, loads added where a probe missed, boundary loads
# with their bisection runs, and loads added by repair
proc jetcor::pulsereport::load_counts {table} {
    set rounds [tcl::mathfunc::max 0 {*}[lmap probe [dict get $table probes] {dict get $probe round}]]
    set run [lrepeat $rounds 0]
    set missed [lrepeat $rounds 0]
    set probe_loads {}
    foreach probe [dict get $table probes] {
        set round [expr {[dict get $probe round] - 1}]
        lset run $round [expr {[lindex $run $round] + 1}]
        if {![dict get $probe pass]} {
            lset missed $round [expr {[lindex $missed $round] + 1}]
        }
        if {[dict get $probe added]} {
            set pair [list [dict get $probe entry] [dict get $probe load_fF]]
            if {$pair ni $probe_loads} {
                lappend probe_loads $pair
            }
        }
    }
    set steps 0
    foreach boundary [dict get $table boundaries] {
        incr steps [dict get $boundary steps]
    }
    set repair 0
    foreach step [dict get $table repairs] {
        if {[dict get $step by] eq "load"} {
            incr repair
        }
    }
    set knots 0
    foreach entry [dict get $table entries] {
        incr knots [llength [dict get $entry knots]]
    }
    return [dict create run $run missed $missed probe [llength $probe_loads] knots $knots knot_loads [llength [dict get $table knot_loads]] \
        boundary [llength [dict get $table boundaries]] boundary_runs $steps repair $repair unborne [llength [jetcor::pulseloads::unborne $table]]]
}

# One row per cell of its probes and added loads, and a row of the kit
proc jetcor::pulsereport::load_rows {tables} {
    set rows {}
    set sums {0 0 0 0 0 0 0 0 0}
    foreach table $tables {
        set counts [load_counts $table]
        set run [dict get $counts run]
        set missed [dict get $counts missed]
        set values [list [tcl::mathop::+ {*}$run] [tcl::mathop::+ {*}$missed] [dict get $counts probe] \
            [dict get $counts knots] [dict get $counts knot_loads] \
            [dict get $counts boundary] [dict get $counts boundary_runs] [dict get $counts repair] [dict get $counts unborne]]
        lappend rows [list [dict get $table type] [join $run " / "] [join $missed " / "] {*}$values]
        set sums [lmap sum $sums value $values {expr {$sum + $value}}]
    }
    lappend rows [list "all cells" - - {*}$sums]
    return $rows
}

# CHARGES BETWEEN THE RUNS

# Checks of a table by round: run, missed, and kept as middle runs, with the worst check and the
# count whose interval is not borne out
proc jetcor::pulsereport::check_counts {table} {
    set rounds [dict get $table check rounds]
    set run [lrepeat $rounds 0]
    set missed [lrepeat $rounds 0]
    set kept 0
    foreach check [dict get $table checks] {
        set round [expr {[dict get $check round] - 1}]
        lset run $round [expr {[lindex $run $round] + 1}]
        if {![dict get $check pass]} {
            lset missed $round [expr {[lindex $missed $round] + 1}]
        }
        incr kept [dict get $check kept]
    }
    set worst [jetcor::pulsepoints::worst $table [dict get $table checks]]
    return [dict create run $run missed $missed kept $kept unborne [llength [jetcor::pulsecharges::unborne $table]] worst $worst]
}

# One row per cell of its checks, and a row of the kit
proc jetcor::pulsereport::check_rows {tables} {
    set rows {}
    set sums {0 0 0 0}
    foreach table $tables {
        set counts [check_counts $table]
        set run [dict get $counts run]
        set missed [dict get $counts missed]
        set values [list [tcl::mathop::+ {*}$run] [tcl::mathop::+ {*}$missed] [dict get $counts kept] [dict get $counts unborne]]
        set worst [dict get $counts worst]
        lappend rows [list [dict get $table type] [join $run " / "] [join $missed " / "] {*}$values \
            [expr {$worst eq "" ? "none" : [jetcor::pulsepoints::describe $table $worst]}]]
        set sums [lmap sum $sums value $values {expr {$sum + $value}}]
    }
    lappend rows [list "all cells" - - {*}$sums -]
    return $rows
}

# FIXED CASES

# One row per fixed case of a kit's tables, judged again from its file, with the width an earlier
# deck gave for scale where the case file has one
proc jetcor::pulsereport::case_rows {tables} {
    set rows {}
    foreach table $tables {
        foreach case [dict get $table cases] {
            set entry [lindex [dict get $table entries] [dict get $case entry]]
            set again [jetcor::pulsepoints::judge $table $case]
            lappend rows [list [dict get $case name] [dict get $table type] [jetcor::pulse::bias_text [dict get $entry bias]] \
                "[dict get $entry net], [dict get $entry diffusion]" "[dict get $case load_fF] fF" "[dict get $case charge_fC] fC" \
                "[dict get $case width_ps] ps" "[dict get $again lookup_ps] ps" \
                [expr {[dict get $again error_pct] eq "" ? "[dict get $again error_ps] ps" : "[dict get $again error_ps] ps ([dict get $again error_pct]%)"}] \
                [expr {[dict get $again pass] ? "pass" : "miss"}] [expr {[dict get $case reference_ps] eq "" ? "none" : "[dict get $case reference_ps] ps"}]]
        }
    }
    return $rows
}

# HELD-OUT POINTS

# A table's held-out points judged again from its file, and the counts the report gives. A point
# for which a repair added its load or runs is tabled, and held out no longer.
proc jetcor::pulsereport::point_summary {table} {
    set missed [jetcor::pulsepoints::recheck "[dict get $table cell] [dict get $table corner]" $table]
    set held {}
    set tabled 0
    foreach point [dict get $table points] {
        if {[jetcor::pulsepoints::tabled $table $point]} {
            incr tabled
        } else {
            lappend held $point
        }
    }
    set passed 0
    set band 0
    set differ 0
    foreach point $held {
        incr passed [dict get $point pass]
        incr band [dict get $point band]
        if {([dict get $point lookup_ps] > 0) != [dict get $point upset]} {
            incr differ
        }
    }
    return [dict create held $held tabled $tabled passed $passed band $band differ $differ \
        missed $missed worst [jetcor::pulsepoints::worst $table [dict get $table points]]]
}

# Held-out |errors| of tables in ps and in percent of ngspice's width, in the onset band and above
# it; a point where ngspice gives no width has no error in percent
proc jetcor::pulsereport::error_groups {summaries} {
    set groups {}
    foreach unit {ps %} {
        foreach place {"in the onset band" "above the band"} {
            dict set groups "$unit, $place" {}
        }
    }
    foreach summary $summaries {
        foreach point [dict get $summary held] {
            set place [expr {[dict get $point band] ? "in the onset band" : "above the band"}]
            dict lappend groups "ps, $place" [expr {abs([dict get $point error_ps])}]
            if {[dict get $point error_pct] ne ""} {
                dict lappend groups "%, $place" [expr {abs([dict get $point error_pct])}]
            }
        }
    }
    return $groups
}

# Markdown lines of the counts by |error| bin, with the points that have no error in percent
proc jetcor::pulsereport::error_table {groups} {
    variable error_edges
    set places {"in the onset band" "above the band"}
    set header {{error size, either sign}}
    set columns {}
    foreach unit {ps %} {
        foreach place $places {
            lappend header "in $unit, $place"
            lappend columns [jetcor::histogram::counts $error_edges [dict get $groups "$unit, $place"]]
        }
    }
    set rows {}
    set bin 0
    foreach label [jetcor::histogram::bin_labels $error_edges ""] {
        lappend rows [list $label {*}[lmap column $columns {lindex $column $bin}]]
        incr bin
    }
    set widthless {- -}
    set total {}
    foreach place $places {
        lappend widthless [expr {[llength [dict get $groups "ps, $place"]] - [llength [dict get $groups "%, $place"]]}]
        lappend total [llength [dict get $groups "ps, $place"]]
    }
    lappend rows [list "no width in ngspice" {*}$widthless]
    lappend rows [list total {*}$total {*}$total]
    return [jetcor::report::markdown_table $header $rows]
}

# One PNG of the held-out |errors| of a kit, a panel in ps and one in percent
proc jetcor::pulsereport::points_plot {png folder groups} {
    variable error_edges
    set stem [jetcor::histogram::plot_stem $png $folder]
    set quote {' ''}
    set labels [jetcor::histogram::bin_labels $error_edges ""]
    set blocks {}
    set most 0
    foreach unit {ps %} {
        set columns [lmap place {"in the onset band" "above the band"} {jetcor::histogram::counts $error_edges [dict get $groups "$unit, $place"]}]
        set most [tcl::mathfunc::max $most {*}[concat {*}$columns]]
        lappend blocks [join [jetcor::histogram::bin_rows $labels $columns] \n]
    }
    set channel [open $stem.dat w]
    puts $channel [join $blocks \n\n\n]
    close $channel

    set script [jetcor::histogram::bars_script $png 1400 420]
    lappend script "set key top right"
    lappend script "set yrange \[0:[expr {$most + 1}]\]"
    lappend script "set ytics [expr {max(1, ($most + 9) / 10)}]"
    lappend script "set multiplot layout 1,2"
    set block 0
    foreach {unit axis bound} [list ps {|error|, ps} $jetcor::pulsepoints::bound_ps % {|error|, % of the ngspice width} $jetcor::pulsepoints::bound_pct] {
        # the bound is a bin edge, drawn between the bins below and above it
        set at [lsearch -exact -real $error_edges $bound]
        if {$at < 0} {
            error "the error bins {$error_edges} have no edge at the held-out bound $bound $unit"
        }
        lappend script "set arrow 1 from [expr {$at + 0.5}], graph 0 to [expr {$at + 0.5}], graph 1 nohead dashtype 2"
        lappend script "set label 1 'bound $bound $unit' at [expr {$at + 0.55}], graph 0.95"
        lappend script "set title 'held-out points by |lookup - ngspice| in $unit'"
        lappend script "set xlabel '$axis'"
        lappend script "plot '[string map $quote $stem.dat]' index $block using 2:xtic(1) title 'in the onset band', '' index $block using 3 title 'above the band'"
        incr block
    }
    lappend script "unset multiplot"
    return [jetcor::histogram::draw $stem.gp $png $script]
}

# One row per cell of its held-out points and the worst of them, and a row of the kit
proc jetcor::pulsereport::point_rows {tables summaries} {
    set rows {}
    set sums {0 0 0 0 0 0}
    foreach table $tables summary $summaries {
        set worst [dict get $summary worst]
        set counts [list [llength [dict get $summary held]] [dict get $summary band] [dict get $summary tabled] \
            [dict get $summary passed] [llength [dict get $summary missed]] [dict get $summary differ]]
        lappend rows [list [dict get $table type] {*}$counts \
            [expr {$worst eq "" ? "none held out" : [jetcor::pulsepoints::describe $table $worst]}]]
        set sums [lmap sum $sums count $counts {expr {$sum + $count}}]
    }
    lappend rows [list "all cells" {*}$sums -]
    return $rows
}

# Cells whose held-out points still miss, each named with its worst point
proc jetcor::pulsereport::left_out {tables summaries} {
    set lines {}
    foreach table $tables summary $summaries {
        set missed [dict get $summary missed]
        if {[llength $missed]} {
            lappend lines "- [dict get $table cell] is left out of every transient analysis: [llength $missed] held-out points, fixed cases, checks or probes miss after [llength [lsort -unique [lmap repair [dict get $table repairs] {dict get $repair round}]]] of [dict get $table heldout rounds] repair rounds, the worst [jetcor::pulsepoints::describe $table [jetcor::pulsepoints::worst $table $missed]]."
        }
    }
    return $lines
}

# STATED INPUTS

# The inputs that every table of a kit states alike; a table that states others fails
proc jetcor::pulsereport::stated {tables} {
    set first [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        foreach key {strike window onset heldout probe knot boundary charges_fC} {
            if {[dict get $table $key] ne [dict get $first $key]} {
                error "[dict get $table cell] states $key {[dict get $table $key]}, [dict get $first cell] {[dict get $first $key]}"
            }
        }
    }
    return [dict filter $first key strike window onset heldout probe knot boundary charges_fC]
}

# Rows of the stated inputs of a kit's tables
proc jetcor::pulsereport::input_rows {kit inputs} {
    set strike [dict get $inputs strike]
    set window [dict get $inputs window]
    set onset [dict get $inputs onset]
    set heldout [dict get $inputs heldout]
    set qs [dict get $onset qs_fC]
    return [list \
        [list "tau_a, tau_b (stated, not fitted)" "[dict get $strike tau_a_ps] ps, [dict get $strike tau_b_ps] ps"] \
        [list "delay t0 of both exponentials" "[dict get $strike delay_ps] ps"] \
        [list "time step" "[dict get $strike step_ps] ps"] \
        [list "charges listed" "[join [lreverse [dict get $inputs charges_fC]] {, }] fC"] \
        [list "first window after t0, longer windows" "[dict get $window window_ps] ps, up to [dict get $window retries] times twice as long"] \
        [list "output returned" "within [expr {[dict get $window return_V] * 1000}] mV of its rail"] \
        [list "Q_s of $kit (stated, its source in \`doc/method.md\`)" "$qs fC"] \
        [list "onset tolerance, break to onset" "[dict get $onset tolerance_pct]% of the break or Q_s/20 = [jetcor::strike::number [expr {$qs / 20.0}]] fC, whichever is smaller, in at most [dict get $onset steps] bisection steps"] \
        [list "charges added above the onset" "[dict get $onset added] geometric in each of the [dict get $onset intervals] listed intervals above it, the first from the onset to the next listed charge"] \
        [list "probes" "at the geometric middle of each load interval with an onset at both loads, at [join [dict get $inputs probe ratios] {, }] times the threshold read there, within the charge list, in every such interval not yet probed; a load added where one misses, for at most [dict get $inputs probe rounds] rounds after the grid and after each repair round"] \
        [list "knots" "at shares [join [lmap place [dict get $inputs knot places] {format %.3g $place}] { and }] along ln C of each load interval whose two thresholds lie within the list, once the probes settle, each run at [join [dict get $inputs knot ratios] {, }] times the threshold read there, its threshold where the square of the width, linear in Q through its two least upsets, reaches zero. The lookup's threshold between two loads runs through them. A knot more than [dict get $inputs knot tolerance_pct]% from its reading gets knots at the same shares of the gaps to its nearest record or knot no deeper on either side, down to depth [dict get $inputs knot depth]. A knot with fewer than two upsets adds its load as a record, with no knots beside it; at most [dict get $inputs knot passes] passes"] \
        [list "boundary loads" "where one load of an interval upsets within the list and the other does not, the load where the largest listed charge just upsets, bisected on ln C to [dict get $inputs boundary pct]% in at most [dict get $inputs boundary steps] steps, and tabled"] \
        [list "held-out points a cell" "[dict get $heldout count] drawn with seed [dict get $heldout seed], [dict get $heldout last] of them in the last grid load interval, half of each part in the band between two loads' onsets"] \
        [list "held-out bound" "the lookup's upset verdict, and its width within [dict get $heldout bound_pct]% or [dict get $heldout bound_ps] ps of ngspice's"] \
        [list "repair rounds" "at most [dict get $heldout rounds]"]]
}

# PLOT

# Pulse width against charge at the smallest load for each sensitive entry of each cell's output,
# one panel a cell, with each curve's bisected onset marked
proc jetcor::pulsereport::plot {png folder tables} {
    set stem [jetcor::histogram::plot_stem $png $folder]
    set quote {' ''}
    set blocks {}
    set marks {}
    set panels {}
    foreach table $tables {
        set series {}
        foreach entry [dict get $table entries] {
            if {[dict get $entry net] ne [dict get $table output] || ![dict get $entry sensitive]} {
                continue
            }
            set record [lindex [dict get $entry loads] 0]
            set rows [lmap run [lreverse [dict get $record runs]] {format "%s\t%s" [dict get $run charge_fC] [dict get $run width_ps]}]
            lappend blocks [join $rows \n]
            set label "[jetcor::pulse::bias_text [dict get $entry bias]], [dict get $entry diffusion]"
            set onset [bisected $record]
            set mark ""
            if {$onset ne ""} {
                lappend marks [format "%s\t%s" $onset [dict get [lindex [dict get $record runs] end] width_ps]]
                set mark [llength $marks]
                append label ", onset $onset fC"
            }
            lappend series [list [llength $blocks] $label $mark]
        }
        lappend panels [list "[dict get $table cell], [dict get $table output] at [lindex [dict get $table loads_fF] 0] fF" $series]
    }
    set channel [open $stem.dat w]
    puts $channel [join $blocks \n\n\n]
    close $channel
    set channel [open $stem.onsets.dat w]
    puts $channel [join $marks \n\n\n]
    close $channel

    set rows [expr {([llength $panels] + 1) / 2}]
    lappend script "set terminal pngcairo noenhanced size 1400,[expr {360 * $rows}] font ',10'"
    lappend script "set output '[string map $quote $png]'"
    lappend script "set datafile separator tab"
    lappend script "set logscale x"
    lappend script "set xlabel 'charge Q, fC'"
    lappend script "set ylabel 'pulse width at VDD/2, ps'"
    lappend script "set key top left"
    lappend script "set style data linespoints"
    lappend script "set multiplot layout $rows,2"
    foreach panel $panels {
        lassign $panel title series
        lappend script "set title '[string map $quote $title]'"
        if {![llength $series]} {
            lappend script "set label 1 'no sensitive entry' at graph 0.4,0.5"
            lappend script "plot \[1:1000\] NaN notitle"
            lappend script "unset label 1"
            continue
        }
        set parts {}
        set colour 0
        foreach item $series {
            lassign $item block label mark
            incr colour
            lappend parts "'[string map $quote $stem.dat]' index [expr {$block - 1}] using 1:2 linecolor $colour title '[string map $quote $label]'"
            if {$mark ne ""} {
                lappend parts "'[string map $quote $stem.onsets.dat]' index [expr {$mark - 1}] using 1:2 with points pointtype 7 pointsize 1.5 linecolor $colour notitle"
            }
        }
        lappend script "plot \[1:1000\] [join $parts {, }]"
    }
    lappend script "unset multiplot"
    return [jetcor::histogram::draw $stem.gp $png $script]
}

# SECTION

# The report's section of a kit from its tables, naming the two PNGs that the plots draw
proc jetcor::pulsereport::lines {kit tables png points_png} {
    set corner [jetcor::kit::get $kit typical]
    if {![llength $tables]} {
        error "no committed pulse table of $kit at $corner"
    }
    set inputs [stated $tables]
    set present [lmap table $tables {dict get $table type}]
    set absent [lmap type [jetcor::cells::types] {expr {$type in $present ? [continue] : $type}}]
    set summaries [lmap table $tables {point_summary $table}]

    lappend lines "From the committed pulse tables of \`make pulse\` at $corner ([llength $tables] [expr {[llength $tables] == 1 ? "cell" : "cells"}][expr {[llength $absent] ? ", none for [join $absent {, }]" : ""}]). Each cell is one job of ngspice sessions in its run folder. Every input vector is a bias, every net that a drain or source touches is struck through each diffusion it has, and each load of the kit grid runs the charge list from the largest down until the first charge that does not upset the output, the load's break. The onset, the least charge that upsets, is then bisected between the break and the last listed upset, and charges are added geometrically above it. Held-out points, simulated in a session of their own after the table's, hold each table to its lookup, and a point that misses starts a repair round."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {input value} [input_rows $kit $inputs]]
    lappend lines ""
    lappend lines "### Onsets"
    lappend lines ""
    lappend lines "Per cell: the entry-loads whose onset was bisected (the others upset at no listed charge, or at every one), the least and largest onset at the smallest and the largest grid load, the largest gap between a break and its onset as a share of its tolerance, the bisection steps, the runs at charges added above the onset and at charges a repair added, the loads a repair added, and every run of the table."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {cell {entry-loads with an onset} {onsets at the smallest load} {onsets at the largest load} {largest gap / tolerance} {bisection steps} {added runs} {repair runs} {loads added by repair} {runs made}} [lmap table $tables {onset_row $table}]]
    lappend lines ""
    lappend lines "Per cell and bias: the sensitive nets (the largest charge at the smallest load upsets the output) with their diffusion and their onset at the smallest and the largest load. Runs made count every run at the bias's loads, the breaks and bisection steps among them; listed charges skipped lie below a load's break."
    lappend lines ""
    set rows {}
    set made 0
    set skipped 0
    set again 0
    foreach table $tables {
        foreach row [bias_rows $table] {
            lappend rows $row
            incr made [lindex $row 4]
            incr skipped [lindex $row 5]
        }
        incr again [dict get $table runs again]
    }
    lappend lines {*}[jetcor::report::markdown_table {cell bias {output rests at} {sensitive nets (onset at the smallest load, at the largest)} {runs made} {listed charges skipped}} $rows]
    lappend lines ""
    lappend lines "In all, $made runs made, $skipped listed charges skipped by the early break, and $again of the runs kept in the tables took a longer window. Pulse width against charge at each cell's smallest load, with each curve's onset marked, is drawn in \`$png\`."
    lappend lines ""

    lappend lines "### Loads between the grid"
    lappend lines ""
    lappend lines "Per cell: the probes run and missed in each round, numbered on through the rounds after each repair round, the loads they added, the knots between the loads and the loads added where a knot got fewer than two upsets, the boundary loads with their bisection runs, and the loads a held-out point's repair added. A probe that missed in the last round a pass allows leaves the intervals beside its load unprobed, and its table out. Each added load has its own listed charges, onset and added charges, counted among the runs made above. A knot's runs count among each cell's runs made in the first table of this section."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {cell {probes by round} {missed by round} probes missed {loads added by probes} knots {loads added by knots} {boundary loads} {boundary runs} {loads added by repair} {missed beside an unprobed interval}} [load_rows $tables]]
    lappend lines ""

    lappend lines "### Charges between the runs"
    lappend lines ""
    lappend lines "Per cell: the checks at the geometric middle of every two neighbouring runs of a record, near the onset as well as between listed charges, and of each half of an interval whose check missed, by round, judged against the record's line within half the held-out bound. A check that misses is kept as a middle run of its record. A check not borne out missed in the last round, or missed without an upset, and leaves its table out. The worst check is the one that missed by most before its run was kept."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {cell {checks by round} {missed by round} checks missed {runs kept} {not borne out} {worst check}} [check_rows $tables]]
    lappend lines ""

    lappend lines "### Held-out points"
    lappend lines ""
    lappend lines "Each point is judged again from its table file. A point passes where ngspice and the lookup agree on whether it upsets and the width lies within [dict get $inputs heldout bound_pct]% or [dict get $inputs heldout bound_ps] ps, so a point may lie past the bound in one column below and pass by the other. A point for which a repair added its load or runs is tabled and no longer held out."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {cell {held out} {in the onset band} {tabled by repair} passed missed {upset verdict differs} {worst point}} [point_rows $tables $summaries]]
    lappend lines ""
    set groups [error_groups $summaries]
    lappend lines "Held-out points of $kit by the size of their error, the lookup less ngspice, in ps and in percent of ngspice's width, drawn in \`$points_png\`:"
    lappend lines ""
    lappend lines {*}[error_table $groups]
    lappend lines ""
    set cases [case_rows $tables]
    if {[llength $cases]} {
        lappend lines "Fixed cases, the points of the review of the onset tables (\`tests/cases/pulse_review.csv\`) and those found later between a table's runs (\`tests/cases/pulse_cases.csv\`), run by every \`make pulse\` in the cell's last session and judged again from the table file. The width an earlier deck gave is for scale only; the verdict is against our run:"
        lappend lines ""
        lappend lines {*}[jetcor::report::markdown_table {case cell bias {net, diffusion} load charge ngspice lookup error verdict {earlier width}} $cases]
        lappend lines ""
    }
    set left [left_out $tables $summaries]
    if {[llength $left]} {
        lappend lines "Cells left out of every transient analysis, each listed in \`signoff/pending\`:"
        lappend lines ""
        lappend lines {*}$left
    } else {
        lappend lines "No cell is left out: every held-out point and fixed case passes."
    }
    lappend lines ""
    return $lines
}

# Wall times and checks of both kits, once in each report
proc jetcor::pulsereport::check_lines {} {
    set lines {}
    lappend lines {*}[jetcor::report::markdown_table {run {wall time}} [list \
        [list "\`make pulse\`, the tables of seven cells of both kits at the typical corners" [jetcor::report::timing_line build/timing/pulse.txt]] \
        [list "\`make pulses\` in the last \`make test\`: inv_1 of both kits afresh, the checks below" [step_line build/timing/steps.txt pulses build/timing/test.txt]]]]
    lappend lines ""
    set compare build/pulse/compare.txt
    lappend lines "Fresh tables of the last \`make test\` against the committed ones:"
    lappend lines ""
    lappend lines {*}[jetcor::report::quoted_files [glob -nocomplain $compare]]
    lappend lines ""
    set hand build/pulse/check/hand.txt
    if {[file isfile $hand]} {
        set result [check_dict $hand [jetcor::report::read_text $hand] {capacitor_fF charge_fC step_ps rows}]
        lappend lines "Hand calculation in the last \`make test\`: the strike of [dict get $result charge_fC] fC on a bare [dict get $result capacitor_fF] fF capacitor with no driver, at a [dict get $result step_ps] ps step, should move the node by Q/C and integrate to Q from t0:"
        lappend lines ""
        set rows [lmap row [dict get $result rows] {list [dict get $row diffusion] "[dict get $row swing_V] V" "[dict get $row expected_V] V" "[dict get $row swing_pct]%" "[dict get $row charge_fC] fC" "[dict get $row expected_fC] fC" "[dict get $row charge_pct]%"}]
        lappend lines {*}[jetcor::report::markdown_table {diffusion swing Q/C error {integrated charge} Q error} $rows]
    } else {
        lappend lines "Hand calculation: not run."
    }
    lappend lines ""
    set second build/pulse/check/second.txt
    if {[file isfile $second]} {
        set result [check_dict $second [jetcor::report::read_text $second] {cell bias net diffusion load_fF charge_fC width_ps table_width_ps error_pct amplitude_V table_amplitude_V lead_ps table_lead_ps trail_ps table_trail_ps}]
        lappend lines "Second simulation in the last \`make test\`: [dict get $result cell], [jetcor::pulse::bias_text [dict get $result bias]], [dict get $result net] struck through its [dict get $result diffusion]-diffusion, [dict get $result load_fF] fF, [dict get $result charge_fC] fC, in a fresh ngspice from a deck written apart from the session: [dict get $result width_ps] ps against the table's [dict get $result table_width_ps] ps ([dict get $result error_pct]%), amplitude [dict get $result amplitude_V] V against [dict get $result table_amplitude_V] V, leading edge [dict get $result lead_ps] ps against [dict get $result table_lead_ps] ps and trailing edge [dict get $result trail_ps] ps against [dict get $result table_trail_ps] ps."
    } else {
        lappend lines "Second simulation: not run."
    }
    lappend lines ""
    set stack build/pulse/check/stack.txt
    if {[file isfile $stack]} {
        lappend lines "Stack net struck afresh in the last \`make test\`, one entry at one load with the deck of \`make pulse\`, against the committed table:"
        lappend lines ""
        lappend lines {*}[jetcor::report::quoted_files [list $stack]]
    } else {
        lappend lines "Stack net struck afresh: not run."
    }
    lappend lines ""
    return $lines
}

# Seconds of one step of make test with the core count of its stamp
proc jetcor::pulsereport::step_line {steps step stamp} {
    if {![file isfile $steps] || ![file isfile $stamp]} {
        return "not run"
    }
    set found [jetcor::report::step_times $steps]
    if {![dict exists $found $step]} {
        return "not run"
    }
    if {![regexp {on (\d+) cores} [jetcor::report::read_text $stamp] -> cores]} {
        error "$stamp: no core count"
    }
    return "[dict get $found $step] s on $cores cores"
}

# A check's result file as a dict with the keys the report reads
proc jetcor::pulsereport::check_dict {path text keys} {
    if {[catch {dict size $text}]} {
        error "$path: not a check result"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            error "$path: no '$key'"
        }
    }
    return $text
}
