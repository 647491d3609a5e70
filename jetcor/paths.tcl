namespace eval jetcor::paths {
    variable edges {^ rise v fall}

    # Units the path report must be written in, as report_units prints them
    variable report_units {time 1ps capacitance 1fF}

    # Lines of the required-time half of a path, after its data arrival time
    variable required_lines {
        {clock \S+ \((rise|fall) edge\)}
        {clock network delay \((ideal|propagated)\)}
        {clock reconvergence pessimism}
        {output external delay}
        {data required time}
        {data arrival time}
    }
}

proc jetcor::paths::number {word context} {
    if {![string is double -strict $word]} {
        error "$context: '$word' is not a number"
    }
    return $word
}

# PATH REPORT

# Columns of the report_checks header, each as its name and the offset of its last character
proc jetcor::paths::columns {line} {
    set columns {}
    foreach name {Cap Slew Delay Time} {
        if {![regexp -indices "\\m$name\\M" $line place]} {
            continue
        }
        lappend columns $name [lindex $place 1]
    }
    if {![dict exists $columns Time] || ![dict exists $columns Delay] || [string first Description $line] < 0} {
        error "path report header '$line' has no Delay, Time and Description columns"
    }
    return $columns
}

# One row of a path as its numbers by column, its edge and its description. Numbers stand
# right-aligned under their column names, so a number that ends anywhere else is an unparsed row.
proc jetcor::paths::row {line columns context} {
    set values {}
    set rest $line
    set offset 0
    while {[regexp -indices {^\s*(-?[0-9]+\.[0-9]+)} $rest match word]} {
        set last [expr {$offset + [lindex $word 1]}]
        set text [string range $line [expr {$offset + [lindex $word 0]}] $last]
        set column ""
        dict for {name end} $columns {
            if {$end == $last} {
                set column $name
            }
        }
        if {$column eq "" || [dict exists $values $column]} {
            error "$context: cannot place '$text' under a column in '$line'"
        }
        dict set values $column $text
        set offset [expr {$last + 1}]
        set rest [string range $line $offset end]
    }
    set edge ""
    if {[regexp {^\s*([v^])\s+(.*)$} $rest -> mark description]} {
        set edge [dict get $jetcor::paths::edges $mark]
    } else {
        set description [string trim $rest]
    }
    return [dict create values $values edge $edge description [string trim $description]]
}

proc jetcor::paths::value {row column context} {
    if {![dict exists $row values $column]} {
        error "$context: the row has no $column value"
    }
    return [dict get $row values $column]
}

