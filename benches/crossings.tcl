# Block runs at the crossings

set started [clock seconds]
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave divider ldo osc pump peakdet} {
    source [file join $root lib $library.tcl]
}

set run_dir [file join $root build crossings]
set netlist [file join $run_dir netlist_cells.spice]
set crossings [dict create \
    slow_cold [dict create process ss temp -40 vdd 1.71 passives low] \
    fast_hot [dict create process ff temp 125 vdd 1.71 passives high]]
set cells {pfd cp lpf osc_core osc_tail coil choke div2 div2_drain div2_keeper div2_static div8 bias ldo outbuf peakdet}
set blocks {bias ldo cp osc div2_drain logic_clocks outbuf peakdet}
# Top band of each process in the sign-off run of the oscillator
set top_band [dict create ss 4.25e9 ff 4.63e9]
set vdd_clk 1.6
set drain_swing 0.3

# What each block runs and when it works, for the record
set plans [dict create \
    bias {{benches/ldo_load.sp, no load} {vref within 3% of 0.80 V}} \
    ldo {{benches/ldo_load.sp, A to 17 mA, B to 12 mA and C to 3 mA} {each output within 2% of 1.20 V (A), 1.60 V (B) or 1.525 V (C) over the sweep}} \
    cp {{pump currents (lib/pump.tcl) at vctrl 0.35, 0.9 and 1.45 V} {UP and DN above 50 uA, and within 2% of each other, at each vctrl}} \
    osc {{oscillator to steady state at coarse 8, fine 4, tail code 40, vctrl 0.9 V, and coarse 0 and 15 at vctrl 0.35 and 1.45 V (lib/osc.tcl)} {it oscillates and settles, vdd_osc within 2% of 1.20 V, every drain device within 1.98 V, and the two bands reach past 4.08 and 3.92 GHz}} \
    div2_drain {{benches/divider_speed.sp, 0.3 V drain swing at the process's top band plus 5%} {no bad period in either div2 or div8 over 160 input cycles, and div8's flop inputs 150 ps clear of clk's rising edge on both sides}} \
    logic_clocks {{benches/logic_clocks.sp at 125 MHz, cnt_clk stage on 1.6 V} {no bad period in the clk or the cnt_clk divider over 18 input cycles}} \
    outbuf {{benches/outbuf.sp, 0.3 V drain swing at 4 GHz, 250 fF a side} {both outputs pass 20% and 80% of vdd_clk, 20 to 80% edges under 60 ps}} \
    peakdet {{benches/peakdet.tcl, each tail code from steady state} {amp_hi rises, and the trip lies within 10% of the edge amplitude}}]

proc say {text} {
    puts $text
    flush stdout
}

# Start ngspice in the sign-off's HSPICE mode
# Only in this mode does a kit device of nf fingers carry nf times one finger's current. Without it
# the pump's 20-finger sinks carry 12 times its 2-finger reference, not 10. The runs below inherit it.
proc spice_startup {dir} {
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
}
spice_startup [file join $run_dir spice]

# Add a figure or a check to the block's result
set figures {}
set checks {}

proc figure {name value unit {format %.3f}} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name has no number ($value)"
    }
    lappend ::figures [list $name [format $format $value] $unit]
}

proc check {text ok} {
    lappend ::checks [list $text [expr {$ok ? 1 : 0}]]
}

# Sweep both regulators' loads with the bias block, and return the sweep
proc load_sweep {dir header netlist vdd} {
    global root
    set deck [ldo::place_deck [file join $root benches ldo_load.sp] $dir \
        [dict create vdd $vdd load_a 17m load_b 12m load_c 3m] [dict create header.spice $header netlist.spice $netlist]]
    wave::run $deck
    return [wave::read [file join $dir ldo_load.txt]]
}

proc run_bias {dir header netlist crossing} {
    set sweep [load_sweep $dir $header $netlist [dict get $crossing vdd]]
    set vref [lindex [dict get $sweep v(vref)] 0]
    figure vref $vref V
    figure vmid [lindex [dict get $sweep v(vmid)] 0] V
    figure vtail [lindex [dict get $sweep v(vtail)] 0] V
    figure iref [lindex [dict get $sweep iref_ua] 0] uA %.2f
    check "vref within 3% of 0.80 V" [expr {abs($vref - 0.80) <= 0.03 * 0.80}]
}

proc run_ldo {dir header netlist crossing} {
    set sweep [load_sweep $dir $header $netlist [dict get $crossing vdd]]
    foreach name {a b c} node {vdd_osc vdd_clk vdd_div} target {1.20 1.60 1.525} {
        set regulation [ldo::load_regulation [dict get $sweep load_${name}_ma] [dict get $sweep v($node)] $target]
        figure "[string toupper $name] at [format %.0f [dict get $regulation load_max_ma]] mA" [dict get $regulation v_full] V
        figure "[string toupper $name] worst error" [dict get $regulation error_pct] % %+.2f
        check "ldo [string toupper $name] within 2% of $target V" [expr {abs([dict get $regulation error_pct]) <= 2.0}]
    }
}

proc run_cp {dir header netlist crossing} {
    global vdd_clk
    foreach v_out {0.35 0.9 1.45} {
        lassign [pump::currents $dir $header $netlist [dict get $crossing vdd] $vdd_clk $v_out \
            pump_currents_[string map {. p} $v_out]] up down off
        figure "UP at $v_out V" [expr {$up * 1e6}] uA %.1f
        figure "DN at $v_out V" [expr {$down * 1e6}] uA %.1f
        if {$v_out == 0.9} {
            figure "disabled at 0.9 V" [expr {$off * 1e9}] nA %.1f
        }

        # Skip the match where the bias has not started, since it then compares leakage
        set started [expr {min($up, $down) > 50e-6}]
        check "UP and DN above 50 uA at vctrl $v_out V, so the bias has started" $started
        if {!$started} {
            continue
        }
        set mismatch [expr {200.0 * ($up - $down) / ($up + $down)}]
        check "UP and DN within 2% at vctrl $v_out V ([format %+.1f $mismatch]%)" [expr {abs($mismatch) <= 2.0}]
    }
}

proc run_osc {dir header netlist crossing} {
    set point [dict create coarse $osc::default_coarse fine $osc::default_fine tail $osc::default_tail vctrl 0.9]
    osc::prepare_nodesets [file join $dir nodes] $header $netlist $point
    lassign [osc::run_steady [file join $dir steady] $header $netlist [list $point]] result
    figure frequency [expr {[dict get $result freq_hz] / 1e9}] GHz %.4f
    figure "tank swing" [dict get $result tank_vdiff_v] V
    figure "drain swing" [dict get $result drain_swing_v] V
    figure "tail current" [dict get $result tail_ma] mA %.2f
    figure vdd_osc [dict get $result vdd_osc_v] V
    figure "worst drain device ([dict get $result stress_worst])" [dict get $result stress_max_v] V
    check "vdd_osc within 2% of 1.20 V" [expr {abs([dict get $result vdd_osc_v] - 1.20) <= 0.02 * 1.20}]
    check "every drain device within 1.98 V" [expr {[dict get $result stress_max_v] <= 1.98}]

    # Run both ends of the highest and the lowest band
    set ends {}
    foreach coarse {0 15} {
        foreach vctrl {0.35 1.45} {
            lappend ends [dict create coarse $coarse fine $osc::default_fine tail $osc::default_tail vctrl $vctrl]
        }
    }
    set frequencies {}
    foreach point $ends result [osc::run_points [file join $dir bands] $header $netlist $ends] {
        if {![dict get $result oscillates]} {
            error "no oscillation at coarse [dict get $point coarse], vctrl [dict get $point vctrl] V"
        }
        lappend frequencies [dict get $result freq_hz]
    }
    set top [tcl::mathfunc::max {*}[lrange $frequencies 0 1]]
    set bottom [tcl::mathfunc::min {*}[lrange $frequencies 2 3]]
    figure "coarse 0 top" [expr {$top / 1e9}] GHz %.3f
    figure "coarse 15 bottom" [expr {$bottom / 1e9}] GHz %.3f
    check "coarse 0 reaches the specification's cover_high of 4.08 GHz" [expr {$top >= 4.08e9}]
    check "coarse 15 reaches the specification's cover_low of 3.92 GHz" [expr {$bottom <= 3.92e9}]
}

proc run_div2_drain {dir header netlist crossing} {
    global root top_band drain_swing vdd_clk
    set frequency [expr {1.05 * [dict get $top_band [dict get $crossing process]]}]
    set settle 4e-9
    set stop [expr {$settle + 160 / $frequency}]
    set deck [divider::prepare $dir [file join $root benches divider_speed.sp] $header $netlist \
        [dict create vdd [dict get $crossing vdd] frequency $frequency amplitude $drain_swing \
            tstep [expr {1.0 / $frequency / 50}] tstop $stop supply_clk $vdd_clk]]
    divider::run_in $dir $deck
    set waves [wave::read [file join $dir divider_speed.txt]]
    set t [dict get $waves time]
    set drive [dict get $waves v(drv_p)]
    set stop [lindex $t end]
    set half_div [expr {0.5 * [wave::mean $t [dict get $waves v(vdd_div)] $settle $stop]}]
    set first [divider::bad_periods $t $drive 1.2 [dict get $waves v(q1)] $half_div 2 $settle $stop]
    figure "ldo C" [expr {2 * $half_div}] V
    set second [divider::bad_periods $t $drive 1.2 [dict get $waves v(q2)] 0.8 4 $settle $stop]
    figure input [expr {$frequency / 1e9}] GHz %.2f
    figure "first div2 bad periods" $first "" %d
    figure "second div2 bad periods" $second "" %d
    figure "drain load" [expr {1e15 * [divider::input_capacitance $t $drive [dict get $waves iin] $frequency $settle $stop]}] fF %.1f
    check "no bad period" [expr {$first == 0 && $second == 0}]

    # Time div8 on the second div2's output
    set timing [divider::div8_timing $waves $vdd_clk $settle $stop]
    figure "div8 bad periods" [dict get $timing bad_periods] "" %d
    figure "div8 inputs after clk" [expr {1e12 * [dict get $timing hold_s]}] ps %.0f
    figure "div8 inputs before clk" [expr {1e12 * [dict get $timing setup_s]}] ps %.0f
    figure "fb after clk" [expr {1e12 * [dict get $timing delay_s]}] ps %.0f
    check "div8 divides by 8" [expr {[dict get $timing bad_periods] == 0}]
    set clearance $divider::input_clearance
    check "div8's flop inputs [format %.0f [expr {$clearance * 1e12}]] ps clear of clk" \
        [expr {min([dict get $timing hold_s], [dict get $timing setup_s]) >= $clearance}]
}

proc run_logic_clocks {dir header netlist crossing} {
    global root vdd_clk
    set vdd [dict get $crossing vdd]
    set errors [divider::logic_clock_run $dir [file join $root benches logic_clocks.sp] $header $netlist \
        $vdd $vdd_clk 8e-9 18]
    figure "clk divider bad periods" [dict get $errors static] "" %d
    figure "cnt_clk divider bad periods" [dict get $errors keeper] "" %d
    check "no bad period" [expr {[dict get $errors static] == 0 && [dict get $errors keeper] == 0}]
}

proc run_outbuf {dir header netlist crossing} {
    global root vdd_clk drain_swing
    set deck [divider::prepare $dir [file join $root benches outbuf.sp] $header $netlist \
        [dict create supply $vdd_clk frequency 4.0e9 amplitude $drain_swing tstop 14n]]
    divider::run_in $dir $deck
    set waves [wave::read [file join $dir outbuf.txt]]
    set t [dict get $waves time]
    set outputs [divider::buffer_outputs $t [list [dict get $waves v(clk_p)] [dict get $waves v(clk_n)]] \
        $vdd_clk 10e-9 14e-9]
    figure "output low" [dict get $outputs low_v] V
    figure "output high" [dict get $outputs high_v] V
    check "both outputs pass 20% and 80% of vdd_clk" [dict get $outputs swings]
    if {[dict get $outputs swings]} {
        figure "slowest edge" [expr {[dict get $outputs edge_s] * 1e12}] ps %.1f
        check "edges under 60 ps" [expr {[dict get $outputs edge_s] < 60e-12}]
    }
    figure "vdd_clk current" [expr {1e3 * [wave::mean $t [dict get $waves idd] 10e-9 14e-9]}] mA %.2f
}

proc run_peakdet {dir header netlist crossing} {
    global root
    set env [list SIGNOFF_DIR=[file join $dir bench] SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=[dict get $crossing process] SIGNOFF_VDD=[dict get $crossing vdd]]
    set status [catch {exec env {*}$env tclsh [file join $root benches peakdet.tcl] 2>@1} output]
    set handle [open [file join $dir bench.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        set reason [lsearch -inline -all -regexp [split $output \n] {^peakdet bench: }]
        if {![llength $reason]} {
            set reason [list [lindex [split [string trim $output] \n] end]]
        }
        error "[lindex $reason end] (see bench.log)"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name {edge_vdiff_v trip_low_vdiff_v trip_high_vdiff_v trip_error_pct edge_code trip_code} {
        if {![dict exists $result $name]} {
            error "peakdet bench printed no $name"
        }
    }
    figure "edge amplitude" [dict get $result edge_vdiff_v] V
    figure "trip amplitude, low end" [dict get $result trip_low_vdiff_v] V
    figure "trip amplitude, high end" [dict get $result trip_high_vdiff_v] V
    figure "trip error" [dict get $result trip_error_pct] % %+.1f
    figure "edge code" [dict get $result edge_code] "" %.0f
    figure "trip code" [dict get $result trip_code] "" %.0f
    check "trip within 10% of the edge" [expr {abs([dict get $result trip_error_pct]) <= 10.0}]
}

# Run one block at one crossing, as a child process, and leave its result in its folder
if {[lindex $argv 0] eq "run"} {
    lassign [lrange $argv 1 end] block name
    set dir [file join $run_dir $name $block]
    set header [file join $run_dir header_$name.spice]
    file mkdir $dir
    cd $dir
    set status [catch {run_$block $dir $header $netlist [dict get $crossings $name]} message]
    if {$status} {
        set result [dict create status error message [string trim $message] figures $figures]
    } else {
        set result [dict create status done figures $figures checks $checks]
    }
    dict set result seconds [expr {[clock seconds] - $started}]
    set handle [open [file join $dir result.txt] w]
    puts $handle $result
    close $handle
    exit $status
}

# Narrow the run to the blocks named on the command line, which leaves the record alone
set narrowed [expr {[llength $argv] > 0}]
if {$narrowed} {
    foreach block $argv {
        if {$block ni $blocks} {
            puts stderr "crossings: no block $block (blocks: $blocks)"
            exit 1
        }
    }
    set blocks $argv
}

# Name the commit that the figures come from
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain -- cells benches lib] ne ""} {
    append commit " with changes not yet committed"
}

# Write the netlist and a header for each crossing
file mkdir $run_dir
divider::cell_netlist $netlist $root $cells
dict for {name crossing} $crossings {
    dict with crossing {
        divider::corner_header [file join $run_dir header_$name.spice] $process $temp $vdd $passives
    }
}

# Start every block at every crossing; the ngspice slots pace them
set jobs {}
dict for {name crossing} $crossings {
    foreach block $blocks {
        set folder [file join $run_dir $name $block]
        file delete -force $folder
        file mkdir $folder
        set pipe [open [list | [info nameofexecutable] [file join $root benches crossings.tcl] run $block $name \
            > [file join $folder run.log] 2>@1] w]
        lappend jobs [list $pipe $block $name]
    }
}
say "started [llength $jobs] runs"

# Collect the results, a failed run included
set results [dict create]
set failed 0
foreach job $jobs {
    lassign $job pipe block name
    catch {close $pipe}
    set path [file join $run_dir $name $block result.txt]
    if {[file exists $path]} {
        set handle [open $path r]
        set result [string trim [read $handle]]
        close $handle
    } else {
        set result [dict create status error message "the run left no result (see build/crossings/$name/$block/run.log)" seconds 0]
    }
    if {[dict get $result status] eq "done"} {
        set misses {}
        foreach item [dict get $result checks] {
            lassign $item text ok
            if {!$ok} {
                lappend misses $text
            }
        }
        set verdict [expr {[llength $misses] ? "fails: [join $misses {, }]" : "works"}]
    } else {
        set verdict "run failed: [dict get $result message]"
    }
    if {$verdict ne "works"} {
        set failed 1
    }
    dict set result verdict $verdict
    dict set results $name $block $result
    say "$block at $name: $verdict ([format %.1f [expr {[dict get $result seconds] / 60.0}]] min)"
}

if {$narrowed} {
    say "a run of some blocks leaves doc/crossings.md as it was"
    exit $failed
}

# Write the record
set handle [open [file join $root doc crossings.md] w]
puts $handle "# Block runs at the crossings

The sign-off corners move temperature against the transistors (ss hot, ff cold) and the resistors and
capacitors with them. The specification's ranges also allow the crossings below, at which each block's shortest
bench is run once, outside CI, from its schematic. A block that stops working at a crossing is listed here as
failing, and stays in the table until it is mended.

| Crossing | Transistors | Temperature | vdd | Resistors and capacitors |
|---|---|---|---|---|"
dict for {name crossing} $crossings {
    dict with crossing {
        puts $handle "| $name | $process | $temp C | $vdd V | $passives |"
    }
}
puts $handle "
This page is generated by `make crossings` (benches/crossings.tcl), which rewrites it on every run, and was last
written from commit $commit. Each crossing's header loads the kit's combined models as the sign-off's corner
headers do, with the passives' level set apart from the process (divider::corner_header in lib/divider.tcl).
ngspice runs in the sign-off's HSPICE-compatible mode (ngbehavior=hsa), in which a kit device of nf fingers
carries nf times the current of one, from a start-up file that the script writes in build/crossings/spice.
Every run holds one of the machine's ngspice slots, and its files stay in build/crossings. The run time is
the wall time of the block's run, waits for a free slot included.

## Runs

Each rule takes the planned values in Benco architecture (section Blocks, with its 1.98 V rule for every device
on the drains), and the peak detector's 10% from its own page, with two additions: ldo B is held to the 2% that the table gives ldo A, and the pump's currents must exceed 50 uA, which
shows that its bias has started. The bands are checked at their ends only, against the specification's
cover_low and cover_high.

| Block | Run | Works when |
|---|---|---|"
foreach block $blocks {
    lassign [dict get $plans $block] run rule
    puts $handle "| $block | $run | $rule |"
}
dict for {name crossing} $crossings {
    puts $handle "
## $name

| Block | Figures | Result | Run time |
|---|---|---|---|"
    foreach block $blocks {
        set result [dict get $results $name $block]
        set shown {}
        if {[dict exists $result figures]} {
            foreach item [dict get $result figures] {
                lassign $item label value unit
                lappend shown [string trim [expr {$unit eq "%" ? "$label $value%" : "$label $value $unit"}]]
            }
        }
        set verdict [string map {| /} [dict get $result verdict]]
        puts $handle [format "| %s | %s | %s | %.1f min |" $block [join $shown ", "] $verdict \
            [expr {[dict get $result seconds] / 60.0}]]
    }
}
close $handle
say "wrote doc/crossings.md"
say "finished in [format %.1f [expr {([clock seconds] - $started) / 60.0}]] min"
exit $failed
