# Oscillator bench

set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library osc.tcl]
source [file join $library ldo.tcl]

lassign [bench::start osc] dir header netlist
set corner $bench::corner

# Take this bench's place in the slot queue from its time limit and planned minutes
# The plans follow the stage times in the clean-clone CI run of 1b63ce0, with
# every slot busy: bands 2, steady state 2, the SAR's six trials one after
# another about 4 at tt and ff and 7 at ss, and the loop gain and regulator
# runs 1. The bands, loop gain and regulator runs now go beside the
# steady-state runs and the SAR, and their minutes stay in the plan as margin.
set plan_bands 2.0
set plan_steady 2.0
set plan_sar [expr {$corner eq "ss" ? 7.0 : 4.0}]
set plan_rest 1.0
wave::set_deadline [file join $library .. signoff benco.toml] osc \
    [expr {$plan_bands + $plan_steady + $plan_sar + $plan_rest}]

# Take the corner supply from the header
if {[catch {bench::supply $header} vdd]} {
    bench::fail $vdd
}

set fine $osc::default_fine
set tail $osc::default_tail
set top_code 63
set vctrl_low 0.35
set vctrl_high 1.45

# Collect the frequency points, each under a label
set labels {}
set points {}
for {set code 0} {$code < 16} {incr code} {
    foreach vctrl [list $vctrl_low $vctrl_high] {
        lappend labels "band $code $vctrl"
        lappend points [dict create coarse $code fine $fine tail $tail vctrl $vctrl]
    }
}
foreach {label change} [list minus {vctrl 0.8} plus {vctrl 1.0} fine_low {fine 0} fine_high {fine 7}] {
    lappend labels $label
    lappend points [dict merge [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 0.9] $change]
}
set default_point [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 0.9]
set top_point [dict create coarse $osc::default_coarse fine $fine tail $top_code vctrl 0.9 kick 0.13]

# Find the operating point once for every later deck
bench::say "operating point at the default codes"
if {[catch {osc::prepare_nodesets [file join $dir nodes] $header $netlist $default_point} count]} {
    bench::fail $count
}
bench::say "$count node voltages kept as .nodeset"

# Start the frequency points, the loop gains and the load sweep
# They need only the node sets, so they run in the background beside the
# steady-state runs and the SAR, whose trials go one after another. Their
# results are needed only at the end, so they queue with the latest start of
# the bench's last stage, behind the steady-state runs and the SAR's trials.
bench::say "[llength $points] frequency points in two decks, loop gains and regulator load sweep started"
wave::plan [expr {$plan_bands + $plan_rest}]
set lowest [dict create coarse 0 fine $fine tail $osc::min_tail_code vctrl $vctrl_high]
set ldo_dir [file join $dir ldo_load]
if {[catch {
    set bands_run [osc::start_points $dir $header $netlist $points osc]
    set loop_run [osc::start_startup [file join $dir loop_default] $header $netlist $default_point]
    set loop_lowest_run [osc::start_startup [file join $dir loop_lowest] $header $netlist $lowest]
    set ldo_deck [bench::place_deck ldo_load.sp [file join $ldo_dir ldo_load.sp] \
        [dict create header.spice $header netlist.spice $netlist] [dict create vdd $vdd load_a 17m load_b 12m]]
    set ldo_job [bench::launch $ldo_deck]
} message]} {
    bench::fail $message
}

# Run the default and top codes to steady state, with the detector read
bench::say "default and top tail codes to steady state"
wave::plan [expr {$plan_steady + $plan_sar + $plan_rest}]
set osc::width 4
if {[catch {osc::trial_runs [file join $dir steady] $header $netlist $default_point \
        [list $osc::default_tail $top_code] $vdd} steady]} {
    bench::fail $steady
}
lassign $steady default top

# Find the code that the SAR reaches with the transistor detector
# Its trials step at 8 ps, which puts the sampled peaks within 0.5% of the
# swing. They go one at a time, as the controller's do, because this bench
# has time to spare and the loop bench, whose runs set the sign-off's length,
# needs the slots while the SAR runs.
bench::say "amplitude SAR on transistors"
wave::plan [expr {$plan_sar + $plan_rest}]
if {[catch {osc::calibrated_code [file join $dir calibration] $header $netlist \
        [dict merge [dict remove $default_point tail] [dict create step 8e-12]] 1} calibration]} {
    bench::fail $calibration
}
set calibrated_code [dict get $calibration code]
foreach trial [dict get $calibration trials] {
    lassign $trial code tripped
    puts "SAR trial at tail code $code: amp_hi [expr {$tripped ? "high" : "low"}]"
}
if {[dict exists $calibration runs $calibrated_code]} {
    set calibrated [dict get $calibration runs $calibrated_code]
} elseif {$calibrated_code == $osc::default_tail} {
    set calibrated $default
} else {
    bench::fail "the SAR ended on code $calibrated_code, which it never ran"
}

