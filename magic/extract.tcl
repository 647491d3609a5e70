crashbackups stop
drc off

if {[catch {

    # SETTINGS
    foreach name {PDK_ROOT JETCOR_CELL JETCOR_FOLDER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $env(JETCOR_CELL)
    set folder [file normalize $env(JETCOR_FOLDER)]
    set output [file join $folder $cell.magic.spice]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set layout [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $cell.mag]
    if {![file exists $layout]} {
        error "no layout $layout"
    }

    # WORK FOLDER
    set work [file join $root build magic $cell.[pid]]
    file mkdir $work $folder
    file delete $output
    cd $work

    # LAYOUT
    load $layout
    if {[cellname list exists $cell] == 0} {
        error "cell $cell was not read from $layout"
    }

    # EXTRACTION
    extract path $work
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # NETLIST
    # lvs goes first because it resets hierarchy and cthresh.
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $output
    if {![file exists $output]} {
        error "ext2spice wrote no $output"
    }

    cd $root
    file delete -force $work

} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}

puts "extract.tcl: wrote $output"
quit -noprompt
