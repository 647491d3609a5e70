namespace eval jetcor::studyreport {
    # Bins of the signed error of eq (2)'s width against ngspice's, in percent
    variable edges {-50 -20 -10 -5 -2 0 2 5 10 20 50}
    # Mean error at n4 of the reference paper's Table 3, in percent
    variable paper_method_pct 6.77
    variable paper_intrinsic_pct 32.7
}

proc jetcor::studyreport::study_path {library} {
    return [file join build strike study_$library.txt]
}

# The study file of the last make test, checked for the keys the report reads
proc jetcor::studyreport::read_study {path} {
    set study [jetcor::pulsereport::check_dict $path [jetcor::report::read_text $path] {library kit corner chain designs}]
    dict for {name design} [dict get $study designs] {
        if {[catch {dict get $design rows}]} {
            error "$path: design $name has no rows"
        }
    }
    return $study
}

proc jetcor::studyreport::all_rows {study} {
    set rows {}
    dict for {name design} [dict get $study designs] {
        lappend rows {*}[dict get $design rows]
    }
    return $rows
}

proc jetcor::studyreport::percent {value} {
    return [expr {$value eq "" ? "none" : [format %.2f%% $value]}]
}

proc jetcor::studyreport::width {value} {
    return [format "%.1f ps" $value]
}

# One launching level of Table 3 with each model's mean absolute error over rows whose n4 is not
# zero in ngspice
proc jetcor::studyreport::table3_table {rows} {
    set table_rows {}
    foreach row $rows {
        lappend table_rows [list "[format %.4g [dict get $row charge_fC]] fC" [width [dict get $row n0_ps]] [width [dict get $row n4_ps]] \
            [width [dict get $row intrinsic_ps]] [percent [dict get $row intrinsic_pct]] \
            [width [dict get $row load_ps]] [percent [dict get $row load_pct]] \
            [width [dict get $row timed_ps]] [percent [dict get $row timed_pct]]]
    }
    set mean [list "mean absolute error" "" ""]
    foreach kind {intrinsic load timed} {
        set found [jetcor::study::table3_mean $rows $kind]
        lappend mean "" [percent [dict get $found mean_pct]]
    }
    set zero [dict get [jetcor::study::table3_mean $rows load] zero]
    lappend table_rows $mean
    lappend table_rows [list "rows with n4 zero in ngspice" "" $zero "" "" "" "" "" ""]
    return [jetcor::report::markdown_table {Q {PW(n0), ngspice} {PW(n4), ngspice} {PW(n4), intrinsic d} error {PW(n4), our d} error {PW(n4), edge timing} error} $table_rows]
}

