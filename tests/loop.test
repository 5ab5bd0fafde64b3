# Loop measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib loop.tcl]

test edge-errors-sign "a late feedback edge gives a positive error" -body {
    lmap value [loop::edge_errors {8e-9 16e-9} {8.2e-9 15.9e-9}] {format %.1f [expr {$value * 1e12}]}
} -result {8000.0 200.0 16000.0 -100.0}

test edge-errors-nearest "the nearer of two feedback edges is taken" -body {
    format %.1f [expr {[lindex [loop::edge_errors {8e-9} {7.7e-9 8.1e-9}] 1] * 1e12}]
} -result 100.0

test edge-errors-none "no edge within the window fails" -body {
    loop::edge_errors {8e-9} {20e-9}
} -returnCodes error -match glob -result "*no feedback edge*"

test edge-errors-empty "an empty edge list fails" -body {
    loop::edge_errors {} {1e-9}
} -returnCodes error -match glob -result "*no edges*"

# Make a decaying error: 500 ps falling by e every 1 us, sampled every 8 ns
proc decay {t_end final} {
    set pairs {}
    for {set k 0} {$k * 8e-9 <= $t_end} {incr k} {
        set time [expr {$k * 8e-9}]
        lappend pairs $time [expr {$final + 500e-12 * exp(-$time / 1e-6)}]
    }
    return $pairs
}

test settle-decay "an exponential from 500 ps settles to 5 ps in ln(100) time constants" -body {
    lassign [loop::settle_time [decay 12e-6 20e-12] 5e-12 1e-6] settle final
    list [format %.2f [expr {$settle * 1e6}]] [format %.1f [expr {$final * 1e12}]]
} -result {4.61 20.0}

test settle-negative "a negative final value is found as such" -body {
    lassign [loop::settle_time [decay 12e-6 -30e-12] 5e-12 1e-6] settle final
    format %.1f [expr {$final * 1e12}]
} -result -30.0

test settle-too-short "a run that ends before a settled microsecond fails" -body {
    loop::settle_time [decay 4.5e-6 0] 5e-12 1e-6
} -returnCodes error -match glob -result "*has not stayed*"

test count-cycles-hysteresis "a wiggle that misses the high threshold is no cycle" -body {
    set t {0 1 2 3 4 5 6 7 8}
    set v {0 1.6 0 1.0 0 1.6 0 1.6 0}
    loop::count_cycles $t $v 0.32 1.28 0 9
} -result 3

test count-cycles-straddle "a swing that starts before the window counts once, in the window where it ends" -body {
    set t {0 1 2 3 4 5 6}
    set v {0 0.8 1.6 0 1.6 0 1.6}
    list [loop::count_cycles $t $v 0.32 1.28 1.5 6.5] [loop::count_cycles $t $v 0.32 1.28 0 1.5]
} -result {3 0}

test count-cycles-order "thresholds in the wrong order fail" -body {
    loop::count_cycles {0 1} {0 1} 1.28 0.32 0 1
} -returnCodes error -match glob -result "*not below*"

# Make a square wave of a given period between 0 and 1.6 V
proc square {period t_end} {
    set t {}
    set v {}
    for {set i 0} {$i * $period / 4.0 <= $t_end} {incr i} {
        lappend t [expr {$i * $period / 4.0}]
        lappend v [expr {($i % 4) < 2 ? 1.6 : 0.0}]
    }
    return [list $t $v]
}

test count-errors-good "32 cycles an interval on both outputs gives no error" -body {
    lassign [square 250e-12 17e-9] t v
    lindex [loop::count_errors $t [list $v $v] {0.1e-9 8.1e-9 16.1e-9} 32 0.32 1.28] 0
} -result 0

test count-errors-slow "an output at half rate fails in every interval" -body {
    lassign [square 250e-12 17e-9] t fast
    lassign [square 500e-12 17e-9] t2 slow
    set slow_on_t {}
    foreach time $t {
        lappend slow_on_t [expr {fmod($time, 500e-12) < 250e-12 ? 1.6 : 0.0}]
    }
    list [lindex [loop::count_errors $t [list $fast $slow_on_t] {0.1e-9 8.1e-9 16.1e-9} 32 0.32 1.28] 0] \
        [lindex [loop::count_errors $t [list $slow_on_t $fast] {0.1e-9 8.1e-9 16.1e-9} 32 0.32 1.28] 0]
} -result {2 2}

