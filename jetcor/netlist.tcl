namespace eval jetcor::netlist {
    variable tolerance 0.01
    variable budget 2000
}

# BUILD

proc jetcor::netlist::build {kit cell folder} {
    set path [file join $folder $cell.spice]
    switch -- [jetcor::kit::get $kit netlist] {
        extracted {
            set text [extract $kit $cell $folder]
        }
        shipped {
            set text [import $kit $cell]
        }
        default {
            error "kit '$kit': unknown netlist setting '[jetcor::kit::get $kit netlist]'"
        }
    }

    # Write to a side file of this process and rename it, so that a failed build leaves no
    # partial netlist and two builds of one cell do not write into each other's file.
    file mkdir $folder
    set partial $path.[pid].partial
    set channel [open $partial w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    if {[catch {check $partial $cell} problem]} {
        file delete $partial
        error $problem
    }
    file rename -force $partial $path
    return $path
}

# The cell's block of the kit's SPICE file, as shipped
proc jetcor::netlist::import {kit cell} {
    set path [jetcor::kit::path $kit schematic]
    set channel [open $path]
    set block ""
    set inside 0
    while {[gets $channel line] >= 0} {
        if {!$inside && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            set inside 1
        }
        if {$inside} {
            append block $line \n
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                break
            }
        }
    }
    close $channel
    if {!$inside} {
        error "cell '$cell' is not in $path"
    }
    if {![regexp -nocase -line {^\s*\.ends\M} $block]} {
        error "cell '$cell' has no .ends in $path"
    }
    return $block
}

# Magic's extraction of the kit's layout, with ports in the kit schematic's order
proc jetcor::netlist::extract {kit cell folder} {
    set layout [file join [jetcor::kit::path $kit layout] $cell.mag]
    if {![file exists $layout]} {
        error "cell '$cell' has no layout $layout"
    }
    set magicrc [jetcor::kit::path $kit magicrc]
    set script [file join $jetcor::root magic extract.tcl]
    # Magic writes into a folder of this process alone, as make may extract one cell twice at once.
    set folder [file normalize [file join $folder magic.[pid]]]
    set output [file join $folder $cell.magic.spice]
    file delete -force $folder

    set command [list env PDK_ROOT=[jetcor::kit::pdk_root] JETCOR_CELL=$cell JETCOR_FOLDER=$folder \
        magic -dnull -noconsole -rcfile $magicrc $script]
    if {[catch {exec {*}$command << "" 2>@1} log]} {
        file delete -force $folder
        error "magic failed on $cell:\n[last_lines $log]"
    }
    if {![file exists $output]} {
        file delete -force $folder
        error "magic wrote no netlist for $cell:\n[last_lines $log]"
    }

    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete -force $folder
    return [reorder $text $cell [jetcor::kit::ports $kit $cell]]
}

proc jetcor::netlist::last_lines {log} {
    return [join [lrange [split [string trimright $log \n] \n] end-15 end] \n]
}

# Where a cell's .subckt header stands in a list of lines: the index of its .subckt line, the
# index of its last continuation line, and the words after the cell's name
proc jetcor::netlist::subckt_header {lines cell source} {
    for {set start 0} {$start < [llength $lines]} {incr start} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} [lindex $lines $start] -> name words] && $name eq $cell} {
            set end $start
            while {[regexp {^\s*\+(.*)$} [lindex $lines $end+1] -> more]} {
                append words " $more"
                incr end
            }
            return [list $start $end $words]
        }
    }
    error "$source has no .subckt $cell"
}

# Lines between a cell's .subckt line and its .ends, and the ports of its .subckt line
proc jetcor::netlist::subckt_body {text cell source} {
    set lines [split $text \n]
    lassign [subckt_header $lines $cell $source] start end ports
    set names {}
    foreach word $ports {
        if {[string first = $word] >= 0} {
            break
        }
        lappend names $word
    }
    set body {}
    for {set index [expr {$end + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            return [list $names $body]
        }
        lappend body $line
    }
    error "$source: .subckt $cell has no .ends"
}

# Rewrite the .subckt line of a netlist with the given port order
proc jetcor::netlist::reorder {text cell ports} {
    set lines [split $text \n]
    lassign [subckt_header $lines $cell netlist] start end words
    if {[lsort $words] ne [lsort $ports]} {
        error "$cell: extracted ports {$words} are not the kit's ports {$ports}"
    }
    return [join [lreplace $lines $start $end ".subckt $cell [join $ports]"] \n]
}

# A netlist that can be read and holds devices
proc jetcor::netlist::check {path cell} {
    set netlist [read_netlist $path]
    if {[dict get $netlist name] ne $cell} {
        error "netlist of $cell holds .subckt [dict get $netlist name]"
    }
    if {![llength [dict get $netlist devices]]} {
        error "netlist of $cell holds no devices"
    }
}

# READING

# SPICE number with an optional scale suffix
proc jetcor::netlist::number {word} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $word -> mantissa suffix]} {
        error "'$word' is not a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } elseif {$suffix ne ""} {
        set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            set scale [dict get $scales $letter]
        }
    }
    return [expr {$mantissa * $scale}]
}

