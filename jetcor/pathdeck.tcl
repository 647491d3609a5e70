namespace eval jetcor::pathdeck {
    # Wire resistance that write_path_spice writes, and the one we run, in ohms
    variable written_wire_ohms 1e-4
    variable wire_ohms 1
    # Window after the input ramp: this multiple of the report's arrival, plus a margin in ps
    variable window_factor 3
    variable window_margin_ps 200
    variable slew_tolerance_pct 1
    # Levels closer than this are the same, in volts
    variable level_tolerance 1e-3
    variable options_keys {folder subckt header slew_ps load_fF arrival_ps pin_capacitance_fF load_levels}
}

# SUBCIRCUIT FILE

# The netlist we simulate of a cell: our extraction, or the kit's block as shipped
proc jetcor::pathdeck::cell_netlist {kit cell} {
    switch -- [jetcor::kit::get $kit netlist] {
        extracted {
            set path [file join $jetcor::root build netlist [jetcor::kit::get $kit library] $cell.spice]
            if {![file isfile $path]} {
                error "netlist $path does not exist: make it with 'tclsh jetcor/cli.tcl netlist $kit $cell'"
            }
            return [list [jetcor::read_text $path "netlist"] $path]
        }
        shipped {
            return [list [jetcor::netlist::import $kit $cell] "the kit's netlist of $kit"]
        }
        default {
            error "kit '$kit': unknown netlist setting '[jetcor::kit::get $kit netlist]'"
        }
    }
}

# The subcircuit file for write_path_spice's -lib_subckt_file, each cell's body in a file beside
# it. Each cell pulls its body in by .include, because write_path_spice takes the last word of
# every X card as another subcircuit and stops at a device card that ends in w=... l=.... The
# bodies are named by absolute path, because write_path_spice copies these lines into each
# deck's own .subckt file in its own folder.
proc jetcor::pathdeck::subckt_file {kit cells path} {
    set folder [file dirname [file normalize $path]]
    file mkdir $folder
    set lines {}
    foreach cell $cells {
        jetcor::kit::cell_type $kit $cell
        set ports [jetcor::kit::ports $kit $cell]
        lassign [cell_netlist $kit $cell] text source
        lassign [jetcor::netlist::subckt_body $text $cell $source] found body
        if {$found ne $ports} {
            error "$source: ports of $cell are {$found}, not the kit's {$ports}"
        }
        set body_path [file join $folder $cell.body]
        set channel [open $body_path w]
        puts $channel [join $body \n]
        close $channel
        lappend lines ".subckt $cell [join $ports]" ".include \"$body_path\"" ".ends" ""
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# READING A DECK

# Items of a deck: title, blank, comment, card, subckt, ends and directive, each with the
# subcircuit it stands in. Continuation lines join their card.
proc jetcor::pathdeck::read_deck {text} {
    set logical {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $logical]} {
            lset logical end "[lindex $logical end] $more"
        } else {
            lappend logical $line
        }
    }

    set items {}
    set scope ""
    set number 0
    foreach line $logical {
        incr number
        set trimmed [string trim $line]
        if {$number == 1} {
            lappend items [dict create type title text $line scope ""]
        } elseif {$trimmed eq ""} {
            lappend items [dict create type blank scope $scope]
        } elseif {[string index $trimmed 0] eq "*"} {
            lappend items [dict create type comment text $line scope $scope]
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $trimmed -> name ports]} {
            if {$scope ne ""} {
                error "deck: .subckt $name stands inside .subckt $scope"
            }
            set scope $name
            lappend items [dict create type subckt name $name ports [regexp -all -inline {\S+} $ports] scope $name]
        } elseif {[regexp -nocase {^\.ends\M} $trimmed]} {
            if {$scope eq ""} {
                error "deck: .ends outside a subcircuit"
            }
            lappend items [dict create type ends scope $scope]
            set scope ""
        } elseif {[regexp -nocase {^\.(\w+)} $trimmed -> directive]} {
            lappend items [dict create type directive name [string tolower $directive] text $trimmed scope $scope]
        } else {
            set words [regexp -all -inline {\S+} $trimmed]
            set kind [string tolower [string index $trimmed 0]]
            if {$kind ni {r c v x}} {
                error "deck: card '$trimmed' is not a resistor, capacitor, source or subcircuit"
            }
            lappend items [dict create type card kind $kind words $words scope $scope]
        }
    }
    if {$scope ne ""} {
        error "deck: .subckt $scope has no .ends"
    }
    return $items
}