# Make a 4 GHz square wave, four samples a period, whose swings complete at t_first plus whole periods
proc swings_at {t_first t_end} {
    set t {}
    set v {}
    for {set i -8} {$t_first + $i * 62.5e-12 <= $t_end} {incr i} {
        lappend t [expr {$t_first + $i * 62.5e-12}]
        lappend v [expr {(($i + 400) % 4) < 2 ? 1.6 : 0.0}]
    }
    return [list $t $v]
}

test count-errors-edge-on-boundary "swings that complete exactly at the feedback edges still count 32" -body {
    lassign [swings_at 0.1e-9 17e-9] t v
    lindex [loop::count_errors $t [list $v] {0.1e-9 8.1e-9 16.1e-9} 32 0.32 1.28] 0
} -result 0

test window-offset-middle "the offset falls midway between swings" -body {
    lassign [swings_at 0.25e-9 17e-9] t v
    format %.0f [expr {[loop::window_offset $t [list $v] {0.1e-9 8.1e-9 16.1e-9} 32 0.32 1.28] * 1e12}]
} -result 25

test count-errors-one-edge "one feedback edge is no interval" -body {
    loop::count_errors {0 1} [list {0 1}] {0.5} 32 0.2 0.8
} -returnCodes error -match glob -result "*fewer than two*"

test predict-step "one pulse steps the node by q over c2, then settles to q over c1 plus c2" -body {
    set pairs {0 200e-12}
    lassign [loop::predict_vctrl $pairs 200e-6 13e3 40e-12 1.2e-12 {1e-15 1e-6}] early late
    list [format %.2f [expr {$early * 1e3}]] [format %.4f [expr {$late * 1e3}]]
} -result {33.33 0.9709}

test predict-sign "a leading feedback edge lowers the control voltage" -body {
    set pairs {0 -100e-12}
    expr {[lindex [loop::predict_vctrl $pairs 200e-6 13e3 40e-12 1.2e-12 {8e-9}] 0] < 0}
} -result 1

test predict-up-down "a late edge takes the UP current and an early one the DN current" -body {
    set late [lindex [loop::predict_vctrl {0 100e-12} {200e-6 100e-6} 13e3 40e-12 1.2e-12 {1e-6}] 0]
    set early [lindex [loop::predict_vctrl {0 -100e-12} {200e-6 100e-6} 13e3 40e-12 1.2e-12 {1e-6}] 0]
    list [format %.4f [expr {$late * 1e3}]] [format %.4f [expr {$early * 1e3}]]
} -result {0.4854 -0.2427}

test predict-bad-current "three currents fail" -body {
    loop::predict_vctrl {0 100e-12} {1 2 3} 13e3 40e-12 1.2e-12 {1e-6}
} -returnCodes error -match glob -result "*UP and a DN*"

test ratio-exact "equal changes give a ratio of one, a doubled response two" -body {
    list [loop::correction_ratio {1 2 3} {1 2 3}] [loop::correction_ratio {2 4 6} {1 2 3}]
} -result {1.0 2.0}

test ratio-sign "an opposite response gives a negative ratio" -body {
    loop::correction_ratio {-1 -2} {1 2}
} -result -1.0

test ratio-mismatch "lists of different length fail" -body {
    loop::correction_ratio {1 2} {1}
} -returnCodes error -match glob -result "*measured*"

test ratio-zero "no predicted change fails" -body {
    loop::correction_ratio {1e-3 2e-3} {0 0}
} -returnCodes error -match glob -result "*too small*"

test relative-changes-ripple "a 8 GHz ripple averages out over a 1 ns span and not at a point" -body {
    set t {}
    set v {}
    set v_base {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 5e-12}]
        set ripple [expr {0.018 * sin(2 * acos(-1) * 8e9 * $time + 2.0 * $time / 10e-9)}]
        lappend t $time
        lappend v [expr {0.8 + ($time > 10e-9 ? 0.030 : 0.0) + $ripple}]
        lappend v_base [expr {0.8 + 0.018 * sin(2 * acos(-1) * 8e9 * $time)}]
    }
    set averaged [lindex [loop::relative_changes $t $v $t $v_base {5.03e-9 15.03e-9} 1e-9] 0]
    set point [lindex [loop::relative_changes $t $v $t $v_base {5.03e-9 15.03e-9}] 0]
    list [expr {abs($averaged - 0.030) < 0.0005}] [expr {abs($point - 0.030) > 0.002}]
} -result {1 1}

