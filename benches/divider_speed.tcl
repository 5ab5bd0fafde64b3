# First divider speed sweep

set started [clock seconds]
set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]

set run_dir [file join $root build divider_speed]
set deck [file join $root benches divider_speed.sp]
set amplitude 0.3
set frequencies {3.6e9 4.0e9 4.45e9 4.7e9 4.9e9 5.1e9 5.3e9}
# Top band of each process in the sign-off run of the oscillator, plus 5%
set required [dict create tt [expr {4.45e9 * 1.05}] ss [expr {4.25e9 * 1.05}] ff [expr {4.63e9 * 1.05}]]
set cases {{ss 125 1.71} {ss -40 1.71} {tt 25 1.8} {ff -40 1.89} {ff 125 1.71}}
if {[llength $argv] > 0} {
    set cases {}
    foreach item $argv {
        lappend cases [split $item :]
    }
}
set settle 4e-9
set cycles 48
# div8 needs 17 clock edges for a count and then a few fb periods
set counter_cycles 160
set supply_clk 1.6
set window_min $divider::input_clearance

# Run the deck for some input cycles after the settling time, and read it
proc simulate {name process temp vdd frequency count clock_supply} {
    global run_dir deck netlist amplitude settle
    set dir [file join $run_dir $name]
    set header [divider::corner_header [file join $run_dir header_${process}_${temp}_$vdd.spice] $process $temp $vdd]
    set stop [expr {$settle + $count / $frequency}]
    set path [divider::prepare $dir $deck $header $netlist [dict create vdd $vdd frequency $frequency \
        amplitude $amplitude tstep [expr {1.0 / $frequency / 50}] tstop $stop supply_clk $clock_supply]]
    divider::run_in $dir $path
    return [wave::read [file join $dir divider_speed.txt]]
}

# Run one point and count its bad periods
proc run_point {label process temp vdd frequency} {
    global settle cycles supply_clk
    set name [format "%s_%.2fghz_%s" $label [expr {$frequency / 1e9}] $vdd]
    set waves [simulate $name $process $temp $vdd $frequency $cycles $supply_clk]
    set t [dict get $waves time]
    set drive [dict get $waves v(drv_p)]
    set t1 [lindex $t end]
    set half_div [expr {0.5 * [wave::mean $t [dict get $waves v(vdd_div)] $settle $t1]}]
    set first [divider::bad_periods $t $drive 1.2 [dict get $waves v(q1)] $half_div 2 $settle $t1]
    set second [divider::bad_periods $t $drive 1.2 [dict get $waves v(q2)] 0.8 4 $settle $t1]
    set capacitance [divider::input_capacitance $t $drive [dict get $waves iin] $frequency $settle $t1]
    set current [wave::mean $t [dict get $waves idd] $settle $t1]
    return [list $first $second $capacitance $current [expr {2 * $half_div}]]
}

# Time div8 over a longer run
proc run_counter {label process temp vdd frequency clock_supply} {
    global settle counter_cycles
    set name [format "%s_%.2fghz_%s_div8_%s" $label [expr {$frequency / 1e9}] $vdd $clock_supply]
    set waves [simulate $name $process $temp $vdd $frequency $counter_cycles $clock_supply]
    return [divider::div8_timing $waves $clock_supply $settle [lindex [dict get $waves time] end]]
}

file mkdir $run_dir
set netlist [divider::cell_netlist [file join $run_dir netlist_cells.spice] $root {div2_drain div2 div8 bias ldo}]
set results {}
foreach case $cases {
    lassign $case process temp vdd
    set label "${process}_[string map {- m} $temp]"
    set highest 0
    set broken 0
    set rail 0
    foreach frequency [lsort -real -unique [concat $frequencies [dict get $required $process]]] {
        puts [format "running %s at %.2f GHz from a %.2f V drain swing" $label [expr {$frequency / 1e9}] $amplitude]
        flush stdout
        lassign [run_point $label $process $temp $vdd $frequency] first second capacitance current rail
        puts "  [expr {$first ? "first div2 wrong in $first periods" : "first div2 correct"}],\
            [expr {$second ? "second div2 wrong in $second periods" : "second div2 correct"}]"
        lappend results [list $label $frequency $first $second $capacitance $current]
        if {$first == 0 && $second == 0 && !$broken} {
            set highest $frequency
        } else {
            set broken 1
        }
    }
    dict set summary $label [list $process $temp $vdd $highest $rail]
}

