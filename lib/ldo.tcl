# Regulator measurements

namespace eval ldo {
    namespace export rise_time reach_time magnitude_at rejection_db rejection_curve worst_rejection loop_gain phase_margin dropout
}

# Check that lists are numeric, equal in length and long enough
proc ldo::check_lists {caller minimum args} {
    set length [llength [lindex $args 0]]
    if {$length < $minimum} {
        error "$caller: $length samples, at least $minimum needed"
    }
    foreach values $args {
        if {[llength $values] != $length} {
            error "$caller: lists of unequal length"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$caller: non-number '$value'"
            }
        }
    }
}

# Time from low to high fraction of the step from start to final
# Start and final default to the first and last sample. Pass the settled value as final when the record
# ends before the output has settled.
proc ldo::rise_time {t v {low 0.1} {high 0.9} {start ""} {final ""}} {
    check_lists ldo::rise_time 2 $t $v
    if {$start eq ""} {
        set start [lindex $v 0]
    }
    if {$final eq ""} {
        set final [lindex $v end]
    }
    foreach value [list $start $final $low $high] {
        if {![string is double -strict $value]} {
            error "ldo::rise_time: non-number '$value'"
        }
    }
    if {$final <= $start} {
        error "ldo::rise_time: no rising step ($start to $final)"
    }
    set low_level [expr {$start + $low * ($final - $start)}]
    set high_level [expr {$start + $high * ($final - $start)}]
    set low_times [wave::crossings $t $v $low_level rise]
    if {[llength $low_times] == 0} {
        error "ldo::rise_time: never crosses the low level"
    }
    set t_low [lindex $low_times 0]
    foreach time [wave::crossings $t $v $high_level rise] {
        if {$time > $t_low} {
            return [expr {$time - $t_low}]
        }
    }
    error "ldo::rise_time: never crosses the high level"
}

# Time of the first rising crossing of a level at or after t0
proc ldo::reach_time {t v level {t0 ""}} {
    check_lists ldo::reach_time 2 $t $v
    if {![string is double -strict $level]} {
        error "ldo::reach_time: non-number '$level'"
    }
    if {$t0 eq ""} {
        set t0 [lindex $t 0]
    }
    foreach time [wave::crossings $t $v $level rise] {
        if {$time >= $t0} {
            return $time
        }
    }
    error "ldo::reach_time: never rises through $level"
}

# Magnitude of a complex response at one frequency, interpolated on log axes
proc ldo::magnitude_at {frequency real imaginary f0} {
    check_lists ldo::magnitude_at 2 $frequency $real $imaginary
    if {$f0 < [lindex $frequency 0] || $f0 > [lindex $frequency end]} {
        error "ldo::magnitude_at: $f0 Hz lies outside the sweep"
    }
    set previous_f {}
    set previous_m {}
    foreach f $frequency re $real im $imaginary {
        set m [expr {hypot($re, $im)}]
        if {$m <= 0} {
            error "ldo::magnitude_at: zero magnitude at $f Hz"
        }
        if {$f == $f0} {
            return $m
        }
        if {$previous_f ne "" && $previous_f < $f0 && $f > $f0} {
            set fraction [expr {log($f0 / $previous_f) / log($f / $previous_f)}]
            return [expr {exp(log($previous_m) + $fraction * (log($m) - log($previous_m)))}]
        }
        set previous_f $f
        set previous_m $m
    }
    error "ldo::magnitude_at: sweep is not ascending"
}

# Rejection in dB, output over input, at one frequency
proc ldo::rejection_db {frequency real imaginary f0} {
    return [expr {-20.0 * log10([magnitude_at $frequency $real $imaginary $f0])}]
}

# Rejection in dB at every sample of a response
proc ldo::rejection_curve {real imaginary} {
    check_lists ldo::rejection_curve 1 $real $imaginary
    set curve {}
    foreach re $real im $imaginary {
        set m [expr {hypot($re, $im)}]
        if {$m <= 0} {
            error "ldo::rejection_curve: zero magnitude"
        }
        lappend curve [expr {-20.0 * log10($m)}]
    }
    return $curve
}

# Least rejection in dB from f_low to f_high, and the frequency where it lies
# Both ends are interpolated on log axes, and every sample between them counts.
proc ldo::worst_rejection {frequency real imaginary f_low f_high} {
    check_lists ldo::worst_rejection 2 $frequency $real $imaginary
    foreach value [list $f_low $f_high] {
        if {![string is double -strict $value]} {
            error "ldo::worst_rejection: non-number '$value'"
        }
    }
    if {$f_low >= $f_high} {
        error "ldo::worst_rejection: the band $f_low to $f_high Hz is empty"
    }
    set worst [rejection_db $frequency $real $imaginary $f_low]
    set where $f_low
    foreach f $frequency value [rejection_curve $real $imaginary] {
        if {$f > $f_low && $f < $f_high && $value < $worst} {
            set worst $value
            set where $f
        }
    }
    set last [rejection_db $frequency $real $imaginary $f_high]
    if {$last < $worst} {
        set worst $last
        set where $f_high
    }
    return [list $worst $where]
}

