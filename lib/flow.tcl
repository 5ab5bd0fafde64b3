# Controller flow reports

namespace eval flow {
    namespace export read_report summary route_drc klayout_drc finish_setup figures
    variable corners {slow fast}
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {text what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "flow: $what is not a number ($text)"
    }
    return $text
}

# Read the sign-off report that flow/report.tcl writes
proc flow::summary {text} {
    variable corners
    set slack {}
    set corner ""
    set in_power 0
    set power ""
    set antenna ""
    set die ""
    set cell_area ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            set in_power 0
            continue
        }

        # Corner headings
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            if {$corner eq "typical"} {
                set in_power 1
            } elseif {$corner ni $corners} {
                error "flow: line $number names an unknown corner $corner"
            } elseif {[dict exists $slack $corner]} {
                error "flow: corner $corner appears twice"
            } else {
                dict set slack $corner {}
            }
            continue
        }

        # Power table of the typical corner
        if {$in_power} {
            if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%$} $line -> internal switching leakage total]} {
                if {$power ne ""} {
                    error "flow: two power totals"
                }
                set power [number $total "the total power"]
            } elseif {![regexp {^(Group\s+Internal|Power\s+Power|-+$|[A-Za-z]+(\s+\S+){4}\s+[\d.]+%$|([\d.]+%\s*){3}$)} $line]} {
                error "flow: line $number is not understood in the power table: $line"
            }
            continue
        }

        # Slack, antennas and area
        if {[regexp {^worst slack (max|min) (\S+)$} $line -> check value]} {
            if {$corner eq "" || $corner eq "typical"} {
                error "flow: line $number gives a slack outside a corner"
            }
            if {[dict exists $slack $corner $check]} {
                error "flow: two $check slacks at $corner"
            }
            dict set slack $corner $check [number $value "the $check slack at $corner"]
        } elseif {[regexp {^antenna net violations (\S+)$} $line -> value]} {
            if {![string is digit -strict $value]} {
                error "flow: the antenna count is not a count ($value)"
            }
            set antenna $value
        } elseif {[regexp {^die (\S+) x (\S+) um$} $line -> width height]} {
            set die [list [number $width "the die width"] [number $height "the die height"]]
        } elseif {[regexp {^standard cells (\S+) um2$} $line -> value]} {
            set cell_area [number $value "the standard-cell area"]
        } else {
            error "flow: line $number is not understood: $line"
        }
    }

    # Check that every part was read
    foreach name $corners {
        foreach check {max min} {
            if {![dict exists $slack $name $check]} {
                error "flow: no $check slack at the $name corner"
            }
        }
    }
    if {$power eq ""} {
        error "flow: no power total at the typical corner"
    }
    if {$antenna eq ""} {
        error "flow: no antenna count"
    }
    if {$die eq "" || $cell_area eq ""} {
        error "flow: no die or standard-cell area"
    }
    return [dict create slack $slack power_w $power antenna $antenna die $die cell_area $cell_area]
}

# Count the detailed router's violations and check them against its log
proc flow::route_drc {report log} {
    set count 0
    set number 0
    foreach line [split $report \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: } $line]} {
            incr count
        } elseif {![regexp {^(srcs:|bbox = \(|comment:|comment =)} $line]} {
            error "flow: line $number of the router's DRC report is not understood: $line"
        }
    }
    set logged [regexp -all -inline {Number of violations = (\d+)} $log]
    if {[llength $logged] == 0} {
        error "flow: the route log gives no violation count"
    }
    set last [lindex $logged end]
    if {$last != $count} {
        error "flow: the route log ends with $last violations, its report holds $count"
    }
    return $count
}

# Count the markers in KLayout's DRC database
proc flow::klayout_drc {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow: the KLayout DRC database is not complete"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "flow: the KLayout DRC database has no items section"
    }
    set opened [regexp -all {<item>} $items]
    if {$opened != [regexp -all {</item>} $items]} {
        error "flow: the KLayout DRC database has an unclosed item"
    }
    return $opened
}

# Read the worst setup slack of the flow's own finish report
proc flow::finish_setup {text} {
    if {![regexp -line {^worst slack max (\S+)$} $text -> value]} {
        error "flow: the finish report gives no worst setup slack"
    }
    return [number $value "the finish report's setup slack"]
}

# Turn the reports into the bench's figures
proc flow::figures {summary route_errors klayout_errors finish_setup} {
    set setup ""
    set hold ""
    dict for {corner checks} [dict get $summary slack] {
        set max [dict get $checks max]
        set min [dict get $checks min]
        if {$setup eq "" || $max < $setup} {
            set setup $max
        }
        if {$hold eq "" || $min < $hold} {
            set hold $min
        }
    }

    # The finish report prints two decimals, so it must agree within 0.01 ns
    if {abs($setup - $finish_setup) > 0.01} {
        error "flow: worst setup slack $setup ns disagrees with the finish report's $finish_setup ns"
    }
    return [dict create \
        drc_errors [expr {$route_errors + $klayout_errors}] \
        antenna_violations [dict get $summary antenna] \
        setup_slack_ns $setup \
        hold_slack_ns $hold \
        power_mw [expr {[dict get $summary power_w] * 1e3}]]
}
