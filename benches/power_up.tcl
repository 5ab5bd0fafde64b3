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
set cosim [file join $root build cosim]
set cases {{tt 25 1.8 ramp} {ss 125 1.71 ramp} {ff -40 1.89 ramp}}
set repeats {{tt 25 1.8 pulse} {tt 25 1.8 restart} {ss 125 1.71 pulse} {ss 125 1.71 restart}
    {ff -40 1.89 pulse} {ff -40 1.89 restart}}
set ramp 10e-6
set t_stop 13e-6

# Repeats of design review F2, from steady state at the full supply
# The reset pin is held low until t_release, and the event falls in FINE. The controller's short
# counts put FINE from about 4.0 to 5.8 us.
set t_release 0.5e-6
set t_event 4.8e-6
set pulse_width 0.2e-6
set restart_width 24e-9
set repeat_stop 5.8e-6
set fine_state 3
set softstart_state 1
set r_source 1
set l_source 1e-9
set period 8e-9
set clk_period 16e-9
set clk_edges 4
set vdd_clk_target 1.60
set vref_target 0.80

foreach name {power_up_ctrl power_up_ctrl_short} {
    if {![file exists [file join $cosim $name.vvp]]} {
        error "[file join $cosim $name.vvp] is missing, run make power-up"
    }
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

# Start ngspice in the sign-off's HSPICE mode
# Only in this mode does a kit device of nf fingers carry nf times one finger's current, so a run
# without it sizes the regulators' pass units and the bias block's fingered devices wrongly.
set startup_dir [file join $run_dir spice]
file mkdir $startup_dir
set handle [open [file join $startup_dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle
set ::env(SPICE_USERINIT_DIR) [file normalize $startup_dir]
set netlist [divider::cell_netlist [file join $run_dir netlist_cells.spice] $root $cells]

# Evaluate each script of steps in the caller for a time, and keep it or its failure in the row
proc take_times {row_name steps} {
    upvar 1 $row_name row
    foreach {key script} $steps {
        if {[catch {uplevel 1 $script} time]} {
            dict lappend row failures "$key: $time"
            say "  $key: $time"
            continue
        }
        dict set row $key $time
        say [format "  %s at %.3f us" $key [expr {$time * 1e6}]]
    }
}

# Measure one finished run
proc measure {row dir} {
    global clk_period clk_edges vdd_clk_target vref_target
    set vdd [dict get $row vdd]

    # Measure the clock, the reset and the enable
    set waves [wave::read [file join $dir power_up.txt]]
    set t [dict get $waves time]
    set supply [dict get $waves v(vdd)]
    take_times row {
        clk {power_up::first_toggle $t [dict get $waves v(clk)] $supply $clk_period $clk_edges}
        rst_pin {power_up::rise_time $t [dict get $waves v(rst_pin)] [expr {$vdd / 2}]}
        rst_n {power_up::rise_time $t [dict get $waves v(rst_n)] [expr {$vdd / 2}]}
        ldo_en {power_up::rise_time $t [dict get $waves v(ldo_en)] [expr {$vdd / 2}]}
    }

    # Read the supplies at the clock's first edge and at the enable
    # vdd_div is read but not judged here, because the first divider is first
    # used in COARSE, 20 us after the enable, beyond the end of this run.
    foreach key {clk ldo_en} {
        if {![dict exists $row $key]} {
            continue
        }
        set time [dict get $row $key]
        foreach vector {vdd vdd_clk vdd_div vref} {
            dict set row $key.$vector [wave::at $t [dict get $waves v($vector)] $time]
        }
        say [format "  at %s: vdd %.3f V, vdd_clk %.3f V, vdd_div %.3f V, vref %.4f V" $key \
            [dict get $row $key.vdd] [dict get $row $key.vdd_clk] [dict get $row $key.vdd_div] [dict get $row $key.vref]]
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

# Measure one finished repeat
proc measure_repeat {row dir} {
    global clk_period vdd_clk_target vref_target t_event pulse_width repeat_stop fine_state softstart_state
    set vdd [dict get $row vdd]
    set kind [dict get $row kind]
    set half [expr {$vdd / 2}]
    set waves [wave::read [file join $dir power_up.txt]]
    set t [dict get $waves time]
    set bits [list [dict get $waves v(state2)] [dict get $waves v(state1)] [dict get $waves v(state0)]]
    set from [expr {$t_event - 0.5e-6}]
    set end [lindex $t end]
    if {$end < 0.999 * $repeat_stop} {
        dict lappend row failures [format "the run ends at %.3f us" [expr {$end * 1e6}]]
        return $row
    }

    # State where the event falls
    if {[catch {power_up::state_at $t $bits 0.9 [expr {$t_event - 1e-9}]} state]} {
        dict lappend row failures "state: $state"
    } else {
        dict set row state $state
        say "  state $state at the event"
        if {$state != $fine_state} {
            dict lappend row failures "the event falls in state $state, not FINE"
        }
    }

    # Reset and enable edges, and the return to SOFTSTART
    if {$kind eq "pulse"} {
        set release [expr {$t_event + $pulse_width}]
        set steps [list \
            rst_n.fall {power_up::crossing_after $t [dict get $waves v(rst_n)] $half fall $t_event} \
            ldo_en.fall {power_up::crossing_after $t [dict get $waves v(ldo_en)] $half fall $t_event} \
            rst_n.rise {power_up::crossing_after $t [dict get $waves v(rst_n)] $half rise $release} \
            ldo_en.rise {power_up::crossing_after $t [dict get $waves v(ldo_en)] $half rise $release} \
            softstart {power_up::state_entry $t $bits 0.9 $softstart_state $release 50e-9}]
    } else {
        set steps [list softstart {power_up::state_entry $t $bits 0.9 $softstart_state $t_event 50e-9}]
    }
    take_times row $steps
    if {$kind eq "restart"} {
        lassign [wave::extremes $t [dict get $waves v(ldo_en)] $from $end] low high
        dict set row ldo_en.low $low
        say [format "  ldo_en at least %.3f V from %.2f us" $low [expr {$from * 1e6}]]
        if {$low < $half} {
            dict lappend row failures [format "ldo_en falls to %.3f V after the restart" $low]
        }
    }

    # Clock and supplies through the event
    if {[catch {power_up::period_range $t [dict get $waves v(clk)] [dict get $waves v(vdd)] $from $end} range]} {
        dict lappend row failures "clk: $range"
    } else {
        lassign $range shortest longest
        dict set row clk.shortest $shortest
        dict set row clk.longest $longest
        say [format "  clk periods %.2f to %.2f ns" [expr {$shortest * 1e9}] [expr {$longest * 1e9}]]
        if {abs($shortest - $clk_period) > 0.1 * $clk_period || abs($longest - $clk_period) > 0.1 * $clk_period} {
            dict lappend row failures "clk misses its period through the event"
        }
    }
    foreach {vector target tolerance} [list vref $vref_target 0.03 vdd_clk $vdd_clk_target 0.05] {
        lassign [wave::extremes $t [dict get $waves v($vector)] $from $end] low high
        dict set row $vector.low $low
        dict set row $vector.high $high
        say [format "  %s %.4f to %.4f V" $vector $low $high]
        if {$low < (1 - $tolerance) * $target || $high > (1 + $tolerance) * $target} {
            dict lappend row failures "$vector leaves its band through the event"
        }
    }
    dict set row vdd_osc.event [wave::at $t [dict get $waves v(vdd_osc)] $t_event]
    dict set row vdd_osc [lindex [dict get $waves v(vdd_osc)] end]
    foreach failure [dict get $row failures] {
        say "  failure: $failure"
    }
    return $row
}

# Stimulus of a run: the supply, the reset pin's test input and the restart request
proc stimulus {path kind vdd} {
    global ramp t_release t_event pulse_width restart_width
    set edge 100e-12
    if {$kind eq "ramp"} {
        set lines [list "vsupply supply 0 pwl(0 0 $ramp $vdd)" "vpin pin_source 0 pwl(0 0 $ramp $vdd)" \
            "vrestart restart 0 0"]
    } else {
        set pin [list 0 0 $t_release 0 [expr {$t_release + $edge}] $vdd]
        set restart 0
        if {$kind eq "pulse"} {
            lappend pin $t_event $vdd [expr {$t_event + $edge}] 0 \
                [expr {$t_event + $pulse_width}] 0 [expr {$t_event + $pulse_width + $edge}] $vdd
        } elseif {$kind eq "restart"} {
            set restart "pwl(0 0 $t_event 0 [expr {$t_event + $edge}] $vdd [expr {$t_event + $restart_width}] $vdd\
 [expr {$t_event + $restart_width + $edge}] 0)"
        } else {
            error "stimulus: no run kind '$kind'"
        }
        set lines [list "vsupply supply 0 $vdd" "vpin pin_source 0 pwl([join [lmap value $pin {format %.6g $value}]])" \
            "vrestart restart 0 $restart"]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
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

# Commits of some rows, for the record
proc commits {rows} {
    set known [lsearch -all -inline -not -exact [lmap row $rows {dict get $row commit}] unknown]
    if {[llength $known] == 0} {
        return "none yet"
    }
    return [join [lsort -unique $known] {, }]
}

# Write the record, with a row for every run
proc write_record {results} {
    global root ramp r_source l_source period t_stop clk_period clk_edges vdd_clk_target vref_target
    global t_release t_event pulse_width restart_width repeat_stop
    set ramps {}
    set repeats {}
    foreach row $results {
        if {[dict get $row kind] eq "ramp"} {
            lappend ramps $row
        } else {
            lappend repeats $row
        }
    }
    set handle [open [file join $root doc power_up.md] w]
    puts $handle "# Power-up

<!-- Written by benches/power_up.tcl (make power-up and make power-up-repeats). Edit the script, not this page. -->

At power-up the controller's clock (clk) comes from div2_static, a static divider on vdd that halves the
reference, while ldo B (vdd_clk) and the bias block (vref) start by themselves. The controller raises ldo_en,
which soft-starts ldo A and the oscillator, once its reset is released and it has seen a few clock edges. This
run shows that clk toggles before ldo_en rises, so the controller never waits on a supply that it enables
itself, and that vref and vdd_clk have settled by the time ldo_en rises.

The bias block cannot run until vdd covers the source-gate voltage of its PMOS mirrors, 1.2 to 1.4 V. The
beta multiplier's start-up device is low-Vt, so that it also acts cold at 1.71 V, and a kick on the core's
mirror gate turns the core on as soon as the multiplier runs. A replica string with four times the current
drives the filter capacitors of vref, vmid and vtail for about 4 us, after which the output filters take over.

The controller's reset (rst_n) comes from the top level's reset pin (rst_pin) through the power_good cell, which
holds it low until vdd_clk has stayed above 1.92 times vref (about 1.54 V, 96% of ldo B's output) for about
0.7 us. This holds on the [format %.0f [expr {$ramp * 1e6}]] us ramp of this run. On a slower ramp (100 us) the gate releases rst_n early,
with vdd_clk well below 1.54 V, because vref is itself still rising, so hold rst_pin low until vdd is within
its range. Once vdd_clk is good, rst_n follows rst_pin within a few gate delays. The power-on RC of this run
releases rst_pin earlier at tt and ff, where its resistor is lower, than ldo B comes up, so without the cell
ldo_en would rise while vdd_clk is still below its band.

The repeats of design review F2 start from steady state at the full supply and pulse the reset pin, or set
the restart bit, while the controller is in FINE. A reset pulse clears the controller, so ldo_en falls and
ldo A discharges vdd_osc, and the sequence starts again at SOFTSTART when the pin is released. The restart bit
sends the controller to SOFTSTART with ldo_en held high. In both, clk must keep its period and vref and vdd_clk
must stay in their bands, because neither depends on the controller.

## Running it

Run `make power-up` for the corners and `make power-up-repeats` for the repeats. Both targets compile the
controller for Icarus and run benches/power_up.tcl, which runs the deck benches/power_up.sp once for each row
below, one after the other, in build/power_up/, and rewrites this page after each run. The runs stay outside CI.
`tclsh benches/power_up.tcl --record` measures the run folders again and rewrites the page without running
ngspice, and lists a run without a finished folder as a failure. ngspice runs in the sign-off's
HSPICE-compatible mode (ngbehavior=hsa), in which a kit device of nf fingers carries nf times the current of
one, from the start-up file that the script writes in build/power_up/spice. To repeat a run by hand, run
`SPICE_USERINIT_DIR=../spice ngspice -b power_up.sp` in its run folder.

## Setup

The deck instantiates benco_supply from the top level (cells/benco.spice), which holds ldo A, ldo B,
div2_static and power_good with their wire loads, and the bias block beside it, all on the vdd pin. The
controller runs in Icarus through d_cosim in a wrapper (benches/power_up_ctrl.sv) that also brings out its
state and lets the deck write the restart bit, and it reads its inputs at a fixed 0.9 V threshold. clk reaches
it through a kit clkbuf_4 on vdd and rst_n through a kit buf_2, and ldo_en leaves it through a kit buf_2 on
vdd into ldo A's enable. cnt_clk, amp_hi and pe are held low, so the band search counts nothing and runs
through its steps at their planned length.

The oscillator, the pump, the feedback dividers and the output buffer are left out to keep the run short. With
the oscillator on ldo A's output, a trial of the first half microsecond ran about three times slower. ldo A holds
vdd_osc at ground through its discharge device until ldo_en rises. The corner runs end about a microsecond
after ldo_en rises, while ldo A's soft start, whose time constant is near 6 us, is still under way (vdd_osc
column). They therefore end before the oscillator starts and show nothing of that start, which the osc bench's
start-up margin covers. ldo B carries only its own output capacitor, and iref flows into a kit resistor of
about 35 kOhm, near the pump's input voltage.

| Setting | Value |
|---|---|
| vdd pin | ramped from 0 to the corner's supply over [expr {$ramp * 1e6}] us, through $r_source ohm and [expr {$l_source * 1e9}] nH |
| Reference | [format %.4g [expr {1e-6 / $period}]] MHz through 50 ohm with 100 ps edges, swinging to the corner's supply from the start |
| rst_pin | a kit RC on vdd (res_xhigh_po_0p35, l = 117 um, about 800 kOhm, and a 70 um square cap_mim_m3_1, about 10 pF) and a test input through a kit buf_2, into a kit and2_2 on vdd |
| rst_n | rst_pin through the top level's power_good cell |
| Controller | default counts (SOFTSTART 1250 clk cycles) |
| Run length | [expr {$t_stop * 1e6}] us, time step at most 1 ns, trap integration |

The repeats differ as follows.

| Setting | Value |
|---|---|
| vdd pin | at the corner's supply from the DC operating point |
| Test input | low until [expr {$t_release * 1e6}] us, so that the controller starts from reset; in the pulse run low again from [expr {$t_event * 1e6}] us for [format %.4g [expr {$pulse_width * 1e6}]] us |
| Restart bit | in the restart run, written through the register port with enable and auto_relock for [format %.4g [expr {$restart_width * 1e9}]] ns from [expr {$t_event * 1e6}] us |
| Controller | short counts (SOFTSTART 125 clk cycles, settle 4, windows 16 and 32), which put FINE from about 4.0 to 5.8 us; the states and their order are those of the default counts |
| Run length | [format %.4g [expr {$repeat_stop * 1e6}]] us |

The clock counts as toggling from the first of $clk_edges rising edges through half of vdd that are each
[expr {$clk_period * 1e9}] ns apart within 10%. rst_pin, rst_n and ldo_en rise where they cross half of the corner's supply.
vref and vdd_clk count as settled from the time after which they stay within 3% of $vref_target V and 5% of
$vdd_clk_target V up to the end of the run. A corner passes when clk toggles before ldo_en rises, vref and
vdd_clk have settled before it, and they are within those bands when it rises.

A repeat passes when the event falls in FINE, the controller enters SOFTSTART again after it, and from
0.5 us before the event to the end of the run every clk period lies within 10% of [expr {$clk_period * 1e9}] ns and
vref and vdd_clk stay within the bands above. The pulse run must also show rst_n and ldo_en falling after the
pulse starts and rising again after it ends, and the restart run must keep ldo_en above half of the supply.

## Results

Every figure comes from the schematic, in the runs of `make power-up` at commit [commits $ramps].

| Run | Corner | clk first edge | vdd there | vdd_clk there | vref there | rst_pin release | rst_n release | ldo_en rise |
|---|---|---|---|---|---|---|---|---|"
    foreach row $ramps {
        puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row name] [corner_name $row] \
            [show $row clk 1e6 "%.3f us"] [show $row clk.vdd 1 "%.3f V"] [show $row clk.vdd_clk 1 "%.3f V"] \
            [show $row clk.vref 1 "%.4f V"] [show $row rst_pin 1e6 "%.3f us"] [show $row rst_n 1e6 "%.3f us"] \
            [show $row ldo_en 1e6 "%.3f us"]]
    }
    puts $handle "
| Run | vref settled | vdd_clk settled | vref at ldo_en | vdd_clk at ldo_en | vdd_osc at the end | ngspice time | Result |
|---|---|---|---|---|---|---|---|"
    foreach row $ramps {
        puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row name] [show $row vref.settled 1e6 "%.3f us"] [show $row vdd_clk.settled 1e6 "%.3f us"] \
            [show $row ldo_en.vref 1 "%.4f V"] [show $row ldo_en.vdd_clk 1 "%.3f V"] \
            [show $row vdd_osc 1 "%.3f V"] [show $row seconds 1 "%.0f s"] [verdict $row]]
    }
    puts $handle "
The repeats come from the schematic, in the runs of `make power-up-repeats` at commit [commits $repeats]. Times are
in us from the start of the run, and the event falls at [expr {$t_event * 1e6}] us.

| Run | Corner | State at the event | rst_n falls | ldo_en falls | rst_n rises | ldo_en rises | SOFTSTART from | ldo_en lowest |
|---|---|---|---|---|---|---|---|---|"
    foreach row $repeats {
        set edges [lrepeat 4 "not judged"]
        set lowest "not judged"
        if {[dict get $row kind] eq "pulse"} {
            set edges [list [show $row rst_n.fall 1e6 "%.3f"] [show $row ldo_en.fall 1e6 "%.3f"] \
                [show $row rst_n.rise 1e6 "%.3f"] [show $row ldo_en.rise 1e6 "%.3f"]]
        } else {
            set lowest [show $row ldo_en.low 1 "%.3f V"]
        }
        puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row name] [corner_name $row] [state_name $row] {*}$edges \
            [show $row softstart 1e6 "%.3f"] $lowest]
    }
    puts $handle "
| Run | clk periods | vref | vdd_clk | vdd_osc at the event | vdd_osc at the end | ngspice time | Result |
|---|---|---|---|---|---|---|---|"
    foreach row $repeats {
        set periods none
        if {[dict exists $row clk.shortest]} {
            set periods [format "%.2f to %.2f ns" [expr {[dict get $row clk.shortest] * 1e9}] \
                [expr {[dict get $row clk.longest] * 1e9}]]
        }
        set ranges {}
        foreach vector {vref vdd_clk} {
            if {[dict exists $row $vector.low]} {
                lappend ranges [format "%.4f to %.4f V" [dict get $row $vector.low] [dict get $row $vector.high]]
            } else {
                lappend ranges none
            }
        }
        puts $handle [format "| power_up %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row name] $periods {*}$ranges [show $row vdd_osc.event 1 "%.3f V"] \
            [show $row vdd_osc 1 "%.3f V"] [show $row seconds 1 "%.0f s"] [verdict $row]]
    }
    set failed 0
    set failures {}
    foreach row $results {
        foreach failure [dict get $row failures] {
            lappend failures "- power_up [dict get $row name]: $failure"
            set failed 1
        }
    }
    if {[llength $failures]} {
        puts $handle "\n## Failures\n\n[join $failures \n]"
    }
    close $handle
    say "wrote doc/power_up.md"
    return $failed
}

# Verdict of a row
proc verdict {row} {
    return [expr {[llength [dict get $row failures]] ? "fail" : "pass"}]
}

# Name of the controller's state at the event
proc state_name {row} {
    set names {IDLE SOFTSTART COARSE FINE AMPCAL ACQUIRE LOCKED}
    if {![dict exists $row state]} {
        return none
    }
    return [lindex $names [dict get $row state]]
}

# Corner of a row as process, temperature and supply
proc corner_name {row} {
    return [format "%s, %s C, %s V" [dict get $row process] [dict get $row temp] [dict get $row vdd]]
}

# Row of a run before it is measured
proc new_row {case} {
    lassign $case process temp vdd kind
    set name [format "%s_%s_%s" $process [string map {- m} $temp] $vdd]
    if {$kind ne "ramp"} {
        append name _$kind
    }
    return [dict create name $name process $process temp $temp vdd $vdd kind $kind failures {} commit unknown]
}

# Measure a run of either kind
# A measurement that stops on an error leaves that error as the row's failure.
proc measure_run {row dir} {
    set command [expr {[dict get $row kind] eq "ramp" ? "measure" : "measure_repeat"}]
    if {[catch {$command $row $dir} measured]} {
        dict lappend row failures "the measurement stopped: $measured"
        say "  [lindex [dict get $row failures] end]"
        return $row
    }
    return $measured
}

# Measure a run folder left by an earlier run
proc from_folder {row} {
    global run_dir
    set dir [file join $run_dir [dict get $row name]]
    foreach {key file} {commit commit.txt seconds seconds.txt} {
        if {[file exists [file join $dir $file]]} {
            set handle [open [file join $dir $file] r]
            dict set row $key [string trim [read $handle]]
            close $handle
        }
    }
    if {![file exists [file join $dir power_up.txt]]} {
        dict lappend row failures "the run did not finish"
        return $row
    }
    say "measuring [dict get $row name]"
    return [measure_run $row $dir]
}

# Run one case in its folder and measure it
proc run_case {row} {
    global run_dir deck netlist cosim t_stop repeat_stop r_source l_source period
    set name [dict get $row name]
    set kind [dict get $row kind]
    set dir [file join $run_dir $name]
    set header [divider::corner_header [file join $run_dir header_$name.spice] \
        [dict get $row process] [dict get $row temp] [dict get $row vdd]]
    set stop [expr {$kind eq "ramp" ? $t_stop : $repeat_stop}]
    set path [divider::prepare $dir $deck $header $netlist [dict create vdd [dict get $row vdd] tstop $stop \
        r_source $r_source l_source $l_source period $period]]
    stimulus [file join $dir stimulus.spice] $kind [dict get $row vdd]
    set vvp [expr {$kind eq "ramp" ? "power_up_ctrl.vvp" : "power_up_ctrl_short.vvp"}]
    file copy -force [file join $cosim $vvp] [file join $dir power_up_ctrl.vvp]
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
        return $row
    }
    say "  ngspice took [dict get $row seconds] s"
    return [measure_run $row $dir]
}

# Run the corners, or with --repeats the repeats, one after the other
# --corners with a list such as "ss ff" keeps the runs at those process corners. Every other run is
# measured from its folder, and --record runs nothing.
set record_only [expr {"--record" in $argv}]
set chosen [expr {"--repeats" in $argv ? $repeats : $cases}]
set position [lsearch -exact $argv --corners]
if {$position >= 0} {
    set corners [lindex $argv [expr {$position + 1}]]
    if {$corners eq ""} {
        error "--corners needs a list of process corners"
    }
    set chosen [lmap case $chosen {expr {[lindex $case 0] in $corners ? $case : [continue]}}]
}
set rows [dict create]
set pending {}
foreach case [concat $cases $repeats] {
    set row [new_row $case]
    if {!$record_only && $case in $chosen} {
        dict lappend row failures "the run has not finished yet"
        lappend pending $case
    } else {
        set row [from_folder $row]
    }
    dict set rows [dict get $row name] $row
}
set failed 0
foreach case $pending {
    set row [run_case [new_row $case]]
    dict set rows [dict get $row name] $row
    if {[llength [dict get $row failures]]} {
        set failed 1
    }
    write_record [dict values $rows]
}
if {[write_record [dict values $rows]] && $record_only} {
    set failed 1
}
say "finished in [expr {[clock seconds] - $started}] s"
exit $failed
