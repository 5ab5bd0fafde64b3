# Regulator measurement tests
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib wave.tcl]
source [file join $here .. lib ldo.tcl]

# Make a single-pole response 1/(1 + j f/fp)
proc single_pole {fp} {
    set f {}
    set re {}
    set im {}
    foreach f0 {1e3 1e4 1e5 1e6 1e7 1e8} {
        set x [expr {$f0 / $fp}]
        lappend f $f0
        lappend re [expr {1.0 / (1 + $x * $x)}]
        lappend im [expr {-$x / (1 + $x * $x)}]
    }
    return [list $f $re $im]
}

# Make a two-pole loop gain A0 / ((1 + j f/p1)(1 + j f/p2)) on a fine grid
proc two_pole {a0 p1 p2} {
    set f {}
    set re {}
    set im {}
    for {set i 0} {$i <= 600} {incr i} {
        set f0 [expr {1e2 * pow(10, $i / 100.0)}]
        set a [expr {$f0 / $p1}]
        set b [expr {$f0 / $p2}]
        set dr [expr {1 - $a * $b}]
        set di [expr {$a + $b}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend f $f0
        lappend re [expr {$a0 * $dr / $d}]
        lappend im [expr {-$a0 * $di / $d}]
    }
    return [list $f $re $im]
}

test rise-ramp "a linear ramp from 0 to 1 over 10 us rises 10 to 90 percent in 8 us" -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend t [expr {$i * 1e-7}]
        lappend v [expr {$i <= 100 ? $i / 100.0 : 1.0}]
    }
    format %.3f [expr {[ldo::rise_time $t $v] * 1e6}]
} -result 8.000

test rise-falling "a falling step is refused" -body {
    ldo::rise_time {0 1 2} {1.0 0.5 0.0}
} -returnCodes error -match glob -result "*no rising step*"

test rise-garbled "a non-number is refused" -body {
    ldo::rise_time {0 1 2} {0 x 1}
} -returnCodes error -match glob -result "*non-number*"

test rejection-pole "a pole at 100 kHz rejects about 20 dB at 1 MHz" -body {
    lassign [single_pole 1e5] f re im
    format %.2f [ldo::rejection_db $f $re $im 1e6]
} -result 20.04

test rejection-interpolates "log interpolation between 100 kHz and 1 MHz" -body {
    set value [ldo::rejection_db {1e5 1e6} {0.1 0.01} {0 0} 3.16227766e5]
    format %.2f $value
} -result 30.00

test rejection-outside "a frequency outside the sweep is refused" -body {
    ldo::rejection_db {1e3 1e4} {1 1} {0 0} 1e6
} -returnCodes error -match glob -result "*outside*"

# Make a response whose rejection in dB is given at each frequency
proc response {frequencies rejections} {
    set re {}
    set im {}
    foreach value $rejections {
        set m [expr {pow(10, -$value / 20.0)}]
        lappend re [expr {$m * cos(0.3)}]
        lappend im [expr {$m * sin(0.3)}]
    }
    return [list $frequencies $re $im]
}

test curve-values "a response of 0.1, 0.01 and 0.5 reads 20, 40 and 6.02 dB" -body {
    lmap value [ldo::rejection_curve {0.1 0 -0.5} {0 0.01 0}] {format %.2f $value}
} -result {20.00 40.00 6.02}

test curve-zero "a zero transfer is refused" -body {
    ldo::rejection_curve {0.1 0} {0 0}
} -returnCodes error -match glob -result "*zero magnitude*"

test worst-dip "the least rejection of a dip at 10 MHz reads 6 dB there" -body {
    lassign [response {1e4 1e5 1e6 1e7 1e8} {40 50 30 6 12}] f re im
    lassign [ldo::worst_rejection $f $re $im 1e4 1e8] least where
    list [format %.2f $least] [format %g $where]
} -result {6.00 1e+07}

test worst-early "a dip near the band's start is found" -body {
    lassign [response {1e4 1e5 1e6 1e7 1e8} {40 12 30 36 38}] f re im
    lassign [ldo::worst_rejection $f $re $im 1e4 1e8] least where
    list [format %.2f $least] [format %g $where]
} -result {12.00 100000}

test worst-late "the same dip near the band's end is found" -body {
    lassign [response {1e4 1e5 1e6 1e7 1e8} {38 36 30 12 40}] f re im
    lassign [ldo::worst_rejection $f $re $im 1e4 1e8] least where
    list [format %.2f $least] [format %g $where]
} -result {12.00 1e+07}

test worst-band-end "a response that falls past the band's end is read at the end" -body {
    # 40 dB at 1 MHz and 0 dB at 100 MHz on log axes give 20 dB at 10 MHz
    lassign [response {1e4 1e6 1e8} {60 40 0}] f re im
    lassign [ldo::worst_rejection $f $re $im 1e4 1e7] least where
    list [format %.2f $least] [format %g $where]
} -result {20.00 1e+07}

