# Power-up measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib power_up.tcl]

# Make a supply ramp with a divided clock that starts at t_start
# The supply rises from 0 to 1.8 V over 2 us. Before t_start the clock sits at a fifth of the
# supply, and from then on it is a square wave of the given period with 1 ns edges, whose
# rising edges cross half the supply 0.5 ns after each multiple of the period from t_start.
proc clock_ramp {t_start period {t_stop 1.2e-6} {glitch ""}} {
    set step 0.25e-9
    set t {}
    set v {}
    set supply {}
    for {set i 0} {$i * $step <= $t_stop} {incr i} {
        set time [expr {$i * $step}]
        set level [expr {1.8 * min(1.0, $time / 2e-6)}]
        if {$time < $t_start} {
            set value [expr {0.2 * $level}]
        } else {
            set phase [expr {fmod($time - $t_start, $period)}]
            if {$phase < 1e-9} {
                set value [expr {$level * $phase / 1e-9}]
            } elseif {$phase < $period / 2} {
                set value $level
            } elseif {$phase < $period / 2 + 1e-9} {
                set value [expr {$level * (1 - ($phase - $period / 2) / 1e-9)}]
            } else {
                set value 0.0
            }
        }
        if {$glitch ne "" && abs($time - $glitch) < 0.6e-9} {
            set value $level
        }
        lappend t $time
        lappend v $value
        lappend supply $level
    }
    return [list $t $v $supply]
}

test toggle-known "the clock counts from its first rising edge at 1.0005 us" -body {
    lassign [clock_ramp 1e-6 16e-9] t v supply
    set time [power_up::first_toggle $t $v $supply 16e-9 4]
    expr {abs($time - 1.0005e-6) < 0.2e-9}
} -result 1

test toggle-later-start "a later start moves the answer with it" -body {
    lassign [clock_ramp 0.6e-6 16e-9] t v supply
    set time [power_up::first_toggle $t $v $supply 16e-9 4]
    expr {abs($time - 0.6005e-6) < 0.2e-9}
} -result 1

test toggle-glitch "a single glitch before the clock starts is not taken" -body {
    lassign [clock_ramp 1e-6 16e-9 1.2e-6 0.5e-6] t v supply
    set time [power_up::first_toggle $t $v $supply 16e-9 4]
    expr {abs($time - 1.0005e-6) < 0.2e-9}
} -result 1

test toggle-undivided "a clock at the reference period is not the controller's clock" -body {
    lassign [clock_ramp 1e-6 8e-9] t v supply
    power_up::first_toggle $t $v $supply 16e-9 4
} -returnCodes error -match glob -result "*no run of 4 edges*"

test toggle-too-short "three edges do not make a run of four" -body {
    lassign [clock_ramp 1e-6 16e-9 1.045e-6] t v supply
    power_up::first_toggle $t $v $supply 16e-9 4
} -returnCodes error -match glob -result "*no run of 4 edges*"

test toggle-none "a clock that never starts fails" -body {
    lassign [clock_ramp 2e-6 16e-9] t v supply
    power_up::first_toggle $t $v $supply 16e-9 4
} -returnCodes error -match glob -result "*no run of 4 edges*"

test toggle-lengths "clock and supply of different lengths fail" -body {
    lassign [clock_ramp 1e-6 16e-9] t v supply
    power_up::first_toggle $t $v [lrange $supply 1 end] 16e-9 4
} -returnCodes error -match glob -result "*differ in length*"

test toggle-garbled "a sample that is not a number fails" -body {
    lassign [clock_ramp 1e-6 16e-9] t v supply
    power_up::first_toggle $t [lreplace $v 10 10 nan?] $supply 16e-9 4
} -returnCodes error -match glob -result "*not a number*"

test toggle-empty "no data fails" -body {
    power_up::first_toggle {} {} {} 16e-9 4
} -returnCodes error -match glob -result "*fewer than two samples*"

test toggle-period "a period of zero fails" -body {
    lassign [clock_ramp 1e-6 16e-9] t v supply
    power_up::first_toggle $t $v $supply 0 4
} -returnCodes error -match glob -result "*period must be positive*"

# Make an enable that rises from 0 to 1.8 V between t_rise and t_rise + 100 ns
proc enable {t_rise {low 0.0}} {
    set t {}
    set v {}
    for {set i 0} {$i <= 400} {incr i} {
        set time [expr {$i * 10e-9}]
        set fraction [expr {min(1.0, max(0.0, ($time - $t_rise) / 100e-9))}]
        lappend t $time
        lappend v [expr {$low + (1.8 - $low) * $fraction}]
    }
    return [list $t $v]
}

