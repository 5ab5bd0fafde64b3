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
set cases {{tt 25 1.8} {ss 125 1.71} {ff -40 1.89}}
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

# Measure one finished run
proc measure {row dir} {
    global clk_period clk_edges vdd_clk_target vref_target
    set vdd [dict get $row vdd]

    # Measure the clock, the reset and the enable
    set waves [wave::read [file join $dir power_up.txt]]
    set t [dict get $waves time]
    set supply [dict get $waves v(vdd)]
    foreach {key script} {
        clk {power_up::first_toggle $t [dict get $waves v(clk)] $supply $clk_period $clk_edges}
        rst_pin {power_up::rise_time $t [dict get $waves v(rst_pin)] [expr {$vdd / 2}]}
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

    # Time from which vref and vdd_clk stay within their bands
    foreach {vector target tolerance} [list vref $vref_target 0.03 vdd_clk $vdd_clk_target 0.05] {
        if {[catch {power_up::settle_time $t [dict get $waves v($vector)] $target $tolerance} time]} {
            dict lappend row failures "$vector: $time"
            say "  $vector: $time"
            continue
        }
        dict set row $vector.settled $time
        say [format "  %s settled at %.3f us" $vector [expr {$time * 1e6}]]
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
        foreach vector {vref vdd_clk} {
            if {[dict exists $row $vector.settled] && [dict get $row $vector.settled] >= [dict get $row ldo_en]} {
                dict lappend row failures "$vector settles after the enable"
            }
        }
    }
    dict set row vdd_osc [lindex [dict get $waves v(vdd_osc)] end]
    say [format "  vdd_osc %.3f V at the end" [dict get $row vdd_osc]]
    foreach failure [dict get $row failures] {
        say "  failure: $failure"
    }
    return $row
}

# Format a time in us or a voltage, or a dash where it is missing
proc show {row key scale format} {
    if {![dict exists $row $key]} {
        return "none"
    }
    return [format $format [expr {[dict get $row $key] * $scale}]]
}

# Commit of the tree, marked where the cells, benches or library differ from it
proc source_commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "unknown"
    }
    if {![catch {exec git -C $root status --porcelain -- cells benches lib} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Write the record, with a row for every corner
proc write_record {results} {
    global root ramp r_source l_source period t_stop clk_period clk_edges vdd_clk_target vref_target
    set handle [open [file join $root doc power_up.md] w]
    puts $handle "# Power-up

<!-- Written by benches/power_up.tcl (make power-up). Edit the script, not this page. -->

At power-up the controller's clock (clk) comes from div2_static, a static divider on vdd that halves the
reference, while ldo B (vdd_clk) and the bias block (vref) start by themselves. The controller raises ldo_en,
which soft-starts ldo A and the oscillator, once its reset is released and it has seen a few clock edges. This
run shows that clk toggles before ldo_en rises, so the controller never waits on a supply that it enables
itself, and that vref and vdd_clk have settled by the time ldo_en rises.

The bias block cannot run until vdd covers the source-gate voltage of its PMOS mirrors, 1.2 to 1.4 V, so its
core starts near 1.25 V at ss, 125 C and near the top of the ramp at tt and ff. A kick on the core's mirror gate
turns the core on as soon as the beta multiplier runs, and a replica string with four times the current drives
the filter capacitors of vref, vmid and vtail for about 4 us, after which the output filters take over.

The controller's reset (rst_n) comes from the reset pin (rst_pin) through the power_good cell, which holds it
low until vdd_clk has stayed above 1.92 times vref (about 1.54 V, 96% of ldo B's output) for about 0.7 us. The
power-on RC of this run releases rst_pin earlier at tt and ff, where its resistor is lower, than ldo B comes up,
so without the cell ldo_en would rise while vdd_clk is still below its band.

## Running it

Run `make power-up`. The target compiles the controller for Icarus and runs benches/power_up.tcl, which runs the
deck benches/power_up.sp at each corner below, one after the other, in build/power_up/, and rewrites this page
after each corner. The run stays outside CI. `tclsh benches/power_up.tcl --record` measures the run folders
again and rewrites the page without running ngspice, and lists a corner without a finished run as a failure.
To repeat a corner by hand, run `ngspice -b power_up.sp` in that corner's run folder.

## Setup

The deck holds the schematics of the bias block, ldo A, ldo B, div2_static and power_good from cells/,
connected as in the top level benco, with power_good between the reset pin and the controller. The controller runs in Icarus through d_cosim with its default parameters and reads its inputs
at a fixed 0.9 V threshold. clk reaches it through a kit clkbuf_4 on vdd, and ldo_en leaves it through a kit
buf_2 on vdd into ldo A's enable. cnt_clk, amp_hi and pe are held low. The SOFTSTART count is not cut short,
because ldo_en rises as the controller enters SOFTSTART.

The oscillator, the pump, the feedback dividers and the output buffer are left out to keep the run short. With
the oscillator on ldo A's output, a trial of the first half microsecond ran about three times slower. ldo A holds
vdd_osc at ground through its discharge device until ldo_en rises. The run ends about a microsecond after
ldo_en rises, while ldo A's soft start, whose time constant is near 6 us, is still under way (vdd_osc column).
It therefore ends before the oscillator starts and shows nothing of that start, which the osc bench's
start-up margin covers. ldo B carries only its own output capacitor, and iref flows into a kit resistor of
about 35 kOhm, near the pump's input voltage.

| Setting | Value |
|---|---|
| vdd pin | ramped from 0 to the corner's supply over [expr {$ramp * 1e6}] us, through $r_source ohm and [expr {$l_source * 1e9}] nH |
| Reference | [expr {1e-6 / $period}] MHz through 50 ohm with 100 ps edges, swinging to the corner's supply from the start |
| rst_pin | a kit RC on vdd (res_xhigh_po_0p35, l = 117 um, about 800 kOhm, and a 70 um square cap_mim_m3_1, about 10 pF) into a kit buf_2 on vdd |
| rst_n | rst_pin through the power_good cell, which holds it low until vdd_clk is good |
| Run length | [expr {$t_stop * 1e6}] us, time step at most 1 ns, trap integration |

The clock counts as toggling from the first of $clk_edges rising edges through half of vdd that are each
[expr {$clk_period * 1e9}] ns apart within 10%. rst_pin, rst_n and ldo_en rise where they cross half of the corner's supply.
vref and vdd_clk count as settled from the time after which they stay within 3% of $vref_target V and 5% of
$vdd_clk_target V up to the end of the run. A corner passes when clk toggles before ldo_en rises, vref and
vdd_clk have settled before it, and they are within those bands when it rises.

## Results

Every figure comes from the schematic, in the runs of `make power-up` at commit [join [lsort -unique [lmap row $results {dict get $row commit}]] {, }].

| Run | Corner | clk first edge | vdd there | vdd_clk there | vref there | rst_pin release | rst_n release | ldo_en rise |
|---|---|---|---|---|---|---|---|---|"
    foreach row $results {
        puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row name] [corner_name $row] \
            [show $row clk 1e6 "%.3f us"] [show $row clk.vdd 1 "%.3f V"] [show $row clk.vdd_clk 1 "%.3f V"] \
            [show $row clk.vref 1 "%.4f V"] [show $row rst_pin 1e6 "%.3f us"] [show $row rst_n 1e6 "%.3f us"] \
            [show $row ldo_en 1e6 "%.3f us"]]
    }
    puts $handle "
| Run | vref settled | vdd_clk settled | vref at ldo_en | vdd_clk at ldo_en | vdd_osc at the end | ngspice time | Result |
|---|---|---|---|---|---|---|---|"
    set failed 0
    foreach row $results {
        if {[llength [dict get $row failures]]} {
            set verdict "fail"
            set failed 1
        } else {
            set verdict "pass"
        }
        puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row name] [show $row vref.settled 1e6 "%.3f us"] [show $row vdd_clk.settled 1e6 "%.3f us"] \
            [show $row ldo_en.vref 1 "%.4f V"] [show $row ldo_en.vdd_clk 1 "%.3f V"] \
            [show $row vdd_osc 1 "%.3f V"] [show $row seconds 1 "%.0f s"] $verdict]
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
    return $failed
}

