# PULSE SESSIONS

proc edit {name changes} {
    set channel [open pulse_session.out]
    fconfigure $channel -translation binary
    set lines [split [read $channel] \n]
    close $channel
    foreach {pattern replacement} $changes {
        set found [lsearch -all -regexp $lines $pattern]
        if {![llength $found]} {
            error "$name: no line matches '$pattern'"
        }
        foreach index [lsort -integer -decreasing $found] {
            if {$replacement eq "-"} {
                set lines [lreplace $lines $index $index]
            } else {
                lset lines $index [regsub $pattern [lindex $lines $index] $replacement]
            }
        }
    }
    set channel [open $name w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# EDITED SESSIONS

edit pulse_aborted.out {{^(RUN 3 1e-15 1e-13 .* last=)2.1E-09} {\11.3E-09}}
edit pulse_break_above_half.out {
    {^(RUN 0 1e-15 1e-13 .* extreme=)\S+} {\10.599}
    {^(EDGE 0 1e-15 1e-13 \S+ near=\S+) far=\S+} {\1}
}
edit pulse_break_below_half.out {
    {^(RUN 0 1e-15 1e-13 .* extreme=)\S+} {\10.601}
    {^(WIDTH|EDGE) 0 1e-15 1e-13 } -
    {^RUN 0 1e-15 5e-14 } -
}
edit pulse_missing_width.out {{^WIDTH 0 1e-15 2e-13 } -}
edit pulse_nonupset_above_break.out {
    {^(RUN 0 1e-15 2e-13 .* extreme=)\S+} {\10.622788}
    {^(WIDTH|EDGE) 0 1e-15 2e-13 } -
}

# The 300 fF run of 1000 fC is made to end off its rail on every attempt
set channel [open pulse_session.out]
fconfigure $channel -translation binary
set lines [split [read $channel] \n]
close $channel
set index [lsearch -regexp $lines {^RUN 0 3e-13 1e-12 window=8E-09}]
set channel [open pulse_unsettled.out w]
fconfigure $channel -translation binary
puts $channel [join [lrange $lines 0 $index-1] \n]
puts $channel "RUN 0 3e-13 1e-12 window=8E-09 extreme=-0.962075 initial=1.2 final=1.1 last=8.1E-09 stop=8.1E-09"
puts $channel "RUN 0 3e-13 1e-12 window=1.6E-08 extreme=-0.962075 initial=1.2 final=1.15 last=1.61E-08 stop=1.61E-08"
puts $channel "UNSETTLED 0 3e-13 1e-12"
close $channel

# STRIKE SESSIONS

proc edit_strike {name changes} {
    set channel [open strike_session.out]
    fconfigure $channel -translation binary
    set lines [split [read $channel] \n]
    close $channel
    foreach {pattern replacement} $changes {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            error "$name: no line matches '$pattern'"
        }
        switch -- [lindex $replacement 0] {
            delete { set lines [lreplace $lines $index $index] }
            after { set lines [linsert $lines $index+1 [lindex $replacement 1]] }
            default { lset lines $index [regsub $pattern [lindex $lines $index] [lindex $replacement 1]] }
        }
    }
    set channel [open $name w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $lines \n]
    close $channel
}

edit_strike strike_missing_width.out {{^WIDTH 0 3e-13 3 } delete}
edit_strike strike_stopped.out {{^(RUN 1 2e-13 window=3.10426e-09 last=)3.20426E-09} {replace {\11.5E-09}}}
edit_strike strike_unsettled.out {{^NODE 0 1e-12 5 } {after {UNSETTLED 0 1e-12}}}