test rise-known "the enable crosses 0.9 V at 2.05 us" -body {
    lassign [enable 2e-6] t v
    expr {abs([power_up::rise_time $t $v 0.9] - 2.05e-6) < 1e-10}
} -result 1

test rise-level "a higher level gives a later time" -body {
    lassign [enable 2e-6] t v
    expr {abs([power_up::rise_time $t $v 1.35] - 2.075e-6) < 1e-10}
} -result 1

test rise-falling "a signal that starts high and falls fails" -body {
    lassign [enable 2e-6] t v
    power_up::rise_time $t [lreverse $v] 0.9
} -returnCodes error -match glob -result "*starts at or above*"

test rise-never "a signal that never rises fails" -body {
    lassign [enable 5e-6] t v
    power_up::rise_time $t $v 0.9
} -returnCodes error -match glob -result "*never rises*"

test rise-lengths "time and value of different lengths fail" -body {
    lassign [enable 2e-6] t v
    power_up::rise_time $t [lrange $v 1 end] 0.9
} -returnCodes error -match glob -result "*differ in length*"

test rise-garbled "a first sample that is not a number fails" -body {
    lassign [enable 2e-6] t v
    power_up::rise_time $t [lreplace $v 0 0 x] 0.9
} -returnCodes error -match glob -result "*not a number*"

# Make a supply that approaches target exponentially from start, with a time constant tau
# Sampled every 10 ns to 6 us. Before start it sits at from.
proc approach {target tau start {from 0.0}} {
    set t {}
    set v {}
    for {set i 0} {$i <= 600} {incr i} {
        set time [expr {$i * 10e-9}]
        if {$time < $start} {
            set value $from
        } else {
            set value [expr {$target + ($from - $target) * exp(-($time - $start) / $tau)}]
        }
        lappend t $time
        lappend v $value
    }
    return [list $t $v]
}

test settle-known "a rise with tau 0.5 us from 1 us enters 3% at 2.753 us" -body {
    lassign [approach 0.8 0.5e-6 1e-6] t v
    set time [power_up::settle_time $t $v 0.8 0.03]
    expr {abs($time - (1e-6 + 0.5e-6 * log(1 / 0.03))) < 5e-9}
} -result 1

test settle-tighter "1% takes until 3.303 us" -body {
    lassign [approach 0.8 0.5e-6 1e-6] t v
    set time [power_up::settle_time $t $v 0.8 0.01]
    expr {abs($time - (1e-6 + 0.5e-6 * log(100))) < 5e-9}
} -result 1

test settle-falling "a fall from 1.8 V to 1.6 V with tau 0.2 us enters 5% at 1.339 us" -body {
    lassign [approach 1.6 0.2e-6 1e-6 1.8] t v
    set time [power_up::settle_time $t $v 1.6 0.05]
    expr {abs($time - (1e-6 + 0.2e-6 * log(0.2 / 0.08))) < 5e-9}
} -result 1

test settle-overshoot "a signal that passes through the band and comes back is settled on its return" -body {
    # ramp to 0.9 V by 1 us, hold, then fall to 0.8 V between 2 and 2.1 us
    set t {}
    set v {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 10e-9}]
        if {$time < 1e-6} {
            set value [expr {0.9 * $time / 1e-6}]
        } elseif {$time < 2e-6} {
            set value 0.9
        } elseif {$time < 2.1e-6} {
            set value [expr {0.9 - 0.1 * ($time - 2e-6) / 0.1e-6}]
        } else {
            set value 0.8
        }
        lappend t $time
        lappend v $value
    }
    set time [power_up::settle_time $t $v 0.8 0.03]
    expr {abs($time - 2.076e-6) < 1e-9}
} -result 1

test settle-inside "a signal inside the band throughout is settled from its first sample" -body {
    power_up::settle_time {0 1e-6 2e-6} {0.79 0.81 0.80} 0.8 0.03
} -result 0

test settle-never "a signal that ends outside the band fails" -body {
    lassign [approach 0.7 0.5e-6 1e-6] t v
    power_up::settle_time $t $v 0.8 0.03
} -returnCodes error -match glob -result "*ends outside*"

test settle-lengths "time and value of different lengths fail" -body {
    lassign [approach 0.8 0.5e-6 1e-6] t v
    power_up::settle_time $t [lrange $v 1 end] 0.8 0.03
} -returnCodes error -match glob -result "*differ in length*"

test settle-garbled "a sample that is not a number fails" -body {
    lassign [approach 0.8 0.5e-6 1e-6] t v
    power_up::settle_time $t [lreplace $v 50 50 -] 0.8 0.03
} -returnCodes error -match glob -result "*not a number*"