# Loop gain L = F / (1 - F) from the closed-loop ratio F of feedback to reference
proc ldo::loop_gain {real imaginary} {
    check_lists ldo::loop_gain 1 $real $imaginary
    set loop_real {}
    set loop_imaginary {}
    foreach a $real b $imaginary {
        set c [expr {1.0 - $a}]
        set d [expr {-$b}]
        set denominator [expr {$c * $c + $d * $d}]
        if {$denominator == 0} {
            error "ldo::loop_gain: F equals 1"
        }
        lappend loop_real [expr {($a * $c + $b * $d) / $denominator}]
        lappend loop_imaginary [expr {($b * $c - $a * $d) / $denominator}]
    }
    return [list $loop_real $loop_imaginary]
}

# Phase margin in degrees at the first fall of |L| through 1, phase unwrapped from the first point
proc ldo::phase_margin {frequency real imaginary} {
    check_lists ldo::phase_margin 2 $frequency $real $imaginary
    set pi [expr {acos(-1)}]
    set previous_m {}
    set previous_p {}
    set previous_f {}
    foreach f $frequency re $real im $imaginary {
        set m [expr {hypot($re, $im)}]
        set p [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_p ne ""} {
            while {$p - $previous_p > 180} {
                set p [expr {$p - 360}]
            }
            while {$p - $previous_p < -180} {
                set p [expr {$p + 360}]
            }
        } elseif {$m <= 1} {
            error "ldo::phase_margin: loop gain starts below 1"
        }
        if {$previous_m ne "" && $previous_m > 1 && $m <= 1} {
            set fraction [expr {log($previous_m) / (log($previous_m) - log($m))}]
            set phase [expr {$previous_p + $fraction * ($p - $previous_p)}]
            return [expr {180.0 + $phase}]
        }
        set previous_m $m
        set previous_p $p
        set previous_f $f
    }
    error "ldo::phase_margin: loop gain never falls through 1"
}

# Input at which the output first falls below (1 - tolerance) of its value at the first point
proc ldo::dropout {vin vout {tolerance 0.01}} {
    check_lists ldo::dropout 2 $vin $vout
    if {[lindex $vin 0] <= [lindex $vin end]} {
        error "ldo::dropout: the sweep must run downward"
    }
    set level [expr {(1.0 - $tolerance) * [lindex $vout 0]}]
    set times [wave::crossings $vin $vout $level fall]
    if {[llength $times] == 0} {
        error "ldo::dropout: output stays in regulation over the whole sweep"
    }
    return [lindex $times 0]
}

# Load regulation of one regulator from a DC load sweep
# Returns the output at no load and at the largest load, the regulation
# between them, and the worst error against the target over the sweep.
proc ldo::load_regulation {load vout target} {
    check_lists ldo::load_regulation 2 $load $vout
    if {![string is double -strict $target] || $target <= 0} {
        error "ldo::load_regulation: bad target '$target'"
    }
    set order [lsort -real -indices $load]
    set first [lindex $order 0]
    set last [lindex $order end]
    set worst 0.0
    foreach value $vout {
        set error [expr {100.0 * ($value - $target) / $target}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    set idle [lindex $vout $first]
    set full [lindex $vout $last]
    return [dict create load_max_ma [lindex $load $last] v_idle $idle v_full $full \
        regulation_mv [expr {1e3 * ($idle - $full)}] error_pct $worst]
}

# Copy a bench deck into a run folder with its .param values and includes set
# Every name in params must have its own .param line in the deck. The deck's
# own header.spice and netlist.spice includes and its wrdata files are pointed
# at the run folder.
proc ldo::place_deck {template dir params includes} {
    set handle [open $template r]
    set text [read $handle]
    close $handle
    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name=[dict get $params $name]"
            lappend found $name
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $line -> file] && [dict exists $includes $file]} {
            set line ".include [dict get $includes $file]"
        } elseif {[regexp -nocase {^wrdata\s+(\S+)(.*)$} $line -> file rest]} {
            set line "wrdata [file join $dir $file]$rest"
        }
        lappend lines $line
    }
    foreach name [dict keys $params] {
        if {$name ni $found} {
            error "ldo::place_deck: $template has no .param $name"
        }
    }
    set path [file join $dir [file tail $template]]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}
