# Detector and pump bench

set root [pwd]
source [file join $root lib pump.tcl]
source [file join $root lib osc.tcl]

lassign [bench::start pump SIGNOFF_VDD] dir header netlist
set vdd $::env(SIGNOFF_VDD)

# Take this bench's place in the slot queue from its time limit and planned minutes
# A pump run took about 2.5 minutes on its own at ec73186, with its open-loop balance runs.
wave::set_deadline [file join $root signoff benco.toml] pump 2.5

set osdi [file join $root build osdi phase_osc.osdi]
set model_source [file join $root models phase_osc.va]
if {![file exists $osdi] || [file mtime $osdi] < [file mtime $model_source]} {
    bench::fail "$osdi is missing or older than its source; run make osdi"
}

# Loop settings
set f_ref 125e6
set t_ref [expr {1.0 / $f_ref}]
set divide 32
set f_target [expr {$divide * $f_ref}]
set vdd_clk 1.6
# vctrl sees the varactor network through its coupling capacitors
set c_vctrl 50e-15
# The run is judged by count: 50 reference cycles, of which the last 20
# make the window. From an aligned start the error comes within 1 ps of
# its final value in about 35 cycles.
set cycles 50
set window 20
set drift_limit 1e-12
# The reference's 50% point falls at t_start and every period after it
set t_start 2e-9

# Step of vctrl when the pump is enabled
# The pump's flops start reset, and vctrl is read 1 ns before the enable and
# 1 ns before the end of the run.
proc enable_step {v_lock} {
    global dir header netlist
    set t_enable 20e-9
    set t_stop 200e-9
    set params [dict create v_lock $v_lock t_enable $t_enable t_on [expr {$t_enable + 100e-12}] t_stop $t_stop]
    set deck [bench::place_deck pump_enable.sp [file join $dir pump_enable.sp] \
        [dict create header.spice $header netlist.spice $netlist] $params [dict keys $params]]
    wave::run $deck
    set data [wave::read [file join $dir pump_enable.txt]]
    set t [dict get $data time]
    set vctrl [dict get $data v(vctrl)]
    set before [wave::at $t $vctrl [expr {$t_enable - 1e-9}]]
    set after [wave::at $t $vctrl [expr {$t_stop - 1e-9}]]
    return [expr {$after - $before}]
}

# Loop deck
# Detector, pump, filter, bias and regulator B are transistors, with the
# phase-domain oscillator and divider at the measured gain, and fb from div8's
# output stage. The phase model's edge starts offset after the reference's
# 50% point, with vctrl at the 4.0 GHz voltage. A gain of zero opens the loop,
# and fb then keeps that phase.
proc loop_deck {fit name kvco offset cycles} {
    global dir header netlist vdd_clk
    global t_ref divide f_target c_vctrl t_start

    set phi0 [expr {-2 * acos(-1) * fmod(($t_start + $offset) / $t_ref, 1.0)}]
    set t_stop [expr {$t_start + ($cycles + 0.5) * $t_ref}]
    set params [dict create t_ref $t_ref fref [expr {1.0 / $t_ref}] t_first [expr {$t_start - 50e-12}] \
        t_high [expr {$t_ref / 2 - 100e-12}] t_stop $t_stop phi0 $phi0 \
        f_target $f_target kvco $kvco v_lock [dict get $fit v_lock] \
        divide $divide vdd_clk $vdd_clk c_vctrl $c_vctrl]
    return [bench::place_deck pump_loop.sp [file join $dir $name.sp] \
        [dict create header.spice $header netlist.spice $netlist] $params [dict keys $params]]
}

# Edges and errors of a finished loop run
# fb swings to ldo B's output, which moves with the bias block's vref, so it
# is read at half of that output's mean.
proc loop_edges {name} {
    global dir t_ref t_start
    set data [wave::read [file join $dir $name.txt]]
    set t [dict get $data time]
    set vdd_clk_run [wave::mean $t [dict get $data v(vdd_clk)] $t_start [lindex $t end]]
    set ref_edges [wave::crossings $t [dict get $data v(ref)] 0.9 rise]
    set fb_edges [wave::crossings $t [dict get $data v(fb)] [expr {$vdd_clk_run / 2}] rise]
    set errors [pump::edge_errors $ref_edges $fb_edges $t_ref]
    return [dict create data $data ref_edges $ref_edges errors $errors vdd_clk $vdd_clk_run]
}

# Oscillator gain and lock voltage
if {[catch {osc::fit [file join $dir fit] $header $netlist $f_target} fit]} {
    bench::fail $fit
}
bench::say "lock at vctrl [format %.3f [dict get $fit v_lock]] V"

