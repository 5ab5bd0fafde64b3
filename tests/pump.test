# Detector and pump measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib pump.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Make reference edges every 8 ns and feedback edges offset from them
proc edges {count offset {slip 0}} {
    set ref {}
    set fb {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ref [expr {2e-9 + $k * 8e-9}]
        lappend fb [expr {2e-9 + $k * (8e-9 + $slip) + $offset}]
    }
    return [list $ref $fb]
}

# Make a sampled sine on a non-uniform grid
proc sine {frequency amplitude phase t_end} {
    set t {}
    set v {}
    set time 0.0
    set k 0
    while {$time <= $t_end} {
        lappend t $time
        lappend v [expr {0.9 + $amplitude * sin(2 * acos(-1) * $frequency * $time + $phase)}]
        set time [expr {$time + (($k % 3) + 1) * 7e-12}]
        incr k
    }
    return [list $t $v]
}

puts "running pump tests"

test edge-errors-late "a late feedback edge gives a positive error" -body {
    lassign [edges 4 30e-12] ref fb
    lmap value [pump::edge_errors $ref $fb 8e-9] {format %.1f [expr {$value * 1e12}]}
} -result {30.0 30.0 30.0 30.0}

test edge-errors-early "an early feedback edge gives a negative error" -body {
    lassign [edges 3 -45e-12] ref fb
    format %.1f [expr {[lindex [pump::edge_errors $ref $fb 8e-9] end] * 1e12}]
} -result -45.0

test edge-errors-extra-fb "a feedback edge before the first pair is skipped" -body {
    lassign [edges 3 10e-12] ref fb
    set fb [linsert $fb 0 -5e-9]
    lmap value [pump::edge_errors $ref $fb 8e-9] {format %.1f [expr {$value * 1e12}]}
} -result {10.0 10.0 10.0}

test edge-errors-slip "a slipping loop keeps a growing error" -body {
    lassign [edges 200 0 50e-12] ref fb
    format %.1f [expr {[lindex [pump::edge_errors $ref $fb 8e-9] end] * 1e9}]
} -result 10.0

test edge-errors-none "no feedback edge near the first reference edge fails" -body {
    pump::edge_errors {2e-9 10e-9} {7e-9 15e-9} 8e-9
} -returnCodes error -match glob -result "*half a period*"

test edge-errors-empty "no edges fail" -body {
    pump::edge_errors {} {1e-9} 8e-9
} -returnCodes error -match glob -result "*no edges*"

test static-error-window "the mean covers only the last cycles" -body {
    set errors [concat [lrepeat 40 100e-12] [lrepeat 20 -20e-12]]
    set result [pump::static_error $errors 20]
    list [format %.1f [expr {[dict get $result mean] * 1e12}]] [format %.1f [expr {[dict get $result drift] * 1e12}]]
} -result {-20.0 0.0}

test static-error-drift-sign "a rising error drifts up, a falling one down" -body {
    set rising {}
    set falling {}
    for {set k 0} {$k < 40} {incr k} {
        lappend rising [expr {$k * 1e-12}]
        lappend falling [expr {-$k * 1e-12}]
    }
    list [format %.1f [expr {[dict get [pump::static_error $rising 20] drift] * 1e12}]] \
         [format %.1f [expr {[dict get [pump::static_error $falling 20] drift] * 1e12}]]
} -result {10.0 -10.0}

test static-error-short "fewer than twice the window fails" -body {
    pump::static_error [lrepeat 30 0.0] 20
} -returnCodes error -match glob -result "*fewer than twice*"

test balance-known "a step that crosses zero 220 ps after the reference gives -220 ps from offsets either side" -body {
    set offsets {-300e-12 -150e-12}
    set steps [lmap offset $offsets {expr {2e6 * ($offset + 220e-12)}}]
    list [format %.1f [expr {[lindex [pump::balance $offsets $steps] 0] * 1e12}]] \
         [format %.1f [expr {[lindex [pump::balance [lreverse $offsets] [lreverse $steps]] 0] * 1e12}]]
} -result {-220.0 -220.0}

