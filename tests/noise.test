# Noise and ripple measurement tests
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib ripple.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set scratch [makeDirectory noise_scratch]
puts "noise tests in $scratch"

# Deck preparation
test prepare-sets-params "a deck's .param values are replaced and its includes pointed at the corner" -body {
    set path [noise::prepare noise_pfd.sp $scratch /corner/header.spice /corner/cells.spice {vlock 0.81 t_ref 8e-9}]
    set text [read_file $path]
    list [regexp -line {^\.param vlock=0.81 t_ref=8e-9 t_edge=100p vhigh=1.6$} $text] \
         [regexp -line {^\.include /corner/header.spice$} $text] \
         [regexp -line {^\.include /corner/cells.spice$} $text]
} -result {1 1 1}

test prepare-unknown-param "a parameter the deck lacks fails" -body {
    noise::prepare noise_pfd.sp $scratch h.spice n.spice {vlok 0.8}
} -returnCodes error -match glob -result "*no .param vlok*"

test prepare-missing-deck "a deck that does not exist fails" -body {
    noise::prepare nothing.sp $scratch h.spice n.spice
} -returnCodes error -match glob -result "*no deck*"

# Codes
test code-params-bits "codes become bits, least significant as bit 0" -body {
    set params [noise::code_params {coarse 7 fine 4 tail 40 v_lock 0.78}]
    list [dict get $params c3] [dict get $params c0] [dict get $params f2] [dict get $params f0] \
         [dict get $params b5] [dict get $params b3] [dict get $params b0] [dict get $params vtune]
} -result {0 1 1 0 1 1 0 0.78}

test code-params-range "a code too wide for its bank fails" -body {
    noise::code_params {coarse 16 fine 4 tail 40 v_lock 0.78}
} -returnCodes error -match glob -result "*does not fit*"

# Pair geometry
test pair-geometry "the pair's sizes are read from the netlist" -body {
    set path [write_file [file join $scratch pair.spice] ".subckt osc_core a b\nxpair_p drv_p gate_p tail vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.9 pd=56 ps=58 \$ note\n.ends\n"]
    set geometry [noise::pair_geometry $path]
    list [dict get $geometry pair_w] [dict get $geometry pair_nf] [dict get $geometry pair_ps]
} -result {320 64 58}

test pair-geometry-model "a pair of another device fails" -body {
    set path [write_file [file join $scratch pair_other.spice] "xpair_p d g s vss nokit_nfet w=320 l=0.15 nf=64 ad=1 as=1 pd=1 ps=1\n"]
    noise::pair_geometry $path
} -returnCodes error -match glob -result "*nokit_nfet*"

test pair-geometry-missing "a netlist without the pair fails" -body {
    noise::pair_geometry [write_file [file join $scratch empty.spice] "* nothing\n"]
} -returnCodes error -match glob -result "*no xpair_p*"

# Script output
test figures-read "figure lines are read, with lists kept" -body {
    noise::figures "noise budget: reading x\njitter_ps = 0.42\npoint0 = 1.2 0.8 0.1\n"
} -result {jitter_ps 0.42 point0 {1.2 0.8 0.1}}

test figures-garbled "a line that is not a figure fails" -body {
    noise::figures "jitter_ps = 0.42\nTraceback (most recent call last):\n"
} -returnCodes error -match glob -result "*unreadable line*"

test figures-not-number "a figure that is not a number fails" -body {
    noise::figures "jitter_ps = nan\n"
} -returnCodes error -match glob -result "*non-number*"

# Pulse widths
test pulse-widths "pulses of 200 and 300 ps read as such" -body {
    set t {0 1e-9 1.01e-9 1.2e-9 1.21e-9 3e-9 3.01e-9 3.3e-9 3.31e-9 4e-9}
    set v {0 0 1.6 1.6 0 0 1.6 1.6 0 0}
    lmap width [noise::pulse_widths $t $v 0.8] {format %.1f [expr {$width * 1e12}]}
} -result {200.0 300.0}

test pulse-widths-none "a flat line has no pulse" -body {
    noise::pulse_widths {0 1 2} {0 0 0} 0.8
} -returnCodes error -match glob -result "*no whole pulse*"