test worst-outside "a band past the sweep is refused" -body {
    lassign [response {1e4 1e6 1e8} {60 40 0}] f re im
    ldo::worst_rejection $f $re $im 1e3 1e8
} -returnCodes error -match glob -result "*outside the sweep*"

test worst-empty "a band that ends before it starts is refused" -body {
    lassign [response {1e4 1e6 1e8} {60 40 0}] f re im
    ldo::worst_rejection $f $re $im 1e7 1e5
} -returnCodes error -match glob -result "*is empty*"

test worst-garbled "a non-number in the response is refused" -body {
    ldo::worst_rejection {1e4 1e6 1e8} {0.1 x 0.1} {0 0 0} 1e4 1e8
} -returnCodes error -match glob -result "*non-number*"

test loop-gain-inverse "F = L/(1+L) gives L back" -body {
    set l_re 3.0
    set l_im -4.0
    set d [expr {(1 + $l_re) ** 2 + $l_im ** 2}]
    set f_re [expr {($l_re * (1 + $l_re) + $l_im * $l_im) / $d}]
    set f_im [expr {($l_im * (1 + $l_re) - $l_re * $l_im) / $d}]
    lassign [ldo::loop_gain [list $f_re] [list $f_im]] re im
    list [format %.6f [lindex $re 0]] [format %.6f [lindex $im 0]]
} -result {3.000000 -4.000000}

test margin-two-pole "two poles with the second at the crossover give about 52 degrees" -body {
    # A0 p1 = 1e6 and p2 = 1 MHz put |L| = 1 near 786 kHz, where the margin is 90 - atan(0.786)
    lassign [two_pole 1000 1e3 1e6] f re im
    format %.0f [ldo::phase_margin $f $re $im]
} -result 52

test margin-order "a higher second pole gives the larger margin" -body {
    lassign [two_pole 1000 1e3 1e6] f re im
    set low [ldo::phase_margin $f $re $im]
    lassign [two_pole 1000 1e3 1e7] f re im
    set high [ldo::phase_margin $f $re $im]
    expr {$high > $low + 30}
} -result 1

test margin-no-crossing "a loop gain below 1 throughout is refused" -body {
    lassign [two_pole 0.5 1e3 1e6] f re im
    ldo::phase_margin $f $re $im
} -returnCodes error -match glob -result "*starts below 1*"

test margin-short "lists of unequal length are refused" -body {
    ldo::phase_margin {1 2 3} {1 2} {0 0 0}
} -returnCodes error -match glob -result "*unequal*"

test dropout-knee "output falls 1 percent at 1.70 V on a knee" -body {
    set vin {}
    set vout {}
    for {set i 0} {$i <= 100} {incr i} {
        set v [expr {1.9 - $i * 0.005}]
        lappend vin $v
        lappend vout [expr {$v >= 1.71 ? 1.6 : 1.6 - (1.71 - $v) * 1.6}]
    }
    format %.3f [ldo::dropout $vin $vout 0.01]
} -result 1.700

test dropout-upward "an upward sweep is refused" -body {
    ldo::dropout {1.0 1.5 1.9} {1.0 1.6 1.6}
} -returnCodes error -match glob -result "*downward*"

test dropout-never "a sweep that never leaves regulation is refused" -body {
    ldo::dropout {1.9 1.8 1.7} {1.6 1.6 1.6}
} -returnCodes error -match glob -result "*whole sweep*"

# Make an exponential approach 1 - exp(-t/tau) that stops at 3 tau
proc exponential {tau} {
    set t {}
    set v {}
    for {set i 0} {$i <= 3000} {incr i} {
        set time [expr {$i * $tau / 1000.0}]
        lappend t $time
        lappend v [expr {1.0 - exp(-$time / $tau)}]
    }
    return [list $t $v]
}

test rise-explicit-final "an exponential measured against its settled value rises in tau ln 9" -body {
    lassign [exponential 1e-6] t v
    format %.3f [expr {[ldo::rise_time $t $v 0.1 0.9 0.0 1.0] * 1e6}]
} -result 2.197

test rise-record-end "against the last sample the same record reads shorter" -body {
    lassign [exponential 1e-6] t v
    set settled [ldo::rise_time $t $v 0.1 0.9 0.0 1.0]
    set truncated [ldo::rise_time $t $v]
    expr {$truncated < 0.95 * $settled}
} -result 1

test rise-short-of-final "a record that stops short of 90 percent of the settled value is refused" -body {
    lassign [exponential 1e-6] t v
    ldo::rise_time [lrange $t 0 2000] [lrange $v 0 2000] 0.1 0.9 0.0 1.0
} -returnCodes error -match glob -result "*never crosses the high level*"

