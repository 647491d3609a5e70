namespace eval jetcor::corners {}

# Reference items and median figures of a signoff report.json, as a dict from tcllib json
proc jetcor::corners::decisions {kit report} {
    if {![dict exists $report checks reference items]} {
        error "signoff's report has no reference section"
    }
    if {![dict exists $report figures]} {
        error "signoff's report has no figures section"
    }
    set bound [jetcor::kit::get $kit reference_pct]
    set items {}
    foreach item [dict get $report checks reference items] {
        if {![dict exists $item name] || ![dict exists $item status]} {
            error "signoff's reference item '$item' has no name or status"
        }
        dict set items [dict get $item name] [dict get $item status]
    }

    set result {}
    foreach corner [dict keys [jetcor::kit::get $kit corners]] {
        set found {}
        dict for {name value} [dict get $report figures] {
            if {[regexp "^kit_median_error_${corner}_(extracted|plain)_pct\$" $name -> netlist]} {
                lappend found $netlist $value
            }
        }
        if {[llength $found] != 2} {
            error "signoff's report has [expr {[llength $found] / 2}] kit median figures of $corner, not one"
        }
        lassign $found netlist median
        if {![string is double -strict $median] || $median < 0} {
            error "signoff's kit median of $corner is '$median', not a number"
        }
        if {![dict exists $items $corner/$netlist]} {
            error "signoff's report has no reference item $corner/$netlist"
        }
        set status [dict get $items $corner/$netlist]
        if {$status ni {pass fail}} {
            error "signoff's reference item $corner/$netlist is '$status', neither pass nor fail"
        }
        set decision [expr {$median <= $bound ? "written" : "left_out"}]

        # our bound and signoff's item must agree, or the kit's bound here is stale
        if {($decision eq "written") != ($status eq "pass")} {
            error "$corner: median [format %.2f $median]% against our bound of $bound% disagrees with signoff's item, which is '$status'"
        }
        lappend result [dict create corner $corner median $median bound $bound netlist $netlist decision $decision]
    }
    return $result
}

# Corners given a lib in a project configuration, by their [[corner]] tables
proc jetcor::corners::configured {text} {
    set result {}
    set name ""
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[?([^\]]+)\]\]?\s*$} $line -> table]} {
            set inside [expr {$table eq "corner"}]
            set name ""
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
            continue
        }
        if {[regexp {^\s*lib\s*=} $line]} {
            if {$name eq ""} {
                error "a \[\[corner\]\] table gives its lib before its name"
            }
            lappend result $name
        }
    }
    return $result
}

# Differences between the decisions and the pending list and configuration, one line each
proc jetcor::corners::disagreements {library decisions pending config} {
    set configured [configured $config]
    set lines {}
    foreach decision $decisions {
        set corner [dict get $decision corner]
        set median [format %.2f%% [dict get $decision median]]
        set key "$library:liberty:$corner/present"
        set row [lsearch -inline -regexp [split $pending \n] "^[string map {. \\.} $key]\\s"]
        if {[dict get $decision decision] eq "written" && [string match "*timed path*" $row]} {
            # a corner whose median passes stays out while a timed path misses at it
            if {$corner in $configured} {
                lappend lines "$corner is listed for a timed path miss: its configuration must drop its lib"
            }
        } elseif {[dict get $decision decision] eq "written"} {
            if {$row ne ""} {
                lappend lines "$corner passes at $median: its row $key must leave the pending list"
            }
            if {$corner ni $configured} {
                lappend lines "$corner passes at $median: its configuration must give it a lib"
            }
        } else {
            if {$row eq ""} {
                lappend lines "$corner misses at $median: it must stand in the pending list as $key"
            } elseif {[string first $median $row] < 0} {
                lappend lines "$corner misses at $median: its pending row must give that median"
            }
            if {$corner in $configured} {
                lappend lines "$corner misses at $median: its configuration must drop its lib"
            }
        }
    }
    return $lines
}

# Scratch configuration that lists every corner's library, for signoff's reference check
proc jetcor::corners::config_text {library libraries} {
    lappend lines "include = \"signoff/$library.limits.toml\""
    dict for {corner path} $libraries {
        lappend lines "" {[[corner]]} "name = \"$corner\"" "lib = \[\"$path\"\]"
    }
    return "[join $lines \n]\n"
}

proc jetcor::corners::decision_text {decisions} {
    set lines {}
    foreach decision $decisions {
        lappend lines [format "%s %.4f %s %s" [dict get $decision corner] [dict get $decision median] \
            [dict get $decision bound] [dict get $decision decision]]
    }
    return "[join $lines \n]\n"
}
