# Logic bench log

namespace eval logic {
    namespace export parse figures
}

# Read the testbench's output into its cases, notes and unknown-output count
proc logic::parse {text} {
    set cases {}
    set notes {}
    set unknown ""
    set done ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {$done ne ""} {
            error "logic::parse: line $number comes after DONE: $line"
        }
        if {[regexp {^CASE (\S+) (PASS|FAIL)(?: (.*))?$} $line -> name result detail]} {
            if {[dict exists $cases $name]} {
                error "logic::parse: case $name appears twice"
            }
            dict set cases $name [list $result $detail]
        } elseif {[regexp {^NOTE (.+)$} $line -> note]} {
            lappend notes $note
        } elseif {[regexp {^UNKNOWN (\d+)$} $line -> count]} {
            if {$unknown ne ""} {
                error "logic::parse: two UNKNOWN lines"
            }
            set unknown $count
        } elseif {[regexp {^DONE (\d+) (\d+)$} $line -> run failed]} {
            set done [list $run $failed]
        } else {
            error "logic::parse: line $number is not understood: $line"
        }
    }

    # Check the totals against the cases read
    if {$done eq ""} {
        error "logic::parse: the log ends before DONE"
    }
    if {$unknown eq ""} {
        error "logic::parse: no UNKNOWN line"
    }
    if {[dict size $cases] == 0} {
        error "logic::parse: no cases"
    }
    set failed 0
    dict for {name entry} $cases {
        if {[lindex $entry 0] eq "FAIL"} {
            incr failed
        }
    }
    lassign $done run_total failed_total
    if {$run_total != [dict size $cases] || $failed_total != $failed} {
        error "logic::parse: DONE gives $run_total cases and $failed_total failures,\
            the log holds [dict size $cases] and $failed"
    }
    return [dict create cases $cases notes $notes unknown $unknown]
}

# Turn a parsed log into the bench's figures
proc logic::figures {parsed} {
    set failures 0
    dict for {name entry} [dict get $parsed cases] {
        if {[lindex $entry 0] eq "FAIL"} {
            incr failures
        }
    }
    return [dict create failures $failures \
        unknown_outputs [dict get $parsed unknown] \
        cases [dict size [dict get $parsed cases]]]
}
