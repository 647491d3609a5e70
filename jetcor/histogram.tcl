namespace eval jetcor::histogram {
    variable classes {
        "inverting single stage" "inv_1, inv_8"
        "stacked" "nand2_1, nor3_1, a21oi_1"
        "two-stage positive" "mux2_1 A0 and A1, xor2_1 positive_unate"
        "other sense" "xor2_1 negative_unate, mux2_1 S both senses"
    }
    variable output_edges {rise fall}
    variable table_edges {cell_rise rise cell_fall fall rise_transition rise fall_transition fall}
    variable reference_columns {cell arc timing_type table index own_ps kit_ps}
}

# CLASSES

proc jetcor::histogram::class_names {} {
    variable classes
    return [dict keys $classes]
}

proc jetcor::histogram::arc_class {type related sense} {
    if {$sense ni {positive_unate negative_unate}} {
        error "no arc class for sense '$sense' of $type from $related"
    }
    switch -glob -- $type {
        inv_* { return "inverting single stage" }
        nand2_* - nor3_* - a21oi_* { return "stacked" }
        mux2_* {
            if {$related eq "S"} {
                return "other sense"
            }
            if {$related in {A0 A1} && $sense eq "positive_unate"} {
                return "two-stage positive"
            }
        }
        xor2_* {
            if {$related in {A B}} {
                return [expr {$sense eq "positive_unate" ? "two-stage positive" : "other sense"}]
            }
        }
    }
    error "no arc class for $type from $related, $sense"
}

# BINS