# Loop shaping at 1 MHz
test loop-shapes-plan "the drawn loop high-passes 1 MHz to 0.492 and low-passes it to 1.067" -body {
    set shapes [ripple::loop_shapes 1e6 200e-6 120e6]
    list [format %.3f [dict get $shapes high_pass]] [format %.3f [dict get $shapes low_pass]]
} -result {0.492 1.067}

test loop-shapes-gain "doubling the gain lowers the high-pass at 1 MHz" -body {
    set single [dict get [ripple::loop_shapes 1e6 200e-6 120e6] high_pass]
    set double [dict get [ripple::loop_shapes 1e6 400e-6 120e6] high_pass]
    expr {$double < 0.8 * $single}
} -result 1

# Combination
test combine-known "each ripple term has its closed form" -body {
    set terms [dict create pushing {1.0e6 0.0} divider_delay 20e-12 feedback_delay 2e-12 buffer_delay 5e-12]
    set parts [ripple::combine $terms 4e9 0.03 1e6 {high_pass 0.5 low_pass 1.0}]
    lmap name {oscillator divider feedback buffer total} {format %.4f [expr {[dict get $parts $name] * 1e12}]}
} -result {1.1937 1.2000 0.1200 0.3000 2.8137}

test combine-phasor "a pushing phasor counts by its magnitude" -body {
    set terms [dict create pushing {0.6e6 0.8e6} divider_delay 0 feedback_delay 0 buffer_delay 0]
    set parts [ripple::combine $terms 4e9 0.03 1e6 {high_pass 0.5 low_pass 1.0}]
    format %.4f [expr {[dict get $parts oscillator] * 1e12}]
} -result 1.1937

test combine-negative "a delay that falls with supply counts as much as one that rises" -body {
    set up [ripple::combine [dict create pushing {0 0} divider_delay 20e-12 feedback_delay 0 buffer_delay 0] 4e9 0.03 1e6 {high_pass 0.5 low_pass 1.0}]
    set down [ripple::combine [dict create pushing {0 0} divider_delay -20e-12 feedback_delay 0 buffer_delay 0] 4e9 0.03 1e6 {high_pass 0.5 low_pass 1.0}]
    expr {[dict get $up total] == [dict get $down total]}
} -result 1

test combine-missing "a missing term fails" -body {
    ripple::combine {pushing {0 0} divider_delay 0 buffer_delay 0} 4e9 0.03 1e6 {high_pass 0.5 low_pass 1.0}
} -returnCodes error -match glob -result "*no feedback_delay*"

# Delay terms through the regulators
test delay-terms-known "each delay slope takes its own regulator's transfer" -body {
    set terms [ripple::delay_terms {first_s_per_v -300e-12 second_s_per_v -100e-12 div8_s_per_v -60e-12 buffer_s_per_v -200e-12} {0.006 0.008} {0.03 -0.04}]
    lmap name {divider_delay feedback_delay buffer_delay} {format %.2f [expr {[dict get $terms $name] * 1e12}]}
} -result {-3.00 -8.00 -10.00}

test delay-terms-swapped "the first divider's slope does not take ldo B's transfer" -body {
    set terms [ripple::delay_terms {first_s_per_v -300e-12 second_s_per_v 0 div8_s_per_v 0 buffer_s_per_v 0} {0.01 0} {0.5 0}]
    format %.2f [expr {[dict get $terms divider_delay] * 1e12}]
} -result -3.00

test delay-terms-div8 "div8's slope adds to the second divider's in the feedback term" -body {
    set terms [ripple::delay_terms {first_s_per_v 0 second_s_per_v 0 div8_s_per_v -400e-12 buffer_s_per_v 0} {0.01 0} {0.02 0}]
    lmap name {divider_delay feedback_delay buffer_delay} {format %.2f [expr {[dict get $terms $name] * 1e12}]}
} -result {0.00 -8.00 0.00}

test delay-terms-missing "a missing slope fails" -body {
    ripple::delay_terms {first_s_per_v -300e-12 second_s_per_v 0 buffer_s_per_v 0} {0.01 0} {0.5 0}
} -returnCodes error -match glob -result "*div8_s_per_v*"

test delay-terms-garbled "a transfer that is not a pair fails" -body {
    ripple::delay_terms {first_s_per_v 0 second_s_per_v 0 div8_s_per_v 0 buffer_s_per_v 0} {0.01} {0.5 0}
} -returnCodes error -match glob -result "*real imaginary*"

