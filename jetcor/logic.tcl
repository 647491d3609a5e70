namespace eval jetcor::logic {
    # Free inputs of a design beyond which the search for a sensitising vector is refused
    variable search_inputs 16
}

# NETLIST

# Bits of a declaration: a scalar name, or one name per bit of a range
proc jetcor::logic::bits {range name} {
    if {$range eq ""} {
        return [list $name]
    }
    if {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> high low]} {
        error "netlist: range '$range' of $name is not \[HIGH:LOW\]"
    }
    set step [expr {$high >= $low ? -1 : 1}]
    set result {}
    for {set bit $high} {$bit != $low + $step} {incr bit $step} {
        lappend result "$name\[$bit\]"
    }
    return $result
}

# Net of a connection or assignment: a bit, a scalar or a constant 1'b0 / 1'h1
proc jetcor::logic::net {word context} {
    set word [string trim $word]
    if {[regexp {^1'[bhd]([01])$} $word -> value]} {
        return "const$value"
    }
    if {[regexp {^\\(\S+)$} $word -> escaped]} {
        return $escaped
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?$} $word]} {
        return $word
    }
    error "$context: '$word' is not one net or constant"
}

# Nets of one side of an assignment, most significant first: one net, a whole bus by its
# declared bits, or a concatenation of either
proc jetcor::logic::operands {side buses context} {
    set side [string trim $side]
    if {[regexp {^\{(.*)\}$} $side -> inner]} {
        set words [split $inner ,]
    } else {
        set words [list $side]
    }
    set result {}
    foreach word $words {
        set word [string trim $word]
        if {[dict exists $buses $word]} {
            lappend result {*}[dict get $buses $word]
        } else {
            lappend result [net $word $context]
        }
    }
    return $result
}

# A flat netlist as Yosys's write_verilog writes it: ports, assignments and cell instances with
# named connections. Anything else in the module fails.
proc jetcor::logic::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all -line {//.*$} $text "" text
    if {![regexp {module\s+(\S+)\s*\((.*?)\)\s*;(.*)\mendmodule\M} $text -> top header body]} {
        error "netlist: no module"
    }
    set inputs {}
    set outputs {}
    set buses {}
    set assigns {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|wire)\s*(\[[^\]]*\])?\s*(\S+)$} $statement -> kind range name]} {
            set name [string trimleft $name \\]
            if {$range ne ""} {
                dict set buses $name [bits $range $name]
            }
            if {$kind eq "input"} {
                lappend inputs {*}[bits $range $name]
            } elseif {$kind eq "output"} {
                lappend outputs {*}[bits $range $name]
            }
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            set context "netlist: assign $left = $right"
            set lefts [operands $left $buses $context]
            set rights [operands $right $buses $context]
            if {[llength $lefts] != [llength $rights]} {
                error "$context: [llength $lefts] nets on the left, [llength $rights] on the right"
            }
            foreach target $lefts source $rights {
                lappend assigns $target $source
            }
            continue
        }
        if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            set instance [string trimleft $instance \\]
            if {[dict exists $instances $instance]} {
                error "netlist: instance $instance stands twice"
            }
            set pins {}
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\s*\((.*)\)\s*$} $connection -> pin word]} {
                    error "netlist: instance $instance: connection '[string trim $connection]' is not .PIN(NET)"
                }
                dict set pins $pin [net $word "netlist: instance $instance pin $pin"]
            }
            dict set instances $instance [dict create cell $cell pins $pins]
            continue
        }
        error "netlist: unparsed statement '$statement'"
    }
    if {![llength $inputs]} {
        error "netlist: module $top has no input"
    }
    return [dict create top $top inputs $inputs outputs $outputs assigns $assigns instances $instances]
}

# EVALUATION

