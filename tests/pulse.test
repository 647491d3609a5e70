package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
source [file join $root jetcor cli.tcl]
source [file join $root jetcor report.tcl]

set cases [file join $here cases]
set work [file join $root build pulse test]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# THE STRIKE

test strike-source-1 {an n-diffusion strike draws its current out of the net, with the charge a parameter in coulombs} {
    jetcor::strike::source Istrike0 net1 n q0
} {Istrike0 net1 0 EXP(0 {q0/1.5e-10} 1e-10 5e-11 1e-10 2e-10)}

test strike-source-2 {a p-diffusion strike drives its current into the net; 5 fC is 5e-15 C over 150 ps} {
    jetcor::strike::source Istrike Y p 5
} {Istrike 0 Y EXP(0 3.33333e-05 1e-10 5e-11 1e-10 2e-10)}

test strike-source-3 {a diffusion that is neither n nor p fails} -body {
    jetcor::strike::source Istrike Y x 5
} -returnCodes error -result {diffusion 'x' is neither n nor p}

test strike-delay-1 {t0 = 0 is refused} -body {
    jetcor::strike::check_times 200 50 0
} -returnCodes error -result {strike delay t0 = 0 ps refused: ngspice replaces a zero delay by the time step and adds charge}

test strike-delay-2 {the source refuses t0 = 0 too} -setup {
    set kept $jetcor::strike::delay_ps
    set jetcor::strike::delay_ps 0.0
} -body {
    jetcor::strike::source Istrike Y n 5
} -cleanup {
    set jetcor::strike::delay_ps $kept
} -returnCodes error -match glob -result {strike delay t0 = 0.0 ps refused*}

test strike-delay-3 {a delay just above 0 is taken} {
    jetcor::strike::check_times 200 50 0.001
} {}

test strike-times-1 {tau_a equal to tau_b is refused} -body {
    jetcor::strike::check_times 50 50 100
} -returnCodes error -result {strike time constants tau_a = 50 ps and tau_b = 50 ps need tau_a > tau_b > 0}

test strike-times-2 {tau_b of 0 is refused and just above 0 taken} {
    list [catch {jetcor::strike::check_times 200 0 100} message] $message [jetcor::strike::check_times 200 0.001 100]
} {1 {strike time constants tau_a = 200 ps and tau_b = 0 ps need tau_a > tau_b > 0} {}}

test strike-charge-1 {fC to coulombs} {
    jetcor::strike::coulombs 5
} 5e-15

test strike-charge-2 {a charge of 0, a negative one and a word fail} -body {
    list [catch {jetcor::strike::coulombs 0} a] $a [catch {jetcor::strike::coulombs -1} b] [catch {jetcor::strike::coulombs five} c] $c
} -result {1 {charge '0' fC is not a positive number} 1 1 {charge 'five' fC is not a positive number}}

# Swapping tau_a and tau_b leaves eq (1) unchanged, since Q/(a-b)*(e^-t/a - e^-t/b) is symmetric
# in a and b; it is therefore never used as a planted fault.
test strike-current-1 {eq (1) is the same with tau_a and tau_b swapped} {
    set result {}
    foreach time {10 50 200 1000} {
        lappend result [expr {abs([jetcor::strike::current 5 $time 200 50] - [jetcor::strike::current 5 $time 50 200]) < 1e-18}]
    }
    set result
} {1 1 1 1}

test strike-current-2 {eq (1) integrated from t0 gives Q: trapezoids of 1 ps over 20 tau_a} {
    set sum 0.0
    set previous 0.0
    for {set time 1} {$time <= 4000} {incr time} {
        set now [jetcor::strike::current 5 $time]
        set sum [expr {$sum + 0.5 * ($previous + $now) * 1e-12}]
        set previous $now
    }
    expr {abs($sum - 5e-15) / 5e-15 < 1e-4}
} 1

# DIFFUSION

test diffusion-1 {sg13g2_nand2_1 from the kit's netlist: the stack net has n-diffusion only, the output both} {
    set path [write_file [file join $work sg13g2_nand2_1.spice] [jetcor::netlist::import ihp-sg13g2 sg13g2_nand2_1]]
    jetcor::strike::diffusions [jetcor::netlist::read_netlist $path] ihp-sg13g2 {A B}
} {Y {n p} net1 n}

test diffusion-2 {a device model that is neither n nor p fails} -body {
    jetcor::strike::device_kind sg13_hv_resistor
} -returnCodes error -result {device model 'sg13_hv_resistor' is neither an n nor a p transistor}

test diffusion-3 {the sky130 nand2 case: the stack net mid has n-diffusion only} {
    jetcor::strike::diffusions [jetcor::netlist::read_netlist [file join $cases netlist nand2.spice]] sky130A {A B}
} {Y {n p} mid n}

test entries-1 {sg13g2_nand2_1: four biases, each with Y through n and p and the stack net through n} {
    set entries [jetcor::pulse::entries ihp-sg13g2 sg13g2_nand2_1 [jetcor::netlist::read_netlist [file join $work sg13g2_nand2_1.spice]]]
    lmap entry $entries {list [jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry net] [dict get $entry diffusion] [dict get $entry rest]}
} {{{A=0 B=0} Y n 1} {{A=0 B=0} Y p 1} {{A=0 B=0} net1 n 1} {{A=0 B=1} Y n 1} {{A=0 B=1} Y p 1} {{A=0 B=1} net1 n 1} {{A=1 B=0} Y n 1} {{A=1 B=0} Y p 1} {{A=1 B=0} net1 n 1} {{A=1 B=1} Y n 0} {{A=1 B=1} Y p 0} {{A=1 B=1} net1 n 0}}

