# Noise budget measurement

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval noise {
    variable library [file normalize [file dirname [info script]]]
    variable root [file dirname $library]
    variable benches [file join $root benches]
    variable cells_spice /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {[info exists ::env(PDK_ROOT)]} {
        set cells_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    }
    variable python [file join $root build venv bin python]
}

proc noise::say {text} {
    puts "noise: $text"
    flush stdout
}

# Copy a deck from benches/ into a run folder with its parameters set
# Every name in params must have its own .param entry in the deck, and the
# includes header.spice, netlist.spice and stdcells.spice are pointed at the
# corner's files. Any other relative include is taken from benches/.
proc noise::prepare {name dir header netlist {params {}}} {
    variable benches
    variable cells_spice
    set source [file join $benches $name]
    if {![file exists $source]} {
        error "noise::prepare: no deck $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle

    set files [dict create header.spice [file normalize $header] \
        netlist.spice [file normalize $netlist] stdcells.spice $cells_spice]
    set found [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            if {[dict exists $files $file]} {
                set line ".include [dict get $files $file]"
            } elseif {[file pathtype $file] eq "relative"} {
                set line ".include [file join $benches $file]"
            }
        } elseif {[regexp -nocase {^\s*\.param\s} $line]} {
            set line [bench::param_line $line $params found]
        }
        lappend lines $line
    }
    foreach key [dict keys $params] {
        if {![dict exists $found $key]} {
            error "noise::prepare: $name has no .param $key"
        }
    }
    file mkdir $dir
    set path [file join $dir $name]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# Prepare a deck in its folder and start it, unless it has been started
proc noise::launch {name dir header netlist {params {}}} {
    variable jobs
    set deck [file join $dir $name]
    if {![dict exists $jobs $deck]} {
        prepare $name $dir $header $netlist $params
        begin $deck
    }
    return $deck
}

# Run a prepared deck in its own folder, so its data files land beside it
proc noise::run {deck} {
    set here [pwd]
    cd [file dirname $deck]
    # One of the machine's ngspice slots, as every other run takes
    set status [catch {exec {*}[wave::slot_command [file tail $deck]] >& [file rootname [file tail $deck]].log} message]
    cd $here
    return [wave::check $deck [file rootname $deck].log $status $message]
}

# Runs in the background, by deck path
# Every run that needs no other run's result is started at once, each in its
# own folder and ngspice slot, and each procedure below waits only for the
# runs whose data it reads.
namespace eval noise {
    variable jobs [dict create]
}

# Start a prepared deck in its folder, unless it has been started already
proc noise::begin {deck} {
    variable jobs
    if {[dict exists $jobs $deck]} {
        return
    }
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {wave::start $deck} job]
    cd $here
    if {$status} {
        error "noise::begin: $job"
    }
    dict set jobs $deck [dict create state running job $job]
}

# Wait for a started deck and check its log, once
proc noise::await {deck} {
    variable jobs
    if {![dict exists $jobs $deck]} {
        error "noise::await: $deck was never started"
    }
    set entry [dict get $jobs $deck]
    switch [dict get $entry state] {
        running {
            if {[catch {wave::finish [dict get $entry job]} message]} {
                dict set jobs $deck [dict create state failed message $message]
                error $message
            }
            dict set jobs $deck [dict create state done]
        }
        failed {
            error [dict get $entry message]
        }
    }
    return [file rootname $deck].log
}

# Wait for every started deck, so that none is left running after a failure
proc noise::await_all {} {
    variable jobs
    foreach deck [dict keys $jobs] {
        catch {await $deck}
    }
}

# Deck parameters for the fit's codes and lock voltage
proc noise::code_params {fit} {
    set params [dict create vtune [dict get $fit v_lock]]
    foreach {prefix width key} {c 4 coarse f 3 fine b 6 tail} {
        set code [dict get $fit $key]
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
            error "noise::code_params: $key code '$code' does not fit in $width bits"
        }
        for {set bit 0} {$bit < $width} {incr bit} {
            dict set params $prefix$bit [expr {($code >> $bit) & 1}]
        }
    }
    return $params
}