# Delay between edges
proc clock_pair {delay period count} {
    set t {}
    set in {}
    set out {}
    for {set k 0} {$k < 40 * $count} {incr k} {
        set time [expr {$k * $period / 40.0}]
        lappend t $time
        lappend in [expr {sin(2 * acos(-1) * $time / $period)}]
        lappend out [expr {sin(2 * acos(-1) * ($time - $delay) / $period)}]
    }
    return [list $t $in $out]
}

test mean-delay-known "a 60 ps delay reads as 60 ps" -body {
    lassign [clock_pair 60e-12 250e-12 12] t in out
    format %.2f [expr {[ripple::mean_delay $t $in $out 0 0 rise 0.5e-9 2.9e-9] * 1e12}]
} -result 60.00

test mean-delay-order "input and output swapped give the rest of the period" -body {
    lassign [clock_pair 60e-12 250e-12 12] t in out
    format %.2f [expr {[ripple::mean_delay $t $out $in 0 0 rise 0.5e-9 2.9e-9] * 1e12}]
} -result 190.00

test mean-delay-empty "a window without output edges fails" -body {
    lassign [clock_pair 60e-12 250e-12 12] t in out
    ripple::mean_delay $t $in $out 0 0 rise 5e-9 6e-9
} -returnCodes error -match glob -result "*output edges*"

test stage-delay-whole-period "a buffer 260 ps slow on a 250 ps drain reads 260 ps, not 10 ps" -body {
    lassign [clock_pair 260e-12 250e-12 12] t in out
    list [format %.2f [expr {[ripple::stage_delay $t $in $out 0 0 0.5e-9 2.9e-9 150e-12 250e-12] * 1e12}]] \
        [format %.2f [expr {[ripple::mean_delay $t $in $out 0 0 rise 0.5e-9 2.9e-9] * 1e12}]]
} -result {260.00 10.00}

test stage-delay-order "input and output swapped read as another delay" -body {
    lassign [clock_pair 260e-12 250e-12 12] t in out
    format %.2f [expr {[ripple::stage_delay $t $out $in 0 0 0.5e-9 2.9e-9 150e-12 250e-12] * 1e12}]
} -result 240.00

test stage-delay-window-end "a delay at the start of the window could belong to the next edge, so it fails" -body {
    lassign [clock_pair 155e-12 250e-12 12] t in out
    ripple::stage_delay $t $in $out 0 0 0.5e-9 2.9e-9 150e-12 250e-12
} -returnCodes error -match glob -result "*near an end of the window*"

test stage-delay-one-edge "a single output edge counts only where the caller allows it" -body {
    lassign [clock_pair 260e-12 250e-12 12] t in out
    list [format %.2f [expr {[ripple::stage_delay $t $in $out 0 0 1.0e-9 1.2e-9 150e-12 250e-12 1] * 1e12}]] \
        [catch {ripple::stage_delay $t $in $out 0 0 1.0e-9 1.2e-9 150e-12 250e-12}]
} -result {260.00 1}

test stage-delay-empty "a window without output edges fails" -body {
    lassign [clock_pair 260e-12 250e-12 12] t in out
    ripple::stage_delay $t $in $out 0 0 5e-9 6e-9 150e-12 250e-12
} -returnCodes error -match glob -result "*output edges*"

proc delay_run {vdd_div vdd_clk first second div8 buffer} {
    return [dict create vdd_div $vdd_div vdd_clk $vdd_clk first $first second $second div8 $div8 buffer $buffer \
        drain_period 250e-12 first_period 500e-12 second_period 1e-9]
}

test delay-slopes-known "each slope is its own delay change over its own supply step" -body {
    set slopes [ripple::delay_slopes [delay_run 1.525 1.6 324e-12 246e-12 364e-12 261e-12] \
        [delay_run 1.575 1.6 309e-12 246e-12 364e-12 261e-12] \
        [delay_run 1.525 1.65 324e-12 241e-12 344e-12 250e-12]]
    lmap name {first_s_per_v second_s_per_v div8_s_per_v buffer_s_per_v buffer_delay_s} {
        format %.1f [expr {[dict get $slopes $name] * 1e12}]
    }
} -result {-300.0 -100.0 -400.0 -220.0 261.0}