proc jetcor::histogram::median {values} {
    if {![llength $values]} {
        error "median of nothing"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

proc jetcor::histogram::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc jetcor::histogram::check_edges {edges} {
    if {[llength $edges] < 2} {
        error "histogram needs at least two bin edges, got '$edges'"
    }
    foreach edge $edges {
        if {![finite $edge]} {
            error "bin edge '$edge' is not a number"
        }
    }
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        if {$high <= $low} {
            error "bin edges must rise strictly, '$low' is followed by '$high'"
        }
    }
}

# Counts below the first edge, in each bin, and from the last edge on. A bin holds its lower
# edge, so a value on the last edge is an overflow.
proc jetcor::histogram::counts {edges values} {
    check_edges $edges
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        if {![finite $value]} {
            error "histogram value '$value' is not a number"
        }
        set bin 0
        foreach edge $edges {
            if {$value < $edge} {
                break
            }
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc jetcor::histogram::bin_labels {edges {unit %}} {
    check_edges $edges
    set labels [list "below [lindex $edges 0]$unit"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "\[$low$unit, $high$unit)"
    }
    lappend labels "[lindex $edges end]$unit and above"
    return $labels
}

proc jetcor::histogram::error_pct {ours reference} {
    if {![finite $ours] || ![finite $reference]} {
        error "error of '$ours' against '$reference': not numbers"
    }
    if {$reference == 0} {
        error "error of $ours against a reference of 0"
    }
    return [expr {100.0 * ($ours - $reference) / abs($reference)}]
}

# Signed error as a share of the bound of 5% or 2 ps, so that a miss lies beyond 1 or -1
proc jetcor::histogram::share {ours reference} {
    error_pct $ours $reference
    return [expr {($ours - $reference) / [jetcor::grid::bound $reference]}]
}

# Error values of records by arc class and output edge, every class and edge present
proc jetcor::histogram::groups {records {key error_pct}} {
    variable output_edges
    set groups {}
    foreach class [class_names] {
        foreach edge $output_edges {
            dict set groups "$class, $edge" {}
        }
    }
    foreach record $records {
        set group "[dict get $record class], [dict get $record edge]"
        if {![dict exists $groups $group]} {
            error "record of unknown class and edge '$group'"
        }
        dict lappend groups $group [dict get $record $key]
    }
    return $groups
}

# Markdown lines of the counts, one row per bin and one column per group
proc jetcor::histogram::table {edges groups {unit %}} {
    set counts [dict map {name values} $groups {counts $edges $values}]
    lappend lines "| error | [join [dict keys $groups] { | }] |"
    lappend lines "|[string repeat ---| [expr {[dict size $groups] + 1}]]"
    set bin 0
    foreach label [bin_labels $edges $unit] {
        lappend lines "| $label | [join [lmap name [dict keys $groups] {lindex [dict get $counts $name] $bin}] { | }] |"
        incr bin
    }
    lappend lines "| total | [join [lmap name [dict keys $groups] {llength [dict get $groups $name]}] { | }] |"
    return $lines
}

# OUR LIBERTY

# Senses of the timing groups of each cell, output, related pin and condition, in file order
proc jetcor::histogram::liberty_senses {path} {
    set text [jetcor::libhead::strip_comments $path [jetcor::read_text $path "Liberty file"]]
    jetcor::libhead::check_braces $path $text
    set library [jetcor::libhead::parse_library $path $text 0]
    set senses {}
    foreach cell [jetcor::libhead::find [lindex $library 3] group cell] {
        set name [lindex $cell 2 0]
        foreach pin [jetcor::libhead::find [lindex $cell 3] group pin] {
            set output [lindex $pin 2 0]
            foreach timing [jetcor::libhead::find [lindex $pin 3] group timing] {
                set where "cell $name pin $output, timing group of line [lindex $timing 4]"
                set body [lindex $timing 3]
                set related [lindex [jetcor::libhead::only $path $body attribute related_pin $where] 2]
                set sense [lindex [jetcor::libhead::only $path $body attribute timing_sense $where] 2]
                set when [lindex [jetcor::libhead::find $body attribute when] 0 2]
                dict lappend senses [list $name $output $related $when] $sense
            }
        }
    }
    return $senses
}

# (A) OUR TABLES AGAINST THE KIT'S

# Rows of signoff's reference tables with the timing group each belongs to. A pin with a group
# of each sense has each point twice, and the k-th time it appears belongs to the pin's k-th
# timing group in our Liberty.
proc jetcor::histogram::reference_rows {path kit senses} {
    variable reference_columns
    variable table_edges
    set seen {}
    set rows {}
    foreach {line fields} [jetcor::read_csv $path $reference_columns "reference table of signoff (run the corner decision first)"] {
        lassign $fields cell arc type table index own kit_value
        set where "$path line $line"
        if {![finite $own] || ![finite $kit_value] || $kit_value == 0} {
            error "$where: own_ps '$own' and kit_ps '$kit_value' are not two numbers with a kit value other than 0"
        }
        if {![dict exists $table_edges $table]} {
            error "$where: unknown table '$table'"
        }
        if {![regexp {^([^-@]+)-([^-@]+)(?:@(.+))?$} $arc -> related output when]} {
            error "$where: cannot read arc '$arc'"
        }
        if {[catch {jetcor::kit::cell_type $kit $cell} cell_type]} {
            error "$where: $cell_type"
        }
        set group [list $cell $output $related $when]
        set occurrence [list $cell $arc $table $index]
        dict incr seen $occurrence
        set order [dict get $seen $occurrence]
        if {![dict exists $senses $group] || $order > [llength [dict get $senses $group]]} {
            error "$where: our Liberty has no timing group number $order of $cell from $related to $output[expr {$when eq "" ? "" : " when $when"}]"
        }
        set sense [lindex [dict get $senses $group] $order-1]
        if {[catch {arc_class $cell_type $related $sense} class]} {
            error "$where: $class"
        }
        lappend rows [dict create line $line cell $cell type $cell_type related $related output $output \
            when $when sense $sense class $class table $table edge [dict get $table_edges $table] \
            index $index own_ps $own kit_ps $kit_value]
    }
    if {![llength $rows]} {
        error "$path has no row"
    }
    return $rows
}

# Records of signoff's reference tables, our tables against the kit's
proc jetcor::histogram::reference_errors {path kit senses} {
    set records {}
    foreach row [reference_rows $path $kit $senses] {
        lappend records [dict create class [dict get $row class] edge [dict get $row edge] table [dict get $row table] \
            error_pct [error_pct [dict get $row own_ps] [dict get $row kit_ps]]]
    }
    return $records
}

# (B) HELD-OUT POINTS

# Records of a model's held-out results against its table or playback, slowest states included
proc jetcor::histogram::heldout_errors {model source} {
    set type [dict get $model type]
    set records {}
    foreach result [jetcor::heldout::check $model $source] {
        set class [arc_class $type [dict get $result related] [dict get $result sense]]
        lappend records [dict merge $result [dict create class $class cell $type corner [dict get $model corner] \
            share [share [dict get $result table_ps] [dict get $result ngspice_ps]]]]
    }
    return $records
}

# (C) SIGNOFF'S ARCS ITEMS

# Records of signoff's delay and slew items, each against its slowest run, with the count of
# distinct runs under the pin's side states
proc jetcor::histogram::signoff_errors {path kit} {
    package require json
    set report [json::json2dict [jetcor::read_text $path "signoff report (run make test first)"]]
    if {![dict exists $report checks arcs items]} {
        error "$path: signoff's report has no arcs items (run make test first)"
    }
    set records {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item name]} {
            error "$path: arcs item without a name"
        }
        set name [dict get $item name]
        lassign [split $name /] cell corner kind arc edge
        if {$kind eq "capacitance"} {
            continue
        }
        if {$kind ni {delay slew}} {
            error "$path: arcs item '$name' of unknown kind '$kind'"
        }
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            error "$path: $kind item '$name' has no table_ps or ngspice_ps"
        }
        if {$edge ni {rise fall}} {
            error "$path: arcs item '$name' has no output edge"
        }
        if {![regexp {^([^-@~]+)-([^-@~]+)(?:~(pos|neg))?(?:@(.+))?$} $arc -> related output suffix when]} {
            error "$path: cannot read the arc of item '$name'"
        }
        if {[catch {jetcor::kit::cell_type $kit $cell} type]} {
            error "$path: item '$name': $type"
        }
        set senses {}
        foreach candidate [jetcor::cells::arcs $type] {
            if {[dict get $candidate related] eq $related && [dict get $candidate sense] ni $senses} {
                lappend senses [dict get $candidate sense]
            }
        }
        if {$output ne [dict get [jetcor::cells::get $type] output] || ![llength $senses]} {
            error "$path: item '$name' names no arc of $type"
        }
        if {$suffix ne ""} {
            set sense [dict get {pos positive_unate neg negative_unate} $suffix]
            if {$sense ni $senses} {
                error "$path: item '$name' names no arc of $type"
            }
        } elseif {[llength $senses] == 1} {
            set sense [lindex $senses 0]
        } else {
            error "$path: item '$name' gives no sense, and $type from $related has [llength $senses]"
        }
        set runs [dict get $item ngspice_ps]
        foreach run $runs {
            if {![finite $run]} {
                error "$path: item '$name' has an ngspice run of '$run'"
            }
        }
        set simulated [tcl::mathfunc::max {*}$runs]
        set table [dict get $item table_ps]
        lappend records [dict create name $name corner $corner kind $kind class [arc_class $type $related $sense] \
            edge $edge table_ps $table ngspice_ps $simulated states [llength [lsort -unique -real $runs]] \
            error_pct [error_pct $table $simulated] share [share $table $simulated]]
    }
    return $records
}

