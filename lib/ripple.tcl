# Supply ripple budget

source [file join [file dirname [file normalize [info script]]] noise.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval ripple {
    variable amplitude 0.030
    variable frequency 1e6
    variable loop [dict create r 18.46e3 c1 40e-12 c2 1.2e-12 divide 32 t_ref 8e-9]
}

# Open-loop gain Icp Kvco Z / (N s) at one frequency, as {real imaginary}
# Half a reference period of sampling delay is included, as in the budget script.
proc ripple::loop_gain {frequency icp kvco {overrides {}}} {
    variable loop
    set values [dict merge $loop $overrides]
    dict with values {}
    set w [expr {2 * acos(-1) * $frequency}]

    # Z = (1 + s R C1) / (s Ct (1 + s R Cs)), with Ct = C1 + C2 and Cs = C1 C2 / Ct
    set ct [expr {$c1 + $c2}]
    set cs [expr {$c1 * $c2 / $ct}]
    lassign [divide [list 1.0 [expr {$w * $r * $c1}]] \
        [multiply [list 0.0 [expr {$w * $ct}]] [list 1.0 [expr {$w * $r * $cs}]]]] z_re z_im

    # G = Icp Kvco Z / (N j w) e^(-j w T/2)
    set scale [expr {$icp * $kvco / ($divide * $w)}]
    set gain [multiply [list [expr {$scale * $z_im}] [expr {-$scale * $z_re}]] \
        [list [expr {cos($w * $t_ref / 2)}] [expr {-sin($w * $t_ref / 2)}]]]
    return $gain
}

proc ripple::multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc ripple::divide {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set norm [expr {$b_re * $b_re + $b_im * $b_im}]
    if {$norm == 0} {
        error "ripple::divide: division by zero"
    }
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $norm}] [expr {($a_im * $b_re - $a_re * $b_im) / $norm}]]
}

proc ripple::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Loop's high-pass |1/(1+G)| and low-pass |G/(1+G)| at one frequency
proc ripple::loop_shapes {frequency icp kvco {overrides {}}} {
    set gain [loop_gain $frequency $icp $kvco $overrides]
    set one_plus [list [expr {1 + [lindex $gain 0]}] [lindex $gain 1]]
    set high [magnitude [divide {1.0 0.0} $one_plus]]
    set low [magnitude [divide $gain $one_plus]]
    return [dict create high_pass $high low_pass $low]
}

# Peak-to-peak output jitter of each ripple path, in seconds
# The pushing terms are phasors from the vdd pin in Hz per volt, the delays
# in seconds per volt, each already multiplied by its regulator's transfer.
# Terms add in magnitude, so the total is the worst phase alignment.
proc ripple::combine {terms f0 amplitude frequency shapes} {
    foreach key {pushing divider_delay feedback_delay buffer_delay} {
        if {![dict exists $terms $key]} {
            error "ripple::combine: no $key term"
        }
    }
    if {$f0 <= 0 || $amplitude <= 0 || $frequency <= 0} {
        error "ripple::combine: carrier, amplitude and frequency must be positive"
    }
    set high [dict get $shapes high_pass]
    set low [dict get $shapes low_pass]

    # oscillator, frequency deviation integrated into phase, high-passed by the loop
    set deviation [expr {[magnitude [dict get $terms pushing]] * $amplitude}]
    set oscillator [expr {2 * $deviation / (2 * acos(-1) * $f0 * $frequency) * $high}]

    # delays inside the loop are followed by the output through the low-pass
    set divider [expr {2 * abs([dict get $terms divider_delay]) * $amplitude * $low}]
    set feedback [expr {2 * abs([dict get $terms feedback_delay]) * $amplitude * $low}]

    # the buffer sits outside the loop
    set buffer [expr {2 * abs([dict get $terms buffer_delay]) * $amplitude}]

    set total [expr {$oscillator + $divider + $feedback + $buffer}]
    return [dict create oscillator $oscillator divider $divider feedback $feedback buffer $buffer total $total]
}