test delay-slopes-wrap "a buffer edge that moves across the drain period reads the small change" -body {
    set slopes [ripple::delay_slopes [delay_run 1.525 1.6 324e-12 246e-12 364e-12 255e-12] \
        [delay_run 1.575 1.6 324e-12 246e-12 364e-12 255e-12] \
        [delay_run 1.525 1.65 324e-12 246e-12 364e-12 4e-12]]
    format %.1f [expr {[dict get $slopes buffer_s_per_v] * 1e12}]
} -result -20.0

test delay-slopes-no-step "runs whose supplies did not move fail" -body {
    set run [delay_run 1.525 1.6 324e-12 246e-12 364e-12 261e-12]
    ripple::delay_slopes $run $run $run
} -returnCodes error -match glob -result "*did not reach*"

test delay-change-small "a delay that grows by 2 ps reads +2 ps" -body {
    format %.2f [expr {[ripple::delay_change 50e-12 52e-12 250e-12] * 1e12}]
} -result 2.00

test delay-change-wrap "an output edge that moves ahead of its input reads as the small change, not a period" -body {
    format %.2f [expr {[ripple::delay_change 8.36e-12 248.03e-12 250e-12] * 1e12}]
} -result -10.33

test delay-change-order "the runs swapped give the change with the other sign" -body {
    format %.2f [expr {[ripple::delay_change 248.03e-12 8.36e-12 250e-12] * 1e12}]
} -result 10.33

test delay-change-garbled "a delay that is not a number fails" -body {
    ripple::delay_change 8e-12 none 250e-12
} -returnCodes error -match glob -result "*not a number*"

test delay-change-period "a period of zero fails" -body {
    ripple::delay_change 8e-12 9e-12 0
} -returnCodes error -match glob -result "*positive*"

# Edge noise deck against the detector
proc gate_sizes {text name {keys {wn wp l}}} {
    if {![regexp -line -nocase "^\\s*$name\\s+(.*)$" $text -> rest]} {
        error "no instance $name"
    }
    set sizes {}
    foreach key $keys {
        if {[regexp -nocase "(?:^|\\s)$key=(\\S+)" $rest -> value]} {
            lappend sizes $key=$value
        }
    }
    return $sizes
}

proc edge_deck_mismatches {deck pfd} {
    set pairs {
        xref1 xref1 {wn wp l} xref2 xref2 {wn wp l} xset xsets {wn wp} xq xq {wn wp}
        xqb xqb {wn wp} xdrive xi1 {wn wp l} xup xdrvup {wn wp} xdn xdrvdn {wn wp}
    }
    set found {}
    foreach {copy original keys} $pairs {
        if {[gate_sizes $deck $copy $keys] ne [gate_sizes $pfd $original $keys]} {
            lappend found $copy
        }
    }
    return $found
}

test edge-deck-sizes "every gate in the edge noise deck has the detector's sizes" -body {
    edge_deck_mismatches [read_file [file join $here .. benches noise_edges.sp]] [read_file [file join $here .. cells pfd.spice]]
} -result {}

test edge-deck-sizes-changed "a detector gate resized without its copy is caught" -body {
    set pfd [string map {"xref2 refn ckr vdd_clk vss pfd_inv wn=2 wp=4" "xref2 refn ckr vdd_clk vss pfd_inv wn=3 wp=6"} \
        [read_file [file join $here .. cells pfd.spice]]]
    edge_deck_mismatches [read_file [file join $here .. benches noise_edges.sp]] $pfd
} -result xref2

test edge-deck-sizes-missing "a gate missing from the detector fails" -body {
    edge_deck_mismatches [read_file [file join $here .. benches noise_edges.sp]] "* empty\n"
} -returnCodes error -match glob -result "*no instance*"

# Background runs
test await-unknown "waiting for a deck that was never started fails" -body {
    noise::await [file join $scratch never.sp]
} -returnCodes error -match glob -result "*never started*"

# Deck ports
proc cell_ports {} {
    set ports [dict create]
    foreach path [glob [file join $::here .. cells *.spice]] {
        foreach {match name nodes} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)\s+([^=\n]*?)\s*$} [read_file $path]] {
            dict set ports $name [llength $nodes]
        }
    }
    return $ports
}

