# Loop model measurement

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval model {}

proc model::check_numbers {caller name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "model::$caller: $name holds a non-number '$value'"
        }
    }
}

# Set a deck's .param values and replace path tokens
# Every name in params must stand on a .param line of the deck, so that a
# renamed parameter fails instead of leaving the deck's default in place.
proc model::configure_deck {text params {replacements {}}} {
    set found [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            foreach name [dict keys $params] {
                set pattern "(\\m$name\\s*=\\s*)(\\{\[^\}\]*\\}|\\S+)"
                if {[regexp -nocase $pattern $line]} {
                    set value [dict get $params $name]
                    set line [regsub -nocase $pattern $line "\\1$value"]
                    dict set found $name 1
                }
            }
        }
        lappend lines $line
    }
    foreach name [dict keys $params] {
        if {![dict exists $found $name]} {
            error "model::configure_deck: the deck has no .param $name"
        }
    }
    return [string map $replacements [join $lines \n]]
}

# Copy a deck from benches/ into a run folder with its parameters set
proc model::write_deck {source target params {replacements {}}} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set handle [open $target w]
    puts -nonewline $handle [configure_deck $text $params $replacements]
    close $handle
    return $target
}

# Unity-gain frequency and phase margin of an open-loop gain
# The phase is unwrapped from the first point, which is taken in (-360, 0]
# degrees, as a loop with two integrators starts near -180.
proc model::crossover {freqs re im} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $re] || [llength $re] != [llength $im]} {
        error "model::crossover: [llength $freqs] frequencies, [llength $re] real and [llength $im] imaginary parts"
    }
    check_numbers crossover frequencies $freqs
    check_numbers crossover gains [concat $re $im]
    set degrees [expr {180.0 / acos(-1)}]
    set previous ""
    set phases {}
    set magnitudes {}
    foreach x $re y $im {
        set phase [expr {atan2($y, $x) * $degrees}]
        if {$previous eq ""} {
            if {$phase > 0} {
                set phase [expr {$phase - 360.0}]
            }
        } else {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        lappend magnitudes [expr {hypot($x, $y)}]
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "model::crossover: the gain is [lindex $magnitudes 0] at the first frequency, not above 1"
    }

    # Find the first fall through unity, log-interpolated
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $freqs [expr {$k - 1}]]
            set f1 [lindex $freqs $k]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set frequency [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [dict create bw_hz $frequency pm_deg [expr {180.0 + $phase}]]
        }
    }
    error "model::crossover: the gain never falls through 1"
}

# Per-cycle phase error from the model's excess-phase node
# The reference's edges fall at multiples of its period after t_first, and
# the error is the feedback's lag in seconds, as loop::edge_errors gives it.
# The phase is wrapped to one reference period, as the detector sees it.
proc model::phase_errors {t phase fref t_first} {
    if {[llength $t] != [llength $phase] || [llength $t] < 2} {
        error "model::phase_errors: [llength $t] times and [llength $phase] phases"
    }
    check_numbers phase_errors phases $phase
    if {$fref <= 0} {
        error "model::phase_errors: the reference frequency must be positive"
    }
    set period [expr {1.0 / $fref}]
    set pairs {}
    set t_end [lindex $t end]
    for {set k 0} {$t_first + $k * $period <= $t_end} {incr k} {
        set time [expr {$t_first + $k * $period}]
        if {$time < [lindex $t 0]} {
            continue
        }
        set lag [expr {-[wave::at $t $phase $time]}]
        set lag [expr {$lag - 2 * acos(-1) * floor(($lag + acos(-1)) / (2 * acos(-1)))}]
        lappend pairs $time [expr {$lag / (2 * acos(-1) * $fref)}]
    }
    if {[llength $pairs] < 4} {
        error "model::phase_errors: fewer than two reference edges in the data"
    }
    return $pairs
}

# Lock time: the later of the lock flag rising for good and the phase error settling
# The flag must be high at the end of the run, and the error must stay within
# tolerance of its final value (the mean over the last hold seconds) from the
# settling time on, for at least hold seconds.
proc model::lock_time {t flag level pairs tolerance hold} {
    if {[llength $t] != [llength $flag] || [llength $t] < 2} {
        error "model::lock_time: [llength $t] times and [llength $flag] flag samples"
    }
    check_numbers lock_time "flag samples" $flag
    check_numbers lock_time "error pairs" $pairs
    if {[lindex $flag end] < $level} {
        error "model::lock_time: the lock flag is low at the end of the run"
    }
    set rises [wave::crossings $t $flag $level rise]
    if {[llength $rises] == 0} {
        set rise [lindex $t 0]
    } else {
        set rise [lindex $rises end]
    }
    lassign [loop::settle_time $pairs $tolerance $hold] settled final
    return [dict create lock_s [expr {max($rise, $settled)}] flag_s $rise settle_s $settled final_s $final]
}

