set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root jetcor]
package require jetcor

set kit ihp-sg13g2
set corner typ_1p20V_25C
set cell sg13g2_inv_1
set loads {1 300}
set charges {1000 200 100 50}
set folder [file join $root build pulse record]
file delete -force $folder
file mkdir $folder

set header [jetcor::libhead::read $kit $corner [list $cell]]
set vdd [jetcor::kit::corner $kit $corner vdd]
set onset [jetcor::pulse::onset_inputs $kit]
lassign [jetcor::pulse::cell_netlist $kit $cell $folder] text netlist
set entries [jetcor::pulse::entries $kit $cell $netlist]
set output [dict get [jetcor::pulse::cell_facts $kit $cell $netlist] output]

# table session
set grid {}
foreach load $loads {
    dict set grid $load 1
}
set all [lrepeat [llength $entries] $grid]
set lines [jetcor::pulse::table_lines $entries $all $charges $vdd $output $header $onset]
set deck [jetcor::pulse::write_deck [file join $folder table] $kit $corner $cell $text $entries [lindex $loads 0] $lines]
file copy -force [jetcor::deck::run $kit $deck] [file join $root tests cases pulse_session.out]

# held-out points: either side of entry 0's onset at 150 fF, one above the band, one in entry
# 3's band
set points {
    {round 0 entry 0 load_fF 150 charge_fC 170 band 1}
    {round 0 entry 0 load_fF 150 charge_fC 200 band 1}
    {round 0 entry 0 load_fF 40 charge_fC 400 band 0}
    {round 0 entry 3 load_fF 200 charge_fC 250 band 1}
}
set lines [jetcor::pulse::point_lines $points $entries [jetcor::pulse::pairs $entries] $vdd $output $header]
set deck [jetcor::pulse::write_deck [file join $folder points] $kit $corner $cell $text $entries [lindex $loads 0] $lines]
file copy -force [jetcor::deck::run $kit $deck] [file join $root tests cases pulse_points.out]

# the table session measuring a node the cell does not have
set lines [jetcor::pulse::table_lines $entries $all $charges $vdd Z $header $onset]
set deck [jetcor::pulse::write_deck [file join $folder misnamed] $kit $corner $cell $text $entries [lindex $loads 0] $lines]
file copy -force [jetcor::deck::run $kit $deck] [file join $root tests cases pulse_misnamed_node.out]

# boundary loads: entry 0 upsets at 1000 fC at 300 fF and holds at 3000 fF, and entry 3 upsets
# at 1 fF and holds at 3000 fF
set open {
    {entry 0 near_fF 300 far_fF 3000}
    {entry 3 near_fF 1 far_fF 3000}
}
set lines {}
set previous ""
set number 0
set pairs [jetcor::pulse::pairs $entries]
foreach interval $open {
    set entry [lindex $entries [dict get $interval entry]]
    set pair_index [lsearch -exact $pairs [list [dict get $entry net] [dict get $entry diffusion]]]
    lappend lines {*}[jetcor::pulseloads::boundary_lines $number $entry $pair_index $previous [dict get $interval near_fF] \
        [dict get $interval far_fF] [lindex $charges 0] $vdd $output $header]
    set previous $pair_index
    incr number
}
set deck [jetcor::pulse::write_deck [file join $folder boundaries] $kit $corner $cell $text $entries [lindex $loads 0] $lines]
file copy -force [jetcor::deck::run $kit $deck] [file join $root tests cases pulse_boundaries.out]