# Clustered bars of the signed error of each group; a PNG not written fails
proc jetcor::studyreport::plot {png folder groups} {
    variable edges
    set stem [jetcor::histogram::plot_stem $png $folder]
    set quote {' ''}
    set labels [jetcor::histogram::bin_labels $edges %]
    set columns [dict values [dict map {name values} $groups {jetcor::histogram::counts $edges $values}]]
    set rows [jetcor::histogram::bin_rows $labels $columns]
    set channel [open $stem.dat w]
    puts $channel [join $rows \n]
    close $channel

    set script [jetcor::histogram::bars_script $png 1000 420]
    lappend script "set xlabel 'model width against ngspice, (model - ngspice) / ngspice'"
    set series {}
    set column 2
    foreach name [dict keys $groups] {
        set using [expr {$column == 2 ? "2:xtic(1)" : $column}]
        lappend series "'[string map $quote $stem.dat]' using $using title '[string map $quote $name]'"
        incr column
    }
    lappend script "plot [join $series {, }]"
    return [jetcor::histogram::draw $stem.gp $png $script]
}

# The report's section of a library: the study's histogram, the path end against the paper's
# Table 3 figures, the chain's Table 3, and the runs with their wall time
proc jetcor::studyreport::lines {library png} {
    variable edges
    variable paper_method_pct
    variable paper_intrinsic_pct
    set path [study_path $library]
    if {![file isfile $path]} {
        return [list "The eq (2) study did not run in this \`make test\`." ""]
    }
    set study [read_study $path]
    set kit [dict get $study kit]
    set corner [dict get $study corner]
    set rows [all_rows $study]
    set designs [dict keys [dict get $study designs]]

    lappend lines "From the committed strike files of \`make study\` (studies/$kit/$corner), carried by eq (2) in the last \`make test\` on the paths that \`make paths\` timed there. Each typical path of [join $designs {, }] is one ngspice session. Its strike deck is the path deck with the launching input held at a DC level, once at 0 and once at 1, and the strike on the first stage's output through the diffusion that pulls it away from its rail. Each level runs the listed charges at which the first stage's pulse table gives a width at the stage's load. It also runs the table's threshold there, the least charge written to six digits at which the lookup reads an upset, and the charges that the table adds above an onset, so that eq (2) is studied where it attenuates on every path. Each stage output is judged as the pulse tables judge a run."
    lappend lines ""
    lappend lines "Eq (2) starts from the first stage's width in its pulse table at the stage's load and charge. Each later stage's d is the fit's delay at the fastest slew column and the stage's load, for the output edge of the pulse's leading transition there. \"From ngspice's first stage\" starts eq (2) from the simulated width of the first stage instead, which leaves eq (2) alone. Zeros are counted apart: eq (2) zero where ngspice has a pulse, and the reverse."
    lappend lines ""
    set left {}
    foreach name $designs {
        set paths [expr {[dict exists $study designs $name left_out] ? [dict get $study designs $name left_out] : {}}]
        if {[llength $paths]} {
            lappend left "$name [expr {[llength $paths] == 1 ? "path" : "paths"}] [join $paths {, }]"
        }
    }
    if {[llength $left]} {
        lappend lines "Paths whose first stage's pulse table is left out of every transient analysis run no strike and have no rows below: [join $left {; }]. Their cells stand in \`signoff/pending\`."
        lappend lines ""
    }
    set clamped [tcl::mathop::+ 0 {*}[lmap row $rows {dict get $row clamped}]]
    lappend lines "The edge-timing column is the second model of the study, with no pass mark. It starts from the same first-stage width and that stage's two edge transitions, from the pulse table or from ngspice. At each later stage each edge takes the fit's delay and output transition at its own input transition and the stage's load. Eq (2) with the leading edge's d removes or shortens the pulse, and what is left moves by the trailing edge's delay less the leading edge's. $clamped edge lookups of these runs had an input transition outside the model's slew columns and took the nearest column. Eq (2) as printed stays the model of the critical charge."
    lappend lines ""

    # HISTOGRAM
    lassign [jetcor::study::summary $rows] eq2_groups eq2_zeros
    lassign [jetcor::study::summary $rows timed] timed_groups timed_zeros
    set groups [dict create {first stage} [dict get $eq2_groups {first stage}]]
    set zeros [dict create {first stage} [dict get $eq2_zeros {first stage}]]
    foreach model {{eq (2)} {edge timing}} found [list [list $eq2_groups $eq2_zeros] [list $timed_groups $timed_zeros]] {
        foreach name {{later stages} {path end}} {
            dict set groups "$name, $model" [dict get [lindex $found 0] $name]
            dict set zeros "$name, $model" [dict get [lindex $found 1] $name]
        }
    }
    lappend lines "Signed error of each model's width against ngspice's, [llength $rows] runs, both from the pulse table. The first stage is the table's width in both:"
    lappend lines ""
    lappend lines {*}[jetcor::histogram::table $edges $groups %]
    lappend lines ""
    set zero_rows {}
    foreach name [dict keys $zeros] {
        set counts [dict get $zeros $name]
        lappend zero_rows [list $name [dict get $counts predicted_zero] [dict get $counts simulated_zero] [dict get $counts both_zero]]
    }
    lappend lines {*}[jetcor::report::markdown_table {stages {model zero, ngspice not} {ngspice zero, model not} {both zero}} $zero_rows]
    lappend lines ""
    lappend lines "The histogram is drawn in \`$png\`."
    lappend lines ""
    plot $png [file join build report] $groups

    # PATH END
    set end_rows {}
    foreach name [list {*}$designs all] {
        set design_rows [expr {$name eq "all" ? $rows : [dict get $study designs $name rows]}]
        foreach {label key timed} {{from the pulse table} predicted timed {from ngspice's first stage} alone timed_alone} {
            set end [jetcor::study::end_error $design_rows $key]
            set timed_end [jetcor::study::end_error $design_rows $timed]
            lappend end_rows [list $name $label [percent [dict get $end mean_pct]] [percent [dict get $timed_end mean_pct]] \
                [dict get $end counted] [dict get $end left]]
        }
    }
    lappend lines "Mean absolute error at the path end, over runs whose simulated end is not zero (a model's zero there counts 100%). The paper's Table 3 gives [format %.2f $paper_method_pct]% for its method and [format %.1f $paper_intrinsic_pct]% with the intrinsic delay, on its 2-NAND chain."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {design {models start} {eq (2)} {edge timing} {runs counted} {runs with a zero end}} $end_rows]
    lappend lines ""

    # TABLE 3
    set chain [dict get $study chain]
    foreach key {regime table3} {
        if {![dict exists $study designs $chain $key]} {
            error "$path: no Table 3 of $chain ($key)"
        }
    }
    lappend lines "Table 3 of the paper from our runs: the 2-NAND chain ($chain, nand2_1 g0 to g4 with B at 1, each loading the next, n4 at the output port's load). PW(n4) by each model starts from ngspice's PW(n0), and the edge-timing column from n0's two edge transitions too. The intrinsic d is tau times p of the fit at no load, of n0's leading edge at every stage (the paper's reading of its reference 7). Ours is each stage's edge at its load. Rows whose n4 is zero in ngspice are counted apart, as the paper's dashes are, and each mean is over the rest."
    lappend lines ""
    set regime [dict get $study designs $chain regime]
    lappend lines "In the paper's regime, where eq (2) attenuates: nine charges a launching level, each bisected on the chain's strike deck at a time step of [dict get $regime step_ps] ps for a target PW(n0) within [dict get $regime target_pct]%. The targets are spread evenly from the narrowest pulse that n0 shows to four times the largest stage d of the chain (\`make study\`, \`[dict get $regime file]\`)."
    lappend lines ""
    foreach level {0 1} {
        set block [dict get $regime levels $level]
        lappend lines "Launching input a at $level, narrowest pulse [width [dict get $block narrowest_ps]] at [format %.4g [dict get $block onset_fC]] fC, largest stage d [width [dict get $block dmax_ps]]:"
        lappend lines ""
        lappend lines {*}[table3_table [dict get $block rows]]
        lappend lines ""
    }
    set wide 0
    set identity 0
    foreach level {0 1} {
        foreach row [dict get $study designs $chain table3 $level] {
            incr wide
            if {[dict get $row intrinsic_ps] == [dict get $row n0_ps] && [dict get $row load_ps] == [dict get $row n0_ps]} {
                incr identity
            }
        }
    }
    lappend lines "Wide pulses, the listed charges of the strike file, the regime where eq (2) returns its input. In $identity of these $wide rows it does so at every stage with both d, and the intrinsic and our d give the same PW(n4):"
    lappend lines ""
    foreach level {0 1} {
        lappend lines "Launching input a at $level:"
        lappend lines ""
        lappend lines {*}[table3_table [dict get $study designs $chain table3 $level]]
        lappend lines ""
    }

    if {[dict exists $study designs $chain first_stage]} {
        set checks [dict get $study designs $chain first_stage]
        lappend lines "Second simulation of the first stage: n0's width in the strike deck of the chain against its pulse table, a deck written apart with a plain capacitor for the load, at [dict get [lindex $checks 0] charge_fC] fC within $jetcor::study::first_bound_pct%: [join [lmap check $checks {format "a at %d, %.1f ps against %.1f ps (%+.2f%%)" [dict get $check level] [dict get $check simulated_ps] [dict get $check table_ps] [dict get $check error_pct]}] {, }]."
    } else {
        lappend lines "Second simulation of the first stage: not run, since the chain's first stage's pulse table is left out."
    }
    lappend lines ""

    # RUNS AND TIME
    set runs 0
    foreach name $designs {
        incr runs [dict get $study designs $name runs]
    }
    set fresh_runs 0
    foreach part [glob -nocomplain [file join build strike parts $library *.strike]] {
        foreach record [dict get [jetcor::study::read $part] paths] {
            foreach level {0 1} {
                incr fresh_runs [llength [dict get $record levels $level runs]]
            }
        }
    }
    lappend lines {*}[jetcor::report::markdown_table {run {strike runs of this kit} {wall time}} [list \
        [list "\`make study\`, every typical path of both kits, one session a path" $runs [jetcor::report::timing_line build/timing/study.txt]] \
        [list "\`make strikes\` in the last \`make test\`: one path a kit afresh, then every strike file carried by eq (2)" $fresh_runs [jetcor::pulsereport::step_line build/timing/steps.txt strikes build/timing/test.txt]]]]
    lappend lines ""
    set compare [file join build strike parts $library]
    set found [glob -nocomplain [file join $compare *.compare.txt]]
    lappend lines "Fresh strike runs of the last \`make test\` against the committed ones:"
    lappend lines ""
    lappend lines {*}[jetcor::report::quoted_files $found]
    lappend lines ""
    lappend lines "Table 3's row $jetcor::table3::check_target at launching level $jetcor::table3::check_level, run again at its committed charge in the last \`make test\`:"
    lappend lines ""
    lappend lines {*}[jetcor::report::quoted_files [glob -nocomplain [file join build table3 check_$library.txt]]]
    lappend lines ""
    return $lines
}
