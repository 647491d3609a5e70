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

foreach part {kit cells libhead netlist deck measure fit model table grid heldout liberty histogram corners paths pathdeck logic pincap strike pulse pulsetable pulsecheck pulsereport} {
    set path [file join $jetcor::root jetcor $part.tcl]
    if {![file isfile $path]} {
        error "jetcor: part '$part' is missing, no $path"
    }
    source $path
}
unset part path

package provide jetcor 0.1