# Time div8 at each process's top band plus 5%
set counters {}
foreach case $cases {
    lassign $case process temp vdd
    set label "${process}_[string map {- m} $temp]"
    set frequency [dict get $required $process]
    puts [format "running %s at %.2f GHz for div8's timing" $label [expr {$frequency / 1e9}]]
    flush stdout
    set timing [run_counter $label $process $temp $vdd $frequency $supply_clk]
    puts [format "  div8 bad periods %d, inputs %.0f ps after and %.0f ps before clk, fb %.0f ps after clk" \
        [dict get $timing bad_periods] [expr {[dict get $timing hold_s] * 1e12}] \
        [expr {[dict get $timing setup_s] * 1e12}] [expr {[dict get $timing delay_s] * 1e12}]]
    dict set counters $label $timing
}

# Measure how vdd_clk moves fb's delay, at 4 GHz at typical
set delays {}
foreach clock_supply {1.55 1.65} {
    puts "running tt_25 at 4.00 GHz with vdd_clk at $clock_supply V for fb's supply sensitivity"
    flush stdout
    lappend delays [dict get [run_counter tt_25 tt 25 1.8 4.0e9 $clock_supply] delay_s]
}
set delay_slope [expr {([lindex $delays 1] - [lindex $delays 0]) / 0.1}]
puts [format "fb delay %.1f ps at 1.55 V, %.1f ps at 1.65 V, %.0f ps/V" \
    [expr {[lindex $delays 0] * 1e12}] [expr {[lindex $delays 1] * 1e12}] [expr {$delay_slope * 1e12}]]

# Measure how vdd moves the load on the drain through ldo C, at 4 GHz at typical
set loads {}
foreach vdd {1.71 1.89} {
    puts "running tt_25 at 4.00 GHz with vdd at $vdd V for the load's supply sensitivity"
    flush stdout
    lappend loads [lindex [run_point tt_25 tt 25 $vdd 4.0e9] 2]
}
set sensitivity [expr {([lindex $loads 1] - [lindex $loads 0]) / 0.18}]
puts [format "drain load %.2f fF at 1.71 V, %.2f fF at 1.89 V, %.3f fF/V" \
    [expr {[lindex $loads 0] * 1e15}] [expr {[lindex $loads 1] * 1e15}] [expr {$sensitivity * 1e15}]]

# Name the commit that the figures come from
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain -- cells benches lib] ne ""} {
    append commit " with changes not yet committed"
}

# Write the record
set handle [open [file join $root doc divider_speed.md] w]
puts $handle "# First divider speed

The first divider (div2_drain) and its dummy run from ldo C at 1.525 V. The cell takes a drain through a MIM
capacitor into two low-Vt NMOS stages with resistor loads, then a low-Vt inverter at its own trip point and a
driver clock a TSPC divide-by-2. Every stage biases itself through a high resistor, so that its input rests at
its own operating point and not at a level set by a supply. The same cell, as a dummy, loads the other drain.

This page is written by `make divider-speed` (benches/divider_speed.tcl, deck benches/divider_speed.sp), which
runs outside CI. Every figure comes from the schematic, at commit $commit. A sine of [format %.2f $amplitude] V amplitude about 1.2 V, behind 100 ohm,
stands in for the drain. That is the smallest drain swing that the divider is designed for. The first divider
runs from ldo C with the bias block, both on vdd, so its supply is ldo C's own level at each corner and
temperature. It is loaded by the second div2, which drives div8, and both run from a 1.6 V pin supply in place
of ldo B. A division is correct when every output period in the $cycles input cycles after the first [expr {int($settle * 1e9)}] ns lasts exactly
two input periods (four for the second div2). The first divider must divide correctly up to the top band of its
process corner plus 5%, from the oscillator's sign-off run (4.45, 4.25 and 4.63 GHz at tt, ss and ff). The
sweep includes that frequency.

