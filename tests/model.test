# Loop model measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib model.tcl]

puts "model tests: deck parameters"

test configure-sets "a .param value is replaced and the rest of the line kept" -body {
    model::configure_deck ".param icp=200u r_filter=13k\nr1 a b {r_filter}" {r_filter 12.5k}
} -result ".param icp=200u r_filter=12.5k\nr1 a b {r_filter}"

test configure-braces "a value in braces is replaced whole" -body {
    model::configure_deck ".param phi0={-2 * 3.14 * step}" {phi0 -0.5}
} -result ".param phi0=-0.5"

test configure-whole-name "a name is not matched inside a longer one" -body {
    model::configure_deck ".param c1=40p xc1=3" {c1 41p}
} -result ".param c1=41p xc1=3"

test configure-paths "path tokens are replaced" -body {
    model::configure_deck ".param a=1\nwrdata out.txt v(x)" {} {out.txt /run/out.txt}
} -result ".param a=1\nwrdata /run/out.txt v(x)"

test configure-missing "a parameter the deck lacks fails" -body {
    model::configure_deck ".param icp=200u" {kvco 120meg}
} -returnCodes error -match glob -result "*no .param kvco*"

puts "model tests: loop gain crossover"

# Open-loop gain of the planned loop: Icp R Kvco with the filter, N and a half-period delay
proc open_loop {icp r c1 c2 kvco n fref freqs} {
    set re {}
    set im {}
    set pi [expr {acos(-1)}]
    foreach f $freqs {
        set w [expr {2 * $pi * $f}]
        # Z = (1 + j w R C1) / (j w (C1 + C2) (1 + j w R Cs)), Cs = C1 C2 / (C1 + C2)
        set cs [expr {$c1 * $c2 / ($c1 + $c2)}]
        set num_re 1.0
        set num_im [expr {$w * $r * $c1}]
        set den_re [expr {-$w * ($c1 + $c2) * $w * $r * $cs}]
        set den_im [expr {$w * ($c1 + $c2)}]
        set den_sq [expr {$den_re * $den_re + $den_im * $den_im}]
        set z_re [expr {($num_re * $den_re + $num_im * $den_im) / $den_sq}]
        set z_im [expr {($num_im * $den_re - $num_re * $den_im) / $den_sq}]
        # G = Icp / (2 pi) Z 2 pi Kvco / (j w N) e^(-j w T / 2)
        set k [expr {$icp * $kvco / ($n * $w)}]
        set g_re [expr {$k * $z_im}]
        set g_im [expr {-$k * $z_re}]
        set angle [expr {-$w * 0.5 / $fref}]
        lappend re [expr {$g_re * cos($angle) - $g_im * sin($angle)}]
        lappend im [expr {$g_re * sin($angle) + $g_im * cos($angle)}]
    }
    return [list $re $im]
}

proc decade_points {low high per_decade} {
    set points {}
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {$low * pow(10.0, double($k) / $per_decade)}]
    }
    return $points
}

test crossover-plan "the planned loop crosses near 1.5 MHz with about 68 degrees" -body {
    set freqs [decade_points 1e4 1e8 200]
    lassign [open_loop 200e-6 13e3 40e-12 1.2e-12 120e6 32 125e6 $freqs] re im
    set result [model::crossover $freqs $re $im]
    list [format %.2f [expr {[dict get $result bw_hz] / 1e6}]] [format %.0f [dict get $result pm_deg]]
} -result {1.52 68}

test crossover-gain "doubling Kvco moves the crossover up by nearly 2" -body {
    set freqs [decade_points 1e4 1e8 200]
    lassign [open_loop 200e-6 13e3 40e-12 1.2e-12 240e6 32 125e6 $freqs] re im
    format %.2f [expr {[dict get [model::crossover $freqs $re $im] bw_hz] / 1e6}]
} -result 2.92

test crossover-delay "a five times longer delay costs about 8.8 degrees at 1.52 MHz" -body {
    set freqs [decade_points 1e4 1e8 200]
    lassign [open_loop 200e-6 13e3 40e-12 1.2e-12 120e6 32 125e6 $freqs] re im
    lassign [open_loop 200e-6 13e3 40e-12 1.2e-12 120e6 32 25e6 $freqs] re_slow im_slow
    format %.1f [expr {[dict get [model::crossover $freqs $re $im] pm_deg] - [dict get [model::crossover $freqs $re_slow $im_slow] pm_deg]}]
} -result 8.8

