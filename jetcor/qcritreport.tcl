namespace eval jetcor::qcritreport {
    # No pass mark: we expect the model within this of ngspice, and name every level past it
    variable expected_pct 5.0
}

proc jetcor::qcritreport::summary_path {library} {
    return [file join build qcrit summary_$library.txt]
}

proc jetcor::qcritreport::compare_path {library} {
    return [file join build qcrit compare_$library.txt]
}

proc jetcor::qcritreport::charge {value} {
    return [expr {$value eq "" ? "none" : [format "%.4g fC" $value]}]
}

# Both direct runs of a level as one verdict with their charges
proc jetcor::qcritreport::direct_text {block} {
    set parts {}
    foreach side {lower higher} {
        if {![dict exists $block direct $side]} {
            lappend parts "$side not run"
            continue
        }
        set run [dict get $block direct $side]
        lappend parts [format "%.4g %s" [dict get $run charge_fC] [expr {[dict get $run crossed] ? "crosses" : "holds"}]]
    }
    return "[join $parts {, }]: [expr {[llength [dict get $block failures]] ? "missed" : "held"}]"
}

proc jetcor::qcritreport::error_text {error_pct} {
    return [expr {$error_pct eq "" ? "none" : [format %+.2f%% $error_pct]}]
}

# Whether a level's model lies past the expected share of ngspice's figure; no figure is past it
proc jetcor::qcritreport::past {error_pct} {
    variable expected_pct
    return [expr {$error_pct eq "" || abs($error_pct) > $expected_pct}]
}

# What sets a level's model figure, from where eq (2) loses the pulse just below it
proc jetcor::qcritreport::cause {stages block} {
    set limit [dict get $block model_limit]
    if {[dict exists $limit left_out]} {
        return "no figure: [dict get $limit left_out]"
    }
    set stage [dict get $limit stage]
    set onset [dict get $limit onset_fC]
    set onset_text [expr {$onset eq "" ? "no onset in the table" : "onset [format %.4g $onset] fC"}]
    set name "stage $stage ([dict get [lindex $stages $stage-1] type])"
    if {[dict get $block model_fC] eq ""} {
        if {$stage == 1} {
            return "the first stage's table gives no pulse at its load up to its largest charge"
        }
        if {[dict get $limit delay_ps] eq ""} {
            return "$name masks the pulse"
        }
        return "eq (2) removes the pulse at $name even at the table's largest charge: [dict get $limit cut_ps] ps against d = [dict get $limit delay_ps] ps"
    }
    if {$stage == 1} {
        return "the first stage's onset at its load sets the figure: eq (2) carries its [dict get $limit first_ps] ps pulse there to the end"
    }
    if {[dict get $limit delay_ps] eq ""} {
        return "$name masks the pulse below the figure"
    }
    return "the first stage's pulse is narrower than eq (2)'s cut-off at its $onset_text: below the figure the pulse dies at $name, d = [dict get $limit delay_ps] ps, and at the figure the first stage gives [dict get $limit first_ps] ps"
}