# The stack net is sensitive at A=0 B=1 too: a strike of 300 fC and more pulls it far enough below
# ground that the A transistor, its gate at 0 V, turns on and pulls Y down (review row PT-2)
test stack-net-1 {the committed sg13g2_nand2_1 table pulls the stack net down only, and finds it sensitive at A=1 B=0} {
    set table [jetcor::pulsetable::read [file join $root models ihp-sg13g2 typ_1p20V_25C sg13g2_nand2_1.pulse]]
    set result {}
    foreach entry [dict get $table entries] {
        if {[dict get $entry net] eq "net1"} {
            lappend result [list [jetcor::pulse::bias_text [dict get $entry bias]] [dict get $entry diffusion] [dict get $entry sensitive]]
        }
    }
    set result
} {{{A=0 B=0} n 0} {{A=0 B=1} n 1} {{A=1 B=0} n 1} {{A=1 B=1} n 0}}

# DECK

# Slew thresholds of 20 and 80% on the rise, 30 and 70% on the fall
set thresholds_header {thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
    output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 70}}

test deck-lines-1 {an output resting at 1 is judged by its minimum against VDD/2, and the load breaks on the first hold} {
    set lines [jetcor::pulse::entry_lines 0 {bias {A 0} rest 1 net Y diffusion n} 0 "" {1} {100 50} 1.2 Y $thresholds_header]
    list [expr {"meas tran extreme min v(y)" in $lines}] [expr {"if extreme < 0.6" in $lines}] \
        [expr {"meas tran lead when v(y)=0.6 fall=1" in $lines}] [expr {"meas tran trail when v(y)=0.6 rise=last" in $lines}] \
        [expr {"foreach charge 1e-13 5e-14" in $lines}] [expr {"repeat 4" in $lines}] \
        [expr {"if abs(final - 1.2) < 0.01" in $lines}] [expr {"if abs(final - 1.2) >= 0.01" in $lines}] \
        [expr {"let longer = 2 * \$window" in $lines}]
} {1 1 1 1 1 1 1 1 1}

test deck-lines-2 {an output resting at 0 is judged by its maximum, its pulse rising first} {
    set lines [jetcor::pulse::entry_lines 3 {bias {A 1} rest 0 net Y diffusion p} 1 0 {1} {100} 1.2 Y $thresholds_header]
    list [expr {"meas tran extreme max v(y)" in $lines}] [expr {"if extreme > 0.6" in $lines}] \
        [expr {"alterparam q0 = 0" in $lines}] [expr {"alterparam in_A = 1.2" in $lines}] \
        [expr {"meas tran lead when v(y)=0.6 rise=1" in $lines}] [expr {"meas tran trail when v(y)=0.6 fall=last" in $lines}] \
        [expr {"if abs(final - 0) < 0.01" in $lines}]
} {1 1 1 1 1 1 1}

test deck-edges-1 {both edges of a pulse from the rail at 1 are measured by the fall's thresholds then the rise's, far ones only where reached} {
    set lines [jetcor::pulse::entry_lines 0 {bias {A 0} rest 1 net Y diffusion n} 0 "" {1} {100 50} 1.2 Y $thresholds_header]
    list [expr {"meas tran lead_near when v(y)=0.84 fall=1" in $lines}] [expr {"if extreme < 0.36" in $lines}] \
        [expr {"meas tran lead_far when v(y)=0.36 fall=1" in $lines}] [expr {"meas tran trail_near when v(y)=0.96 rise=last" in $lines}] \
        [expr {"if extreme < 0.24" in $lines}] [expr {"meas tran trail_far when v(y)=0.24 rise=last" in $lines}] \
        [expr {"echo \"EDGE 0 \$load \$charge trail near=\$&trail_near\"" in $lines}]
} {1 1 1 1 1 1 1}

test deck-edges-2 {a pulse from the rail at 0 rises through the rise's thresholds first} {
    set lines [jetcor::pulse::entry_lines 3 {bias {A 1} rest 0 net Y diffusion p} 1 0 {1} {100} 1.2 Y $thresholds_header]
    list [expr {"meas tran lead_near when v(y)=0.24 rise=1" in $lines}] [expr {"if extreme > 0.96" in $lines}] \
        [expr {"meas tran trail_near when v(y)=0.36 fall=last" in $lines}] [expr {"if extreme > 0.84" in $lines}]
} {1 1 1 1}

test edge-levels-1 {near thresholds lie toward the resting rail, in both resting levels} {
    list [jetcor::strike::edge_levels $thresholds_header 1.2 1] [jetcor::strike::edge_levels $thresholds_header 1.2 0]
} {{lead {edge fall near 0.84 far 0.36} trail {edge rise near 0.96 far 0.24}} {lead {edge rise near 0.24 far 0.96} trail {edge fall near 0.36 far 0.84}}}

test resolution-1 {amplitudes and times at their fixed resolution, either side of a rounding step, with no signed zero} {
    list [jetcor::strike::volts_text 3.08612e-09] [jetcor::strike::volts_text -1e-9] [jetcor::strike::volts_text 0.00004999] \
        [jetcor::strike::volts_text 0.00005001] [jetcor::strike::time_text 737.5549] [jetcor::strike::time_text 737.5551] \
        [jetcor::strike::time_text -0.001]
} {0.0000 0.0000 0.0000 0.0001 737.55 737.56 0.00}

test deck-struck-1 {the strikes go in before .ends} {
    jetcor::pulse::struck_netlist ".subckt c Y A\nM1 Y A 0 0 n\n.ends\n" c {{Y n} {Y p}}
} ".subckt c Y A\nM1 Y A 0 0 n\nIstrike0 Y 0 EXP(0 {q0/1.5e-10} 1e-10 5e-11 1e-10 2e-10)\nIstrike1 0 Y EXP(0 {q1/1.5e-10} 1e-10 5e-11 1e-10 2e-10)\n.ends\n"

test deck-struck-2 {a netlist with two .ends fails} -body {
    jetcor::pulse::struck_netlist ".subckt c Y A\n.ends\n.ends\n" c {{Y n}}
} -returnCodes error -result {c: the netlist has 2 .ends lines, not one}

# SESSION OUTPUT