# Paths of a report_checks -format full report with the input_pin, slew and capacitance fields,
# in ps and fF. Each stage joins a cell's input pin row to its output pin row.
proc jetcor::paths::parse_report {text} {
    variable report_units
    variable required_lines

    set paths {}
    set units {}
    set state outside
    set number 0
    foreach line [split $text \n] {
        incr number
        set context "path report line $number"
        set trimmed [string trim $line]

        switch -- $state {
            outside {
                if {$trimmed eq ""} {
                    continue
                }
                if {[regexp {^(time|capacitance|resistance|voltage|current|power|distance) (\S+)$} $trimmed -> measure unit]} {
                    dict set units $measure $unit
                    continue
                }
                if {![regexp {^Startpoint: (\S+)} $trimmed -> startpoint]} {
                    error "$context: unparsed line '$trimmed'"
                }
                dict for {measure unit} $report_units {
                    if {![dict exists $units $measure] || [dict get $units $measure] ne $unit} {
                        error "$context: the report must give its $measure unit as $unit, ahead of the first path"
                    }
                }
                set path [dict create startpoint $startpoint endpoint "" arrival_ps "" stages {}]
                set pending ""
                set state header
            }
            header {
                if {[regexp {^Endpoint: (\S+)} $trimmed -> endpoint]} {
                    dict set path endpoint $endpoint
                } elseif {[regexp {^Path (Group|Type): } $trimmed] || $trimmed eq ""} {
                    continue
                } elseif {[string match *Description $trimmed]} {
                    set columns [columns $line]
                } elseif {[regexp {^-+$} $trimmed] && [info exists columns]} {
                    if {[dict get $path endpoint] eq ""} {
                        error "$context: path from [dict get $path startpoint] has no endpoint"
                    }
                    set state arrival
                } else {
                    error "$context: unparsed line '$trimmed'"
                }
            }
            arrival {
                set row [row $line $columns $context]
                set description [dict get $row description]
                set edge [dict get $row edge]
                if {$description eq "data arrival time"} {
                    if {$pending ne ""} {
                        error "$context: input pin row [dict get $pending instance]/[dict get $pending from_pin] has no output pin row"
                    }
                    if {![dict exists $path end_edge]} {
                        error "$context: path to [dict get $path endpoint] reaches no output port row"
                    }
                    dict set path arrival_ps [number [value $row Time $context] $context]
                    set state required
                } elseif {[regexp {^clock \S+ \((rise|fall) edge\)$} $description]
                          || [regexp {^clock network delay } $description]
                          || $description eq "input external delay"} {
                    continue
                } elseif {[regexp {^(\S+) \(in\)$} $description -> port]} {
                    dict set path start_edge $edge
                } elseif {[regexp {^(\S+) \(out\)$} $description -> port]} {
                    dict set path end_edge $edge
                } elseif {[regexp {^(\S+)/([^/\s]+) \((\S+)\)$} $description -> instance pin cell]} {
                    if {$edge eq ""} {
                        error "$context: pin row '$description' has no edge"
                    }
                    if {![dict exists $row values Cap]} {
                        if {$pending ne ""} {
                            error "$context: input pin row [dict get $pending instance]/[dict get $pending from_pin] has no output pin row"
                        }
                        set pending [dict create instance $instance cell $cell from_pin $pin in_edge $edge \
                            in_slew_ps [number [value $row Slew $context] $context]]
                        continue
                    }
                    if {$pending eq "" || [dict get $pending instance] ne $instance} {
                        error "$context: output pin row $instance/$pin has no input pin row of $instance before it"
                    }
                    set stage [dict create \
                        instance $instance \
                        cell $cell \
                        from_pin [dict get $pending from_pin] \
                        to_pin $pin \
                        in_edge [dict get $pending in_edge] \
                        out_edge $edge \
                        delay_ps [number [value $row Delay $context] $context] \
                        slew_ps [number [value $row Slew $context] $context] \
                        load_fF [number [value $row Cap $context] $context] \
                        in_slew_ps [dict get $pending in_slew_ps]]
                    dict lappend path stages $stage
                    set pending ""
                } else {
                    error "$context: unparsed line '$trimmed'"
                }
            }
            required {
                if {[regexp {^-?[0-9.]+\s+slack \((MET|VIOLATED)\)$} $trimmed]} {
                    lappend paths $path
                    unset columns
                    set state outside
                    continue
                }
                if {$trimmed eq "" || [regexp {^-+$} $trimmed]} {
                    continue
                }
                # clock period figures here may outgrow their columns, so only the words count
                regexp {^[-0-9.\s]*(?:[v^]\s+)?(.*)$} $trimmed -> description
                set known 0
                foreach pattern $required_lines {
                    if {[regexp "^$pattern\$" $description]} {
                        set known 1
                    }
                }
                if {!$known} {
                    error "$context: unparsed line '$trimmed'"
                }
            }
        }
    }

    if {$state ne "outside"} {
        if {$state in {header arrival}} {
            error "path report ends inside the path from [dict get $path startpoint] before its data arrival time"
        }
        error "path report ends inside the path from [dict get $path startpoint] before its slack"
    }
    if {![llength $paths]} {
        error "path report holds no path"
    }
    return $paths
}

# Title line that write_path_spice gives the deck of a path
proc jetcor::paths::deck_title {path} {
    set marks {rise ^ fall v}
    return "* Path from [dict get $path startpoint] [dict get $marks [dict get $path start_edge]] to\
        [dict get $path endpoint] [dict get $marks [dict get $path end_edge]]"
}

# STAGE DELAYS