# Delay from each input rise through level_in to the next output edge through level_out
# Only output edges of the given kind count, and the mean is taken over the window.
proc ripple::mean_delay {t v_in v_out level_in level_out edge_out t0 t1} {
    set inputs [wave::crossings $t $v_in $level_in rise]
    set outputs [wave::crossings $t $v_out $level_out $edge_out]
    set delays {}
    foreach output $outputs {
        if {$output < $t0 || $output > $t1} {
            continue
        }
        set latest ""
        foreach input $inputs {
            if {$input < $output} {
                set latest $input
            } else {
                break
            }
        }
        if {$latest eq ""} {
            continue
        }
        lappend delays [expr {$output - $latest}]
    }
    if {[llength $delays] < 2} {
        error "ripple::mean_delay: [llength $delays] output edges between $t0 and $t1"
    }
    return [noise::mean_of $delays]
}

# Delay of a stage that may take longer than its input's period
# Each output rise between t0 and t1 is paired with the latest input rise at
# least min_delay before it, within one period, as model::stage_delay does.
proc ripple::stage_delay {t v_in v_out level_in level_out t0 t1 min_delay period {min_edges 2}} {
    set inputs [wave::crossings $t $v_in $level_in rise]
    set outputs {}
    foreach output [wave::crossings $t $v_out $level_out rise] {
        if {$output >= $t0 && $output <= $t1} {
            lappend outputs $output
        }
    }
    if {[llength $outputs] < $min_edges} {
        error "ripple::stage_delay: [llength $outputs] output edges between $t0 and $t1"
    }
    return [model::stage_delay $inputs $outputs $t0 $min_delay [expr {$min_delay + $period}]]
}

# Regulator transfer from the vdd pin at one frequency, as {real imaginary}
proc ripple::transfer_at {data name frequency} {
    set f [dict get $data frequency]
    set re [dict get $data ${name}_re]
    set im [dict get $data ${name}_im]
    if {$frequency < [lindex $f 0] || $frequency > [lindex $f end]} {
        error "ripple::transfer_at: $frequency Hz lies outside the AC sweep"
    }
    return [list [wave::at $f $re $frequency] [wave::at $f $im $frequency]]
}

# Tail code bits of a fit, as the AC deck's parameters
proc ripple::tail_params {fit} {
    set params [dict create]
    dict for {name value} [noise::code_params $fit] {
        if {[string match b* $name]} {
            dict set params $name $value
        }
    }
    return $params
}

# Transfers from the vdd pin at the ripple frequency
# gate is the pair's gate bias, reached through the bias block's vtail and the
# tail's replica amplifier at the fit's tail code.
proc ripple::regulators {dir header netlist fit} {
    variable frequency
    noise::await [noise::launch ripple_ldo.sp $dir $header $netlist [tail_params $fit]]
    set data [wave::read [file join $dir ripple_ldo.txt]]
    set result [dict create]
    foreach name {osc clk div gate ref tail} {
        dict set result $name [transfer_at $data $name $frequency]
    }
    return $result
}

# Change of a delay between two runs, taken within half the input's period
# Each delay is read from the latest input edge, so it lies between zero and
# one period. A stage whose output moves across its input edge then reads a
# whole period more or less, which is no delay change.
proc ripple::delay_change {before after period} {
    foreach value [list $before $after $period] {
        if {![string is double -strict $value]} {
            error "ripple::delay_change: '$value' is not a number"
        }
    }
    if {$period <= 0} {
        error "ripple::delay_change: the period must be positive"
    }
    set change [expr {$after - $before}]
    return [expr {$change - $period * round($change / $period)}]
}

# Delay runs, one for each supply raised by 50 mV, side by side
namespace eval ripple {
    variable delay_runs [dict create base {} div {dv_div 0.05} clk {dv_clk 0.05}]
    variable delay_window {8e-9 14e-9}
    variable div8_start 2e-9
    variable first_min_delay 185e-12
    variable buffer_min_delay 150e-12
}

# Start the delay runs at the drain levels of the kick run
proc ripple::start_delays {dir header netlist fit oscillator} {
    launch_delays [file join $dir ripple_delay] $header $netlist \
        [lindex [dict get $oscillator drain_mean_v] 0] [lindex [dict get $oscillator drain_swing_v] 0]
}

proc ripple::launch_delays {dir header netlist drain_mean drain_swing} {
    variable delay_runs
    set decks [dict create]
    dict for {name offsets} $delay_runs {
        dict set decks $name [noise::launch ripple_delay.sp [file join $dir $name] $header $netlist \
            [dict merge [dict create v_drain $drain_mean a_drain $drain_swing] $offsets]]
    }
    return $decks
}

