# Logic bench log tests
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib logic.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test parse-known "a log with one failing case gives its figures" -body {
    set figures [logic::figures [logic::parse [read_case logic_log.txt]]]
    list [dict get $figures failures] [dict get $figures unknown_outputs] [dict get $figures cases]
} -result {1 3 3}

test parse-case-result "each case keeps its result and detail" -body {
    set cases [dict get [logic::parse [read_case logic_log.txt]] cases]
    list [lindex [dict get $cases lock_count_edge] 0] [lindex [dict get $cases normal_lock] 1]
} -result {FAIL {lock at 112.7 us, codes 7/3/36, 1.87 MHz from 4.0 GHz at vmid}}

test parse-detail-kept-whole "a detail with semicolons and a failing case read as a miss" -body {
    set parsed [logic::parse "CASE vctrl_at_rail FAIL lol 40.0 us after ACQUIRE, then COARSE; lol none after ACQUIRE, then LOCKED; lock none after the release\nNOTE vctrl_at_rail: lol not set within 60.0 us at 2177.637 us\nCASE normal_lock PASS lock at 112.7 us\nUNKNOWN 0\nDONE 2 1\n"]
    list [dict get [logic::figures $parsed] failures] [dict get $parsed cases vctrl_at_rail] [llength [dict get $parsed notes]]
} -result {1 {FAIL {lol 40.0 us after ACQUIRE, then COARSE; lol none after ACQUIRE, then LOCKED; lock none after the release}} 1}

test parse-truncated "a log that stops before DONE fails" -body {
    logic::parse [read_case logic_log_truncated.txt]
} -returnCodes error -match glob -result "*ends before DONE*"

test parse-empty "an empty log fails" -body {
    logic::parse ""
} -returnCodes error -match glob -result "*ends before DONE*"

test parse-garbled "a line that is not understood fails" -body {
    logic::parse "CASE normal_lock PASS\nCASE cal_unreachable maybe\nUNKNOWN 0\nDONE 2 0\n"
} -returnCodes error -match glob -result "*line 2 is not understood*"

test parse-simulator-error "a simulator message in the log fails" -body {
    logic::parse "CASE normal_lock PASS\nERROR: logic_tb.sv:12: \$fatal\nUNKNOWN 0\nDONE 1 0\n"
} -returnCodes error -match glob -result "*not understood*"

test parse-totals "totals that disagree with the cases fail" -body {
    logic::parse "CASE normal_lock PASS\nCASE slip_relock FAIL\nUNKNOWN 0\nDONE 2 0\n"
} -returnCodes error -match glob -result "*DONE gives 2 cases and 0 failures*"

test parse-no-unknown "a log without the unknown-output count fails" -body {
    logic::parse "CASE normal_lock PASS\nDONE 1 0\n"
} -returnCodes error -match glob -result "*no UNKNOWN*"

test parse-no-cases "a log without cases fails" -body {
    logic::parse "UNKNOWN 0\nDONE 0 0\n"
} -returnCodes error -match glob -result "*no cases*"

test parse-twice "a case reported twice fails" -body {
    logic::parse "CASE normal_lock PASS\nCASE normal_lock FAIL\nUNKNOWN 0\nDONE 2 1\n"
} -returnCodes error -match glob -result "*appears twice*"

test parse-after-done "a line after DONE fails" -body {
    logic::parse "CASE normal_lock PASS\nUNKNOWN 0\nDONE 1 0\nCASE late PASS\n"
} -returnCodes error -match glob -result "*after DONE*"

cleanupTests
