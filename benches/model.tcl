# Loop model bench

set started [clock seconds]
set root [pwd]
source [file join $root lib model.tcl]
source [file join $root lib osc.tcl]
source [file join $root lib noise.tcl]
source [file join $root lib ripple.tcl]

proc note {text} {
    puts "model bench: $text"
    flush stdout
}

# Print a stage's time and the bench's time so far
proc stage_done {name since} {
    global started
    set now [clock milliseconds]
    note [format "%s took %.0f s, %.1f minutes into the bench" $name [expr {($now - $since) / 1000.0}] \
        [expr {($now - 1000 * $started) / 60000.0}]]
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 2
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set noise_dir [file join $dir noise]

# Loop constants
set f_ref 125e6
set divide 32
set f_target [expr {$divide * $f_ref}]
set vdd_clk 1.6
set mid 0.9

# Band runs measure frequency from 1.0 ns, which reads within 3 MHz of the
# value from 1.5 ns at tt and saves a fifth of their time
set band_settle 1.0e-9

# Detector runs
# Each holds one tail code for 18 ns, which ldo A needs to recover from the
# oscillator's start. The small kick lets the amplitude rise to its steady
# value from below, because after the overshoot of a larger kick the detector
# holds amp_hi high for many nanoseconds. Two rounds of two codes leave the
# trip code within a bracket of about five codes, which the model splits in
# the middle.
set trip_stop 18e-9
set trip_kick 0.01
set trip_window 2e-9
set trip_rounds 2
set trip_per_round 2

# Delays are read once ldo B and ldo C carry their switching load
# The delay deck starts them with op-only sinks that stand in for the
# dividers' and buffer's mean current at each corner (hand runs of the deck
# at 9470d42, 30 to 40 ns), so vdd_clk starts near its loaded level instead
# of sagging by 0.19 V as the stages start.
set delay_window {12e-9 24e-9}
set switching_load [dict create \
    tt [dict create clk 6.8e-3 div 0.78e-3] \
    ss [dict create clk 6.1e-3 div 0.68e-3] \
    ff [dict create clk 7.0e-3 div 0.76e-3]]

# Lock is judged on the phase error staying within 100 ps of its final value
set lock_tolerance 100e-12
set lock_hold 1e-6

# Check that the compiled models are current
foreach {target sources} [list \
    [file join build osdi benco_osc.osdi] [list [file join models benco_osc.va]] \
    [file join build osdi benco_pump.osdi] [list [file join models benco_pump.va]] \
    [file join build cosim model_ctrl.vvp] [concat [list [file join benches model_ctrl.sv]] [glob -directory [file join $root rtl] *.sv]]] {
    set path [file join $root $target]
    if {![file exists $path]} {
        puts stderr "model bench: $target is missing; run make all"
        exit 2
    }
    foreach source $sources {
        if {[file mtime [file join $root $source]] > [file mtime $path]} {
            puts stderr "model bench: $target is older than $source; run make all"
            exit 2
        }
    }
}

# Copy one of the bench's decks into the run folder and start it
proc start_deck {name params} {
    return [wave::start [copy_deck $name $params]]
}

# Copy one of the bench's decks into the run folder and run it
proc run_deck {name params} {
    set deck [copy_deck $name $params]
    wave::run $deck
    return $deck
}

proc copy_deck {name params} {
    global root dir header netlist
    set deck [file join $dir $name.sp]
    set replacements [list \
        corner_header.spice $header \
        corner_netlist.spice $netlist \
        $name.txt [file join $dir $name.txt] \
        ${name}_op.txt [file join $dir ${name}_op.txt] \
        ${name}_ac.txt [file join $dir ${name}_ac.txt] \
        build/ [file join $root build]/]
    model::write_deck [file join $root benches $name.sp] $deck $params $replacements
    return $deck
}

# Run oscillator points split over several decks side by side
proc oscillator_parts {name points count} {
    global dir header netlist
    set size [expr {([llength $points] + $count - 1) / $count}]
    set jobs {}
    set files {}
    for {set index 0} {$index * $size < [llength $points]} {incr index} {
        set part [lrange $points [expr {$index * $size}] [expr {($index + 1) * $size - 1}]]
        set deck [file join $dir ${name}_$index.sp]
        lappend files {*}[osc::deck $deck $header $netlist $part]
        lappend jobs [wave::start $deck]
    }
    set failures {}
    foreach job $jobs {
        if {[catch {wave::finish $job} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    set results {}
    foreach file $files {
        lappend results [osc::measure $file]
    }
    return $results
}

# Band table at mid-range
proc measure_bands {} {
    global mid band_settle
    set points {}
    for {set code 0} {$code < 16} {incr code} {
        lappend points [dict create coarse $code fine $osc::default_fine tail $osc::default_tail vctrl $mid settle $band_settle]
    }
    set results [oscillator_parts model_bands $points 4]
    set table [model::band_table $results]
    set code 0
    foreach frequency $table {
        note "coarse [format %2d $code] runs at [format %.4f [expr {$frequency / 1e9}]] GHz"
        incr code
    }
    return [list $table $results]
}

# Kvco, fine step and fine code on the landing band
# The fine code is the one nearest the target at mid-range, which the
# controller's fine search leaves. Points 0.1 V either side of mid-range give
# a first lock voltage on that code, and Kvco is then read 50 mV either side
# of it, where the loop settles.
proc measure_landing {coarse} {
    global mid f_target
    set fine $osc::default_fine
    set tail $osc::default_tail
    set points [list \
        [dict create coarse $coarse fine $fine tail $tail vctrl [expr {$mid - 0.1}]] \
        [dict create coarse $coarse fine $fine tail $tail vctrl [expr {$mid + 0.1}]] \
        [dict create coarse $coarse fine 0 tail $tail vctrl $mid] \
        [dict create coarse $coarse fine 7 tail $tail vctrl $mid]]
    set results [oscillator_parts model_landing $points 2]
    foreach index {0 1 2 3} {
        if {![dict get [lindex $results $index] oscillates]} {
            error "the landing band does not oscillate at point $index"
        }
    }
    lassign [lmap result $results {dict get $result freq_hz}] f_below f_above f_fine0 f_fine7
    set fine_step [expr {($f_fine7 - $f_fine0) / 7.0}]
    set first [osc::lock_slope [expr {$mid - 0.1}] $f_below [expr {$mid + 0.1}] $f_above $f_target]
    set kvco_mid [dict get $first kvco]
    set f_default [expr {$f_below + 0.1 * $kvco_mid}]
    set code [osc::fine_code $f_default $fine_step $f_target]
    set v_first [expr {[dict get $first v_lock] - $fine_step * ($code - $fine) / $kvco_mid}]
    if {$v_first < 0.35 || $v_first > 1.45} {
        error "coarse code $coarse, fine code $code reaches [expr {$f_target / 1e9}] GHz only at vctrl [format %.3f $v_first] V"
    }
    note [format "fine code %d, first lock voltage %.3f V from vctrl 0.8 and 1.0 V (%.2f MHz/V)" $code $v_first [expr {$kvco_mid / 1e6}]]
    set lock [osc::lock_window [list landing_pair $coarse $code] $v_first $f_target]
    note [format "Kvco %.2f MHz/V from vctrl %.3f to %.3f V, lock at %.3f V" [expr {[dict get $lock kvco] / 1e6}] \
        [dict get $lock v_low] [dict get $lock v_high] [dict get $lock v_lock]]
    return [dict create kvco [dict get $lock kvco] v_lock [dict get $lock v_lock] fine_step $fine_step \
        fine $code kvco_mid $kvco_mid]
}

# Frequencies of the landing band at two control voltages, in one deck
proc landing_pair {coarse fine v_low v_high} {
    global landing_pairs
    incr landing_pairs
    set points {}
    foreach vctrl [list $v_low $v_high] {
        lappend points [dict create coarse $coarse fine $fine tail $osc::default_tail vctrl $vctrl]
    }
    set frequencies {}
    foreach result [oscillator_parts model_landing_lock$landing_pairs $points 2] vctrl [list $v_low $v_high] {
        if {![dict get $result oscillates]} {
            error "the landing band does not oscillate at vctrl [format %.3f $vctrl] V"
        }
        lappend frequencies [dict get $result freq_hz]
    }
    return $frequencies
}
set landing_pairs 0

# Start one round of detector runs on the landing band
# The calibration runs with hold on, so vctrl sits at mid-range. Each code
# runs in its own deck, and the decks run side by side.
proc start_trip_round {coarse codes} {
    global dir header netlist mid trip_stop trip_kick
    set jobs {}
    foreach code $codes {
        set point [dict create coarse $coarse fine $osc::default_fine tail $code vctrl $mid \
            settle [expr {$trip_stop - $osc::window}]]
        set deck [file join $dir model_trip_$code.sp]
        set file [lindex [osc::deck $deck $header $netlist [list $point] $trip_kick {amp_hi}] 0]
        lappend jobs [list $code [wave::start $deck] $file]
    }
    return $jobs
}

# Wait for a round and read each code's amplitude and amp_hi
proc finish_trip_round {jobs} {
    global vdd trip_window
    set runs {}
    foreach job $jobs {
        lassign $job code run file
        wave::finish $run
        set result [osc::measure $file]
        if {![dict get $result oscillates]} {
            error "tail code $code does not oscillate on the landing band"
        }
        set nets [wave::read [file rootname $file]_nets.txt]
        set t [dict get $nets time]
        set tripped [model::tripped $t [dict get $nets v(amp_hi)] $vdd [expr {[lindex $t end] - $trip_window}]]
        set amplitude [dict get $result tank_vdiff_v]
        note [format "tail code %d swings %.3f V (drift %+.2f%%, vdd_osc %.3f V), amp_hi %s" \
            $code $amplitude [dict get $result tank_drift_pct] [dict get $result vdd_osc_v] [expr {$tripped ? "high" : "low"}]]
        lappend runs [dict create code $code tripped $tripped amplitude $amplitude]
    }
    return $runs
}

# Fold a round into the bracket and the amplitude runs
proc fold_trip_round {trip runs} {
    set flags {}
    foreach run $runs {
        lappend flags [list [dict get $run code] [dict get $run tripped]]
        dict lappend trip runs [list [dict get $run code] [dict get $run amplitude] 1]
    }
    lassign [model::trip_bracket [dict get $trip low] [dict get $trip high] $flags] low high
    dict set trip low $low
    dict set trip high $high
    note "the trip code lies above $low and at or below $high"
    return $trip
}

# Start the detector round after round count, unless the bracket is done
proc next_trip_round {trip coarse count} {
    global trip_rounds trip_per_round
    if {$count >= $trip_rounds} {
        return {}
    }
    set codes [model::trip_codes [dict get $trip low] [dict get $trip high] $trip_per_round]
    if {[llength $codes] == 0} {
        return {}
    }
    note "detector runs at tail codes [join $codes {, }]"
    return [start_trip_round $coarse $codes]
}

# Amplitude table and model trip level from the detector runs
proc trip_result {trip} {
    set amplitudes [model::amplitude_table [dict get $trip runs]]
    set level [model::trip_level $amplitudes [dict get $trip low] [dict get $trip high]]
    return [dict create amplitudes $amplitudes amp_trip $level trip_low [dict get $trip low] trip_high [dict get $trip high]]
}

# Pump currents, bias and filter on transistors
proc measure_pump_filter {v_lock} {
    global dir vdd_clk
    run_deck model_blocks [dict create v_lock $v_lock vdd_clk $vdd_clk]
    set op [wave::read [file join $dir model_blocks_op.txt]]
    set ac [wave::read [file join $dir model_blocks_ac.txt]]
    set result [dict create]
    foreach name {i_up i_dn vmid r_hold} {
        dict set result $name [lindex [dict get $op $name] 0]
    }
    # Stop on a bias block that has not started, and only warn of a weak pump
    # A bias block on its second, currentless solution leaves vmid far from
    # 0.9 V, while a weak pump from a started bias block is measured, so that
    # its rows show it.
    if {abs([dict get $result vmid] - 0.9) > 0.1} {
        error "vmid is [format %.3f [dict get $result vmid]] V, so the pump's bias block has not started"
    }
    foreach name {i_up i_dn} {
        if {[dict get $result $name] <= 0} {
            error "$name is [dict get $result $name] A, so the pump does not pump"
        }
        if {[dict get $result $name] < 50e-6} {
            note "$name is only [format %.3g [expr {[dict get $result $name] * 1e6}]] uA, a quarter of the plan or less"
        }
    }
    set filter [model::filter_fit [lindex [dict get $ac frequency] 0] \
        [lindex [dict get $ac vctrl_re] 0] [lindex [dict get $ac vctrl_im] 0] \
        [lindex [dict get $ac mid_re] 0] [lindex [dict get $ac mid_im] 0]]
    return [dict merge $result $filter]
}

# Divider and buffer delays on transistors
# Every stage turns a rising input edge into a rising output edge: the buffer
# has six inverters, and each divider switches on its clock's rise. The first
# divider and the buffer take longer than one drain period, so each output
# edge is paired with the latest input edge that lies at least the stage's
# minimum delay before it (hand readings on the model page).
proc start_delays {v_drain a_drain} {
    global f_target corner switching_load
    set load [dict get $switching_load [expr {[dict exists $switching_load $corner] ? $corner : "tt"}]]
    return [start_deck model_dividers [dict create v_drain $v_drain a_drain $a_drain f_osc $f_target \
        i_clk_load [dict get $load clk] i_div_load [dict get $load div]]]
}

proc finish_delays {job v_drain} {
    global dir f_target delay_window
    wave::finish $job
    set data [wave::read [file join $dir model_dividers.txt]]
    set t [dict get $data time]
    lassign $delay_window t0 t1

    # Check that ldo B has settled under its switching load
    set early [wave::mean $t [dict get $data v(vdd_clk)] $t0 [expr {0.5 * ($t0 + $t1)}]]
    set late [wave::mean $t [dict get $data v(vdd_clk)] [expr {0.5 * ($t0 + $t1)}] $t1]
    if {abs($late - $early) > 0.005 * $late} {
        error "vdd_clk moves from [format %.4f $early] to [format %.4f $late] V over the delay window, so ldo B has not settled"
    }

    set half_clk [expr {0.5 * [wave::mean $t [dict get $data v(vdd_clk)] $t0 $t1]}]
    set half_div [expr {0.5 * [wave::mean $t [dict get $data v(vdd_div)] $t0 $t1]}]
    note [format "vdd_clk %.4f V and vdd_div %.4f V over the delay window" [expr {2 * $half_clk}] [expr {2 * $half_div}]]
    set drive [wave::crossings $t [dict get $data v(drv_p)] $v_drain rise]
    set first [wave::crossings $t [dict get $data v(div2_q)] $half_div rise]
    set second [wave::crossings $t [dict get $data v(div4_q)] $half_clk rise]
    set fb [wave::crossings $t [dict get $data v(fb)] $half_clk rise]

    # Time the buffer at the middle of its own swing, which falls short of the rails here
    lassign [wave::extremes $t [dict get $data v(clk_p)] $t0 $t1] low high
    set output [wave::crossings $t [dict get $data v(clk_p)] [expr {0.5 * ($low + $high)}] rise]
    set period [expr {1.0 / $f_target}]
    return [dict create \
        first [model::stage_delay $drive $first $t0 185e-12 [expr {185e-12 + $period}]] \
        second [model::stage_delay $first $second $t0 0 [expr {2 * $period}]] \
        div8 [model::stage_delay $second $fb $t0 0 [expr {4 * $period}]] \
        outbuf [model::stage_delay $drive $output $t0 150e-12 [expr {150e-12 + $period}]] \
        outbuf_swing [expr {$high - $low}]]
}

# Open-loop gain at the landing point
proc loop_gain {fit} {
    global dir divide f_ref
    run_deck model_gain [dict create \
        icp [expr {0.5 * ([dict get $fit i_up] + [dict get $fit i_dn])}] \
        r_filter [dict get $fit r] c1 [dict get $fit c1] c2 [dict get $fit c2] \
        kvco [dict get $fit kvco] n $divide fref $f_ref]
    set data [wave::read [file join $dir model_gain.txt]]
    return [model::crossover [dict get $data frequency] [dict get $data gain_re] [dict get $data gain_im]]
}

# Parameters shared by the lock and step decks
proc model_params {fit} {
    set params [dict create \
        fine_step [dict get $fit fine_step] kvco [dict get $fit kvco] vc0 $::mid tdiv [dict get $fit tdiv] \
        icp_up [dict get $fit i_up] icp_dn [dict get $fit i_dn] \
        r_filter [dict get $fit r] c1 [dict get $fit c1] c2 [dict get $fit c2]]
    set code 0
    foreach frequency [dict get $fit bands] {
        dict set params band$code $frequency
        incr code
    }
    dict for {code amplitude} [dict get $fit amplitudes] {
        dict set params amp$code $amplitude
    }
    return $params
}

# Lock from reset with the controller in Icarus
proc start_lock {fit} {
    set params [model_params $fit]
    dict set params amp_trip [dict get $fit amp_trip]
    dict set params vmid [dict get $fit vmid]
    dict set params r_hold [dict get $fit r_hold]
    return [start_deck model_lock $params]
}

proc finish_lock {job} {
    global dir f_ref lock_tolerance lock_hold
    wave::finish $job
    set data [wave::read [file join $dir model_lock.txt]]
    set t [dict get $data time]
    set pairs [model::phase_errors $t [dict get $data v(phase)] $f_ref [expr {1.0 / $f_ref}]]
    if {[catch {model::lock_time $t [dict get $data v(lock)] 0.9 $pairs $lock_tolerance $lock_hold} result]} {
        if {![string match "*lock flag is low*" $result] && ![string match "*has not stayed within*" $result]} {
            error $result
        }
        set result [dict create unlocked $result]
    }

    # Read the codes at the end of the run
    foreach {name bits} {coarse {c3 c2 c1 c0} fine {f2 f1 f0} bias {b5 b4 b3 b2 b1 b0}} {
        set value 0
        foreach bit $bits {
            set value [expr {2 * $value + ([lindex [dict get $data v($bit)] end] > 0.9)}]
        }
        dict set result $name $value
    }
    return $result
}

# Model response to a phase step from lock, 0.5 ns lagging, as the settling run starts
proc step_response {fit {step 500e-12}} {
    global dir f_ref
    set params [model_params $fit]
    dict set params coarse [dict get $fit coarse]
    dict set params fine [dict get $fit fine]
    dict set params bias $osc::default_tail
    dict set params v_start [dict get $fit v_step]
    dict set params step_time $step
    dict set params tdiv 0
    run_deck model_step $params
    set data [wave::read [file join $dir model_step.txt]]
    return [model::phase_errors [dict get $data time] [dict get $data v(phase)] $f_ref 0.0]
}

# Model for the phase step from an oscillator fit made elsewhere
# The loop bench has Kvco and the lock voltage from osc::fit already, so
# only the pump and filter are measured here. Every band reads the landing
# band's frequency at mid-range.
proc step_fit {osc_fit} {
    global f_target mid
    set kvco [dict get $osc_fit kvco]
    set v_lock [dict get $osc_fit v_lock]
    set band [expr {$f_target + $kvco * ($mid - $v_lock)}]
    set fit [dict create kvco $kvco v_lock $v_lock v_step $v_lock fine_step 0.0 tdiv 0.0 \
        coarse [dict get $osc_fit coarse] fine [dict get $osc_fit fine] \
        bands [lrepeat 16 $band] amplitudes [dict create 0 0.0 16 0.0 32 0.0 48 0.0 63 0.0]]
    return [dict merge $fit [measure_pump_filter $v_lock]]
}

# Measure every block at the corner and fit the model
# The detector runs and the delay run go side by side with the landing and
# pump runs. At tt the budgets' edge and detector runs start as soon as their
# inputs are known.
proc fit_model {} {
    global f_target mid trip_rounds trip_per_round corner noise_dir header netlist
    file mkdir $::dir
    if {$corner eq "tt"} {
        noise::launch noise_edges.sp [file join $noise_dir edges] $header $netlist
    }

    set since [clock milliseconds]
    note "corner $::corner: band table, 16 oscillator runs"
    lassign [measure_bands] bands band_results
    set coarse [model::landing_band $bands $f_target]
    stage_done "band table" $since

    # Start the delay run at the landing band's drain levels
    set landing [lindex $band_results $coarse]
    set v_drain [dict get $landing vdd_osc_v]
    set a_drain [dict get $landing drain_swing_v]
    note "divider and buffer delays with [format %.3f $a_drain] V of drain swing"
    set delay_started [clock milliseconds]
    set delay_job [start_delays $v_drain $a_drain]

    set since [clock milliseconds]
    set trip [dict create low [expr {$osc::min_tail_code - 1}] high 64 runs {}]
    set codes [model::trip_codes [dict get $trip low] [dict get $trip high] $trip_per_round]
    note "landing on coarse $coarse, Kvco and fine step runs, and detector runs at tail codes [join $codes {, }]"
    set round [start_trip_round $coarse $codes]
    set fit [measure_landing $coarse]
    stage_done "landing band" $since
    dict set fit bands $bands
    dict set fit coarse $coarse
    set v_lock [dict get $fit v_lock]
    if {$v_lock < 0.35 || $v_lock > 1.45} {
        error "coarse code $coarse reaches [expr {$f_target / 1e9}] GHz only at vctrl [format %.3f $v_lock] V"
    }
    if {$corner eq "tt"} {
        noise::launch noise_pfd.sp [file join $noise_dir pfd] $header $netlist \
            [dict create vlock $v_lock t_ref $noise::t_ref]
    }

    # Start the model's step where its own oscillator meets the target on these codes
    set f_codes [expr {[lindex $bands $coarse] + [dict get $fit fine_step] * ([dict get $fit fine] - $osc::default_fine)}]
    dict set fit v_step [expr {$mid + ($f_target - $f_codes) / [dict get $fit kvco]}]

    # Narrow the detector's bracket round by round, with the pump runs after the first
    set since [clock milliseconds]
    set trip [fold_trip_round $trip [finish_trip_round $round]]
    set round [next_trip_round $trip $coarse 1]
    note "pump, bias and filter at vctrl [format %.3f $v_lock] V"
    set fit [dict merge $fit [measure_pump_filter $v_lock]]
    for {set count 2} {[llength $round]} {incr count} {
        set trip [fold_trip_round $trip [finish_trip_round $round]]
        set round [next_trip_round $trip $coarse $count]
    }
    stage_done "detector and pump runs" $since

    set delays [finish_delays $delay_job $v_drain]
    stage_done "delay run" $delay_started
    dict set fit delays $delays
    dict set fit tdiv [expr {[dict get $delays first] + [dict get $delays second] + [dict get $delays div8]}]
    return [dict merge $fit [trip_result $trip]]
}

if {[info exists model_bench_no_main]} {
    return
}

# Take this bench's place in the slot queue from its time limit and planned minutes
# The plans follow the bench times at ss and ff in the clean-clone CI run of
# 7e01d38 (11.1 and 13.5 minutes of fit and loop figures), and the model bench
# at tt at da2986a with three ngspice slots of its own (3.5 minutes of fit and
# loop figures, then 7.0 of jitter and ripple budgets). At ss and ff the lock
# run must come before the nine ten-cycle runs of the loop bench take the
# slots, which it waited behind for about 9 minutes in the CI run of d049565.
set plan_figures [expr {$corner eq "tt" ? 3.5 : 11.0}]
set plan_budgets [expr {$corner eq "tt" ? 7.0 : 0.0}]
wave::set_deadline [file join $root signoff benco.toml] model [expr {$plan_figures + $plan_budgets}]

if {[catch {
    set fit [fit_model]
    wave::figure kvco_mhz_v [expr {[dict get $fit kvco] / 1e6}]
    wave::figure kvco_mid_mhz_v [expr {[dict get $fit kvco_mid] / 1e6}]
    wave::figure vctrl_lock_v [dict get $fit v_lock]
    wave::figure fine_code [dict get $fit fine] %.0f
    wave::figure fine_step_mhz [expr {[dict get $fit fine_step] / 1e6}]
    wave::figure icp_up_ua [expr {[dict get $fit i_up] * 1e6}]
    wave::figure icp_dn_ua [expr {[dict get $fit i_dn] * 1e6}]
    wave::figure icp_mismatch_pct [expr {200.0 * ([dict get $fit i_up] - [dict get $fit i_dn]) / ([dict get $fit i_up] + [dict get $fit i_dn])}]
    wave::figure r_filter_kohm [expr {[dict get $fit r] / 1e3}]
    wave::figure c1_pf [expr {[dict get $fit c1] * 1e12}]
    wave::figure c2_pf [expr {[dict get $fit c2] * 1e12}]
    foreach stage {first second div8 outbuf} {
        wave::figure delay_${stage}_ps [expr {[dict get $fit delays $stage] * 1e12}]
    }
    wave::figure outbuf_swing_v [dict get $fit delays outbuf_swing]
    wave::figure trip_low_code [dict get $fit trip_low] %.0f
    wave::figure trip_high_code [dict get $fit trip_high] %.0f
    wave::figure trip_vdiff_v [dict get $fit amp_trip]

    # Loop gain
    # loop_gain_pct compares Icp R Kvco with the 2 pi N times 1.5 MHz that puts
    # the crossover of a loop without its zero and pole on 1.5 MHz.
    set icp [expr {0.5 * ([dict get $fit i_up] + [dict get $fit i_dn])}]
    set nominal [expr {2 * acos(-1) * $divide * 1.5e6}]
    wave::figure loop_gain_pct [expr {100.0 * ($icp * [dict get $fit r] * [dict get $fit kvco] / $nominal - 1)}]
    set gain [loop_gain $fit]
    wave::figure pm_deg [dict get $gain pm_deg]
    wave::figure bw_mhz [expr {[dict get $gain bw_hz] / 1e6}]

    # Lock from reset, started ahead of the step run and the budgets
    # A model that never locks leaves lock_us out, so that its row fails as unmeasured.
    note "lock from reset with the controller in Icarus"
    set lock_started [clock milliseconds]
    set lock_job [start_lock $fit]

    # Phase step from lock
    # A loop that has not settled by the end of the run leaves its figure out.
    set step [step_response $fit]
    if {[catch {loop::settle_time $step 5e-12 1e-6} settled]} {
        if {![string match "*has not stayed within*" $settled]} {
            error $settled
        }
        note "no step_settle_us: $settled"
    } else {
        wave::figure step_settle_us [expr {[lindex $settled 0] * 1e6}]
    }

    # Start the budgets' runs beside the lock run, at tt only
    # Their rows hold at the typical corner alone. The budgets take the landing
    # codes and Kvco of this fit at the tail code that the lock ends at, which
    # the model's calibration gives from the amplitude table and trip level
    # before the lock run ends. A lock that ends elsewhere starts them again.
    if {$corner eq "tt"} {
        wave::plan $plan_budgets
        set budget_started [clock milliseconds]
        set tail [model::calibrated_code [dict get $fit amplitudes] [dict get $fit amp_trip] $osc::min_tail_code $osc::default_tail]
        note "budget runs at tail code $tail, where the model's calibration ends"
        set budget_fit [dict merge $fit [dict create tail $tail]]
        ripple::start $noise_dir $header $netlist $budget_fit
    }

    set lock [finish_lock $lock_job]
    stage_done "lock run" $lock_started
    note "codes at the end: coarse [dict get $lock coarse], fine [dict get $lock fine], bias [dict get $lock bias]"
    wave::figure bias_code [dict get $lock bias] %.0f
    if {[dict get $lock coarse] != [dict get $fit coarse] || [dict get $lock fine] != [dict get $fit fine]} {
        note "Kvco was read on coarse [dict get $fit coarse], fine [dict get $fit fine], not on the codes the lock ends at"
    }
    if {[dict exists $lock unlocked]} {
        note "no lock_us: [dict get $lock unlocked]"
    } else {
        wave::figure lock_flag_us [expr {[dict get $lock flag_s] * 1e6}]
        wave::figure lock_settle_us [expr {[dict get $lock settle_s] * 1e6}]
        wave::figure lock_us [expr {[dict get $lock lock_s] * 1e6}]
    }

    # Jitter and ripple budgets
    # They come last, so that the log keeps the loop's figures when a budget run fails.
    if {$corner eq "tt"} {
        if {[dict get $lock bias] != $tail} {
            note "the lock ends at tail code [dict get $lock bias], not $tail, so the budget runs start again"
            noise::await_all
            set noise_dir [file join $dir noise_tail[dict get $lock bias]]
            set budget_fit [dict merge $fit [dict create tail [dict get $lock bias]]]
            ripple::start $noise_dir $header $netlist $budget_fit
        }
        note "jitter budget from .noise and the impulse sensitivity, an estimate"
        set jitter [noise::budget $noise_dir $header $netlist $budget_fit [file join $dir phase_noise.png] "model bench at tt"]
        dict for {name value} $jitter {
            wave::figure $name $value
        }
        stage_done "jitter budget" $budget_started
        set ripple_started [clock milliseconds]
        note "ripple budget for 30 mV of 1 MHz ripple on vdd"
        set ripple [ripple::budget $noise_dir $header $netlist $budget_fit]
        dict for {name value} $ripple {
            wave::figure $name $value
        }
        stage_done "ripple budget" $ripple_started
    }
} message]} {
    puts stderr "model bench failed: $message"

    # Wait for the budgets' runs, so that none is left holding a slot
    noise::await_all
    exit 1
}
note [format "finished in %.1f minutes, %.1f core-minutes of ngspice" [expr {([clock seconds] - $started) / 60.0}] [expr {[wave::child_seconds] / 60.0}]]
