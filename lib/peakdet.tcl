# Peak detector measurement

if {[namespace which -command ::wave::crossings] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
}
if {[namespace which -command ::divider::prepare] eq ""} {
    source [file join [file dirname [file normalize [info script]]] divider.tcl]
}

namespace eval peakdet {
    namespace export cycles first_crossing trip_amplitude edge_amplitude
}

# Split a run into tank cycles and give each one's amplitude and edge margin
# The margin of a side is min(Vd) - (max(Vg) - Vth), with the pair's Vth read
# at the instant of max(Vg); a cycle's margin is the smaller of the two sides.
proc peakdet::cycles {data} {
    foreach name {time v(tank_p) v(tank_n) v(drv_p) v(drv_n) v(xcore.gate_p) v(xcore.gate_n) vth_p vth_n} {
        if {![dict exists $data $name]} {
            error "peakdet::cycles: no $name in the data"
        }
    }
    set t [dict get $data time]
    set diff {}
    foreach p [dict get $data v(tank_p)] n [dict get $data v(tank_n)] {
        lappend diff [expr {$p - $n}]
    }
    set starts [wave::crossings $t $diff 0.0 rise]
    if {[llength $starts] < 3} {
        error "peakdet::cycles: the tank makes fewer than two whole cycles"
    }

    # Walk the samples once, cycle by cycle
    set rows {}
    set index 0
    set count [llength $t]
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        while {$index < $count && [lindex $t $index] < $start} {
            incr index
        }
        set low Inf
        set high -Inf
        foreach side {p n} {
            set drain_low($side) Inf
            set gate_high($side) -Inf
            set vth($side) 0.0
        }
        set k $index
        while {$k < $count && [lindex $t $k] < $stop} {
            set value [lindex $diff $k]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
            foreach side {p n} {
                set drain [lindex [dict get $data v(drv_$side)] $k]
                set gate [lindex [dict get $data v(xcore.gate_$side)] $k]
                if {$drain < $drain_low($side)} {
                    set drain_low($side) $drain
                }
                if {$gate > $gate_high($side)} {
                    set gate_high($side) $gate
                    set vth($side) [lindex [dict get $data vth_$side] $k]
                }
            }
            incr k
        }
        if {$k == $index} {
            continue
        }
        set margin Inf
        foreach side {p n} {
            set margin [expr {min($margin, $drain_low($side) - $gate_high($side) + $vth($side))}]
        }
        lappend rows [list [expr {0.5 * ($start + $stop)}] [expr {0.5 * ($high - $low)}] $margin]
    }
    return $rows
}

# First time that v crosses level rising, or "" when it never does
proc peakdet::first_crossing {t v level} {
    set times [wave::crossings $t $v $level rise]
    if {[llength $times] == 0} {
        return ""
    }
    return [lindex $times 0]
}

# Tank amplitude at a time, interpolated between cycle centres
proc peakdet::amplitude_at {rows time} {
    set times {}
    set amplitudes {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend amplitudes [lindex $row 1]
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "peakdet::amplitude_at: $time lies outside the cycles"
    }
    return [wave::at $times $amplitudes $time]
}

# Tank amplitude when amp_hi first rises through half of vdd after t0
proc peakdet::trip_amplitude {rows t amp_hi vdd t0} {
    set level [expr {0.5 * $vdd}]
    if {[wave::at $t $amp_hi $t0] > $level} {
        error "peakdet::trip_amplitude: amp_hi is already high at $t0"
    }
    foreach time [wave::crossings $t $amp_hi $level rise] {
        if {$time >= $t0} {
            return [list $time [amplitude_at $rows $time]]
        }
    }
    error "peakdet::trip_amplitude: amp_hi never rises after $t0"
}

# Tank amplitude where the edge margin first falls through zero after t0
proc peakdet::edge_amplitude {rows t0} {
    set previous {}
    foreach row $rows {
        lassign $row time amplitude margin
        if {$time < $t0} {
            continue
        }
        if {[llength $previous] == 0 && $margin <= 0} {
            error "peakdet::edge_amplitude: the drains are already past the triode edge at $time"
        }
        if {[llength $previous] && [lindex $previous 2] > 0 && $margin <= 0} {
            lassign $previous time_a amplitude_a margin_a
            set fraction [expr {$margin_a / ($margin_a - $margin)}]
            return [list [expr {$time_a + $fraction * ($time - $time_a)}] \
                         [expr {$amplitude_a + $fraction * ($amplitude - $amplitude_a)}]]
        }
        set previous $row
    }
    error "peakdet::edge_amplitude: the drains never reach the triode edge after $t0"
}

# Run the peakdet deck with the tail code ramped through the edge, and read the trip and the edge
# The detector averages over about a nanosecond, so a slower ramp than one
# code a nanosecond only costs time. The top code is held for the last 9 ns,
# because at ss the detector can trip several nanoseconds after the edge.
proc peakdet::run {dir deck header netlist supply} {
    set values [dict create vdd $supply start_code 20 stop_code 56 hold 5n dwell 1n kick 0.04 tstep 8p tstop 50n]
    set path [divider::prepare $dir $deck $header $netlist $values]
    divider::run_in $dir $path
    set data [wave::read [file join $dir peakdet.txt]]
    set rows [cycles $data]
    set t0 5e-9
    lassign [lindex $rows end] last_time last_amplitude last_margin
    set result [dict create last_amplitude $last_amplitude last_margin $last_margin \
        amp_hi_end [lindex [dict get $data v(amp_hi)] end]]
    if {[catch {
        lassign [edge_amplitude $rows $t0] edge_time edge
        lassign [trip_amplitude $rows [dict get $data time] [dict get $data v(amp_hi)] $supply $t0] trip_time trip
    } message]} {
        error [format "%s (at the end of the run the tank swings %.3f V with an edge margin of %+.3f V, amp_hi at %.2f V)" \
            $message $last_amplitude $last_margin [dict get $result amp_hi_end]]
    }
    set time [dict get $data time]
    set code [dict get $data v(code)]
    return [dict merge $result [dict create edge_time $edge_time edge $edge trip_time $trip_time trip $trip \
        trip_error_pct [expr {100.0 * ($trip - $edge) / $edge}] \
        edge_code [wave::at $time $code $edge_time] trip_code [wave::at $time $code $trip_time]]]
}
