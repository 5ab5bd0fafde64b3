# Regulator and bias testbench

set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib ldo.tcl]
source [file join $root lib bench.tcl]

# Read the sign-off environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "ldo bench: $name is not set"
        exit 1
    }
}
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set run_dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $run_dir
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Take the corner supply from the header
set handle [open $header r]
set header_text [read $handle]
close $handle
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $header_text -> vdd]} {
    puts stderr "ldo bench: no .param vdd in $header"
    exit 1
}

# Check that the netlist holds the output buffer for the vdd_clk run
set handle [open $netlist r]
set netlist_text [read $handle]
close $handle
if {![regexp -line -nocase {^\s*\.subckt\s+outbuf\s} $netlist_text]} {
    puts stderr "ldo bench: $netlist has no outbuf subcircuit"
    exit 1
}

# Rated loads, 17 mA at 1.20 V, 12 mA at 1.60 V and 3 mA at 1.525 V, and light loads
set load_a [format %.4g [expr {1.20 / 17e-3}]]
set load_b [format %.4g [expr {1.60 / 12e-3}]]
set load_c [format %.4g [expr {1.525 / 3e-3}]]
set light_a [list [format %.4g [expr {1.20 / 1e-3}]] [format %.4g [expr {1.20 / 3e-3}]]]
set light_b [list [format %.4g [expr {1.60 / 1e-3}]] [format %.4g [expr {1.60 / 3e-3}]]]
set light_c [list [format %.4g [expr {1.525 / 0.3e-3}]] [format %.4g [expr {1.525 / 1e-3}]]]

# Timing of the power-up and soft-start run
set t_enable 30e-6
set t_disable 55e-6
set t_stop 60e-6
set b_window 28e-6
set a_window 50e-6

proc load {name} {
    global run_dir
    return [wave::read [file join $run_dir $name]]
}

proc fail {message} {
    puts stderr "ldo bench: $message"
    exit 1
}

# Place the four decks from benches/ with this corner's header, netlist and values
# Each value is also written into the deck's text as it stands, so that the
# deck reads the same numbers as the strings it replaced.
set files [dict create header.spice $header netlist.spice $netlist stdcells.spice $cells]
set loads [dict create r_a $load_a r_b $load_b r_c $load_c]
set light [dict create]
foreach instance {a b c} full [list $load_a $load_b $load_c] pair [list $light_a $light_b $light_c] {
    dict set light r_${instance}1 $full
    dict set light r_${instance}2 [lindex $pair 0]
    dict set light r_${instance}3 [lindex $pair 1]
}
set times [dict create t_enable $t_enable t_enable_end [expr {$t_enable + 1e-10}] \
    t_disable $t_disable t_disable_end [expr {$t_disable + 1e-10}] t_stop $t_stop]
set decks {}
foreach {name params} [list \
        ldo_dc [dict merge [dict create vdd $vdd] $loads] \
        ldo_ac [dict merge [dict create vdd $vdd] $light] \
        ldo_tran [dict merge [dict create vdd $vdd] $loads $times] \
        ldo_clk [dict create vdd $vdd]] {
    if {[catch {bench::place_deck $name.sp [file join $run_dir $name.sp] $files $params [dict keys $params]} deck]} {
        fail $deck
    }
    lappend decks $deck
}

# Run the decks
puts "ldo bench: running at vdd $vdd V in $run_dir"
foreach deck $decks {
    if {[catch {wave::run $deck} message]} {
        fail $message
    }
    puts "ldo bench: finished [file tail $deck]"
}

# Bias figures at the corner supply
set data [load ldo_dc.txt]
proc first {name} {
    global data
    return [lindex [dict get $data $name] 0]
}
wave::figure bias_vref_v [first vref]
wave::figure bias_iref_ua [expr {[first iref] * 1e6}]
wave::figure bias_vmid_v [first vmid]
wave::figure bias_vtail_v [first vtail]
wave::figure bias_idd_ua [expr {[first ibias] * 1e6}]

