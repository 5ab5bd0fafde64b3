# Loop bench

set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib loop.tcl]
source [file join $root lib osc.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "loop bench: $name is not set"
        exit 2
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# Take this bench's place in the slot queue from its time limit and planned minutes
# The plans follow the stage times in the clean-clone CI run of d049565, with
# every slot busy: fit 1, SAR 3, pre-run 4.5 at ff and 6 at tt and ss, the
# ten-cycle runs side by side 13 at tt and ss and 19.5 at ff, and the settling
# run beside them 10.
set plan_fit 1.0
set plan_sar 3.0
set plan_prerun [expr {$corner eq "ff" ? 4.5 : 6.0}]
set plan_ten_cycle [expr {$corner eq "ff" ? 19.5 : 13.0}]
set plan_settle 10.0
wave::set_deadline [file join $root signoff benco.toml] loop \
    [expr {$plan_fit + $plan_sar + $plan_prerun + $plan_ten_cycle}]

# Model procs for the phase step
set model_bench_no_main 1
source [file join $root benches model.tcl]

# Run the SAR's three trial codes of a round side by side
set osc::width 3

# Loop constants
set f_target 4.0e9
set f_ref 125e6
set t_ref [expr {1.0 / $f_ref}]
set divide 32

# Settling run limits
# The run is checked every 0.25 us from 1.25 us and ends once the error has
# stayed within 5 ps for 1 us, or at 11 us.
set settle_tolerance 5e-12
set settle_hold 1e-6
set settle_first 1.25e-6
set settle_step 0.25e-6
set settle_limit 11e-6

# Phase step of the settling run, the model's own
# The feedback edge lags the reference's 50% point by this much at the start.
set phase_step 500e-12

# Ten-cycle runs
# The pre-run brings the oscillator and both regulators to steady state
# from a tank kick, with the pump disabled. By 60 ns the tank amplitude and
# vdd_osc have settled, and vdd_clk rises by less than 1 mV/ns as ldo B
# recovers from the buffer's start. Snapshots are written every 0.5 ns from
# the anchor, over a reference period on either side of the pre-run's
# reference shift.
set anchor 58e-9
set snapshot_step 0.5e-9
# The pre-run warms up at 10 ps steps to 48 ns, where the reference has been
# low for 5 ns, and goes on at 5 ps from that state. The first 50 ns took 131 s
# at 10 ps against 226 s at 5 ps at ss, and the ten-cycle runs' 5 ps steps set
# the tank's frequency for the 10 ns the pre-run keeps before its snapshots.
set warm_end 48e-9
set warm_step 10e-12
# The decks' tolerances, the pre-run's shunt and the device bypass are set
# and explained in benches/loop_warm.sp, loop_prerun.sp, loop_ten_cycle.sp
# and loop_settle.sp.
set sample_width 1e-9

# Print progress with the minutes since the bench started
set bench_start [clock seconds]
proc say {text} {
    puts "loop bench: [format %.1f [expr {([clock seconds] - $::bench_start) / 60.0}]] min: $text"
    flush stdout
}

# Settling run, from benches/loop_settle.sp
# The fitted values go into the deck's text as they were computed here,
# because ngspice rounds a brace value to 16 digits.
proc settling_deck {fit} {
    global dir header netlist t_ref divide f_target f_ref phase_step
    global settle_tolerance settle_hold settle_first settle_step settle_limit
    set v_lock [dict get $fit v_lock]
    set fb_delay [expr {$phase_step + 50e-12}]
    set params [dict create \
        loop_f0 [expr {$f_target + [dict get $fit kvco] * (0.9 - $v_lock)}] \
        loop_kvco [dict get $fit kvco] \
        loop_divide $divide \
        loop_phi0 [expr {-2 * acos(-1) * $fb_delay / $t_ref}] \
        loop_t_high [expr {$t_ref / 2 - 100e-12}] \
        loop_t_ref $t_ref \
        loop_v_start $v_lock \
        loop_first $settle_first \
        loop_limit $settle_limit \
        loop_step $settle_step \
        loop_hold $settle_hold \
        loop_spread [expr {2 * acos(-1) * $f_ref * $settle_tolerance}]]
    return [bench::place_deck loop_settle.sp [file join $dir settle.sp] \
        [dict create header.spice $header netlist.spice $netlist] $params [dict keys $params]]
}

# Measure the settling run and keep its cycle-by-cycle error
proc settling_result {} {
    global dir vdd settle_tolerance settle_hold
    set data [wave::read [file join $dir settle.txt]]
    set t [dict get $data time]
    set ref_edges [wave::crossings $t [dict get $data v(ref)] [expr {$vdd / 2}] rise]
    set fb_edges [wave::crossings $t [dict get $data v(fb)] 0.8 rise]
    set pairs [loop::edge_errors $ref_edges $fb_edges]
    loop::write_pairs [file join $dir settle_errors.txt] $pairs
    set result [dict create pairs $pairs length [lindex $t end] \
        first [lindex $pairs 1] last [lindex $pairs end] vctrl [lindex [dict get $data v(vctrl)] end]]
    say "settling run ended at [format %.2f [expr {[lindex $t end] * 1e6}]] us after [expr {[llength $pairs] / 2}] cycles, first error [format %.1f [expr {[lindex $pairs 1] * 1e12}]] ps, last [format %.1f [expr {[lindex $pairs end] * 1e12}]] ps"
    if {[catch {loop::settle_time $pairs $settle_tolerance $settle_hold [lindex $pairs 0]} settled]} {
        if {![string match "*has not stayed*" $settled]} {
            error $settled
        }
        say "no settling time: $settled"
    } else {
        lassign $settled settle final
        dict set result settle $settle
        dict set result final $final
    }
    return $result
}

# Move the fit to the tail code that the SAR reaches with the transistor detector
# The SAR's trials step at 8 ps and run the tank slow against the fit's 5 ps
# steps, so one more fit-length run at the calibrated code gives the lock voltage.
proc calibrate {fit} {
    global dir header netlist f_target
    set point [dict create coarse [dict get $fit coarse] fine [dict get $fit fine] \
        vctrl [dict get $fit v_lock] step 8e-12]
    set calibration [osc::calibrated_code [file join $dir calibration] $header $netlist $point]
    set code [dict get $calibration code]
    foreach trial [dict get $calibration trials] {
        lassign $trial trial_code tripped
        say "SAR trial at tail code $trial_code: amp_hi [expr {$tripped ? "high" : "low"}]"
    }
    if {[dict get $calibration cal_fail]} {
        say "the SAR set cal_fail and leaves the default tail code $code"
    }
    if {$code == [dict get $fit tail]} {
        return [dict merge $fit [dict create calibration $calibration]]
    }
    set result [osc::run_point [file join $dir fit_tail_$code] $header $netlist \
        [dict get $fit coarse] [dict get $fit fine] $code [dict get $fit v_lock]]
    set v_lock [expr {[dict get $fit v_lock] + ($f_target - [dict get $result freq_hz]) / [dict get $fit kvco]}]
    if {$v_lock < 0.35 || $v_lock > 1.45} {
        error "tail code $code needs vctrl [format %.3f $v_lock] V on coarse [dict get $fit coarse]"
    }
    return [dict merge $fit [dict create tail $code v_lock $v_lock calibration $calibration]]
}

# Transistor deck of the pre-run or a ten-cycle run, from a deck in benches/
# The deck includes benches/loop_top.inc, the top level with its loads and
# code buffers, and sets the band, fine and bias codes and cp_en as 1 or 0.
# parts maps an include name of the deck (reference.spice, start.spice) to the
# text that this run writes for it beside the deck. Every other value goes
# into the deck's text as it was computed here, because ngspice rounds a
# brace value to 16 digits.
# These decks keep the default solver. Under the sign-off's ngspice settings
# KLU stopped the run in lock at ss at its first step, on a varactor's cosh.
proc transistor_deck {template name fit cp_en params parts} {
    global dir header netlist
    set codes [dict create code_cp_en $cp_en]
    foreach {prefix bits value} [list c 4 [dict get $fit coarse] f 3 [dict get $fit fine] b 6 [dict get $fit tail]] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set codes code_$prefix$bit [expr {($value >> $bit) & 1}]
        }
    }
    set files [dict create header.spice $header netlist.spice $netlist]
    dict for {part text} $parts {
        dict set files $part [bench::write_file [file join $dir ${name}_$part] "$text\n"]
    }
    return [bench::place_deck $template [file join $dir $name.sp] $files \
        [dict merge $codes $params] [dict keys $params]]
}

