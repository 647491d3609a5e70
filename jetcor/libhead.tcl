namespace eval jetcor::libhead {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable nominals {nom_voltage nom_temperature nom_process}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable axes {input_net_transition total_output_net_capacitance}

    # Size of one kit unit, keyed by the unit's suffix in lower case
    variable unit_sizes {
        time_unit {ps {ps 1.0 ns 1e3 us 1e6 ms 1e9 s 1e12}}
        capacitive_load_unit {fF {ff 1.0 pf 1e3}}
        voltage_unit {V {uv 1e-6 mv 1e-3 v 1.0}}
        leakage_power_unit {W {fw 1e-15 pw 1e-12 nw 1e-9 uw 1e-6 mw 1e-3 w 1.0}}
    }

    variable scan_tokens {}
    variable scan_position 0
    variable scan_line 1
    variable scan_source ""
}

# READING

proc jetcor::libhead::read {kit corner cells} {
    jetcor::kit::corner $kit $corner
    set path [jetcor::kit::path $kit liberty $corner]
    set header [read_file $path $cells]
    return [dict merge [dict create kit $kit corner $corner] $header]
}

proc jetcor::libhead::read_file {path cells} {
    set text [jetcor::read_text $path "Liberty file"]

    set text [strip_comments $path $text]
    check_braces $path $text

    if {[regexp -indices {\mcell\s*\(} $text first_cell]} {
        set header_text [string range $text 0 [expr {[lindex $first_cell 0] - 1}]]
        set has_cells 1
    } else {
        set header_text $text
        set has_cells 0
    }
    set library [parse_library $path $header_text $has_cells]
    set header [header_facts $path $library]

    set templates [templates $library]
    dict set header driver_waveform [driver_waveform $path $library $templates]

    set places [cell_places $path $text $cells]
    set grids [dict create]
    foreach cell $cells {
        lassign [dict get $places $cell] start open_brace line
        set block [cell_block $path $text $cell $start $open_brace $line]
        set statement [parse_cell $path $block $line $cell]
        dict set grids $cell [cell_grid $path $cell $statement $templates]
    }
    dict set header cells $grids
    return $header
}

# Comments become the newlines they held, so line numbers stay true
proc jetcor::libhead::strip_comments {path text} {
    set position 0
    while {[set start [string first "/*" $text $position]] >= 0} {
        set end [string first "*/" $text [expr {$start + 2}]]
        if {$end < 0} {
            error "$path line [line_of $text $start]: comment is not closed"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        set newlines [string repeat "\n" [regexp -all "\n" $comment]]
        set text [string replace $text $start [expr {$end + 1}] $newlines]
        set position [expr {$start + [string length $newlines]}]
    }
    return $text
}

proc jetcor::libhead::check_braces {path text} {
    set length [string length $text]
    set opening [expr {$length - [string length [string map [list "\{" ""] $text]]}]
    set closing [expr {$length - [string length [string map [list "\}" ""] $text]]}]
    if {$opening != $closing} {
        error "$path: unbalanced braces, $opening '\{' against $closing '\}'"
    }
}

proc jetcor::libhead::line_of {text index} {
    return [expr {[newlines $text 0 $index] + 1}]
}

proc jetcor::libhead::newlines {text from to} {
    set range [string range $text $from [expr {$to - 1}]]
    return [expr {[string length $range] - [string length [string map [list "\n" ""] $range]]}]
}

# Start, opening brace and line of each wanted cell, found in one pass over the text
proc jetcor::libhead::cell_places {path text cells} {
    set found [dict create]
    set pattern {\mcell\s*\(\s*"?([^"(){}\s]+)"?\s*\)\s*\{}
    foreach {whole name} [regexp -all -indices -inline $pattern $text] {
        set name [string range $text {*}$name]
        if {$name in $cells} {
            dict lappend found $name $whole
        }
    }

    set places {}
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "$path: cell '$cell' is not in the library"
        }
        set matches [dict get $found $cell]
        if {[llength $matches] > 1} {
            error "$path: cell '$cell' is defined [llength $matches] times"
        }
        lassign [lindex $matches 0] start open_brace
        lappend places [list $cell $start $open_brace]
    }

    set result [dict create]
    set line 1
    set position 0
    foreach place [lsort -integer -index 1 $places] {
        lassign $place cell start open_brace
        incr line [newlines $text $position $start]
        set position $start
        dict set result $cell [list $start $open_brace $line]
    }
    return $result
}