# Regulator DC figures
foreach instance {a b c} {
    set idle [first v(o${instance}0)]
    set loaded [first v(o${instance}1)]
    wave::figure ${instance}_vout_v $loaded
    wave::figure ${instance}_load_reg_mv [expr {($idle - $loaded) * 1e3}]
    if {[catch {ldo::dropout [dict get $data vin] [dict get $data v(o${instance}1)] 0.01} dropout]} {
        fail "$instance dropout: $dropout"
    }
    wave::figure ${instance}_dropout_margin_mv [expr {($vdd - $dropout) * 1e3}]
}

# Rejection at 1 MHz idle and loaded, and phase margin over the four loads
set psrr [load ldo_ac_psrr.txt]
set loop [load ldo_ac_loop.txt]
foreach instance {a b c} {
    set margins {}
    foreach index {0 1 2 3} {
        set node o$instance$index
        lassign [ldo::loop_gain [dict get $loop x$instance${index}_re] [dict get $loop x$instance${index}_im]] loop_real loop_imaginary
        if {[catch {ldo::phase_margin [dict get $loop frequency] $loop_real $loop_imaginary} margin]} {
            fail "$node phase margin: $margin"
        }
        lappend margins $margin
        if {$index < 2} {
            set label [lindex {idle full} $index]
            wave::figure ${instance}_psrr_1mhz_${label}_db [ldo::rejection_db [dict get $psrr frequency] [dict get $psrr ${node}_re] [dict get $psrr ${node}_im] 1e6]
            wave::figure ${instance}_pm_${label}_deg $margin
        }
    }
    wave::figure ${instance}_pm_min_deg [tcl::mathfunc::min {*}$margins]
}

# Cut the power-up windows of ldo B and C and the soft-start window of ldo A
set wave [load ldo_tran.txt]
set t [dict get $wave time]
set window_b {}
set window_b_t {}
set window_c {}
set window_a {}
set window_a_t {}
foreach time $t vb [dict get $wave v(ob)] vc [dict get $wave v(oc)] va [dict get $wave v(oa)] {
    if {$time <= $b_window} {
        lappend window_b_t $time
        lappend window_b $vb
        lappend window_c $vc
    }
    if {$time >= $t_enable - 1e-6 && $time <= $a_window} {
        lappend window_a_t $time
        lappend window_a $va
    }
}

# Measure each rise against the regulated value of the DC run
set misses {}
foreach instance {b c a} samples [list $window_b $window_c $window_a] times [list $window_b_t $window_b_t $window_a_t] start [list 0 0 $t_enable] {
    set target [first v(o${instance}1)]
    set reached [lindex $samples end]
    wave::figure ${instance}_window_end_pct [expr {100.0 * $reached / $target}]
    if {abs($reached - $target) > 0.05 * $target} {
        lappend misses "ldo $instance reaches $reached V, not $target V, at the end of its window"
        continue
    }
    if {[catch {ldo::rise_time $times $samples 0.1 0.9 0.0 $target} rise]} {
        fail "$instance rise: $rise"
    }
    if {[catch {ldo::reach_time $times $samples [expr {0.95 * $target}]} ready]} {
        fail "$instance settling: $ready"
    }
    wave::figure [expr {$instance eq "a" ? "a_softstart_us" : "${instance}_startup_us"}] [expr {$rise * 1e6}]
    wave::figure ${instance}_ready_us [expr {($ready - $start) * 1e6}]
}
wave::figure a_off_v [wave::at $t [dict get $wave v(oa)] $t_stop]

# Mean, ripple and supply current of vdd_clk under the output buffer
set wave [load ldo_clk.txt]
set t [dict get $wave time]
set vclk [dict get $wave v(vclk)]
lassign [wave::extremes $t $vclk 290e-9 300e-9] low high
wave::figure b_clk_mean_v [wave::mean $t $vclk 280e-9 300e-9]
wave::figure b_clk_ripple_mv [expr {($high - $low) * 1e3}]
wave::figure b_clk_idd_ma [expr {[wave::mean $t [dict get $wave idd] 280e-9 300e-9] * 1e3}]
if {[catch {wave::frequency $t [dict get $wave v(clk_p)] 0.8 280e-9 300e-9} frequency]} {
    fail "outbuf does not toggle: $frequency"
}
wave::figure b_clk_out_ghz [expr {$frequency / 1e9}]

foreach message $misses {
    puts stderr "ldo bench: $message"
}
if {[llength $misses] > 0} {
    exit 1
}
puts "ldo bench: done"
