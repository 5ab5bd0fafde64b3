# Peak detector measurement

if {[namespace which -command ::wave::crossings] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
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

# Detector columns that a steady-state oscillator run must save
# The sink's copy has the sink's gate and size but its drain on vdd_osc, so it
# gives the sink's current in saturation whatever hit does.
namespace eval peakdet {
    variable probes {
        vth_p @m.xcore.xpair_p.msky130_fd_pr__nfet_01v8[vth]
        vth_n @m.xcore.xpair_n.msky130_fd_pr__nfet_01v8[vth]
        detector_a @m.xpeakdet.xmdiode.msky130_fd_pr__pfet_01v8_lvt[id]
        reference_a @m.xpeakdet.xmsink_copy.msky130_fd_pr__nfet_01v8[id]
    }
    variable nets {amp_hi}
}

# Read the detector at the end of a steady-state run
# data holds the tank, drains, gates and the probes above. Over t0 to t1 it
# gives the mean cycle amplitude, the least edge margin, whether amp_hi rose
# above half of vdd at any sample, and the detector current over the sink's.
proc peakdet::reading {data t0 t1 vdd} {
    foreach name {time v(amp_hi) detector_a reference_a} {
        if {![dict exists $data $name]} {
            error "peakdet::reading: no $name in the data"
        }
    }
    set inside {}
    foreach row [cycles $data] {
        if {[lindex $row 0] >= $t0 && [lindex $row 0] <= $t1} {
            lappend inside $row
        }
    }
    if {[llength $inside] < 2} {
        error "peakdet::reading: fewer than two tank cycles between $t0 and $t1"
    }
    set sum 0.0
    set margin Inf
    foreach row $inside {
        set sum [expr {$sum + [lindex $row 1]}]
        set margin [expr {min($margin, [lindex $row 2])}]
    }
    set t [dict get $data time]
    lassign [wave::extremes $t [dict get $data v(amp_hi)] $t0 $t1] low high
    set detector [expr {abs([wave::mean $t [dict get $data detector_a] $t0 $t1])}]
    set sink [expr {abs([wave::mean $t [dict get $data reference_a] $t0 $t1])}]
    if {$sink <= 0} {
        error "peakdet::reading: the reference draws no current"
    }
    return [dict create amplitude [expr {$sum / [llength $inside]}] margin $margin \
        tripped [expr {$high > 0.5 * $vdd}] ratio [expr {$detector / $sink}]]
}

# Codes on either side of a change, as the last code without it and the first with it
# feature is edge (margin at or below zero) or trip (amp_hi high); either end
# is empty when no code read so far lies on that side.
proc peakdet::bracket {readings feature} {
    set below ""
    set above ""
    foreach code [lsort -integer [dict keys $readings]] {
        set reading [dict get $readings $code]
        if {$feature eq "edge"} {
            set past [expr {[dict get $reading margin] <= 0}]
        } elseif {$feature eq "trip"} {
            set past [dict get $reading tripped]
        } else {
            error "peakdet::bracket: no feature '$feature'"
        }
        if {$past} {
            if {$above eq ""} {
                set above $code
            }
        } elseif {$above ne ""} {
            error "peakdet::bracket: the $feature is passed at code $above but not at code $code above it"
        } else {
            set below $code
        }
    }
    return [list $below $above]
}

# Value whose sign change marks a feature: minus the margin, or the log of the current ratio
proc peakdet::level {reading feature} {
    if {$feature eq "edge"} {
        return [expr {-[dict get $reading margin]}]
    }
    set ratio [dict get $reading ratio]
    if {$ratio <= 0} {
        return -50.0
    }
    return [expr {log($ratio)}]
}

# Codes to run next so that both the edge and the trip lie between neighbouring codes
# Each feature's crossing is estimated from a straight line through the
# nearest codes read, and the two codes around the estimate are proposed.
proc peakdet::next_codes {readings lowest highest} {
    if {[dict size $readings] == 0} {
        error "peakdet::next_codes: no code has been read"
    }
    set codes {}
    foreach feature {edge trip} {
        lassign [bracket $readings $feature] below above
        if {$below ne "" && $above ne ""} {
            if {$above == $below + 1} {
                continue
            }
            set first $below
            set second $above
            set floor [expr {$below + 1}]
            set ceiling [expr {$above - 1}]
        } elseif {$below ne ""} {
            if {$below >= $highest} {
                error "peakdet::next_codes: no $feature up to code $highest"
            }
            set read [lsort -integer [dict keys $readings]]
            set second $below
            set first [expr {[llength $read] > 1 ? [lindex $read end-1] : ""}]
            set floor [expr {$below + 1}]
            set ceiling $highest
        } else {
            if {$above <= $lowest} {
                error "peakdet::next_codes: the $feature is already passed at code $lowest"
            }
            set read [lsort -integer [dict keys $readings]]
            set first $above
            set second [expr {[llength $read] > 1 ? [lindex $read 1] : ""}]
            set floor $lowest
            set ceiling [expr {$above - 1}]
        }

        # Estimate the crossing, or step by eight from a lone code
        if {$first eq "" || $second eq ""} {
            set guess [expr {$below ne "" ? $below + 8 : $above - 8}]
        } else {
            set level_first [level [dict get $readings $first] $feature]
            set level_second [level [dict get $readings $second] $feature]
            if {$level_second == $level_first} {
                set guess [expr {0.5 * ($floor + $ceiling)}]
            } else {
                set guess [expr {$first + ($second - $first) * $level_first / ($level_first - $level_second)}]
            }
        }
        # Step at most eight codes past the codes read, because the current ratio bends
        if {$below eq "" || $above eq ""} {
            set nearest [expr {$below ne "" ? $below : $above}]
            set guess [expr {min(max($guess, $nearest - 8), $nearest + 8)}]
        }
        set guess [expr {min(max($guess, $floor), $ceiling)}]
        foreach code [list [expr {int(floor($guess))}] [expr {int(floor($guess)) + 1}]] {
            set code [expr {min(max($code, $floor), $ceiling)}]
            if {![dict exists $readings $code] && $code ni $codes} {
                lappend codes $code
            }
        }
    }
    return [lsort -integer $codes]
}

# Tank amplitude where a feature crosses between its neighbouring codes
# Returns the lower code and the amplitude, interpolated on the feature's level.
proc peakdet::crossing {readings feature} {
    lassign [bracket $readings $feature] below above
    if {$below eq "" || $above eq "" || $above != $below + 1} {
        error "peakdet::crossing: the $feature does not lie between neighbouring codes"
    }
    set low [dict get $readings $below]
    set high [dict get $readings $above]
    set level_low [level $low $feature]
    set level_high [level $high $feature]
    set fraction [expr {$level_high == $level_low ? 0.5 : -$level_low / ($level_high - $level_low)}]
    set amplitude_low [dict get $low amplitude]
    set amplitude_high [dict get $high amplitude]
    return [list $below [expr {$amplitude_low + $fraction * ($amplitude_high - $amplitude_low)}]]
}

# Errors of the trip's two amplitudes against the edge, in percent, and the larger of them
proc peakdet::trip_error {edge low high} {
    if {$edge <= 0} {
        error "peakdet::trip_error: edge amplitude $edge is not positive"
    }
    if {$low > $high} {
        error "peakdet::trip_error: the lower code swings more ($low V) than the upper ($high V)"
    }
    set error_low [expr {100.0 * ($low - $edge) / $edge}]
    set error_high [expr {100.0 * ($high - $edge) / $edge}]
    return [list $error_low $error_high [expr {abs($error_low) > abs($error_high) ? $error_low : $error_high}]]
}