# Cards of a file, continuations joined and comments dropped, each as {line words}
proc jetcor::netlist::cards {path} {
    set text [jetcor::read_text $path netlist]

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s[$;].*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set result {}
    foreach card $cards {
        lassign $card number line
        regsub -all {\s*=\s*} $line = line
        lappend result [list $number [regexp -all -inline {\S+} $line]]
    }
    return $result
}

# Name, ports, devices and total capacitance per net of a flat one-cell netlist
proc jetcor::netlist::read_netlist {path} {
    set name ""
    set ports {}
    set devices {}
    set capacitance {}
    set nets {}
    set state before
    foreach card [cards $path] {
        lassign $card number words
        set first [string tolower [lindex $words 0]]
        set where "$path:$number"

        if {$state ne "inside"} {
            if {$first eq ".subckt" && $state eq "before"} {
                if {[llength $words] < 2} {
                    error "$where: .subckt with no name"
                }
                set name [lindex $words 1]
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                set state inside
            } elseif {$first eq ".end"} {
                continue
            } elseif {$first eq ".subckt"} {
                error "$where: a second .subckt, the netlist is not flat"
            } else {
                error "$where: unexpected card '[lindex $words 0]' outside a .subckt"
            }
            continue
        }

        switch -glob -- $first {
            .ends {
                set state after
            }
            c* {
                if {[llength $words] < 4} {
                    error "$where: capacitor needs two nodes and a value"
                }
                lassign $words card a b value
                regexp -nocase {^c=(.*)$} $value -> value
                if {[catch {number $value} farads]} {
                    error "$where: capacitor value '$value' is not a number"
                }
                foreach net [list $a $b] {
                    set total $farads
                    if {[dict exists $capacitance $net]} {
                        set total [expr {[dict get $capacitance $net] + $farads}]
                    }
                    dict set capacitance $net $total
                    lappend nets $net
                }
            }
            m* - x* {
                set parameters {}
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } elseif {[dict size $parameters]} {
                        error "$where: '$word' after the parameters"
                    } else {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} {
                    error "$where: device needs nodes and a model"
                }
                set model [lindex $positional end]
                set nodes [lrange $positional 0 end-1]
                if {[string match m* $first] && [llength $nodes] != 4} {
                    error "$where: MOSFET needs four nodes"
                }
                set size {}
                foreach key {w l} {
                    if {[dict exists $parameters $key]} {
                        if {[catch {number [dict get $parameters $key]} value]} {
                            error "$where: $key '[dict get $parameters $key]' is not a number"
                        }
                        dict set size $key $value
                    } else {
                        dict set size $key ""
                    }
                }
                lappend devices [dict create name [lindex $words 0] model $model \
                    w [dict get $size w] l [dict get $size l] nodes $nodes]
                lappend nets {*}$nodes
            }
            default {
                error "$where: unexpected card '[lindex $words 0]'"
            }
        }
    }
    if {$state eq "before"} {
        error "$path holds no .subckt"
    }
    if {$state eq "inside"} {
        error "$path: .subckt $name has no .ends"
    }
    lappend nets {*}$ports
    return [dict create name $name ports $ports devices $devices \
        capacitance $capacitance nets [lsort -unique $nets]]
}

# MATCHING

# A device with w, l and four nodes is a MOSFET, whose drain and source may swap
proc jetcor::netlist::roles {device} {
    set nodes [dict get $device nodes]
    if {[llength $nodes] == 4 && [dict get $device w] ne "" && [dict get $device l] ne ""} {
        return {ds g ds b}
    }
    set roles {}
    for {set index 0} {$index < [llength $nodes]} {incr index} {
        lappend roles t$index
    }
    return $roles
}

proc jetcor::netlist::size {device} {
    set words {}
    foreach key {w l} {
        set value [dict get $device $key]
        if {$value ne ""} {
            set value [format %.6g $value]
        }
        lappend words $key=$value
    }
    return [join $words]
}

proc jetcor::netlist::kind {device sizes} {
    if {$sizes} {
        return "[dict get $device model] [size $device]"
    }
    return [dict get $device model]
}

