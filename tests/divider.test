# Divider measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib divider.tcl]

# Make a sampled square wave with linear edges
proc square {period edge t_end step {delay 0}} {
    set t {}
    set v {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set time [expr {$i * $step}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period) / $period}]
        set ramp [expr {$edge / $period}]
        if {$phase < $ramp} {
            set value [expr {$phase / $ramp}]
        } elseif {$phase < 0.5} {
            set value 1.0
        } elseif {$phase < 0.5 + $ramp} {
            set value [expr {1.0 - ($phase - 0.5) / $ramp}]
        } else {
            set value 0.0
        }
        lappend t $time
        lappend v $value
    }
    return [list $t $v]
}

# Make samples of a function of time
proc sampled {expression t_end step} {
    set t {}
    set v {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set time [expr {$i * $step}]
        lappend t $time
        lappend v [expr $expression]
    }
    return [list $t $v]
}

test bad-periods-halved "a clean divide-by-2 has no bad period" -body {
    lassign [square 1e-9 50e-12 40e-9 5e-12] t input
    lassign [square 2e-9 50e-12 40e-9 5e-12 0.3e-9] t output
    divider::bad_periods $t $input 0.5 $output 0.5 2 0 40e-9
} -result 0

test bad-periods-delay-on-edge "an output delayed by exactly one input period still counts clean" -body {
    lassign [square 1e-9 50e-12 40e-9 5e-12] t input
    lassign [square 2e-9 50e-12 40e-9 5e-12 1e-9] t output
    divider::bad_periods $t $input 0.5 $output 0.5 2 0 40e-9
} -result 0

test bad-periods-by-one "an output that follows the input is wrong in every period" -body {
    lassign [square 1e-9 50e-12 40e-9 5e-12] t input
    lassign [square 1e-9 50e-12 40e-9 5e-12 0.3e-9] t output
    expr {[divider::bad_periods $t $input 0.5 $output 0.5 2 0 40e-9] >= 19}
} -result 1

test bad-periods-by-four "a divide-by-4 is wrong when 2 is expected" -body {
    lassign [square 1e-9 50e-12 40e-9 5e-12] t input
    lassign [square 4e-9 50e-12 40e-9 5e-12 0.3e-9] t output
    expr {[divider::bad_periods $t $input 0.5 $output 0.5 2 0 40e-9] >= 19}
} -result 1

test bad-periods-stuck "a stuck output charges every missing period" -body {
    lassign [square 1e-9 50e-12 40e-9 5e-12] t input
    set output [lrepeat [llength $t] 0.0]
    divider::bad_periods $t $input 0.5 $output 0.5 2 0 40e-9
} -result 19

test bad-periods-one-slip "one swallowed input edge makes bad periods" -body {
    lassign [square 1e-9 50e-12 40e-9 5e-12] t input
    set output {}
    foreach time $t {
        set shifted [expr {$time < 20.3e-9 ? $time : $time - 1e-9}]
        lappend output [expr {fmod($shifted - 0.3e-9 + 20e-9, 2e-9) < 1e-9 ? 1.0 : 0.0}]
    }
    set bad [divider::bad_periods $t $input 0.5 $output 0.5 2 0 40e-9]
    expr {$bad >= 1 && $bad <= 2}
} -result 1

test bad-periods-few-inputs "too few input edges fail" -body {
    lassign [square 1e-9 50e-12 3e-9 5e-12] t input
    divider::bad_periods $t $input 0.5 $input 0.5 2 0 3e-9
} -returnCodes error -match glob -result "*input edges*"

test bad-periods-length "unequal lists fail" -body {
    divider::bad_periods {0 1 2} {0 1 0} 0.5 {0 1} 0.5 2 0 2
} -returnCodes error -match glob -result "*differ in length*"

test bad-periods-ratio "a fractional ratio fails" -body {
    divider::bad_periods {0 1 2} {0 1 0} 0.5 {0 1 0} 0.5 2.5 0 2
} -returnCodes error -match glob -result "*whole number*"

