# Loop bench

set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib loop.tcl]
source [file join $root lib osc.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "loop bench: $name is not set"
        exit 2
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

set top [file join $root cells benco.spice]
set cells_hd [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set osdi [file join $root build osdi phase_osc.osdi]

# Loop constants
set f_target 4.0e9
set f_ref 125e6
set t_ref [expr {1.0 / $f_ref}]
set divide 32
set icp 200e-6
set r_filter 13e3
set c1 40e-12
set c2 1.2e-12

# Settling run length, about nine slow-pole time constants plus the 1 us hold
set settle_time 4.5e-6

proc say {text} {
    puts "loop bench: $text"
    flush stdout
}

proc write_deck {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Drive a digital input through a kit buffer
proc code_line {name level} {
    return "vset_$name set_$name 0 $level\nxset_$name set_$name 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
}

# Settling run
# Detector, pump, filter, bias and regulator B stay on transistors; the
# oscillator and dividers are the phase-domain model fitted above. At the
# default reltol of 1e-3 the error wandered by 10 ps from cycle to cycle.
proc settling_deck {fit} {
    global dir header netlist top cells_hd osdi vdd t_ref divide f_target settle_time
    set v_lock [dict get $fit v_lock]
    set f0 [expr {$f_target + [dict get $fit kvco] * (0.9 - $v_lock)}]
    set deck [write_deck [file join $dir settle.sp] "* Benco settling run
.include $header
.include $netlist
.include $top
.include $cells_hd
.options method=trap reltol=1e-4

vsupply vdd 0 {vdd}
vsupply_b vdd_b 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} [expr {$t_ref - 50e-12}] 100p 100p [expr {$t_ref / 2 - 100e-12}] $t_ref)
rref_source ref_source ref 50

xpump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd 0 benco_pump
xldob vdd_b vdd_clk vref vdd 0 ldo ratio=2.0
nosc vctrl fb phase 0 phase_osc_model
.model phase_osc_model phase_osc f0=$f0 kvco=[dict get $fit kvco] vc0=0.9 n=$divide vhigh=1.6 phi0=[expr {-2 * acos(-1) * 500e-12 / $t_ref}]
[code_line hold 0]
[code_line cp_en {vdd}]
.ic v(vctrl)=$v_lock v(xpump.xlpf.mid)=$v_lock

.control
set num_threads=1
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
tran 50p $settle_time 0 100p
wrdata [file join $dir settle.txt] v(ref) v(fb)
.endc
.end"]
    return $deck
}

# Measure the settling run
proc settling_result {} {
    global dir vdd
    set data [wave::read [file join $dir settle.txt]]
    set t [dict get $data time]
    set ref_edges [wave::crossings $t [dict get $data v(ref)] [expr {$vdd / 2}] rise]
    set fb_edges [wave::crossings $t [dict get $data v(fb)] 0.8 rise]
    set pairs [loop::edge_errors $ref_edges $fb_edges]
    say "settling run gave [expr {[llength $pairs] / 2}] cycles, first error [format %.1f [expr {[lindex $pairs 1] * 1e12}]] ps"
    return [loop::settle_time $pairs 5e-12 1e-6 [lindex $pairs 0]]
}

# Ten-cycle run on transistors
proc ten_cycle_deck {name fit ref_delay cp_en_time t_end codes} {
    global dir header netlist top cells_hd vdd t_ref
    set coarse [dict get $fit coarse]
    set lines {}
    foreach {prefix bits value} [list c 4 $coarse f 3 [dict get $codes fine] b 6 [dict get $codes tail]] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines [code_line $prefix$bit [expr {($value >> $bit) & 1 ? "{vdd}" : 0}]]
        }
    }
    set v_lock [dict get $fit v_lock]

    return [write_deck [file join $dir $name.sp] "* Benco ten-cycle run $name
.include $header
.include $netlist
.include $top
.include $cells_hd
.options method=trap reltol=1e-4

vsupply vdd 0 {vdd}
vsupply_a vdd_a 0 {vdd}
vsupply_b vdd_b 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} $ref_delay 100p 100p [expr {$t_ref / 2 - 100e-12}] $t_ref)
rref_source ref_source ref 50