# Device seen through a coloring of its nets, with drain and source unordered
proc jetcor::netlist::signature {device roles colors sizes} {
    set ends {}
    set others {}
    foreach node [dict get $device nodes] role $roles {
        if {$role eq "ds"} {
            lappend ends [dict get $colors $node]
        } else {
            lappend others $role [dict get $colors $node]
        }
    }
    return [list [kind $device $sizes] $others [lsort $ends]]
}

# Refine the net colorings of both netlists together until no class splits
proc jetcor::netlist::refine {pair colorings sizes} {
    set classes [llength [lsort -unique [concat {*}[lmap coloring $colorings {dict values $coloring}]]]]
    while 1 {
        set table {}
        set next {}
        foreach netlist $pair coloring $colorings {
            set incident {}
            foreach device [dict get $netlist devices] {
                set roles [roles $device]
                set signature [signature $device $roles $coloring $sizes]
                foreach node [dict get $device nodes] role $roles {
                    dict lappend incident $node [list $role $signature]
                }
            }
            set colored {}
            dict for {net color} $coloring {
                set around {}
                if {[dict exists $incident $net]} {
                    set around [lsort [dict get $incident $net]]
                }
                set key [list $color $around]
                if {![dict exists $table $key]} {
                    dict set table $key [dict size $table]
                }
                dict set colored $net [dict get $table $key]
            }
            lappend next $colored
        }
        set colorings $next
        if {[dict size $table] == $classes} {
            return $colorings
        }
        set classes [dict size $table]
    }
}

# Net classes of a coloring, as color and members
proc jetcor::netlist::classes {coloring} {
    set classes {}
    dict for {net color} $coloring {
        dict lappend classes $color $net
    }
    return $classes
}

# Device kinds with their nets named through a mapping
proc jetcor::netlist::placed {netlist mapping sizes} {
    set placed {}
    foreach device [dict get $netlist devices] {
        set nets {}
        foreach node [dict get $device nodes] {
            if {[dict exists $mapping $node]} {
                set node [dict get $mapping $node]
            }
            lappend nets $node
        }
        set device [dict replace $device nodes $nets]
        lappend placed [signature $device [roles $device] [identity $device] $sizes]
    }
    return [lsort $placed]
}

# Net mapping from ours to theirs that carries every device onto one of theirs, or empty
proc jetcor::netlist::match {ours theirs sizes} {
    variable budget
    if {[llength [dict get $ours nets]] != [llength [dict get $theirs nets]]} {
        return {}
    }

    # Ports and node 0 keep their names, other nets start alike.
    set colorings {}
    foreach netlist [list $ours $theirs] {
        set fixed [concat [dict get $netlist ports] 0]
        set coloring {}
        foreach net [dict get $netlist nets] {
            dict set coloring $net [expr {$net in $fixed ? "fixed $net" : "free"}]
        }
        lappend colorings $coloring
    }

    set steps $budget
    return [search [list $ours $theirs] $colorings $sizes steps 0]
}

proc jetcor::netlist::search {pair colorings sizes stepsName depth} {
    upvar 1 $stepsName steps
    if {[incr steps -1] < 0} {
        return {}
    }
    lassign $pair ours theirs
    lassign [refine $pair $colorings $sizes] ourColoring theirColoring
    set ourClasses [classes $ourColoring]
    set theirClasses [classes $theirColoring]

    # Classes must hold as many nets on each side.
    set open ""
    dict for {color members} $ourClasses {
        if {![dict exists $theirClasses $color]
            || [llength [dict get $theirClasses $color]] != [llength $members]} {
            return {}
        }
        if {[llength $members] > 1 && ($open eq "" || [llength $members] < [llength [dict get $ourClasses $open]])} {
            set open $color
        }
    }

    # Every class single, check the devices
    if {$open eq ""} {
        set mapping {}
        dict for {color members} $ourClasses {
            dict set mapping [lindex $members 0] [lindex [dict get $theirClasses $color] 0]
        }
        if {[placed $ours $mapping $sizes] eq [placed $theirs {} $sizes]} {
            return $mapping
        }
        return {}
    }

    # Pair one of our nets with each candidate, nearest capacitance first.
    set net [lindex [dict get $ourClasses $open] 0]
    set target [net_capacitance $ours $net]
    set candidates [lsort -real -index 0 [lmap candidate [dict get $theirClasses $open] {
        list [expr {abs([net_capacitance $theirs $candidate] - $target)}] $candidate
    }]]
    set picked "picked $depth"
    foreach candidate $candidates {
        set trial [list [dict replace $ourColoring $net $picked] \
            [dict replace $theirColoring [lindex $candidate 1] $picked]]
        set mapping [search $pair $trial $sizes steps [expr {$depth + 1}]]
        if {[dict size $mapping]} {
            return $mapping
        }
    }
    return {}
}