test settle-empty "no data fails" -body {
    power_up::settle_time {} {} 0.8 0.03
} -returnCodes error -match glob -result "*fewer than two samples*"

test settle-tolerance "a tolerance of zero fails" -body {
    lassign [approach 0.8 0.5e-6 1e-6] t v
    power_up::settle_time $t $v 0.8 0
} -returnCodes error -match glob -result "*tolerance must be positive*"

# Make a 1.8 V clock with 1 ns edges whose rises cross 0.9 V at the given times
# It is sampled every 0.25 ns up to t_stop, with the supply flat at 1.8 V.
proc pulses {rises t_stop} {
    set t {}
    set v {}
    set supply {}
    set k 0
    for {set i 0} {$i * 0.25e-9 <= $t_stop} {incr i} {
        set time [expr {$i * 0.25e-9}]
        while {$k + 1 < [llength $rises] && $time >= [lindex $rises [expr {$k + 1}]] - 0.5e-9} {
            incr k
        }
        set phase [expr {$time - ([lindex $rises $k] - 0.5e-9)}]
        if {$phase < 0} {
            set value 0.0
        } elseif {$phase < 1e-9} {
            set value [expr {1.8 * $phase / 1e-9}]
        } elseif {$phase < 8e-9} {
            set value 1.8
        } elseif {$phase < 9e-9} {
            set value [expr {1.8 * (1 - ($phase - 8e-9) / 1e-9)}]
        } else {
            set value 0.0
        }
        lappend t $time
        lappend v $value
        lappend supply 1.8
    }
    return [list $t $v $supply]
}

proc regular {first count period} {
    set rises {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rises [expr {$first + $i * $period}]
    }
    return $rises
}

test period-known "a regular 16 ns clock spans 16 to 16 ns" -body {
    lassign [pulses [regular 20e-9 40 16e-9] 0.7e-6] t v supply
    lassign [power_up::period_range $t $v $supply 0.1e-6 0.6e-6] shortest longest
    expr {abs($shortest - 16e-9) < 0.1e-9 && abs($longest - 16e-9) < 0.1e-9}
} -result 1

test period-missing "a missing edge doubles the longest step" -body {
    set rises [lreplace [regular 20e-9 40 16e-9] 20 20]
    lassign [pulses $rises 0.7e-6] t v supply
    lassign [power_up::period_range $t $v $supply 0.1e-6 0.6e-6] shortest longest
    expr {abs($shortest - 16e-9) < 0.1e-9 && abs($longest - 32e-9) < 0.1e-9}
} -result 1

test period-extra "an extra edge 9 ns after another gives a short step" -body {
    set rises [lsort -real [concat [regular 20e-9 40 16e-9] [expr {20e-9 + 20 * 16e-9 + 9e-9}]]]
    lassign [pulses $rises 0.7e-6] t v supply
    lassign [power_up::period_range $t $v $supply 0.1e-6 0.6e-6] shortest longest
    expr {abs($shortest - 7e-9) < 0.1e-9 && abs($longest - 16e-9) < 0.1e-9}
} -result 1

test period-stops "a clock that stops inside the window shows the time to the window's end" -body {
    lassign [pulses [regular 20e-9 20 16e-9] 0.7e-6] t v supply
    lassign [power_up::period_range $t $v $supply 0.1e-6 0.6e-6] shortest longest
    expr {abs($longest - (0.6e-6 - (20e-9 + 19 * 16e-9))) < 0.1e-9}
} -result 1

test period-outside "a window beyond the samples fails" -body {
    lassign [pulses [regular 20e-9 40 16e-9] 0.7e-6] t v supply
    power_up::period_range $t $v $supply 0.1e-6 0.8e-6
} -returnCodes error -match glob -result "*outside the samples*"

test period-none "a flat clock fails" -body {
    power_up::period_range {0 1e-6 2e-6} {0 0 0} {1.8 1.8 1.8} 0 2e-6
} -returnCodes error -match glob -result "*fewer than two rises*"

test period-garbled "a sample that is not a number fails" -body {
    lassign [pulses [regular 20e-9 40 16e-9] 0.7e-6] t v supply
    power_up::period_range $t [lreplace $v 10 10 nan?] $supply 0.1e-6 0.6e-6
} -returnCodes error -match glob -result "*not a number*"

test period-lengths "clock and supply of different lengths fail" -body {
    lassign [pulses [regular 20e-9 40 16e-9] 0.7e-6] t v supply
    power_up::period_range $t $v [lrange $supply 1 end] 0.1e-6 0.6e-6
} -returnCodes error -match glob -result "*differ in length*"