# Wait for the frequency points
bench::say "waiting for the frequency points"
if {[catch {osc::finish_points $bands_run} results]} {
    bench::fail $results
}
set result_of [dict create]
foreach label $labels result $results {
    dict set result_of $label $result
}

# Build the band table
set bands {}
set rows {}
for {set code 0} {$code < 16} {incr code} {
    set low [dict get $result_of "band $code $vctrl_low"]
    set high [dict get $result_of "band $code $vctrl_high"]
    if {[dict get $low oscillates] && [dict get $high oscillates]} {
        set f_low [expr {[dict get $low freq_hz] / 1e9}]
        set f_high [expr {[dict get $high freq_hz] / 1e9}]
        lappend bands [list $f_low $f_high]
        lappend rows [format "%d,%.5f,%.5f" $code $f_low $f_high]
        puts [format "coarse %2d: %.4f to %.4f GHz" $code $f_low $f_high]
    } else {
        lappend bands {}
        lappend rows "$code,,"
        puts "coarse $code: no oscillation at one end of vctrl"
    }
}
set handle [open [file join $dir osc_bands.csv] w]
puts $handle "coarse,f_vctrl_0p35_ghz,f_vctrl_1p45_ghz"
puts $handle [join $rows \n]
close $handle
foreach label {minus plus fine_low fine_high} {
    if {![dict get $result_of $label oscillates]} {
        bench::fail "no oscillation at the $label point"
    }
}

# Write the stress of every device on the drains at each code
set stress_runs [list default $default calibrated $calibrated top $top]
set handle [open [file join $dir osc_stress.csv] w]
puts $handle "device,default_v,calibrated_v,top_v"
foreach row [lsort -index 0 [dict get $default stress_rows]] {
    set device [lindex $row 0]
    set values {}
    foreach {label result} $stress_runs {
        set value ""
        foreach other [dict get $result stress_rows] {
            if {[lindex $other 0] eq $device} {
                set value [format %.4f [lindex $other 1]]
            }
        }
        lappend values $value
    }
    puts $handle "$device,[join $values ,]"
}
close $handle

# Take the worst device of each block on the drains
# xdiv_first and xdiv_dummy are the first divider and its dummy, and the
# outbuf's devices see the drains through its coupling capacitors.
set stress_blocks {xcore core xdiv_first div xdiv_dummy dummy xoutbuf outbuf xpeakdet peakdet}
set stress_limit 1.98
foreach {label result} $stress_runs {
    if {[catch {osc::block_stress [dict get $result stress_rows] $stress_limit} found]} {
        bench::fail $found
    }
    lassign $found worst_of over
    dict set over_of $label $over
    dict set worst_by_run $label $worst_of
    dict for {block row} $worst_of {
        puts [format "%s code stress in %-12s %.3f V at %s" $label $block [lindex $row 1] [lindex $row 0]]
    }
    foreach {block short} $stress_blocks {
        if {![dict exists $worst_of $block]} {
            bench::fail "no device of $block among the drain devices at the $label code"
        }
    }
}

# Check the small-signal loop for modes other than the tank's
bench::say "waiting for the loop gains at the default codes and at the lowest calibration code on the top band"
if {[catch {osc::finish_startup $loop_run} loop]} {
    bench::fail $loop
}
if {[catch {osc::finish_startup $loop_lowest_run} loop_lowest]} {
    bench::fail $loop_lowest
}
foreach mode [dict get $loop modes_differential] {
    puts [format "differential mode at %.3f GHz, loop gain %.3f" [expr {[lindex $mode 0] / 1e9}] [lindex $mode 1]]
}
foreach mode [dict get $loop modes_common] {
    puts [format "common mode at %.3f GHz, loop gain %.3f" [expr {[lindex $mode 0] / 1e9}] [lindex $mode 1]]
}

# Read both regulators' load sweeps
bench::say "waiting for the regulator load sweep"
if {[catch {
    bench::wait [list $ldo_job]
    set sweep [wave::read [file join $ldo_dir ldo_load.txt]]
    set load_a [ldo::load_regulation [dict get $sweep load_a_ma] [dict get $sweep v(vdd_osc)] 1.20]
    set load_b [ldo::load_regulation [dict get $sweep load_b_ma] [dict get $sweep v(vdd_clk)] 1.60]
} message]} {
    bench::fail "regulator load sweep: $message"
}

set coverage [osc::coverage $bands]
set minus [dict get $result_of minus]
set plus [dict get $result_of plus]
set kvco [expr {([dict get $plus freq_hz] - [dict get $minus freq_hz]) / 0.2 / 1e6}]
set fine_range [expr {([dict get $result_of fine_low freq_hz] - [dict get $result_of fine_high freq_hz]) / 1e6}]