# Inductors of the coil and choke, with their series resistance and tap
set inductors {
    xtop.xcoil.lhalf_p xtop.tank_p xtop.xcoil.mid_p 2.15 0
    xtop.xcoil.lhalf_n xtop.tank_n xtop.xcoil.mid_n 2.15 0
    xtop.xchoke.lhalf_p xtop.drv_p xtop.xchoke.mid_p 10 xtop.vdd_osc
    xtop.xchoke.lhalf_n xtop.drv_n xtop.xchoke.mid_n 10 xtop.vdd_osc
}

# Pre-run from a tank kick to steady state, with snapshots
# The reference pulses are 1 ns wide here, and a snapshot is quiet where the
# reference is low and both detector flops are reset. Which flop a feedback
# edge leaves set until the next reference edge depends on the start, so the
# reference shifts by half a period after the first stretch of snapshots, and
# either the stretch before or the one after holds a quiet snapshot.
# The pre-run takes reltol 1e-3 and, after its warm-up, the ten-cycle runs'
# 5 ps steps. Trapezoidal steps of 10 ps at reltol 1e-3 ran the tank 0.4% slow
# against the 5 ps steps of the ten-cycle runs, so feedback edges read from a
# pre-run at 10 ps drifted from those of the runs.
# Times from here on count from the end of the warm-up.
proc prerun {fit} {
    global dir t_ref anchor snapshot_step snapshot_count warm_end warm_step
    set v_lock [dict get $fit v_lock]
    set end_guess [expr {$anchor + 3 * $t_ref}]
    lassign [loop::prerun_edges 2.05e-9 $t_ref [expr {$anchor + $t_ref}] $end_guess] edges extra
    set last [expr {$extra + $t_ref + 1e-9}]
    set snapshot_count [expr {int(ceil(($last - $anchor) / $snapshot_step)) + 1}]
    set stop [expr {$anchor + ($snapshot_count - 1) * $snapshot_step + 1.5e-9}]

    # Warm up from the kick
    set deck [transistor_deck loop_warm.sp prerun_warm $fit 0 \
        [dict create loop_v_start $v_lock loop_step $warm_step loop_end $warm_end] \
        [dict create reference.spice "vref_source ref_source 0 pwl([join [reference_points $edges 0]])"]]
    say "ten-cycle pre-run warming up to [format %.1f [expr {$warm_end * 1e9}]] ns at [format %.0f [expr {$warm_step * 1e12}]] ps steps"
    wave::run $deck
    set warm [loop::read_snapshot [file join $dir warm.ic]]
    set warm_data [wave::read [file join $dir warm.txt]]
    if {abs([dict get $warm time] - $warm_end) > $warm_step} {
        error "the warm-up ended at [dict get $warm time] s, not at $warm_end s"
    }
    set start [continue_lines [dict get $warm nodes] $warm_data [lindex [dict get $warm_data time] end]]

    # Go on at 5 ps with snapshots
    # The snapshots' files and the pauses between them, at the times computed here
    set snapshots {}
    for {set k 0} {$k < $snapshot_count} {incr k} {
        lappend snapshots "wrnodev [file join $dir snapshot_$k.ic]" "delete all"
        if {$k + 1 < $snapshot_count} {
            lappend snapshots "stop when time > [expr {$anchor - $warm_end + ($k + 1) * $snapshot_step}]"
        }
        lappend snapshots resume
    }
    set deck [transistor_deck loop_prerun.sp prerun $fit 0 \
        [dict create loop_first [expr {$anchor - $warm_end}] loop_stop [expr {$stop - $warm_end}]] \
        [dict create reference.spice "vref_source ref_source 0 pwl([join [reference_points $edges $warm_end]])" \
            start.spice $start snapshots.spice [join $snapshots \n]]]
    say "ten-cycle pre-run going on at 5 ps steps, $snapshot_count snapshots from [format %.1f [expr {$anchor * 1e9}]] ns, reference shifted at [format %.2f [expr {$extra * 1e9}]] ns"
    wave::run $deck
    return [wave::read [file join $dir prerun.txt]]
}