# Geometry of the pair's positive half, read from the netlist
proc noise::pair_geometry {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*xpair_p\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $text -> model rest]} {
        error "noise::pair_geometry: no xpair_p in $netlist"
    }
    if {[string tolower $model] ne "sky130_fd_pr__nfet_01v8"} {
        error "noise::pair_geometry: xpair_p is a $model, and the noise deck copies a sky130_fd_pr__nfet_01v8"
    }
    set geometry [dict create]
    foreach key {w l nf ad as pd ps} {
        if {![regexp -nocase "(?:^|\\s)$key=(\[^\\s\$\]+)" $rest -> value]} {
            error "noise::pair_geometry: xpair_p has no $key"
        }
        dict set geometry pair_$key $value
    }
    return $geometry
}

# Options of a script, as name and value pairs over their defaults
proc noise::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $defaults] {, }]"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name; the options are [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

# Read "name = number" lines, failing on any other line
proc noise::figures {text {where output}} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "noise budget:*" $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> name value]} {
            error "noise::figures: $where has an unreadable line: $line"
        }
        set fields [regexp -all -inline {\S+} $value]
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field} {
                error "noise::figures: $where gives $name a non-number: $value"
            }
        }
        dict set values $name $fields
    }
    return $values
}

# Run the budget script
proc noise::python {arguments} {
    variable python
    variable library
    if {![file executable $python]} {
        error "noise::python: $python is missing; run make venv"
    }
    if {[catch {exec $python [file join $library noise_budget.py] {*}$arguments 2>@1} output]} {
        error "noise::python: $output"
    }
    return $output
}

# Widths of every high pulse that starts and ends inside the data
proc noise::pulse_widths {t v level} {
    set rises [wave::crossings $t $v $level rise]
    set falls [wave::crossings $t $v $level fall]
    set widths {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "noise::pulse_widths: no whole pulse above $level"
    }
    return $widths
}

# Detector reset pulse as a share of the reference period
# The flops' qb outputs are read rather than up and dn, because the pump
# drive skews the edges of up and dn on purpose and their crossings of
# mid-rail do not give the time that the switches conduct.
proc noise::pump_duty {dir header netlist v_lock t_ref {cycles 3}} {
    await [launch noise_pfd.sp $dir $header $netlist [dict create vlock $v_lock t_ref $t_ref]]
    set data [wave::read [file join $dir noise_pfd.txt]]
    set t [dict get $data time]
    set on {}
    foreach name {v(xpfd.qupb) v(xpfd.qdnb)} {
        set inverted [lmap value [dict get $data $name] {expr {-$value}}]
        set widths [pulse_widths $t $inverted -0.8]
        if {[llength $widths] < $cycles} {
            error "noise::pump_duty: $name gave [llength $widths] pulses, fewer than $cycles"
        }
        lappend on [mean_of [lrange $widths end-[expr {$cycles - 1}] end]]
    }
    lassign $on up dn
    return [dict create up_s $up dn_s $dn duty [expr {0.5 * ($up + $dn) / $t_ref}]]
}

