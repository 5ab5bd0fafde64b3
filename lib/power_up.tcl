# Power-up measurement

if {[namespace which -command ::wave::crossings] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
}

namespace eval power_up {
    namespace export first_toggle rise_time
}

# Time of the first rising edge of a clock that then keeps its period
# An edge is a rise of v through half of the local supply. The clock counts as toggling from the
# first edge that is followed by count - 1 further edges, each one period later within 10%.
proc power_up::first_toggle {t v supply period count} {
    if {[llength $t] != [llength $v] || [llength $t] != [llength $supply]} {
        error "power_up::first_toggle: time, clock and supply differ in length"
    }
    if {[llength $t] < 2} {
        error "power_up::first_toggle: fewer than two samples"
    }
    if {![string is double -strict $period] || $period <= 0} {
        error "power_up::first_toggle: period must be positive, not $period"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "power_up::first_toggle: count must be 2 or more, not $count"
    }

    # Find rises of the clock above half the supply
    set difference {}
    foreach value $v level $supply {
        if {![string is double -strict $value] || ![string is double -strict $level]} {
            error "power_up::first_toggle: a sample is not a number"
        }
        lappend difference [expr {$value - 0.5 * $level}]
    }
    set edges [wave::crossings $t $difference 0.0 rise]

    # Take the first edge that starts a run of regular periods
    set last [expr {[llength $edges] - $count}]
    for {set i 0} {$i <= $last} {incr i} {
        set regular 1
        for {set j $i} {$j < $i + $count - 1} {incr j} {
            set step [expr {[lindex $edges [expr {$j + 1}]] - [lindex $edges $j]}]
            if {abs($step - $period) > 0.1 * $period} {
                set regular 0
                break
            }
        }
        if {$regular} {
            return [lindex $edges $i]
        }
    }
    error "power_up::first_toggle: no run of $count edges [expr {$period * 1e9}] ns apart"
}

# Time at which v first rises through level, from below
proc power_up::rise_time {t v level} {
    if {[llength $t] != [llength $v]} {
        error "power_up::rise_time: time and value differ in length"
    }
    if {[llength $t] < 2} {
        error "power_up::rise_time: fewer than two samples"
    }
    if {![string is double -strict [lindex $v 0]]} {
        error "power_up::rise_time: the first sample is not a number"
    }
    if {[lindex $v 0] >= $level} {
        error "power_up::rise_time: the signal starts at or above $level"
    }
    set edges [wave::crossings $t $v $level rise]
    if {[llength $edges] == 0} {
        error "power_up::rise_time: the signal never rises through $level"
    }
    return [lindex $edges 0]
}