xtop ref clk_p clk_n clk cnt_clk pe c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 hold cp_en ldo_en vdd vdd_a vdd_b 0 benco
cload_p clk_p 0 250f
cload_n clk_n 0 250f
[join $lines \n]
[code_line hold 0]
[code_line ldo_en {vdd}]
vset_cp_en set_cp_en 0 pwl(0 0 $cp_en_time 0 [expr {$cp_en_time + 100e-12}] {vdd})
xset_cp_en set_cp_en 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
.ic v(xtop.vctrl)=$v_lock v(xtop.xpump.xlpf.mid)=$v_lock v(xtop.tank_p)=0.1 v(xtop.tank_n)=-0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p $t_end 0 5p
wrdata [file join $dir $name.txt] v(ref) v(xtop.fb) v(clk_p) v(clk_n) v(xtop.vctrl) v(xtop.vdd_clk) i(vsupply) i(vsupply_a) i(vsupply_b)
.endc
.end"]
}

proc ten_cycle_runs {fit} {
    global dir vdd t_ref icp r_filter c1 c2 divide
    set codes [dict create fine [dict get $fit fine] tail [dict get $fit tail]]

    # Find the feedback phase with the pump off
    # The window opens 80 ns in, once ldo B has recovered from the oscillator's
    # start and the output buffer swings from rail to rail.
    set anchor 80e-9
    set deck [ten_cycle_deck prerun $fit 2e-9 1 [expr {$anchor + 1.5 * $t_ref}] $codes]
    say "ten-cycle pre-run started"
    wave::run $deck
    set data [wave::read [file join $dir prerun.txt]]
    set fb_edges {}
    foreach time [wave::crossings [dict get $data time] [dict get $data v(xtop.fb)] 0.8 rise] {
        if {$time >= $anchor} {
            lappend fb_edges $time
        }
    }
    if {[llength $fb_edges] == 0} {
        error "no feedback edge after [expr {$anchor * 1e9}] ns in the pre-run"
    }
    set t_fb [lindex $fb_edges 0]
    say "feedback edge at [format %.4f [expr {$t_fb * 1e9}]] ns"

    # Start both runs and the baseline, one a core
    # The pump stays off until half a cycle after the pre-run's feedback edge,
    # so the feedback edges of both runs follow the pre-run's up to there. The
    # baseline keeps the pump off to the end, and its vctrl carries what the
    # oscillator's start-up still does to the filter in the window.
    set cp_en_time [expr {$t_fb + $t_ref / 2}]
    set jobs {}
    set t_last 0
    foreach {name offset} {before -200e-12 after 200e-12} {
        set first_ref [expr {$t_fb + $t_ref + $offset}]
        set ref_delay [expr {fmod($first_ref - 50e-12, $t_ref)}]
        set t_end [expr {$first_ref + 10.3 * $t_ref}]
        set t_last [expr {max($t_last, $t_end)}]
        lappend jobs [wave::start [ten_cycle_deck $name $fit $ref_delay $cp_en_time $t_end $codes]]
        say "ten-cycle run $name started"
    }
    lappend jobs [wave::start [ten_cycle_deck held $fit 2e-9 1 $t_last $codes]]
    say "baseline run with the pump held off started"
    foreach job $jobs {
        wave::finish $job
    }
    set held [wave::read [file join $dir held.txt]]
    set t_held [dict get $held time]
    set v_held [dict get $held v(xtop.vctrl)]

    set results {}
    foreach name {before after} {
        set data [wave::read [file join $dir $name.txt]]
        set t [dict get $data time]

        # Pair every reference edge with its feedback edge
        set ref_all [wave::crossings $t [dict get $data v(ref)] [expr {$vdd / 2}] rise]
        set ref_edges {}
        set ref_history {}
        foreach time $ref_all {
            if {$time > $cp_en_time} {
                lappend ref_edges $time
            }
        }
        set ref_edges [lrange $ref_edges 0 10]
        if {[llength $ref_edges] < 11} {
            error "run $name has only [llength $ref_edges] reference edges in its window"
        }
        foreach time $ref_edges {
            if {$time < [lindex $ref_edges end]} {
                lappend ref_history $time
            }
        }
        set fb_all [wave::crossings $t [dict get $data v(xtop.fb)] 0.8 rise]
        set pairs [loop::edge_errors [lrange $ref_edges 0 9] $fb_all]
        if {[llength $pairs] != 20} {
            error "run $name paired only [expr {[llength $pairs] / 2}] of 10 cycles"
        }
        set history [loop::edge_errors $ref_history $fb_all]

        # Read the control voltage 1 ns ahead of every reference edge
        set vctrl [dict get $data v(xtop.vctrl)]
        set samples {}
        foreach edge $ref_edges {
            lappend samples [expr {$edge - 1e-9}]
        }
        set measured [loop::relative_changes $t $vctrl $t_held $v_held $samples]
        set drift [expr {[wave::at $t_held $v_held [lindex $samples end]] - [wave::at $t_held $v_held [lindex $samples 0]]}]
        say "run $name baseline moved [format %.2f [expr {$drift * 1e3}]] mV over the same samples"
        set predicted {}
        set start [lindex [loop::predict_vctrl $history $icp $r_filter $c1 $c2 [lrange $samples 0 0]] 0]
        foreach value [loop::predict_vctrl $history $icp $r_filter $c1 $c2 [lrange $samples 1 end]] {
            lappend predicted [expr {$value - $start}]
        }
        set ratio [loop::correction_ratio $measured $predicted]
        set errors_ps {}
        foreach {time error} $pairs {
            lappend errors_ps [format %.1f [expr {$error * 1e12}]]
        }
        say "run $name errors in ps: $errors_ps"
        say "run $name control voltage moved [format %.2f [expr {[lindex $measured end] * 1e3}]] mV, predicted [format %.2f [expr {[lindex $predicted end] * 1e3}]] mV"

        # Count output cycles between feedback edges at both loaded outputs
        set fb_window {}
        foreach time $fb_all {
            if {$time >= [lindex $pairs 0] - 4e-9 && $time <= [lindex $ref_edges end] + 4e-9} {
                lappend fb_window $time
            }
        }
        set vclk [wave::mean $t [dict get $data v(xtop.vdd_clk)] [lindex $ref_edges 0] [lindex $ref_edges end]]
        lassign [loop::count_errors $t [list [dict get $data v(clk_p)] [dict get $data v(clk_n)]] $fb_window $divide [expr {0.2 * $vclk}] [expr {0.8 * $vclk}]] count_errors counts
        say "run $name output cycles per feedback period: $counts"

        # Average the supply currents over the measured cycles
        set t0 [lindex $ref_edges 0]
        set t1 [lindex $ref_edges end]
        set currents {}
        foreach source {vsupply vsupply_a vsupply_b} {
            lappend currents [expr {-[wave::mean $t [dict get $data i($source)] $t0 $t1]}]
        }
        dict set results $name [dict create ratio $ratio count_errors $count_errors currents $currents vclk $vclk]
    }
    return $results
}