test crossover-never "a gain that stays above 1 fails" -body {
    model::crossover {1 2 3} {-5 -5 -5} {-1 -1 -1}
} -returnCodes error -match glob -result "*never falls*"

test crossover-garbled "a non-number fails" -body {
    model::crossover {1 2 3} {-5 nan -0.1} {-1 -1 -1}
} -returnCodes error -match glob -result "*non-number*"

test crossover-lengths "lists of different lengths fail" -body {
    model::crossover {1 2 3} {-5 -0.1} {-1 -1 -1}
} -returnCodes error -match glob -result "*3 frequencies*"

puts "model tests: phase errors and lock time"

test phase-errors-sign "a lagging feedback gives a positive error" -body {
    set pairs [model::phase_errors {0 1e-8 2e-8} {-0.1 -0.1 0.2} 125e6 8e-9]
    lmap value $pairs {format %.1f [expr {$value * 1e12}]}
} -result {8000.0 127.3 16000.0 -101.9}

test phase-errors-wrap "a phase a whole cycle away gives the same error" -body {
    set pairs [model::phase_errors {0 8e-9} [list [expr {-0.1 - 4 * acos(-1)}] [expr {0.2 + 2 * acos(-1)}]] 125e6 0]
    lmap value $pairs {format %.1f [expr {$value * 1e12}]}
} -result {0.0 127.3 8000.0 -254.6}

test phase-errors-short "data without two reference edges fails" -body {
    model::phase_errors {0 1e-9} {0 0} 125e6 0
} -returnCodes error -match glob -result "*fewer than two*"

# Flag rising at t_flag, error decaying from 500 ps by e every 1 us, every 8 ns to 20 us
proc lock_case {t_flag final} {
    set t {}
    set flag {}
    for {set k 0} {$k <= 200} {incr k} {
        set time [expr {$k * 1e-7}]
        lappend t $time
        lappend flag [expr {$time >= $t_flag ? 1.8 : 0.0}]
    }
    set pairs {}
    for {set k 0} {$k * 8e-9 <= 20e-6} {incr k} {
        set time [expr {$k * 8e-9}]
        lappend pairs $time [expr {$final + 500e-12 * exp(-$time / 1e-6)}]
    }
    return [list $t $flag $pairs]
}

test lock-settle-later "the settling sets the lock time when it comes after the flag" -body {
    lassign [lock_case 1e-6 10e-12] t flag pairs
    format %.2f [expr {[dict get [model::lock_time $t $flag 0.9 $pairs 100e-12 1e-6] lock_s] * 1e6}]
} -result 1.62

test lock-flag-later "the flag sets the lock time when it comes after the settling" -body {
    lassign [lock_case 7.05e-6 10e-12] t flag pairs
    format %.2f [expr {[dict get [model::lock_time $t $flag 0.9 $pairs 100e-12 1e-6] lock_s] * 1e6}]
} -result 7.05

test lock-tolerance "a 100 ps tolerance is 1.6 time constants, not 5 ps" -body {
    lassign [lock_case 0.5e-6 -30e-12] t flag pairs
    format %.2f [expr {[dict get [model::lock_time $t $flag 0.9 $pairs 5e-12 1e-6] settle_s] * 1e6}]
} -result 4.61

test lock-flag-low "a flag low at the end fails" -body {
    lassign [lock_case 30e-6 0] t flag pairs
    model::lock_time $t $flag 0.9 $pairs 100e-12 1e-6
} -returnCodes error -match glob -result "*low at the end*"

test lock-garbled "a garbled error pair fails" -body {
    lassign [lock_case 1e-6 0] t flag pairs
    model::lock_time $t $flag 0.9 [lreplace $pairs 5 5 x] 100e-12 1e-6
} -returnCodes error -match glob -result "*non-number*"

puts "model tests: agreement"

# Error every 8 ns from 8 ns to 4.5 us: final plus a decay from 500 ps, with a bump
proc response {final tau {bump_time -1} {bump 0}} {
    set pairs {}
    for {set k 1} {$k * 8e-9 <= 4.5e-6} {incr k} {
        set time [expr {$k * 8e-9}]
        set value [expr {$final + 500e-12 * exp(-($time - 8e-9) / $tau)}]
        if {abs($time - $bump_time) < 1e-12} {
            set value [expr {$value + $bump}]
        }
        lappend pairs $time $value
    }
    return $pairs
}

test agreement-same "identical responses agree exactly" -body {
    format %.2f [model::agreement_pct [response 0 0.3e-6] [response 0 0.3e-6]]
} -result 0.00

test agreement-offset "a different static error does not count" -body {
    format %.2f [model::agreement_pct [response -20e-12 0.3e-6] [response 0 0.3e-6]]
} -result 0.00

test agreement-bump-model "a 100 ps bump in the model reads 20 percent" -body {
    format %.1f [model::agreement_pct [response 0 0.3e-6] [response 0 0.3e-6 800e-9 100e-12]]
} -result 20.0

test agreement-bump-settling "a 50 ps dip in the settling run reads 10 percent, against the other's bump" -body {
    list [format %.1f [model::agreement_pct [response 0 0.3e-6 1600e-9 -50e-12] [response 0 0.3e-6 800e-9 30e-12]]] \
         [format %.1f [model::agreement_pct [response 0 0.3e-6 800e-9 30e-12] [response 0 0.3e-6 1600e-9 -50e-12]]]
} -result {10.0 10.0}

test agreement-window "a difference after 3 us does not count" -body {
    format %.2f [model::agreement_pct [response 0 0.3e-6] [response 0 0.3e-6 3200e-9 100e-12]]
} -result 0.00

test agreement-slower "a loop twice as slow disagrees by far more than 20 percent" -body {
    expr {[model::agreement_pct [response 0 0.3e-6] [response 0 0.6e-6]] > 20}
} -result 1

test agreement-garbled "a garbled sequence fails" -body {
    model::agreement_pct [lreplace [response 0 0.3e-6] 3 3 ps] [response 0 0.3e-6]
} -returnCodes error -match glob -result "*non-number*"

test agreement-odd "a sequence of odd length fails" -body {
    model::agreement_pct [lrange [response 0 0.3e-6] 0 end-1] [response 0 0.3e-6]
} -returnCodes error -match glob -result "*not a list of time and error pairs*"

test agreement-missing "a model that ends early fails" -body {
    model::agreement_pct [response 0 0.3e-6] [lrange [response 0 0.3e-6] 0 99]
} -returnCodes error -match glob -result "*no edge near*"

puts "model tests: filter, delays and bands"

# Node voltages for 1 A into vctrl at f
proc filter_case {r c1 c2 f} {
    set w [expr {2 * acos(-1) * $f}]
    # Branch R + 1/(j w C1), parallel with 1/(j w C2)
    set yb_den [expr {$r * $r + 1.0 / ($w * $c1) ** 2}]
    set yb_re [expr {$r / $yb_den}]
    set yb_im [expr {(1.0 / ($w * $c1)) / $yb_den}]
    set y_re $yb_re
    set y_im [expr {$yb_im + $w * $c2}]
    set y_sq [expr {$y_re * $y_re + $y_im * $y_im}]
    set v_re [expr {$y_re / $y_sq}]
    set v_im [expr {-$y_im / $y_sq}]
    # vm = v / (1 + j w R C1)
    set a [expr {$w * $r * $c1}]
    set m_re [expr {($v_re + $v_im * $a) / (1 + $a * $a)}]
    set m_im [expr {($v_im - $v_re * $a) / (1 + $a * $a)}]
    return [list $v_re $v_im $m_re $m_im]
}

test filter-known "the planned filter is recovered" -body {
    set fit [model::filter_fit 2e6 {*}[filter_case 13e3 40e-12 1.2e-12 2e6]]
    list [format %.0f [dict get $fit r]] [format %.2f [expr {[dict get $fit c1] * 1e12}]] [format %.3f [expr {[dict get $fit c2] * 1e12}]]
} -result {13000 40.00 1.200}

test filter-swapped "C1 and C2 are told apart" -body {
    set fit [model::filter_fit 2e6 {*}[filter_case 6.5e3 20e-12 2.4e-12 2e6]]
    list [format %.0f [dict get $fit r]] [format %.2f [expr {[dict get $fit c1] * 1e12}]] [format %.3f [expr {[dict get $fit c2] * 1e12}]]
} -result {6500 20.00 2.400}

test filter-garbled "a missing AC value fails" -body {
    model::filter_fit 2e6 1 {} 1 1
} -returnCodes error -match glob -result "*non-number*"

# Stage of a 4 GHz sine input whose output edges follow by delay, sampled every 1 ps
# An inverting stage turns each falling input edge into a rising output edge.
proc stage_case {delay inverting} {
    set pi [expr {acos(-1)}]
    set t {}
    set v_in {}
    set v_out {}
    for {set k 0} {$k <= 5000} {incr k} {
        set time [expr {$k * 1e-12}]
        lappend t $time
        lappend v_in [expr {0.6 * sin(2 * $pi * 4e9 * $time)}]
        set out [expr {tanh(5 * sin(2 * $pi * 4e9 * ($time - $delay)))}]
        lappend v_out [expr {$inverting ? -$out : $out}]
    }
    set edges [wave::crossings $t $v_in 0.0 [expr {$inverting ? "fall" : "rise"}]]
    return [list $edges [wave::crossings $t $v_out 0.0 rise]]
}

proc delay_ps {args} {
    format %.1f [expr {[model::stage_delay {*}$args] * 1e12}]
}

test delay-half-period "a 120 ps stage reads 120 ps in both polarities" -body {
    lassign [stage_case 120e-12 0] inputs outputs
    lassign [stage_case 120e-12 1] falls inverted
    list [delay_ps $inputs $outputs 1e-9 0 250e-12] [delay_ps $falls $inverted 1e-9 0 250e-12]
} -result {120.0 120.0}

test delay-whole-period "a 245 ps stage reads 245 ps in both polarities from a window starting at 150 ps" -body {
    lassign [stage_case 245e-12 0] inputs outputs
    lassign [stage_case 245e-12 1] falls inverted
    list [delay_ps $inputs $outputs 1e-9 150e-12 400e-12] [delay_ps $falls $inverted 1e-9 150e-12 400e-12]
} -result {245.0 245.0}

test delay-over-period "a 330 ps stage is read whole, not as the 80 ps after the next input edge" -body {
    lassign [stage_case 330e-12 0] inputs outputs
    delay_ps $inputs $outputs 1e-9 150e-12 400e-12
} -result 330.0

test delay-polarity "an inverting stage timed from its rising input edges reads half a period off" -body {
    lassign [stage_case 60e-12 1] falls inverted
    lassign [stage_case 60e-12 0] rises
    list [delay_ps $falls $inverted 1e-9 0 250e-12] [delay_ps $rises $inverted 1e-9 0 250e-12]
} -result {60.0 185.0}

test delay-window-edge "a delay at the end of a window from zero fails rather than read 0 or 245 ps" -body {
    lassign [stage_case 245e-12 0] inputs outputs
    model::stage_delay $inputs $outputs 1e-9 0 250e-12
} -returnCodes error -match glob -result "*near an end of the window*"

test delay-mixed "delays that jump by a period mix two pairings and fail" -body {
    model::stage_delay {0 250e-12 500e-12 750e-12 1000e-12} {290e-12 740e-12 1050e-12} 0 0 250e-12
} -returnCodes error -match glob -result "*spread from 40.0 to 240.0*"

test delay-none "an output edge with no input edge in its window fails" -body {
    model::stage_delay {0 100e-12} {900e-12} 0 0 250e-12
} -returnCodes error -match glob -result "*no input edge*"

test delay-no-output "no output edge after the start fails" -body {
    model::stage_delay {0 250e-12} {100e-12} 1e-9 0 250e-12
} -returnCodes error -match glob -result "*no output edge*"

test delay-garbled "a garbled edge fails" -body {
    model::stage_delay {0 x 500e-12} {620e-12} 0 0 250e-12
} -returnCodes error -match glob -result "*non-number*"

test delay-unsorted "input edges out of order fail" -body {
    model::stage_delay {500e-12 0 250e-12} {620e-12} 0 0 250e-12
} -returnCodes error -match glob -result "*not in time order*"

test delay-empty-window "a window that ends before it starts fails" -body {
    model::stage_delay {0 250e-12} {320e-12} 0 200e-12 150e-12
} -returnCodes error -match glob -result "*empty or negative*"

test band-table "the band table keeps code order" -body {
    set results {}
    for {set code 0} {$code < 16} {incr code} {
        lappend results [dict create oscillates 1 freq_hz [expr {4.4e9 - $code * 50e6}]]
    }
    set table [model::band_table $results]
    list [lindex $table 0] [lindex $table end] [model::landing_band $table 4.0e9]
} -result {4400000000.0 3650000000.0 8}