proc noise::mean_of {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Write the manifest that the budget script reads
proc noise::manifest {path values} {
    set handle [open $path w]
    dict for {key value} $values {
        puts $handle "$key = $value"
    }
    close $handle
    return $path
}

# Kicked run of the oscillator and its reference, once a process
# The kicked run and the pushing run without offsets are the same deck, so
# the second is the first's reference. The figures are kept in memory, so the
# ripple budget in the same bench reuses the runs that the jitter budget made.
# The deck's stop time must lie two slots past the last kick.
namespace eval noise {
    variable oscillator_runs [dict create]
    variable kick [dict create \
        kick_first_s 4e-9 kick_slot_s 0.3e-9 kick_rounds 10 kick_order {tank pair tail pair} \
        kick_sigma_s 4e-12 kick_settle_s 0.1e-9 kick_guard_s 0.02e-9 isf_harmonics 2 \
        q_tank_c 15e-15 q_pair_c 20e-15 q_tail_c 50e-15 \
        bias_time_s 15.5e-9]
}

# Runs that need the oscillator's figures are started from its hooks, each
# called with the run folder, header, netlist, fit and those figures.
namespace eval noise {
    variable oscillator_hooks {noise::start_sources}
}

# Deck parameters of the kicked run
proc noise::kick_params {} {
    variable kick
    set params [dict create]
    foreach {param key} {t_first kick_first_s slot kick_slot_s rounds kick_rounds sigma_kick kick_sigma_s \
            q_tank q_tank_c q_pair q_pair_c q_tail q_tail_c} {
        dict set params $param [dict get $kick $key]
    }
    return $params
}

proc noise::oscillator {dir header netlist fit} {
    variable oscillator_runs
    variable oscillator_hooks
    variable kick
    set key [list [file normalize $header] [file normalize $netlist] $fit]
    if {[dict exists $oscillator_runs $key]} {
        return [dict get $oscillator_runs $key]
    }
    set folder [file join $dir oscillator]
    set deck [launch noise_osc.sp $folder $header $netlist [dict merge [code_params $fit] [kick_params]]]
    set reference [launch noise_osc.sp [file join $dir push_base] $header $netlist [code_params $fit]]
    say "kicked run and its reference at coarse [dict get $fit coarse], tail code [dict get $fit tail], vctrl [format %.3f [dict get $fit v_lock]] V"
    await $deck
    await $reference
    file copy -force [file join $dir push_base noise_osc.txt] [file join $folder reference.txt]
    manifest [file join $folder budget.txt] [dict merge $kick [dict create kick_wave noise_osc.txt reference_wave reference.txt]]
    set result [figures [python [list oscillator $folder]] "the oscillator script"]
    dict set result folder $folder
    say "oscillator runs at [format %.4f [expr {[lindex [dict get $result f_run_hz] 0] / 1e9}]] GHz, tank [format %.3f [dict get $result tank_vdiff_v]] V"
    dict set oscillator_runs $key $result
    foreach hook $oscillator_hooks {
        {*}$hook $dir $header $netlist $fit $result
    }
    return $result
}

# Pushing by each supply, from runs with the offset held since the operating point
# The runs go in parallel, each in its own folder and ngspice slot. The run
# with the held current from the tail into the drain gives the DC term of the
# pair's impulse sensitivity, 2 pi df / I, against which the kicks' is checked.
# vgate is offset both ways and its slope taken from the difference, because
# the frequency bends over within a few millivolts of the operating point and
# a one-sided 10 mV offset read the chord, not the slope.
namespace eval noise {
    variable push_runs [dict create]
    variable push_offsets [dict create osc 0.02 div 0.1 clk 0.05 gate 0.01 hold 100e-6]
    variable push_both_ways {gate}
    variable push_window {8e-9 14e-9}
    variable push_stop 14e-9
}

proc noise::pushing {dir header netlist fit} {
    variable push_runs
    variable push_offsets
    variable push_both_ways
    variable push_window
    set key [list [file normalize $header] [file normalize $netlist] $fit]
    if {[dict exists $push_runs $key]} {
        return [dict get $push_runs $key]
    }
    set decks [start_pushing $dir $header $netlist $fit]
    say "supply and gate bias pushing from runs with held offsets"
    set failures {}
    foreach {name deck} $decks {
        if {[catch {await $deck} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures] > 0} {
        error "noise::pushing: [join $failures {; }]"
    }
    lassign $push_window t0 t1
    set frequency [dict create]
    foreach name [dict keys $decks] {
        set data [wave::read [file join $dir push_$name noise_osc.txt]]
        dict set frequency $name [wave::frequency [dict get $data time] [dict get $data vdiff] 0.0 $t0 $t1]
    }
    set result [dict create f_base_hz [dict get $frequency base]]
    dict for {name offset} $push_offsets {
        if {$name in $push_both_ways} {
            set slope [expr {([dict get $frequency $name] - [dict get $frequency ${name}_low]) / (2.0 * $offset)}]
            dict set result push_${name}_chord_hz_per_v [expr {([dict get $frequency $name] - [dict get $frequency base]) / $offset}]
        } else {
            set slope [expr {([dict get $frequency $name] - [dict get $frequency base]) / $offset}]
        }
        if {$name eq "hold"} {
            dict set result isf_pair_c0_held [expr {2 * acos(-1) * $slope}]
        } else {
            dict set result push_${name}_hz_per_v $slope
        }
    }
    dict set push_runs $key $result
    return $result
}

# Start the pushing runs, one as in lock and one for each held offset
# The run as in lock is the kicked run's reference and runs its full length.
# The others stop at the end of the pushing window.
proc noise::start_pushing {dir header netlist fit} {
    variable push_offsets
    variable push_both_ways
    variable push_stop
    set runs [dict create base [dict create]]
    set stop [dict create t_stop $push_stop]
    dict for {name offset} $push_offsets {
        if {$name eq "hold"} {
            dict set runs $name [dict merge $stop [dict create i_hold $offset]]
        } else {
            dict set runs $name [dict merge $stop [dict create dc_$name $offset]]
        }
        if {$name in $push_both_ways} {
            dict set runs ${name}_low [dict merge $stop [dict create dc_$name [expr {-$offset}]]]
        }
    }
    set decks [dict create]
    dict for {name offsets} $runs {
        dict set decks $name [launch noise_osc.sp [file join $dir push_$name] $header $netlist \
            [dict merge [code_params $fit] $offsets]]
    }
    return $decks
}

# Noise of the pump, filter, regulator, tail and pair at lock, once a process
namespace eval noise {
    variable source_runs [dict create]
    variable bias_points 16
}

proc noise::sources {dir header netlist fit} {
    variable source_runs
    set key [list [file normalize $header] [file normalize $netlist] $fit]
    if {[dict exists $source_runs $key]} {
        return [dict get $source_runs $key]
    }
    set oscillator [oscillator $dir $header $netlist $fit]
    say "noise of pump, filter, regulator, tail and pair halves"
    set folder [file join $dir sources]
    await [start_sources $dir $header $netlist $fit $oscillator]
    set operating [wave::read [file join $folder noise_op.txt]]
    set icp [lindex [dict get $operating icp] 0]

    say "tank noise with the pair off"
    set tank_folder [file join $dir tank]
    await [launch noise_tank.sp $tank_folder $header $netlist [code_params $fit]]

    set result [dict create folder $folder tank_folder $tank_folder icp $icp \
        vdd_osc [lindex [dict get $operating vdd_osc] 0]]
    dict set source_runs $key $result
    return $result
}

# Start the noise sources deck at the oscillator's bias points
proc noise::start_sources {dir header netlist fit oscillator} {
    variable bias_points

    # Set the tail code, the pair's geometry and its bias at each phase
    set params [dict merge [pair_geometry $netlist] [dict create \
        vlock [dict get $fit v_lock] \
        v_tail [lindex [dict get $oscillator tail_v] 0] \
        i_osc [format %.4g [expr {[lindex [dict get $oscillator tail_ma] 0] * 1e-3}]]]]
    dict for {name value} [code_params $fit] {
        if {[string match b* $name]} {
            dict set params $name $value
        }
    }
    for {set k 0} {$k < $bias_points} {incr k} {
        if {![dict exists $oscillator point$k]} {
            error "noise::sources: the oscillator script gave no bias point $k"
        }
        lassign [dict get $oscillator point$k] drain gate source
        dict set params vd$k $drain
        dict set params vg$k $gate
        dict set params vs$k $source
    }
    return [launch noise_sources.sp [file join $dir sources] $header $netlist $params]
}

# Loop components for the budgets
# The model bench's fit carries the pump current and filter it measured, and
# the budgets take those so that their loop is the model's. A fit without
# them takes Icp from the pump's operating point and the filter as drawn.
proc noise::loop_values {fit icp_op} {
    set values [dict create icp $icp_op r 18.46e3 c1 40e-12 c2 1.2e-12]
    if {[dict exists $fit i_up] && [dict exists $fit i_dn]} {
        dict set values icp [expr {0.5 * ([dict get $fit i_up] + [dict get $fit i_dn])}]
    }
    foreach key {r c1 c2} {
        if {[dict exists $fit $key]} {
            dict set values $key [dict get $fit $key]
        }
    }
    dict for {key value} $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise::loop_values: $key is not a positive number: $value"
        }
    }
    return $values
}

