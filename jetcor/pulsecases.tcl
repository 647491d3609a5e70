namespace eval jetcor::pulsecases {
    # Points that every make pulse judges: those of the review of the onset tables, and those
    # found later between a table's runs. A width that an earlier deck gave is kept for the
    # report, never as the expected value, and may be empty.
    variable paths [lmap name {pulse_review.csv pulse_cases.csv} {file join $jetcor::root tests cases $name}]
    variable columns {kit cell bias net diffusion load_fF charge_fC reference_ps}
}

# Every case of the file, named by the file and line; a garbled bias, diffusion or number fails
# naming its line
proc jetcor::pulsecases::read {path} {
    variable columns
    set cases {}
    foreach {line fields} [jetcor::read_csv $path $columns "pulse case list"] {
        lassign $fields kit cell bias net diffusion load charge reference
        set levels {}
        foreach word $bias {
            if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=([01])$} $word -> pin level]} {
                error "$path line $line: bias '$bias' is not a list of PIN=0 or PIN=1"
            }
            dict set levels $pin $level
        }
        if {$diffusion ni {n p}} {
            error "$path line $line: diffusion '$diffusion' is neither n nor p"
        }
        foreach {name value} [list load_fF $load charge_fC $charge reference_ps $reference] {
            if {$name eq "reference_ps" && $value eq ""} {
                continue
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$path line $line: $name '$value' is not a positive number"
            }
        }
        lappend cases [dict create name "[file rootname [file tail $path]] line $line" kit $kit cell $cell bias $levels net $net diffusion $diffusion \
            load_fF $load charge_fC $charge reference_ps $reference]
    }
    return $cases
}

# Every case of the files in order
proc jetcor::pulsecases::all {} {
    variable paths
    set cases {}
    foreach path $paths {
        lappend cases {*}[read $path]
    }
    return $cases
}

# The cases of a table's kit and cell as points of its entries, at their load and charge
proc jetcor::pulsecases::points {table cases} {
    set points {}
    foreach case $cases {
        if {[dict get $case kit] ne [dict get $table kit] || [dict get $case cell] ne [dict get $table cell]} {
            continue
        }
        set found [jetcor::pulsetable::entry $table [dict get $case bias] [dict get $case net] [dict get $case diffusion]]
        set index [lsearch -exact [dict get $table entries] $found]
        set load [dict get $case load_fF]
        set charge [dict get $case charge_fC]
        lappend points [dict create round 0 entry $index load_fF $load charge_fC $charge \
            band [jetcor::pulseloads::in_band $table $found $load $charge] name [dict get $case name] \
            reference_ps [dict get $case reference_ps]]
    }
    return $points
}

# A table's recorded cases against the case files: the same names at the same entries, loads and
# charges, in order, so that a case added to a file fails until make pulse has run it
proc jetcor::pulsecases::held {path table cases} {
    set wanted [lmap point [points $table $cases] {list [dict get $point name] [dict get $point entry] [dict get $point load_fF] [dict get $point charge_fC]}]
    set recorded [lmap point [dict get $table cases] {list [dict get $point name] [dict get $point entry] [dict get $point load_fF] [dict get $point charge_fC]}]
    if {$wanted ne $recorded} {
        error "$path: the case files give the cases {$wanted}, where the table holds {$recorded}"
    }
}