# Pre-run reference points: 1 ns pulses on the edges, time counted from origin
proc reference_points {edges origin} {
    global vdd
    set points {0 0}
    foreach edge $edges {
        foreach {time level} [list [expr {$edge - 50e-12}] 0 [expr {$edge + 50e-12}] $vdd \
                [expr {$edge + 0.95e-9}] $vdd [expr {$edge + 1.05e-9}] 0] {
            set time [expr {$time - $origin}]
            if {$time > 0} {
                lappend points [format %.6g $time] $level
            }
        }
    }
    return $points
}

# Start lines that carry a run on from a snapshot
# Nodes that a source drives, the reference and the inductors' inner nodes
# are left to the operating point. The operating point makes every inductor a
# short, so a source into each inductor's inner node makes up its current to
# the earlier run's, and falls to zero over the first picosecond. ngspice sets
# inductor currents only with uic, and uic starts the kit's MOSFETs far from
# their node voltages.
proc continue_lines {nodes data time {overrides {}}} {
    global inductors
    set skip {vdd vdd_a vdd_b ref ref_source set_* xtop.xcoil.mid_* xtop.xchoke.mid_* *_int1}
    set lines [list [loop::ic_lines $nodes $skip $overrides]]
    foreach {inductor end inner r tap} $inductors {
        set v_tap [expr {$tap eq "0" ? 0.0 : [dict get $nodes $tap]}]
        set i_wanted [wave::at [dict get $data time] [dict get $data i(l.$inductor)] $time]
        set i_source [loop::inductor_start_current [dict get $nodes $end] $v_tap $r $i_wanted]
        lappend lines "istart_[string map {. _} $inductor] 0 $inner pwl(0 $i_source 1p 0)"
    }
    return [join $lines \n]
}

