proc read_lines {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# A copy of a recorded session with every line that a pattern matches deleted ("-"), followed by
# a line ("after TEXT"), or changed by the pattern's substitution
proc edit {source name changes} {
    set lines [read_lines $source]
    foreach {pattern replacement} $changes {
        set found [lsearch -all -regexp $lines $pattern]
        if {![llength $found]} {
            error "$name: no line matches '$pattern'"
        }
        foreach index [lsort -integer -decreasing $found] {
            if {$replacement eq "-"} {
                set lines [lreplace $lines $index $index]
            } elseif {[lindex $replacement 0] eq "after"} {
                set lines [linsert $lines $index+1 [lindex $replacement 1]]
            } else {
                lset lines $index [regsub $pattern [lindex $lines $index] $replacement]
            }
        }
    }
    write_lines $name $lines
}

# STRIKE SESSIONS

edit strike_session.out strike_missing_width.out {{^WIDTH 0 3e-13 3 } -}
edit strike_session.out strike_stopped.out {{^(RUN 1 2e-13 window=3.10426e-09 last=)3.20426E-09} {\11.5E-09}}
edit strike_session.out strike_unsettled.out {{^NODE 0 1e-12 5 } {after {UNSETTLED 0 1e-12}}}
