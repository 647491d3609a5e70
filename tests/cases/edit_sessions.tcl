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

# PULSE SESSIONS

edit pulse_session.out pulse_aborted.out {{^(RUN 3 1e-15 1e-13 .* last=)2.1E-09} {\11.3E-09}}
edit pulse_session.out pulse_break_above_half.out {
    {^(RUN 0 1e-15 1e-13 .* extreme=)\S+} {\10.599}
    {^(EDGE 0 1e-15 1e-13 \S+ near=\S+) far=\S+} {\1}
}
edit pulse_session.out pulse_break_below_half.out {
    {^(RUN 0 1e-15 1e-13 .* extreme=)\S+} {\10.601}
    {^(WIDTH|EDGE) 0 1e-15 1e-13 } -
    {^RUN 0 1e-15 5e-14 } -
}
edit pulse_session.out pulse_missing_width.out {{^WIDTH 0 1e-15 2e-13 } -}
edit pulse_session.out pulse_nonupset_above_break.out {
    {^(RUN 0 1e-15 2e-13 .* extreme=)\S+} {\10.622788}
    {^(WIDTH|EDGE) 0 1e-15 2e-13 } -
}

# The 300 fF run of 1000 fC is made to end off its rail on every attempt
set lines [read_lines pulse_session.out]
set index [lsearch -regexp $lines {^RUN 0 3e-13 1e-12 window=8E-09}]
write_lines pulse_unsettled.out [list {*}[lrange $lines 0 $index-1] \
    "RUN 0 3e-13 1e-12 window=8E-09 extreme=-0.962075 initial=1.2 final=1.1 last=8.1E-09 stop=8.1E-09" \
    "RUN 0 3e-13 1e-12 window=1.6E-08 extreme=-0.962075 initial=1.2 final=1.15 last=1.61E-08 stop=1.61E-08" \
    "UNSETTLED 0 3e-13 1e-12" ""]

# STRIKE SESSIONS

edit strike_session.out strike_missing_width.out {{^WIDTH 0 3e-13 3 } -}
edit strike_session.out strike_stopped.out {{^(RUN 1 2e-13 window=3.10426e-09 last=)3.20426E-09} {\11.5E-09}}
edit strike_session.out strike_unsettled.out {{^NODE 0 1e-12 5 } {after {UNSETTLED 0 1e-12}}}
