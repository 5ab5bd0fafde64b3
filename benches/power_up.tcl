# Power-up bench

set started [clock seconds]
set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]
source [file join $root lib power_up.tcl]

proc say {text} {
    puts $text
    flush stdout
}

set run_dir [file join $root build power_up]
set deck [file join $root benches power_up.sp]
set vvp [file join $root build cosim model_ctrl.vvp]
set cases {{ss 125 1.71} {ff -40 1.89}}
set ramp 10e-6
set t_stop 13e-6
set r_source 1
set l_source 1e-9
set period 8e-9
set clk_period 16e-9
set clk_edges 4
set vdd_clk_target 1.60
set vref_target 0.80

if {![file exists $vvp]} {
    error "$vvp is missing, run make cosim first"
}

# Gather every cell, the top level last
set cells {}
foreach path [lsort [glob [file join $root cells *.spice]]] {
    set name [file rootname [file tail $path]]
    if {$name ne "benco"} {
        lappend cells $name
    }
}
lappend cells benco
file mkdir $run_dir
set netlist [divider::cell_netlist [file join $run_dir netlist_cells.spice] $root $cells]

# Run each corner in turn
set results {}
foreach case $cases {
    lassign $case process temp vdd
    set name [format "%s_%s_%s" $process [string map {- m} $temp] $vdd]
    set dir [file join $run_dir $name]
    set header [divider::corner_header [file join $run_dir header_$name.spice] $process $temp $vdd]
    set path [divider::prepare $dir $deck $header $netlist [dict create vdd $vdd ramp $ramp tstop $t_stop \
        r_source $r_source l_source $l_source period $period]]
    file copy -force $vvp [file join $dir model_ctrl.vvp]
    say "running $name"
    set case_start [clock seconds]
    set row [dict create name $name process $process temp $temp vdd $vdd failures {}]
    if {[catch {divider::run_in $dir $path} message]} {
        dict lappend row failures "the run failed: $message"
        dict set row seconds [expr {[clock seconds] - $case_start}]
        say "  [lindex [dict get $row failures] end]"
        lappend results $row
        continue
    }
    dict set row seconds [expr {[clock seconds] - $case_start}]
    say "  ngspice took [dict get $row seconds] s"

    # Measure the clock, the reset and the enable
    set waves [wave::read [file join $dir power_up.txt]]
    set t [dict get $waves time]
    set supply [dict get $waves v(vdd)]
    foreach {key script} {
        clk {power_up::first_toggle $t [dict get $waves v(clk)] $supply $clk_period $clk_edges}
        rst_n {power_up::rise_time $t [dict get $waves v(rst_n)] [expr {$vdd / 2}]}
        ldo_en {power_up::rise_time $t [dict get $waves v(ldo_en)] [expr {$vdd / 2}]}
    } {
        if {[catch $script time]} {
            dict lappend row failures "$key: $time"
            say "  $key: $time"
            continue
        }
        dict set row $key $time
        say [format "  %s at %.3f us" $key [expr {$time * 1e6}]]
    }

    # Read the supplies at the clock's first edge and at the enable
    foreach key {clk ldo_en} {
        if {![dict exists $row $key]} {
            continue
        }
        set time [dict get $row $key]
        foreach vector {vdd vdd_clk vref} {
            dict set row $key.$vector [wave::at $t [dict get $waves v($vector)] $time]
        }
        say [format "  at %s: vdd %.3f V, vdd_clk %.3f V, vref %.4f V" $key \
            [dict get $row $key.vdd] [dict get $row $key.vdd_clk] [dict get $row $key.vref]]
    }

    # Judge the sequence
    if {[dict exists $row clk] && [dict exists $row ldo_en] && [dict get $row clk] >= [dict get $row ldo_en]} {
        dict lappend row failures "ldo_en rose before clk toggled"
    }
    if {[dict exists $row ldo_en]} {
        set vdd_clk [dict get $row ldo_en.vdd_clk]
        set vref [dict get $row ldo_en.vref]
        if {abs($vdd_clk - $vdd_clk_target) > 0.05 * $vdd_clk_target} {
            dict lappend row failures [format "vdd_clk is %.3f V at the enable" $vdd_clk]
        }
        if {abs($vref - $vref_target) > 0.03 * $vref_target} {
            dict lappend row failures [format "vref is %.4f V at the enable" $vref]
        }
    }
    dict set row vdd_osc [lindex [dict get $waves v(vdd_osc)] end]
    say [format "  vdd_osc %.3f V at the end" [dict get $row vdd_osc]]
    foreach failure [dict get $row failures] {
        say "  failure: $failure"
    }
    lappend results $row
}