# Report how far the pre-run still moved over its last feedback period
proc steady_report {data} {
    global anchor snapshot_step snapshot_count warm_end
    set t [dict get $data time]
    set t0 [expr {$anchor - $warm_end}]
    set t1 [expr {$t0 + ($snapshot_count - 1) * $snapshot_step}]
    set report {}
    foreach {label name scale unit} {vctrl v(xtop.vctrl) 1e3 mV vdd_clk v(xtop.vdd_clk) 1e3 mV vdd_osc v(xtop.vdd_osc) 1e3 mV} {
        set v [dict get $data $name]
        set early [wave::mean $t $v $t0 [expr {$t0 + 2e-9}]]
        set late [wave::mean $t $v [expr {$t1 - 2e-9}] $t1]
        lappend report "$label [format %+.2f [expr {($late - $early) * $scale}]] $unit"
    }
    set difference {}
    foreach p [dict get $data v(xtop.tank_p)] n [dict get $data v(xtop.tank_n)] {
        lappend difference [expr {$p - $n}]
    }
    lassign [wave::extremes $t $difference $t0 [expr {$t0 + 2e-9}]] low_early high_early
    lassign [wave::extremes $t $difference [expr {$t1 - 2e-9}] $t1] low_late high_late
    lappend report "tank amplitude [format %.3f [expr {($high_late - $low_late) / 2}]] V, [format %+.2f [expr {100 * (($high_late - $low_late) / ($high_early - $low_early) - 1)}]] %"
    say "pre-run over its last [format %.1f [expr {($t1 - $t0) * 1e9}]] ns: [join $report {, }]"
    # A tank that has stopped, or never started, gives no start for the ten-cycle runs
    # The pre-run's tank swings 1.3 to 1.8 V differential at the calibrated codes.
    if {($high_late - $low_late) / 2 < 0.5} {
        error "the pre-run's tank swings only [format %.3f [expr {($high_late - $low_late) / 2}]] V at its end"
    }
}