# Disagreement of two phase-step responses, in percent
# Each error sequence is taken from its own final value, the mean over its
# last microsecond. The figure is the largest difference of the two over the
# window from the first settling-run edge, in percent of the settling run's
# initial step. Edges are paired by time within half a reference period.
proc model::agreement_pct {settling model {window 3e-6} {hold 1e-6}} {
    foreach name {settling model} {
        set pairs [set $name]
        if {[llength $pairs] < 8 || [llength $pairs] % 2} {
            error "model::agreement_pct: the $name sequence is not a list of time and error pairs"
        }
        check_numbers agreement_pct "the $name sequence" $pairs
        set t_end [lindex $pairs end-1]
        set sum 0.0
        set count 0
        foreach {time error} $pairs {
            if {$time >= $t_end - $hold} {
                set sum [expr {$sum + $error}]
                incr count
            }
        }
        set final($name) [expr {$sum / $count}]
    }
    set times {}
    foreach {time error} $model {
        lappend times $time
    }
    set period [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set start [lindex $settling 0]
    set step [expr {[lindex $settling 1] - $final(settling)}]
    if {abs($step) < 1e-12} {
        error "model::agreement_pct: the settling run starts within 1 ps of its final value"
    }
    set worst 0.0
    set compared 0
    foreach {time error} $settling {
        if {$time > $start + $window} {
            break
        }
        set best ""
        foreach {t_model e_model} $model {
            if {abs($t_model - $time) <= 0.5 * $period && ($best eq "" || abs($t_model - $time) < abs($best_time - $time))} {
                set best $e_model
                set best_time $t_model
            }
        }
        if {$best eq ""} {
            error "model::agreement_pct: the model has no edge near [format %.4g $time] s"
        }
        set difference [expr {($error - $final(settling)) - ($best - $final(model))}]
        set worst [expr {max($worst, abs($difference))}]
        incr compared
    }
    if {$compared < 0.5 * $window / $period} {
        error "model::agreement_pct: only $compared edges lie in the window"
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# Filter values from one AC point with 1 A into vctrl
# The current divides between C2 and the branch of R and C1, whose middle
# node is mid, so the two node voltages give all three values.
proc model::filter_fit {frequency vctrl_re vctrl_im mid_re mid_im} {
    check_numbers filter_fit "AC values" [list $frequency $vctrl_re $vctrl_im $mid_re $mid_im]
    set omega [expr {2 * acos(-1) * $frequency}]
    set determinant [expr {$vctrl_im * $mid_re - $vctrl_re * $mid_im}]
    if {$omega <= 0 || abs($determinant) < 1e-30} {
        error "model::filter_fit: the AC point does not determine the filter"
    }
    set c2 [expr {-$mid_re / ($omega * $determinant)}]
    set c1 [expr {$vctrl_re / ($omega * $determinant)}]

    # Take R C1 from the drop across R, (v1 - vm) / (j omega vm)
    set drop_re [expr {$vctrl_re - $mid_re}]
    set drop_im [expr {$vctrl_im - $mid_im}]
    set square [expr {$mid_re * $mid_re + $mid_im * $mid_im}]
    set tau [expr {($drop_im * $mid_re - $drop_re * $mid_im) / ($omega * $square)}]
    if {$c1 <= 0 || $c2 <= 0 || $tau <= 0} {
        error "model::filter_fit: the AC point gives a non-physical filter (C1 $c1, C2 $c2, R C1 $tau)"
    }
    return [dict create r [expr {$tau / $c1}] c1 $c1 c2 $c2]
}

# Mean delay from each output edge back to the input edge that caused it
# The caller passes the input edges of the polarity that the cell turns into
# the output edges. The causing edge is the latest of them at least min_delay
# before the output edge and at most max_delay before it. A stage slower than
# one input period would otherwise be paired with the following input edge,
# so the window starts at the stage's own minimum delay. Only output edges
# after t0 count. A delay within a tenth of the window of either end could
# belong to the neighbouring input edge, and delays that spread over more
# than half the window mix two pairings, so both fail.
proc model::stage_delay {input_edges output_edges t0 min_delay max_delay} {
    check_numbers stage_delay edges [concat $input_edges $output_edges]
    check_numbers stage_delay "window and start" [list $t0 $min_delay $max_delay]
    if {$input_edges ne [lsort -real $input_edges]} {
        error "model::stage_delay: the input edges are not in time order"
    }
    if {$min_delay < 0 || $max_delay <= $min_delay} {
        error "model::stage_delay: the window from [expr {$min_delay * 1e12}] to [expr {$max_delay * 1e12}] ps is empty or negative"
    }
    set delays {}
    foreach t_out $output_edges {
        if {$t_out < $t0} {
            continue
        }
        set cause ""
        foreach t_in $input_edges {
            if {$t_in <= $t_out - $min_delay} {
                set cause $t_in
            } else {
                break
            }
        }
        if {$cause eq "" || $t_out - $cause > $max_delay} {
            error "model::stage_delay: no input edge from [expr {$min_delay * 1e12}] to [expr {$max_delay * 1e12}] ps before the output edge at [format %.4g $t_out] s"
        }
        lappend delays [expr {$t_out - $cause}]
    }
    if {[llength $delays] == 0} {
        error "model::stage_delay: no output edge after [format %.4g $t0] s"
    }
    set sorted [lsort -real $delays]
    set shortest [lindex $sorted 0]
    set longest [lindex $sorted end]
    set width [expr {$max_delay - $min_delay}]
    if {$longest - $shortest > 0.5 * $width} {
        error "model::stage_delay: the delays spread from [format %.1f [expr {$shortest * 1e12}]] to [format %.1f [expr {$longest * 1e12}]] ps, so some are paired with a neighbouring input edge"
    }
    if {$shortest < $min_delay + 0.1 * $width || $longest > $max_delay - 0.1 * $width} {
        error "model::stage_delay: delays from [format %.1f [expr {$shortest * 1e12}]] to [format %.1f [expr {$longest * 1e12}]] ps lie near an end of the window from [format %.1f [expr {$min_delay * 1e12}]] to [format %.1f [expr {$max_delay * 1e12}]] ps"
    }
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + $delay}]
    }
    return [expr {$sum / [llength $delays]}]
}

