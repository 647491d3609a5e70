package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jetcor]
package require jetcor

set netlist_cases [file join $root tests cases netlist]
set netlist_work [file join $root build test netlist]

proc netlist_case {name} {
    return [file join $::netlist_cases $name.spice]
}

# Run signoff's extraction of one cell into the test's own folders, from the repository root.
proc signoff_netlist {cell} {
    set folder [file join $::netlist_work signoff]
    file delete [file join $folder $cell.spice]
    set here [pwd]
    cd $::root
    try {
        exec signoff extract signoff/sky130_fd_sc_hd.toml $cell \
            --to $folder --out [file join $::netlist_work signoff-$cell] 2>@1
    } finally {
        cd $here
    }
    return [file join $folder $cell.spice]
}

proc shipped_block {kit cell} {
    set channel [open [jetcor::kit::path $kit schematic]]
    set text [read $channel]
    close $channel
    set start [string first "\n.subckt $cell " $text]
    set end [string first "\n.ends" $text $start]
    set end [string first "\n" $text [expr {$end + 1}]]
    return [string range $text [expr {$start + 1}] $end]
}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OUR EXTRACTION AGAINST SIGNOFF'S (DR-1)

foreach type [jetcor::cells::types] {
    set cell [jetcor::kit::cell_name sky130A $type]
    test netlist-dr1-$cell "extraction of $cell agrees with signoff extract" -body {
        set ours [file join $netlist_work ours]
        file delete [file join $ours $cell.spice]
        set path [jetcor::netlist::build sky130A $cell $ours]
        jetcor::netlist::compare $path [signoff_netlist $cell]
    } -result {}

    test netlist-ports-$cell "extraction of $cell has the kit's port order" -body {
        set netlist [jetcor::netlist::read_netlist [file join $netlist_work ours $cell.spice]]
        expr {[dict get $netlist ports] eq [jetcor::kit::ports sky130A $cell]}
    } -result 1
}

test netlist-missing-layout "a cell with no layout fails and leaves no file" -body {
    set folder [file join $netlist_work missing]
    file delete -force $folder
    list [catch {jetcor::netlist::build sky130A sky130_fd_sc_hd__absent_1 $folder} problem] \
        [string match "*no layout*" $problem] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

# CI once ran two path designs that each extracted inv_8 at once, and one of them found its
# netlist deleted by the other. A build must leave alone what another build is writing.
test netlist-others-files "a build leaves another build's files in its folder alone" -body {
    set folder [file join $netlist_work others]
    file delete -force $folder
    file mkdir $folder
    set others {sky130_fd_sc_hd__inv_1.magic.spice sky130_fd_sc_hd__inv_1.spice.partial}
    foreach name $others {
        set channel [open [file join $folder $name] w]
        puts $channel "another build"
        close $channel
    }
    jetcor::netlist::build sky130A sky130_fd_sc_hd__inv_1 $folder
    list [lsort [lmap path [glob -directory $folder *] {file tail $path}]] \
        [lmap name $others {string trim [file_text [file join $folder $name]]}]
} -result [list [lsort [list sky130_fd_sc_hd__inv_1.spice sky130_fd_sc_hd__inv_1.magic.spice \
    sky130_fd_sc_hd__inv_1.spice.partial]] {{another build} {another build}}]

test netlist-twice-at-once "two builds of one cell into one folder at once both succeed" -body {
    set folder [file join $netlist_work twice]
    file delete -force $folder
    file mkdir $folder
    set script [file join $netlist_work twice.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $root jetcor]]
    puts $channel {package require jetcor}
    puts $channel "puts \[[list jetcor::netlist::build sky130A sky130_fd_sc_hd__inv_1 $folder]\]"
    close $channel

    set pipes [lmap run {1 2} {open |[list [info nameofexecutable] $script 2>@1] r}]
    set outputs [lmap pipe $pipes {
        set text [string trim [read $pipe]]
        list [catch {close $pipe}] $text
    }]
    list $outputs [lmap path [glob -directory $folder *] {file tail $path}] \
        [jetcor::netlist::compare [file join $folder sky130_fd_sc_hd__inv_1.spice] \
            [file join $netlist_work ours sky130_fd_sc_hd__inv_1.spice]]
} -result [list [lrepeat 2 [list 0 [file join $netlist_work twice sky130_fd_sc_hd__inv_1.spice]]] \
    sky130_fd_sc_hd__inv_1.spice {}]

# SHIPPED NETLIST

test netlist-sg13g2-import "sg13g2_inv_1 is the shipped block" -body {
    set path [jetcor::netlist::build ihp-sg13g2 sg13g2_inv_1 [file join $netlist_work shipped]]
    set block [shipped_block ihp-sg13g2 sg13g2_inv_1]
    list [expr {[file_text $path] eq $block}] [expr {[string length $block] > 0}] \
        [dict get [jetcor::netlist::read_netlist $path] ports]
} -result {1 1 {Y A VDD VSS}}

test netlist-sg13g2-missing "a cell not in the kit's SPICE file fails" -body {
    jetcor::netlist::build ihp-sg13g2 sg13g2_absent_1 [file join $netlist_work shipped]
} -returnCodes error -match glob -result {*not in*}

# COMPARE

test netlist-compare-same "a netlist agrees with itself" -body {
    jetcor::netlist::compare [netlist_case nand2] [netlist_case nand2]
} -result {}

test netlist-compare-renamed "net names, device order and drain and source do not matter" -body {
    jetcor::netlist::compare [netlist_case nand2_renamed] [netlist_case nand2]
} -result {}

test netlist-compare-over "a net 1.02% over is reported" -body {
    set differences [jetcor::netlist::compare [netlist_case nand2_over] [netlist_case nand2]]
    list [llength $differences] [string match "net Y:*1.02%*" [lindex $differences 0]]
} -result {1 1}

test netlist-compare-under "a net 0.98% over is not reported" -body {
    jetcor::netlist::compare [netlist_case nand2_under] [netlist_case nand2]
} -result {}

test netlist-compare-width "a device of another width is reported" -body {
    set differences [jetcor::netlist::compare [netlist_case nand2_width] [netlist_case nand2]]
    list [llength $differences] [string match "device X2 *w=0.6 l=0.15 in ours, w=0.65 l=0.15 in theirs*" [lindex $differences 0]]
} -result {1 1}

test netlist-compare-missing "a missing file is an error" -body {
    jetcor::netlist::compare [netlist_case nand2_absent] [netlist_case nand2]
} -returnCodes error -match glob -result {*does not exist}

test netlist-compare-garbled "a garbled file is an error" -body {
    jetcor::netlist::compare [netlist_case nand2] [netlist_case nand2_garbled]
} -returnCodes error -match glob -result {*capacitor needs two nodes and a value}

test netlist-compare-unfinished "a .subckt with no .ends is an error" -body {
    jetcor::netlist::compare [netlist_case nand2_unfinished] [netlist_case nand2]
} -returnCodes error -match glob -result {*has no .ends}

test netlist-check-empty "a netlist with no devices is an error" -body {
    jetcor::netlist::check [netlist_case nand2_empty] nand2
} -returnCodes error -match glob -result {*holds no devices}

cleanupTests
