# First divider speed sweep

set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]

set run_dir [file join $root build divider_speed]
file mkdir $run_dir
set frequencies {3.6e9 4.0e9 4.45e9 4.7e9 5.0e9 5.3e9}
set required 4.7e9
set cases {{ss 125 1.71} {ss -40 1.71}}
if {[llength $argv] > 0} {
    set cases {}
    foreach item $argv {
        lappend cases [split $item :]
    }
}

# Write a corner header from the PDK
proc write_header {path process temp vdd} {
    set levels [dict create tt {nom nom typical typical} ss {high high high high} ff {low low low low}]
    lassign [dict get $levels $process] res cap rescap_res rescap_cap
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set handle [open $path w]
    puts $handle "* $process, $temp C, $vdd V"
    puts $handle ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap_res}__cap_${rescap_cap}.spice rescap/res_${rescap_res}__cap_${rescap_cap}__lin.spice] {
        puts $handle ".include [file join $base $file]"
    }
    puts $handle ".option seed=1\n.temp $temp\n.param vdd=$vdd"
    close $handle
}

# Write one deck: drain-like source, first and second div2, div8
proc write_deck {path header frequency vdd data} {
    set step [expr {1.0 / $frequency / 50}]
    set stop [expr {2e-9 + 48.0 / $frequency}]
    set handle [open $path w]
    puts $handle "First div2 at [format %.3f [expr {$frequency / 1e9}]] GHz
.include $header
.include [file join $::root cells div2.spice]
.include [file join $::root cells div8.spice]
* vdd_clk comes from a 1.6 V pin supply here, in place of ldo B
vdd vdd 0 $vdd
vdd_clk vdd_clk 0 1.6
* drain stand-in: 1.2 V, 0.67 V sine, 100 ohm
vdrain source 0 sin(1.2 0.67 $frequency)
rdrain source drv_p 100
xfirst drv_p q1 qb1 vdd 0 div2
xsecond q1 q2 qb2 vdd_clk 0 div2
xcounter q2 fb vdd_clk 0 div8
cpfd fb 0 10f
.options method=trap
.tran $step $stop
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let iin = (v(source) - v(drv_p)) / 100
wrdata $data v(drv_p) v(q1) v(q2) iin
.endc
.end"
    close $handle
}

set results {}
foreach case $cases {
    lassign $case process temp vdd
    set label "${process}_[string map {- m} $temp]"
    set header [file join $run_dir header_$label.spice]
    write_header $header $process $temp $vdd
    set highest 0
    set broken 0
    foreach frequency $frequencies {
        set name [format "%s_%.2fghz" $label [expr {$frequency / 1e9}]]
        set deck [file join $run_dir $name.sp]
        set data [file join $run_dir $name.txt]
        puts "running $name"
        write_deck $deck $header $frequency $vdd $data
        wave::run $deck
        set waves [wave::read $data]
        set t [dict get $waves time]
        set t0 2e-9
        set t1 [lindex $t end]
        set drive [dict get $waves v(drv_p)]
        set first [divider::bad_periods $t $drive 1.2 [dict get $waves v(q1)] [expr {$vdd / 2}] 2 $t0 $t1]
        set second [divider::bad_periods $t $drive 1.2 [dict get $waves v(q2)] 0.8 4 $t0 $t1]
        set capacitance [divider::input_capacitance $t $drive [dict get $waves iin] $frequency $t0 $t1]
        puts "  $name: [expr {$first ? "first div2 wrong in $first periods" : "first div2 correct"}],\
            [expr {$second ? "second div2 wrong in $second periods" : "second div2 correct"}]"
        lappend results [list $process $temp $vdd $frequency $first $second $capacitance]
        if {$first == 0 && !$broken} {
            set highest $frequency
        } else {
            set broken 1
        }
    }
    dict set summary $label [list $process $temp $vdd $highest]
}

# Write the record
set handle [open [file join $root doc divider_speed.md] w]
puts $handle "# First divider speed

This page is written by `make divider-speed` (benches/divider_speed.tcl), which runs outside CI.
Every figure comes from the schematic (cells/div2.spice and cells/div8.spice), with a sine source standing in
for the drains: 1.2 V DC, 0.67 V amplitude, through 100 ohm into the first div2's clock input. The first div2 is
loaded by the second div2, which drives div8. The second div2 and div8 run from a 1.6 V pin supply in place of ldo B.
A division is correct when every output period in the 48 input cycles after the first 2 ns lasts exactly two input periods
(four for the second div2). The first div2 must divide correctly up to the top band plus 5% ([format %.2f [expr {$required / 1e9}]] GHz).

## Highest frequency divided correctly

| Run | Process | Temperature | vdd | Highest correct | Required met |
|---|---|---|---|---|---|"
foreach label [dict keys $summary] {
    lassign [dict get $summary $label] process temp vdd highest
    set met [expr {$highest >= $required ? "yes" : "no"}]
    set shown [expr {$highest > 0 ? "[format %.2f [expr {$highest / 1e9}]] GHz" : "none"}]
    puts $handle "| divider_speed $label | $process | $temp C | $vdd V | $shown | $met |"
}
puts $handle "
## Every point

Bad periods count the output periods that did not last exactly the divide ratio. The input capacitance is the
first div2's load on the drain node at the fundamental, taken from the source current.

| Run | Input | First div2 bad periods | Second div2 bad periods | Input capacitance |
|---|---|---|---|---|"
foreach row $results {
    lassign $row process temp vdd frequency first second capacitance
    puts $handle [format "| divider_speed %s_%s | %.2f GHz | %d | %d | %.1f fF |" $process [string map {- m} $temp] \
        [expr {$frequency / 1e9}] $first $second [expr {$capacitance * 1e15}]]
}
close $handle
puts "wrote doc/divider_speed.md"

set failed 0
foreach label [dict keys $summary] {
    if {[lindex [dict get $summary $label] 3] < $required} {
        puts "$label does not reach the required frequency"
        set failed 1
    }
}
exit $failed