test balance-slope "twice the slope leaves the zero where it is" -body {
    set offsets {-100e-12 0.0 100e-12}
    lmap gain {2e6 4e6} {
        format %.1f [expr {[lindex [pump::balance $offsets [lmap offset $offsets {expr {$gain * ($offset - 30e-12)}}]] 0] * 1e12}]
    }
} -result {30.0 30.0}

test balance-fit "a least-squares line takes a third point that lies off it" -body {
    format %.2f [expr {[lindex [pump::balance {-100e-12 0.0 100e-12} {-5.2e-4 -1.19e-4 2.8e-4}] 0] * 1e12}]
} -result 29.92

test balance-slope-sign "the slope keeps its sign, so a swapped pump shows as a falling step" -body {
    lmap steps {{-1e-3 1e-3} {1e-3 -1e-3}} {
        lassign [pump::balance {-300e-12 -100e-12} $steps] zero slope
        list [format %.1f [expr {$zero * 1e12}]] [format %.0f [expr {$slope / 1e6}]]
    }
} -result {{-200.0 10} {-200.0 -10}}

test balance-flat "a step that does not move with the edge fails" -body {
    pump::balance {-300e-12 -150e-12} {1e-3 1e-3}
} -returnCodes error -match glob -result "*does not move*"

test balance-one "one offset fails" -body {
    pump::balance {-300e-12} {1e-3}
} -returnCodes error -match glob -result "*two or more*"

test balance-equal "equal offsets fail" -body {
    pump::balance {0.0 0.0} {1e-3 2e-3}
} -returnCodes error -match glob -result "*all equal*"

test cycle-steps "a rise of 1 mV a cycle reads 1 mV steps before each edge" -body {
    lassign [sine 125e6 0 0 40e-9] t v
    set ramp [lmap time $t {expr {0.9 + 1e-3 * $time / 8e-9}}]
    lmap step [pump::cycle_steps $t $ramp {10e-9 18e-9 26e-9} 1e-9] {format %.3f [expr {$step * 1e3}]}
} -result {1.000 1.000}

test cycle-steps-sign "a falling node gives negative steps" -body {
    lassign [sine 125e6 0 0 40e-9] t v
    set ramp [lmap time $t {expr {0.9 - 2e-3 * $time / 8e-9}}]
    format %.3f [expr {[lindex [pump::cycle_steps $t $ramp {10e-9 18e-9} 1e-9] 0] * 1e3}]
} -result -2.000

test cycle-steps-outside "an edge before the data fails" -body {
    lassign [sine 125e6 0 0 40e-9] t v
    pump::cycle_steps $t $v {0.5e-9 8.5e-9} 1e-9
} -returnCodes error -match glob -result "*outside the data*"

test fourier-amplitude "a 2 mV tone at 125 MHz reads 2 mV beside a 250 MHz tone" -body {
    lassign [sine 125e6 2e-3 0.7 100e-9] t v
    set v2 {}
    foreach time $t value $v {
        lappend v2 [expr {$value + 5e-3 * cos(2 * acos(-1) * 250e6 * $time)}]
    }
    format %.3f [expr {[pump::fourier_amplitude $t $v2 125e6 10e-9 8] * 1e3}]
} -result 2.000

test fourier-other-tone "a tone at 250 MHz reads nothing at 125 MHz" -body {
    lassign [sine 250e6 3e-3 0.2 100e-9] t v
    format %.3f [expr {[pump::fourier_amplitude $t $v 125e6 10e-9 8] * 1e3}]
} -result 0.000

test fourier-outside "a window past the data fails" -body {
    lassign [sine 125e6 1e-3 0 20e-9] t v
    pump::fourier_amplitude $t $v 125e6 10e-9 4
} -returnCodes error -match glob -result "*inside the data*"

test spur-known "120 MHz/V and 2 mV at 125 MHz give -60.35 dBc" -body {
    format %.2f [pump::spur_dbc 120e6 2e-3 125e6]
} -result -60.35

