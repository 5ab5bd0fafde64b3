# Controller flow report tests
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib flow.tcl]

proc read_case {name} {
    return [flow::read_report [file join $::here cases $name]]
}

# Figures from the clean cases, with the given sign-off report
proc case_figures {summary_name} {
    set summary [flow::summary [read_case $summary_name]]
    set route [flow::route_drc "" "\[INFO DRT-0199\]   Number of violations = 0.\n"]
    set klayout [flow::klayout_drc [read_case flow_drc_clean.lyrdb]]
    return [flow::figures $summary $route $klayout [flow::finish_setup [read_case flow_finish.rpt]]]
}

# Replace one exact piece of a case's text, and fail if it is not there
proc edit_case {name old new} {
    set text [read_case $name]
    if {[string first $old $text] < 0} {
        error "edit_case: $name has no '$old'"
    }
    return [string map [list $old $new] $text]
}

test summary-known "the sign-off report gives its slacks, power, antennas and area" -body {
    set summary [flow::summary [read_case flow_signoff.rpt]]
    list [dict get $summary slack slow] [dict get $summary slack fast] [dict get $summary power_w] \
        [dict get $summary antenna] [dict get $summary die] [dict get $summary cell_area]
} -result {{max 3.5975 min 0.3138} {max 9.9036 min 0.1058} 2.8382e-03 0 {239.99 239.99} 24658.6}

test figures-known "slow setup and fast hold are the worst, power in mW" -body {
    set figures [case_figures flow_signoff.rpt]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [format %.4f [dict get $figures power_mw]] [dict get $figures drc_errors] \
        [dict get $figures antenna_violations]
} -result {3.5975 0.1058 2.8382 0 0}

