# Output buffer bench

set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "outbuf.tcl: $name is not set"
        exit 1
    }
}
set frequency 4.0e9
set supply 1.6
set t0 10e-9
set t1 14e-9

# Write the deck
# vdd_clk is a 1.6 V pin supply here, in place of ldo B, so the current is the buffer's alone.
set deck [file join $::env(SIGNOFF_DIR) outbuf.sp]
set data [file join $::env(SIGNOFF_DIR) outbuf.txt]
set handle [open $deck w]
puts $handle "Output buffer at 4 GHz into 250 fF
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
vdd_clk vdd_clk 0 $supply
* drain stand-ins: 1.2 V, 0.67 V sines in antiphase, 100 ohm each
vdrain_p source_p 0 sin(1.2 0.67 $frequency)
vdrain_n source_n 0 sin(1.2 -0.67 $frequency)
rdrain_p source_p drv_p 100
rdrain_n source_n drv_n 100
xdut drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f
.options method=trap
.tran 1p [expr {$t1}]
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let idd = -i(vdd_clk)
let iin_p = (v(source_p) - v(drv_p)) / 100
let iin_n = (v(source_n) - v(drv_n)) / 100
wrdata $data v(drv_p) v(drv_n) v(clk_p) v(clk_n) idd iin_p iin_n
.endc
.end"
close $handle

# Run it
puts "running outbuf at $::env(SIGNOFF_HEADER)"
wave::run $deck
set waves [wave::read $data]
set t [dict get $waves time]

# Measure both sides
# The self-bias settles in about 10 ns, so only the last four cycles count.
set swings {}
foreach side {p n} {
    set v [dict get $waves v(clk_$side)]
    lassign [divider::swing $t $v $t0 $t1] low high
    if {$high - $low < 0.8 * $supply} {
        puts stderr "outbuf.tcl: clk_$side swings only [format %.3f [expr {$high - $low}]] V, edges not measured"
        exit 1
    }
    lappend swings [expr {$high - $low}]
    wave::figure rise_ps_$side [expr {1e12 * [divider::edge_time $t $v rise $t0 $t1]}]
    wave::figure fall_ps_$side [expr {1e12 * [divider::edge_time $t $v fall $t0 $t1]}]
    wave::figure cin_ff_$side [expr {1e15 * [divider::input_capacitance $t [dict get $waves v(drv_$side)] \
        [dict get $waves iin_$side] $frequency $t0 $t1]}]
}
wave::figure swing_v [tcl::mathfunc::min {*}$swings]
wave::figure idd_ma [expr {1e3 * [wave::mean $t [dict get $waves idd] $t0 $t1]}]