proc jetcor::netlist::net_capacitance {netlist net} {
    set capacitance [dict get $netlist capacitance]
    if {[dict exists $capacitance $net]} {
        return [dict get $capacitance $net]
    }
    return 0.0
}

# COMPARISON

proc jetcor::netlist::femto {farads} {
    return "[format %.5g [expr {$farads * 1e15}]] fF"
}

proc jetcor::netlist::compare {ours theirs} {
    variable tolerance
    set our [read_netlist $ours]
    set their [read_netlist $theirs]
    set differences {}

    # NAME AND PORTS
    if {[dict get $our name] ne [dict get $their name]} {
        lappend differences "cell [dict get $our name] in ours, [dict get $their name] in theirs"
    }
    set ourPorts [dict get $our ports]
    set theirPorts [dict get $their ports]
    if {[lsort $ourPorts] ne [lsort $theirPorts]} {
        lappend differences "ports {$ourPorts} in ours, {$theirPorts} in theirs"
    } elseif {$ourPorts ne $theirPorts} {
        lappend differences "port order {$ourPorts} in ours, {$theirPorts} in theirs"
    }

    # DEVICES
    set mapping [match $our $their 1]
    if {![dict size $mapping]} {
        set mapping [match $our $their 0]
        if {[dict size $mapping]} {
            lappend differences {*}[sizes $our $their $mapping]
        } else {
            lappend differences {*}[counts $our $their]
            set ourCount [llength [dict get $our nets]]
            set theirCount [llength [dict get $their nets]]
            if {$ourCount != $theirCount} {
                lappend differences "$ourCount nets in ours, $theirCount in theirs"
            } else {
                lappend differences "devices connect differently"
            }
        }
    }

    # CAPACITANCE
    if {![dict size $mapping]} {
        foreach net [concat $ourPorts 0] {
            if {$net in [dict get $their nets]} {
                dict set mapping $net $net
            }
        }
    }
    dict for {net theirNet} $mapping {
        set mine [net_capacitance $our $net]
        set reference [net_capacitance $their $theirNet]
        if {abs($mine - $reference) > $tolerance * abs($reference)} {
            set label [expr {$net eq $theirNet ? "net $net" : "net $net (theirs $theirNet)"}]
            if {$reference == 0.0} {
                lappend differences "$label: [femto $mine] in ours, none in theirs"
            } else {
                set percent [format %.2f [expr {100.0 * ($mine - $reference) / $reference}]]
                lappend differences "$label: [femto $mine] in ours, [femto $reference] in theirs ($percent%)"
            }
        }
    }
    return $differences
}

# Sizes of devices paired through a net mapping
proc jetcor::netlist::sizes {our their mapping} {
    set groups {}
    foreach device [dict get $their devices] {
        dict lappend groups [signature $device [roles $device] [identity $device] 0] $device
    }
    set differences {}
    set pending {}
    foreach device [dict get $our devices] {
        set nets [lmap node [dict get $device nodes] {dict get $mapping $node}]
        set placed [dict replace $device nodes $nets]
        dict lappend pending [signature $placed [roles $placed] [identity $placed] 0] $device
    }
    dict for {key devices} $pending {
        set others {}
        if {[dict exists $groups $key]} {
            set others [dict get $groups $key]
        }
        set unmatched {}
        foreach device $devices {
            set index [lsearch -exact [lmap other $others {size $other}] [size $device]]
            if {$index >= 0} {
                set others [lreplace $others $index $index]
            } else {
                lappend unmatched $device
            }
        }
        foreach device $unmatched other $others {
            lappend differences "device [dict get $device name] ([dict get $device model] at\
                [join [dict get $device nodes]]): [size $device] in ours, [size $other] in theirs\
                ([dict get $other name])"
        }
    }
    return $differences
}

proc jetcor::netlist::identity {device} {
    set coloring {}
    foreach node [dict get $device nodes] {
        dict set coloring $node $node
    }
    return $coloring
}

# Devices of each model and size, counted when no mapping exists
proc jetcor::netlist::counts {our their} {
    set tallies {}
    foreach netlist [list $our $their] {
        set tally {}
        foreach device [dict get $netlist devices] {
            dict incr tally [kind $device 1]
        }
        lappend tallies $tally
    }
    lassign $tallies ourTally theirTally
    set differences {}
    foreach key [lsort -unique [concat [dict keys $ourTally] [dict keys $theirTally]]] {
        set mine [expr {[dict exists $ourTally $key] ? [dict get $ourTally $key] : 0}]
        set reference [expr {[dict exists $theirTally $key] ? [dict get $theirTally $key] : 0}]
        if {$mine != $reference} {
            lappend differences "device $key: $mine in ours, $reference in theirs"
        }
    }
    return $differences
}