# Delays and supplies of one delay run over the window
# The buffer and the first divider can take longer than a drain period, so
# their output edges are paired inside a window from their minimum delay.
# fb rises once every 8 ns, so div8 is timed from 2 ns on and a single edge
# is enough; its supplies are held from the operating point, so its delay
# holds from the start.
proc ripple::delay_run {path drain_mean} {
    variable delay_window
    variable div8_start
    variable first_min_delay
    variable buffer_min_delay
    lassign $delay_window t0 t1
    set data [wave::read $path]
    set t [dict get $data time]
    set drain [dict get $data v(drv_p)]
    set vdd_clk [wave::mean $t [dict get $data v(vdd_clk)] $t0 $t1]
    set vdd_div [wave::mean $t [dict get $data v(vdd_div)] $t0 $t1]
    set clk_level [expr {0.5 * $vdd_clk}]
    set div_level [expr {0.5 * $vdd_div}]
    set drain_period [expr {1.0 / [wave::frequency $t $drain $drain_mean $t0 $t1]}]
    set first_period [expr {1.0 / [wave::frequency $t [dict get $data v(q_first)] $div_level $t0 $t1]}]
    set second_period [expr {2.0 * $first_period}]
    return [dict create vdd_div $vdd_div vdd_clk $vdd_clk \
        drain_period $drain_period first_period $first_period second_period $second_period \
        buffer [stage_delay $t $drain [dict get $data v(clk_p)] $drain_mean $clk_level $t0 $t1 $buffer_min_delay $drain_period] \
        first [stage_delay $t $drain [dict get $data v(q_first)] $drain_mean $div_level $t0 $t1 $first_min_delay $drain_period] \
        second [mean_delay $t [dict get $data v(q_first)] [dict get $data v(q_second)] $div_level $clk_level rise $t0 $t1] \
        div8 [stage_delay $t [dict get $data v(q_second)] [dict get $data v(fb)] $clk_level $clk_level $div8_start $t1 0 $second_period 1]]
}

# Delay sensitivities of the first divider to its own supply, and of the buffer, second divider and div8 to vdd_clk
proc ripple::delays {dir header netlist drain_mean drain_swing} {
    set decks [launch_delays $dir $header $netlist $drain_mean $drain_swing]
    set runs [dict create]
    dict for {name deck} $decks {
        noise::await $deck
        dict set runs $name [delay_run [file join [file dirname $deck] ripple_delay.txt] $drain_mean]
    }
    return [delay_slopes [dict get $runs base] [dict get $runs div] [dict get $runs clk]]
}

# Slopes from the base run and the runs with ldo C's and ldo B's supply raised
proc ripple::delay_slopes {base div clk} {
    set dv_div [expr {[dict get $div vdd_div] - [dict get $base vdd_div]}]
    set dv_clk [expr {[dict get $clk vdd_clk] - [dict get $base vdd_clk]}]
    if {abs($dv_div) < 1e-3 || abs($dv_clk) < 1e-3} {
        error "ripple::delays: the supply steps did not reach the circuit"
    }
    set slopes [dict create buffer_delay_s [dict get $base buffer] first_delay_s [dict get $base first] \
        first_s_per_v [expr {[delay_change [dict get $base first] [dict get $div first] [dict get $base drain_period]] / $dv_div}]]
    foreach {stage period} {buffer drain_period second first_period div8 second_period} {
        dict set slopes ${stage}_s_per_v \
            [expr {[delay_change [dict get $base $stage] [dict get $clk $stage] [dict get $base $period]] / $dv_clk}]
    }
    return $slopes
}

# Delay terms from the vdd pin, each slope times its own regulator's transfer
# The first divider sits on ldo C, and the second divider, div8 and the buffer
# on ldo B. The second divider and div8 follow each other in the feedback path,
# so their slopes add before the transfer.
proc ripple::delay_terms {delays h_div h_clk} {
    foreach key {first_s_per_v second_s_per_v div8_s_per_v buffer_s_per_v} {
        if {![dict exists $delays $key] || ![string is double -strict [dict get $delays $key]]} {
            error "ripple::delay_terms: no number for $key"
        }
    }
    foreach transfer [list $h_div $h_clk] {
        if {[llength $transfer] != 2} {
            error "ripple::delay_terms: a transfer is {real imaginary}, not '$transfer'"
        }
    }
    set div_gain [magnitude $h_div]
    set clk_gain [magnitude $h_clk]
    return [dict create \
        divider_delay [expr {[dict get $delays first_s_per_v] * $div_gain}] \
        feedback_delay [expr {([dict get $delays second_s_per_v] + [dict get $delays div8_s_per_v]) * $clk_gain}] \
        buffer_delay [expr {[dict get $delays buffer_s_per_v] * $clk_gain}]]
}