# Pick the snapshot and write the start of the ten-cycle runs
# cp_en is set high, so the pump runs from the start.
proc start_state {data} {
    global dir vdd snapshot_count
    set t [dict get $data time]
    set ref_edges [wave::crossings $t [dict get $data v(ref)] [expr {$vdd / 2}] rise]
    set fb_edges [wave::crossings $t [dict get $data v(xtop.fb)] 0.8 rise]
    set times {}
    set busy {}
    set snapshots {}
    for {set k 0} {$k < $snapshot_count} {incr k} {
        set snapshot [loop::read_snapshot [file join $dir snapshot_$k.ic]]
        set time [dict get $snapshot time]
        lappend snapshots $snapshot
        lappend times $time
        set vclk [wave::at $t [dict get $data v(xtop.vdd_clk)] $time]
        lappend busy [expr {[wave::at $t [dict get $data v(ref)] $time] > 0.1 * $vdd
            || [wave::at $t [dict get $data v(xtop.xpump.xpfd.qup)] $time] > 0.1 * $vclk
            || [wave::at $t [dict get $data v(xtop.xpump.xpfd.qdn)] $time] > 0.1 * $vclk}]
    }
    # Leave room for the early run's first reference edge and its first 1 ns sample before it
    lassign [loop::pick_snapshot $times $busy $ref_edges $fb_edges 1.2e-9 2.0e-9] index t_start fb_next
    say "starting from the snapshot at [format %.3f [expr {$t_start * 1e9}]] ns, next feedback edge [format %.3f [expr {($fb_next - $t_start) * 1e9}]] ns later"

    set nodes [dict get [lindex $snapshots $index] nodes]
    set lines [continue_lines $nodes $data $t_start [dict create cp_en $vdd xtop.xpump.xcp.enb 0]]
    return [dict create ic $lines fb_next [expr {$fb_next - $t_start}]]
}

# Ten-cycle runs on transistors from the pre-run's steady state
# The reference's first edge comes 200 ps before or after the next feedback
# edge, or on it for the run in lock, which is the baseline of the other two.
proc ten_cycle_runs {fit model_fit start} {
    global dir t_ref
    set fb_next [dict get $start fb_next]

    set jobs {}
    foreach {name offset} {lock 0 before -200e-12 after 200e-12} {
        set first_ref [expr {$fb_next + $offset}]
        set params [dict create loop_t_first [expr {$first_ref - 50e-12}] loop_t_high [expr {$t_ref / 2 - 100e-12}] \
            loop_t_ref $t_ref loop_t_end [expr {$first_ref + 10.3 * $t_ref}]]
        lappend jobs [wave::start [transistor_deck loop_ten_cycle.sp $name $fit 1 $params \
            [dict create start.spice [dict get $start ic]]]]
        say "ten-cycle run $name started"
    }
    foreach job $jobs {
        wave::finish $job
    }
    return [ten_cycle_measure $model_fit]
}