# The recorded session: sg13g2_inv_1 at typ_1p20V_25C, loads 1 and 300 fF, charges 1000, 200,
# 100 and 50 fC. The other session files are copies of it with the lines their tests name edited,
# written by tests/cases/edit_sessions.tcl.
set session_entries {
    {bias {A 0} rest 1 net Y diffusion n}
    {bias {A 0} rest 1 net Y diffusion p}
    {bias {A 1} rest 0 net Y diffusion n}
    {bias {A 1} rest 0 net Y diffusion p}
}
set session_header {thresholds {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}}
proc parse_case {name} {
    jetcor::pulse::parse [file join $::cases $name] $::session_entries {1 300} {1000 200 100 50} 1.2 $::session_header
}
proc load_summary {results entry load} {
    set record [lindex [dict get [lindex $results $entry] loads] $load]
    list [lmap run [dict get $record runs] {list [dict get $run charge_fC] [dict get $run width_ps] [dict get $run amplitude_V]}] \
        [dict get $record break]
}

test session-1 {the recorded session: Y pulled down at A=0 breaks at 50 fC at 1 fF, and the 300 fF strike of 1000 fC ran three times} {
    set results [parse_case pulse_session.out]
    list [load_summary $results 0 0] [dict get [lindex [dict get [lindex [dict get [lindex $results 0] loads] 1] runs] 0] attempts] \
        [lmap entry $results {dict get $entry sensitive}]
} {{{{1000 737.55 2.1991} {200 401.03 2.1228} {100 237.28 1.8446}} {charge_fC 50 amplitude_V 0.3835 attempts 1}} 3 {1 0 0 1}}

test session-2 {an amplitude just above VDD/2 (0.601 V) upsets and the load goes on} {
    load_summary [parse_case pulse_break_above_half.out] 0 0
} {{{1000 737.55 2.1991} {200 401.03 2.1228} {100 237.28 0.6010}} {charge_fC 50 amplitude_V 0.3835 attempts 1}}

test session-3 {an amplitude just below VDD/2 (0.599 V) is the load's break} {
    load_summary [parse_case pulse_break_below_half.out] 0 0
} {{{1000 737.55 2.1991} {200 401.03 2.1228}} {charge_fC 100 amplitude_V 0.5990 attempts 1}}

test session-4 {a run above the break that does not upset fails the cell} -body {
    parse_case pulse_nonupset_above_break.out
} -returnCodes error -match glob -result {*load 1 fF, 100 fC: a run below 200 fC, so the run at 200 fC above the break did not upset}

test session-5 {a run that stopped before its stop time fails the cell} -body {
    parse_case pulse_aborted.out
} -returnCodes error -match glob -result {*entry 3 (A=1, Y p), load 1 fF, 100 fC, attempt 1: the run stopped at 1.3e-09 s, before its stop time 2.1e-09 s}

test session-6 {a misnamed output node fails the cell} -body {
    parse_case pulse_misnamed_node.out
} -returnCodes error -match glob -result {*entry 0 (A=0, Y n), load 1 fF, 1000 fC, attempt 1: measure 'extreme' failed}

test session-7 {an upset with no width measured fails the cell} -body {
    parse_case pulse_missing_width.out
} -returnCodes error -match glob -result {*load 1 fF, 200 fC: the output passed VDD/2 and no width was measured}

test session-8 {an output that has not returned after three longer windows fails the cell} -body {
    parse_case pulse_unsettled.out
} -returnCodes error -match glob -result {*entry 0, load 300 fF, 1000 fC: the output did not return within 10.0 mV of its rail after 3 longer windows}

test session-9 {a session with no output fails} -body {
    parse_case pulse_no_such_file.out
} -returnCodes error -match glob -result {pulse session output * does not exist}

proc edited_case {name from to} {
    set text [jetcor::read_text [file join $::cases pulse_session.out] session]
    if {[string first $from $text] < 0} {
        error "no '$from' in the recorded session"
    }
    write_file [file join $::work $name] [string map [list $from $to] $text]
    jetcor::pulse::parse [file join $::work $name] $::session_entries {1 300} {1000 200 100 50} 1.2 $::session_header
}