# Make an enable that falls through 0.9 V at 2.05 us and rises through it at 3.05 us
proc dip {} {
    set t {}
    set v {}
    for {set i 0} {$i <= 400} {incr i} {
        set time [expr {$i * 10e-9}]
        set down [expr {min(1.0, max(0.0, ($time - 2e-6) / 100e-9))}]
        set up [expr {min(1.0, max(0.0, ($time - 3e-6) / 100e-9))}]
        lappend t $time
        lappend v [expr {1.8 * (1 - $down + $up)}]
    }
    return [list $t $v]
}

test after-fall "the enable falls through 0.9 V at 2.05 us" -body {
    lassign [dip] t v
    expr {abs([power_up::crossing_after $t $v 0.9 fall 1e-6] - 2.05e-6) < 1e-10}
} -result 1

test after-rise "the enable rises through 0.9 V at 3.05 us" -body {
    lassign [dip] t v
    expr {abs([power_up::crossing_after $t $v 0.9 rise 1e-6] - 3.05e-6) < 1e-10}
} -result 1

test after-later "a crossing before t0 is not taken" -body {
    lassign [dip] t v
    power_up::crossing_after $t $v 0.9 fall 2.5e-6
} -returnCodes error -match glob -result "*no fall through 0.9*"

test after-edge "an edge that is neither rise nor fall fails" -body {
    lassign [dip] t v
    power_up::crossing_after $t $v 0.9 both 0
} -returnCodes error -match glob -result "*rise or fall*"

test after-garbled "a sample that is not a number fails" -body {
    lassign [dip] t v
    power_up::crossing_after $t [lreplace $v 3 3 x] 0.9 fall 0
} -returnCodes error -match glob -result "*not a number*"

# Make three state bits, most significant first, for the states 0, 1, 3, 0 and 1
# The states change at 1, 2, 3 and 4 us. At 3 us bit 1 falls 20 ps after bit 0, so the
# bits pass through state 2 for 20 ps. Samples fall every 10 ps around each change.
proc states {} {
    set t {}
    set b2 {}
    set b1 {}
    set b0 {}
    foreach {change offsets states} {
        0 {0} {0}
        1e-6 {-10 0 10} {0 1 1}
        2e-6 {-10 0 10} {1 3 3}
        3e-6 {-10 0 10 20 30} {3 3 2 2 0}
        4e-6 {-10 0 10} {0 1 1}
        5e-6 {0} {1}
    } {
        foreach offset $offsets state $states {
            lappend t [expr {$change + $offset * 1e-12}]
            lappend b2 [expr {$state & 4 ? 1.8 : 0.0}]
            lappend b1 [expr {$state & 2 ? 1.8 : 0.0}]
            lappend b0 [expr {$state & 1 ? 1.8 : 0.0}]
        }
    }
    return [list $t [list $b2 $b1 $b0]]
}

test state-known "the bits read 3 at 2.5 us" -body {
    lassign [states] t bits
    power_up::state_at $t $bits 0.9 2.5e-6
} -result 3

test state-order "the same bits read least significant first give 6" -body {
    lassign [states] t bits
    power_up::state_at $t [lreverse $bits] 0.9 2.5e-6
} -result 6

test state-outside "a time beyond the samples fails" -body {
    lassign [states] t bits
    power_up::state_at $t $bits 0.9 6e-6
} -returnCodes error -match glob -result "*outside the samples*"

test state-garbled "a bit sample that is not a number fails" -body {
    lassign [states] t bits
    power_up::state_at $t [lreplace $bits 1 1 [lreplace [lindex $bits 1] 2 2 high]] 0.9 2.5e-6
} -returnCodes error -match glob -result "*not a number*"

test entry-known "state 1 is entered at 1 us" -body {
    lassign [states] t bits
    expr {abs([power_up::state_entry $t $bits 0.9 1 0 0.5e-6] - 1e-6) < 1e-15}
} -result 1

test entry-later "after 2.5 us state 1 is entered again at 4 us" -body {
    lassign [states] t bits
    expr {abs([power_up::state_entry $t $bits 0.9 1 2.5e-6 0.5e-6] - 4e-6) < 1e-15}
} -result 1

test entry-passing "the 20 ps pass through state 2 is not an entry" -body {
    lassign [states] t bits
    power_up::state_entry $t $bits 0.9 2 0 1e-9
} -returnCodes error -match glob -result "*not held*"

test entry-lengths "bits of different lengths fail" -body {
    lassign [states] t bits
    power_up::state_entry $t [lreplace $bits 0 0 [lrange [lindex $bits 0] 1 end]] 0.9 1 0 1e-9
} -returnCodes error -match glob -result "*differ in length*"

cleanupTests