div8 is a twisted ring of four transmission-gate flops, all on the second div2's output (clk), and fb is
buffered from the last flop. It is timed at the same top frequencies over $counter_cycles input cycles. Every input of its
flops (qn3, q0, d2 and q2) must change at least [format %.0f [expr {$window_min * 1e12}]] ps after a rising edge of clk and at least [format %.0f [expr {$window_min * 1e12}]] ps
before the next, with no bad fb period against a ratio of 8. Both windows and fb's delay are timed at half of vdd_clk.

## Highest frequency divided correctly

| Run | Process | Temperature | vdd | ldo C | Highest correct | Required | Met |
|---|---|---|---|---|---|---|---|"
set failed 0
foreach label [dict keys $summary] {
    lassign [dict get $summary $label] process temp vdd highest rail
    set need [dict get $required $process]
    set met [expr {$highest >= $need ? "yes" : "no"}]
    if {$highest < $need} {
        set failed 1
    }
    set shown [expr {$highest > 0 ? "[format %.2f [expr {$highest / 1e9}]] GHz" : "none"}]
    puts $handle [format "| divider_speed %s | %s | %s C | %s V | %.3f V | %s | %.2f GHz | %s |" \
        $label $process $temp $vdd $rail $shown [expr {$need / 1e9}] $met]
}
puts $handle "
## div8 timing

| Run | Input | Bad fb periods | Nearest input after clk | Nearest input before clk | fb after clk | Met |
|---|---|---|---|---|---|---|"
foreach label [dict keys $counters] {
    set timing [dict get $counters $label]
    set need [dict get $required [lindex [dict get $summary $label] 0]]
    set hold [dict get $timing hold_s]
    set setup [dict get $timing setup_s]
    set ok [expr {[dict get $timing bad_periods] == 0 && $hold >= $window_min && $setup >= $window_min}]
    if {!$ok} {
        set failed 1
    }
    set nodes [lmap key {hold_input setup_input} {regsub {^v\(xcounter\.(.*)\)$} [dict get $timing $key] {\1}}]
    puts $handle [format "| divider_speed %s | %.2f GHz | %d | %.0f ps (%s) | %.0f ps (%s) | %.0f ps | %s |" $label \
        [expr {$need / 1e9}] [dict get $timing bad_periods] [expr {$hold * 1e12}] [lindex $nodes 0] \
        [expr {$setup * 1e12}] [lindex $nodes 1] [expr {[dict get $timing delay_s] * 1e12}] \
        [expr {$ok ? "yes" : "no"}]]
}
puts $handle "
At tt, 25 C and 4 GHz, fb's delay after clk is [format %.1f [expr {[lindex $delays 0] * 1e12}]] ps with vdd_clk at 1.55 V and [format %.1f [expr {[lindex $delays 1] * 1e12}]] ps at
1.65 V, which is [format %.0f [expr {$delay_slope * 1e12}]] ps/V.

## Load on the drain

The first divider's load on the drain at 4 GHz at tt is [format %.2f [expr {[lindex $loads 0] * 1e15}]] fF with vdd at 1.71 V and
[format %.2f [expr {[lindex $loads 1] * 1e15}]] fF at 1.89 V, through ldo C, which is [format %.3f [expr {$sensitivity * 1e15}]] fF/V of vdd for one divider.

## Every point

Bad periods count the output periods that did not last exactly the divide ratio. The input capacitance is the
first divider's load on the drain at the fundamental, taken from the source current. The current is the first
divider's draw from ldo C.

| Run | Input | First div2 bad periods | Second div2 bad periods | Input capacitance | ldo C current |
|---|---|---|---|---|---|"
foreach row $results {
    lassign $row label frequency first second capacitance current
    puts $handle [format "| divider_speed %s | %.2f GHz | %d | %d | %.1f fF | %.2f mA |" $label \
        [expr {$frequency / 1e9}] $first $second [expr {$capacitance * 1e15}] [expr {$current * 1e3}]]
}
close $handle
puts "wrote doc/divider_speed.md"
puts "finished in [expr {[clock seconds] - $started}] s"
exit $failed