# Start the ripple budget's runs beside the jitter budget's
# The regulators' AC run needs nothing else, and the delay deck starts as
# soon as the kick run has given the drain levels.
proc ripple::start {dir header netlist fit} {
    if {"ripple::start_delays" ni $noise::oscillator_hooks} {
        lappend noise::oscillator_hooks ripple::start_delays
    }
    noise::start $dir $header $netlist $fit
    noise::launch ripple_ldo.sp [file join $dir ripple_ldo] $header $netlist [tail_params $fit]
}

# Ripple budget at the buffer output, peak to peak, for the bench
# The oscillator run and the pump current are shared with the jitter budget
# when both run in one bench.
proc ripple::budget {dir header netlist fit} {
    variable amplitude
    variable frequency
    start $dir $header $netlist $fit
    set oscillator [noise::oscillator $dir $header $netlist $fit]
    set push [noise::pushing $dir $header $netlist $fit]
    set loop [noise::loop_values $fit [dict get [noise::sources $dir $header $netlist $fit] icp]]

    # Regulator rejection at 1 MHz
    noise::say "regulator and gate bias rejection at [expr {$frequency / 1e6}] MHz"
    set regulators [regulators [file join $dir ripple_ldo] $header $netlist $fit]
    set h_osc [dict get $regulators osc]
    set h_clk [dict get $regulators clk]
    set h_div [dict get $regulators div]

    # Pushing from the vdd pin, each supply and the gate bias through its own path
    set k_osc [dict get $push push_osc_hz_per_v]
    set k_div [dict get $push push_div_hz_per_v]
    set k_clk [dict get $push push_clk_hz_per_v]
    set k_gate [dict get $push push_gate_hz_per_v]
    set h_gate [dict get $regulators gate]
    set pushing [list \
        [expr {$k_osc * [lindex $h_osc 0] + $k_div + $k_clk * [lindex $h_clk 0] + $k_gate * [lindex $h_gate 0]}] \
        [expr {$k_osc * [lindex $h_osc 1] + $k_clk * [lindex $h_clk 1] + $k_gate * [lindex $h_gate 1]}]]

    # Delay sensitivities
    noise::say "divider and buffer delay against their supplies"
    set delays [delays [file join $dir ripple_delay] $header $netlist \
        [lindex [dict get $oscillator drain_mean_v] 0] [lindex [dict get $oscillator drain_swing_v] 0]]
    set clk_gain [magnitude $h_clk]
    set div_gain [magnitude $h_div]
    set terms [dict merge [dict create pushing $pushing] [delay_terms $delays $h_div $h_clk]]

    set f0 [lindex [dict get $oscillator f_run_hz] 0]
    set shapes [loop_shapes $frequency [dict get $loop icp] [dict get $fit kvco] \
        [dict create r [dict get $loop r] c1 [dict get $loop c1] c2 [dict get $loop c2]]]
    set parts [combine $terms $f0 $amplitude $frequency $shapes]
    return [dict create \
        ripple_pp_ps [expr {[dict get $parts total] * 1e12}] \
        ripple_osc_pp_ps [expr {[dict get $parts oscillator] * 1e12}] \
        ripple_div_pp_ps [expr {[dict get $parts divider] * 1e12}] \
        ripple_feedback_pp_ps [expr {[dict get $parts feedback] * 1e12}] \
        ripple_buffer_pp_ps [expr {[dict get $parts buffer] * 1e12}] \
        ldo_a_rejection_db [expr {-20 * log10([magnitude $h_osc])}] \
        ldo_b_rejection_db [expr {-20 * log10($clk_gain)}] \
        ldo_c_rejection_db [expr {-20 * log10($div_gain)}] \
        vgate_rejection_db [expr {-20 * log10([magnitude [dict get $regulators gate]])}] \
        vtail_rejection_db [expr {-20 * log10([magnitude [dict get $regulators tail]])}] \
        push_osc_mhz_per_v [expr {$k_osc / 1e6}] \
        push_div_mhz_per_v [expr {$k_div / 1e6}] \
        push_clk_mhz_per_v [expr {$k_clk / 1e6}] \
        push_gate_mhz_per_v [expr {$k_gate / 1e6}] \
        push_pin_mhz_per_v [expr {[magnitude $pushing] / 1e6}] \
        div_delay_ps_per_v [expr {[dict get $delays first_s_per_v] * 1e12}] \
        second_delay_ps_per_v [expr {[dict get $delays second_s_per_v] * 1e12}] \
        div8_delay_ps_per_v [expr {[dict get $delays div8_s_per_v] * 1e12}] \
        buffer_delay_ps_per_v [expr {[dict get $delays buffer_s_per_v] * 1e12}] \
        buffer_delay_ps [expr {[dict get $delays buffer_delay_s] * 1e12}] \
        first_delay_ps [expr {[dict get $delays first_delay_s] * 1e12}] \
        loop_high_pass [dict get $shapes high_pass] \
        loop_low_pass [dict get $shapes low_pass]]
}