# Node words of a card
proc jetcor::pathdeck::node_places {card} {
    set words [dict get $card words]
    if {[dict get $card kind] ne "x"} {
        return {1 2}
    }
    set places {}
    for {set place 1} {$place < [llength $words] - 1} {incr place} {
        lappend places $place
    }
    return $places
}

proc jetcor::pathdeck::nodes {card} {
    return [lmap place [node_places $card] {lindex [dict get $card words] $place}]
}

proc jetcor::pathdeck::cards {items scope} {
    return [lmap item $items {
        if {[dict get $item type] ne "card" || [dict get $item scope] ne $scope} continue
        set item
    }]
}

proc jetcor::pathdeck::subckt_ports {items name} {
    foreach item $items {
        if {[dict get $item type] eq "subckt" && [dict get $item name] eq $name} {
            return [dict get $item ports]
        }
    }
    error "deck has no .subckt $name"
}

# Top-level cards that place the stage subcircuits, in order
proc jetcor::pathdeck::stage_cards {items} {
    set result {}
    foreach card [cards $items ""] {
        if {[dict get $card kind] eq "x" && [regexp {^stage(\d+)$} [lindex [dict get $card words] end] -> number]} {
            lappend result $number $card
        }
    }
    return $result
}

# Gate stages of a write_path_spice deck as {stage instance cell from_pin to_pin}. The first
# stage is the wire from the input port and holds no gate.
proc jetcor::pathdeck::deck_stages {text} {
    set items [read_deck $text]
    set placed [stage_cards $items]
    if {![llength $placed]} {
        error "deck has no stages"
    }
    set result {}
    set first 1
    foreach {number card} $placed {
        set scope [lindex [dict get $card words] end]
        set gates {}
        foreach item $items {
            if {[dict get $item type] eq "comment" && [dict get $item scope] eq $scope
                    && [regexp {^\*\s*Gate\s+(\S+)\s+(\S+)\s*->\s*(\S+)\s*$} [dict get $item text] -> instance from to]} {
                lappend gates [list $instance $from $to]
            }
        }
        if {$first} {
            if {[llength $gates]} {
                error "deck stage $number holds a gate, but the first stage is the input port's wire"
            }
            set first 0
            continue
        }
        if {[llength $gates] != 1} {
            error "deck stage $number holds [llength $gates] gate comments, not one"
        }
        lassign [lindex $gates 0] instance from to
        set gate [gate_card $items $scope $instance]
        lappend result [dict create stage $number instance $instance cell [lindex [dict get $gate words] end] \
            from_pin $from to_pin $to]
    }
    if {![llength $result]} {
        error "deck has no gate stages"
    }
    return $result
}

proc jetcor::pathdeck::gate_card {items scope instance} {
    foreach card [cards $items $scope] {
        if {[dict get $card kind] eq "x" && [string equal -nocase [lindex [dict get $card words] 0] x$instance]} {
            return $card
        }
    }
    error "deck stage $scope has no card x$instance"
}

# CHECKS

proc jetcor::pathdeck::stage_name {index stage} {
    return "stage $index ([dict get $stage instance] [dict get $stage from_pin] -> [dict get $stage to_pin])"
}

# Each stage's output edge must follow from its input edge, its cell's function and its side
# state, and each input edge from the edge before it (DR-2)
proc jetcor::pathdeck::check_edges {kit stages start_edge} {
    set previous $start_edge
    set index 0
    foreach stage $stages {
        incr index
        set name [stage_name $index $stage]
        foreach key {in_edge out_edge state} {
            if {![dict exists $stage $key]} {
                error "$name has no $key"
            }
        }
        set in [dict get $stage in_edge]
        set out [dict get $stage out_edge]
        if {$in ni {rise fall} || $out ni {rise fall}} {
            error "$name: edges '$in' and '$out' are not rise or fall"
        }
        set description [jetcor::cells::get [jetcor::kit::cell_type $kit [dict get $stage cell]]]
        set function [dict get $description function]
        set related [dict get $stage from_pin]
        if {[dict get $stage to_pin] ne [dict get $description output]} {
            error "$name: [dict get $stage to_pin] is not the output of [dict get $stage cell]"
        }
        set sides [lsearch -all -inline -not -exact [jetcor::cells::inputs $function] $related]
        if {[llength $sides] == [llength [jetcor::cells::inputs $function]]} {
            error "$name: $related is not an input of [dict get $stage cell]"
        }
        set state [dict get $stage state]
        if {[lsort [dict keys $state]] ne [lsort $sides]} {
            error "$name: state {$state} does not set the side inputs {$sides}"
        }
        if {[catch {jetcor::cells::propagate [jetcor::kit::cell_type $kit [dict get $stage cell]] $related $state $in} expected]} {
            error "$name: $expected"
        }
        if {$out ne $expected} {
            error "$name: under state {$state} a $in at $related gives a $expected at the output, but the stage has $out"
        }
        if {$in ne $previous} {
            error "$name: its input edge $in does not follow the $previous before it"
        }
        set previous $out
    }
    return $previous
}