test edge-time-rise-fall "rise and fall are told apart" -body {
    # 100 ps rise and 50 ps fall from 0 to 100%, so 60 and 30 ps from 20 to 80%
    set t {}
    set v {}
    foreach {time value} {0 0 1e-9 0 1.1e-9 1 2e-9 1 2.05e-9 0 3e-9 0} {
        lappend t $time
        lappend v $value
    }
    list [format %.1f [expr {1e12 * [divider::edge_time $t $v rise 0 3e-9]}]] \
        [format %.1f [expr {1e12 * [divider::edge_time $t $v fall 0 3e-9]}]]
} -result {60.0 30.0}

test edge-time-worst-last "the slower rise is picked when it comes last" -body {
    set t {0 1e-9 1.05e-9 2e-9 2.05e-9 3e-9 3.2e-9 4e-9 4.05e-9 5e-9}
    set v {0 0 1 1 0 0 1 1 0 0}
    format %.1f [expr {1e12 * [divider::edge_time $t $v rise 0 5e-9]}]
} -result 120.0

test edge-time-worst-first "the slower rise is picked when it comes first" -body {
    set t {0 1e-9 1.2e-9 2e-9 2.05e-9 3e-9 3.05e-9 4e-9 4.05e-9 5e-9}
    set v {0 0 1 1 0 0 1 1 0 0}
    format %.1f [expr {1e12 * [divider::edge_time $t $v rise 0 5e-9]}]
} -result 120.0

test edge-time-flat "a flat signal fails" -body {
    divider::edge_time {0 1 2} {0.5 0.5 0.5} rise 0 2
} -returnCodes error -match glob -result "*no swing*"

test edge-time-bad-edge "an unknown edge fails" -body {
    divider::edge_time {0 1 2} {0 1 0} up 0 2
} -returnCodes error -match glob -result "*rise or fall*"

test phasor-amplitude "a 0.5 V sine has a 0.5 V phasor" -body {
    lassign [sampled {1.2 + 0.5 * sin(2 * acos(-1) * 4e9 * $time)} 2e-9 1e-12] t v
    lassign [divider::phasor $t $v 4e9 0 2e-9] real imaginary
    format %.4f [expr {hypot($real, $imaginary)}]
} -result 0.5000

test input-capacitance-known "10 fF in parallel with 1 kOhm reads 10 fF" -body {
    lassign [sampled {0.67 * sin(2 * acos(-1) * 4e9 * $time)} 2e-9 0.5e-12] t v
    lassign [sampled {10e-15 * 0.67 * 2 * acos(-1) * 4e9 * cos(2 * acos(-1) * 4e9 * $time) + 0.67 * sin(2 * acos(-1) * 4e9 * $time) / 1e3} 2e-9 0.5e-12] t i
    format %.2f [expr {1e15 * [divider::input_capacitance $t $v $i 4e9 0 2e-9]}]
} -result 10.00

test input-capacitance-sign "a lagging current reads negative" -body {
    lassign [sampled {0.67 * sin(2 * acos(-1) * 4e9 * $time)} 2e-9 0.5e-12] t v
    lassign [sampled {-10e-15 * 0.67 * 2 * acos(-1) * 4e9 * cos(2 * acos(-1) * 4e9 * $time)} 2e-9 0.5e-12] t i
    format %.2f [expr {1e15 * [divider::input_capacitance $t $v $i 4e9 0 2e-9]}]
} -result -10.00

test input-capacitance-still "a node that does not move fails" -body {
    lassign [sampled {1.2} 2e-9 1e-12] t v
    divider::input_capacitance $t $v $v 4e9 0 2e-9
} -returnCodes error -match glob -result "*does not move*"

test phasor-short-window "a window shorter than a cycle fails" -body {
    lassign [sampled {sin(2 * acos(-1) * 4e9 * $time)} 2e-9 1e-12] t v
    divider::phasor $t $v 4e9 0 0.2e-9
} -returnCodes error -match glob -result "*no whole cycle*"

test set-params-values "named .param lines take the new values and others stay" -body {
    set text "title\n.param vdd=1.8\n.param frequency=4.0e9\n.param amplitude=0.3\nvvdd vdd 0 {vdd}"
    divider::set_params $text [dict create frequency 4.7e9 vdd 1.71]
} -result "title\n.param vdd=1.71\n.param frequency=4.7e9\n.param amplitude=0.3\nvvdd vdd 0 {vdd}"

