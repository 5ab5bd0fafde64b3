# Regulator and bias testbench

set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib ldo.tcl]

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

# Shared netlist head: bias with its pump diode, and a probe source on vref
proc common {title} {
    global header netlist
    return "$title
.include $header
.include $netlist
.options method=trap
xbias iref vref vmid vtail vbias 0 bias
vbsense vdd vbias 0
visense iref idiode 0
xdiode idiode idiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
"
}

proc write_deck {name text} {
    global run_dir
    set path [file join $run_dir $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc load {name} {
    global run_dir
    return [wave::read [file join $run_dir $name]]
}

proc fail {message} {
    puts stderr "ldo bench: $message"
    exit 1
}

# Write the DC deck, a supply sweep from the corner value downward
set dc [common "ldo bench, DC and dropout"]
append dc "vdd vdd 0 $vdd
xa0 vdd oa0 vref vdd 0 ldo ratio=1.5
xa1 vdd oa1 vref vdd 0 ldo ratio=1.5
ra1 oa1 0 $load_a
xb0 vdd ob0 vref vdd 0 ldo ratio=2.0
xb1 vdd ob1 vref vdd 0 ldo ratio=2.0
rb1 ob1 0 $load_b
xc0 vdd oc0 vref vdd 0 ldo ratio=1.90625
xc1 vdd oc1 vref vdd 0 ldo ratio=1.90625
rc1 oc1 0 $load_c
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdd $vdd 1.0 -0.002
let vin = v(vdd)
let vref = v(vref)
let vmid = v(vmid)
let vtail = v(vtail)
let iref = i(visense)
let ibias = i(vbsense)
wrdata [file join $run_dir ldo_dc.txt] vin vref vmid vtail iref ibias v(oa0) v(oa1) v(ob0) v(ob1) v(oc0) v(oc1)
.endc
.end"

# Write the AC deck, vdd rejection then loop gain from the reference
# Index 0 is no load, 1 full load, 2 and 3 the light loads.
set ac [common "ldo bench, rejection and loop gain"]
append ac "vdd vdd 0 dc $vdd ac 0
vprobe vref vrefl 0 ac 0
"
foreach instance {a b c} ratio {1.5 2.0 1.90625} full [list $load_a $load_b $load_c] light [list $light_a $light_b $light_c] {
    foreach index {0 1 2 3} resistor [concat {{}} [list $full] $light] {
        append ac "x$instance$index vdd o$instance$index vrefl vdd 0 ldo ratio=$ratio\n"
        if {$resistor ne ""} {
            append ac "r$instance$index o$instance$index 0 $resistor\n"
        }
    }
}
set nodes {oa0 oa1 oa2 oa3 ob0 ob1 ob2 ob3 oc0 oc1 oc2 oc3}
append ac ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vdd ac=1
ac dec 40 1e3 1e9
"
foreach out $nodes {
    append ac "let ${out}_re = real(v($out))\nlet ${out}_im = imag(v($out))\n"
}
append ac "wrdata [file join $run_dir ldo_psrr.txt] [join [lmap out $nodes {string cat ${out}_re " " ${out}_im}]]
alter vdd ac=0
alter vprobe ac=1
ac dec 40 1e3 1e9
"
foreach out $nodes {
    set instance x[string range $out 1 end]
    append ac "let ${instance}_re = real(v($instance.fb)/v($instance.vrf))\nlet ${instance}_im = imag(v($instance.fb)/v($instance.vrf))\n"
}
append ac "wrdata [file join $run_dir ldo_loop.txt] [join [lmap out $nodes {set instance x[string range $out 1 end]; string cat ${instance}_re " " ${instance}_im}]]
.endc
.end"

# Write the transient deck, power-up of ldo B and C, then soft start and release of ldo A
set tran [common "ldo bench, power-up and soft start"]
append tran ".include $cells
vdd vdd 0 pwl 0 0 10u $vdd
ven enin 0 pwl 0 0 $t_enable 0 [expr {$t_enable + 1e-10}] $vdd $t_disable $vdd [expr {$t_disable + 1e-10}] 0
xbuf enin 0 0 vdd vdd ena sky130_fd_sc_hd__buf_2
xa vdd oa vref ena 0 ldo ratio=1.5
ra oa 0 $load_a
xb vdd ob vref vdd 0 ldo ratio=2.0
rb ob 0 $load_b
xc vdd oc vref vdd 0 ldo ratio=1.90625
rc oc 0 $load_c
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n $t_stop 0 20n
let vin = v(vdd)
wrdata [file join $run_dir ldo_tran.txt] vin v(vref) v(oa) v(ob) v(oc)
.endc
.end"

# Write the vdd_clk deck, ldo B feeding outbuf driven like the oscillator drains
# The drains sit at 1.2 V and swing 0.67 V in opposite phase, each through 100 ohm. The first 250 ns cover
# the buffer's own start and the loop's recovery from the load step. The mean is taken over the last 20 ns
# and the ripple over the last 10 ns, which still holds a slow tail of about 1 mV at ss.
set clk [common "ldo bench, vdd_clk under the output buffer"]
append clk "vdd vdd 0 $vdd
xb vdd vclk vref vdd 0 ldo ratio=2.0
vdrp sdp 0 sin(1.2 0.67 4e9 0 0 0)
vdrn sdn 0 sin(1.2 0.67 4e9 0 0 180)
rdrp sdp drv_p 100
rdrn sdn drv_n 100
xout drv_p drv_n clk_p clk_n vclk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 300n 250n 5p
let idd = -i(vdd)
wrdata [file join $run_dir ldo_clk.txt] v(vclk) v(clk_p) idd
.endc
.end"

# Run the decks
puts "ldo bench: running at vdd $vdd V in $run_dir"
set decks [list [write_deck ldo_dc.sp $dc] [write_deck ldo_ac.sp $ac] [write_deck ldo_tran.sp $tran] [write_deck ldo_clk.sp $clk]]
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
set psrr [load ldo_psrr.txt]
set loop [load ldo_loop.txt]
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