# Corner of a row as process, temperature and supply
proc corner_name {row} {
    return [format "%s, %s C, %s V" [dict get $row process] [dict get $row temp] [dict get $row vdd]]
}

# Run each corner in turn, or with --record only measure the run folders
set record_only [expr {"--record" in $argv}]
set results {}
foreach case $cases {
    lassign $case process temp vdd
    set name [format "%s_%s_%s" $process [string map {- m} $temp] $vdd]
    set dir [file join $run_dir $name]
    set row [dict create name $name process $process temp $temp vdd $vdd failures {} commit unknown]
    if {$record_only && [file exists [file join $dir commit.txt]]} {
        set handle [open [file join $dir commit.txt] r]
        dict set row commit [string trim [read $handle]]
        close $handle
    }
    if {$record_only} {
        if {![file exists [file join $dir power_up.txt]]} {
            dict lappend row failures "the run did not finish"
            lappend results $row
            continue
        }
        if {[file exists [file join $dir seconds.txt]]} {
            set handle [open [file join $dir seconds.txt] r]
            dict set row seconds [string trim [read $handle]]
            close $handle
        }
        say "measuring $name"
        lappend results [measure $row $dir]
        continue
    }

    set header [divider::corner_header [file join $run_dir header_$name.spice] $process $temp $vdd]
    set path [divider::prepare $dir $deck $header $netlist [dict create vdd $vdd ramp $ramp tstop $t_stop \
        r_source $r_source l_source $l_source period $period]]
    file copy -force $vvp [file join $dir model_ctrl.vvp]
    file delete [file join $dir power_up.txt] [file join $dir seconds.txt] [file join $dir commit.txt]
    set handle [open [file join $dir commit.txt] w]
    puts $handle [source_commit]
    close $handle
    say "running $name"
    set case_start [clock seconds]
    dict set row commit [source_commit]
    set status [catch {divider::run_in $dir $path} message]
    dict set row seconds [expr {[clock seconds] - $case_start}]
    set handle [open [file join $dir seconds.txt] w]
    puts $handle [dict get $row seconds]
    close $handle
    if {$status} {
        dict lappend row failures "the run failed: $message"
        say "  [lindex [dict get $row failures] end]"
    } else {
        say "  ngspice took [dict get $row seconds] s"
        set row [measure $row $dir]
    }
    lappend results $row
    write_record $results
}

set failed [write_record $results]
say "finished in [expr {[clock seconds] - $started}] s"
exit $failed