test spur-doubles "twice the amplitude is 6 dB more" -body {
    format %.2f [expr {[pump::spur_dbc 120e6 4e-3 125e6] - [pump::spur_dbc 120e6 2e-3 125e6]}]
} -result 6.02

test spur-zero "no ripple has no spur figure" -body {
    pump::spur_dbc 120e6 0 125e6
} -returnCodes error -match glob -result "*positive*"

test loop-file "a written loop waveform gives its phase error" -body {
    set data [wave::read [file join $cases pump_loop.txt]]
    set t [dict get $data time]
    set ref [wave::crossings $t [dict get $data v(ref)] 0.9 rise]
    set fb [wave::crossings $t [dict get $data v(fb)] 0.8 rise]
    set result [pump::static_error [pump::edge_errors $ref $fb 8e-9] 2]
    format %.1f [expr {[dict get $result mean] * 1e12}]
} -result 25.0

test loop-file-garbled "a garbled loop waveform fails" -body {
    wave::read [file join $cases pump_loop_garbled.txt]
} -returnCodes error -match glob -result "*non-number*"

# Pump decks placed from benches/

# Place a deck on a stand-in netlist and return its .param lines
proc placed_params {template params {literal {}}} {
    global cases
    set netlist [file join $cases pump_netlist.spice]
    set deck [file join $cases pump_placed.sp]
    set handle [open $netlist w]
    puts $handle "* netlist"
    close $handle
    set status [catch {
        bench::place_deck $template $deck [dict create header.spice $netlist netlist.spice $netlist] $params $literal
        set handle [open $deck r]
        set text [read $handle]
        close $handle
    } message]
    file delete $deck $netlist
    if {$status} {
        error $message
    }
    return [regexp -all -inline -line {^(?:\.param|\.model|\.ic|vref_source|ven_in|tran) .*$} $text]
}

test currents-deck "the currents deck takes the supply, the gate level and the output voltage" -body {
    placed_params pump_currents.sp {supply 1.71 vdd_clk 1.6 v_out 0.35}
} -result {{.param supply=1.71 vdd_clk=1.6 v_out=0.35}}

test enable-deck "the enable deck takes the lock voltage and the enable's timing as written" -body {
    set params {v_lock 0.745 t_enable 20e-9 t_on 2.01e-8 t_stop 200e-9}
    placed_params pump_enable.sp $params [dict keys $params]
} -result {{.param v_lock=0.745 t_enable=20e-9 t_on=2.01e-8 t_stop=200e-9} {ven_in cp_en_in 0 pwl(0 0 20e-9 0 2.01e-8 {vdd})} {.ic v(vctrl)=0.745 v(xpump.xlpf.mid)=0.745 v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0} {tran 50p 200e-9 0 250p}}

test loop-deck "the closed-loop deck takes every setting of the bench as written" -body {
    set params {t_ref 8e-9 fref 124999999.99999999 t_first 1.95e-9 t_high 3.9e-9 t_stop 4.06e-7
        phi0 -1.5707963267948966 f_target 4e9 kvco 9.1e7 v_lock 0.745 divide 32 vdd_clk 1.6 c_vctrl 5e-14}
    lrange [placed_params pump_loop.sp $params [dict keys $params]] 2 end
} -result {{vref_source ref_source 0 pulse(0 1.8 1.95e-9 100p 100p 3.9e-9 8e-9)} {.model pump_osc phase_osc f0=4e9 kvco=9.1e7 vc0=0.745 n=32 fref=124999999.99999999 vhigh=1.6 cin=5e-14 phi0=-1.5707963267948966} {ven_in cp_en_in 0 {vdd}} {.ic v(vctrl)=0.745 v(xpump.xlpf.mid)=0.745 v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0} {tran 50p 4.06e-7 0 250p}}

test loop-deck-unknown "a setting that the closed-loop deck lacks fails" -body {
    placed_params pump_loop.sp {icp 200e-6}
} -returnCodes error -match glob -result "*has no .param icp*"

cleanupTests