test set-params-missing "a parameter that the deck lacks fails" -body {
    divider::set_params "title\n.param vdd=1.8" [dict create supply 1.6]
} -returnCodes error -match glob -result "*no .param supply*"

test set-params-twice "a parameter set on two lines fails" -body {
    divider::set_params "title\n.param vdd=1.8\n.param vdd=1.9" [dict create vdd 1.71]
} -returnCodes error -match glob -result "*appears twice*"

test set-params-prefix "a parameter whose name only starts the same is left alone" -body {
    divider::set_params "title\n.param vdd_clk=1.6\n.param vdd=1.8" [dict create vdd 1.71]
} -result "title\n.param vdd_clk=1.6\n.param vdd=1.71"

test corner-header-unknown "an unknown process corner fails" -body {
    divider::corner_header [file join [temporaryDirectory] nokit.spice] nokit 25 1.8
} -returnCodes error -match glob -result "*no process corner 'nokit'*"

test prepare-missing-netlist "a missing netlist fails" -body {
    set dir [file join [temporaryDirectory] prepare_missing]
    set deck [makeFile "title\n.param vdd=1.8\n" deck_missing.sp]
    set header [makeFile "* header\n" header_missing.spice]
    divider::prepare $dir $deck $header [file join $dir none.spice] [dict create vdd 1.71]
} -returnCodes error -match glob -result "*none.spice is missing*"

# Scale a list of samples by a factor
proc scaled {values factor} {
    return [lmap value $values {expr {$value * $factor}}]
}

test buffer-outputs-edge "40 ps linear edges on 1.6 V give 24 ps from 20 to 80%" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t v
    set result [divider::buffer_outputs $t [list [scaled $v 1.6] [scaled $v 1.6]] 1.6 1e-9 4e-9]
    list [dict get $result swings] [format %.1f [expr {[dict get $result edge_s] * 1e12}]] \
        [format %.2f [dict get $result low_v]] [format %.2f [dict get $result high_v]]
} -result {1 24.0 0.00 1.60}

test buffer-outputs-worst-first "the slower output sets the edge when it comes first" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t fast
    lassign [square 250e-12 60e-12 4e-9 1e-12] t slow
    set result [divider::buffer_outputs $t [list [scaled $slow 1.6] [scaled $fast 1.6]] 1.6 1e-9 4e-9]
    format %.1f [expr {[dict get $result edge_s] * 1e12}]
} -result 36.0

test buffer-outputs-worst-second "the slower output sets the edge when it comes second" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t fast
    lassign [square 250e-12 60e-12 4e-9 1e-12] t slow
    set result [divider::buffer_outputs $t [list [scaled $fast 1.6] [scaled $slow 1.6]] 1.6 1e-9 4e-9]
    format %.1f [expr {[dict get $result edge_s] * 1e12}]
} -result 36.0

test buffer-outputs-short-swing "an output that stays below 80% of the supply clears swings" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t v
    set result [divider::buffer_outputs $t [list [scaled $v 1.6] [scaled $v 1.2]] 1.6 1e-9 4e-9]
    list [dict get $result swings] [format %.2f [dict get $result high_v]]
} -result {0 1.20}

test buffer-outputs-stuck "a flat output clears swings without an error" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t v
    set result [divider::buffer_outputs $t [list [scaled $v 1.6] [scaled $v 0.0]] 1.6 1e-9 4e-9]
    list [dict get $result swings] [format %.2f [dict get $result low_v]] [format %.2f [dict get $result high_v]]
} -result {0 0.00 0.00}

test buffer-outputs-bad-supply "a supply that is not a number fails" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t v
    divider::buffer_outputs $t [list $v] vdd 1e-9 4e-9
} -returnCodes error -match glob -result "*bad supply 'vdd'*"

test buffer-outputs-short-list "an output shorter than the time fails" -body {
    lassign [square 250e-12 40e-12 4e-9 1e-12] t v
    divider::buffer_outputs $t [list [lrange $v 0 end-1]] 1.6 1e-9 4e-9
} -returnCodes error -match glob -result "*differ in length*"