# Mean, and amplitude at frequency, of samples y taken at times t
# A least-squares fit of y = m + a cos(w t) + b sin(w t).
proc ripple::sine_fit {t y frequency} {
    if {[llength $t] < 4 || [llength $t] != [llength $y]} {
        error "ripple::sine_fit: needs at least four paired samples"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    set sums [lrepeat 9 0.0]
    set rhs [lrepeat 3 0.0]
    foreach time $t value $y {
        set row [list 1.0 [expr {cos($w * $time)}] [expr {sin($w * $time)}]]
        for {set i 0} {$i < 3} {incr i} {
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                set k [expr {3 * $i + $j}]
                lset sums $k [expr {[lindex $sums $k] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve3 $sums $rhs] mean a b
    return [dict create mean $mean amplitude [expr {hypot($a, $b)}]]
}

proc ripple::determinant {m} {
    lassign $m a b c d e f g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Solve a 3 by 3 system by Cramer's rule
proc ripple::solve3 {m r} {
    set base [determinant $m]
    if {abs($base) < 1e-30} {
        error "ripple::solve3: the samples do not span a whole ripple cycle"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set copy $m
        for {set row 0} {$row < 3} {incr row} {
            lset copy [expr {3 * $row + $column}] [lindex $r $row]
        }
        lappend result [expr {[determinant $copy] / $base}]
    }
    return $result
}

# Buffer delay against time under ripple, from the ldo B transient
# Every output rise is paired with the latest input rise at least the buffer's
# minimum delay before it.
proc ripple::buffer_check {dir header netlist {t_start 100e-9} {drain_mean 1.16} {drain_swing 0.68}} {
    variable frequency
    variable amplitude
    variable buffer_min_delay
    set deck [noise::prepare ripple_buffer.sp $dir $header $netlist \
        [dict create a_ripple $amplitude f_ripple $frequency v_drain $drain_mean a_drain $drain_swing]]
    noise::run $deck
    set data [wave::read [file join $dir ripple_buffer.txt]]
    set t [dict get $data time]
    set inputs [wave::crossings $t [dict get $data v(drv_p)] $drain_mean rise]
    set outputs [wave::crossings $t [dict get $data v(clk_p)] 0.8 rise]
    set times {}
    set delays {}
    set index 0
    set count [llength $inputs]
    foreach output $outputs {
        while {$index + 1 < $count && [lindex $inputs [expr {$index + 1}]] <= $output - $buffer_min_delay} {
            incr index
        }
        set input [lindex $inputs $index]
        if {$input > $output - $buffer_min_delay || $output < $t_start} {
            continue
        }
        lappend times $output
        lappend delays [expr {$output - $input}]
    }
    set delay [sine_fit $times $delays $frequency]
    set supply {}
    set supply_t {}
    foreach time $t value [dict get $data v(vdd_clk)] {
        if {$time >= $t_start} {
            lappend supply_t $time
            lappend supply $value
        }
    }
    set rail [sine_fit $supply_t $supply $frequency]
    return [dict create edges [llength $delays] \
        buffer_pp_ps [expr {2e12 * [dict get $delay amplitude]}] \
        delay_ps [expr {1e12 * [dict get $delay mean]}] \
        vdd_clk_pp_mv [expr {2e3 * [dict get $rail amplitude]}]]
}
