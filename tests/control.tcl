# The let and set lines of an ngspice control block, worked in Tcl so that a test can read the
# values a deck asks for. A bare name is a vector, $name a variable and $&name a vector's value.
# Every other line is passed over, so a slice must not need a branch or a run.
proc control {lines {variables {}} {vectors {}}} {
    foreach line $lines {
        if {[regexp {^let (\w+) = (.+)$} $line -> name formula]} {
            dict set vectors $name [expr [control_terms $formula $variables $vectors]]
        } elseif {[regexp {^set (\w+) = "(.*)"$} $line -> name text]} {
            dict set variables $name [control_terms $text $variables $vectors]
        }
    }
    return [dict create variables $variables vectors $vectors]
}

proc control_terms {text variables vectors} {
    set terms {}
    foreach term [regexp -all -inline {\$&\w+|\$\w+|[0-9.]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*\(?|\S} $text] {
        if {[string match {$&*} $term]} {
            lappend terms [dict get $vectors [string range $term 2 end]]
        } elseif {[string match {$*} $term]} {
            lappend terms [dict get $variables [string range $term 1 end]]
        } elseif {[regexp {^[A-Za-z_]\w*$} $term]} {
            lappend terms [dict get $vectors $term]
        } else {
            lappend terms $term
        }
    }
    return [join $terms " "]
}
