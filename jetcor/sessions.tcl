namespace eval jetcor::sessions {}

# Arc sessions of kits, corners and cell types under a run folder: every stage folder whose
# ngspice ran, and those that ran twice, which keep their first output as first.out
proc jetcor::sessions::count {root kit_corners types} {
    if {[llength $kit_corners] % 2} {
        error "kits and corners are not pairs: '$kit_corners'"
    }
    set total 0
    set twice {}
    foreach {kit corner} $kit_corners {
        foreach type $types {
            set cell [jetcor::kit::cell_name $kit $type]
            foreach log [lsort [glob -nocomplain [file join $root $kit $corner $cell * * session.out]]] {
                incr total
                set folder [file dirname $log]
                if {[file exists [file join $folder first.out]]} {
                    lappend twice [join [lrange [file split $folder] end-4 end] " "]
                }
            }
        }
    }
    return [dict create total $total twice $twice]
}

# The count as the report reads it: a first line of the count, then a session a line
proc jetcor::sessions::count_text {count} {
    set lines [list "[llength [dict get $count twice]] of [dict get $count total] arc sessions ran twice"]
    lappend lines {*}[dict get $count twice]
    return [join $lines \n]
}

# Sessions run twice and all sessions of a count file
proc jetcor::sessions::read_count {path} {
    set lines [split [string trim [jetcor::read_text $path "session count"]] \n]
    if {![regexp {^(\d+) of (\d+) arc sessions ran twice$} [lindex $lines 0] -> twice total] || $twice > $total} {
        error "$path: garbled session count '[lindex $lines 0]'"
    }
    if {[llength $lines] - 1 != $twice} {
        error "$path: $twice sessions ran twice, but [expr {[llength $lines] - 1}] are named"
    }
    return [dict create total $total twice [lrange $lines 1 end]]
}
