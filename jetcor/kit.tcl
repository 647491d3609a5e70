namespace eval jetcor::kit {
    variable kits {
        sky130A {
            library sky130_fd_sc_hd
            prefix sky130_fd_sc_hd__
            liberty libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib
            schematic libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            layout libs.ref/sky130_fd_sc_hd/mag
            lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
            models libs.tech/combined/sky130.lib.spice
            magicrc libs.tech/magic/sky130A.magicrc
            netlist extracted
            supplies {
                VPWR {type primary_power level vdd}
                VGND {type primary_ground level 0}
                VPB {type nwell level vdd}
                VNB {type pwell level 0}
            }
            power VPWR
            ground VGND
            corners {
                tt_025C_1v80 {process tt temp 25 vdd 1.8 section tt}
                ss_100C_1v60 {process ss temp 100 vdd 1.6 section ss}
                ff_n40C_1v95 {process ff temp -40 vdd 1.95 section ff}
            }
            typical tt_025C_1v80
            reference_pct 10
            qs_fC 5.0
        }
        ihp-sg13g2 {
            library sg13g2_stdcell
            prefix sg13g2_
            liberty libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%s.lib
            schematic libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            lef libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
            models libs.tech/ngspice/models/cornerMOSlv.lib
            spiceinit libs.tech/ngspice/.spiceinit
            netlist shipped
            supplies {
                VDD {type primary_power level vdd}
                VSS {type primary_ground level 0}
            }
            power VDD
            ground VSS
            corners {
                typ_1p20V_25C {process tt temp 25 vdd 1.2 section mos_tt}
                slow_1p08V_125C {process ss temp 125 vdd 1.08 section mos_ss}
                fast_1p32V_m40C {process ff temp -40 vdd 1.32 section mos_ff}
            }
            typical typ_1p20V_25C
            reference_pct 25
            qs_fC 5.0
        }
    }
}

proc jetcor::kit::names {} {
    variable kits
    return [dict keys $kits]
}

proc jetcor::kit::get {kit {key ""}} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit '$kit': known kits are [join [dict keys $kits] {, }]"
    }
    set description [dict get $kits $kit]
    if {$key eq ""} {
        return $description
    }
    if {![dict exists $description $key]} {
        error "kit '$kit' has no setting '$key'"
    }
    return [dict get $description $key]
}

proc jetcor::kit::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

# Path of a kit file, reached through $PDK_ROOT
proc jetcor::kit::path {kit key args} {
    set relative [get $kit $key]
    if {[llength $args]} {
        set relative [format $relative {*}$args]
    }
    set path [file join [pdk_root] $kit $relative]
    if {![file exists $path]} {
        error "kit '$kit': $key file $path does not exist"
    }
    return $path
}

proc jetcor::kit::corner {kit corner {key ""}} {
    set corners [get $kit corners]
    if {![dict exists $corners $corner]} {
        error "kit '$kit' has no corner '$corner': its corners are [join [dict keys $corners] {, }]"
    }
    set description [dict get $corners $corner]
    if {$key eq ""} {
        return $description
    }
    return [dict get $description $key]
}

proc jetcor::kit::cell_name {kit type} {
    return "[get $kit prefix]$type"
}

proc jetcor::kit::cell_type {kit cell} {
    set prefix [get $kit prefix]
    if {[string first $prefix $cell] != 0} {
        error "cell '$cell' is not of kit '$kit'"
    }
    return [string range $cell [string length $prefix] end]
}

# Ports in the order of the kit's .subckt line
proc jetcor::kit::ports {kit cell} {
    set path [path $kit schematic]
    set channel [open $path]
    set ports {}
    set found 0
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports $rest
            # continuation lines
            while {[gets $channel line] >= 0 && [regexp {^\s*\+(.*)$} $line -> more]} {
                append ports " $more"
            }
            set found 1
            break
        }
    }
    close $channel
    if {!$found} {
        error "cell '$cell' has no .subckt line in $path"
    }
    set names {}
    foreach word $ports {
        if {[string first = $word] >= 0} {
            break
        }
        lappend names $word
    }
    return $names
}

proc jetcor::kit::supply_level {kit port vdd} {
    set supplies [get $kit supplies]
    if {![dict exists $supplies $port]} {
        return ""
    }
    set level [dict get $supplies $port level]
    if {$level eq "vdd"} {
        return $vdd
    }
    return $level
}

# Cell area from the kit's LEF SIZE statement
proc jetcor::kit::area {kit cell} {
    set path [path $kit lef]
    set channel [open $path]
    set inside 0
    set area ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)} $line -> width height]} {
            set area [expr {$width * $height}]
            break
        }
    }
    close $channel
    if {$area eq ""} {
        error "cell '$cell' has no SIZE in $path"
    }
    return $area
}

proc jetcor::kit::of_library {library} {
    foreach kit [names] {
        if {[get $kit library] eq $library} {
            return $kit
        }
    }
    error "no kit has the library '$library'"
}