# Block of one cell, from its name to its closing brace
proc jetcor::libhead::cell_block {path text cell start open_brace line} {
    set depth 1
    set position [expr {$open_brace + 1}]
    while {$depth > 0} {
        set opening [string first "\{" $text $position]
        set closing [string first "\}" $text $position]
        if {$closing < 0} {
            error "$path line $line: unbalanced braces, cell '$cell' is not closed"
        }
        if {$opening >= 0 && $opening < $closing} {
            incr depth
            set position [expr {$opening + 1}]
        } else {
            incr depth -1
            set position [expr {$closing + 1}]
        }
    }
    return [string range $text $start [expr {$position - 1}]]
}

# PARSING

# Statements are lists of kind, name, value or arguments, body and line.
# Kinds are attribute (name : value), complex (name (arguments)) and group.

proc jetcor::libhead::begin_scan {source text first_line} {
    variable scan_tokens
    variable scan_position
    variable scan_line
    variable scan_source
    set scan_tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,\n]|[^\s(){}:;,"\\]+|["\\]} $text]
    set scan_position 0
    set scan_line $first_line
    set scan_source $source
}

proc jetcor::libhead::fail {message} {
    variable scan_source
    variable scan_line
    error "$scan_source line $scan_line: $message"
}

proc jetcor::libhead::at_end {} {
    variable scan_tokens
    variable scan_position
    return [expr {$scan_position >= [llength $scan_tokens]}]
}

proc jetcor::libhead::peek {} {
    variable scan_tokens
    variable scan_position
    return [lindex $scan_tokens $scan_position]
}

proc jetcor::libhead::take {} {
    variable scan_tokens
    variable scan_position
    variable scan_line
    set token [lindex $scan_tokens $scan_position]
    incr scan_position
    if {$token eq "\n"} {
        incr scan_line
    } elseif {[string first "\n" $token] >= 0} {
        incr scan_line [regexp -all "\n" $token]
    }
    return $token
}

proc jetcor::libhead::skip_space {} {
    while {![at_end] && [peek] in [list "\n" "\\"]} {
        take
    }
}

proc jetcor::libhead::expect {wanted} {
    skip_space
    if {[at_end]} {
        fail "expected '$wanted' but the text ends"
    }
    set token [take]
    if {$token ne $wanted} {
        fail "expected '$wanted' but found '$token'"
    }
}

proc jetcor::libhead::word {token} {
    if {[string index $token 0] eq "\""} {
        if {[string length $token] < 2 || [string index $token end] ne "\""} {
            fail "string is not closed"
        }
        return [string range $token 1 end-1]
    }
    return $token
}

proc jetcor::libhead::is_punctuation {token} {
    return [expr {$token in [list ( ) "\{" "\}" : \; , "\\"]}]
}

# Group body up to its closing brace. An open body may instead run to the
# end of the text, as the library group does in the header.
proc jetcor::libhead::parse_body {mode} {
    variable scan_line
    set statements {}
    while 1 {
        skip_space
        if {[at_end]} {
            if {$mode eq "closed"} {
                fail "unbalanced braces, group is not closed"
            }
            return $statements
        }
        set line $scan_line
        set token [take]
        if {$token eq "\}"} {
            if {$mode ne "closed"} {
                fail "unbalanced braces, '\}' closes the library before its cells"
            }
            return $statements
        }
        if {$token eq ";"} {
            continue
        }
        if {[is_punctuation $token] || [string index $token 0] eq "\""} {
            fail "expected a statement but found '$token'"
        }
        lappend statements [parse_statement $token $line]
    }
}

proc jetcor::libhead::parse_statement {name line} {
    skip_space
    if {[at_end]} {
        fail "statement '$name' is cut off by the end of the text"
    }
    set token [take]
    if {$token eq ":"} {
        return [list attribute $name [parse_value $name] {} $line]
    }
    if {$token ne "("} {
        fail "expected ':' or '(' after '$name' but found '$token'"
    }
    set arguments [parse_arguments $name]
    skip_space
    if {![at_end] && [peek] eq "\{"} {
        take
        return [list group $name $arguments [parse_body closed] $line]
    }
    if {![at_end] && [peek] eq ";"} {
        take
    }
    return [list complex $name $arguments {} $line]
}