test sample-outside "a span past the data fails" -body {
    loop::sample {0 1e-9 2e-9} {0 1 2} 1.8e-9 1e-9
} -returnCodes error -match glob -result "*outside*"

# Snapshots written by wrnodev
set scratch [makeDirectory loop_scratch]
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test snapshot-read "a wrnodev file gives its time and node voltages" -body {
    set path [write_file [file join $scratch good.ic] "* Intermediate Transient Solution\n* Circuit: * deck\n* Recorded at simulation time: 8.05e-08\n.ic v(vdd) = 1.8\n.ic v(xtop.tank_p) = -0.61\n"]
    set snapshot [loop::read_snapshot $path]
    list [dict get $snapshot time] [dict get $snapshot nodes]
} -result {8.05e-08 {vdd 1.8 xtop.tank_p -0.61}}

test snapshot-missing "a missing snapshot fails" -body {
    loop::read_snapshot [file join $scratch none.ic]
} -returnCodes error -match glob -result "*no file*"

test snapshot-garbled "a garbled line fails" -body {
    loop::read_snapshot [write_file [file join $scratch bad.ic] "* Recorded at simulation time: 8e-08\n.ic v(vdd) = one\n"]
} -returnCodes error -match glob -result "*unreadable line*"

test snapshot-no-time "a snapshot without its time fails" -body {
    loop::read_snapshot [write_file [file join $scratch notime.ic] ".ic v(vdd) = 1.8\n"]
} -returnCodes error -match glob -result "*no recording time*"

test ic-lines-skip "skipped nodes go, overrides replace their value" -body {
    loop::ic_lines {vdd 1.8 set_c0 1.8 cp_en 0.0 xtop.tank_p 0.5 xtop.xcoil.mid_p 0.01} {vdd set_* xtop.xcoil.mid_*} {cp_en 1.8}
} -result ".ic v(xtop.tank_p)=0.5\n.ic v(cp_en)=1.8"

test inductor-current-makeup "the source carries the resistor's current less the wanted one" -body {
    list [loop::inductor_start_current 0.43 0 2.15 0.05] [loop::inductor_start_current 1.1 1.2 10 -0.006]
} -match glob -result {0.15000000000000* -0.00399999999999*}

test inductor-current-bad "a resistance that is not positive fails" -body {
    loop::inductor_start_current 0.4 0 0 0.1
} -returnCodes error -match glob -result "*positive*"

test pick-snapshot-nearest "the quiet snapshot nearest ahead of the feedback edge is taken" -body {
    loop::pick_snapshot {80e-9 81e-9 82e-9 83e-9} {0 0 0 0} {74e-9} {76e-9 84e-9} 1.2e-9 0.8e-9
} -result {3 83e-9 84e-9}

test pick-snapshot-lead "a snapshot too close to the feedback edge is passed over" -body {
    lindex [loop::pick_snapshot {80e-9 81e-9 82e-9 83.5e-9} {0 0 0 0} {74e-9} {76e-9 84e-9} 1.2e-9 0.8e-9] 0
} -result 2

test pick-snapshot-busy "a busy snapshot or one just after an edge is passed over" -body {
    lindex [loop::pick_snapshot {80e-9 81e-9 82e-9 83e-9} {0 0 1 0} {82.5e-9} {76e-9 84e-9} 1.2e-9 0.8e-9] 0
} -result 1

test pick-snapshot-none "no quiet snapshot fails" -body {
    loop::pick_snapshot {80e-9 81e-9} {1 1} {74e-9} {76e-9 84e-9} 1.2e-9 0.8e-9
} -returnCodes error -match glob -result "*no quiet snapshot*"