# Pump currents
if {[catch {pump::currents $dir $header $netlist $vdd $vdd_clk [dict get $fit v_lock]} currents]} {
    bench::fail $currents
}
lassign $currents i_up i_dn i_off

# Enable step
if {[catch {enable_step [dict get $fit v_lock]} enable_step]} {
    bench::fail $enable_step
}
bench::say "vctrl moved [format %.2f [expr {$enable_step * 1e3}]] mV when the pump was enabled"

# Charge balance
# Two open-loop runs with fb's edge either side of the expected balance give
# the filter's step per cycle over their last cycles, and the closed loop
# starts at the offset where that step is zero. Its error then settles within
# the run, where from an aligned start it still moved after 50 cycles at ss.
# The phase model's edge reaches fb through div8's output stage a few hundred
# picoseconds later, so these offsets put fb's edge near the balance at every
# corner and the line between them stays short.
set balance_offsets {-300e-12 -150e-12}
set balance_cycles 8
set balance_read 4
if {[catch {
    set names {}
    set runs {}
    foreach balance_offset $balance_offsets {
        set name pump_balance_[llength $names]
        lappend names $name
        lappend runs [bench::launch [loop_deck $fit $name 0 $balance_offset $balance_cycles]]
    }
    bench::wait $runs
    set steps {}
    set delays {}
    foreach name $names {
        set run [loop_edges $name]
        set t [dict get $run data time]
        set mid [dict get $run data v(xpump.xlpf.mid)]
        set edges [lrange [dict get $run ref_edges] end-$balance_read end]
        lappend steps [pump::mean_of [pump::cycle_steps $t $mid $edges 1e-9]]
        lappend delays [pump::mean_of [lrange [dict get $run errors] end-[expr {$balance_read - 1}] end]]
    }
    lassign [pump::balance $balance_offsets $steps] offset slope
    set balance_delay [lindex [pump::balance $delays $steps] 0]
} message]} {
    bench::fail $message
}
# Start the loop aligned where the pump's charge falls as fb comes later,
# because the balance is then unstable and the closed loop must show it.
if {$slope < 0} {
    bench::say "the pump's charge falls as fb comes later, so the loop's feedback is positive"
    set offset 0.0
}
bench::say "open loop balances with fb [format %.1f [expr {$balance_delay * 1e12}]] ps after the reference"

# Closed loop and its measurements
if {[catch {
    bench::say "closed loop of $cycles reference cycles started"
    wave::run [loop_deck $fit pump_loop [dict get $fit kvco] $offset $cycles]
    set run [loop_edges pump_loop]
    set data [dict get $run data]
    set t [dict get $data time]
    set errors [dict get $run errors]
    set ref_edges [dict get $run ref_edges]
    set result [pump::static_error $errors $window]
    set t_window [lindex $ref_edges end-$window]
    set vctrl [dict get $data v(vctrl)]
    set amplitude [pump::fourier_amplitude $t $vctrl [expr {1.0 / $t_ref}] $t_window $window]
    set spur [pump::spur_dbc [dict get $fit kvco] $amplitude [expr {1.0 / $t_ref}]]
    lassign [wave::extremes $t $vctrl $t_window [expr {$t_window + $window * $t_ref}]] low high
} message]} {
    bench::fail $message
}
bench::say "[llength $errors] cycles paired, first error [format %.1f [expr {[lindex $errors 0] * 1e12}]] ps"
if {abs([dict get $result drift]) > $drift_limit} {
    bench::say "the error still moves by [format %.2f [expr {[dict get $result drift] * 1e12}]] ps across the window"
}

# Figures, from the schematic
wave::figure kvco_mhz_v [expr {[dict get $fit kvco] / 1e6}]
wave::figure vctrl_lock_v [dict get $fit v_lock]
wave::figure icp_up_ua [expr {$i_up * 1e6}]
wave::figure icp_dn_ua [expr {$i_dn * 1e6}]
wave::figure icp_disabled_ua [expr {$i_off * 1e6}]
wave::figure vdd_clk_v [dict get $run vdd_clk]
wave::figure spe_balance_ps [expr {$balance_delay * 1e12}]
wave::figure spe_ps [expr {[dict get $result mean] * 1e12}]
wave::figure spe_drift_ps [expr {[dict get $result drift] * 1e12}]
wave::figure vctrl_ripple_mv [expr {($high - $low) * 1e3}]
wave::figure spur_dbc $spur
wave::figure enable_step_mv [expr {$enable_step * 1e3}]
bench::finish
