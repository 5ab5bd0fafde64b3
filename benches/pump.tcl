# Detector and pump bench

set started [clock seconds]
set root [pwd]
source [file join $root lib pump.tcl]
source [file join $root lib osc.tcl]

# Take this bench's place in the slot queue from its time limit and planned minutes
# A pump run took about 1.5 minutes in the clean-clone CI runs of a479520 and 1b63ce0.
wave::set_deadline [file join $root signoff benco.toml] pump 1.5

proc say {text} {
    puts "pump: $text"
    flush stdout
}

proc write_deck {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Read the sign-off's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "pump bench: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd $::env(SIGNOFF_VDD)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
file mkdir $dir

set top [file join $root cells benco.spice]
set osdi [file join $root build osdi phase_osc.osdi]
set model_source [file join $root models phase_osc.va]
if {![file exists $osdi] || [file mtime $osdi] < [file mtime $model_source]} {
    puts stderr "pump bench: $osdi is missing or older than its source; run make osdi"
    exit 1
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

# Detector, pump, filter, bias and regulator B, with the hold switch open
proc pump_deck_start {title} {
    global header netlist top
    return "* $title
.include $header
.include $netlist
.include $top
.include $osc::cells_spice
.options method=trap reltol=1e-4

vsupply vdd 0 {vdd}
xpump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd 0 benco_pump
xldob vdd vdd_clk vref vdd 0 ldo ratio=2.0
vhold_in hold_in 0 0
xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2"
}

# Step of vctrl when the pump is enabled
# The detector sees no edge, so the pump's switches rest on the dump and
# only cp_en moves. Its flops start reset.
proc enable_step {v_lock} {
    global dir
    set t_enable 20e-9
    set t_stop 200e-9
    set deck [write_deck [file join $dir pump_enable.sp] "[pump_deck_start {Benco pump enable step}]
vref_in ref 0 0
vfb_in fb 0 0
xvaractors vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ the varactor network seen through its coupling capacitors
ven_in cp_en_in 0 pwl(0 0 $t_enable 0 [expr {$t_enable + 100e-12}] {vdd})
xcp_en cp_en_in 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2

.ic v(vctrl)=$v_lock v(xpump.xlpf.mid)=$v_lock v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0

[wave::control "
tran 50p $t_stop 0 250p
wrdata [file join $dir pump_enable.txt] v(vctrl) v(cp_en)
"]
.end"]
    wave::run $deck
    set data [wave::read [file join $dir pump_enable.txt]]
    set t [dict get $data time]
    set vctrl [dict get $data v(vctrl)]
    set before [wave::at $t $vctrl [expr {$t_enable - 1e-9}]]
    set after [wave::at $t $vctrl [expr {$t_stop - 1e-9}]]
    return [expr {$after - $before}]
}

# Closed loop
# Detector, pump, filter, bias and regulator B are transistors, with the
# phase-domain oscillator and divider at the measured gain.
proc closed_loop {fit} {
    global dir osdi vdd_clk
    global t_ref divide f_target c_vctrl cycles t_start
    set kvco [dict get $fit kvco]
    set v_lock [dict get $fit v_lock]

    # Start in lock: vctrl at the 4.0 GHz voltage, fb's 50% point on the reference's
    set phi0 [expr {-2 * acos(-1) * fmod($t_start / $t_ref, 1.0)}]
    set t_stop [expr {$t_start + ($cycles + 0.5) * $t_ref}]
    set deck [write_deck [file join $dir pump_loop.sp] "[pump_deck_start {Benco pump closed loop}]
vref_source ref_source 0 pulse(0 1.8 [expr {$t_start - 50e-12}] 100p 100p [expr {$t_ref / 2 - 100e-12}] $t_ref)
rref_source ref_source ref 50
nosc vctrl fb phase 0 pump_osc
.model pump_osc phase_osc f0=$f_target kvco=$kvco vc0=$v_lock n=$divide fref=[expr {1.0 / $t_ref}] vhigh=$vdd_clk cin=$c_vctrl phi0=$phi0

* cp_en, and the controller's synchroniser on pe
ven_in cp_en_in 0 {vdd}
xcp_en cp_en_in 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
xpe_load pe 0 0 vdd vdd pe_sync sky130_fd_sc_hd__buf_2

.ic v(vctrl)=$v_lock v(xpump.xlpf.mid)=$v_lock v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0

[wave::control "
tran 50p $t_stop 0 250p
wrdata [file join $dir pump_loop.txt] v(ref) v(fb) v(vctrl) v(phase)
" $osdi]
.end"]
    say "closed loop of $cycles reference cycles started"
    wave::run $deck
    return [wave::read [file join $dir pump_loop.txt]]
}

# Oscillator gain and lock voltage
if {[catch {osc::fit [file join $dir fit] $header $netlist $f_target} fit]} {
    puts stderr "pump bench: $fit"
    exit 1
}
say "corner $corner, lock at vctrl [format %.3f [dict get $fit v_lock]] V"

# Pump currents
if {[catch {pump::currents $dir $header $netlist $vdd $vdd_clk [dict get $fit v_lock]} currents]} {
    puts stderr "pump bench: $currents"
    exit 1
}
lassign $currents i_up i_dn i_off

# Enable step
if {[catch {enable_step [dict get $fit v_lock]} enable_step]} {
    puts stderr "pump bench: $enable_step"
    exit 1
}
say "vctrl moved [format %.2f [expr {$enable_step * 1e3}]] mV when the pump was enabled"

# Closed loop and its measurements
if {[catch {
    set data [closed_loop $fit]
    set t [dict get $data time]
    set ref_edges [wave::crossings $t [dict get $data v(ref)] 0.9 rise]
    set fb_edges [wave::crossings $t [dict get $data v(fb)] [expr {$vdd_clk / 2}] rise]
    set errors [pump::edge_errors $ref_edges $fb_edges $t_ref]
    set result [pump::static_error $errors $window]
    set t_window [lindex $ref_edges end-$window]
    set vctrl [dict get $data v(vctrl)]
    set amplitude [pump::fourier_amplitude $t $vctrl [expr {1.0 / $t_ref}] $t_window $window]
    set spur [pump::spur_dbc [dict get $fit kvco] $amplitude [expr {1.0 / $t_ref}]]
    lassign [wave::extremes $t $vctrl $t_window [expr {$t_window + $window * $t_ref}]] low high
} message]} {
    puts stderr "pump bench: $message"
    exit 1
}
say "[llength $errors] cycles paired, first error [format %.1f [expr {[lindex $errors 0] * 1e12}]] ps"
if {abs([dict get $result drift]) > $drift_limit} {
    say "the error still moves by [format %.2f [expr {[dict get $result drift] * 1e12}]] ps across the window"
}

# Figures, from the schematic
wave::figure kvco_mhz_v [expr {[dict get $fit kvco] / 1e6}]
wave::figure vctrl_lock_v [dict get $fit v_lock]
wave::figure icp_up_ua [expr {$i_up * 1e6}]
wave::figure icp_dn_ua [expr {$i_dn * 1e6}]
wave::figure icp_disabled_ua [expr {$i_off * 1e6}]
wave::figure spe_ps [expr {[dict get $result mean] * 1e12}]
wave::figure spe_drift_ps [expr {[dict get $result drift] * 1e12}]
wave::figure vctrl_ripple_mv [expr {($high - $low) * 1e3}]
wave::figure spur_dbc $spur
wave::figure enable_step_mv [expr {$enable_step * 1e3}]
puts [format "pump: finished in %d s, %.1f core-minutes of ngspice" [expr {[clock seconds] - $started}] [expr {[wave::child_seconds] / 60.0}]]
