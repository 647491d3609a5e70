foreach name {JETCOR_VERILOG JETCOR_TOP JETCOR_LIBERTY JETCOR_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set liberty $::env(JETCOR_LIBERTY)
set defines {}
if {[info exists ::env(JETCOR_DEFINES)]} {
    foreach define $::env(JETCOR_DEFINES) {
        lappend defines -D$define
    }
}

# READ
# Load the library cells as black boxes first, so that a netlist of them (the chains) reads too
yosys read_liberty -lib $liberty
yosys read_verilog {*}$defines $::env(JETCOR_VERILOG)

# MAP
yosys synth -top $::env(JETCOR_TOP)
# Classic map in place of the default &nf, which crashes on a library without a buffer cell
yosys abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&put;map}
yosys opt_clean

# CHECK AND WRITE
yosys select -assert-none {t:$*}
yosys stat -liberty $liberty
yosys write_verilog -noattr $::env(JETCOR_NETLIST)

# EQUIVALENCE
# The mapped netlist against the design, with each cell read as its Liberty function
set top $::env(JETCOR_TOP)
yosys design -reset
yosys read_liberty -ignore_miss_func $liberty
yosys read_verilog $::env(JETCOR_NETLIST)
yosys rename $top gate
yosys read_verilog {*}$defines $::env(JETCOR_VERILOG)
yosys proc
yosys rename $top gold
yosys flatten
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert

