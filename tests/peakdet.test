# Peak detector measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib peakdet.tcl]

# Make an oscillator run whose tank amplitude grows linearly
# The drains swing at a third of the tank and the gates at a fifth, about
# 1.2 V and 0.8 V, with the pair's threshold at 0.5 V. The edge then falls
# where 0.4 + 0.5 = (1/3 + 1/5) A, so at A = 1.6875 V single-ended.
proc ramp {a_start a_stop t_end {vth 0.5} {gate_scale 0.2}} {
    set frequency 4e9
    set step 5e-12
    set data [dict create]
    foreach name {time v(tank_p) v(tank_n) v(drv_p) v(drv_n) v(xcore.gate_p) v(xcore.gate_n) vth_p vth_n} {
        dict set data $name {}
    }
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set time [expr {$i * $step}]
        set amplitude [expr {$a_start + ($a_stop - $a_start) * $time / $t_end}]
        set wave [expr {$amplitude * sin(2 * acos(-1) * $frequency * $time)}]
        dict lappend data time $time
        dict lappend data v(tank_p) $wave
        dict lappend data v(tank_n) [expr {-$wave}]
        dict lappend data v(drv_p) [expr {1.2 + $wave / 3.0}]
        dict lappend data v(drv_n) [expr {1.2 - $wave / 3.0}]
        dict lappend data v(xcore.gate_p) [expr {0.8 - $gate_scale * $wave}]
        dict lappend data v(xcore.gate_n) [expr {0.8 + $gate_scale * $wave}]
        dict lappend data vth_p $vth
        dict lappend data vth_n $vth
    }
    return $data
}

test cycles-amplitude "a cycle's amplitude is half the differential peak to peak" -body {
    set rows [peakdet::cycles [ramp 1.0 1.0 3e-9]]
    expr {abs([lindex $rows 3 1] - 2.0) < 0.01}
} -result 1

test edge-known "the edge falls at 3.375 V differential" -body {
    set rows [peakdet::cycles [ramp 1.2 2.2 40e-9]]
    lassign [peakdet::edge_amplitude $rows 0] time amplitude
    expr {abs($amplitude - 3.375) < 0.02}
} -result 1

test edge-threshold "a threshold 0.1 V higher moves the edge up by 0.375 V" -body {
    set rows [peakdet::cycles [ramp 1.2 2.2 40e-9 0.6]]
    lassign [peakdet::edge_amplitude $rows 0] time amplitude
    expr {abs($amplitude - 3.75) < 0.02}
} -result 1

test edge-worse-side "the side that reaches the edge first sets it" -body {
    set data [ramp 1.2 2.2 40e-9]
    dict set data vth_n [lrepeat [llength [dict get $data time]] 0.4]
    set rows [peakdet::cycles $data]
    lassign [peakdet::edge_amplitude $rows 0] time amplitude
    expr {abs($amplitude - 3.0) < 0.02}
} -result 1

test edge-worse-side-other "the other side sets it when it is the lower one" -body {
    set data [ramp 1.2 2.2 40e-9]
    dict set data vth_p [lrepeat [llength [dict get $data time]] 0.4]
    set rows [peakdet::cycles $data]
    lassign [peakdet::edge_amplitude $rows 0] time amplitude
    expr {abs($amplitude - 3.0) < 0.02}
} -result 1

test edge-never "a run that stays short of the edge fails" -body {
    peakdet::edge_amplitude [peakdet::cycles [ramp 1.0 1.5 20e-9]] 0
} -returnCodes error -match glob -result "*never reach the triode edge*"

test edge-already-past "a run that starts past the edge fails" -body {
    peakdet::edge_amplitude [peakdet::cycles [ramp 2.0 2.2 20e-9]] 0
} -returnCodes error -match glob -result "*already past the triode edge*"

test trip-known "amp_hi rising at 20 ns reads the amplitude there" -body {
    set data [ramp 1.2 2.2 40e-9]
    set t [dict get $data time]
    set amp_hi {}
    foreach time $t {
        lappend amp_hi [expr {$time < 20e-9 ? 0.0 : 1.8}]
    }
    lassign [peakdet::trip_amplitude [peakdet::cycles $data] $t $amp_hi 1.8 0] time amplitude
    list [format %.1f [expr {$time * 1e9}]] [expr {abs($amplitude - 3.4) < 0.02}]
} -result {20.0 1}

