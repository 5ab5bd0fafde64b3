# Logic clock divider bench

set started [clock seconds]
set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]

set run_dir [file join $root build logic_clocks]
set deck [file join $root benches logic_clocks.sp]
set cases {
    {ff 125 1.71 1.6} {ff 125 1.89 1.6} {ff 125 1.71 1.71} {ff 125 1.89 1.89}
    {ff -40 1.89 1.6} {ss -40 1.71 1.6} {ss 125 1.71 1.6} {tt 25 1.8 1.6}
}
set periods {8e-9 80e-9}
set cycles 18

# Run every case at 125 MHz and at a tenth of it
file mkdir $run_dir
set netlist [divider::cell_netlist [file join $run_dir netlist_cells.spice] $root {div2 div2_keeper div2_static}]
set results {}
foreach case $cases {
    lassign $case process temp vdd supply
    set header [divider::corner_header [file join $run_dir header_${process}_$temp.spice] $process $temp $vdd]
    foreach period $periods {
        set name [format "%s_%s_%s_%s_%gns" $process [string map {- m} $temp] $vdd $supply [expr {$period * 1e9}]]
        set dir [file join $run_dir $name]
        puts "running $name"
        flush stdout
        set errors [divider::logic_clock_run $dir $deck $header $netlist $vdd $supply $period $cycles]
        foreach key {static keeper plain} {
            set $key [dict get $errors $key]
        }
        puts "  static clk divider $static bad periods, cnt_clk divider with keepers $keeper, without keepers $plain"
        lappend results [list $name $process $temp $vdd $supply $period $static $keeper $plain]
    }
}

# Write the record
set handle [open [file join $root doc logic_clocks.md] w]
puts $handle "# Logic clock dividers

The controller's clock (clk) comes from div2_static, a static master-slave divider on vdd fed by the reference.
The band-search counter's clock (cnt_clk) comes from div2_keeper, a TSPC divider on vdd_clk with a keeper on
every node that floats in either clock phase. A TSPC stage without keepers (div2) loses its state at 125 MHz at
ff, 125 C, because its floating nodes leak away within a half-period.

This page is written by `make logic-clocks` (benches/logic_clocks.tcl, deck benches/logic_clocks.sp), which runs
outside CI. Every figure comes from the schematic. The reference and the feedback clock are driven through
50 ohm with 100 ps edges, and each output drives a kit clkbuf_4. The cnt_clk stage normally runs from ldo B at
1.6 V, and the cases at 1.71 V and 1.89 V run it from the chip supply to bracket the leakage. The plain TSPC stage
runs beside the keeper stage on the same input as a reference. A bad period is an output period that does not
last exactly two input periods, counted over $cycles input periods after the first two.

| Run | Process | Temperature | vdd | cnt_clk supply | Input | clk divider bad periods | cnt_clk divider bad periods | Without keepers |
|---|---|---|---|---|---|---|---|---|"
set failed 0
foreach row $results {
    lassign $row name process temp vdd supply period static keeper plain
    puts $handle [format "| logic_clocks %s | %s | %s C | %s V | %s V | %.1f MHz | %d | %d | %d |" \
        $name $process $temp $vdd $supply [expr {1e-6 / $period}] $static $keeper $plain]
    if {$static || $keeper} {
        set failed 1
    }
}
close $handle
puts "wrote doc/logic_clocks.md"
puts "finished in [expr {[clock seconds] - $started}] s"
exit $failed