test band-dead "a band that does not oscillate fails" -body {
    set results {}
    for {set code 0} {$code < 16} {incr code} {
        lappend results [dict create oscillates [expr {$code != 5}] freq_hz 4e9]
    }
    model::band_table $results
} -returnCodes error -match glob -result "*code 5 does not oscillate*"

test band-nearest "the nearer band wins from either side" -body {
    list [model::landing_band {4.2e9 4.05e9 3.98e9} 4.0e9] [model::landing_band {4.2e9 4.01e9 3.9e9} 4.0e9]
} -result {2 1}

test amplitude-settled "unsettled runs are left out and the table runs through the settled ones" -body {
    set table [model::amplitude_table {{16 0.55 0} {32 1.2 1} {48 1.9 0} {63 2.4 1}}]
    lmap code {0 16 32 48 63} {format %.3f [dict get $table $code]}
} -result {0.000 0.600 1.200 1.819 2.400}

test amplitude-extend "the last slope continues past the highest settled code, in either order" -body {
    list [lmap code {48 63} {format %.3f [dict get [model::amplitude_table {{32 1.2 1} {16 0.8 1}} ] $code]}] \
         [lmap code {48 63} {format %.3f [dict get [model::amplitude_table {{16 0.8 1} {32 1.2 1}}] $code]}]
} -result {{1.600 1.975} {1.600 1.975}}

test amplitude-none "no settled run fails" -body {
    model::amplitude_table {{16 0.5 0} {32 1.0 0}}
} -returnCodes error -match glob -result "*no amplitude run has settled*"

test amplitude-garbled "a garbled run fails" -body {
    model::amplitude_table {{16 0.5} {32 1.0 1}}
} -returnCodes error -match glob -result "*not a code, an amplitude and a flag*"

puts "model tests: detector trip"

test trip-codes-thirds "two codes split the calibration range in thirds" -body {
    model::trip_codes 23 64 2
} -result {37 50}

test trip-codes-narrow "a bracket two codes wide leaves one code to run" -body {
    model::trip_codes 41 43 2
} -result 42

test trip-codes-closed "a bracket of one code leaves nothing to run" -body {
    model::trip_codes 41 42 2
} -result {}

test trip-codes-empty "an empty bracket fails" -body {
    model::trip_codes 44 44 2
} -returnCodes error -match glob -result "*is empty*"

test trip-bracket "a low and a high run narrow the bracket, in either order" -body {
    list [model::trip_bracket 23 64 {{37 0} {50 1}}] [model::trip_bracket 23 64 {{50 1} {37 0}}]
} -result {{37 50} {37 50}}

test trip-bracket-keep "runs outside the bracket do not widen it" -body {
    model::trip_bracket 41 46 {{30 0} {55 1}}
} -result {41 46}

test trip-bracket-swapped "a code that trips below one that does not fails" -body {
    model::trip_bracket 23 64 {{37 1} {50 0}}
} -returnCodes error -match glob -result "*high at code 37 but low at code 50*"

test trip-bracket-garbled "a run without its flag fails" -body {
    model::trip_bracket 23 64 {{37} {50 1}}
} -returnCodes error -match glob -result "*not a code and a flag*"

# amp_hi rising through half of vdd at 5 ns
set trip_t {0 4e-9 6e-9 10e-9}
set trip_rise {0 0 1.8 1.8}

test tripped-high "amp_hi high in the window reads high" -body {
    model::tripped $trip_t $trip_rise 1.8 8e-9
} -result 1

test tripped-low "amp_hi that rises only after the window's start still counts" -body {
    model::tripped $trip_t $trip_rise 1.8 2e-9
} -result 1

test tripped-fallen "amp_hi high only before the window reads low" -body {
    model::tripped $trip_t {1.8 1.8 0 0} 1.8 8e-9
} -result 0

test tripped-half "amp_hi at a third of vdd reads low" -body {
    model::tripped $trip_t {0 0.6 0.6 0.6} 1.8 2e-9
} -result 0

test tripped-late "a window that starts after the run fails" -body {
    model::tripped $trip_t $trip_rise 1.8 12e-9
} -returnCodes error -match glob -result "*ends before*"