# The report's section of a library: each path at both launching levels with its direct runs,
# the model's figure against ngspice's with its error and the levels past the expected share, the
# anchor, and the wall time
proc jetcor::qcritreport::lines {library} {
    variable expected_pct
    set path [summary_path $library]
    if {![file isfile $path]} {
        return [list "The critical charges did not run in this \`make test\`." ""]
    }
    set summary [jetcor::pulsereport::check_dict $path [jetcor::report::read_text $path] {library designs anchor least records}]
    set anchor [jetcor::pulsereport::check_dict $path [dict get $summary anchor] {kit corner vdd capacitor_fF step_ps rows}]
    set records {}
    foreach record [dict get $summary records] {
        lappend records [jetcor::qcrit::check $path $record]
    }
    set charges [lsort -real $jetcor::strike::charges_fC]
    set span [expr {[lindex $charges end] / double([lindex $charges 0])}]

    set bisected [lmap record $records {
        if {[dict get $record source] ne "bisection"} continue
        string cat [dict get $record design] " " [dict get $record path]
    }]
    set held [expr {[llength $records] - [llength $bisected]}]
    lappend lines "\`make qcrit\` bisects every typical path of [join [dict get $summary designs] { and }] and commits each design's critical charges with the path they were found on, stage by stage (\`studies/[dict get $anchor kit]/[dict get $anchor corner]/DESIGN.qcrit\`). \`make test\` bisects one path of the kit afresh and holds its charges to the committed ones within the last step's bracket, and holds every other path's committed charges by their direct runs alone. A committed path that is no longer the path \`make paths\` timed, in its ends, cells, pins, side states or loads, fails the step. In the run reported here [llength $bisected] of [llength $records] paths ran their bisection ([expr {[llength $bisected] ? [join $bisected {, }] : "none"}]) and $held stood at their committed charges."
    lappend lines ""
    set compare [compare_path $library]
    if {[llength $bisected] && $held && [file isfile $compare]} {
        set found [jetcor::pulsereport::check_dict $compare [jetcor::report::read_text $compare] {design path bound_pct rows}]
        set parts [lmap row [dict get $found rows] {
            format "%.6g fC against %.6g fC at level %s (%+.3f%%)" [dict get $row fresh_fC] [dict get $row committed_fC] [dict get $row level] [dict get $row error_pct]
        }]
        lappend lines "[dict get $found design] path [dict get $found path] bisected afresh gives [join $parts { and }], within the bound of [format %.2f [dict get $found bound_pct]]%."
        lappend lines ""
    }
    lappend lines "A path's bisection is one session. Its deck is the strike deck of the path: the launching input held at 0 and then at 1, each with its own resting levels, and the strike on the first stage's output through the diffusion that pulls it off its rail. Each level's bisection runs on log Q from $jetcor::qcrit::bottom_fC fC to [format %g $jetcor::qcrit::top_fC] fC. Both ends run first and only the top may cross, then $jetcor::qcrit::steps steps leave a bracket of [format %.2f [expr {(pow($jetcor::qcrit::top_fC / $jetcor::qcrit::bottom_fC, 1.0 / (1 << $jetcor::qcrit::steps)) - 1) * 100}]]%, and the bracket's top is the level's critical charge. A run ends at the path end's first time point past VDD/2, and a run that does not cross runs its whole window, again with a longer one while an output is off its rail. The path's critical charge is the smaller level's."
    lappend lines ""
    lappend lines "The direct runs of a path are a fresh ngspice process on a deck that its own writer builds, with its own conversion from fC to coulombs. At each level they strike the critical charge less and more the margin, [format %g $jetcor::direct::margin_pct]% or [format %g $jetcor::direct::margin_fC] fC whichever is larger. The lower must not cross and the higher must, and the strike current integrated from t0 to the window's end must equal the requested charge within [format %g $jetcor::direct::charge_pct]%."
    lappend lines ""
    lappend lines "The model's figure at each level is bisected on log Q over the first stage's pulse table, from its least listed charge [format %g [lindex $charges 0]] fC to its largest [format %g [lindex $charges end]] fC. Each step reads the table's lookup at the first stage's load and carries that width down the path by eq (2), and the level's figure is the least charge whose pulse reaches the path's end. $jetcor::qcrit::model_steps steps leave a bracket of [format %.3f [expr {(pow($span, 1.0 / (1 << $jetcor::qcrit::model_steps)) - 1) * 100}]]%. A first stage whose table misses its held-out points gives its path no figure, and a lookup that fails fails the path. The model's figure carries no pass mark. We expect it within [format %g $expected_pct]% of ngspice's and list every level past that."
    lappend lines ""

    # PATHS
    set rows {}
    set model_rows {}
    set past_rows {}
    set within 0
    set bisection_s 0.0
    set direct_s 0.0
    set sessions 0
    foreach record $records {
        set stages [dict get $record stages]
        set first [lindex $stages 0]
        set name "[dict get $record design] [dict get $record path]"
        if {[dict get $record source] eq "bisection" && $held} {
            append name " (bisected)"
        }
        set row [list $name "[dict get $record from] to [dict get $record to]" [llength $stages] \
            "[dict get $first type] [dict get $first from_pin]"]
        set model_row [list $name]
        foreach level {0 1} {
            set block [dict get $record levels $level]
            lappend row [charge [dict get $block qcrit_fC]] [direct_text $block]
            lappend model_row [charge [dict get $block qcrit_fC]] [charge [dict get $block model_fC]] [error_text [dict get $block model_error_pct]]
            if {[past [dict get $block model_error_pct]]} {
                lappend past_rows [list $name $level [charge [dict get $block qcrit_fC]] [charge [dict get $block model_fC]] \
                    [error_text [dict get $block model_error_pct]] [cause $stages $block]]
            }
        }
        lappend row "**[charge [dict get $record qcrit_fC]]** at [dict get $record level]"
        lappend model_row [charge [dict get $record qcrit_fC]] [charge [dict get $record model_fC]] [error_text [dict get $record model_error_pct]]
        lappend rows $row
        lappend model_rows $model_row
        incr within [expr {![past [dict get $record model_error_pct]]}]
        if {[dict get $record source] eq "bisection"} {
            set bisection_s [expr {$bisection_s + [dict get $record bisection_s]}]
            incr sessions
        }
        set direct_s [expr {$direct_s + [dict get $record direct_s]}]
    }
    lappend lines {*}[jetcor::report::markdown_table {path {from, to} stages {first stage} {Qcrit, input at 0} {direct runs at 0} \
        {Qcrit, input at 1} {direct runs at 1} {path's Qcrit}} $rows]
    lappend lines ""
    lassign [dict get $summary least] least value
    lappend lines "The least critical charge of the kit's paths is [charge $value], on $least."
    lappend lines ""

    # MODEL
    lappend lines {*}[jetcor::report::markdown_table {path {ngspice at 0} {model at 0} {error at 0} {ngspice at 1} {model at 1} {error at 1} \
        {path's ngspice} {path's model} {path's error}} $model_rows]
    lappend lines ""
    lappend lines "The path's model figure lies within [format %g $expected_pct]% of ngspice's on $within of [llength $records] paths. [expr {[llength $past_rows] ? "[llength $past_rows] levels lie past it or have no figure. The cause column gives what sets the model's figure, from where eq (2) loses the pulse just below it, and not why ngspice differs." : "Every level lies within it."}]"
    lappend lines ""
    if {[llength $past_rows]} {
        lappend lines {*}[jetcor::report::markdown_table {path level ngspice model error cause} $past_rows]
        lappend lines ""
    }

    # ANCHOR
    set anchor_rows {}
    foreach row [dict get $anchor rows] {
        lappend anchor_rows [list [dict get $row level] [dict get $row diffusion] [charge [dict get $row qcrit_fC]] \
            [charge [dict get $row expected_fC]] [format %+.3f%% [dict get $row error_pct]]]
    }
    lappend lines "Anchor: a bare [format %g [dict get $anchor capacitor_fF]] fF capacitor with no driver at [dict get $anchor vdd] V through the same bisection at a [format %g [dict get $anchor step_ps]] ps step, the largest of any strike deck, against C VDD/2 within $jetcor::qcrit::anchor_pct%."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {level diffusion {critical charge} {C VDD/2} error} $anchor_rows]
    lappend lines ""

    # TIME
    lappend lines {*}[jetcor::report::markdown_table {run {wall time}} [list \
        [list "every path bisected and held in the last \`make qcrit\`, both kits" [jetcor::report::timing_line build/timing/qcrit.txt]] \
        [list "the paths' sessions of \`make qcrit-check\` in the last \`make test\`, both kits" [jetcor::report::timing_line build/timing/qcrit_check.txt]] \
        [list "the whole \`make qcrit-check\` step with the comparisons, anchors and summaries" [jetcor::pulsereport::step_line build/timing/steps.txt qcrit-check build/timing/test.txt]] \
        [list "this kit's bisection sessions ($sessions), one core each, summed" [format "%.0f s" $bisection_s]] \
        [list "this kit's direct processes ([llength $records]), one core each, summed" [format "%.0f s" $direct_s]]]]
    lappend lines ""
    return $lines
}
