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

cleanupTests