# Measure the three ten-cycle runs
# The predicted change takes the pump currents and filter of this corner's
# model, the UP current for a late feedback edge and the DN current for an
# early one.
proc ten_cycle_measure {model_fit} {
    global dir vdd divide sample_width
    set icp [list [dict get $model_fit i_up] [dict get $model_fit i_dn]]
    set r_filter [dict get $model_fit r]
    set c1 [dict get $model_fit c1]
    set c2 [dict get $model_fit c2]
    set results {}
    foreach name {lock before after} {
        set data [wave::read [file join $dir $name.txt]]
        set t [dict get $data time]

        # Pair every reference edge with its feedback edge
        set ref_edges [lrange [wave::crossings $t [dict get $data v(ref)] [expr {$vdd / 2}] rise] 0 10]
        if {[llength $ref_edges] < 11} {
            error "run $name has only [llength $ref_edges] reference edges"
        }
        set fb_all [wave::crossings $t [dict get $data v(xtop.fb)] 0.8 rise]
        set pairs [loop::edge_errors [lrange $ref_edges 0 9] $fb_all]
        if {[llength $pairs] != 20} {
            error "run $name paired only [expr {[llength $pairs] / 2}] of 10 cycles"
        }

        # Average the control voltage over 1 ns, 0.5 ns ahead of every reference edge
        # vctrl carries about 36 mV peak to peak at twice the oscillator
        # frequency from the varactors, so a single point reads up to 18 mV
        # off. Four oscillator cycles cancel it.
        set samples {}
        foreach edge $ref_edges {
            lappend samples [expr {$edge - 1e-9}]
        }
        set vctrl [dict get $data v(xtop.vctrl)]
        set moved [expr {[loop::sample $t $vctrl [lindex $samples end] $sample_width] - [loop::sample $t $vctrl [lindex $samples 0] $sample_width]}]
        set errors_ps {}
        foreach {time error} $pairs {
            lappend errors_ps [format %.1f [expr {$error * 1e12}]]
        }
        say "run $name errors in ps: $errors_ps"
        say "run $name control voltage moved [format %.2f [expr {$moved * 1e3}]] mV"

        # Count output cycles between feedback edges at both loaded outputs
        set fb_window {}
        foreach time $fb_all {
            if {$time >= [lindex $pairs 0] - 4e-9 && $time <= [lindex $ref_edges end] + 4e-9} {
                lappend fb_window $time
            }
        }
        set vclk [wave::mean $t [dict get $data v(xtop.vdd_clk)] [lindex $ref_edges 0] [lindex $ref_edges end]]
        lassign [loop::count_errors $t [list [dict get $data v(clk_p)] [dict get $data v(clk_n)]] $fb_window $divide [expr {0.2 * $vclk}] [expr {0.8 * $vclk}]] count_errors counts
        say "run $name output cycles per feedback period: $counts"

        # Average the supply currents over the measured cycles
        set currents {}
        foreach source {vsupply vsupply_a vsupply_b} {
            lappend currents [expr {-[wave::mean $t [dict get $data i($source)] [lindex $ref_edges 0] [lindex $ref_edges end]]}]
        }
        dict set results $name [dict create t $t vctrl $vctrl samples $samples pairs $pairs \
            count_errors $count_errors currents $currents moved $moved]
    }

    # Correct each run against the run in lock
    # Both the measured and the predicted change are taken relative to the
    # run in lock, so drift and the pump's static error cancel.
    set lock [dict get $results lock]
    foreach name {before after} {
        set run [dict get $results $name]
        set samples [dict get $run samples]
        set measured [loop::relative_changes [dict get $run t] [dict get $run vctrl] [dict get $lock t] [dict get $lock vctrl] $samples $sample_width]
        set predicted {}
        set run_errors [history [dict get $run pairs] $samples]
        set lock_errors [history [dict get $lock pairs] $samples]
        set run_start [lindex [loop::predict_vctrl $run_errors $icp $r_filter $c1 $c2 [lrange $samples 0 0]] 0]
        set lock_start [lindex [loop::predict_vctrl $lock_errors $icp $r_filter $c1 $c2 [lrange $samples 0 0]] 0]
        foreach run_value [loop::predict_vctrl $run_errors $icp $r_filter $c1 $c2 [lrange $samples 1 end]] \
                lock_value [loop::predict_vctrl $lock_errors $icp $r_filter $c1 $c2 [lrange $samples 1 end]] {
            lappend predicted [expr {($run_value - $run_start) - ($lock_value - $lock_start)}]
        }
        dict set results $name ratio [loop::correction_ratio $measured $predicted]
        dict set results $name measured_mv [expr {[lindex $measured end] * 1e3}]
        dict set results $name predicted_mv [expr {[lindex $predicted end] * 1e3}]
        say "run $name against the run in lock: vctrl moved [format %.2f [expr {[lindex $measured end] * 1e3}]] mV, predicted [format %.2f [expr {[lindex $predicted end] * 1e3}]] mV"
    }
    return $results
}

# Errors of the pairs whose reference edge lies before the last sample
proc history {pairs samples} {
    set kept {}
    foreach {time error} $pairs {
        if {$time < [lindex $samples end]} {
            lappend kept $time $error
        }
    }
    return $kept
}

# Run the stages
# The oscillator fit feeds every other stage. After it, each stage prints its
# figures as soon as it has them, and a stage that fails leaves the others'
# figures standing before the bench exits with an error.
if {[info exists loop_bench_no_main]} {
    return
}
file mkdir $dir
if {[catch {
    set fit [osc::fit [file join $dir fit] $header $netlist $f_target]
} message]} {
    puts stderr "loop bench failed: $message"
    exit 1
}
say "coarse [dict get $fit coarse], 4.0 GHz at vctrl [format %.3f [dict get $fit v_lock]] V, tail code [dict get $fit tail]"
wave::figure kvco_mhz_v [expr {[dict get $fit kvco] / 1e6}]
wave::figure vctrl_lock_v [dict get $fit v_lock]
set failures {}