test corner-header-passives "a crossing header takes the passives' level apart from the process" -body {
    set path [divider::corner_header [file join [temporaryDirectory] crossing.spice] ss -40 1.71 low]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    file delete $path
    list [regexp {parameters_fet_ss} $text] [regexp {parameters_res_low} $text] [regexp {res_low__cap_low\.spice} $text] \
        [regexp {res_high} $text] [regexp -line {^\.param vdd=1\.71$} $text] [regexp -line {^\.temp -40$} $text]
} -result {1 1 1 0 1 1}

test corner-header-bad-passives "a passives level other than low or high fails" -body {
    divider::corner_header [file join [temporaryDirectory] nokit.spice] ss -40 1.71 typical
} -returnCodes error -match glob -result "*passives must be low or high*"

# Make the columns of a logic_clocks run, each output given by its period and delay
proc logic_run {clk cnt_clk plain} {
    lassign [square 8e-9 100e-12 160e-9 50e-12] t ref
    set waves [dict create time $t v(ref) [scaled $ref 1.8] v(fb) [scaled $ref 1.6]]
    foreach {name shape supply} [list v(clk) $clk 1.8 v(cnt_clk) $cnt_clk 1.6 v(plain_q) $plain 1.6] {
        lassign $shape period delay
        dict set waves $name [scaled [lindex [square $period 100e-12 160e-9 50e-12 $delay] 1] $supply]
    }
    return $waves
}

test logic-clock-errors-clean "three clean halvings have no bad period" -body {
    set waves [logic_run {16e-9 1e-9} {16e-9 1e-9} {16e-9 1e-9}]
    divider::logic_clock_errors $waves 1.8 1.6 16e-9 160e-9
} -result {static 0 keeper 0 plain 0}

test logic-clock-errors-keeper "a cnt_clk that follows fb counts against the keeper stage alone" -body {
    set waves [logic_run {16e-9 1e-9} {8e-9 1e-9} {16e-9 1e-9}]
    set result [divider::logic_clock_errors $waves 1.8 1.6 16e-9 160e-9]
    list [dict get $result static] [expr {[dict get $result keeper] >= 8}] [dict get $result plain]
} -result {0 1 0}

test logic-clock-errors-static "a clk that follows ref counts against the static stage alone" -body {
    set waves [logic_run {8e-9 1e-9} {16e-9 1e-9} {16e-9 1e-9}]
    set result [divider::logic_clock_errors $waves 1.8 1.6 16e-9 160e-9]
    list [expr {[dict get $result static] >= 8}] [dict get $result keeper] [dict get $result plain]
} -result {1 0 0}

test logic-clock-errors-missing "a run without cnt_clk fails" -body {
    set waves [dict remove [logic_run {16e-9 1e-9} {16e-9 1e-9} {16e-9 1e-9}] v(cnt_clk)]
    divider::logic_clock_errors $waves 1.8 1.6 16e-9 160e-9
} -returnCodes error -match glob -result "*no v(cnt_clk)*"

# Make a pulse train from 0 to 1 with linear edges, rising at delay and high for a fraction of the period
proc pulses {period high edge t_end step delay} {
    set v {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set phase [expr {fmod($i * $step - $delay + 10 * $period, $period)}]
        set fall [expr {$high * $period}]
        if {$phase < $edge} {
            lappend v [expr {$phase / $edge}]
        } elseif {$phase < $fall} {
            lappend v 1.0
        } elseif {$phase < $fall + $edge} {
            lappend v [expr {1.0 - ($phase - $fall) / $edge}]
        } else {
            lappend v 0.0
        }
    }
    return $v
}

# Build a div8 run on 1.6 V: a 1 ns clock high for 0.3 ns, fb and the flop inputs as delays after its rise
# Each edge takes 50 ps, so every crossing of mid-supply lies 25 ps after the nominal time.
proc div8_run {fb_period fb_delay input_delays} {
    set step 5e-12
    set t_end 40e-9
    set t {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        lappend t [expr {$i * $step}]
    }
    set waves [dict create time $t v(q2) [scaled [pulses 1e-9 0.3 50e-12 $t_end $step 0] 1.6] \
        v(fb) [scaled [pulses $fb_period 0.5 50e-12 $t_end $step $fb_delay] 1.6]]
    foreach name $divider::counter_inputs delay $input_delays {
        dict set waves $name [scaled [pulses 2e-9 0.5 50e-12 $t_end $step $delay] 1.6]
    }
    return $waves
}

