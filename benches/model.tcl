# Loop model bench

set started [clock seconds]
set root [pwd]
source [file join $root lib model.tcl]
source [file join $root lib osc.tcl]

proc note {text} {
    puts "model bench: $text"
    flush stdout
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

# Loop constants
set f_ref 125e6
set divide 32
set f_target [expr {$divide * $f_ref}]
set vdd_clk 1.6
set mid 0.9

# Band runs measure frequency from 1.0 ns, which reads within 3 MHz of the
# value from 1.5 ns at tt and saves a fifth of their time
set band_settle 1.0e-9

# Tail codes whose amplitude sets the model's amplitude table
set amplitude_codes {16 32 48 63}

# Peak detector trip as a tank differential amplitude
# It stands in for the transistor peak detector, which is not built yet, and
# is the plan's 2.0 V peak at the triode edge.
set amp_trip 2.0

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

# Copy one of the bench's decks into the run folder and run it
proc run_deck {name params} {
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
    wave::run $deck
    return $deck
}

# Run oscillator points in one deck, one after the other
proc oscillator_points {name points} {
    global dir header netlist
    set deck [file join $dir $name.sp]
    set files [osc::deck $deck $header $netlist $points]
    wave::run $deck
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
    set results [oscillator_points model_bands $points]
    set table [model::band_table $results]
    set code 0
    foreach frequency $table {
        note "coarse [format %2d $code] runs at [format %.4f [expr {$frequency / 1e9}]] GHz"
        incr code
    }
    return [list $table $results]
}

# Kvco, fine step and amplitude table on the landing band
proc measure_landing {coarse} {
    global mid amplitude_codes f_target
    set fine $osc::default_fine
    set tail $osc::default_tail
    set points [list \
        [dict create coarse $coarse fine $fine tail $tail vctrl [expr {$mid - 0.1}]] \
        [dict create coarse $coarse fine $fine tail $tail vctrl [expr {$mid + 0.1}]] \
        [dict create coarse $coarse fine 0 tail $tail vctrl $mid] \
        [dict create coarse $coarse fine 7 tail $tail vctrl $mid]]
    foreach code $amplitude_codes {
        lappend points [dict create coarse $coarse fine $fine tail $code vctrl $mid]
    }
    set results [oscillator_points model_landing $points]
    foreach index {0 1 2 3} {
        if {![dict get [lindex $results $index] oscillates]} {
            error "the landing band does not oscillate at point $index"
        }
    }
    set f_low [dict get [lindex $results 0] freq_hz]
    set f_high [dict get [lindex $results 1] freq_hz]
    set kvco [expr {($f_high - $f_low) / 0.2}]
    if {$kvco <= 0} {
        error "the frequency does not rise with vctrl on coarse code $coarse"
    }
    set v_lock [expr {$mid - 0.1 + ($f_target - $f_low) / $kvco}]
    set fine_step [expr {([dict get [lindex $results 3] freq_hz] - [dict get [lindex $results 2] freq_hz]) / 7.0}]
    set runs {}
    foreach code $amplitude_codes result [lrange $results 4 end] {
        set settled [expr {[dict get $result oscillates] && [dict get $result settled]}]
        lappend runs [list $code [dict get $result tank_vdiff_v] $settled]
        note "tail code $code gives [format %.3f [dict get $result tank_vdiff_v]] V of tank amplitude[expr {$settled ? {} : {, not settled, so left out}}]"
    }
    set amplitudes [model::amplitude_table $runs]
    return [dict create kvco $kvco v_lock $v_lock fine_step $fine_step amplitudes $amplitudes]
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
    foreach name {i_up i_dn} {
        if {[dict get $result $name] < 50e-6} {
            error "$name is only [dict get $result $name] A, so the pump's bias has not started"
        }
    }
    set filter [model::filter_fit [lindex [dict get $ac frequency] 0] \
        [lindex [dict get $ac vctrl_re] 0] [lindex [dict get $ac vctrl_im] 0] \
        [lindex [dict get $ac mid_re] 0] [lindex [dict get $ac mid_im] 0]]
    return [dict merge $result $filter]
}

# Divider and buffer delays on transistors
proc measure_delays {v_drain a_drain} {
    global dir f_target vdd
    run_deck model_dividers [dict create v_drain $v_drain a_drain $a_drain f_osc $f_target]
    set data [wave::read [file join $dir model_dividers.txt]]
    set t [dict get $data time]
    set t0 4e-9
    set half_clk [expr {0.5 * [wave::mean $t [dict get $data v(vdd_clk)] $t0 [lindex $t end]]}]
    set drive [wave::crossings $t [dict get $data v(drv_p)] $v_drain rise]
    set first [wave::crossings $t [dict get $data v(div2_q)] [expr {0.5 * $vdd}] rise]
    set second [wave::crossings $t [dict get $data v(div4_q)] $half_clk rise]
    set fb [wave::crossings $t [dict get $data v(fb)] $half_clk rise]

    # Time the buffer at the middle of its own swing, which falls short of the rails here
    lassign [wave::extremes $t [dict get $data v(clk_p)] $t0 [lindex $t end]] low high
    set output [wave::crossings $t [dict get $data v(clk_p)] [expr {0.5 * ($low + $high)}] rise]
    set period [expr {1.0 / $f_target}]
    return [dict create \
        first [model::stage_delay $drive $first $t0 $period] \
        second [model::stage_delay $first $second $t0 [expr {2 * $period}]] \
        div8 [model::stage_delay $second $fb $t0 [expr {4 * $period}]] \
        outbuf [model::stage_delay $drive $output $t0 $period] \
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
proc lock_from_reset {fit} {
    global dir amp_trip f_ref lock_tolerance lock_hold
    set params [model_params $fit]
    dict set params amp_trip $amp_trip
    dict set params vmid [dict get $fit vmid]
    dict set params r_hold [dict get $fit r_hold]
    run_deck model_lock $params
    set data [wave::read [file join $dir model_lock.txt]]
    set t [dict get $data time]
    set pairs [model::phase_errors $t [dict get $data v(phase)] $f_ref [expr {1.0 / $f_ref}]]
    set result [model::lock_time $t [dict get $data v(lock)] 0.9 $pairs $lock_tolerance $lock_hold]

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
    return [model::phase_errors [dict get $data time] [dict get $data v(phase)] $f_ref [expr {1.0 / $f_ref}]]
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
        coarse [dict get $osc_fit coarse] fine $osc::default_fine \
        bands [lrepeat 16 $band] amplitudes [dict create 0 0.0 16 0.0 32 0.0 48 0.0 63 0.0]]
    return [dict merge $fit [measure_pump_filter $v_lock]]
}

# Measure every block at the corner and fit the model
proc fit_model {} {
    global f_target mid
    file mkdir $::dir
    note "corner $::corner: band table, 16 oscillator runs"
    lassign [measure_bands] bands band_results
    set coarse [model::landing_band $bands $f_target]
    note "landing on coarse $coarse, Kvco, fine step and amplitude runs"
    set fit [measure_landing $coarse]
    dict set fit bands $bands
    dict set fit coarse $coarse
    dict set fit fine $osc::default_fine
    set v_lock [dict get $fit v_lock]
    if {$v_lock < 0.35 || $v_lock > 1.45} {
        error "coarse code $coarse reaches [expr {$f_target / 1e9}] GHz only at vctrl [format %.3f $v_lock] V"
    }
    dict set fit v_step [expr {$mid + ($f_target - [lindex $bands $coarse]) / [dict get $fit kvco]}]

    note "pump, bias and filter at vctrl [format %.3f $v_lock] V"
    set fit [dict merge $fit [measure_pump_filter $v_lock]]

    set landing [lindex $band_results $coarse]
    set v_drain [dict get $landing vdd_osc_v]
    set a_drain [dict get $landing drain_swing_v]
    note "divider and buffer delays with [format %.3f $a_drain] V of drain swing"
    set delays [measure_delays $v_drain $a_drain]
    dict set fit delays $delays
    dict set fit tdiv [expr {[dict get $delays first] + [dict get $delays second] + [dict get $delays div8]}]
    return $fit
}

if {[info exists model_bench_no_main]} {
    return
}
if {[catch {
    set fit [fit_model]
    wave::figure kvco_mhz_v [expr {[dict get $fit kvco] / 1e6}]
    wave::figure vctrl_lock_v [dict get $fit v_lock]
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

    # Loop gain
    set gain [loop_gain $fit]
    wave::figure pm_deg [dict get $gain pm_deg]
    wave::figure bw_mhz [expr {[dict get $gain bw_hz] / 1e6}]

    # Phase step from lock
    set step [step_response $fit]
    lassign [loop::settle_time $step 5e-12 1e-6] settle final
    wave::figure step_settle_us [expr {$settle * 1e6}]

    # Noise and ripple at tt
    # The noise and ripple procedures take the fit of this corner:
    # kvco (Hz/V), icp (A, mean of i_up and i_dn), r, c1, c2 (ohm, F),
    # the divide ratio and the reference frequency.
    set loop_fit [dict create kvco [dict get $fit kvco] \
        icp [expr {0.5 * ([dict get $fit i_up] + [dict get $fit i_dn])}] \
        r [dict get $fit r] c1 [dict get $fit c1] c2 [dict get $fit c2] \
        n $divide fref $f_ref]

    # Lock from reset
    note "lock from reset with the controller in Icarus"
    set lock [lock_from_reset $fit]
    note "codes at the end: coarse [dict get $lock coarse], fine [dict get $lock fine], bias [dict get $lock bias]"
    wave::figure lock_flag_us [expr {[dict get $lock flag_s] * 1e6}]
    wave::figure lock_settle_us [expr {[dict get $lock settle_s] * 1e6}]
    wave::figure lock_us [expr {[dict get $lock lock_s] * 1e6}]
} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
note "finished in [expr {[clock seconds] - $started}] s"
