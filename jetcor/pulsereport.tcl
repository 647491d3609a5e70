namespace eval jetcor::pulsereport {}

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

# Least listed charge that upsets a load record, or none
proc jetcor::pulsereport::least {record} {
    set runs [dict get $record runs]
    if {![llength $runs]} {
        return none
    }
    return "[dict get [lindex $runs end] charge_fC] fC"
}

# One row per cell and bias: its sensitive nets with the least upsetting charge at the smallest
# and largest load, and the runs made and skipped by the early break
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
                set count [llength [dict get $record runs]]
                if {[dict size [dict get $record break]]} {
                    incr count
                }
                incr made $count
                incr skipped [expr {$listed - $count}]
            }
        }
        lappend rows [list [dict get $table type] $bias $rest \
            [expr {[llength $sensitive] ? [join $sensitive "; "] : "none"}] $made $skipped]
    }
    return $rows
}

# Pulse width against charge at the smallest load for each sensitive entry of each cell's output,
# one panel a cell
proc jetcor::pulsereport::plot {png folder tables} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, and $png needs it (Debian package gnuplot-nox)"
    }
    file mkdir $folder
    set stem [file join $folder [file rootname [file tail $png]]]
    set quote {' ''}
    set blocks {}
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
            lappend series [list [llength $blocks] "[jetcor::pulse::bias_text [dict get $entry bias]], [dict get $entry diffusion]"]
        }
        lappend panels [list "[dict get $table cell], [dict get $table output] at [lindex [dict get $table loads_fF] 0] fF" $series]
    }
    set channel [open $stem.dat w]
    puts $channel [join $blocks \n\n\n]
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
        set parts [lmap item $series {
            lassign $item block label
            string cat "'[string map $quote $stem.dat]' index [expr {$block - 1}] using 1:2 title '[string map $quote $label]'"
        }]
        lappend script "plot \[1:1000\] [join $parts {, }]"
    }
    lappend script "unset multiplot"
    return [jetcor::histogram::draw $stem.gp $png $script]
}

# The report's section of a kit
proc jetcor::pulsereport::lines {kit png} {
    set corner [jetcor::kit::get $kit typical]
    set tables [tables models $kit]
    if {![llength $tables]} {
        error "no committed pulse table of $kit at $corner"
    }
    set first [lindex $tables 0]
    set strike [dict get $first strike]
    set window [dict get $first window]
    set present [lmap table $tables {dict get $table type}]
    set absent [lmap type [jetcor::cells::types] {expr {$type in $present ? [continue] : $type}}]

    lappend lines "From the committed pulse tables of \`make pulse\` at $corner ([llength $tables] cells[expr {[llength $absent] ? ", none for [join $absent {, }]" : ""}]). Each cell is one ngspice session. Every input vector is a bias, every net that a drain or source touches is struck through each diffusion it has, and each load of the kit grid runs the charge list from the largest down until the first charge that does not upset the output, the load's break."
    lappend lines ""
    lappend lines {*}[jetcor::report::markdown_table {input value} [list \
        [list "tau_a, tau_b (stated, not fitted)" "[dict get $strike tau_a_ps] ps, [dict get $strike tau_b_ps] ps"] \
        [list "delay t0 of both exponentials" "[dict get $strike delay_ps] ps"] \
        [list "time step" "[dict get $strike step_ps] ps"] \
        [list "charges" "[join [lreverse [dict get $first charges_fC]] {, }] fC"] \
        [list "first window after t0, longer windows" "[dict get $window window_ps] ps, up to [dict get $window retries] times twice as long"] \
        [list "output returned" "within [expr {[dict get $window return_V] * 1000}] mV of its rail"]]]
    lappend lines ""
    lappend lines "Per cell and bias: the sensitive nets (the largest charge at the smallest load upsets the output) with their diffusion, and the least listed charge that upsets the output at the smallest and the largest load. Runs made include each load's break; runs skipped are listed charges below a break."
    lappend lines ""
    set rows {}
    set made 0
    set skipped 0
    set again 0
    foreach table $tables {
        lappend rows {*}[bias_rows $table]
        incr made [dict get $table runs made]
        incr skipped [dict get $table runs skipped]
        incr again [dict get $table runs again]
    }
    lappend lines {*}[jetcor::report::markdown_table {cell bias {output rests at} {sensitive nets (smallest load, largest load)} {runs made} {runs skipped}} $rows]
    lappend lines ""
    lappend lines "In all, $made runs made, $skipped skipped by the early break, and $again runs that took a longer window. Pulse width against charge at each cell's smallest load is drawn in \`$png\`."
    lappend lines ""
    return $lines
}

# Wall times and checks of both kits, once in each report
proc jetcor::pulsereport::check_lines {} {
    set lines {}
    lappend lines {*}[jetcor::report::markdown_table {run {wall time}} [list \
        [list "\`make pulse\`, the tables of seven cells of both kits at the typical corners" [jetcor::report::timing_line build/timing/pulse.txt]] \
        [list "\`make pulses\` in the last \`make test\`: inv_1 and nand2_1 of both kits afresh, the checks below" [step_line build/timing/steps.txt pulses build/timing/test.txt]]]]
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