proc picoseconds {timing} {
    set result {}
    foreach name {bad_periods hold_s setup_s delay_s} {
        set value [dict get $timing $name]
        lappend result [expr {$name eq "bad_periods" ? $value : round($value * 1e12)}]
    }
    return $result
}

test div8-timing-known "inputs 0.25 and 0.6 ns after the clock give 250 ps hold and 400 ps setup" -body {
    set waves [div8_run 8e-9 0.3e-9 {0.35e-9 0.25e-9 0.6e-9 0.35e-9}]
    set timing [divider::div8_timing $waves 1.6 2e-9 38e-9]
    list {*}[picoseconds $timing] [dict get $timing hold_input] [dict get $timing setup_input]
} -result {0 250 400 300 v(xcounter.q0) v(xcounter.d2)}

test div8-timing-order "the worst inputs are found in the other order too" -body {
    set waves [div8_run 8e-9 0.3e-9 {0.35e-9 0.6e-9 0.25e-9 0.35e-9}]
    set timing [divider::div8_timing $waves 1.6 2e-9 38e-9]
    list {*}[picoseconds $timing] [dict get $timing hold_input] [dict get $timing setup_input]
} -result {0 250 400 300 v(xcounter.d2) v(xcounter.q0)}

test div8-timing-race "an input that changes 20 ps before the clock gives 20 ps setup" -body {
    set waves [div8_run 8e-9 0.3e-9 {0.35e-9 0.35e-9 0.35e-9 0.98e-9}]
    lrange [picoseconds [divider::div8_timing $waves 1.6 2e-9 38e-9]] 1 2
} -result {350 20}

test div8-timing-by-four "an fb that divides by 4 has bad periods" -body {
    set waves [div8_run 4e-9 0.3e-9 {0.35e-9 0.35e-9 0.35e-9 0.35e-9}]
    expr {[dict get [divider::div8_timing $waves 1.6 2e-9 38e-9] bad_periods] >= 3}
} -result 1

test div8-timing-delay-period "an fb one clock period later still reads its delay after the last edge" -body {
    set waves [div8_run 8e-9 1.3e-9 {0.35e-9 0.35e-9 0.35e-9 0.35e-9}]
    lindex [picoseconds [divider::div8_timing $waves 1.6 2e-9 38e-9]] 3
} -result 300

test div8-timing-no-fb "a run without fb fails" -body {
    set waves [dict remove [div8_run 8e-9 0.3e-9 {0.35e-9 0.35e-9 0.35e-9 0.35e-9}] v(fb)]
    divider::div8_timing $waves 1.6 2e-9 38e-9
} -returnCodes error -match glob -result "*no v(fb)*"

test div8-timing-stuck-input "a flop input that never changes fails" -body {
    set waves [div8_run 8e-9 0.3e-9 {0.35e-9 0.35e-9 0.35e-9 0.35e-9}]
    dict set waves v(xcounter.d2) [lrepeat [llength [dict get $waves time]] 0.0]
    divider::div8_timing $waves 1.6 2e-9 38e-9
} -returnCodes error -match glob -result "*v(xcounter.d2) does not change*"

test div8-timing-garbled "a flop input with a word among its values fails" -body {
    set waves [div8_run 8e-9 0.3e-9 {0.35e-9 0.35e-9 0.35e-9 0.35e-9}]
    dict set waves v(xcounter.q0) [lreplace [dict get $waves v(xcounter.q0)] 100 100 high]
    divider::div8_timing $waves 1.6 2e-9 38e-9
} -returnCodes error -match glob -result "*v(xcounter.q0) holds a non-number 'high'*"

test clock-offsets-pairs "each edge gets its distance from the clock edges either side" -body {
    set result {}
    foreach pair [divider::clock_offsets {0 1 2 3} {0.25 1.5 2.875 3.5}] {
        lappend result [lmap value $pair {format %.3f $value}]
    }
    set result
} -result {{0.250 0.750} {0.500 0.500} {0.875 0.125}}

cleanupTests