# Edge, slew in ps and full time in ps of the deck's input ramp, which must go from one rail
# to the other
proc jetcor::pathdeck::ramp {card vdd header} {
    variable level_tolerance
    set words [dict get $card words]
    if {![regexp -nocase {^pwl\s*\((.*)\)$} [join [lrange $words 3 end]] -> values]} {
        error "input source '[join $words]' is not a PWL"
    }
    set values [regexp -all -inline {\S+} $values]
    if {[llength $values] < 4 || [llength $values] % 2} {
        error "input source '[join $words]' has no whole points"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "input source '[join $words]': '$value' is not a number"
        }
    }
    lassign $values t0 v0 t1 v1
    if {$t0 != 0 || $t1 <= 0} {
        error "input source '[join $words]' does not ramp from time 0"
    }
    set rails [list [expr {abs($v0) < $level_tolerance && abs($v1 - $vdd) < $level_tolerance}] \
        [expr {abs($v0 - $vdd) < $level_tolerance && abs($v1) < $level_tolerance}]]
    if {$rails eq {0 0}} {
        error "input source '[join $words]' does not ramp between 0 and $vdd V"
    }
    foreach {time value} [lrange $values 4 end] {
        if {abs($value - $v1) >= $level_tolerance} {
            error "input source '[join $words]' moves again after its ramp"
        }
    }
    set edge [expr {[lindex $rails 0] ? "rise" : "fall"}]
    set lower [dict get $header thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $header thresholds slew_upper_threshold_pct_$edge]
    set slew [expr {$t1 * 1e12 * ($upper - $lower) / 100.0 / [dict get $header slew_derate_from_library]}]
    return [list $edge $slew [expr {$t1 * 1e12}]]
}

# NODE NAMES

# Names that ngspice measures can use: every character but letters, digits and underscores
# becomes an underscore, and a name taken already gets a number
proc jetcor::pathdeck::rename {names} {
    set map {}
    set taken {}
    foreach name $names {
        if {[dict exists $map $name]} {
            continue
        }
        if {$name eq "0"} {
            dict set map $name 0
            continue
        }
        set base [regsub -all {[^A-Za-z0-9_]} $name _]
        set candidate $base
        set count 1
        while {[dict exists $taken [string tolower $candidate]]} {
            incr count
            set candidate ${base}_$count
        }
        dict set taken [string tolower $candidate] 1
        dict set map $name $candidate
    }
    return $map
}

proc jetcor::pathdeck::relative {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] - 1
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    return [file join {*}$parts]
}

# WRAPPER

proc jetcor::pathdeck::option {options key} {
    if {![dict exists $options $key]} {
        error "path deck options have no $key"
    }
    return [dict get $options $key]
}

proc jetcor::pathdeck::number {value} {
    return [jetcor::deck::number $value]
}

# Every cell the stages place must be defined in the subcircuit file
proc jetcor::pathdeck::check_subckt {items subckt} {
    if {![file isfile $subckt]} {
        error "subcircuit file $subckt does not exist"
    }
    set defined {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [jetcor::read_text $subckt "subcircuit file"]] {
        dict set defined $name 1
    }
    foreach item $items {
        if {[dict get $item type] eq "card" && [dict get $item kind] eq "x" && [dict get $item scope] ne ""
                && ![dict exists $defined [lindex [dict get $item words] end]]} {
            error "$subckt does not define [lindex [dict get $item words] end]"
        }
    }
}