# Arcs of one stage's report_dcalc block, keyed by input and output edge, in ps from a block
# written in library units of unit_ps each
proc jetcor::paths::parse_dcalc {text unit_ps} {
    set arcs {}
    set sense ""
    set current ""
    foreach line [concat [split $text \n] [list "end of block"]] {
        set trimmed [string trim $line]
        set starts [expr {[string match "Arc sense: *" $trimmed]
                          || [regexp {^\S+ [v^] -> \S+ [v^]$} $trimmed]
                          || $trimmed eq "end of block"}]

        # close the arc before it
        if {$starts && $current ne ""} {
            foreach key {delay slew} {
                if {![dict exists $current $key]} {
                    error "report_dcalc arc [dict get $current name] has no [string totitle $key] line"
                }
            }
            set key [dict get $current key]
            set arc [dict create sense [dict get $current sense] \
                delay_ps [expr {[dict get $current delay] * $unit_ps}] \
                slew_ps [expr {[dict get $current slew] * $unit_ps}]]

            # a pin pair with several timing groups prints each, so we keep the slowest
            if {![dict exists $arcs $key] || [dict get $arc delay_ps] > [dict get $arcs $key delay_ps]} {
                dict set arcs $key $arc
            }
            set current ""
        }

        if {[regexp {^Arc sense: (\S+)$} $trimmed -> sense]} {
            continue
        }
        if {[regexp {^(\S+) ([v^]) -> (\S+) ([v^])$} $trimmed -> from from_mark to to_mark]} {
            set key "[dict get $jetcor::paths::edges $from_mark] [dict get $jetcor::paths::edges $to_mark]"
            set current [dict create name $trimmed key $key sense $sense]
            continue
        }
        if {$current ne "" && [regexp {^(Delay|Slew) = (\S+)$} $trimmed -> name word]} {
            set context "report_dcalc arc [dict get $current name]"
            dict set current [string tolower $name] [number $word $context]
        }
    }
    if {![dict size $arcs]} {
        error "report_dcalc block has no arc"
    }
    return $arcs
}