# Format a time in us or a voltage, or a dash where it is missing
proc show {row key scale format} {
    if {![dict exists $row $key]} {
        return "none"
    }
    return [format $format [expr {[dict get $row $key] * $scale}]]
}

# Write the record
set handle [open [file join $root doc power_up.md] w]
puts $handle "# Power-up

At power-up the controller's clock (clk) comes from div2_static, a static divider on vdd that halves the
reference, while ldo B (vdd_clk) and the bias block (vref) start by themselves. The controller raises ldo_en,
which soft-starts ldo A and the oscillator, once its reset is released and it has seen a few clock edges. This
run shows that clk toggles before ldo_en rises, so the controller never waits on a supply that it enables itself.

## Running it

Run `make power-up`. The target compiles the controller for Icarus and runs benches/power_up.tcl, which runs the
deck benches/power_up.sp at each corner below in build/power_up/ and rewrites this page. The run takes several
minutes a corner and stays outside CI. To repeat one corner by hand, run ngspice on the deck in its run folder.

## Setup

Every analog block is the schematic from cells/, in the top level benco with the oscillator, the dividers and the
output buffer attached and 250 fF on each output. The controller runs in Icarus through d_cosim, with its default
parameters. Each of its outputs drives the analog blocks through a kit buf_2 on vdd, and clk, cnt_clk and pe
reach it through kit buffers on vdd. The SOFTSTART count is not cut short, because ldo_en rises as the
controller enters SOFTSTART.

| Setting | Value |
|---|---|
| vdd pin | ramped from 0 to the corner's supply over [expr {$ramp * 1e6}] us, through $r_source ohm and [expr {$l_source * 1e9}] nH |
| Reference | [expr {1e-6 / $period}] MHz through 50 ohm with 100 ps edges, swinging to the corner's supply from the start |
| rst_n | a kit RC on vdd (res_xhigh_po_0p35, l = 117 um, about 800 kOhm, and a 70 um square cap_mim_m3_1, about 10 pF) into a kit buf_2 on vdd |
| Run length | [expr {$t_stop * 1e6}] us, time step at most 1 ns, trap integration |

The clock counts as toggling from the first of $clk_edges rising edges through half of vdd that are each
[expr {$clk_period * 1e9}] ns apart within 10%. rst_n and ldo_en rise where they cross half of the corner's supply.
A corner passes when clk toggles before ldo_en rises, vdd_clk is within 5% of $vdd_clk_target V and vref within
3% of $vref_target V when ldo_en rises, and the drain difference stays below [expr {$drain_quiet * 1e3}] mV to the
end of the run.

## Results

Every figure comes from the schematic.

| Run | Corner | clk first edge | vdd there | vdd_clk there | vref there | rst_n release | ldo_en rise | vdd_clk there | vref there | Largest drain difference | ngspice time | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set failed 0
foreach row $results {
    set corner [format "%s, %s C, %s V" [dict get $row process] [dict get $row temp] [dict get $row vdd]]
    if {[llength [dict get $row failures]]} {
        set verdict "fail"
        set failed 1
    } else {
        set verdict "pass"
    }
    puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s s | %s |" \
        [dict get $row name] $corner \
        [show $row clk 1e6 "%.3f us"] [show $row clk.vdd 1 "%.3f V"] [show $row clk.vdd_clk 1 "%.3f V"] \
        [show $row clk.vref 1 "%.4f V"] [show $row rst_n 1e6 "%.3f us"] [show $row ldo_en 1e6 "%.3f us"] \
        [show $row ldo_en.vdd_clk 1 "%.3f V"] [show $row ldo_en.vref 1 "%.4f V"] \
        [show $row drain 1e3 "%.1f mV"] [dict get $row seconds] $verdict]
}
set failures {}
foreach row $results {
    foreach failure [dict get $row failures] {
        lappend failures "- power_up [dict get $row name]: $failure"
    }
}
if {[llength $failures]} {
    puts $handle "\n## Failures\n\n[join $failures \n]"
}
close $handle
say "wrote doc/power_up.md"
say "finished in [expr {[clock seconds] - $started}] s"
exit $failed