# New levels of the sources on each gate's side inputs and supplies, keyed by stage subcircuit
# and source, and the top-level nodes of each gate's pins on the path. write_path_spice ties
# side inputs from the first cube of the Boolean difference, which can sensitise another arc
# than the one timed, so every side input is set again from the stage's state.
proc jetcor::pathdeck::gate_sources {items placed stages found kit corner} {
    variable level_tolerance
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set levels {}
    set pins {}
    set index 0
    foreach stage $stages deck_stage $found {
        incr index
        set name [stage_name $index $stage]
        set scope stage[dict get $deck_stage stage]
        set cell [dict get $stage cell]
        set ports [jetcor::kit::ports $kit $cell]
        set nodes [nodes [gate_card $items $scope [dict get $stage instance]]]
        if {[llength $nodes] != [llength $ports]} {
            error "$name: card x[dict get $stage instance] has [llength $nodes] nodes for the ports {$ports} of $cell"
        }

        set wanted {}
        foreach port $ports node $nodes {
            set level [jetcor::kit::supply_level $kit $port $vdd]
            if {$level ne ""} {
                dict set wanted $node [list supply $port $level]
            } elseif {[dict exists $stage state $port]} {
                dict set wanted $node [list side $port [expr {[dict get $stage state $port] ? $vdd : 0}]]
            }
        }
        foreach card [cards $items $scope] {
            set words [dict get $card words]
            if {[dict get $card kind] ne "v" || ![dict exists $wanted [lindex $words 1]]} {
                continue
            }
            lassign [dict get $wanted [lindex $words 1]] role port level
            if {[lindex $words 2] ne "0" || [llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "$name: $port is driven by '[join $words]', not a level against 0"
            }
            if {$role eq "supply" && abs([lindex $words 3] - $level) >= $level_tolerance} {
                error "$name: supply $port is at [lindex $words 3] V, but $corner is at $level V"
            }
            dict set levels $scope [lindex $words 0] $level
            dict unset wanted [lindex $words 1]
        }
        dict for {node description} $wanted {
            lassign $description role port
            error "$name: $role input $port has no source"
        }

        # gate pins on the path are ports of their stage, so the top level can measure them
        set stage_ports [subckt_ports $items $scope]
        set top [nodes [dict get $placed [dict get $deck_stage stage]]]
        foreach key {from_pin to_pin} {
            set place [lsearch -exact $stage_ports [lindex $nodes [lsearch -exact $ports [dict get $stage $key]]]]
            if {$place < 0} {
                error "$name: [dict get $stage instance]/[dict get $stage $key] is not a port of $scope"
            }
            dict set pins $index $key [lindex $top $place]
        }
    }
    return [list $levels $pins]
}

# Off-path load gates that a deck places, each as its instance and the pins that
# write_path_spice ties to a source, flat as INSTANCE PIN pairs in deck order
proc jetcor::pathdeck::load_pins {text kit} {
    set items [read_deck $text]
    set result {}
    foreach {gate source} [load_gate_sources $items [stage_cards $items] [deck_stages $text] $kit] {
        lappend result {*}$gate
    }
    return $result
}

# Each load gate pin with the source card that ties it, as {INSTANCE PIN} {SCOPE SOURCE} pairs.
# The stage's own gate is the card of its gate comment, and every other cell card is a load.
proc jetcor::pathdeck::load_gate_sources {items placed found kit} {
    set gates {}
    foreach deck_stage $found {
        dict set gates stage[dict get $deck_stage stage] [string tolower x[dict get $deck_stage instance]] 1
    }
    set supplies [jetcor::kit::get $kit supplies]
    set result {}
    foreach scope [lmap {number card} $placed {lindex [dict get $card words] end}] {
        set sources {}
        foreach card [cards $items $scope] {
            if {[dict get $card kind] eq "v"} {
                dict set sources [lindex [dict get $card words] 1] [lindex [dict get $card words] 0]
            }
        }
        foreach card [cards $items $scope] {
            set words [dict get $card words]
            if {[dict get $card kind] ne "x" || [dict exists $gates $scope [string tolower [lindex $words 0]]]} {
                continue
            }
            set instance [string range [lindex $words 0] 1 end]
            set cell [lindex $words end]
            set ports [jetcor::kit::ports $kit $cell]
            set nodes [nodes $card]
            if {[llength $nodes] != [llength $ports]} {
                error "deck: load gate [lindex $words 0] in $scope has [llength $nodes] nodes for the ports {$ports} of $cell"
            }
            foreach port $ports node $nodes {
                if {[dict exists $supplies $port] || ![dict exists $sources $node]} {
                    continue
                }
                lappend result [list $instance $port] [list $scope [dict get $sources $node]]
            }
        }
    }
    return $result
}

# New levels of the sources on the load gates' other inputs, keyed by stage subcircuit and
# source, from levels keyed "INSTANCE PIN" as 0 or 1. write_path_spice ties them all to 0.
proc jetcor::pathdeck::load_sources {items placed found kit vdd load_levels} {
    set levels {}
    foreach {gate source} [load_gate_sources $items $placed $found $kit] {
        if {![dict exists $load_levels $gate]} {
            error "deck: load gate pin [join $gate /] has no level"
        }
        set value [dict get $load_levels $gate]
        if {$value ni {0 1}} {
            error "deck: load gate pin [join $gate /] has level '$value', not 0 or 1"
        }
        dict set levels {*}$source [expr {$value ? $vdd : 0}]
    }
    return $levels
}

# Capacitors for the fanout pins that write_path_spice leaves open, keyed by stage subcircuit.
# A node on one card only is open: a wire's end is a fanout pin off the path, and a cell's
# output is an off-path load cell's, which floats as write_path_spice leaves it.
proc jetcor::pathdeck::open_pins {items placed kit pin_capacitance_fF} {
    set loads {}
    foreach scope [lmap {number card} $placed {lindex [dict get $card words] end}] {
        set uses {}
        foreach card [cards $items $scope] {
            foreach node [nodes $card] {
                dict lappend uses $node $card
            }
        }
        set ports [subckt_ports $items $scope]
        dict for {node users} $uses {
            if {[llength $users] > 1 || $node in $ports || $node eq "0"} {
                continue
            }
            set card [lindex $users 0]
            if {[dict get $card kind] eq "x"} {
                set cell [lindex [dict get $card words] end]
                set port [lindex [jetcor::kit::ports $kit $cell] [lsearch -exact [nodes $card] $node]]
                if {$port ne [dict get [jetcor::cells::get [jetcor::kit::cell_type $kit $cell]] output]} {
                    error "deck: pin $port of [lindex [dict get $card words] 0] in $scope is open"
                }
                continue
            }
            if {![dict exists $pin_capacitance_fF $node]} {
                error "deck: fanout pin $node in $scope is open and has no input capacitance"
            }
            dict lappend loads $scope [list $node [dict get $pin_capacitance_fF $node]]
        }
    }
    return $loads
}

# Cards of the deck with renamed nodes, 1 ohm wires, new source levels, open pins loaded and
# the replaced cards in place
proc jetcor::pathdeck::circuit_lines {items map levels loads {replaced {}}} {
    variable written_wire_ohms
    variable wire_ohms
    set lines {}
    foreach item [lrange $items 1 end] {
        set scope [dict get $item scope]
        switch -- [dict get $item type] {
            blank {
                lappend lines ""
            }
            comment {
                lappend lines [dict get $item text]
            }
            directive {
                if {[dict get $item name] ni {include tran print end}} {
                    error "deck: directive '[dict get $item text]' is not one write_path_spice writes"
                }
            }
            subckt {
                lappend lines ".subckt [dict get $item name] [join [lmap node [dict get $item ports] {dict get $map $node}]]"
            }
            ends {
                set count 0
                foreach load [expr {[dict exists $loads $scope] ? [dict get $loads $scope] : {}}] {
                    lassign $load node fF
                    lappend lines "Cpin[incr count] [dict get $map $node] 0 [number [expr {$fF * 1e-15}]]"
                }
                lappend lines ".ends"
            }
            card {
                set words [dict get $item words]
                if {[dict exists $replaced $scope [lindex $words 0]]} {
                    lappend lines [dict get $replaced $scope [lindex $words 0]]
                    continue
                }
                foreach place [node_places $item] {
                    lset words $place [dict get $map [lindex $words $place]]
                }
                # The PSP models of sg13g2 fail their operating point with 1e-4 ohm wires, and
                # 1 ohm times tens of fF is femtoseconds, so wires are 1 ohm.
                if {[dict get $item kind] eq "r" && [string is double -strict [lindex $words 3]]
                        && abs([lindex $words 3] - $written_wire_ohms) < $written_wire_ohms * 1e-3} {
                    lset words 3 [number $wire_ohms]
                }
                if {[dict get $item kind] eq "v" && [dict exists $levels $scope [lindex $words 0]]} {
                    lset words 3 [number [dict get $levels $scope [lindex $words 0]]]
                }
                lappend lines [join $words]
            }
        }
    }
    return $lines
}

# Delay from the input node's crossing to the output node's, and output slew, of each stage and
# of the whole path, each echoed on a line of its own
proc jetcor::pathdeck::measure_lines {stages pins map header vdd start end} {
    set derate [dict get $header slew_derate_from_library]
    set lines {}
    set index 0
    foreach stage $stages {
        incr index
        set in_edge [dict get $stage in_edge]
        set out_edge [dict get $stage out_edge]
        set in [jetcor::deck::levels $header $vdd $in_edge]
        set out [jetcor::deck::levels $header $vdd $out_edge]
        set from [dict get $map [dict get $pins $index from_pin]]
        set to [dict get $map [dict get $pins $index to_pin]]
        set first [expr {$out_edge eq "rise" ? "lower" : "upper"}]
        set last [expr {$out_edge eq "rise" ? "upper" : "lower"}]
        lappend lines "* [stage_name $index $stage]" \
            "meas tran delay_$index trig v($from) val=[number [dict get $in input]] $in_edge=1 targ v($to) val=[number [dict get $out output]] $out_edge=1" \
            "meas tran edge_$index trig v($to) val=[number [dict get $out $first]] $out_edge=1 targ v($to) val=[number [dict get $out $last]] $out_edge=1" \
            "let slew_$index = edge_$index / [number $derate]" \
            "echo \"STAGE $index delay=\$&delay_$index slew=\$&slew_$index\""
    }
    lassign $start start_node start_edge
    lassign $end end_node end_edge
    set in [jetcor::deck::levels $header $vdd $start_edge]
    set out [jetcor::deck::levels $header $vdd $end_edge]
    lappend lines "* whole path" \
        "meas tran path trig v([dict get $map $start_node]) val=[number [dict get $in input]] $start_edge=1 targ v([dict get $map $end_node]) val=[number [dict get $out output]] $end_edge=1" \
        "echo \"PATH delay=\$&path\""
    return $lines
}

# The circuit of the deck we run from a write_path_spice deck, with the facts its control lines
# need. Stages are the report's, each with the side state of its timed arc. The options are
# folder (where the deck runs), subckt (a subcircuit file that defines every cell, such as the
# deck's own), header (from jetcor::libhead::read), slew_ps, load_fF, arrival_ps (the report's,
# at the end port), pin_capacitance_fF (INST/PIN to fF, for the pins that the deck leaves open)
# and load_levels ("INST PIN" to 0 or 1, for the other inputs of every load gate). A launch
# card, where given, replaces the input port's ramp source.
proc jetcor::pathdeck::circuit {text kit corner stages options {launch ""}} {
    variable slew_tolerance_pct
    variable options_keys
    foreach key $options_keys {
        set $key [option $options $key]
    }
    foreach key {slew_ps load_fF arrival_ps} {
        if {![string is double -strict [set $key]] || [set $key] < 0 || ($key ne "load_fF" && [set $key] == 0)} {
            error "path deck option $key is '[set $key]', not a positive number"
        }
    }
    set vdd [jetcor::kit::corner $kit $corner vdd]
    set items [read_deck $text]
    set found [deck_stages $text]
    jetcor::paths::match $stages $found

    # input ramp and edges
    set placed [stage_cards $items]
    set start_node [lindex [nodes [lindex $placed 1]] 0]
    set end_node [lindex [nodes [lindex $placed end]] end]
    set sources [lmap card [cards $items ""] {
        if {[dict get $card kind] ne "v" || [lindex [nodes $card] 0] ne $start_node} continue
        set card
    }]
    if {[llength $sources] != 1} {
        error "deck has [llength $sources] sources on its input port $start_node, not one"
    }
    set ramp_card [lindex $sources 0]
    lassign [ramp $ramp_card $vdd $header] start_edge ramp_slew ramp_ps
    if {abs($ramp_slew - $slew_ps) > $slew_ps * $slew_tolerance_pct / 100.0} {
        error "deck's input ramp has a slew of [format %.4g $ramp_slew] ps, not $slew_ps ps"
    }
    set end_edge [check_edges $kit $stages $start_edge]

    # circuit
    check_subckt $items $subckt
    set names {}
    foreach item $items {
        switch -- [dict get $item type] {
            subckt { lappend names {*}[dict get $item ports] }
            card { lappend names {*}[nodes $item] }
        }
    }
    set map [rename $names]
    lassign [gate_sources $items $placed $stages $found $kit $corner] levels pins
    dict for {scope sources} [load_sources $items $placed $found $kit $vdd $load_levels] {
        dict for {source level} $sources {
            dict set levels $scope $source $level
        }
    }
    set loads [open_pins $items $placed $kit $pin_capacitance_fF]
    set replaced {}
    if {$launch ne ""} {
        set source [lindex [dict get $ramp_card words] 0]
        dict set replaced "" $source "$source [dict get $map $start_node] 0 $launch"
    }

    file mkdir $folder
    set lines [list [dict get [lindex $items 0] text] [jetcor::deck::models $kit $corner $folder] \
        ".include \"[relative $folder $subckt]\"" ".temp [jetcor::kit::corner $kit $corner temp]" ".option numdgt=8"]
    lappend lines {*}[circuit_lines $items $map $levels $loads $replaced]
    lappend lines "" "* END PORT LOAD" "Cload [dict get $map $end_node] 0 [number [expr {$load_fF * 1e-15}]]" ""
    return [dict create lines $lines map $map pins $pins vdd $vdd ramp_ps $ramp_ps \
        start [list $start_node $start_edge] end [list $end_node $end_edge]]
}

# The deck we run from a write_path_spice deck, with the options of jetcor::pathdeck::circuit
proc jetcor::pathdeck::wrap {text kit corner stages options} {
    variable window_factor
    variable window_margin_ps
    set built [circuit $text $kit $corner $stages $options]
    set map [dict get $built map]
    set pins [dict get $built pins]
    lassign [dict get $built start] start_node start_edge
    lassign [dict get $built end] end_node end_edge

    # window
    set fastest [dict get $built ramp_ps]
    foreach stage $stages {
        set fastest [expr {min($fastest, [dict get $stage slew_ps])}]
    }
    set step [expr {$fastest / $jetcor::deck::steps_per_edge}]
    set stop [expr {[dict get $built ramp_ps] + $window_factor * [option $options arrival_ps] + $window_margin_ps}]

    set lines [dict get $built lines]
    set saved [list [dict get $map $start_node] [dict get $map $end_node]]
    dict for {index stage_pins} $pins {
        lappend saved {*}[lmap pin [dict values $stage_pins] {dict get $map $pin}]
    }
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save [join [lsort -unique $saved]]" \
        "tran [number [expr {$step * 1e-12}]] [number [expr {$stop * 1e-12}]]" \
        {*}[measure_lines $stages $pins $map [option $options header] [dict get $built vdd] [list $start_node $start_edge] [list $end_node $end_edge]] \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# RUNNING

proc jetcor::pathdeck::run {folder deck_text kit} {
    if {[dict exists [jetcor::kit::get $kit] spiceinit] && ![file isfile [file join $folder .spiceinit]]} {
        error "$folder has no .spiceinit: wrap the deck for this folder"
    }
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel $deck_text
    close $channel
    return [jetcor::deck::run $kit $deck]
}

# Path delay and each stage's delay and slew, in ps; a missing or failed measure fails
proc jetcor::pathdeck::parse {log stages} {
    set text [jetcor::read_text $log "path run output"]
    set found {}
    set path ""
    foreach line [split $text \n] {
        if {[regexp {^STAGE (\d+) (.*)$} $line -> index rest]} {
            dict set found $index $rest
        } elseif {[regexp {^PATH (.*)$} $line -> rest]} {
            set path $rest
        }
    }

    set results {}
    set index 0
    foreach stage $stages {
        incr index
        set context "$log: [stage_name $index $stage]"
        if {![dict exists $found $index]} {
            error "$context: no result"
        }
        set rest [dict get $found $index]
        set delay [jetcor::measure::value $rest delay $context]
        set slew [jetcor::measure::value $rest slew $context]
        if {$slew <= 0} {
            error "$context: output slew $slew is not positive"
        }
        lappend results [dict create delay_ps [expr {$delay * 1e12}] slew_ps [expr {$slew * 1e12}]]
    }
    if {$path eq ""} {
        error "$log: whole path: no result"
    }
    set delay [jetcor::measure::value $path delay "$log: whole path"]
    return [dict create path_ps [expr {$delay * 1e12}] stages $results]
}