test session-10 {a run of an entry the deck does not have is garbled} -body {
    edited_case entry_past.out "RUN 3 1e-15 1e-12" "RUN 4 1e-15 1e-12"
} -returnCodes error -match glob -result {*garbled line 'RUN 4 1e-15 1e-12 *}

test session-11 {a second width of one run fails} -body {
    edited_case second_width.out "WIDTH 0 1e-15 1e-12 lead=1.06862E-10 trail=8.44413E-10\n" \
        "WIDTH 0 1e-15 1e-12 lead=1.06862E-10 trail=8.44413E-10\nWIDTH 0 1e-15 1e-12 lead=1.06862E-10 trail=8.5E-10\n"
} -returnCodes error -match glob -result {*entry 0, load 1 fF, 1000 fC: a second width}

test session-12 {a width where the output did not pass VDD/2 fails} -body {
    edited_case stray_width.out "RUN 0 1e-15 5e-14 window=2e-09 extreme=0.816537 initial=1.2 final=1.19997 last=2.1E-09 stop=2.1E-09\n" \
        "RUN 0 1e-15 5e-14 window=2e-09 extreme=0.816537 initial=1.2 final=1.19997 last=2.1E-09 stop=2.1E-09\nWIDTH 0 1e-15 5e-14 lead=1e-10 trail=2e-10\n"
} -returnCodes error -match glob -result {*load 1 fF, 50 fC: a width or an edge where the output did not pass VDD/2}

proc run_edges {results entry load charge} {
    set record [lindex [dict get [lindex $results $entry] loads] $load]
    foreach run [dict get $record runs] {
        if {[dict get $run charge_fC] == $charge} {
            return [list [dict get $run lead_transition_ps] [dict get $run trail_transition_ps]]
        }
    }
    error "no run at $charge fC"
}

# 1000 fC at 1 fF: lead 1.08766e-10 - 1.04133e-10 s, trail 9.21317e-10 - 8.19737e-10 s. Pulled
# down from 1.2 V, the lead falls through 80% first and the trail rises through 20% first.
test edges-1 {the recorded session's edge transitions between the kit's 20 and 80% thresholds} {
    set results [parse_case pulse_session.out]
    list [run_edges $results 0 0 1000] [run_edges $results 3 0 1000]
} {{4.63 101.58} {4.79 58.36}}

# Extreme 0.599 V stops short of the far 0.24 V: lead (1.40493e-10 - 1.20183e-10) s and trail
# (4.5975e-10 - 3.77769e-10) s from 80% to VDD/2, each times (0.96 - 0.24) / (0.96 - 0.6) = 2
test edges-2 {an extreme short of the far threshold takes the ramp through the near threshold and VDD/2} {
    run_edges [parse_case pulse_break_above_half.out] 0 0 100
} {40.62 163.96}

test edges-3 {a far crossing missing where the extreme passes the far threshold fails} -body {
    edited_case no_far.out "EDGE 0 1e-15 1e-12 lead near=1.04133E-10 far=1.08766E-10" "EDGE 0 1e-15 1e-12 lead near=1.04133E-10"
} -returnCodes error -match glob -result {*load 1 fF, 1000 fC: the lead edge's far crossing of 0.24 V is missing, where the extreme -0.999055 V passes it}

test edges-4 {a second edge of one side fails} -body {
    edited_case second_edge.out "EDGE 0 1e-15 1e-12 trail near=9.21317E-10 far=8.19737E-10" \
        "EDGE 0 1e-15 1e-12 trail near=9.21317E-10 far=8.19737E-10\nEDGE 0 1e-15 1e-12 trail near=9.2E-10 far=8.1E-10"
} -returnCodes error -match glob -result {*entry 0, load 1 fF, 1000 fC: a second trail edge}

test edges-5 {an upset without its trailing edge fails} -body {
    edited_case no_trail.out "EDGE 0 1e-15 2e-13 trail near=5.99308E-10 far=4.96983E-10" ""
} -returnCodes error -match glob -result {*load 1 fF, 200 fC: the output passed VDD/2 and its trail edge was not measured}

test edges-6 {an edge of neither side is garbled} -body {
    edited_case middle_edge.out "EDGE 0 1e-15 2e-13 trail near" "EDGE 0 1e-15 2e-13 middle near"
} -returnCodes error -match glob -result {*garbled line 'EDGE 0 1e-15 2e-13 middle near=*}

test edges-7 {a near crossing that ngspice did not find fails} -body {
    edited_case failed_near.out "EDGE 0 1e-15 2e-13 lead near=1.11672E-10" "EDGE 0 1e-15 2e-13 lead near=failed"
} -returnCodes error -match glob -result {*load 1 fF, 200 fC, lead edge: measure 'near' gave 'failed', not a number}

test attempts-1 {the last attempt that has not returned fails, and one just inside 10 mV passes} {
    set good "window=2e-09 extreme=0.1 initial=1.2 final=1.1901 last=2.1E-09 stop=2.1E-09"
    set bad "window=2e-09 extreme=0.1 initial=1.2 final=1.1899 last=2.1E-09 stop=2.1E-09"
    list [jetcor::pulse::judge_attempts run [list $good] 1.2] [catch {jetcor::pulse::judge_attempts run [list $bad] 1.2} message] $message
} {0.1 1 {run: the output ends at 1.1899 V, not within 10.0 mV of 1.2 V, after 0 longer windows}}

test attempts-2 {a retried window that is not twice the one before fails} -body {
    jetcor::pulse::judge_attempts run [list \
        "window=2e-09 extreme=0.1 initial=1.2 final=1.1 last=2.1E-09 stop=2.1E-09" \
        "window=3e-09 extreme=0.1 initial=1.2 final=1.2 last=3.1E-09 stop=3.1E-09"] 1.2
} -returnCodes error -result {run, attempt 2: window 3e-09 s is not twice the 2e-09 s before it}

test attempts-3 {five attempts are one more than three retries allow} -body {
    set attempt "window=2e-09 extreme=0.1 initial=1.2 final=1.1 last=2.1E-09 stop=2.1E-09"
    jetcor::pulse::judge_attempts run [lrepeat 5 $attempt] 1.2
} -returnCodes error -result {run: 5 attempts, more than 4}

# TABLE FILE

set session_table [dict create format jetcor-pulse-2 generator test kit ihp-sg13g2 library sg13g2_stdcell \
    corner typ_1p20V_25C cell sg13g2_inv_1 type inv_1 vdd 1.2 temp 25 output Y strike [jetcor::strike::inputs] \
    edges [jetcor::pulse::edge_inputs $session_header] \
    window {window_ps 2000.0 retries 3 return_V 0.01} charges_fC {1000 200 100 50} loads_fF {1 300} \
    entries [parse_case pulse_session.out]]
dict set session_table runs [jetcor::pulse::counts $session_table]

test table-1 {runs made, run again and skipped by the early break in the recorded session} {
    dict get $session_table runs
} {made 16 again 4 skipped 16}

test table-2 {a table written and read back is the same} {
    set path [jetcor::pulsetable::write [file join $work inv_1.pulse] $session_table]
    set read [jetcor::pulsetable::read $path]
    set same 1
    dict for {key value} $session_table {
        if {[lmap item [dict get $read $key] {set item}] ne [lmap item $value {set item}]} {
            set same 0
        }
    }
    list $same [dict size $read] [dict size $session_table]
} {1 17 17}

test table-3 {a truncated table file fails} -body {
    set text [jetcor::read_text [file join $work inv_1.pulse] table]
    jetcor::pulsetable::read [write_file [file join $work truncated.pulse] [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match glob -result {*truncated.pulse: *}

test table-4 {a missing table file fails} -body {
    jetcor::pulsetable::read [file join $work none.pulse]
} -returnCodes error -match glob -result {pulse table * does not exist}

test table-5 {a break whose amplitude passes VDD/2 fails} -body {
    set table $session_table
    set entries [dict get $table entries]
    lset entries 0 [dict replace [lindex $entries 0] loads [lreplace [dict get [lindex $entries 0] loads] 0 0 \
        [dict replace [lindex [dict get [lindex $entries 0] loads] 0] break {charge_fC 50 amplitude_V 0.6001 attempts 1}]]]
    jetcor::pulsetable::check table [dict replace $table entries $entries]
} -returnCodes error -result {table: entry 0, load 1 fF: the break's amplitude 0.6001 V passes VDD/2}

test table-6 {a break that is not the charge after the last upset fails} -body {
    set table $session_table
    set entries [dict get $table entries]
    lset entries 0 [dict replace [lindex $entries 0] loads [lreplace [dict get [lindex $entries 0] loads] 0 0 \
        [dict replace [lindex [dict get [lindex $entries 0] loads] 0] break {charge_fC 200 amplitude_V 0.3 attempts 1}]]]
    jetcor::pulsetable::check table [dict replace $table entries $entries]
} -returnCodes error -result {table: entry 0, load 1 fF: the break at 200 fC is not the charge after the last upset}

test table-7 {an entry marked sensitive whose largest charge at the smallest load holds fails} -body {
    set table $session_table
    set entries [dict get $table entries]
    lset entries 1 [dict replace [lindex $entries 1] sensitive 1]
    jetcor::pulsetable::check table [dict replace $table entries $entries]
} -returnCodes error -result {table: entry 1: sensitive is 1, but the largest charge at the smallest load does not upset}

test table-8 {a table of one load fails} -body {
    jetcor::pulsetable::check table [dict replace $session_table loads_fF {1}]
} -returnCodes error -result {table: loads_fF has fewer than two values}

test table-9 {a load given twice fails} -body {
    jetcor::pulsetable::check table [dict replace $session_table loads_fF {1 1}]
} -returnCodes error -result {table: loads_fF is not increasing at 1}

# LOOKUP

# Loads 10, 20 and 40 fF, charges 100 to 5 fC. At 10 fF every charge down to 10 fC upsets; at 20
# and 40 fF the break is at 20 fC. The corners around 70 fC and 30 fF are 270, 380, 240 and 360 ps.
proc lookup_table {} {
    set loads {
        {load_fF 10 runs {{charge_fC 100 width_ps 400 lead_transition_ps 10 trail_transition_ps 90 amplitude_V 1 attempts 1}
            {charge_fC 50 width_ps 300 lead_transition_ps 14 trail_transition_ps 80 amplitude_V 1 attempts 1}
            {charge_fC 20 width_ps 200 lead_transition_ps 20 trail_transition_ps 70 amplitude_V 0.9 attempts 1}
            {charge_fC 10 width_ps 150 lead_transition_ps 30 trail_transition_ps 60 amplitude_V 0.8 attempts 1}}
            break {charge_fC 5 amplitude_V 0.3 attempts 1}}
        {load_fF 20 runs {{charge_fC 100 width_ps 380 lead_transition_ps 12 trail_transition_ps 100 amplitude_V 1 attempts 1}
            {charge_fC 50 width_ps 270 lead_transition_ps 17 trail_transition_ps 85 amplitude_V 0.9 attempts 1}}
            break {charge_fC 20 amplitude_V 0.4 attempts 1}}
        {load_fF 40 runs {{charge_fC 100 width_ps 360 lead_transition_ps 15 trail_transition_ps 120 amplitude_V 0.9 attempts 1}
            {charge_fC 50 width_ps 240 lead_transition_ps 21 trail_transition_ps 95 amplitude_V 0.8 attempts 1}}
            break {charge_fC 20 amplitude_V 0.35 attempts 1}}
    }
    set table [dict create format jetcor-pulse-2 generator test kit ihp-sg13g2 library sg13g2_stdcell \
        corner typ_1p20V_25C cell hand type inv_1 vdd 1.2 temp 25 output Y strike [jetcor::strike::inputs] \
        edges [jetcor::pulse::edge_inputs $::session_header] \
        window {window_ps 2000.0 retries 3 return_V 0.01} charges_fC {100 50 20 10 5} loads_fF {10 20 40} \
        entries [list [dict create bias {A 0} rest 1 net Y diffusion n sensitive 1 loads $loads]] runs {made 13 again 0 skipped 2}]
    return [jetcor::pulsetable::check lookup $table]
}
set lookup [lookup_table]
set lookup_entry [jetcor::pulsetable::entry $lookup {A 0} Y n]

# At 70 fC, log-linear between 50 and 100 fC: fraction ln(1.4)/ln(2) = 0.4854268
test lookup-1 {off the grid in both axes, in the last interval of charge and of load} {
    format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 70 30]
} 310.8241

test lookup-2 {off the grid in both axes, in the first interval of load and between runs at both loads} {
    format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 70 15]
} 335.9698

test lookup-3 {a grid point gives its run} {
    jetcor::pulsetable::width $lookup $lookup_entry 50 20
} 270.0

test lookup-4 {gaps: at 15 fC and 15 fF, 10 fF has runs around it and 20 fF lies below its break} {
    format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 15 15]
} 89.6241

test lookup-5 {gaps: 30 fC at 20 fF lies between the break and the first upset, where no run was made} -body {
    jetcor::pulsetable::width $lookup $lookup_entry 30 15
} -returnCodes error -result {hand A=0 Y n: 30 fC lies between the break at 20 fC and the first upset at 50 fC at 20 fF, where no run was made}

test lookup-6 {at or below both breaks the width is zero} {
    list [jetcor::pulsetable::width $lookup $lookup_entry 5 15] [jetcor::pulsetable::width $lookup $lookup_entry 20 30]
} {0.0 0.0}

test lookup-7 {just outside the charges and loads fails} -body {
    list [catch {jetcor::pulsetable::width $lookup $lookup_entry 100.1 20} a] $a \
        [catch {jetcor::pulsetable::width $lookup $lookup_entry 4.99 20} b] $b \
        [catch {jetcor::pulsetable::width $lookup $lookup_entry 50 40.01} c] $c \
        [catch {jetcor::pulsetable::width $lookup $lookup_entry 50 9.99} d] $d
} -result {1 {hand: 100.1 fC lies outside the charge list} 1 {hand: 4.99 fC lies outside the charge list} 1 {hand: 40.01 fF lies outside the loads} 1 {hand: 9.99 fF lies outside the loads}}

test lookup-10 {a point on a grid load reads that load alone, though the next load has no run at its charge} {
    format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 30 10]
} 244.2507

# At 40 fF, 30 fC lies between the runs at 20 and 50 fC: 120 + (ln 1.5 / ln 2.5) * 120 = 173.1008 ps
test lookup-11 {a point on the last grid load reads that load alone, though the load below has no run at its charge} {
    set records [dict get $lookup_entry loads]
    lset records 2 [dict create load_fF 40 runs [list {*}[dict get [lindex $records 2] runs] {charge_fC 20 width_ps 120 lead_transition_ps 25 trail_transition_ps 75 amplitude_V 0.7 attempts 1}] \
        break {charge_fC 10 amplitude_V 0.3 attempts 1}]
    set entry [dict replace $lookup_entry loads $records]
    list [format %.4f [jetcor::pulsetable::width $lookup $entry 30 40]] [catch {jetcor::pulsetable::width $lookup $entry 30 39} message] $message
} {173.1008 1 {hand A=0 Y n: 30 fC lies between the break at 20 fC and the first upset at 50 fC at 20 fF, where no run was made}}

test lookup-8 {the last load and the largest charge are inside} {
    jetcor::pulsetable::width $lookup $lookup_entry 100 40
} 360.0

# Trail at 70 fC: 85 + 0.4854268 * 15 at 20 fF and 95 + 0.4854268 * 25 at 40 fF, then halfway
test lookup-12 {edge transitions off the grid in both axes, in the last intervals, each from its own column} {
    list [format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 70 30 trail_transition_ps]] \
        [format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 70 30 lead_transition_ps]] \
        [format %.4f [jetcor::pulsetable::width $lookup $lookup_entry 70 15 lead_transition_ps]]
} {99.7085 16.3302 13.3156}

test lookup-9 {an entry the table does not have fails} -body {
    jetcor::pulsetable::entry $lookup {A 1} Y n
} -returnCodes error -result {hand: no entry for A=1, Y n}

# COMPARISON

proc with_width {table load charge width} {
    set entries [dict get $table entries]
    set entry [lindex $entries 0]
    set records [dict get $entry loads]
    set record [lindex $records $load]
    set runs [dict get $record runs]
    lset runs $charge [dict replace [lindex $runs $charge] width_ps $width]
    lset records $load [dict replace $record runs $runs]
    lset entries 0 [dict replace $entry loads $records]
    return [dict replace $table entries $entries]
}

test compare-1 {the same table has no differences} {
    jetcor::pulsetable::differences $lookup $lookup
} {}

test compare-2 {a width 0.49 ps off a 50 ps run passes and 0.51 ps fails, in both orders} {
    set base [with_width $lookup 0 3 50]
    set near [with_width $lookup 0 3 50.49]
    set far [with_width $lookup 0 3 50.51]
    list [jetcor::pulsetable::differences $near $base] [jetcor::pulsetable::differences $base $near] \
        [jetcor::pulsetable::differences $far $base] [jetcor::pulsetable::differences $base $far]
} {{} {} {{A=0 Y n at 10 fF, 10 fC: width 50.51 ps, committed 50 ps}} {{A=0 Y n at 10 fF, 10 fC: width 50 ps, committed 50.51 ps}}}

test compare-3 {0.49% off a 400 ps run passes and 0.51% fails} {
    list [jetcor::pulsetable::differences [with_width $lookup 0 0 401.96] $lookup] \
        [jetcor::pulsetable::differences [with_width $lookup 0 0 402.04] $lookup]
} {{} {{A=0 Y n at 10 fF, 100 fC: width 402.04 ps, committed 400 ps}}}

test compare-4 {a break at another charge is a difference} {
    set moved [lookup_table]
    set entries [dict get $moved entries]
    set records [dict get [lindex $entries 0] loads]
    lset records 1 [dict create load_fF 20 runs [lrange [dict get [lindex $records 1] runs] 0 0] break {charge_fC 50 amplitude_V 0.5 attempts 1}]
    lset entries 0 [dict replace [lindex $entries 0] loads $records]
    jetcor::pulsetable::differences [dict replace $moved entries $entries] $lookup
} {{A=0 Y n at 20 fF: break at 50 fC, committed 20 fC}}

proc with_break_amplitude {table amplitude} {
    set entries [dict get $table entries]
    set records [dict get [lindex $entries 0] loads]
    lset records 0 [dict replace [lindex $records 0] break [dict create charge_fC 5 amplitude_V $amplitude attempts 1]]
    lset entries 0 [dict replace [lindex $entries 0] loads $records]
    return [dict replace $table entries $entries]
}

test compare-5 {a break amplitude 1.5 mV (0.375%) off passes and 2.5 mV (0.625%) fails, in both orders} {
    set base [with_break_amplitude $lookup 0.4]
    set near [with_break_amplitude $lookup 0.4015]
    set far [with_break_amplitude $lookup 0.4025]
    list [jetcor::pulsetable::differences $near $base] [jetcor::pulsetable::differences $base $near] \
        [jetcor::pulsetable::differences $far $base] [jetcor::pulsetable::differences $base $far]
} {{} {} {{A=0 Y n at 10 fF: break amplitude 0.4025 V, committed 0.4 V}} {{A=0 Y n at 10 fF: break amplitude 0.4 V, committed 0.4025 V}}}

test compare-6 {a fresh table from another strike is a difference} {
    set other [dict replace $lookup strike [dict replace [dict get $lookup strike] tau_a_ps 250.0]]
    llength [jetcor::pulsetable::differences $other $lookup]
} 1

# THE CHECKS

test second-run-1 {the second simulation takes the middle load and the second listed charge above its break} {
    jetcor::pulsecheck::chosen_run $lookup $lookup_entry
} {charge_fC 100 width_ps 380 lead_transition_ps 12 trail_transition_ps 100 amplitude_V 1 attempts 1 load_fF 20}

proc hand_output {n_swing n_charge p_swing p_charge} {
    return "HAND n swing=$n_swing charge=$n_charge last=4.1E-09\nHAND p swing=$p_swing charge=$p_charge last=4.1E-09\n"
}

test hand-1 {the node moving by Q/C in the diffusion's direction with Q integrated passes} {
    set log [write_file [file join $work hand_good.out] [hand_output -0.4997 -5.002e-15 0.4997 5.002e-15]]
    lmap row [dict get [jetcor::pulsecheck::judge_hand $log 4.1e-09 [file join $work hand_good.txt]] rows] {dict get $row swing_pct}
} {-0.0600 -0.0600}

test hand-2 {a swing of twice Q/C fails} -body {
    jetcor::pulsecheck::judge_hand [write_file [file join $work hand_double.out] [hand_output -1.0 -5e-15 1.0 5e-15]] 4.1e-09 [file join $work hand_double.txt]
} -returnCodes error -match glob -result {*n: the node moved -1 V, not -0.5 V within 1.0%*}

test hand-3 {a swapped direction fails} -body {
    jetcor::pulsecheck::judge_hand [write_file [file join $work hand_swapped.out] [hand_output 0.5 5e-15 -0.5 -5e-15]] 4.1e-09 [file join $work hand_swapped.txt]
} -returnCodes error -match glob -result {*n: the node moved 0.5 V, not -0.5 V within 1.0%*}

test hand-4 {1.01% more charge fails and 0.99% passes} {
    list [catch {jetcor::pulsecheck::judge_hand [write_file [file join $work hand_over.out] [hand_output -0.5 -5.0505e-15 0.5 5e-15]] 4.1e-09 [file join $work hand_over.txt]} a] \
        [catch {jetcor::pulsecheck::judge_hand [write_file [file join $work hand_under.out] [hand_output -0.5 -5.0495e-15 0.5 5e-15]] 4.1e-09 [file join $work hand_under.txt]}]
} {1 0}

test hand-6 {2% too little charge through the n diffusion fails} -body {
    jetcor::pulsecheck::judge_hand [write_file [file join $work hand_short.out] [hand_output -0.5 -4.9e-15 0.5 5e-15]] 4.1e-09 [file join $work hand_short.txt]
} -returnCodes error -match glob -result {*n: the integrated current is -4.9 fC, not -5 fC within 1.0%*}

test hand-5 {an output with no p line fails} -body {
    jetcor::pulsecheck::judge_hand [write_file [file join $work hand_half.out] "HAND n swing=-0.5 charge=-5e-15 last=4.1E-09\n"] 4.1e-09 [file join $work hand_half.txt]
} -returnCodes error -match glob -result {*no result for the p diffusion}

# The chosen run of the lookup table falls in 12 ps and rises back in 100 ps
proc second_output {begins ends {peak 0.2} {lead {1e-10 8.8e-11}} {trail {4.3e-10 5.3e-10}}} {
    lassign $lead lead_lower lead_upper
    lassign $trail trail_lower trail_upper
    return "SECOND peak=$peak begins=$begins ends=$ends lead_lower=$lead_lower lead_upper=$lead_upper trail_lower=$trail_lower trail_upper=$trail_upper last=8.1E-09\n"
}

test second-1 {the fresh run 1.05 ps and 0.28% off a 380 ps entry passes on the percentage, 1.01% and 3.84 ps fails} {
    set chosen [dict create bias {A 0} rest 1 net Y diffusion n]
    set run [jetcor::pulsecheck::chosen_run $lookup $lookup_entry]
    list [dict get [jetcor::pulsecheck::judge_second [write_file [file join $work second_near.out] [second_output 1e-10 4.8105e-10]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]] error_pct] \
        [catch {jetcor::pulsecheck::judge_second [write_file [file join $work second_far.out] [second_output 1e-10 4.8384e-10]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]} message] $message
} {0.2763 1 {hand: the fresh run gives 383.84 ps against the table's 380 ps, +1.011%, past 1.0% and 1.0 ps}}

test second-4 {a fresh run that stopped short of its stop time fails} -body {
    set chosen [dict create bias {A 0} rest 1 net Y diffusion n]
    set run [jetcor::pulsecheck::chosen_run $lookup $lookup_entry]
    jetcor::pulsecheck::judge_second [write_file [file join $work second_short.out] [string map {last=8.1E-09 last=8.09E-09} [second_output 1e-10 4.8e-10]]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]
} -returnCodes error -match glob -result {*the run stopped at 8.09E-09 s, before 8.1e-09 s}

test second-run-2 {an entry with one run above its break at the middle load fails} -body {
    set entries [dict get $lookup entries]
    set records [dict get [lindex $entries 0] loads]
    lset records 1 [dict create load_fF 20 runs [lrange [dict get [lindex $records 1] runs] 0 0] break {charge_fC 50 amplitude_V 0.5 attempts 1}]
    set entry [dict replace [lindex $entries 0] loads $records]
    jetcor::pulsecheck::chosen_run $lookup $entry
} -returnCodes error -result {hand: the entry has 1 runs above its break at 20 fF, fewer than two}

test second-3 {an amplitude 0.98% under the table's passes and 1.02% under fails} {
    set chosen [dict create bias {A 0} rest 1 net Y diffusion n]
    set run [jetcor::pulsecheck::chosen_run $lookup $lookup_entry]
    list [catch {jetcor::pulsecheck::judge_second [write_file [file join $work second_low.out] [second_output 1e-10 4.8e-10 0.2098]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]}] \
        [catch {jetcor::pulsecheck::judge_second [write_file [file join $work second_lower.out] [second_output 1e-10 4.8e-10 0.2102]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]} message] $message
} {0 1 {hand: the fresh run's amplitude is 0.9898 V against the table's 1 V, past 1.0%}}

test second-2 {a fresh run with no end crossing fails} -body {
    set chosen [dict create bias {A 0} rest 1 net Y diffusion n]
    set run [jetcor::pulsecheck::chosen_run $lookup $lookup_entry]
    jetcor::pulsecheck::judge_second [write_file [file join $work second_none.out] [second_output 1e-10 ""]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]
} -returnCodes error -match glob -result {*measure 'ends' failed}

test second-5 {edges 0.99 ps off pass, a trailing edge 1.01 ps and 1.01% off fails, and swapped edges fail} {
    set chosen [dict create bias {A 0} rest 1 net Y diffusion n]
    set run [jetcor::pulsecheck::chosen_run $lookup $lookup_entry]
    set judge {apply {{name lead trail} {
        jetcor::pulsecheck::judge_second [write_file [file join $::work $name] [second_output 1e-10 4.8e-10 0.2 $lead $trail]] \
            $::lookup [dict create bias {A 0} rest 1 net Y diffusion n] [jetcor::pulsecheck::chosen_run $::lookup $::lookup_entry] 8.1e-09 [file join $::work second.txt]
    }}}
    list [dict get [{*}$judge second_edges.out {1e-10 8.701e-11} {4.3e-10 5.2901e-10}] lead_ps] \
        [catch {{*}$judge second_trail.out {1e-10 8.8e-11} {4.3e-10 5.3101e-10}} a] $a \
        [catch {{*}$judge second_swapped.out {1e-10 0} {4.3e-10 4.42e-10}} b] $b
} {12.99 1 {hand: the fresh run's trail edge takes 101.01 ps against the table's 100 ps, past 1.0% and 1.0 ps} 1 {hand: the fresh run's lead edge takes 100.00 ps against the table's 12 ps, past 1.0% and 1.0 ps}}

test second-6 {a fresh run whose pulse misses a far threshold fails} -body {
    set chosen [dict create bias {A 0} rest 1 net Y diffusion n]
    set run [jetcor::pulsecheck::chosen_run $lookup $lookup_entry]
    jetcor::pulsecheck::judge_second [write_file [file join $work second_short_edge.out] [second_output 1e-10 4.8e-10 0.2 {"" 8.8e-11}]] $lookup $chosen $run 8.1e-09 [file join $work second.txt]
} -returnCodes error -match glob -result {*measure 'lead_lower' failed}

# REPORT

test report-rows-1 {a bias row: the sensitive net with its least upsetting charge at the smallest and largest load, runs made and skipped} {
    jetcor::pulsereport::bias_rows $lookup
} {{inv_1 A=0 1 {Y n (10 fC, 50 fC)} 11 4}}

test report-least-1 {a load with no run that upsets reads none} {
    list [jetcor::pulsereport::least {load_fF 1 runs {} break {charge_fC 1000 amplitude_V 0 attempts 1}}] \
        [jetcor::pulsereport::least [lindex [dict get $lookup_entry loads] 1]]
} {none {50 fC}}

test report-plot-2 {the plot draws the output entries that upset and no other} {
    jetcor::pulsereport::plot [file join $work session.png] $work [list $session_table]
    llength [regexp -all -inline {\n\n\n} [jetcor::read_text [file join $work session.dat] data]]
} 1

test report-plot-1 {gnuplot draws the pulse widths of a table} {
    set png [jetcor::pulsereport::plot [file join $work widths.png] $work [list $lookup]]
    expr {[file size $png] > 0}
} 1

test report-step-1 {a step's seconds with the core count of the make test stamp} {
    set steps [write_file [file join $work steps.txt] "tests 40\npulses 51\n"]
    set stamp [write_file [file join $work test.txt] "1900 s on 2 cores, 2026-12-20\n"]
    jetcor::pulsereport::step_line $steps pulses $stamp
} {51 s on 2 cores}

test report-step-2 {a garbled step time fails} -body {
    set steps [write_file [file join $work steps_garbled.txt] "pulses fifty\n"]
    jetcor::pulsereport::step_line $steps pulses [file join $work test.txt]
} -returnCodes error -match glob -result {*garbled step time 'pulses fifty'}

test report-step-3 {a stamp with no core count fails} -body {
    set stamp [write_file [file join $work test_garbled.txt] "1900 s\n"]
    jetcor::pulsereport::step_line [file join $work steps.txt] pulses $stamp
} -returnCodes error -match glob -result {*: no core count}

# PENDING

test tables-1 {a cell with no table must stand in the pending list, and a listed cell must have none} -setup {
    set models [file join $work models]
    file delete -force $models
    jetcor::pulsetable::write [jetcor::pulse::table_path $models ihp-sg13g2 typ_1p20V_25C sg13g2_inv_1] $session_table
    set pending [write_file [file join $work pending] "jetcor:pulse:sg13g2_inv_1/typ_1p20V_25C  test row\n"]
    set empty [write_file [file join $work pending_empty] "# nothing\n"]
} -body {
    list [catch {jetcor::cli::pulse_tables $models {ihp-sg13g2 typ_1p20V_25C} {inv_1} $pending} a] $a \
        [catch {jetcor::cli::pulse_tables $models {ihp-sg13g2 typ_1p20V_25C} {inv_1 nand2_1} $empty} b] $b
} -match glob -result {1 {jetcor:pulse:sg13g2_inv_1/typ_1p20V_25C stands in * but * exists} 1 {*sg13g2_nand2_1.pulse does not exist and jetcor:pulse:sg13g2_nand2_1/typ_1p20V_25C does not stand in *}}

cleanupTests