test pick-snapshot-lengths "unequal lists fail" -body {
    loop::pick_snapshot {80e-9 81e-9} {0} {74e-9} {84e-9} 1.2e-9 0.8e-9
} -returnCodes error -match glob -result "*busy flags*"

test prerun-edges-shift "one extra edge half a period after the first edge past the shift" -body {
    lassign [loop::prerun_edges 2e-9 8e-9 20e-9 45e-9] edges extra
    list [lmap edge $edges {format %.0f [expr {$edge * 1e9}]}] [format %.0f [expr {$extra * 1e9}]]
} -result {{2 10 18 26 30 38} 30}

test prerun-edges-bad "a shift past the stop fails" -body {
    loop::prerun_edges 2e-9 8e-9 50e-9 45e-9
} -returnCodes error -match glob -result "*no edges*"

test write-pairs "settling pairs are written one time and error a line" -body {
    set path [loop::write_pairs [file join $scratch pairs.txt] {8e-9 5e-10 1.6e-8 4.5e-10}]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text
} -result "time error\n8e-9 5e-10\n1.6e-8 4.5e-10\n"

# A ramp of 1 mV/ns on both, and a 5 mV step at 10 ns on the run alone
set ramp_t {0 10e-9 10.001e-9 20e-9 30e-9}
set base_v {0.8 0.81 0.81 0.82 0.83}
set run_v {0.8 0.81 0.815 0.825 0.835}

test relative-changes-step "the baseline's ramp cancels and the run's step remains" -body {
    lmap value [loop::relative_changes $ramp_t $run_v $ramp_t $base_v {5e-9 15e-9 25e-9}] {format %.2f [expr {$value * 1e3}]}
} -result {5.00 5.00}

test relative-changes-sign "a step down gives a negative change, and swapping run and baseline flips it" -body {
    list [format %.2f [expr {[lindex [loop::relative_changes $ramp_t $base_v $ramp_t $run_v {5e-9 25e-9}] 0] * 1e3}]] \
        [format %.2f [expr {[lindex [loop::relative_changes $ramp_t $run_v $ramp_t $base_v {5e-9 25e-9}] 0] * 1e3}]]
} -result {-5.00 5.00}

test relative-changes-outside "a sample after the baseline ends fails" -body {
    loop::relative_changes $ramp_t $run_v {0 10e-9} {0.8 0.81} {5e-9 25e-9}
} -returnCodes error -match glob -result "*outside the data*"

test relative-changes-one "a single sample time fails" -body {
    loop::relative_changes $ramp_t $run_v $ramp_t $base_v {5e-9}
} -returnCodes error -match glob -result "*fewer than two*"

# Decks of the loop bench
# The decks are placed from benches/, which checks that every included file exists
foreach name {header cells} {
    set handle [open [file join $scratch $name.spice] w]
    puts $handle "* $name of a corner, for the deck tests"
    close $handle
}
array set env [list SIGNOFF_HEADER [file join $scratch header.spice] SIGNOFF_NETLIST [file join $scratch cells.spice] \
    SIGNOFF_CORNER tt SIGNOFF_VDD 1.8]
