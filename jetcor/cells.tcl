namespace eval jetcor::cells {
    # Jetcor's own cell table: output pin and its function in Liberty syntax
    variable table {
        inv_1   {output Y function {!A}}
        inv_8   {output Y function {!A}}
        nand2_1 {output Y function {!(A&B)}}
        nor3_1  {output Y function {!(A|B|C)}}
        a21oi_1 {output Y function {!((A1&A2)|B1)}}
        mux2_1  {output X function {(A0&!S)|(A1&S)}}
        xor2_1  {output X function {(A^B)}}
    }
}

proc jetcor::cells::types {} {
    variable table
    return [dict keys $table]
}

proc jetcor::cells::get {type} {
    variable table
    if {![dict exists $table $type]} {
        error "unknown cell type '$type': known types are [join [dict keys $table] {, }]"
    }
    return [dict get $table $type]
}

proc jetcor::cells::tokens {function} {
    set tokens {}
    set rest $function
    while {[string length [set rest [string trimleft $rest]]]} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> word rest]} {
            lappend tokens $word
        } elseif {[regexp {^([!&|^()])(.*)$} $rest -> symbol rest]} {
            lappend tokens $symbol
        } else {
            error "function '$function': cannot read '$rest'"
        }
    }
    return $tokens
}

# Input pins of a function, in order of first appearance
proc jetcor::cells::inputs {function} {
    set names {}
    foreach token [tokens $function] {
        if {[regexp {^[A-Za-z_]} $token] && $token ni $names} {
            lappend names $token
        }
    }
    return $names
}

proc jetcor::cells::evaluate {function values} {
    set expression ""
    foreach token [tokens $function] {
        switch -- $token {
            ! { append expression " !" }
            & { append expression " &&" }
            | { append expression " ||" }
            ^ { append expression " ^" }
            ( - ) { append expression " $token" }
            default {
                if {![dict exists $values $token]} {
                    error "function '$function': no value for input '$token'"
                }
                set value [dict get $values $token]
                if {$value ni {0 1}} {
                    error "function '$function': input '$token' is '$value', not 0 or 1"
                }
                append expression " $value"
            }
        }
    }
    return [expr "($expression) ? 1 : 0"]
}

# Every assignment of the named pins, as dicts, in counting order
proc jetcor::cells::assignments {names} {
    set result {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $names $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $state
    }
    return $result
}

# Sensitised arcs: one per related input and side state where the Boolean difference is 1
proc jetcor::cells::arcs {type} {
    set description [get $type]
    set output [dict get $description output]
    set function [dict get $description function]
    set inputs [inputs $function]
    set arcs {}
    foreach related $inputs {
        set others [lsearch -all -inline -not -exact $inputs $related]
        foreach state [assignments $others] {
            set low [evaluate $function [dict merge $state [list $related 0]]]
            set high [evaluate $function [dict merge $state [list $related 1]]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend arcs [dict create output $output related $related sense $sense state $state]
        }
    }
    return $arcs
}

proc jetcor::cells::when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc jetcor::cells::sdf_cond {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms "$pin == 1'b$value"
    }
    return [join $terms " && "]
}

# Output edge that an input edge gives under a sense
proc jetcor::cells::output_edge {sense input_edge} {
    switch -- $sense {
        positive_unate { return $input_edge }
        negative_unate { return [expr {$input_edge eq "rise" ? "fall" : "rise"}] }
        default { error "unknown timing sense '$sense'" }
    }
}

# Output edge that an input edge at a pin gives under a side state, by the function; a state
# that does not sensitise the pin fails
proc jetcor::cells::propagate {type related state input_edge} {
    set function [dict get [get $type] function]
    set low [evaluate $function [dict merge $state [list $related 0]]]
    set high [evaluate $function [dict merge $state [list $related 1]]]
    if {$low == $high} {
        error "$type: the state [when $state] does not sensitise $related"
    }
    return [output_edge [expr {$high ? "positive_unate" : "negative_unate"}] $input_edge]
}

proc jetcor::cells::input_edge {sense output_edge} {
    return [output_edge $sense $output_edge]
}

# Short name of an arc, used for run folders
proc jetcor::cells::arc_name {arc} {
    set name "[dict get $arc related]_[dict get $arc output]"
    append name [expr {[dict get $arc sense] eq "positive_unate" ? "_pos" : "_neg"}]
    foreach {pin value} [dict get $arc state] {
        append name "_$pin-$value"
    }
    return $name
}