# Band table from the band runs, highest frequency first in code order
proc model::band_table {results} {
    if {[llength $results] != 16} {
        error "model::band_table: [llength $results] band runs, not 16"
    }
    set table {}
    set code 0
    foreach result $results {
        if {![dict exists $result oscillates] || ![dict get $result oscillates]} {
            error "model::band_table: coarse code $code does not oscillate"
        }
        lappend table [dict get $result freq_hz]
        incr code
    }
    check_numbers band_table frequencies $table
    return $table
}

# Coarse code whose band lies nearest the target at mid-range
proc model::landing_band {table target} {
    check_numbers landing_band frequencies $table
    set best -1
    set code 0
    foreach frequency $table {
        if {$best < 0 || abs($frequency - $target) < abs([lindex $table $best] - $target)} {
            set best $code
        }
        incr code
    }
    if {$best < 0} {
        error "model::landing_band: empty band table"
    }
    return $best
}

# Tank amplitude at tail codes 0, 16, 32, 48 and 63 from the settled runs
# Each run is a list of code, amplitude and settled flag. A run that has not
# settled is left out, and the table is linear through zero and the settled
# runs, continued with the last slope past the highest of them.
proc model::amplitude_table {runs} {
    set known [list [list 0 0.0]]
    foreach run $runs {
        if {[llength $run] != 3} {
            error "model::amplitude_table: '$run' is not a code, an amplitude and a flag"
        }
        lassign $run code amplitude settled
        check_numbers amplitude_table "run $code" [list $code $amplitude $settled]
        if {$settled} {
            lappend known [list $code $amplitude]
        }
    }
    if {[llength $known] < 2} {
        error "model::amplitude_table: no amplitude run has settled"
    }
    set known [lsort -real -index 0 $known]
    set table [dict create]
    foreach code {0 16 32 48 63} {
        set segment [expr {[llength $known] - 2}]
        for {set k 0} {$k < [llength $known] - 1} {incr k} {
            if {$code <= [lindex $known [expr {$k + 1}] 0]} {
                set segment $k
                break
            }
        }
        lassign [lindex $known $segment] code_a amp_a
        lassign [lindex $known [expr {$segment + 1}]] code_b amp_b
        dict set table $code [expr {$amp_a + ($amp_b - $amp_a) * ($code - $code_a) / double($code_b - $code_a)}]
    }
    return $table
}

