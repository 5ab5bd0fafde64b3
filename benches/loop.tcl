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

set top [file join $root cells benco.spice]
set cells_hd [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set osdi [file join $root build osdi phase_osc.osdi]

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
set prerun_reltol 1e-3
# The pre-run warms up at 10 ps steps to 48 ns, where the reference has been
# low for 5 ns, and goes on at 5 ps from that state. The first 50 ns took 131 s
# at 10 ps against 226 s at 5 ps at ss, and the ten-cycle runs' 5 ps steps set
# the tank's frequency for the 10 ns the pre-run keeps before its snapshots.
set warm_end 48e-9
set warm_step 10e-12
# On the drawn core, ngspice stopped the pre-run at tt at its fourth reference
# edge, 26.0 ns, with "timestep too small" after cutting its step below
# 1e-23 s, both with the varactors as m=10 and as ten instances and with 40
# Newton iterations a step. A 1 TOhm shunt from every node to ground,
# a picoamp at a volt, carried the same deck through; it sits far below every
# current of the loop and only in the pre-run, whose end is the start of the
# ten-cycle runs (note "Pre-run stopped at a reference edge").
set prerun_rshunt 1e12
set ten_cycle_reltol 1e-4
# The settling run, the pre-run and the ten-cycle runs let ngspice bypass a
# device's evaluation where its terminal voltages moved by less than the
# tolerances since the last iteration. On the three ten-cycle decks of a loop
# bench run at tt it cut their time by 19%, and moved the feedback errors by at
# most 0.6 ps and the correction ratios from 0.9107 and 0.8691 to 0.9112 and
# 0.8706; on the settling deck it cut 17% and moved settle_us from 1.720 to
# 1.704 us (hand runs from that run's decks, note "Loop bench time").
set transistor_bypass bypass=1
set sample_width 1e-9

# Print progress with the minutes since the bench started
set bench_start [clock seconds]
proc say {text} {
    puts "loop bench: [format %.1f [expr {([clock seconds] - $::bench_start) / 60.0}]] min: $text"
    flush stdout
}

proc write_deck {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Drive a digital input through a kit buffer
proc code_line {name level} {
    return "vset_$name set_$name 0 $level\nxset_$name set_$name 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
}

# Settling run
# Detector, pump, filter, bias and regulator B stay on transistors; the
# oscillator and dividers are the phase-domain model fitted above. At the
# default reltol of 1e-3 the error wandered by 10 ps from cycle to cycle.
# Between chunks the control block reads the model's phase output, whose
# spread over the last microsecond bounds the spread of the edge errors.
# The reference edge starts at time zero, and the feedback edge follows the
# reference's 50% point by the model's step, as in the model's own step run.
# Loads follow the top level: the static divider on ref, the keeper divider
# and wire on fb, and on vctrl its wire and the varactor network seen through
# its coupling capacitors. vtail and vref drive only gates elsewhere.
proc settling_deck {fit} {
    global dir header netlist top cells_hd osdi vdd t_ref divide f_target f_ref phase_step
    global settle_tolerance settle_hold settle_first settle_step settle_limit transistor_bypass
    set v_lock [dict get $fit v_lock]
    set f0 [expr {$f_target + [dict get $fit kvco] * (0.9 - $v_lock)}]
    set spread_limit [expr {2 * acos(-1) * $f_ref * $settle_tolerance}]
    set fb_delay [expr {$phase_step + 50e-12}]
    return [write_deck [file join $dir settle.sp] "* Benco settling run
.include $header
.include $netlist
.include $top
.include $cells_hd
.options method=trap reltol=1e-4 $transistor_bypass

vsupply vdd 0 {vdd}
vsupply_b vdd_b 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 0 100p 100p [expr {$t_ref / 2 - 100e-12}] $t_ref)
rref_source ref_source ref 50

xpump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd 0 benco_pump
xldob vdd_b vdd_clk vref vdd 0 ldo ratio=2.0
nosc vctrl fb phase 0 phase_osc_model
.model phase_osc_model phase_osc f0=$f0 kvco=[dict get $fit kvco] vc0=0.9 n=$divide vhigh=1.6 cin=0 phi0=[expr {-2 * acos(-1) * $fb_delay / $t_ref}]
[code_line hold 0]
[code_line cp_en "{vdd}"]

* next stages
xdivref ref clk clkb vdd 0 div2_static
xdivfb fb cnt_clk cnt_clkb vdd_clk 0 div2_keeper
xvaractors vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
cwire_vctrl vctrl 0 10f
cwire_fb fb 0 8f
cwire_clk clk 0 6f
cwire_cnt cnt_clk 0 6f
cwire_clkb clkb 0 2f
cwire_cntb cnt_clkb 0 2f

.ic v(vctrl)=$v_lock v(xpump.xlpf.mid)=$v_lock v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0

[wave::control "
save ref fb phase vctrl xpump.xlpf.mid vdd_clk vref vmid vtail xpump.iref xpump.xcp.pbias xpump.xcp.rep xpump.xcp.dump xpump.xpfd.qup xpump.xpfd.qdn
let check = $settle_first
let last = $settle_limit
let spread_limit = $spread_limit
let done = 0
stop when time > $settle_first
tran 50p $settle_limit 0 100p
while done = 0
    let from = check - $settle_hold
    meas tran phase_low min v(phase) from=\$&from to=\$&check
    meas tran phase_high max v(phase) from=\$&from to=\$&check
    let spread = phase_high - phase_low
    echo settling check at \$&check s: phase spread \$&spread rad
    if spread < spread_limit
        let done = 1
    else
        if check >= last
            let done = 1
        else
            let check = check + $settle_step
            if check > last
                let check = last
            end
            delete all
            stop when time > \$&check
            resume
        end
    end
end
wrdata [file join $dir settle.txt] v(ref) v(fb) v(vctrl)
wrdata [file join $dir settle_nodes.txt] v(xpump.xlpf.mid) v(vdd_clk) v(vref) v(vmid) v(vtail) v(xpump.iref) v(xpump.xcp.pbias) v(xpump.xcp.rep) v(xpump.xcp.dump) v(xpump.xpfd.qup) v(xpump.xpfd.qdn)
" $osdi]
.end"]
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

# Transistor deck shared by the pre-run and the ten-cycle runs
# These decks keep the default solver. Under the sign-off's ngspice settings
# KLU stopped the run in lock at ss at its first step, on a varactor's cosh.
proc transistor_deck {name fit options ref_line cp_en_level extra control} {
    global dir header netlist top cells_hd
    set lines {}
    foreach {prefix bits value} [list c 4 [dict get $fit coarse] f 3 [dict get $fit fine] b 6 [dict get $fit tail]] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines [code_line $prefix$bit [expr {($value >> $bit) & 1 ? "{vdd}" : 0}]]
        }
    }
    return [write_deck [file join $dir $name.sp] "* Benco ten-cycle run $name
.include $header
.include $netlist
.include $top
.include $cells_hd
.options method=trap $options

vsupply vdd 0 {vdd}
vsupply_a vdd_a 0 {vdd}
vsupply_b vdd_b 0 {vdd}
$ref_line
rref_source ref_source ref 50

xtop ref clk_p clk_n clk cnt_clk rst_pin rst_n amp_hi pe c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 hold cp_en ldo_en vdd vdd_a vdd_b 0 benco
cload_p clk_p 0 250f
cload_n clk_n 0 250f
xload_rst_n rst_n 0 0 vdd vdd rst_n_ctrl sky130_fd_sc_hd__buf_2
xload_amp_hi amp_hi 0 0 vdd vdd amp_hi_ctrl sky130_fd_sc_hd__buf_2
[code_line rst_pin "{vdd}"]
[join $lines \n]
[code_line hold 0]
[code_line ldo_en "{vdd}"]
[code_line cp_en $cp_en_level]
$extra

$control
.end"]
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
    global dir t_ref anchor snapshot_step snapshot_count inductors warm_end warm_step
    set v_lock [dict get $fit v_lock]
    set end_guess [expr {$anchor + 3 * $t_ref}]
    lassign [loop::prerun_edges 2.05e-9 $t_ref [expr {$anchor + $t_ref}] $end_guess] edges extra
    set last [expr {$extra + $t_ref + 1e-9}]
    set snapshot_count [expr {int(ceil(($last - $anchor) / $snapshot_step)) + 1}]
    set stop [expr {$anchor + ($snapshot_count - 1) * $snapshot_step + 1.5e-9}]
    set currents {}
    foreach {inductor end inner r tap} $inductors {
        lappend currents "i(l.$inductor)"
    }
    set options "reltol=$::prerun_reltol rshunt=$::prerun_rshunt $::transistor_bypass"

    # Warm up from the kick
    set control [wave::control "
save [join $currents]
tran $warm_step $warm_end 0 $warm_step
wrnodev [file join $dir warm.ic]
wrdata [file join $dir warm.txt] [join $currents]
"]
    set deck [transistor_deck prerun_warm $fit $options \
        "vref_source ref_source 0 pwl([join [reference_points $edges 0]])" 0 \
        ".ic v(xtop.vctrl)=$v_lock v(xtop.xpump.xlpf.mid)=$v_lock v(xtop.tank_p)=0.1 v(xtop.tank_n)=-0.1" $control]
    say "ten-cycle pre-run warming up to [format %.1f [expr {$warm_end * 1e9}]] ns at [format %.0f [expr {$warm_step * 1e12}]] ps steps"
    wave::run $deck
    set warm [loop::read_snapshot [file join $dir warm.ic]]
    set warm_data [wave::read [file join $dir warm.txt]]
    if {abs([dict get $warm time] - $warm_end) > $warm_step} {
        error "the warm-up ended at [dict get $warm time] s, not at $warm_end s"
    }
    set start [continue_lines [dict get $warm nodes] $warm_data [lindex [dict get $warm_data time] end]]

    # Go on at 5 ps with snapshots
    set body {}
    lappend body "save v(ref) v(xtop.fb) v(xtop.xpump.xpfd.qup) v(xtop.xpump.xpfd.qdn) v(xtop.vctrl) v(xtop.vdd_clk) v(xtop.vdd_osc) v(xtop.tank_p) v(xtop.tank_n) [join $currents]"
    lappend body "stop when time > [expr {$anchor - $warm_end}]" "tran 5p [expr {$stop - $warm_end}] 0 5p"
    for {set k 0} {$k < $snapshot_count} {incr k} {
        lappend body "wrnodev [file join $dir snapshot_$k.ic]" "delete all"
        if {$k + 1 < $snapshot_count} {
            lappend body "stop when time > [expr {$anchor - $warm_end + ($k + 1) * $snapshot_step}]"
        }
        lappend body resume
    }
    lappend body "wrdata [file join $dir prerun.txt] v(ref) v(xtop.fb) v(xtop.xpump.xpfd.qup) v(xtop.xpump.xpfd.qdn) v(xtop.vctrl) v(xtop.vdd_clk) v(xtop.vdd_osc) v(xtop.tank_p) v(xtop.tank_n) [join $currents]"
    set deck [transistor_deck prerun $fit $options \
        "vref_source ref_source 0 pwl([join [reference_points $edges $warm_end]])" 0 \
        $start [wave::control [join $body \n]]]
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
    global dir vdd t_ref divide ten_cycle_reltol transistor_bypass
    set fb_next [dict get $start fb_next]

    set jobs {}
    set t_first [dict create]
    foreach {name offset} {lock 0 before -200e-12 after 200e-12} {
        set first_ref [expr {$fb_next + $offset}]
        dict set t_first $name $first_ref
        set t_end [expr {$first_ref + 10.3 * $t_ref}]
        set ref_line "vref_source ref_source 0 pulse(0 {vdd} [expr {$first_ref - 50e-12}] 100p 100p [expr {$t_ref / 2 - 100e-12}] $t_ref)"
        set control [wave::control "
save v(ref) v(xtop.fb) v(clk_p) v(clk_n) v(xtop.vctrl) v(xtop.vdd_clk) i(vsupply) i(vsupply_a) i(vsupply_b)
tran 5p $t_end 0 5p
wrdata [file join $dir $name.txt] v(ref) v(xtop.fb) v(clk_p) v(clk_n) v(xtop.vctrl) v(xtop.vdd_clk) i(vsupply) i(vsupply_a) i(vsupply_b)
"]
        lappend jobs [wave::start [transistor_deck $name $fit "reltol=$ten_cycle_reltol $transistor_bypass" $ref_line "{vdd}" [dict get $start ic] $control]]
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
