namespace eval jetcor {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Whole text of a file; a missing one is an error naming what it should have been
proc jetcor::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a CSV file with the given columns, as line number and fields; a wrong header or a
# row of another width is an error naming the line
proc jetcor::read_csv {path columns what} {
    set lines [split [string trim [read_text $path $what]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: not a $what"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: expected [llength $columns] fields"
        }
        lappend rows $number $fields
    }
    return $rows
}

# A generated dict file's text without its comment lines
proc jetcor::read_generated {path what} {
    set kept {}
    foreach line [split [read_text $path $what] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Write a dict as a generated file: a first comment line, a key and value a line, and the list
# under one key an item a line
proc jetcor::write_generated {path comment content long} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $comment"
    dict for {key value} $content {
        if {$key eq $long} {
            puts $channel "$key \{"
            foreach item $value {
                puts $channel "    [list $item]"
            }
            puts $channel "\}"
        } else {
            puts $channel "$key [list $value]"
        }
    }
    close $channel
    return $path
}

foreach part {kit cells libhead netlist deck measure sessions fit model table grid heldout liberty histogram corners paths pathdeck timedpath logic pincap strike pulse pulsetable pulsepoints pulseloads pulseknots pulsecharges pulsecases pulsecheck pulsereport strikedeck propagation study studyreport table3 qcrit direct qcritreport plain kitpaths} {
    set path [file join $jetcor::root jetcor $part.tcl]
    if {![file isfile $path]} {
        error "jetcor: part '$part' is missing, no $path"
    }
    source $path
}
unset part path

package provide jetcor 0.1
