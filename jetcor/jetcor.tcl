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

foreach part {kit cells libhead netlist deck measure fit model table liberty} {
    set path [file join $jetcor::root jetcor $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide jetcor 0.1