# Level of every net that the inputs decide, as 0 or 1. A net that nothing drives, or that an
# input left out of the vector reaches past every controlling level, stays out of the result.
proc jetcor::logic::evaluate {netlist kit vector} {
    set values [dict create const0 0 const1 1]
    dict for {name value} $vector {
        if {$name ni [dict get $netlist inputs]} {
            error "vector sets '$name', which is not an input of [dict get $netlist top]"
        }
        if {$value ni {0 1}} {
            error "vector sets $name to '$value', not 0 or 1"
        }
        dict set values $name $value
    }

    # cells by function, each with its inputs and output net
    set gates {}
    dict for {instance description} [dict get $netlist instances] {
        set cell [dict get $description cell]
        set table [jetcor::cells::get [jetcor::kit::cell_type $kit $cell]]
        set function [dict get $table function]
        set pins [dict get $description pins]
        set output [dict get $table output]
        if {![dict exists $pins $output]} {
            error "netlist: instance $instance leaves its output $output unconnected"
        }
        set nets {}
        foreach pin [jetcor::cells::inputs $function] {
            if {![dict exists $pins $pin]} {
                error "netlist: instance $instance leaves its input $pin unconnected"
            }
            dict set nets $pin [dict get $pins $pin]
        }
        lappend gates [list $function $nets [dict get $pins $output]]
    }

    # settle in as many sweeps as there are cells and assignments, since a combinational
    # netlist needs no more
    set sweeps [expr {[llength $gates] + [llength [dict get $netlist assigns]] / 2 + 1}]
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set changed 0
        foreach {left right} [dict get $netlist assigns] {
            if {[dict exists $values $right] && ![dict exists $values $left]} {
                dict set values $left [dict get $values $right]
                set changed 1
            }
        }
        foreach gate $gates {
            lassign $gate function nets output
            if {[dict exists $values $output]} {
                continue
            }
            # an output that every level of the undecided inputs gives alike is decided
            set known {}
            set unknown {}
            foreach {pin net} $nets {
                if {[dict exists $values $net]} {
                    dict set known $pin [dict get $values $net]
                } else {
                    lappend unknown $pin
                }
            }
            set results {}
            foreach completion [jetcor::cells::assignments $unknown] {
                dict set results [jetcor::cells::evaluate $function [dict merge $known $completion]] 1
            }
            if {[dict size $results] == 1} {
                dict set values $output [dict keys $results]
                set changed 1
            }
        }
        if {!$changed} {
            return $values
        }
    }
    error "netlist of [dict get $netlist top] did not settle in $sweeps sweeps: it has a loop"
}

# Levels that hold while the launching input moves: each net decided alike with it at 0 and at 1
proc jetcor::logic::steady {netlist kit vector launch} {
    if {[dict exists $vector $launch]} {
        error "vector sets the launching input $launch"
    }
    set low [evaluate $netlist $kit [dict merge $vector [list $launch 0]]]
    set high [evaluate $netlist $kit [dict merge $vector [list $launch 1]]]
    set result {}
    dict for {net value} $low {
        if {[dict exists $high $net] && [dict get $high $net] == $value} {
            dict set result $net $value
        }
    }
    return $result
}

# PATHS

proc jetcor::logic::vector_text {vector} {
    return [join [lmap {name value} $vector {string cat $name = $value}]]
}

# Levels of the instance pins that a path needs, as "INSTANCE PIN" to 0 or 1: the side inputs of
# its stages and the other inputs of its load gates. A pin whose level the vector leaves
# undecided, or a side input at another level than its stage's state, fails.
proc jetcor::logic::pin_levels {netlist kit vector launch stages load_pins} {
    set levels [steady $netlist $kit $vector $launch]
    set instances [dict get $netlist instances]
    set result {}
    set wanted {}
    foreach stage $stages {
        dict for {pin value} [dict get $stage state] {
            lappend wanted [dict get $stage instance] $pin $value
        }
    }
    foreach {instance pin} $load_pins {
        lappend wanted $instance $pin ""
    }
    foreach {instance pin value} $wanted {
        if {![dict exists $instances $instance pins $pin]} {
            error "netlist has no pin $instance/$pin"
        }
        set net [dict get $instances $instance pins $pin]
        if {![dict exists $levels $net]} {
            error "vector [vector_text $vector] leaves $instance/$pin (net $net) undecided while $launch moves"
        }
        set level [dict get $levels $net]
        if {$value ne "" && $level != $value} {
            error "vector [vector_text $vector] gives $instance/$pin level $level, not the stage's $value"
        }
        dict set result "$instance $pin" $level
    }
    return $result
}

# The first vector of the free inputs, counting from all 0 in the netlist's input order, under
# which every stage has its state and every load pin a level, with those levels
proc jetcor::logic::sensitise {netlist kit launch stages load_pins} {
    variable search_inputs
    if {$launch ni [dict get $netlist inputs]} {
        error "launching input $launch is not an input of [dict get $netlist top]"
    }
    set free [lsearch -all -inline -not -exact [dict get $netlist inputs] $launch]
    if {[llength $free] > $search_inputs} {
        error "[dict get $netlist top] has [llength $free] free inputs, past the search's $search_inputs"
    }
    set last ""
    foreach vector [jetcor::cells::assignments $free] {
        if {![catch {pin_levels $netlist $kit $vector $launch $stages $load_pins} levels]} {
            return [dict create vector $vector levels $levels]
        }
        set last $levels
    }
    error "no vector of [dict get $netlist top]'s inputs sensitises the path from $launch: the last tried failed with: $last"
}
