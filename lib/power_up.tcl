# Power-up measurement

if {[namespace which -command ::wave::crossings] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
}

namespace eval power_up {
    namespace export first_toggle rise_time settle_time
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

# Time from which v stays within a fraction tolerance of target up to the last sample
# The answer is interpolated on the edge of the band that v last crossed into it.
proc power_up::settle_time {t v target tolerance} {
    if {[llength $t] != [llength $v]} {
        error "power_up::settle_time: time and value differ in length"
    }
    if {[llength $t] < 2} {
        error "power_up::settle_time: fewer than two samples"
    }
    if {![string is double -strict $target] || $target == 0} {
        error "power_up::settle_time: target must be a nonzero number, not $target"
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "power_up::settle_time: tolerance must be positive, not $tolerance"
    }
    foreach value $v {
        if {![string is double -strict $value]} {
            error "power_up::settle_time: a sample is not a number"
        }
    }
    set low [expr {$target - abs($target) * $tolerance}]
    set high [expr {$target + abs($target) * $tolerance}]

    # Walk back from the end to the last sample outside the band
    for {set i [expr {[llength $v] - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $v $i]
        if {$value < $low || $value > $high} {
            break
        }
    }
    if {$i == [llength $v] - 1} {
        error "power_up::settle_time: the signal ends outside [format %.4g $target] within [format %.3g [expr {100.0 * $tolerance}]]%"
    }
    if {$i < 0} {
        return [lindex $t 0]
    }

    # Interpolate to the edge crossed between sample i and the next
    set edge [expr {$value < $low ? $low : $high}]
    set t0 [lindex $t $i]
    set t1 [lindex $t [expr {$i + 1}]]
    set v1 [lindex $v [expr {$i + 1}]]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $value) / ($v1 - $value)}]
}
