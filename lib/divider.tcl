# Divider and buffer measurement

if {[namespace which -command ::wave::crossings] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
}

namespace eval divider {
    namespace export bad_periods edge_time swing phasor input_capacitance clock_offsets div8_timing

    # div8's flop inputs as benches/divider_speed.sp writes them
    variable counter_inputs {v(xcounter.qn3) v(xcounter.q0) v(xcounter.d2) v(xcounter.q2)}

    # Keep div8's flop inputs this far from clk's rising edge, beyond the 110 ps or so that a flop's
    # master takes to close at ss, -40 C
    variable input_clearance 150e-12
}

# Count output periods between t0 and t1 that do not last exactly ratio input periods
proc divider::bad_periods {t v_in level_in v_out level_out ratio t0 t1} {
    if {$ratio < 1 || $ratio != int($ratio)} {
        error "divider::bad_periods: ratio must be a whole number, not $ratio"
    }
    if {[llength $t] != [llength $v_in] || [llength $t] != [llength $v_out]} {
        error "divider::bad_periods: time, input and output differ in length"
    }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end] || $t1 <= $t0} {
        error "divider::bad_periods: window $t0 to $t1 does not lie inside the data"
    }

    # Collect rising edges inside the window
    set inputs {}
    foreach time [wave::crossings $t $v_in $level_in rise] {
        if {$time >= $t0 && $time <= $t1} {
            lappend inputs $time
        }
    }
    set outputs {}
    foreach time [wave::crossings $t $v_out $level_out rise] {
        if {$time >= $t0 && $time <= $t1} {
            lappend outputs $time
        }
    }
    if {[llength $inputs] < 2 * $ratio + 1} {
        error "divider::bad_periods: only [llength $inputs] input edges in the window"
    }

    # Round each output period to a whole number of input periods
    set input_period [expr {([lindex $inputs end] - [lindex $inputs 0]) / ([llength $inputs] - 1)}]
    set bad 0
    set periods 0
    foreach start [lrange $outputs 0 end-1] stop [lrange $outputs 1 end] {
        incr periods
        if {round(($stop - $start) / $input_period) != $ratio} {
            incr bad
        }
    }

    # Charge every period that the output never showed
    set expected [expr {[llength $inputs] / $ratio - 1}]
    if {$periods < $expected} {
        incr bad [expr {$expected - $periods}]
    }
    return $bad
}

# Time from the last clock edge before each edge, and to the first clock edge after it, as pairs
# An edge without a clock edge on both sides is left out.
proc divider::clock_offsets {clock_edges edges} {
    set offsets {}
    foreach edge $edges {
        set previous ""
        set next ""
        foreach clock $clock_edges {
            if {$clock <= $edge} {
                set previous $clock
            } else {
                set next $clock
                break
            }
        }
        if {$previous ne "" && $next ne ""} {
            lappend offsets [list [expr {$edge - $previous}] [expr {$next - $edge}]]
        }
    }
    return $offsets
}

# div8's bad periods, the closest approach of its flop inputs to clk's rising edge, and fb's delay
# The clock is the second div2's output (v(q2)). hold is the shortest time from a clock edge to
# an input change, setup the shortest time from an input change to the next clock edge.
proc divider::div8_timing {waves supply t0 t1} {
    variable counter_inputs
    foreach name [concat time v(q2) v(fb) $counter_inputs] {
        if {![dict exists $waves $name]} {
            error "divider::div8_timing: the run has no $name"
        }
        foreach value [dict get $waves $name] {
            if {![string is double -strict $value]} {
                error "divider::div8_timing: $name holds a non-number '$value'"
            }
        }
    }
    set t [dict get $waves time]
    set level [expr {$supply / 2.0}]
    set clock [wave::crossings $t [dict get $waves v(q2)] $level rise]
    set bad [bad_periods $t [dict get $waves v(q2)] $level [dict get $waves v(fb)] $level 8 $t0 $t1]

    # Find the input change nearest to a clock edge on either side
    set hold Inf
    set setup Inf
    foreach name $counter_inputs {
        if {[llength [dict get $waves $name]] != [llength $t]} {
            error "divider::div8_timing: $name and the time differ in length"
        }
        set changes {}
        foreach time [wave::crossings $t [dict get $waves $name] $level both] {
            if {$time >= $t0 && $time <= $t1} {
                lappend changes $time
            }
        }
        set offsets [clock_offsets $clock $changes]
        if {![llength $offsets]} {
            error "divider::div8_timing: $name does not change between clock edges from $t0 to $t1"
        }
        foreach pair $offsets {
            lassign $pair after before
            if {$after < $hold} {
                set hold $after
                set hold_input $name
            }
            if {$before < $setup} {
                set setup $before
                set setup_input $name
            }
        }
    }

    # Average fb's rise after the clock edge that launched it
    set delays {}
    foreach time [wave::crossings $t [dict get $waves v(fb)] $level rise] {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        foreach pair [clock_offsets $clock [list $time]] {
            lappend delays [lindex $pair 0]
        }
    }
    if {[llength $delays] < 2} {
        error "divider::div8_timing: [llength $delays] rising fb edges between $t0 and $t1"
    }
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    return [dict create bad_periods $bad hold_s $hold hold_input $hold_input setup_s $setup \
        setup_input $setup_input delay_s $delay]
}