# Start every budget run that needs no other run's result
namespace eval noise {
    variable t_ref 8e-9
    variable edge_stages {ref1 ref2 set q qb drive up dn divider}
}

proc noise::start {dir header netlist fit} {
    variable t_ref
    file mkdir $dir

    # Start the kicked run and its reference first and the short runs before
    # the other pushing runs, because the oscillator's figures start the
    # sources and delay decks, and short runs free their slots soon
    launch noise_osc.sp [file join $dir oscillator] $header $netlist [dict merge [code_params $fit] [kick_params]]
    launch noise_osc.sp [file join $dir push_base] $header $netlist [code_params $fit]
    launch noise_tank.sp [file join $dir tank] $header $netlist [code_params $fit]
    launch noise_pfd.sp [file join $dir pfd] $header $netlist [dict create vlock [dict get $fit v_lock] t_ref $t_ref]
    launch noise_edges.sp [file join $dir edges] $header $netlist
    start_pushing $dir $header $netlist $fit
}

# Jitter budget at lock, for the bench
# fit holds coarse, fine, tail, kvco and v_lock as osc::fit gives them.
# What the netlist holds of the oscillator core, for the plot's footnote
# The project's extraction marks the core it writes into a netlist.
proc noise::netlist_source {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\*\s*osc_core, extracted} $text]} {
        return "core extracted, other blocks schematic"
    }
    return "schematic"
}