# Tail codes that split the detector's bracket into equal parts
# The trip code, the lowest code at which amp_hi is high, lies above low and
# at or below high. The codes split that span into count + 1 nearly equal parts.
proc model::trip_codes {low high count} {
    check_numbers trip_codes "bracket ends" [list $low $high $count]
    if {$high <= $low} {
        error "model::trip_codes: the bracket ($low, $high\] is empty"
    }
    set codes {}
    for {set k 1} {$k <= $count} {incr k} {
        set code [expr {$low + int(round(double($k) * ($high - $low) / ($count + 1)))}]
        if {$code > $low && $code < $high && $code ni $codes} {
            lappend codes $code
        }
    }
    return $codes
}

# Narrow the trip bracket with detector runs
# Each run is a code and whether amp_hi was high at steady state. A code that
# trips at or below one that does not fails, because the calibration takes the
# detector's answer to rise with the code.
proc model::trip_bracket {low high runs} {
    set first_low $low
    set first_high $high
    foreach run $runs {
        if {[llength $run] != 2} {
            error "model::trip_bracket: '$run' is not a code and a flag"
        }
        lassign $run code tripped
        check_numbers trip_bracket "run $code" [list $code $tripped]
        if {$tripped} {
            set high [expr {min($high, $code)}]
        } else {
            set low [expr {max($low, $code)}]
        }
    }
    if {$low >= $high} {
        error "model::trip_bracket: amp_hi is high at code $high but low at code $low"
    }
    return [list $low $high]
}

# Whether a detector run ends with amp_hi high
# amp_hi counts as high where it rises above half of vdd at any time from t0
# on, as the calibration counts a trip seen anywhere in its sample window.
proc model::tripped {t amp_hi vdd t0} {
    if {[llength $t] != [llength $amp_hi] || [llength $t] < 2} {
        error "model::tripped: [llength $t] times and [llength $amp_hi] amp_hi samples"
    }
    check_numbers tripped "amp_hi samples" $amp_hi
    if {$t0 >= [lindex $t end]} {
        error "model::tripped: the run ends before [format %.4g $t0] s"
    }
    lassign [wave::extremes $t $amp_hi $t0 [lindex $t end]] low high
    return [expr {$high > 0.5 * $vdd}]
}

# Tank amplitude at a tail code, interpolated in the table as benco_osc does
proc model::table_amplitude {table code} {
    foreach key {0 16 32 48 63} {
        if {![dict exists $table $key]} {
            error "model::table_amplitude: the table has no code $key"
        }
    }
    check_numbers table_amplitude "table and code" [concat [dict values $table] [list $code]]
    if {$code < 16} {
        set pair {0 16}
    } elseif {$code < 32} {
        set pair {16 32}
    } elseif {$code < 48} {
        set pair {32 48}
    } else {
        set pair {48 63}
    }
    lassign $pair a b
    set amp_a [dict get $table $a]
    set amp_b [dict get $table $b]
    return [expr {$amp_a + ($amp_b - $amp_a) * ($code - $a) / double($b - $a)}]
}

# Trip level of the model's comparator
# The model's amp_hi rises at its own table's amplitude in the middle of the
# bracket, so that its calibration splits the codes where the detector runs
# did. The middle is moved to half a code, because at a whole code the
# comparator would sit at half its swing. The table must rise with the code
# for that to hold.
proc model::trip_level {table low high} {
    set previous -Inf
    foreach key {0 16 32 48 63} {
        set amplitude [table_amplitude $table $key]
        if {$amplitude <= $previous} {
            error "model::trip_level: the amplitude table does not rise at code $key"
        }
        set previous $amplitude
    }
    if {$high <= $low} {
        error "model::trip_level: the bracket ($low, $high\] is empty"
    }
    return [table_amplitude $table [expr {floor(0.5 * ($low + $high)) + 0.5}]]
}

# Tail code that the controller's calibration settles on in the model
# The search runs as amp_cal does: bits from the top, a trial under the
# minimum code kept untried, and the default code when the result lies under
# the minimum or at the top code.
proc model::calibrated_code {table level {min_code 24} {default_code 40}} {
    check_numbers calibrated_code "trip level and codes" [list $level $min_code $default_code]
    set result 0
    for {set mask 32} {$mask > 0} {set mask [expr {$mask >> 1}]} {
        set trial [expr {$result | $mask}]
        if {$trial < $min_code || [table_amplitude $table $trial] < $level} {
            set result $trial
        }
    }
    if {$result < $min_code || $result == 63} {
        return $default_code
    }
    return $result
}
