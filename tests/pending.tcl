lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] jetcor]
package require jetcor

namespace eval pending {
    # Checks whose miss is an accuracy gate: such a row fails CI
    variable gates {arcs reference heldout paths qcrit}
}

# Rows of a pending file as {key reason}; a garbled row is an error
proc pending::rows {path} {
    if {![file isfile $path]} {
        error "pending list $path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match {#*} [string trimleft $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: a row needs a key and a reason"
        }
        if {[llength [split $key :]] < 2} {
            error "$path line $number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Rows that name an accuracy gate
proc pending::gated {rows} {
    variable gates
    set result {}
    foreach row $rows {
        set check [lindex [split [lindex $row 0] :] 1]
        if {$check in $gates} {
            lappend result $row
        }
    }
    return $result
}

proc pending::main {path} {
    set rows [rows $path]
    puts "signoff/pending: [llength $rows] rows"
    foreach row $rows {
        puts "  [lindex $row 0]  [lindex $row 1]"
    }
    set gated [gated $rows]
    foreach row $gated {
        puts "accuracy gate on the pending list: [lindex $row 0]"
    }
    return [expr {[llength $gated] == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pending::main [lindex $argv 0]} ok]} {
        puts stderr "pending: $ok"
        exit 1
    }
    exit [expr {!$ok}]
}