test rise-garbled-final "a garbled final value is refused" -body {
    ldo::rise_time {0 1 2} {0 0.5 1} 0.1 0.9 0.0 abc
} -returnCodes error -match glob -result "*non-number*"

test reach-ramp "a ramp of 1 V/us reaches 0.95 V at 0.95 us" -body {
    format %.3f [expr {[ldo::reach_time {0 1e-6 2e-6} {0 1 1} 0.95] * 1e6}]
} -result 0.950

test reach-after "a crossing before t0 is skipped" -body {
    set t {0 1 2 3 4 5}
    set v {0 1 0 0 1 1}
    ldo::reach_time $t $v 0.5 2
} -result 3.5

test reach-never "a level that is never reached is refused" -body {
    ldo::reach_time {0 1 2} {0 0.5 0.6} 0.95
} -returnCodes error -match glob -result "*never rises*"

test reach-falling "a falling crossing does not count" -body {
    ldo::reach_time {0 1 2} {1 0.5 0} 0.7
} -returnCodes error -match glob -result "*never rises*"

# Load regulation from a DC sweep

test load-regulation "a sweep that sags 12 mV by 17 mA reads 12 mV and the worst error" -body {
    set result [ldo::load_regulation {0 8.5 17} {1.210 1.205 1.198} 1.20]
    list [format %.1f [dict get $result regulation_mv]] [format %.3f [dict get $result v_full]] \
        [format %.3f [dict get $result error_pct]] [dict get $result load_max_ma]
} -result {12.0 1.198 0.833 17}

test load-regulation-order "a sweep from full load down gives the same figures" -body {
    set result [ldo::load_regulation {17 8.5 0} {1.198 1.205 1.210} 1.20]
    list [format %.1f [dict get $result regulation_mv]] [format %.3f [dict get $result error_pct]]
} -result {12.0 0.833}

test load-regulation-low "the worst error keeps its sign when the output falls below target" -body {
    set result [ldo::load_regulation {0 6 12} {1.605 1.590 1.550} 1.60]
    format %.3f [dict get $result error_pct]
} -result -3.125

test load-regulation-garbled "a sweep with a word in it fails" -body {
    ldo::load_regulation {0 8.5 17} {1.210 low 1.198} 1.20
} -returnCodes error -match glob -result "*non-number*"

test load-regulation-short "a sweep of one point fails" -body {
    ldo::load_regulation {0} {1.2} 1.20
} -returnCodes error -match glob -result "*at least 2*"

# Deck placement

set cases [file join $here cases]
proc write_case {name text} {
    global cases
    set handle [open [file join $cases $name] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $cases $name]
}

test place-deck "parameters, includes and data files are set" -body {
    set template [write_case ldo_place.sp "title\n.include header.spice\n.param vdd=1.8\n.param load=1m\n.control\nwrdata out.txt v(a)\n.endc\n"]
    file mkdir [file join $cases ldo_place]
    set path [ldo::place_deck $template [file join $cases ldo_place] {vdd 1.71 load 17m} [list header.spice /corner/header.spice]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    string map [list [file join $cases ldo_place] RUN] $text
} -result "title\n.include /corner/header.spice\n.param vdd=1.71\n.param load=17m\n.control\nwrdata RUN/out.txt v(a)\n.endc\n"

test place-deck-missing "a parameter the deck does not declare fails" -body {
    set template [write_case ldo_place.sp "title\n.param vdd=1.8\n"]
    ldo::place_deck $template [file join $cases ldo_place] {vdd 1.71 load 17m} {}
} -returnCodes error -match glob -result "*no .param load*"

file delete -force [file join $cases ldo_place] [file join $cases ldo_place.sp]

# Rejection plot
# The plot runs in the project's Python environment, which make test builds first.

set python [file join $here .. build venv bin python]
set plot_script [file join $here .. lib ldo_plot.py]
set plot_png [file join $cases ldo_plot.png]

proc run_plot {curves} {
    global python plot_script plot_png
    file delete -force $plot_png
    if {[catch {exec $python $plot_script [file join $::cases $curves] --png $plot_png --run test 2>@1} output]} {
        set lines [lsearch -all -inline [split $output \n] "ldo plot: *"]
        return "failed: [lindex $lines end]"
    }
    return "wrote [file exists $plot_png]"
}

test plot-curves "the plot of three corners is written" -body {
    run_plot ldo_curves.txt
} -result "wrote 1"

test plot-garbled "a curves file with a word in it fails" -body {
    run_plot ldo_curves_garbled.txt
} -match glob -result "failed: *non-number 'low'*"

test plot-missing "a corner short of one curve fails" -body {
    run_plot ldo_curves_short.txt
} -match glob -result "failed: *corner ss lacks clk_none_ss*"

test plot-absent "a missing curves file fails" -body {
    run_plot ldo_curves_absent.txt
} -match glob -result "failed: *cannot read*"

file delete -force $plot_png

cleanupTests