# DRAWING

# The stem of a plot's data and script files in a folder; no gnuplot on PATH fails
proc jetcor::histogram::plot_stem {png folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, and $png needs it (Debian package gnuplot-nox)"
    }
    file mkdir $folder
    return [file join $folder [file rootname [file tail $png]]]
}

# Data rows of clustered bars: each bin's label and its count in each column, tab separated
proc jetcor::histogram::bin_rows {labels columns} {
    set rows {}
    set bin 0
    foreach label $labels {
        lappend rows [join [list $label {*}[lmap column $columns {lindex $column $bin}]] \t]
        incr bin
    }
    return $rows
}

# One PNG of clustered bars, a panel per histogram and output edge and a series per arc class.
# Panels are given as title, bin edges, groups as groups returns them, unit and axis label.
proc jetcor::histogram::plot {png folder panels} {
    variable output_edges
    set stem [plot_stem $png $folder]
    set classes [class_names]
    set quote {' ''}

    # one block of the data file per panel and edge
    set blocks {}
    set titles {}
    set axes {}
    foreach {title edges groups unit axis} $panels {
        set labels [bin_labels $edges $unit]
        foreach edge $output_edges {
            set columns [lmap class $classes {counts $edges [dict get $groups "$class, $edge"]}]
            lappend blocks [join [bin_rows $labels $columns] \n]
            lappend titles [string map $quote "$title, output $edge"]
            lappend axes [string map $quote $axis]
        }
    }
    set channel [open $stem.dat w]
    puts $channel [join $blocks \n\n\n]
    close $channel

    set rows [expr {[llength $panels] / 5}]
    set script [bars_script $png 1600 [expr {420 * $rows}]]
    lappend script "set multiplot layout $rows,2"
    set block 0
    foreach title $titles axis $axes {
        lappend script "set title '$title'"
        lappend script "set xlabel '$axis'"
        set series {}
        set column 2
        foreach class $classes {
            set using [expr {$column == 2 ? "2:xtic(1)" : $column}]
            lappend series "'[string map $quote $stem.dat]' index $block using $using title '$class'"
            incr column
        }
        lappend script "plot [join $series {, }]"
        incr block
    }
    lappend script "unset multiplot"
    return [draw $stem.gp $png $script]
}

# First lines of a gnuplot script of clustered count bars from a tab-separated file
proc jetcor::histogram::bars_script {png width height} {
    lappend script "set terminal pngcairo noenhanced size $width,$height font ',10'"
    lappend script "set output '[string map {' ''} $png]'"
    lappend script "set datafile separator tab"
    lappend script "set style data histograms"
    lappend script "set style histogram clustered gap 1"
    lappend script "set style fill solid 0.8 border -1"
    lappend script "set key top left"
    lappend script "set xtics rotate by 30 right scale 0"
    lappend script "set ylabel 'count'"
    lappend script "set yrange \[0:*\]"
    return $script
}

# Run a gnuplot script that writes one PNG; a PNG not written fails
proc jetcor::histogram::draw {path png script} {
    set channel [open $path w]
    puts $channel [join $script \n]
    close $channel
    file delete $png
    if {[catch {exec gnuplot $path 2>@1} output]} {
        error "gnuplot failed on $path: $output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png from $path"
    }
    return $png
}