# A simple attribute's value ends at a semicolon, a line end or a closing brace
proc jetcor::libhead::parse_value {name} {
    set words {}
    while {![at_end]} {
        set token [peek]
        if {$token in [list ";" "\n" "\}"]} {
            if {$token eq ";"} {
                take
            }
            break
        }
        take
        if {$token eq "\\"} {
            continue
        }
        if {[is_punctuation $token]} {
            fail "attribute '$name' has '$token' in its value"
        }
        lappend words [word $token]
    }
    if {[llength $words] == 0} {
        fail "attribute '$name' has no value"
    }
    return [join $words " "]
}

proc jetcor::libhead::parse_arguments {name} {
    set arguments {}
    set current {}
    while 1 {
        skip_space
        if {[at_end]} {
            fail "unbalanced parentheses after '$name'"
        }
        set token [take]
        switch -- $token {
            ) {
                if {[llength $current] || [llength $arguments]} {
                    lappend arguments [join $current " "]
                }
                return $arguments
            }
            , {
                lappend arguments [join $current " "]
                set current {}
            }
            ( - \{ - \} - : - \; {
                fail "'$name' has '$token' among its arguments"
            }
            default {
                lappend current [word $token]
            }
        }
    }
}

proc jetcor::libhead::parse_library {path text has_cells} {
    begin_scan $path $text 1
    expect library
    expect (
    set arguments [parse_arguments library]
    expect "\{"
    set body [parse_body [expr {$has_cells ? "open" : "closed"}]]
    skip_space
    if {!$has_cells && ![at_end]} {
        fail "text follows the closed library group"
    }
    return [list group library $arguments $body 1]
}

proc jetcor::libhead::parse_cell {path block first_line cell} {
    begin_scan "$path (cell '$cell')" $block $first_line
    expect cell
    expect (
    set arguments [parse_arguments cell]
    expect "\{"
    set body [parse_body closed]
    return [list group cell $arguments $body $first_line]
}

# STATEMENTS

proc jetcor::libhead::find {body kind name} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc jetcor::libhead::only {path body kind name where} {
    set found [find $body $kind $name]
    if {[llength $found] == 0} {
        error "$path: $where has no $name"
    }
    if {[llength $found] > 1} {
        set lines [lmap statement $found {lindex $statement 4}]
        error "$path: $where gives $name [llength $found] times (lines [join $lines {, }])"
    }
    return [lindex $found 0]
}

proc jetcor::libhead::number {path statement text} {
    if {![string is double -strict $text]} {
        error "$path line [lindex $statement 4]: [lindex $statement 1] has '$text', which is not a number"
    }
    return $text
}

proc jetcor::libhead::attribute_number {path body name where} {
    set statement [only $path $body attribute $name $where]
    return [number $path $statement [lindex $statement 2]]
}

# Index list of a complex attribute, checked to rise strictly
proc jetcor::libhead::index {path statement} {
    set text [join [lindex $statement 2] ","]
    set numbers [regexp -all -inline {[^,\s]+} $text]
    if {[llength $numbers] == 0} {
        error "$path line [lindex $statement 4]: [lindex $statement 1] is empty"
    }
    set previous ""
    foreach value $numbers {
        number $path $statement $value
        if {$previous ne "" && $value <= $previous} {
            error "$path line [lindex $statement 4]: [lindex $statement 1] does not rise at '$value'"
        }
        set previous $value
    }
    return $numbers
}

# HEADER

proc jetcor::libhead::header_facts {path library} {
    variable thresholds
    variable nominals
    set body [lindex $library 3]
    set where "the library header"

    set header [dict create library [lindex $library 2 0]]
    dict set header units [units $path $body]

    set values [dict create]
    foreach name $thresholds {
        set value [attribute_number $path $body $name $where]
        if {$value < 0 || $value > 100} {
            error "$path: $name is $value, outside 0 to 100"
        }
        dict set values $name $value
    }
    foreach edge {rise fall} {
        set lower [dict get $values slew_lower_threshold_pct_$edge]
        set upper [dict get $values slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            error "$path: slew_lower_threshold_pct_$edge $lower is not below slew_upper_threshold_pct_$edge $upper"
        }
    }
    dict set header thresholds $values

    set derate [attribute_number $path $body slew_derate_from_library $where]
    if {$derate <= 0} {
        error "$path: slew_derate_from_library is $derate, not above 0"
    }
    dict set header slew_derate_from_library $derate

    foreach name $nominals {
        dict set header $name [attribute_number $path $body $name $where]
    }
    return $header
}

proc jetcor::libhead::units {path body} {
    variable unit_sizes
    set units [dict create]
    dict for {name description} $unit_sizes {
        lassign $description measure sizes
        if {$name eq "capacitive_load_unit"} {
            set statement [only $path $body complex $name "the library header"]
            set given [lindex $statement 2]
            if {[llength $given] != 2} {
                error "$path line [lindex $statement 4]: $name needs a number and a unit, not '[join $given {, }]'"
            }
            lassign $given count suffix
        } else {
            set statement [only $path $body attribute $name "the library header"]
            set given [lindex $statement 2]
            if {![regexp {^\s*([^a-zA-Z\s]+)\s*([a-zA-Z]+)\s*$} $given -> count suffix]} {
                error "$path line [lindex $statement 4]: $name '$given' is not a number and a unit"
            }
        }
        number $path $statement $count
        set suffix [string tolower $suffix]
        if {![dict exists $sizes $suffix]} {
            error "$path line [lindex $statement 4]: $name has unknown unit '$suffix'"
        }
        dict set units $name [dict create given $given $measure [expr {$count * [dict get $sizes $suffix]}]]
    }
    return $units
}

proc jetcor::libhead::templates {library} {
    set templates [dict create]
    foreach statement [find [lindex $library 3] group lu_table_template] {
        dict set templates [lindex $statement 2 0] $statement
    }
    return $templates
}

# Index of a table, or of its template where the table gives none
proc jetcor::libhead::table_index {path table templates name where} {
    set given [find [lindex $table 3] complex $name]
    if {[llength $given] > 1} {
        error "$path line [lindex $table 4]: $where gives $name [llength $given] times"
    }
    if {[llength $given] == 1} {
        return [index $path [lindex $given 0]]
    }
    set template_name [lindex $table 2 0]
    if {$template_name eq "" || ![dict exists $templates $template_name]} {
        error "$path line [lindex $table 4]: $where has no $name and no template that gives one"
    }
    set template [dict get $templates $template_name]
    set given [find [lindex $template 3] complex $name]
    if {[llength $given] != 1} {
        error "$path line [lindex $table 4]: $where has no $name and its template '$template_name' gives none"
    }
    return [index $path [lindex $given 0]]
}

proc jetcor::libhead::driver_waveform {path library templates} {
    set groups [find [lindex $library 3] group normalized_driver_waveform]
    if {[llength $groups] == 0} {
        return [dict create]
    }
    if {[llength $groups] > 1} {
        error "$path: the header has [llength $groups] normalized_driver_waveform groups and Jetcor reads one"
    }
    set group [lindex $groups 0]
    set where "normalized_driver_waveform at line [lindex $group 4]"

    set slews [table_index $path $group $templates index_1 $where]
    set voltages [table_index $path $group $templates index_2 $where]
    if {[lindex $voltages 0] != 0 || [lindex $voltages end] != 1} {
        error "$path: $where has normalized voltages [join $voltages {, }], which do not run from 0 to 1"
    }

    set name ""
    set named [find [lindex $group 3] attribute driver_waveform_name]
    if {[llength $named]} {
        set name [lindex $named 0 2]
    }

    set statement [only $path [lindex $group 3] complex values $where]
    set rows [lindex $statement 2]
    if {[llength $rows] != [llength $slews]} {
        error "$path line [lindex $statement 4]: $where has [llength $rows] rows of values for [llength $slews] slews"
    }
    set times {}
    foreach row $rows slew $slews {
        set row [regexp -all -inline {[^,\s]+} $row]
        if {[llength $row] != [llength $voltages]} {
            error "$path line [lindex $statement 4]: $where has [llength $row] times for [llength $voltages] voltages at slew $slew"
        }
        set previous ""
        foreach time $row {
            number $path $statement $time
            if {$previous ne "" && $time < $previous} {
                error "$path line [lindex $statement 4]: $where goes back in time at slew $slew"
            }
            set previous $time
        }
        lappend times $row
    }
    return [dict create name $name slews $slews voltages $voltages times $times]
}

# CELL GRIDS

proc jetcor::libhead::cell_grid {path cell statement templates} {
    set tables [delay_tables [lindex $statement 3] ""]
    if {[llength $tables] == 0} {
        error "$path: cell '$cell' has no delay tables"
    }

    set grid {}
    set first ""
    foreach {where table} $tables {
        set where "$where [lindex $table 1]"
        check_axes $path $cell $table $templates $where
        set index_1 [table_index $path $table $templates index_1 "$where of cell '$cell'"]
        set index_2 [table_index $path $table $templates index_2 "$where of cell '$cell'"]
        if {$first eq ""} {
            set first $where
            set grid [dict create index_1 $index_1 index_2 $index_2]
            continue
        }
        foreach name {index_1 index_2} {
            if {![same_numbers [dict get $grid $name] [set $name]]} {
                error "$path: cell '$cell' has delay tables that disagree on their grid:\
                    $name of $where is [join [set $name] {, }] where $first has [join [dict get $grid $name] {, }]"
            }
        }
    }
    return $grid
}

# Delay tables of a cell as pairs of place and table statement
proc jetcor::libhead::delay_tables {body pin} {
    variable delay_tables
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] ne "group"} {
            continue
        }
        set name [lindex $statement 1]
        if {$name eq "timing"} {
            set related [find [lindex $statement 3] attribute related_pin]
            set where "pin $pin"
            if {[llength $related]} {
                append where " from [lindex $related 0 2]"
            }
            foreach table [lindex $statement 3] {
                if {[lindex $table 0] eq "group" && [lindex $table 1] in $delay_tables} {
                    lappend found $where $table
                }
            }
        } elseif {$name in {pin bus bundle}} {
            lappend found {*}[delay_tables [lindex $statement 3] [lindex $statement 2 0]]
        } else {
            lappend found {*}[delay_tables [lindex $statement 3] $pin]
        }
    }
    return $found
}