set env(SIGNOFF_DIR) $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set loop_bench_no_main 1
cd [file join [file dirname [file normalize [info script]]] ..]
source benches/loop.tcl

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Text of a placed deck with its project includes written out in place
# The corner's header and netlist and the kit's cells stay as includes.
proc deck_text {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> file]
                && [string match *benches/* $file] || [regexp {^\s*\.include\s+(\S+_(?:start|reference)\.spice)\s*$} $line -> file]} {
            lappend lines [deck_text $file]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Port counts of the project's cells and the top level's subcircuits
proc cell_ports {} {
    set ports [dict create]
    foreach path [glob cells/*.spice] {
        foreach {match name nodes parameters} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)\s+([^=\n]*?)\s*(\S+=.*)?$} [read_text $path]] {
            dict set ports [string tolower $name] [llength $nodes]
        }
    }
    return $ports
}

# Instances of project cells whose node count is not the cell's
proc port_misfits {text} {
    set ports [cell_ports]
    set misfits {}
    set used {}
    foreach line [split $text \n] {
        regsub {\$.*$} $line {} line
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set cell [string tolower [lindex $words end]]
        if {[dict exists $ports $cell]} {
            lappend used $cell
            if {[llength $words] - 2 != [dict get $ports $cell]} {
                lappend misfits $line
            }
        }
    }
    return [list [lsort -unique $used] $misfits]
}

set deck_fit {coarse 7 fine 4 tail 40 kvco 120e6 v_lock 0.85}

test settle-deck-ports "the settling deck loads the pump, ldo B and the logic clock dividers with their own port counts" -body {
    port_misfits [read_text [settling_deck $deck_fit]]
} -result {{benco_pump div2_keeper div2_static ldo} {}}

test model-decks-own-writer "the model bench's decks, which the loop bench runs for its step fit, are copied by their own writer" -body {
    set deck [copy_deck model_step {}]
    set handle [open $deck r]
    set title [gets $handle]
    close $handle
    list [file tail $deck] $title
} -result {model_step.sp {* Benco loop model, phase step from lock}}

test ten-cycle-deck-ports "the ten-cycle deck instantiates the top level with its port count" -body {
    port_misfits [deck_text [transistor_deck loop_ten_cycle.sp probe $deck_fit 1 \
        {loop_t_first 2e-9 loop_t_high 3.9e-9 loop_t_ref 8e-9 loop_t_end 85e-9} {start.spice "* no start state"}]]
} -result {benco {}}

test ten-cycle-deck-codes "the ten-cycle deck drives each code bit of the fit high or low and the pump on" -body {
    set text [deck_text [transistor_deck loop_ten_cycle.sp probe $deck_fit 1 \
        {loop_t_first 2e-9 loop_t_high 3.9e-9 loop_t_ref 8e-9 loop_t_end 85e-9} {start.spice "* no start state"}]]
    set levels {}
    foreach name {c0 c1 c2 c3 f0 f1 f2 b0 b1 b2 b3 b4 b5 cp_en} {
        regexp -line "^vset_$name set_$name 0 \\{code_$name\\*vdd\\}\$" $text
        regexp -line "code_$name=(\\S+)" $text -> level
        lappend levels $level
    }
    set levels
} -result {1 1 1 0 0 0 1 0 0 0 1 0 1 1}

test prerun-deck-snapshots "the pre-run takes the reference, start and snapshot schedule written for it beside the deck" -body {
    set deck [transistor_deck loop_prerun.sp probe_prerun $deck_fit 0 \
        {loop_first 1e-8 loop_stop 2e-8} \
        {reference.spice "vref_source ref_source 0 pwl(0 0 1n 1.8)" start.spice "* no start state" \
            snapshots.spice "wrnodev snapshot_0.ic\nresume"}]
    set text [read_text $deck]
    set included {}
    foreach part {reference start snapshots} {
        lappend included [regexp -line "^\\.include [file join $scratch probe_prerun_$part.spice]$" $text]
    }
    list $included [regexp -line {code_cp_en=0} $text] [read_text [file join $scratch probe_prerun_snapshots.spice]]
} -result [list {1 1 1} 1 "wrnodev snapshot_0.ic\nresume\n"]

# A pre-run whose tank has stopped fails before the ten-cycle runs
proc prerun_data {amplitude} {
    set data [dict create time {} v(xtop.vctrl) {} v(xtop.vdd_clk) {} v(xtop.vdd_osc) {} v(xtop.tank_p) {} v(xtop.tank_n) {}]
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 5e-12}]
        set v [expr {$amplitude / 2 * sin(2 * acos(-1) * 4e9 * $t)}]
        foreach {name value} [list time $t v(xtop.vctrl) 0.8 v(xtop.vdd_clk) 1.6 v(xtop.vdd_osc) 1.2 v(xtop.tank_p) $v v(xtop.tank_n) [expr {-$v}]] {
            dict lappend data $name $value
        }
    }
    return $data
}

test steady-report-running "a pre-run whose tank swings 1.4 V passes" -setup {
    set snapshot_count 21
    proc say {text} {}
} -body {
    steady_report [prerun_data 1.4]
} -result {}

test steady-report-stopped "a pre-run whose tank has stopped fails" -setup {
    set snapshot_count 21
    proc say {text} {}
} -body {
    steady_report [prerun_data 0.01]
} -returnCodes error -match glob -result "*tank swings only 0.010 V*"

cleanupTests