proc noise::budget {dir header netlist fit {png ""} {run "unnamed run"}} {
    variable t_ref
    variable edge_stages
    start $dir $header $netlist $fit
    if {[catch {
        set oscillator [oscillator $dir $header $netlist $fit]
        set sources [sources $dir $header $netlist $fit]
        set push [pushing $dir $header $netlist $fit]

        # Reset pulse of the detector at lock
        say "detector reset pulse at lock"
        set duty [pump_duty [file join $dir pfd] $header $netlist [dict get $fit v_lock] $t_ref]

        say "edge noise of the detector's gates and the first divider"
        await [file join $dir edges noise_edges.sp]
    } message options]} {
        await_all
        return -options $options $message
    }
    set loop [loop_values $fit [dict get $sources icp]]

    # Gather every input in one folder for the script
    set folder [dict get $sources folder]
    foreach name {noise_osc.txt reference.txt pair_bias.txt} {
        file copy -force [file join [dict get $oscillator folder] $name] [file join $folder $name]
    }
    foreach name {tank_noise.txt tank_admittance.txt} {
        file copy -force [file join [dict get $sources tank_folder] $name] [file join $folder $name]
    }
    file copy -force [file join $dir pfd noise_pfd.txt] [file join $folder noise_pfd.txt]
    foreach name [concat op gm $edge_stages] {
        file copy -force [file join $dir edges edge_$name.txt] [file join $folder edge_$name.txt]
    }
    variable kick
    set values [dict merge $kick [dict create \
        f0_hz 4.0e9 \
        kvco_hz_per_v [dict get $fit kvco] \
        icp_a [dict get $loop icp] \
        divide 32 r_ohm [dict get $loop r] c1_f [dict get $loop c1] c2_f [dict get $loop c2] t_ref_s $t_ref \
        pump_duty [dict get $duty duty] \
        push_osc_hz_per_v [dict get $push push_osc_hz_per_v] \
        push_gate_hz_per_v [dict get $push push_gate_hz_per_v] \
        gate_noise gate_noise.txt \
        kick_wave noise_osc.txt reference_wave reference.txt \
        pump_noise pump_noise.txt filter_noise filter_noise.txt supply_noise supply_noise.txt \
        tank_noise tank_noise.txt tank_admittance tank_admittance.txt tail_noise tail_noise.txt \
        pair_noise pair_noise.txt pair_bias pair_bias.txt \
        edge_wave noise_pfd.txt edge_bias edge_op.txt edge_settle_s 9e-9 \
        hand_op hand_op.txt edge_gm edge_gm.txt \
        tank_vdiff_v [lindex [dict get $oscillator tank_vdiff_v] 0] \
        tail_a [expr {[lindex [dict get $oscillator tail_ma] 0] * 1e-3}] \
        gate_swing_v [lindex [dict get $oscillator gate_swing_v] 0] \
        drain_swing_v [lindex [dict get $oscillator drain_swing_v] 0]]]
    manifest [file join $folder budget.txt] $values
    set arguments [list budget $folder --run "[netlist_source $netlist], $run"]
    if {$png ne ""} {
        lappend arguments --png $png
    }
    set figures [figures [python $arguments] "the budget script"]
    set result [dict create]
    dict for {name value} $figures {
        dict set result $name [lindex $value 0]
    }
    dict set result icp_ua [expr {[dict get $loop icp] * 1e6}]
    dict set result icp_op_ua [expr {[dict get $sources icp] * 1e6}]
    dict set result push_osc_hz_per_v [dict get $push push_osc_hz_per_v]
    dict set result push_gate_hz_per_v [dict get $push push_gate_hz_per_v]
    dict set result push_gate_chord_hz_per_v [dict get $push push_gate_chord_hz_per_v]
    dict set result reset_ps [expr {0.5 * ([dict get $duty up_s] + [dict get $duty dn_s]) * 1e12}]
    dict set result isf_pair_c0_held [dict get $push isf_pair_c0_held]
    foreach name {isf_tank_rms isf_pair_rms isf_tail_rms tank_vdiff_v tail_ma} {
        dict set result $name [lindex [dict get $oscillator $name] 0]
    }
    return $result
}