# Stage blocks of a dcalc file, each with its arcs and its text, and each opened by a line
# "# stage NUMBER INSTANCE FROM_PIN TO_PIN library_time_ps UNIT"
proc jetcor::paths::dcalc_stages {text} {
    set stages {}
    set block ""
    set stage ""
    foreach line [concat [split $text \n] [list "# end"]] {
        if {[string match "# *" $line]} {
            if {$stage ne ""} {
                dict set stage arcs [parse_dcalc $block [dict get $stage unit_ps]]
                dict set stage text $block
                lappend stages $stage
            }
            if {$line eq "# end"} {
                break
            }
            if {![regexp {^# stage (\d+) (\S+) (\S+) (\S+) library_time_ps (\S+)$} $line -> number instance from to unit]} {
                error "dcalc file line '$line' is not a stage line"
            }
            set stage [dict create stage $number instance $instance from_pin $from to_pin $to \
                unit_ps [number $unit "dcalc stage $number"]]
            set block ""
        } elseif {$stage eq ""} {
            if {[string trim $line] ne ""} {
                error "dcalc file line '$line' stands before the first stage line"
            }
        } else {
            append block $line \n
        }
    }
    if {![llength $stages]} {
        error "dcalc file holds no stage"
    }
    return $stages
}

# STAGES AGAINST THE DECK

proc jetcor::paths::stage_name {stage} {
    return "[dict get $stage instance] [dict get $stage from_pin] -> [dict get $stage to_pin]"
}

# Every report stage must stand in the deck in the same order, and the deck holds nothing else
proc jetcor::paths::match {report_stages deck_stages} {
    set wanted [lmap stage $report_stages {stage_name $stage}]
    set found [lmap stage $deck_stages {stage_name $stage}]
    if {$wanted eq $found} {
        return [llength $wanted]
    }

    set problems {}
    set index 0
    foreach name $wanted {
        incr index
        if {$name ni $found} {
            lappend problems "report stage $index ($name) is missing from the deck"
        }
    }
    set index 0
    foreach name $found {
        incr index
        if {$name ni $wanted} {
            lappend problems "deck stage $index ($name) is not on the report's path"
        }
    }
    if {![llength $problems]} {
        set index 0
        foreach name $wanted other $found {
            incr index
            if {$name ne $other} {
                lappend problems "report stage $index ($name) stands in the deck as stage [expr {[lsearch -exact $found $name] + 1}]"
                break
            }
        }
    }
    error "deck stages disagree with the report: [join $problems {; }]"
}

# RESULTS

# The result with the largest error either way; the first of equals
proc jetcor::paths::worst {results} {
    if {![llength $results]} {
        error "no path results to pick the worst from"
    }
    set worst ""
    foreach result $results {
        if {![dict exists $result error_pct]} {
            error "path result '$result' has no error_pct"
        }
        set error [number [dict get $result error_pct] "path result error_pct"]
        if {$worst eq "" || abs($error) > abs([dict get $worst error_pct])} {
            set worst $result
        }
    }
    return $worst
}

# SDF

# A read_sdf log passes when it is not empty and no line warns or fails
proc jetcor::paths::sdf_clean {log_text} {
    if {[string trim $log_text] eq ""} {
        error "read_sdf log is empty"
    }
    set bad {}
    foreach line [split $log_text \n] {
        if {[regexp {Warning|Error} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} {
        error "read_sdf log has [llength $bad] warning or error lines:\n[join $bad \n]"
    }
    return ""
}

# Annotated and total arcs from the total row of report_annotated_delay
proc jetcor::paths::sdf_annotated {log_text} {
    set lines [split $log_text \n]
    set index [lsearch -regexp $lines {^Delay type\s+Total\s+Annotated}]
    if {$index < 0} {
        error "read_sdf log has no report_annotated_delay table"
    }
    set rules [lsearch -all -regexp [lrange $lines $index end] {^-+$}]
    if {[llength $rules] < 2} {
        error "read_sdf log has no total row in its report_annotated_delay table"
    }
    set total_row [lindex $lines [expr {$index + [lindex $rules 1] + 1}]]
    if {![regexp {^\s*(\d+)\s+(\d+)\s+(\d+)\s*$} $total_row -> total annotated missing]} {
        error "read_sdf log total row '$total_row' is not three counts"
    }
    if {$missing > 0 || $annotated != $total} {
        error "read_sdf annotated $annotated of $total arcs"
    }
    return [list $annotated $total]
}

proc jetcor::paths::timescale_ps {sdf_text} {
    if {![regexp {\(TIMESCALE\s+([0-9.]+)\s*(fs|ps|ns|us)\s*\)} $sdf_text -> count unit]} {
        error "SDF has no TIMESCALE"
    }
    return [expr {$count * [dict get {fs 1e-3 ps 1.0 ns 1e3 us 1e6} $unit]}]
}

# Rise and fall delay of an instance's IOPATH in ps, from the first value of each triple
proc jetcor::paths::sdf_iopath {sdf_text instance from_pin to_pin} {
    set scale [timescale_ps $sdf_text]
    set found {}
    set blocks [regexp -all -inline -indices {\(CELL\s} $sdf_text]
    lappend blocks [list [string length $sdf_text] 0]
    foreach start [lrange $blocks 0 end-1] next [lrange $blocks 1 end] {
        set block [string range $sdf_text [lindex $start 0] [expr {[lindex $next 0] - 1}]]
        if {![regexp {\(INSTANCE\s+([^)\s]+)\s*\)} $block -> name] || $name ne $instance} {
            continue
        }
        foreach {-> from to rise fall} [regexp -all -inline {\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^)]*)\)\s*\(([^)]*)\)} $block] {
            if {$from eq $from_pin && $to eq $to_pin} {
                lappend found [list $rise $fall]
            }
        }
    }
    if {![llength $found]} {
        error "SDF has no IOPATH $from_pin -> $to_pin of instance $instance"
    }
    if {[llength $found] > 1} {
        error "SDF has [llength $found] IOPATHs $from_pin -> $to_pin of instance $instance, not one"
    }
    set result {}
    foreach triple [lindex $found 0] {
        set first [lsearch -inline -not -exact [split $triple :] ""]
        lappend result [expr {[number $first "SDF IOPATH $instance $from_pin $to_pin"] * $scale}]
    }
    return $result
}
