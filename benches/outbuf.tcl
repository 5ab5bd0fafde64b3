# Output buffer bench

set started [clock seconds]
set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]

set run_dir [file join $root build outbuf]
set deck [file join $root benches outbuf.sp]
set supply 1.6
set frequency 4.0e9
set amplitude 0.3
set t0 10e-9
set t1 14e-9
# A fourth field sets the resistors and capacitors apart from the process, as at the crossings
set cases {{tt 25 1.8} {ss 125 1.71} {ff -40 1.89} {ss -40 1.71} {ff 125 1.71} {ss -40 1.71 low} {ff 125 1.71 high}}
if {[llength $argv] > 0} {
    set cases {}
    foreach item $argv {
        lappend cases [split $item :]
    }
}

# Name the commit that the figures come from
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain -- cells benches lib] ne ""} {
    append commit " with changes not yet committed"
}

# Run each corner from the smallest drain swing
file mkdir $run_dir
set netlist [divider::cell_netlist [file join $run_dir netlist_cells.spice] $root {outbuf}]
set results {}
set failed 0
foreach case $cases {
    lassign $case process temp vdd passives
    set label "${process}_[string map {- m} $temp]"
    if {$passives ne ""} {
        append label _rc_$passives
    }
    set dir [file join $run_dir $label]
    set header [divider::corner_header [file join $run_dir header_$label.spice] $process $temp $vdd $passives]
    set path [divider::prepare $dir $deck $header $netlist \
        [dict create supply $supply frequency $frequency amplitude $amplitude tstop $t1]]
    puts "running outbuf $label from a $amplitude V drain swing"
    flush stdout
    divider::run_in $dir $path
    set waves [wave::read [file join $dir outbuf.txt]]
    set t [dict get $waves time]

    # Measure both sides after the self-bias has settled
    set outputs [divider::buffer_outputs $t [list [dict get $waves v(clk_p)] [dict get $waves v(clk_n)]] $supply $t0 $t1]
    set row [dict create label $label process $process temp $temp vdd $vdd \
        passives [expr {$passives eq "" ? "as process" : $passives}] \
        swings [dict get $outputs swings] low_v [dict get $outputs low_v] high_v [dict get $outputs high_v] \
        edge_ps [expr {[dict get $outputs edge_s] * 1e12}] \
        idd_ma [expr {1e3 * [wave::mean $t [dict get $waves idd] $t0 $t1]}]]
    if {[dict get $row swings]} {
        puts [format "  outputs from %.3f to %.3f V, slowest 20 to 80%% edge %.1f ps, %.2f mA" \
            [dict get $row low_v] [dict get $row high_v] [dict get $row edge_ps] [dict get $row idd_ma]]
        if {[dict get $row edge_ps] >= 60} {
            set failed 1
        }
    } else {
        puts [format "  the outputs swing only between %.3f and %.3f V" [dict get $row low_v] [dict get $row high_v]]
        set failed 1
    }
    lappend results $row
}

# Write the record
set handle [open [file join $root doc outbuf.md] w]
puts $handle "# Output buffer

Each side of outbuf takes one drain through a MIM capacitor into two equal gain stages of low-Vt PMOS and NMOS,
the first of which biases itself at its trip point. A second MIM capacitor couples them into a taper of about 2.5
with standard PMOS, whose first stage biases itself too, and the taper drives 250 fF. The low-Vt PMOS keeps the
gain stages out of subthreshold at ss, -40 C on 1.6 V. The taper has a bias of its own because its trip point
differs from the gain stages' and moves with the corner.

This page is written by `make outbuf` (benches/outbuf.tcl, deck benches/outbuf.sp), which runs outside CI, and
was last written from commit $commit. Every figure comes from the schematic. Sines of [format %.2f $amplitude] V amplitude about 1.2 V, in antiphase behind 100 ohm each,
stand in for the drains at [format %.1f [expr {$frequency / 1e9}]] GHz. That is the smallest drain swing that the buffer is
designed for. vdd_clk is a $supply V pin supply in place of ldo B, and each output drives 250 fF. The outputs must
pass 20% and 80% of vdd_clk, with 20 to 80% edges under 60 ps, over the last four nanoseconds of a [expr {int($t1 * 1e9)}] ns run.
The resistors and capacitors follow the process (high at ss, low at ff) as in the sign-off corners, except in
the two runs at the crossings, where they lie the other way.

| Run | Process | Resistors and capacitors | Temperature | vdd | Output low | Output high | Slowest edge | vdd_clk current |
|---|---|---|---|---|---|---|---|---|"
foreach row $results {
    set edge [expr {[dict get $row swings] ? [format "%.1f ps" [dict get $row edge_ps]] : "no swing"}]
    puts $handle [format "| outbuf %s | %s | %s | %s C | %s V | %.3f V | %.3f V | %s | %.2f mA |" \
        [dict get $row label] [dict get $row process] [dict get $row passives] [dict get $row temp] [dict get $row vdd] \
        [dict get $row low_v] [dict get $row high_v] $edge [dict get $row idd_ma]]
}
if {$failed} {
    puts $handle "\nA row that does not swing or misses 60 ps is a listed miss, kept in the table."
}
close $handle
puts "wrote doc/outbuf.md"
puts "finished in [expr {[clock seconds] - $started}] s"
exit $failed
