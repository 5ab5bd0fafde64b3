# Power-up measurement

if {[namespace which -command ::wave::crossings] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
}

namespace eval power_up {
    namespace export first_toggle rise_time settle_time crossing_after period_range state_at state_entry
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

# Check that time and value lists match and hold only numbers
proc power_up::check_samples {caller t args} {
    if {[llength $t] < 2} {
        error "power_up::$caller: fewer than two samples"
    }
    foreach v $args {
        if {[llength $v] != [llength $t]} {
            error "power_up::$caller: time and value differ in length"
        }
    }
    foreach v [list $t {*}$args] {
        foreach value $v {
            if {![string is double -strict $value]} {
                error "power_up::$caller: a sample is not a number"
            }
        }
    }
}

# First time at or after t0 where v crosses level, edge rise or fall
proc power_up::crossing_after {t v level edge t0} {
    check_samples crossing_after $t $v
    if {$edge ni {rise fall}} {
        error "power_up::crossing_after: edge must be rise or fall, not $edge"
    }
    foreach time [wave::crossings $t $v $level $edge] {
        if {$time >= $t0} {
            return $time
        }
    }
    error "power_up::crossing_after: no $edge through $level after [format %.4g $t0] s"
}

# Shortest and longest step between clock rises from t0 to t1
# A rise is a crossing of half the local supply. The steps from t0 to the first rise and from
# the last rise to t1 count as well, so a clock that stops inside the window shows a long step.
proc power_up::period_range {t v supply t0 t1} {
    check_samples period_range $t $v $supply
    if {$t1 <= $t0} {
        error "power_up::period_range: the window ends before it starts"
    }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "power_up::period_range: the window lies outside the samples"
    }
    set difference {}
    foreach value $v level $supply {
        lappend difference [expr {$value - 0.5 * $level}]
    }
    set edges {}
    foreach time [wave::crossings $t $difference 0.0 rise] {
        if {$time >= $t0 && $time <= $t1} {
            lappend edges $time
        }
    }
    if {[llength $edges] < 2} {
        error "power_up::period_range: fewer than two rises in the window"
    }
    set shortest Inf
    set longest [expr {max([lindex $edges 0] - $t0, $t1 - [lindex $edges end])}]
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set shortest [expr {min($shortest, $next - $previous)}]
        set longest [expr {max($longest, $next - $previous)}]
    }
    return [list $shortest $longest]
}

# State number at a time, from bit waveforms given most significant first
# Each bit is read against level, interpolated between samples.
proc power_up::state_at {t bits level time} {
    if {[llength $bits] == 0} {
        error "power_up::state_at: no bits"
    }
    check_samples state_at $t {*}$bits
    if {$time < [lindex $t 0] || $time > [lindex $t end]} {
        error "power_up::state_at: [format %.4g $time] s lies outside the samples"
    }
    set state 0
    foreach bit $bits {
        set state [expr {2 * $state + ([wave::at $t $bit $time] > $level)}]
    }
    return $state
}

# First sample time at or after t0 from which the bits hold state for at least hold seconds
# The hold skips the few picoseconds where the bits change one after the other.
proc power_up::state_entry {t bits level state t0 hold} {
    if {[llength $bits] == 0} {
        error "power_up::state_entry: no bits"
    }
    check_samples state_entry $t {*}$bits
    set start ""
    set count [llength $t]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $t $i]
        if {$time < $t0} {
            continue
        }
        set value 0
        foreach bit $bits {
            set value [expr {2 * $value + ([lindex $bit $i] > $level)}]
        }
        if {$value != $state} {
            set start ""
            continue
        }
        if {$start eq ""} {
            set start $time
        }
        if {$time - $start >= $hold} {
            return $start
        }
    }
    error "power_up::state_entry: state $state is not held for [format %.3g $hold] s after [format %.4g $t0] s"
}