# Low and high level of v between t0 and t1, from its extremes
proc divider::swing {t v t0 t1} {
    lassign [wave::extremes $t $v $t0 $t1] low high
    if {$high <= $low} {
        error "divider::swing: no swing between $t0 and $t1"
    }
    return [list $low $high]
}

# Largest 20 to 80% time of the rising or falling edges between t0 and t1
proc divider::edge_time {t v edge t0 t1} {
    if {$edge ni {rise fall}} {
        error "divider::edge_time: edge must be rise or fall, not $edge"
    }
    lassign [swing $t $v $t0 $t1] low high
    set lower [expr {$low + 0.2 * ($high - $low)}]
    set upper [expr {$low + 0.8 * ($high - $low)}]

    # Pair each first crossing with the next crossing of the far level
    if {$edge eq "rise"} {
        set starts [wave::crossings $t $v $lower rise]
        set ends [wave::crossings $t $v $upper rise]
    } else {
        set starts [wave::crossings $t $v $upper fall]
        set ends [wave::crossings $t $v $lower fall]
    }
    set worst -1.0
    foreach start $starts {
        if {$start < $t0 || $start > $t1} {
            continue
        }
        set stop $start
        foreach stop $ends {
            if {$stop > $start} {
                break
            }
        }
        if {$stop <= $start || $stop > $t1} {
            continue
        }
        set worst [expr {max($worst, $stop - $start)}]
    }
    if {$worst < 0} {
        error "divider::edge_time: no complete $edge edge between $t0 and $t1"
    }
    return $worst
}

# Bad periods of the three logic clock dividers in a logic_clocks run
# clk halves ref on vdd; cnt_clk (with keepers) and plain_q (without) halve fb on vdd_clk.
proc divider::logic_clock_errors {waves vdd supply_clk t0 t1} {
    foreach name {time v(ref) v(clk) v(fb) v(cnt_clk) v(plain_q)} {
        if {![dict exists $waves $name]} {
            error "divider::logic_clock_errors: the run has no $name"
        }
    }
    set t [dict get $waves time]
    set result [dict create static [bad_periods $t [dict get $waves v(ref)] [expr {$vdd / 2}] \
        [dict get $waves v(clk)] [expr {$vdd / 2}] 2 $t0 $t1]]
    foreach {key output} {keeper v(cnt_clk) plain v(plain_q)} {
        dict set result $key [bad_periods $t [dict get $waves v(fb)] [expr {$supply_clk / 2}] \
            [dict get $waves $output] [expr {$supply_clk / 2}] 2 $t0 $t1]
    }
    return $result
}

# Run the logic clock deck for a number of input cycles after the first two, and count its bad periods
proc divider::logic_clock_run {dir deck header netlist vdd supply_clk period cycles} {
    set path [prepare $dir $deck $header $netlist [dict create vdd $vdd supply_clk $supply_clk period $period \
        tstop [expr {(2 + $cycles) * $period + 1e-9}]]]
    run_in $dir $path
    set waves [wave::read [file join $dir logic_clocks.txt]]
    return [logic_clock_errors $waves $vdd $supply_clk [expr {2 * $period}] [lindex [dict get $waves time] end]]
}

# Levels and slowest 20 to 80% edge of a buffer's outputs between t0 and t1
# An output that does not pass 20% and 80% of the supply clears swings and
# adds no edge. The levels are the highest low and the lowest high.
proc divider::buffer_outputs {t outputs supply t0 t1} {
    if {![string is double -strict $supply] || $supply <= 0} {
        error "divider::buffer_outputs: bad supply '$supply'"
    }
    set worst 0.0
    set lowest_high Inf
    set highest_low -Inf
    set swings 1
    foreach v $outputs {
        if {[llength $v] != [llength $t]} {
            error "divider::buffer_outputs: an output and the time differ in length"
        }
        lassign [wave::extremes $t $v $t0 $t1] low high
        set lowest_high [expr {min($lowest_high, $high)}]
        set highest_low [expr {max($highest_low, $low)}]
        if {$high < 0.8 * $supply || $low > 0.2 * $supply} {
            set swings 0
            continue
        }
        set worst [expr {max($worst, [edge_time $t $v rise $t0 $t1], [edge_time $t $v fall $t0 $t1])}]
    }
    return [dict create swings $swings low_v $highest_low high_v $lowest_high edge_s $worst]
}