# Start the settling run beside the model and transistor runs
# It is off the path to the ten-cycle runs, so it queues by its own length.
wave::plan $plan_settle
set settle_job [wave::start [settling_deck $fit]]
wave::plan [expr {$plan_sar + $plan_prerun + $plan_ten_cycle}]
say "settling run started"

# Model of this corner, and its response to the settling run's step
if {[catch {
    set model_fit [step_fit $fit]
    foreach {name key scale} {icp_up_ua i_up 1e6 icp_dn_ua i_dn 1e6 r_filter_kohm r 1e-3 c1_pf c1 1e12 c2_pf c2 1e12} {
        wave::figure $name [expr {[dict get $model_fit $key] * $scale}]
    }
    set model_step [step_response $model_fit $phase_step]
    say "model step response computed"
} message]} {
    lappend failures "model: $message"
}

# Take the calibrated tail code for the transistor runs
say "amplitude SAR on transistors"
if {[catch {calibrate $fit} calibrated]} {
    lappend failures "calibration: $calibrated"
} else {
    set fit $calibrated
    say "tail code [dict get $fit tail], 4.0 GHz at vctrl [format %.3f [dict get $fit v_lock]] V"
    wave::figure calibrated_code [dict get $fit tail] %d
    wave::figure vctrl_calibrated_v [dict get $fit v_lock]
}

# Ten-cycle runs
if {[catch {
    if {![info exists model_fit]} {
        error "no model fit to predict the correction from"
    }
    if {![dict exists $fit calibration]} {
        error "no calibrated tail code to run at"
    }
    wave::plan [expr {$plan_prerun + $plan_ten_cycle}]
    set data [prerun $fit]
    steady_report $data
    wave::plan $plan_ten_cycle
    set results [ten_cycle_runs $fit $model_fit [start_state $data]]
    set count_errors 0
    foreach name {lock before after} {
        incr count_errors [dict get $results $name count_errors]
    }
    wave::figure count_errors $count_errors
    foreach name {before after} {
        wave::figure correction_ratio [dict get $results $name ratio]
    }
    foreach name {before after} {
        wave::figure vctrl_${name}_mv [dict get $results $name measured_mv]
        wave::figure vctrl_${name}_predicted_mv [dict get $results $name predicted_mv]
    }
    wave::figure vctrl_lock_moved_mv [expr {[dict get $results lock moved] * 1e3}]
    lassign [dict get $results lock currents] i_core i_osc i_clk
    wave::figure i_vdd_ma [expr {$i_core * 1e3}]
    wave::figure i_ldo_a_ma [expr {$i_osc * 1e3}]
    wave::figure i_ldo_b_ma [expr {$i_clk * 1e3}]
    wave::figure power_mw [expr {($i_core + $i_osc + $i_clk) * $vdd * 1e3}]
} message]} {
    lappend failures "ten-cycle runs: $message"
}

# Settling figures
# An unsettled run leaves settle_us out, so that only its own row fails.
# The cycle-by-cycle error stays in settle_errors.txt.
if {[catch {
    wave::finish $settle_job
    set settled [settling_result]
    wave::figure settle_run_us [expr {[dict get $settled length] * 1e6}]
    wave::figure settle_first_ps [expr {[dict get $settled first] * 1e12}]
    wave::figure settle_last_ps [expr {[dict get $settled last] * 1e12}]
    wave::figure settle_vctrl_v [dict get $settled vctrl]
    if {[dict exists $settled settle]} {
        wave::figure settle_us [expr {[dict get $settled settle] * 1e6}]
        wave::figure settle_final_ps [expr {[dict get $settled final] * 1e12}]
    }
    if {[info exists model_step]} {
        lassign [loop::settle_time $model_step $settle_tolerance $settle_hold] model_settle
        wave::figure model_settle_us [expr {$model_settle * 1e6}]
        wave::figure agreement_pct [model::agreement_pct [dict get $settled pairs] $model_step]
    }
} message]} {
    lappend failures "settling run: $message"
}

if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "loop bench failed: $failure"
    }
    exit 1
}
say [format "finished, %.1f core-minutes of ngspice" [expr {[wave::child_seconds] / 60.0}]]
