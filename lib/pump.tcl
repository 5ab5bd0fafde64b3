# Detector and pump measurement

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval pump {}

# Feedback minus reference time, edge by edge
# The first reference edge is paired with the nearest feedback edge, which
# must lie within half a period, and every later pair keeps that count.
# A loop that slips cycles then shows an error that keeps growing.
proc pump::edge_errors {ref_edges fb_edges period} {
    if {[llength $ref_edges] == 0 || [llength $fb_edges] == 0} {
        error "pump::edge_errors: no edges"
    }
    set first [lindex $ref_edges 0]
    set offset -1
    set best ""
    set index 0
    foreach t_fb $fb_edges {
        set delta [expr {$t_fb - $first}]
        if {abs($delta) < 0.5 * $period && ($best eq "" || abs($delta) < abs($best))} {
            set best $delta
            set offset $index
        }
        incr index
    }
    if {$offset < 0} {
        error "pump::edge_errors: no feedback edge within half a period of the first reference edge"
    }
    set errors {}
    foreach t_ref $ref_edges t_fb [lrange $fb_edges $offset end] {
        if {$t_ref eq "" || $t_fb eq ""} {
            break
        }
        lappend errors [expr {$t_fb - $t_ref}]
    }
    return $errors
}

# Mean error over the last count cycles, and its drift
# The drift is the mean of the window's second half less that of its first.
proc pump::static_error {errors count} {
    if {$count < 2} {
        error "pump::static_error: a window of $count cycles is too short"
    }
    if {[llength $errors] < 2 * $count} {
        error "pump::static_error: [llength $errors] cycles, fewer than twice the window of $count"
    }
    set window [lrange $errors end-[expr {$count - 1}] end]
    set half [expr {$count / 2}]
    set early [mean_of [lrange $window 0 [expr {$half - 1}]]]
    set late [mean_of [lrange $window $half end]]
    return [dict create mean [mean_of $window] drift [expr {$late - $early}]]
}

proc pump::mean_of {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Feedback offset at which the pump's net charge per cycle is zero
# offsets are the delays of the feedback edge set in open-loop runs, and steps
# the filter's mean voltage step per cycle in each. Returns the zero of a
# least-squares line and its slope. A working loop has a positive slope,
# because a later feedback edge lengthens UP.
proc pump::balance {offsets steps} {
    if {[llength $offsets] < 2 || [llength $offsets] != [llength $steps]} {
        error "pump::balance: needs two or more offsets, each with its step"
    }
    set mean_x [mean_of $offsets]
    set mean_y [mean_of $steps]
    set sxx 0.0
    set sxy 0.0
    foreach x $offsets y $steps {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "pump::balance: the offsets are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope == 0} {
        error "pump::balance: the step per cycle does not move with the feedback edge"
    }
    return [list [expr {$mean_x - $mean_y / $slope}] $slope]
}

# Steps of v from one reference cycle to the next, read before each edge
proc pump::cycle_steps {t v edges lead} {
    set steps {}
    set previous ""
    foreach edge $edges {
        set value [wave::at $t $v [expr {$edge - $lead}]]
        if {$previous ne ""} {
            lappend steps [expr {$value - $previous}]
        }
        set previous $value
    }
    return $steps
}

# Fourier amplitude at frequency over whole cycles from t0, trapezoidal
proc pump::fourier_amplitude {t v frequency t0 cycles} {
    if {$cycles < 1 || $frequency <= 0} {
        error "pump::fourier_amplitude: needs at least one cycle at a positive frequency"
    }
    set span [expr {$cycles / double($frequency)}]
    set t1 [expr {$t0 + $span}]
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "pump::fourier_amplitude: $cycles cycles from $t0 do not lie inside the data"
    }

    # Clip the samples to the window, ends interpolated
    set times [list $t0]
    set values [list [wave::at $t $v $t0]]
    foreach time $t value $v {
        if {$time > $t0 && $time < $t1} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $t1
    lappend values [wave::at $t $v $t1]

    # Integrate against cosine and sine
    set omega [expr {2 * acos(-1) * $frequency}]
    set a 0.0
    set b 0.0
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set dt [expr {$time - $t_prev}]
        set a [expr {$a + 0.5 * $dt * ($v_prev * cos($omega * $t_prev) + $value * cos($omega * $time))}]
        set b [expr {$b + 0.5 * $dt * ($v_prev * sin($omega * $t_prev) + $value * sin($omega * $time))}]
        set t_prev $time
        set v_prev $value
    }
    return [expr {2.0 / $span * hypot($a, $b)}]
}

# Reference sideband of a frequency-modulated oscillator, in dBc
proc pump::spur_dbc {kvco amplitude fref} {
    if {$amplitude <= 0 || $kvco <= 0 || $fref <= 0} {
        error "pump::spur_dbc: needs a positive gain, amplitude and frequency"
    }
    return [expr {20 * log10($kvco * $amplitude / (2.0 * $fref))}]
}

# Pump currents with the output held at one voltage
# Returns the UP current, the DN current, and the UP side's current with the
# pump disabled, each pump on its own bias block.
proc pump::currents {dir header netlist vdd vdd_clk v_out {name pump_currents}} {
    set deck [bench::place_deck pump_currents.sp [file join $dir $name.sp] \
        [dict create header.spice $header netlist.spice $netlist] \
        [dict create supply $vdd vdd_clk $vdd_clk v_out $v_out]]
    wave::run $deck
    set data [wave::read [file join $dir $name.txt]]
    set currents {}
    foreach column {i_up i_dn i_off_up} {
        lappend currents [lindex [dict get $data $column] 0]
    }
    return $currents
}