# Instances of cells as {cell nodes} pairs, comments and parameters dropped
proc instances {text ports} {
    set found {}
    foreach line [split $text \n] {
        regsub {\$.*$} $line {} line
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set cell [lindex $words end]
        if {[dict exists $ports $cell]} {
            lappend found [list $cell [lrange $words 1 end-1]]
        }
    }
    return $found
}

# Instances whose node count is not their cell's, and bias outputs wired to the pair's gates
proc port_misfits {text ports} {
    set misfits {}
    set tail_refs {}
    set core_gates {}
    foreach instance [instances $text $ports] {
        lassign $instance cell nodes
        if {[llength $nodes] != [dict get $ports $cell]} {
            lappend misfits "$cell [join $nodes]"
            continue
        }
        switch -- $cell {
            bias {lappend tail_refs [lindex $nodes 3]}
            osc_core {lappend core_gates [lindex $nodes 13]}
        }
    }
    foreach net $tail_refs {
        if {$net in $core_gates} {
            lappend misfits "bias vtail on the pair's gate net $net"
        }
    }
    return $misfits
}

test deck-ports "every bench deck instantiates the cells with their own port counts" -body {
    set ports [cell_ports]
    set misfits {}
    foreach path [glob [file join $here .. benches *.sp] [file join $here .. benches *.inc]] {
        foreach line [port_misfits [read_file $path] $ports] {
            lappend misfits "[file tail $path]: $line"
        }
    }
    list [dict get $ports bias] [dict get $ports osc_tail] [dict get $ports peakdet] $misfits
} -result {6 11 10 {}}

