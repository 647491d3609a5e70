namespace eval jetcor::table {}

# Index of the interval that holds a value, the end intervals taking what lies beyond
proc jetcor::table::interval {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        error "an axis needs at least two values, not [llength $axis]"
    }
    set index 0
    while {$index < $count - 2 && $value >= [lindex $axis [expr {$index + 1}]]} {
        incr index
    }
    return $index
}

# Bilinear interpolation as OpenSTA's Table2 does it, rows along the first axis
proc jetcor::table::bilinear {first second rows x y} {
    if {[llength $rows] != [llength $first]} {
        error "table has [llength $rows] rows for [llength $first] values of its first axis"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "table row has [llength $row] values for [llength $second] values of its second axis"
        }
    }
    foreach axis [list $first $second] {
        for {set index 1} {$index < [llength $axis]} {incr index} {
            if {[lindex $axis $index] <= [lindex $axis [expr {$index - 1}]]} {
                error "axis {$axis} does not rise"
            }
        }
    }
    set i [interval $first $x]
    set j [interval $second $y]
    set x0 [lindex $first $i]
    set x1 [lindex $first [expr {$i + 1}]]
    set y0 [lindex $second $j]
    set y1 [lindex $second [expr {$j + 1}]]
    set dx [expr {($x - $x0) / double($x1 - $x0)}]
    set dy [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $dx) * (1 - $dy) * $v00 + (1 - $dx) * $dy * $v01
        + $dx * (1 - $dy) * $v10 + $dx * $dy * $v11}]
}