# A template's variables must name the axes in Jetcor's order, or index_1 would be read as loads
proc jetcor::libhead::check_axes {path cell table templates where} {
    variable axes
    set template_name [lindex $table 2 0]
    if {$template_name eq ""} {
        error "$path line [lindex $table 4]: $where of cell '$cell' names no template, so its axes are unknown"
    }
    if {![dict exists $templates $template_name]} {
        error "$path line [lindex $table 4]: $where of cell '$cell' uses template '$template_name', which the header does not define"
    }
    set template [dict get $templates $template_name]
    foreach variable {variable_1 variable_2} axis $axes {
        set given [find [lindex $template 3] attribute $variable]
        set value [expr {[llength $given] ? [lindex $given 0 2] : "nothing"}]
        if {$value ne $axis} {
            error "$path line [lindex $template 4]: template '$template_name' has $variable $value where Jetcor reads $axis"
        }
    }
}

proc jetcor::libhead::same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# TIMING GROUPS

# Timing groups of the named cells, each with its pin, related pin, sense, type, condition and
# the index and values of its delay tables in library units
proc jetcor::libhead::timing_groups {path cells} {
    set text [strip_comments $path [jetcor::read_text $path "Liberty file"]]
    check_braces $path $text
    if {![regexp -indices {\mcell\s*\(} $text first_cell]} {
        error "$path: the library has no cell"
    }
    set library [parse_library $path [string range $text 0 [expr {[lindex $first_cell 0] - 1}]] 1]
    set templates [templates $library]

    set places [cell_places $path $text $cells]
    set result [dict create]
    foreach cell $cells {
        lassign [dict get $places $cell] start open_brace line
        set statement [parse_cell $path [cell_block $path $text $cell $start $open_brace $line] $line $cell]
        dict set result $cell [cell_timing $path $cell [lindex $statement 3] "" $templates]
    }
    return $result
}

proc jetcor::libhead::cell_timing {path cell body pin templates} {
    variable delay_tables
    set groups {}
    foreach statement $body {
        if {[lindex $statement 0] ne "group"} {
            continue
        }
        set name [lindex $statement 1]
        if {$name in {pin bus bundle}} {
            lappend groups {*}[cell_timing $path $cell [lindex $statement 3] [lindex $statement 2 0] $templates]
            continue
        }
        if {$name ne "timing"} {
            continue
        }
        set body [lindex $statement 3]
        set where "timing group of cell '$cell' at line [lindex $statement 4]"
        set group [dict create pin $pin line [lindex $statement 4]]
        foreach {key attribute default} {related_pin related_pin "" sense timing_sense "" type timing_type combinational when when ""} {
            set found [find $body attribute $attribute]
            if {[llength $found] > 1} {
                error "$path: $where gives $attribute [llength $found] times"
            }
            dict set group $key [expr {[llength $found] ? [lindex $found 0 2] : $default}]
        }
        set tables [dict create]
        foreach table $body {
            set kind [lindex $table 1]
            if {[lindex $table 0] ne "group" || $kind ni $delay_tables} {
                continue
            }
            if {[dict exists $tables $kind]} {
                error "$path line [lindex $table 4]: $where gives $kind twice"
            }
            dict set tables $kind [table_values $path $cell $table $templates "$kind of pin $pin from [dict get $group related_pin]"]
        }
        dict set group tables $tables
        lappend groups $group
    }
    return $groups
}

# Index and values of one table, every row as long as index_2 and every value a number
proc jetcor::libhead::table_values {path cell table templates where} {
    check_axes $path $cell $table $templates $where
    set index_1 [table_index $path $table $templates index_1 "$where of cell '$cell'"]
    set index_2 [table_index $path $table $templates index_2 "$where of cell '$cell'"]
    set statement [only $path [lindex $table 3] complex values "$where of cell '$cell'"]
    set rows [lindex $statement 2]
    if {[llength $rows] != [llength $index_1]} {
        error "$path line [lindex $statement 4]: $where of cell '$cell' has [llength $rows] rows of values for [llength $index_1] values of index_1"
    }
    set values {}
    foreach row $rows {
        set row [regexp -all -inline {[^,\s]+} $row]
        if {[llength $row] != [llength $index_2]} {
            error "$path line [lindex $statement 4]: $where of cell '$cell' has a row of [llength $row] values for [llength $index_2] values of index_2"
        }
        foreach value $row {
            number $path $statement $value
        }
        lappend values $row
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

# KIT GRID

# A cell's kit grid in ps and fF
proc jetcor::libhead::grid {header cell} {
    set units [dict get $header units]
    set grid [dict get $header cells $cell]
    return [dict create \
        slew_ps [lmap value [dict get $grid index_1] {format %.6g [expr {$value * [dict get $units time_unit ps]}]}] \
        load_fF [lmap value [dict get $grid index_2] {format %.6g [expr {$value * [dict get $units capacitive_load_unit fF]}]}]]
}

# The middle slew and load of a cell's kit grid, at index [llength]/2 of each axis
proc jetcor::libhead::middle {header cell} {
    set grid [grid $header $cell]
    set slews [dict get $grid slew_ps]
    set loads [dict get $grid load_fF]
    return [dict create slew_ps [lindex $slews [expr {[llength $slews] / 2}]] load_fF [lindex $loads [expr {[llength $loads] / 2}]]]
}

# INPUT RAMP

# Points {time_ps fraction_of_swing} of the whole input edge for a slew in ps
proc jetcor::libhead::ramp {header slew_ps {edge rise}} {
    if {![string is double -strict $slew_ps] || $slew_ps <= 0} {
        error "slew '$slew_ps' is not a positive number of ps"
    }
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
    set waveform [dict get $header driver_waveform]
    if {[dict size $waveform]} {
        return [waveform_ramp $header $waveform $slew_ps]
    }

    # Liberty defines the derate as the factor from a library slew to the time between the slew thresholds
    set lower [dict get $header thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $header thresholds slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    set full [expr {$slew_ps * $derate * 100.0 / ($upper - $lower)}]
    return [list [list 0.0 0.0] [list $full 1.0]]
}

proc jetcor::libhead::waveform_ramp {header waveform slew_ps} {
    set ps [dict get $header units time_unit ps]
    set slews [lmap slew [dict get $waveform slews] {expr {$slew * $ps}}]
    set rows [lmap row [dict get $waveform times] {lmap time $row {expr {$time * $ps}}}]
    set last [expr {[llength $slews] - 1}]

    # Beyond the table the nearest row is scaled in proportion to the slew
    if {$slew_ps <= [lindex $slews 0] || $last == 0} {
        set ratio [expr {$slew_ps / [lindex $slews 0]}]
        set times [lmap time [lindex $rows 0] {expr {$time * $ratio}}]
    } elseif {$slew_ps >= [lindex $slews $last]} {
        set ratio [expr {$slew_ps / [lindex $slews $last]}]
        set times [lmap time [lindex $rows $last] {expr {$time * $ratio}}]
    } else {
        set upper 1
        while {[lindex $slews $upper] < $slew_ps} {
            incr upper
        }
        set lower [expr {$upper - 1}]
        set fraction [expr {($slew_ps - [lindex $slews $lower]) / ([lindex $slews $upper] - [lindex $slews $lower])}]
        set times [lmap low [lindex $rows $lower] high [lindex $rows $upper] {
            expr {$low + $fraction * ($high - $low)}
        }]
    }

    set points {}
    foreach time $times voltage [dict get $waveform voltages] {
        lappend points [list $time [expr {double($voltage)}]]
    }
    return $points
}