test tripped-garbled "a non-number fails" -body {
    model::tripped $trip_t {0 0 nan 1.8} 1.8 2e-9
} -returnCodes error -match glob -result "*non-number*"

set trip_table {0 0.0 16 0.8 32 1.6 48 2.0 63 2.3}

test table-amplitude "the table is read as benco_osc reads it" -body {
    lmap code {8 40 55.5 63} {format %.4f [model::table_amplitude $trip_table $code]}
} -result {0.4000 1.8000 2.1500 2.3000}

test table-missing "a table without code 63 fails" -body {
    model::table_amplitude {0 0.0 16 0.8 32 1.6 48 2.0} 40
} -returnCodes error -match glob -result "*no code 63*"

test trip-level-split "the model trips between the bracket's ends" -body {
    set level [model::trip_level $trip_table 41 46]
    list [format %.4f $level] \
        [expr {[model::table_amplitude $trip_table 43] < $level}] \
        [expr {[model::table_amplitude $trip_table 44] > $level}]
} -result {1.8875 1 1}

test trip-level-even "an even bracket puts the level half a code from a whole code" -body {
    set level [model::trip_level $trip_table 28 32]
    list [format %.4f $level] \
        [expr {[model::table_amplitude $trip_table 30] < $level}] \
        [expr {[model::table_amplitude $trip_table 31] > $level}]
} -result {1.5250 1 1}

test trip-level-none "with no code tripping the level lies above the top code" -body {
    expr {[model::trip_level $trip_table 63 64] > [model::table_amplitude $trip_table 63]}
} -result 1

test trip-level-falling "a table that falls with the code fails" -body {
    model::trip_level {0 0.0 16 0.8 32 1.6 48 1.5 63 2.3} 41 46
} -returnCodes error -match glob -result "*does not rise at code 48*"

puts "model tests: calibrated tail code"

test calibrated-code-split "the search ends on the highest code under the trip level" -body {
    list [model::calibrated_code $trip_table [model::trip_level $trip_table 41 46]] \
        [model::calibrated_code $trip_table [model::trip_level $trip_table 32 37]]
} -result {43 34}

test calibrated-code-bits "a result needing the lowest bit is found, and one code higher is not taken" -body {
    list [model::calibrated_code $trip_table [model::table_amplitude $trip_table 37.5]] \
        [model::calibrated_code $trip_table [model::table_amplitude $trip_table 38.5]]
} -result {37 38}

test calibrated-code-low "a result under the minimum code falls back to the default" -body {
    model::calibrated_code $trip_table [model::table_amplitude $trip_table 20.5]
} -result 40

test calibrated-code-top "a level above the top code falls back to the default" -body {
    model::calibrated_code $trip_table 5.0
} -result 40

test calibrated-code-garbled "a trip level that is not a number fails" -body {
    model::calibrated_code $trip_table none
} -returnCodes error -match glob -result "*non-number*"

puts "model tests: co-simulation bit order"

# Compile and run the counter case in a scratch folder
proc counter_run {} {
    set cases [file join [file dirname [file normalize [info script]]] cases]
    set scratch [file join [temporaryDirectory] cosim_counter]
    file delete -force $scratch
    file mkdir $scratch
    exec iverilog -g2012 -o [file join $scratch cosim_counter.vvp] [file join $cases cosim_counter.sv]
    set handle [open [file join $cases cosim_counter.sp] r]
    set text [read $handle]
    close $handle
    set text [string map [list cosim_counter.vvp [file join $scratch cosim_counter.vvp] \
        cosim_counter.txt [file join $scratch cosim_counter.txt]] $text]
    set handle [open [file join $scratch cosim_counter.sp] w]
    puts -nonewline $handle $text
    close $handle
    wave::run [file join $scratch cosim_counter.sp]
    return [wave::read [file join $scratch cosim_counter.txt]]
}

test cosim-order "the first node of a vector is its bit 0, the counter's top bit" -body {
    set data [counter_run]
    set t [dict get $data time]
    set bits {}
    foreach time {54e-9 94e-9} {
        set value 0
        foreach name {v(q3) v(q2) v(q1) v(q0)} {
            set value [expr {2 * $value + ([wave::at $t [dict get $data $name] $time] > 0.9)}]
        }
        lappend bits $value
    }
    set bits
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_counter]
} -result {4 8}

cleanupTests