test deck-ports-old "the bias block and tail wired as before the replica are caught" -body {
    port_misfits [join {
        "xbias iref vref vmid vgate vdd 0 bias"
        "xcore tp tn dp dn vc c3 c2 c1 c0 f2 f1 f0 tail vgate vdd_osc 0 osc_core"
        "xtail tail b5 b4 b3 b2 b1 b0 vdd_osc 0 osc_tail \$ old"
        "xok a b c d e f bias"
    } \n] [cell_ports]
} -result {{osc_tail tail b5 b4 b3 b2 b1 b0 vdd_osc 0} {bias vtail on the pair's gate net vgate}}

# Script options
test options-known "given options replace their defaults, the rest keep theirs" -body {
    noise::options {-fit {coarse 6}} {-header h.spice -fit ""}
} -result {-header h.spice -fit {coarse 6}}

test options-unknown "an option the script does not take fails" -body {
    noise::options {-corner tt} {-header h.spice}
} -returnCodes error -match glob -result "*unknown option -corner*"

test options-odd "an option without its value fails" -body {
    noise::options {-header} {-header h.spice}
} -returnCodes error -match glob -result "*pairs*"

# Loop components
test loop-values-fit "the fit's pump current and filter take the place of the operating point's" -body {
    set values [noise::loop_values {kvco 9e7 i_up 190e-6 i_dn 200e-6 r 12e3 c1 41e-12 c2 1.3e-12} 240e-6]
    list [format %.3g [dict get $values icp]] [dict get $values r] [dict get $values c1] [dict get $values c2]
} -result {0.000195 12e3 41e-12 1.3e-12}

test loop-values-default "without a pump in the fit, Icp comes from the operating point" -body {
    set values [noise::loop_values {kvco 9e7} 240e-6]
    list [dict get $values icp] [dict get $values r] [dict get $values c2]
} -result {240e-6 18.46e3 1.2e-12}

test loop-values-garbled "a filter value that is not a number fails" -body {
    noise::loop_values {r none} 240e-6
} -returnCodes error -match glob -result "*r is not a positive number*"

# Oscillator deck
test push-deck-offsets "a pushing run holds its offset from the operating point and steps and kicks nothing" -body {
    set params [dict merge [noise::code_params {coarse 6 fine 4 tail 40 v_lock 0.745}] {dc_div 0.1}]
    set text [read_file [noise::prepare noise_osc.sp $scratch /corner/header.spice /corner/cells.spice $params]]
    list [regexp -line {^\.param dc_osc=0 dc_div=0.1 dc_clk=0 dc_gate=0 i_hold=0$} $text] \
         [regexp -line {^\.param dv_osc=0 dv_div=0 dv_clk=0 } $text] \
         [regexp -line {^\.param q_tank=0 q_pair=0 q_tail=0$} $text]
} -result {1 1 1}

test kick-deck-charges "the kicked run takes the budget's charges and schedule" -body {
    set params [dict merge [noise::code_params {coarse 6 fine 4 tail 40 v_lock 0.745}] [noise::kick_params]]
    set text [read_file [noise::prepare noise_osc.sp $scratch /corner/header.spice /corner/cells.spice $params]]
    list [regexp -line {^\.param q_tank=15e-15 q_pair=20e-15 q_tail=50e-15$} $text] \
         [regexp -line {^\.param t_first=4e-9 slot=0.3e-9 rounds=10 sigma_kick=4e-12$} $text] \
         [regexp -line {^bpair tail drv_p } $text]
} -result {1 1 1}

test kick-deck-length "the oscillator deck runs a slot past its last kick" -body {
    set text [read_file [file join $noise::benches noise_osc.sp]]
    regexp -line {^\.param t_stop=(\S+)n$} $text -> stop
    dict with noise::kick {}
    set last [expr {$kick_first_s + (4 * $kick_rounds - 1) * $kick_slot_s}]
    list [llength $kick_order] [expr {abs($stop * 1e-9 - $last - 2 * $kick_slot_s) < 1e-12}] \
        [expr {$bias_time_s + 0.5e-9 <= $stop * 1e-9}]
} -result {4 1 1}

# A sine at the given frequency, as a pushing run writes it
proc push_wave {path frequency} {
    file mkdir [file dirname $path]
    set lines [list "time vdiff"]
    for {set k 0} {$k <= 10200} {incr k} {
        set t [expr {$k * 2e-12}]
        lappend lines [format "%.6e %.9e" $t [expr {sin(2 * acos(-1) * $frequency * $t)}]]
    }
    write_file $path [join $lines \n]
}

# Pushing runs that have finished, with their frequencies given
proc finished_pushing {dir frequencies} {
    dict for {name frequency} $frequencies {
        set deck [file join $dir push_$name noise_osc.sp]
        dict set noise::jobs $deck [dict create state done]
        push_wave [file join $dir push_$name noise_osc.txt] $frequency
    }
}

test pushing-held-current "the held current's shift gives the pair's DC term, 2 pi df / I" -body {
    set dir [file join $scratch pushing]
    # 100 uA and +120 kHz give 7.54e9 rad/C, vdd_osc's 20 mV and -0.9 MHz give -45 MHz/V
    finished_pushing $dir {base 4.0e9 osc 3.9991e9 div 4.0e9 clk 4.0e9 gate 4.0e9 gate_low 4.0e9 hold 4.00012e9}
    set result [noise::pushing $dir /h.spice /n.spice {coarse 6 fine 4 tail 34 v_lock 0.8}]
    list [format %.3g [dict get $result isf_pair_c0_held]] [format %.3g [dict get $result push_osc_hz_per_v]]
} -result {7.54e+09 -4.5e+07}

test pushing-both-ways "vgate's slope comes from the runs either side, free of the bend, and its chord from the upper run" -body {
    set dir [file join $scratch pushing_both]
    # +-10 mV give +140 and -60 kHz about a bend of -40 kHz: slope +10 MHz/V, chord +14 MHz/V
    finished_pushing $dir {base 4.0e9 osc 4.0e9 div 4.0e9 clk 4.0e9 gate 4.00014e9 gate_low 3.99994e9 hold 4.0e9}
    set result [noise::pushing $dir /h.spice /n.spice {coarse 6 fine 4 tail 33 v_lock 0.8}]
    list [format %.3g [dict get $result push_gate_hz_per_v]] [format %.3g [dict get $result push_gate_chord_hz_per_v]]
} -result {1e+07 1.4e+07}

test pushing-both-ways-order "the lower run's data in the upper run's place flips the slope's sign" -body {
    set dir [file join $scratch pushing_swapped]
    finished_pushing $dir {base 4.0e9 osc 4.0e9 div 4.0e9 clk 4.0e9 gate 3.99994e9 gate_low 4.00014e9 hold 4.0e9}
    set result [noise::pushing $dir /h.spice /n.spice {coarse 6 fine 4 tail 32 v_lock 0.8}]
    format %.3g [dict get $result push_gate_hz_per_v]
} -result -1e+07

test pushing-missing-run "a pushing run whose data is missing fails" -body {
    set dir [file join $scratch pushing_missing]
    finished_pushing $dir {base 4.0e9 osc 4.0e9 div 4.0e9 clk 4.0e9 gate 4.0e9 gate_low 4.0e9}
    dict set noise::jobs [file join $dir push_hold noise_osc.sp] [dict create state done]
    noise::pushing $dir /h.spice /n.spice {coarse 6 fine 4 tail 35 v_lock 0.8}
} -returnCodes error -match glob -result "*no file*push_hold*"

# Tank deck
test tank-deck-pair-off "the tank deck takes the fit's codes and holds the pair off through its gate bias" -body {
    set path [noise::prepare noise_tank.sp $scratch /corner/header.spice /corner/cells.spice \
        [noise::code_params {coarse 6 fine 4 tail 40 v_lock 0.745}]]
    set text [read_file $path]
    list [regexp -line {^\.param c3=0 c2=1 c1=1 c0=0 f2=1 f1=0 f0=0 b5=1 b4=0 b3=1 b2=0 b1=0 b0=0$} $text] \
         [regexp -line {^vgate_off vgate 0 0$} $text]
} -result {1 1}

# Regulator transfer
test transfer-at "the transfer is read at the ripple frequency" -body {
    set data [dict create frequency {1e5 1e6 1e7} osc_re {0.01 0.02 0.04} osc_im {0 -0.01 -0.02}]
    ripple::transfer_at $data osc 1e6
} -result {0.02 -0.01}

test transfer-missing "a node the AC run did not write fails" -body {
    ripple::transfer_at [dict create frequency {1e5 1e7} osc_re {0 0} osc_im {0 0}] gate 1e6
} -returnCodes error -match glob -result "*gate_re*"

test tail-params-deck "the AC deck takes the fit's tail code, and only that" -body {
    set params [ripple::tail_params {coarse 7 fine 4 tail 41 v_lock 0.78}]
    set path [noise::prepare ripple_ldo.sp $scratch /corner/header.spice /corner/cells.spice $params]
    list [lsort [dict keys $params]] [regexp -line {^\.param b5=1 b4=0 b3=1 b2=0 b1=0 b0=1$} [read_file $path]]
} -result {{b0 b1 b2 b3 b4 b5} 1}

test transfer-outside "a frequency outside the sweep fails" -body {
    ripple::transfer_at [dict create frequency {1e5 1e7} osc_re {0 0} osc_im {0 0}] osc 1e8
} -returnCodes error -match glob -result "*outside*"

# Sine fit
test sine-fit-known "a 2 mV sine on 1.6 V reads as such" -body {
    set t {}
    set y {}
    for {set k 0} {$k < 200} {incr k} {
        set time [expr {$k * 5e-9}]
        lappend t $time
        lappend y [expr {1.6 + 0.002 * sin(2 * acos(-1) * 1e6 * $time + 0.7)}]
    }
    set fit [ripple::sine_fit $t $y 1e6]
    list [format %.4f [dict get $fit mean]] [format %.5f [dict get $fit amplitude]]
} -result {1.6000 0.00200}

test sine-fit-short "too few samples fail" -body {
    ripple::sine_fit {0 1e-9} {0 1} 1e6
} -returnCodes error -match glob -result "*four*"

# The phase noise plot's footnote names what the netlist holds of the core
test netlist-source-extracted "a netlist with the project's extracted core is named as such" -body {
    noise::netlist_source [write_file [file join $scratch cells_extracted.spice] "* cells\n* osc_core, extracted by the project\n.subckt osc_core a b\n.ends\n"]
} -result {core extracted, other blocks schematic}

test netlist-source-schematic "a netlist with the schematic core is named schematic" -body {
    noise::netlist_source [write_file [file join $scratch cells_schematic.spice] "* cells\n* osc_core\n.subckt osc_core a b\n.ends\n"]
} -result schematic

test netlist-source-missing "a missing netlist fails" -body {
    noise::netlist_source [file join $scratch no_such_cells.spice]
} -returnCodes error -match glob -result "*no_such_cells.spice*"

cleanupTests