# Run the stages
set started [clock seconds]
if {[info exists loop_bench_no_main]} {
    return
}
if {[catch {
    file mkdir $dir
    set fit [osc::fit [file join $dir fit] $header $netlist $f_target]
    say "coarse [dict get $fit coarse], 4.0 GHz at vctrl [format %.3f [dict get $fit v_lock]] V"
    wave::figure kvco_mhz_v [expr {[dict get $fit kvco] / 1e6}]
    wave::figure vctrl_lock_v [dict get $fit v_lock]

    # Run the settling run beside the transistor runs
    set settle_job [wave::start [settling_deck $fit]]
    say "settling run started"
    set results [ten_cycle_runs $fit]
    wave::finish $settle_job

    # An unsettled run leaves settle_us out, so that only its own row fails
    if {[catch {settling_result} settled]} {
        if {![string match "*has not stayed*" $settled]} {
            error $settled
        }
        say "no settling time: $settled"
    } else {
        lassign $settled settle final
        wave::figure settle_us [expr {$settle * 1e6}]
        wave::figure settle_final_ps [expr {$final * 1e12}]
    }

    set count_errors 0
    foreach name {before after} {
        wave::figure correction_ratio [dict get $results $name ratio]
        incr count_errors [dict get $results $name count_errors]
    }
    wave::figure count_errors $count_errors
    lassign [dict get $results before currents] i_core i_osc i_clk
    wave::figure i_vdd_ma [expr {$i_core * 1e3}]
    wave::figure i_ldo_a_ma [expr {$i_osc * 1e3}]
    wave::figure i_ldo_b_ma [expr {$i_clk * 1e3}]
    wave::figure power_mw [expr {($i_core + $i_osc + $i_clk) * $vdd * 1e3}]
} message]} {
    puts stderr "loop bench failed: $message"
    exit 1
}
say "finished in [expr {[clock seconds] - $started}] s"