test figures-swapped "fast setup and slow hold are picked when they are the worst" -body {
    set figures [case_figures flow_signoff_swapped.rpt]
    set summary [flow::summary [read_case flow_signoff_swapped.rpt]]
    list [dict get $summary slack fast max] [dict get $summary slack slow min] \
        [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {3.5975 0.1058 3.5975 0.1058}

test figures-negative "a negative slack at either corner is the worst" -body {
    set text [edit_case flow_signoff.rpt "worst slack min 0.3138" "worst slack min -0.0210"]
    set summary [flow::summary [string map {"worst slack max 3.5975" "worst slack max -0.0040"} $text]]
    set figures [flow::figures $summary 0 0 -0.00]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {-0.0040 -0.0210}

test figures-drc-sum "router and KLayout markers add up" -body {
    set summary [flow::summary [read_case flow_signoff.rpt]]
    dict get [flow::figures $summary 3 2 3.60] drc_errors
} -result 5

test figures-finish-disagrees "a worst setup slack unlike the finish report's fails" -body {
    flow::figures [flow::summary [read_case flow_signoff.rpt]] 0 0 3.70
} -returnCodes error -match glob -result "*disagrees with the finish report*"

test summary-missing-corner "a report without the fast corner fails" -body {
    set text [read_case flow_signoff.rpt]
    set start [string first "Corner: fast" $text]
    set end [string first "Corner: typical" $text]
    flow::summary [string replace $text $start [expr {$end - 1}]]
} -returnCodes error -match glob -result "*no max slack at the fast corner*"

test summary-missing-hold "a corner without its hold slack fails" -body {
    flow::summary [edit_case flow_signoff.rpt "worst slack min 0.1058\n" ""]
} -returnCodes error -match glob -result "*no min slack at the fast corner*"

test summary-garbled-slack "a slack that is not a number fails" -body {
    flow::summary [edit_case flow_signoff.rpt "worst slack max 9.9036" "worst slack max INF"]
} -returnCodes error -match glob -result "*max slack at fast is not a number*"

test summary-twice "a slack given twice fails" -body {
    flow::summary [edit_case flow_signoff.rpt "worst slack min 0.3138" "worst slack min 0.3138\nworst slack min 0.2000"]
} -returnCodes error -match glob -result "*two min slacks at slow*"

test summary-no-power "a report without the power total fails" -body {
    flow::summary [edit_case flow_signoff.rpt "Total                1.9666e-03 8.7100e-04 5.6441e-07 2.8382e-03 100.0%\n" ""]
} -returnCodes error -match glob -result "*no power total*"

test summary-garbled-power "a power row that is not understood fails" -body {
    flow::summary [edit_case flow_signoff.rpt "Clock                6.0796e-04" "Clock tree           6.0796e-04"]
} -returnCodes error -match glob -result "*not understood in the power table*"

test summary-no-antenna "a report without the antenna count fails" -body {
    flow::summary [edit_case flow_signoff.rpt "antenna net violations 0\n" ""]
} -returnCodes error -match glob -result "*no antenna count*"

test summary-unknown-line "a line that is not understood fails" -body {
    flow::summary [edit_case flow_signoff.rpt "antenna net violations 0" "Error: ANT-0010 no routed nets"]
} -returnCodes error -match glob -result "*is not understood: Error*"

test summary-empty "an empty report fails" -body {
    flow::summary ""
} -returnCodes error -match glob -result "*no max slack at the slow corner*"

test summary-unknown-corner "a corner of another name fails" -body {
    flow::summary [edit_case flow_signoff.rpt "Corner: fast" "Corner: nokit"]
} -returnCodes error -match glob -result "*unknown corner nokit*"

test route-known "the router's report and log agree on three violations" -body {
    flow::route_drc [read_case flow_route_drc.rpt] [read_case flow_route_log.txt]
} -result 3

test route-clean "an empty report with a final count of zero gives zero" -body {
    flow::route_drc "" "\[INFO DRT-0199\]   Number of violations = 8.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result 0

test route-disagree "a report that disagrees with the log's last count fails" -body {
    flow::route_drc "" [read_case flow_route_log.txt]
} -returnCodes error -match glob -result "*ends with 3 violations, its report holds 0*"

test route-no-log "a log without a violation count fails" -body {
    flow::route_drc [read_case flow_route_drc.rpt] "\[INFO DRT-0194\] Start detail routing.\n"
} -returnCodes error -match glob -result "*no violation count*"

test route-garbled "a report line that is not understood fails" -body {
    flow::route_drc "violation type: Short\n\tsrcs: net:a net:b\nsegmentation fault\n" "Number of violations = 1."
} -returnCodes error -match glob -result "*line 3 of the router's DRC report*"

test klayout-known "KLayout's database of two narrow met1 wires holds two markers" -body {
    flow::klayout_drc [read_case flow_drc.lyrdb]
} -result 2

test klayout-clean "a database without items gives zero" -body {
    flow::klayout_drc [read_case flow_drc_clean.lyrdb]
} -result 0

test klayout-truncated "a database cut short fails" -body {
    set text [read_case flow_drc.lyrdb]
    flow::klayout_drc [string range $text 0 [expr {[string first "</items>" $text] - 1}]]
} -returnCodes error -match glob -result "*not complete*"

test klayout-no-items "a database without its items section fails" -body {
    flow::klayout_drc "<report-database>\n <items/>\n</report-database>\n"
} -returnCodes error -match glob -result "*no items section*"

test finish-known "the finish report gives its worst setup slack" -body {
    flow::finish_setup [read_case flow_finish.rpt]
} -result 3.60

test finish-missing "a finish report without the worst slack fails" -body {
    flow::finish_setup [edit_case flow_finish.rpt "worst slack max 3.60" "worst slack max"]
} -returnCodes error -match glob -result "*no worst setup slack*"

test report-missing "a missing report fails" -body {
    flow::read_report [file join $here cases flow_none.rpt]
} -returnCodes error -match glob -result "*no report*flow_none.rpt"

cleanupTests
