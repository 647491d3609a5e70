namespace eval jetcor::qcritreport {}

proc jetcor::qcritreport::summary_path {library} {
    return [file join build qcrit summary_$library.txt]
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

# The model's figure against the bisection's, in percent, or none
proc jetcor::qcritreport::model_error {model qcrit} {
    if {$model eq ""} {
        return "none"
    }
    return [format %+.1f%% [expr {100.0 * ($model - $qcrit) / $qcrit}]]
}

# Whether a critical charge lies above the listed charge below the model's figure and at most
# at the figure, the interval that the charge list leaves the model
proc jetcor::qcritreport::within_model {model qcrit} {
    if {$model eq ""} {
        return 0
    }
    set below 0.0
    foreach listed $jetcor::strike::charges_fC {
        if {$listed < $model && $listed > $below} {
            set below $listed
        }
    }
    return [expr {$qcrit > $below && $qcrit <= $model}]
}

# The report's section of a library: each path at both launching levels with its direct runs and
# the model's figure, the anchor, and the wall time
proc jetcor::qcritreport::lines {library} {
    set path [summary_path $library]
    if {![file isfile $path]} {
        return [list "The critical charges did not run in this \`make test\`." ""]
    }
    set summary [jetcor::pulsereport::check_dict $path [jetcor::report::read_text $path] {library designs anchor least records}]
    set anchor [jetcor::pulsereport::check_dict $path [dict get $summary anchor] {kit corner vdd capacitor_fF step_ps rows}]
    set records [dict get $summary records]

    lappend lines "Each typical path of [join [dict get $summary designs] { and }] has one bisection session. Its deck is the strike deck of the path: the launching input held at 0 and then at 1, each with its own resting levels, and the strike on the first stage's output through the diffusion that pulls it off its rail. Each level's bisection runs on log Q from $jetcor::qcrit::bottom_fC fC to [format %g $jetcor::qcrit::top_fC] fC. Both ends run first and only the top may cross, then $jetcor::qcrit::steps steps leave a bracket of [format %.2f [expr {(pow($jetcor::qcrit::top_fC / $jetcor::qcrit::bottom_fC, 1.0 / (1 << $jetcor::qcrit::steps)) - 1) * 100}]]%, and the bracket's top is the level's critical charge. A run ends at the path end's first time point past VDD/2, and a run that does not cross runs its whole window, again with a longer one while an output is off its rail. The path's critical charge is the smaller level's."
    lappend lines ""
    lappend lines "The direct runs of a path are a fresh ngspice process on a deck that its own writer builds, with its own conversion from fC to coulombs. At each level they strike the critical charge less and more the margin, [format %g $jetcor::direct::margin_pct]% or [format %g $jetcor::direct::margin_fC] fC whichever is larger. The lower must not cross and the higher must, and the strike current integrated from t0 to the window's end must equal the requested charge within [format %g $jetcor::direct::charge_pct]%. The model's figure is the least listed charge of the first stage's pulse table at which eq (2) carries a width to the path's end, so it moves in the steps of the charge list ([join [lsort -real $jetcor::strike::charges_fC] {, }] fC)."
    lappend lines ""

    # PATHS
    set rows {}
    set within 0
    set bisection_s 0.0
    set direct_s 0.0
    foreach record $records {
        set stages [dict get $record stages]
        set first [lindex $stages 0]
        set row [list "[dict get $record design] [dict get $record path]" "[dict get $record from] to [dict get $record to]" [llength $stages] \
            "[dict get $first type] [dict get $first from_pin]"]
        foreach level {0 1} {
            set block [dict get $record levels $level]
            lappend row [charge [dict get $block qcrit_fC]] [direct_text $block]
        }
        lappend row "**[charge [dict get $record qcrit_fC]]** at [dict get $record level]" [charge [dict get $record model_fC]] \
            [model_error [dict get $record model_fC] [dict get $record qcrit_fC]]
        lappend rows $row
        incr within [within_model [dict get $record model_fC] [dict get $record qcrit_fC]]
        set bisection_s [expr {$bisection_s + [dict get $record bisection_s]}]
        set direct_s [expr {$direct_s + [dict get $record direct_s]}]
    }
    lappend lines {*}[jetcor::report::markdown_table {path {from, to} stages {first stage} {Qcrit, input at 0} {direct runs at 0} \
        {Qcrit, input at 1} {direct runs at 1} {path's Qcrit} {model} {model error}} $rows]
    lappend lines ""
    lassign [dict get $summary least] least value
    lappend lines "The least critical charge of the kit's paths is [charge $value], on $least. On $within of [llength $records] paths the critical charge lies between the model's figure and the listed charge below it."
    lappend lines ""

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
        [list "every path's bisection and direct runs in \`make qcrit\` of the last \`make test\`, both kits" [jetcor::report::timing_line build/timing/qcrit.txt]] \
        [list "the whole \`make qcrit\` step with the anchors and summaries" [jetcor::pulsereport::step_line build/timing/steps.txt qcrit build/timing/test.txt]] \
        [list "this kit's bisection sessions, one core each, summed" [format "%.0f s" $bisection_s]] \
        [list "this kit's direct processes, one core each, summed" [format "%.0f s" $direct_s]]]]
    lappend lines ""
    return $lines
}