test trip-after-start "a rise before the start of the window is skipped" -body {
    set data [ramp 1.2 2.2 40e-9]
    set t [dict get $data time]
    set amp_hi {}
    foreach time $t {
        lappend amp_hi [expr {($time > 2e-9 && $time < 4e-9) || $time >= 30e-9 ? 1.8 : 0.0}]
    }
    lassign [peakdet::trip_amplitude [peakdet::cycles $data] $t $amp_hi 1.8 5e-9] time amplitude
    format %.1f [expr {$time * 1e9}]
} -result 30.0

test trip-already-high "amp_hi that is high when the window opens fails" -body {
    set data [ramp 1.2 2.2 40e-9]
    set t [dict get $data time]
    peakdet::trip_amplitude [peakdet::cycles $data] $t [lrepeat [llength $t] 1.8] 1.8 5e-9
} -returnCodes error -match glob -result "*already high*"

test trip-never "amp_hi that never rises fails" -body {
    set data [ramp 1.2 2.2 40e-9]
    set t [dict get $data time]
    peakdet::trip_amplitude [peakdet::cycles $data] $t [lrepeat [llength $t] 0.0] 1.8 0
} -returnCodes error -match glob -result "*never rises*"

test cycles-missing "data without the pair's threshold fails" -body {
    set data [ramp 1.2 2.2 4e-9]
    dict unset data vth_n
    peakdet::cycles $data
} -returnCodes error -match glob -result "*no vth_n*"

test cycles-flat "a tank that does not swing fails" -body {
    set data [ramp 0.0 0.0 4e-9]
    peakdet::cycles $data
} -returnCodes error -match glob -result "*fewer than two whole cycles*"

# Steady-state readings

# Make a steady run of a given amplitude with the detector's columns
proc steady {amplitude detector_ua reference_ua amp_hi_high} {
    set data [ramp $amplitude $amplitude 3e-9]
    set count [llength [dict get $data time]]
    dict set data detector_a [lrepeat $count [expr {-1e-6 * $detector_ua}]]
    dict set data reference_a [lrepeat $count [expr {1e-6 * $reference_ua}]]
    set amp_hi {}
    foreach time [dict get $data time] {
        lappend amp_hi [expr {$amp_hi_high && $time > 2.9e-9 ? 1.8 : 0.0}]
    }
    dict set data v(amp_hi) $amp_hi
    return $data
}

test reading-known "a steady run gives its amplitude, margin, current ratio and amp_hi" -body {
    set reading [peakdet::reading [steady 1.5 0.5 2.0 0] 1e-9 3e-9 1.8]
    list [expr {abs([dict get $reading amplitude] - 3.0) < 0.01}] [expr {abs([dict get $reading margin] - 0.1) < 0.005}] \
        [format %.3f [dict get $reading ratio]] [dict get $reading tripped]
} -result {1 1 0.250 0}

test reading-trip-late "amp_hi high for the last sample of the window counts" -body {
    dict get [peakdet::reading [steady 1.5 0.5 2.0 1] 1e-9 3e-9 1.8] tripped
} -result 1

test reading-half-vdd "amp_hi at 1.0 V is high on 1.8 V and low on 2.4 V" -body {
    set data [steady 1.5 0.5 2.0 1]
    dict set data v(amp_hi) [lmap value [dict get $data v(amp_hi)] {expr {$value > 0 ? 1.0 : 0.0}}]
    list [dict get [peakdet::reading $data 1e-9 3e-9 1.8] tripped] [dict get [peakdet::reading $data 1e-9 3e-9 2.4] tripped]
} -result {1 0}

test reading-missing "a run without the detector current fails" -body {
    set data [steady 1.5 0.5 2.0 0]
    dict unset data detector_a
    peakdet::reading $data 1e-9 3e-9 1.8
} -returnCodes error -match glob -result "*no detector_a*"

test reading-no-reference "a reference that draws nothing fails" -body {
    peakdet::reading [steady 1.5 0.5 0.0 0] 1e-9 3e-9 1.8
} -returnCodes error -match glob -result "*draws no current*"

# Search over tail codes, with a stand-in oscillator
# The amplitude is 0.04 V a code, the margin falls through zero at code 44.25
# and the detector's current reaches the sink's at code 46.5.
proc stand_in {code {edge 44.25} {trip 46.5}} {
    dict create amplitude [expr {0.04 * $code}] margin [expr {0.02 * ($edge - $code)}] \
        ratio [expr {exp(0.5 * ($code - $trip))}] tripped [expr {$code >= $trip}]
}

