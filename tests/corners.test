package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root jetcor]
package require jetcor
package require json

set cases [file join $here cases]

proc report {name} {
    return [json::json2dict [jetcor::read_text [file join $::cases $name] "report case"]]
}

proc decided {report} {
    lmap decision [jetcor::corners::decisions sky130A $report] {
        list [dict get $decision corner] [dict get $decision decision]
    }
}

# DECISION

test corners-1 {a median just inside the bound is written, one just past it is left out} {
    decided [report corners_bound.json]
} {{tt_025C_1v80 written} {ss_100C_1v60 written} {ff_n40C_1v95 left_out}}

test corners-2 {a report with no reference section fails} -body {
    jetcor::corners::decisions sky130A [report corners_no_reference.json]
} -returnCodes error -result {signoff's report has no reference section}

test corners-3 {a corner the run did not judge fails} -body {
    set report [report corners_bound.json]
    dict unset report figures kit_median_error_ss_100C_1v60_extracted_pct
    jetcor::corners::decisions sky130A $report
} -returnCodes error -result {signoff's report has 0 kit median figures of ss_100C_1v60, not one}

test corners-4 {a median that is not a number fails} -body {
    set report [report corners_bound.json]
    dict set report figures kit_median_error_ss_100C_1v60_extracted_pct n/a
    jetcor::corners::decisions sky130A $report
} -returnCodes error -result {signoff's kit median of ss_100C_1v60 is 'n/a', not a number}

test corners-5 {our bound and signoff's item must agree, both ways} -body {
    set report [report corners_bound.json]
    set results {}
    foreach {index status} {1 fail 2 pass} {
        set items [dict get $report checks reference items]
        lset items $index [dict replace [lindex $items $index] status $status]
        set changed $report
        dict set changed checks reference items $items
        catch {jetcor::corners::decisions sky130A $changed} message
        lappend results $message
    }
    set results
} -result {{ss_100C_1v60: median 9.99% against our bound of 10% disagrees with signoff's item, which is 'fail'} {ff_n40C_1v95: median 10.01% against our bound of 10% disagrees with signoff's item, which is 'pass'}}

test corners-6 {an item that neither passed nor failed fails} -body {
    set report [report corners_bound.json]
    set items [dict get $report checks reference items]
    lset items 0 [dict replace [lindex $items 0] status error]
    dict set report checks reference items $items
    jetcor::corners::decisions sky130A $report
} -returnCodes error -result {signoff's reference item tt_025C_1v80/extracted is 'error', neither pass nor fail}

# AGAINST THE PENDING LIST AND THE CONFIGURATION

proc disagreements {pending config} {
    set decisions [jetcor::corners::decisions sky130A [report corners_bound.json]]
    jetcor::corners::disagreements sky130_fd_sc_hd $decisions $pending $config
}

set pending [jetcor::read_text [file join $cases corners_pending] "pending case"]
set config [jetcor::read_text [file join $cases corners_config.toml] "configuration case"]

test corners-7 {the decision agrees with a list and configuration that leave out the fast corner} {
    disagreements $pending $config
} {}

test corners-8 {a corner left out with no row, or a row with another median, fails} {
    list [disagreements "" $config] [disagreements [string map {10.01% 10.0%} $pending] $config]
} {{{ff_n40C_1v95 misses at 10.01%: it must stand in the pending list as sky130_fd_sc_hd:liberty:ff_n40C_1v95/present}} {{ff_n40C_1v95 misses at 10.01%: its pending row must give that median}}}

test corners-9 {a corner that passes may have no row and must have its lib} {
    set listed "$pending\nsky130_fd_sc_hd:liberty:ss_100C_1v60/present  slow corner not characterised yet\n"
    set dropped [string map {ss_100C_1v60 ss_other} $config]
    list [disagreements $listed $config] [disagreements $pending $dropped]
} {{{ss_100C_1v60 passes at 9.99%: its row sky130_fd_sc_hd:liberty:ss_100C_1v60/present must leave the pending list}} {{ss_100C_1v60 passes at 9.99%: its configuration must give it a lib}}}

test corners-10 {a corner left out must have no lib} {
    set with_fast "$config\n\[\[corner\]\]\nname = \"ff_n40C_1v95\"\nlib = \[\"build/lib/x.lib\"\]\n"
    disagreements $pending $with_fast
} {{ff_n40C_1v95 misses at 10.01%: its configuration must drop its lib}}

test corners-10a {a corner whose median passes may stay out for a timed path miss, without its lib} {
    set listed "$pending\nsky130_fd_sc_hd:liberty:ss_100C_1v60/present  left out for a timed path miss: adder4 path 3 +12.06%\n"
    set dropped [string map {ss_100C_1v60 ss_other} $config]
    list [disagreements $listed $dropped] [disagreements $listed $config]
} {{} {{ss_100C_1v60 is listed for a timed path miss: its configuration must drop its lib}}}

test corners-11 {the configuration reader takes corners with a lib, not other tables} {
    jetcor::corners::configured $config
} {tt_025C_1v80 ss_100C_1v60}

test corners-12 {a lib before the corner's name fails} -body {
    jetcor::corners::configured "\[\[corner\]\]\nlib = \[\"a.lib\"\]\nname = \"tt\"\n"
} -returnCodes error -result {a [[corner]] table gives its lib before its name}

test corners-13 {the scratch configuration names every corner's library} {
    jetcor::corners::configured [jetcor::corners::config_text sky130_fd_sc_hd {tt_025C_1v80 a.lib ff_n40C_1v95 left_out/b.lib}]
} {tt_025C_1v80 ff_n40C_1v95}

cleanupTests