# Fundamental phasor of v at frequency over whole cycles from t0, as {real imaginary}
proc divider::phasor {t v frequency t0 t1} {
    if {[llength $t] != [llength $v]} {
        error "divider::phasor: time and value differ in length"
    }
    set cycles [expr {int(floor(($t1 - $t0) * $frequency + 1e-9))}]
    if {$cycles < 1} {
        error "divider::phasor: window $t0 to $t1 holds no whole cycle"
    }
    set t1 [expr {$t0 + $cycles / double($frequency)}]
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "divider::phasor: window $t0 to $t1 lies outside the data"
    }

    # Integrate v times cosine and sine, trapezoidal, with interpolated ends
    set omega [expr {2 * acos(-1) * $frequency}]
    set times [list $t0]
    set values [list [wave::at $t $v $t0]]
    foreach time $t value $v {
        if {$time > $t0 && $time < $t1} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $t1
    lappend values [wave::at $t $v $t1]
    set real 0.0
    set imaginary 0.0
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set step [expr {$time - $previous_t}]
        set real [expr {$real + 0.5 * $step * ($value * cos($omega * $time) + $previous_v * cos($omega * $previous_t))}]
        set imaginary [expr {$imaginary - 0.5 * $step * ($value * sin($omega * $time) + $previous_v * sin($omega * $previous_t))}]
        set previous_t $time
        set previous_v $value
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$real * $scale}] [expr {$imaginary * $scale}]]
}

# Capacitance that a node shows at frequency, from its voltage and the current into it
proc divider::input_capacitance {t v i frequency t0 t1} {
    lassign [phasor $t $v $frequency $t0 $t1] v_real v_imaginary
    lassign [phasor $t $i $frequency $t0 $t1] i_real i_imaginary
    set magnitude [expr {$v_real * $v_real + $v_imaginary * $v_imaginary}]
    if {sqrt($magnitude) < 1e-6} {
        error "divider::input_capacitance: the node does not move at $frequency Hz"
    }

    # Take the admittance's imaginary part, I over V, divided by omega
    set susceptance [expr {($i_imaginary * $v_real - $i_real * $v_imaginary) / $magnitude}]
    return [expr {$susceptance / (2 * acos(-1) * $frequency)}]
}

# Write a corner header for hand runs outside the sign-off, from the PDK's combined models
# The resistors and capacitors follow the process (high at ss, low at ff)
# unless passives names their own level, as the crossings do.
proc divider::corner_header {path process temp vdd {passives ""}} {
    set levels [dict create tt {nom nom typical typical} ss {high high high high} ff {low low low low}]
    if {![dict exists $levels $process]} {
        error "divider::corner_header: no process corner '$process'"
    }
    if {$passives ni {"" low high}} {
        error "divider::corner_header: passives must be low or high, not '$passives'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "divider::corner_header: PDK_ROOT is not set"
    }
    lassign [dict get $levels $process] res cap rescap_res rescap_cap
    if {$passives ne ""} {
        lassign [list $passives $passives $passives $passives] res cap rescap_res rescap_cap
    }
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text "* $process, $temp C, $vdd V"
    if {$passives ne ""} {
        append text ", resistors and capacitors $passives"
    }
    append text "\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap_res}__cap_${rescap_cap}.spice rescap/res_${rescap_res}__cap_${rescap_cap}__lin.spice] {
        set included [file join $base $file]
        if {![file exists $included]} {
            error "divider::corner_header: $included is missing"
        }
        append text ".include $included\n"
    }
    append text ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Copy a deck, setting the value of each named .param line
# Every name must match exactly one .param line, so a renamed parameter fails.
proc divider::set_params {text values} {
    set lines {}
    set seen [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $values $name]} {
            if {[dict exists $seen $name]} {
                error "divider::set_params: .param $name appears twice"
            }
            dict set seen $name 1
            set line ".param $name=[dict get $values $name]"
        }
        lappend lines $line
    }
    foreach name [dict keys $values] {
        if {![dict exists $seen $name]} {
            error "divider::set_params: the deck has no .param $name"
        }
    }
    return [join $lines \n]
}

# Fill a run folder with a deck, its header, netlist and kit cells
proc divider::prepare {dir deck header netlist values} {
    foreach source [list $deck $header $netlist] {
        if {![file exists $source]} {
            error "divider::prepare: $source is missing"
        }
    }
    file mkdir $dir
    foreach {name source} [list header.spice $header netlist.spice $netlist] {
        set target [file join $dir $name]
        file delete $target
        file copy $source $target
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open [file join $dir cells_hd.spice] w]
    puts $handle ".include $cells"
    close $handle
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set path [file join $dir [file tail $deck]]
    set handle [open $path w]
    puts -nonewline $handle [set_params $text $values]
    close $handle
    return $path
}

# Netlist of some cells, one file, for hand runs outside the sign-off
proc divider::cell_netlist {path root cells} {
    set text ""
    foreach cell $cells {
        set handle [open [file join $root cells $cell.spice] r]
        append text [read $handle] \n
        close $handle
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run a deck in its own folder and check its log
proc divider::run_in {dir deck} {
    set here [pwd]
    cd $dir
    set status [catch {wave::run [file tail $deck]} message]
    cd $here
    if {$status} {
        error $message
    }
    return [file join $dir [file rootname [file tail $deck]].log]
}