proc read_codes {codes args} {
    set readings [dict create]
    foreach code $codes {
        dict set readings $code [stand_in $code {*}$args]
    }
    return $readings
}

test next-from-two "two codes below both lead to the codes around each crossing" -body {
    peakdet::next_codes [read_codes {36 40}] 16 63
} -result {44 45 46 47}

test next-inside "codes on both sides lead to the codes around each crossing" -body {
    peakdet::next_codes [read_codes {36 52}] 16 63
} -result {44 45 46 47}

test next-from-above "two codes above both lead down to the crossings" -body {
    peakdet::next_codes [read_codes {52 56}] 16 63
} -result {44 45 46 47}

test next-done "nothing is left once both lie between neighbouring codes" -body {
    peakdet::next_codes [read_codes {36 44 45 46 47 52}] 16 63
} -result {}

test next-lone "a lone code below steps up by eight" -body {
    peakdet::next_codes [read_codes {30}] 16 63
} -result {38 39}

test next-far "an estimate far past the codes read steps eight codes" -body {
    peakdet::next_codes [read_codes {36 40} 70 75] 16 63
} -result {48 49}

test next-far-down "a far estimate below steps eight codes down" -body {
    peakdet::next_codes [read_codes {40 44} 20 18] 16 63
} -result {32 33}

test next-clipped "an estimate past the top code is held at the top code" -body {
    peakdet::next_codes [read_codes {50 58} 70 75] 16 63
} -result 63

test next-never "no edge up to the top code fails" -body {
    peakdet::next_codes [read_codes {40 63} 70 75] 16 63
} -returnCodes error -match glob -result "*no edge up to code 63*"

test next-already "an edge passed at the lowest code fails" -body {
    peakdet::next_codes [read_codes {16 30} 10 12] 16 63
} -returnCodes error -match glob -result "*already passed at code 16*"

test next-none "an empty set of readings fails" -body {
    peakdet::next_codes {} 16 63
} -returnCodes error -match glob -result "*no code has been read*"

test bracket-order "the bracket is the same whatever order the codes were read in" -body {
    set forward [read_codes {36 44 45 52}]
    set backward [read_codes {52 45 44 36}]
    list [peakdet::bracket $forward edge] [peakdet::bracket $backward edge] [peakdet::bracket $backward trip]
} -result {{44 45} {44 45} {45 52}}

test bracket-out-of-order "a code past the edge below one short of it fails" -body {
    set readings [read_codes {40 44}]
    dict set readings 40 margin -0.1
    peakdet::bracket $readings edge
} -returnCodes error -match glob -result "*passed at code 40 but not at code 44*"

test crossing-edge "the edge amplitude is interpolated on the margin" -body {
    lassign [peakdet::crossing [read_codes {44 45 46 47}] edge] below amplitude
    list $below [format %.3f $amplitude]
} -result {44 1.770}

test crossing-trip "the current ratio is interpolated on its log" -body {
    lassign [peakdet::crossing [read_codes {44 45 46 47}] trip] below amplitude
    list $below [format %.3f $amplitude]
} -result {46 1.860}

test crossing-wide "a crossing between codes that are not neighbours fails" -body {
    peakdet::crossing [read_codes {40 50}] edge
} -returnCodes error -match glob -result "*not lie between neighbouring codes*"

test trip-error-below "a trip below the edge is judged at its lower code" -body {
    lmap value [peakdet::trip_error 1.6 1.5 1.58] {format %.2f $value}
} -result {-6.25 -1.25 -6.25}

test trip-error-above "a trip above the edge is judged at its upper code" -body {
    lmap value [peakdet::trip_error 1.6 1.62 1.7] {format %.2f $value}
} -result {1.25 6.25 6.25}

test trip-error-across "a trip across the edge is judged at the farther end" -body {
    lmap value [peakdet::trip_error 1.6 1.52 1.65] {format %.2f $value}
} -result {-5.00 3.12 -5.00}

test trip-error-order "codes in the wrong order fail" -body {
    peakdet::trip_error 1.6 1.7 1.5
} -returnCodes error -match glob -result "*lower code swings more*"

cleanupTests