wave::figure cover_low_ghz [dict get $coverage cover_low_ghz]
wave::figure cover_high_ghz [dict get $coverage cover_high_ghz]
wave::figure overlap_pct [dict get $coverage overlap_pct]
wave::figure f_default_ghz [expr {[dict get $default freq_hz] / 1e9}]
wave::figure kvco_mhz_v $kvco
wave::figure fine_range_mhz $fine_range
wave::figure fine_lsb_mhz [expr {$fine_range / 7.0}]

# tank swing and gate-drain rows at the calibrated code, where the loop runs
wave::figure tank_vdiff_v [dict get $calibrated tank_vdiff_v]
wave::figure vgd_max_v [dict get $calibrated vgd_max_v]

# default tail code, at steady state
wave::figure tank_vdiff_default_v [dict get $default tank_vdiff_v]
wave::figure tank_drift_pct [dict get $default tank_drift_pct]
wave::figure tail_ma [dict get $default tail_ma]
wave::figure vdd_osc_v [dict get $default vdd_osc_v]
wave::figure vgd_default_v [dict get $default vgd_max_v]
wave::figure vds_max_v [dict get $default vds_max_v]
wave::figure drain_peak_v [dict get $default drain_peak_v]
wave::figure vjunction_max_v [dict get $default vjunction_max_v]
wave::figure vswitch_max_v [dict get $default vswitch_max_v]
wave::figure vvaractor_max_v [dict get $default vvaractor_max_v]
wave::figure drain_stress_v [dict get $default stress_max_v]
wave::figure kc_ratio [expr {[dict get $default tank_vdiff_v] / 2.0 / [dict get $default drain_swing_v]}]
wave::figure kb_ratio [expr {[dict get $default tank_vdiff_v] / 2.0 / [dict get $default gate_swing_v]}]

# top tail code, at steady state
wave::figure tank_vdiff_top_v [dict get $top tank_vdiff_v]
wave::figure tank_drift_top_pct [dict get $top tank_drift_pct]
wave::figure tail_top_ma [dict get $top tail_ma]
wave::figure vdd_osc_top_v [dict get $top vdd_osc_v]
wave::figure vgd_top_v [dict get $top vgd_max_v]
wave::figure vds_top_v [dict get $top vds_max_v]
wave::figure vswitch_top_v [dict get $top vswitch_max_v]
wave::figure vjunction_top_v [dict get $top vjunction_max_v]
wave::figure drain_stress_top_v [dict get $top stress_max_v]
wave::figure drain_stress_over_top [dict get $over_of top] %d
wave::figure drain_devices [dict get $top stress_devices] %d
wave::figure amp_hi_default [dict get $default tripped] %d
wave::figure amp_hi_top [dict get $top tripped] %d
puts "worst device at the top code: [dict get $top stress_worst]"

# calibrated tail code, at steady state
wave::figure calibrated_code $calibrated_code %d
wave::figure cal_fail [dict get $calibration cal_fail] %d
wave::figure calibration_runs [dict size [dict get $calibration runs]] %d
foreach {name key} {
    tank_vdiff_cal_v tank_vdiff_v tank_drift_cal_pct tank_drift_pct edge_margin_cal_v margin
    tail_cal_ma tail_ma vdd_osc_cal_v vdd_osc_v vgd_cal_v vgd_max_v vds_cal_v vds_max_v
    drain_peak_cal_v drain_peak_v vjunction_cal_v vjunction_max_v vswitch_cal_v vswitch_max_v
    drain_stress_cal_v stress_max_v
} {
    wave::figure $name [dict get $calibrated $key]
}
wave::figure drain_stress_over_cal [dict get $over_of calibrated] %d
puts "worst device at the calibrated code: [dict get $calibrated stress_worst]"

# worst device of each block on the drains, against the 1.98 V rule
foreach {label short_label} {calibrated cal top top} {
    foreach {block short} $stress_blocks {
        wave::figure stress_${short_label}_${short}_v [lindex [dict get $worst_by_run $label $block] 1]
    }
}

wave::figure startup_margin [dict get $loop tank_margin]
wave::figure other_mode_margin [dict get $loop other_margin]
wave::figure startup_margin_lowest_code [dict get $loop_lowest tank_margin]

# regulators, DC load sweep
foreach name {a b} sweep [list $load_a $load_b] {
    wave::figure ldo_${name}_load_ma [dict get $sweep load_max_ma]
    wave::figure ldo_${name}_full_v [dict get $sweep v_full]
    wave::figure ldo_${name}_regulation_mv [dict get $sweep regulation_mv]
    wave::figure ldo_${name}_error_pct [dict get $sweep error_pct]
}

wave::figure osc_bench_s [bench::finish] %d
