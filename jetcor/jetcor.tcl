namespace eval jetcor {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {kit cells libhead netlist deck measure fit model table liberty} {
    set path [file join $jetcor::root jetcor $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide jetcor 0.1
