# Oscillator measurement

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] peakdet.tcl]

namespace eval osc {
    namespace export coverage run_point run_points measure deck
    variable library [file normalize [file dirname [info script]]]
    # default codes and measurement timing
    variable default_coarse 8
    variable default_fine 4
    variable default_tail 40
    variable min_tail_code 24
    # A kick of 0.10 V sets about 47 mA in the coil, close to its current at
    # the default code's amplitude, so the frequency settles within 0.5 ns.
    variable settle 0.5e-9
    variable window 1.2e-9
    variable step 5e-12
    variable kick 0.10
    # steady-state points: run length, drift span and limit, retries
    variable steady_kick 0.10
    variable steady_stop 20e-9
    variable drift_span 2e-9
    variable drift_limit 0.5
    variable steady_tries 2
    # ngspice processes that one bench runs at once
    variable width 2
    # .nodeset lines from one operating point, to spare every later deck the gmin stepping
    variable nodesets ""
    # nodes that carry n-diffusion to the substrate, for the junction check
    variable junction_nodes {
        drv_p drv_n tail
        xcore.cs0_p xcore.cs0_n xcore.cs1_p xcore.cs1_n xcore.cs2_p xcore.cs2_n xcore.cs3_p xcore.cs3_n
        xcore.fs0_p xcore.fs0_n xcore.fs1_p xcore.fs1_n xcore.fs2_p xcore.fs2_n
    }
}

# Ends of the continuous coverage around 4.0 GHz and the least band overlap
proc osc::coverage {bands {target 4.0}} {
    if {[llength $bands] < 2} {
        error "osc::coverage: need at least two bands, got [llength $bands]"
    }
    set intervals {}
    set index 0
    foreach band $bands {
        if {[llength $band] == 0} {
            lappend intervals {}
            incr index
            continue
        }
        if {[llength $band] != 2} {
            error "osc::coverage: band $index is not a pair: $band"
        }
        foreach value $band {
            if {![string is double -strict $value] || $value <= 0} {
                error "osc::coverage: band $index has a bad frequency '$value'"
            }
        }
        lassign $band first second
        lappend intervals [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
        incr index
    }

    # Find the least overlap of neighbours; a dead band counts as a full gap
    set overlap Inf
    for {set k 0} {$k < [llength $intervals] - 1} {incr k} {
        set a [lindex $intervals $k]
        set b [lindex $intervals [expr {$k + 1}]]
        if {[llength $a] == 0 || [llength $b] == 0} {
            set percent -100.0
        } else {
            lassign $a a_low a_high
            lassign $b b_low b_high
            set narrower [expr {min($a_high - $a_low, $b_high - $b_low)}]
            set common [expr {min($a_high, $b_high) - max($a_low, $b_low)}]
            if {$narrower <= 0} {
                set percent -100.0
            } else {
                set percent [expr {100.0 * $common / $narrower}]
            }
        }
        set overlap [expr {min($overlap, $percent)}]
    }

    # Merge the bands into continuous stretches
    set live {}
    foreach interval $intervals {
        if {[llength $interval]} {
            lappend live $interval
        }
    }
    if {[llength $live] == 0} {
        error "osc::coverage: no band oscillates"
    }
    set live [lsort -real -index 0 $live]
    set stretches {}
    lassign [lindex $live 0] low high
    foreach interval [lrange $live 1 end] {
        lassign $interval next_low next_high
        if {$next_low <= $high} {
            set high [expr {max($high, $next_high)}]
        } else {
            lappend stretches [list $low $high]
            lassign $interval low high
        }
    }
    lappend stretches [list $low $high]

    # Pick the stretch holding the target, else the nearest one
    set best {}
    set best_distance Inf
    foreach stretch $stretches {
        lassign $stretch low high
        if {$target < $low} {
            set distance [expr {$low - $target}]
        } elseif {$target > $high} {
            set distance [expr {$target - $high}]
        } else {
            set distance 0.0
        }
        if {$distance < $best_distance} {
            set best_distance $distance
            set best $stretch
        }
    }
    return [dict create cover_low_ghz [lindex $best 0] cover_high_ghz [lindex $best 1] overlap_pct $overlap]
}

# Bits of a code, most significant first, as buffer input levels
proc osc::bits {code width} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
        error "osc::bits: code '$code' does not fit in $width bits"
    }
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1}]
    }
    return $levels
}

# Oscillator with its coils, tail, supplies and loads, for drain_devices
proc osc::subsystem {header netlist} {
    set handle [open [file join $bench::benches osc_subsystem.sp] r]
    set circuit [::read $handle]
    close $handle
    return ".include $header\n.include $netlist\n.include $bench::cells_spice\n$circuit"
}

proc osc::control_names {} {
    return {c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 ldo_en}
}

# ngspice list variable of a control block
proc osc::list_line {name words} {
    return "set $name = [bench::spice_list $words]\n"
}

# List variables of the points' buffer levels and control voltages, for osc_codes.sp
proc osc::point_lines {points} {
    set levels [dict create]
    set vctrl {}
    foreach point $points {
        set bits [concat \
            [bits [dict get $point coarse] 4] \
            [bits [dict get $point fine] 3] \
            [bits [dict get $point tail] 6] 1]
        foreach name [control_names] bit $bits {
            dict lappend levels $name [expr {$bit ? "1.8" : "0.0"}]
        }
        lappend vctrl [dict get $point vctrl]
    }
    set text ""
    foreach name [control_names] {
        append text [list_line level_$name [dict get $levels $name]]
    }
    append text [list_line vctrl $vctrl]
    return $text
}

# Place one of the oscillator decks beside its points file and start file
# The start file holds the node sets and, for a transient, the tank's kick.
proc osc::place {template path header netlist points_text {start_text ""}} {
    set root [file rootname $path]
    set files [dict create header.spice $header netlist.spice $netlist \
        points.spice [bench::write_file ${root}_points.spice $points_text]]
    if {$start_text ne ""} {
        dict set files start.spice [bench::write_file ${root}_start.spice $start_text]
    }
    return [bench::place_deck $template $path $files]
}

# Write one deck that runs every point in turn, each to its own data file
# probes pairs a column name with a vector that is not a node voltage, such as
# a device's threshold or current; both go to the nets file with the nets.
proc osc::deck {path header netlist points {kick ""} {nets {}} {probes {}}} {
    variable settle
    variable window
    variable step
    variable junction_nodes
    variable nodesets

    if {$kick eq ""} {
        set kick $osc::kick
    }
    set root [file rootname $path]

    # Collect the vectors to save and write
    set vectors {v(tank_p) v(tank_n) v(drv_p) v(drv_n) v(xcore.gate_p) v(xcore.gate_n) v(tail) i(vsense_tail) v(vdd_osc) v(vctrl) v(xcore.vara_p) v(xcore.vara_n) v(xcore.varb_p) v(xcore.varb_n)}
    foreach node [lrange $junction_nodes 3 end] {
        lappend vectors v($node)
    }
    set net_vectors {}
    foreach net $nets {
        lappend net_vectors v($net)
    }
    set saves {}
    dict for {column vector} $probes {
        lappend saves $vector
    }
    foreach vector [concat $vectors $net_vectors] {
        if {[regexp {^v\((.*)\)$} $vector -> node]} {
            if {$node ni $saves} {
                lappend saves $node
            }
        } else {
            lappend saves [string map {i( "" ) #branch} $vector]
        }
    }

    # Give each point its step, stop time and files
    set steps {}
    set stops {}
    set files {}
    set nets_files {}
    set index 0
    foreach point $points {
        lappend steps [expr {[dict exists $point step] ? [dict get $point step] : $step}]
        if {[dict exists $point settle]} {
            lappend stops [expr {[dict get $point settle] + $window}]
        } else {
            lappend stops [expr {$settle + $window}]
        }
        lappend files ${root}_$index.txt
        lappend nets_files ${root}_${index}_nets.txt
        incr index
    }

    set text [point_lines $points]
    foreach {name words} [list steps $steps stops $stops files $files nets_files $nets_files \
            saves $saves vectors $vectors nets $net_vectors \
            probe_columns [dict keys $probes] probe_vectors [dict values $probes]] {
        append text [list_line $name $words]
    }
    place osc_points.sp $path $header $netlist $text "$nodesets.ic v(tank_p)=$kick v(tank_n)=-$kick\n"
    return $files
}

# Turn one point's waveforms into figures
proc osc::measure {path} {
    variable settle
    variable window
    variable junction_nodes
    set data [wave::read $path]
    set t [dict get $data time]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $window}]
    if {$t0 < 0} {
        error "osc::measure: $path is shorter than the window"
    }
    set diff {}
    foreach p [dict get $data v(tank_p)] n [dict get $data v(tank_n)] {
        lappend diff [expr {$p - $n}]
    }

    # Check that the tank swings and has settled
    set middle [expr {$t0 + 0.5 * $window}]
    lassign [wave::extremes $t $diff $t0 $middle] low_a high_a
    lassign [wave::extremes $t $diff $middle $t1] low_b high_b
    set swing_a [expr {0.5 * ($high_a - $low_a)}]
    set swing_b [expr {0.5 * ($high_b - $low_b)}]
    set result [dict create oscillates 0 tank_vdiff_v $swing_b]

    # Fail when the kick never reached the tank, rather than report a dead band
    lassign [wave::extremes $t $diff 0 [expr {min(0.3e-9, $t1)}]] low_kick high_kick
    if {$high_kick - $low_kick < 0.02} {
        error "osc::measure: $path shows no start-up kick"
    }
    if {$swing_b < 0.1} {
        return $result
    }
    if {abs($swing_b - $swing_a) > 0.05 * $swing_b} {
        dict set result settled 0
    } else {
        dict set result settled 1
    }
    dict set result oscillates 1
    dict set result freq_hz [wave::frequency $t $diff 0.0 $t0 $t1]

    # Compare the last two halves of the drift span, where the run is long enough
    variable drift_span
    if {$t1 - $drift_span >= 0.3e-9} {
        set start [expr {$t1 - $drift_span}]
        set half [expr {$t1 - 0.5 * $drift_span}]
        lassign [wave::extremes $t $diff $start $half] low_a high_a
        lassign [wave::extremes $t $diff $half $t1] low_b high_b
        set early [expr {$high_a - $low_a}]
        set late [expr {$high_b - $low_b}]
        dict set result tank_drift_pct [expr {100.0 * ($late - $early) / $late}]
    }

    # Find device stress over the window
    set vds_max -Inf
    set vgd_max -Inf
    set drain_peak -Inf
    foreach side {p n} {
        set drain [dict get $data v(drv_$side)]
        set gate [dict get $data v(xcore.gate_$side)]
        set tail [dict get $data v(tail)]
        foreach time $t d $drain g $gate s $tail {
            if {$time < $t0} {
                continue
            }
            set vds_max [expr {max($vds_max, $d - $s)}]
            set vgd_max [expr {max($vgd_max, abs($d - $g))}]
            set drain_peak [expr {max($drain_peak, $d)}]
        }
    }
    # The drains' p-well sits on the tail, every other n-diffusion over the substrate
    set junction -Inf
    foreach node $junction_nodes {
        if {$node in {drv_p drv_n}} {
            foreach time $t d [dict get $data v($node)] s [dict get $data v(tail)] {
                if {$time >= $t0 && $time <= $t1} {
                    set junction [expr {max($junction, $s - $d)}]
                }
            }
            continue
        }
        lassign [wave::extremes $t [dict get $data v($node)] $t0 $t1] low high
        set junction [expr {max($junction, -$low)}]
    }
    set switch_max -Inf
    foreach node [lrange $junction_nodes 3 end] {
        lassign [wave::extremes $t [dict get $data v($node)] $t0 $t1] low high
        set switch_max [expr {max($switch_max, $high)}]
    }
    set varactor_max -Inf
    foreach node {vara_p vara_n varb_p varb_n} {
        set vctrl [dict get $data v(vctrl)]
        foreach time $t g [dict get $data v(xcore.$node)] w $vctrl {
            if {$time >= $t0} {
                set varactor_max [expr {max($varactor_max, abs($g - $w))}]
            }
        }
    }
    dict set result vds_max_v $vds_max
    dict set result vgd_max_v $vgd_max
    dict set result drain_peak_v $drain_peak
    dict set result vjunction_max_v $junction
    dict set result vswitch_max_v $switch_max
    dict set result vvaractor_max_v $varactor_max
    dict set result tail_ma [expr {1e3 * [wave::mean $t [dict get $data i(vsense_tail)] $t0 $t1]}]
    dict set result vdd_osc_v [wave::mean $t [dict get $data v(vdd_osc)] $t0 $t1]
    lassign [wave::extremes $t [dict get $data v(drv_p)] $t0 $t1] low high
    dict set result drain_swing_v [expr {0.5 * ($high - $low)}]
    lassign [wave::extremes $t [dict get $data v(xcore.gate_p)] $t0 $t1] low high
    dict set result gate_swing_v [expr {0.5 * ($high - $low)}]
    return $result
}

# Copy a netlist with the pair's gates in osc_core opened for injection
# Each gate moves to a node of its own (gp_open, gn_open) behind the
# sources vinj and iinj, which osc_loop.sp drives.
proc osc::open_gates {netlist path} {
    set handle [open $netlist r]
    set text [::read $handle]
    close $handle
    # Find the definition's lines up to its own .ends, not the last one of the file
    if {![regexp -nocase -line -indices {^\.subckt\s+osc_core\s} $text span]} {
        error "osc::open_gates: no osc_core in $netlist"
    }
    set first [lindex $span 0]
    if {![regexp -nocase -line -indices -start $first {^\.ends\M[^\n]*} $text span]} {
        error "osc::open_gates: osc_core in $netlist has no .ends"
    }
    set last [lindex $span 1]
    set lines {}
    set gates {}
    set opened 0
    foreach line [split [string range $text $first $last] \n] {
        if {[regexp -nocase {^(xpair_([pn]))\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name side drain gate rest]} {
            set line "$name $drain g${side}_open $rest"
            lappend gates $side $gate
            incr opened
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$opened != 2} {
                error "osc::open_gates: found $opened of the two pair devices in $netlist"
            }
            foreach {side gate} $gates {
                lappend lines "vinj_$side g${side}_open $gate dc 0 ac 0"
                lappend lines "iinj_$side 0 g${side}_open dc 0 ac 0"
            }
        }
        lappend lines $line
    }
    set opened_text [string replace $text $first $last [join $lines \n]]
    return [bench::write_file $path $opened_text]
}

# Small-signal loop gain at the pair's gates by double injection
proc osc::loop_deck {path header netlist point mode} {
    variable nodesets
    set root [file rootname $path]
    set opened [open_gates $netlist ${root}_netlist.spice]
    set file ${root}.txt
    set text [point_lines [list $point]]
    append text "set phase_n = [expr {$mode eq "differential" ? 180 : 0}]\n"
    append text [list_line loop_file [list $file]]
    place osc_loop.sp $path $header $opened $text "$nodesets\n"
    return $file
}

# Zero-phase crossings of a loop gain, as frequency and gain pairs
proc osc::modes {path} {
    set data [wave::read $path]
    set f [dict get $data frequency]
    set re [dict get $data loop_re]
    set im [dict get $data loop_im]
    set modes {}
    for {set k 1} {$k < [llength $f]} {incr k} {
        set im_a [lindex $im [expr {$k - 1}]]
        set im_b [lindex $im $k]
        set re_a [lindex $re [expr {$k - 1}]]
        set re_b [lindex $re $k]
        # A mode is where the phase falls through zero, as it does across a resonance
        if {$im_a > 0 && $im_b <= 0 && $re_a > 0 && $re_b > 0} {
            set fraction [expr {$im_a / ($im_a - $im_b)}]
            set f_a [lindex $f [expr {$k - 1}]]
            set f_b [lindex $f $k]
            lappend modes [list [expr {$f_a + $fraction * ($f_b - $f_a)}] \
                                [expr {$re_a + $fraction * ($re_b - $re_a)}]]
        }
    }
    return $modes
}

# Start-up margin of the tank mode and of every other mode
proc osc::startup {dir header netlist point} {
    return [finish_startup [start_startup $dir $header $netlist $point]]
}

# Start the loop gain runs of both modes in the background
proc osc::start_startup {dir header netlist point} {
    file mkdir $dir
    set jobs {}
    set files {}
    foreach mode {differential common} {
        set deck [file join $dir loop_$mode.sp]
        lappend files [loop_deck $deck $header $netlist $point $mode]
        lappend jobs [bench::launch $deck]
    }
    return [dict create jobs $jobs files $files]
}

# Wait for the runs of osc::start_startup and read the modes
proc osc::finish_startup {started} {
    bench::wait [dict get $started jobs]
    set files [dict get $started files]
    set differential [modes [lindex $files 0]]
    set common [modes [lindex $files 1]]
    if {[llength $differential] == 0} {
        error "osc::startup: the differential loop never reaches zero phase"
    }
    # Take the tank mode as the strongest differential one
    set tank [lindex [lsort -real -decreasing -index 1 $differential] 0]
    set others {}
    foreach mode $differential {
        if {$mode ne $tank} {
            lappend others [concat $mode differential]
        }
    }
    foreach mode $common {
        lappend others [concat $mode common]
    }
    set other_gain 0.0
    set other {}
    foreach mode $others {
        if {[lindex $mode 1] > $other_gain} {
            set other_gain [lindex $mode 1]
            set other $mode
        }
    }
    return [dict create tank_hz [lindex $tank 0] tank_margin [lindex $tank 1] \
        other_margin $other_gain other_mode $other modes_differential $differential modes_common $common]
}

# Run several decks at once, at most width ngspice processes
proc osc::run_decks {decks} {
    variable library
    variable width
    set pending $decks
    while {[llength $pending]} {
        set batch [lrange $pending 0 [expr {$width - 1}]]
        set pending [lrange $pending $width end]
        set pipes {}
        foreach deck $batch {
            set script "source [list [file join $library wave.tcl]]\nwave::run [list $deck]\n"
            lappend pipes [open [list | [info nameofexecutable] << $script 2>@1] r]
        }
        set failures {}
        foreach pipe $pipes deck $batch {
            set output [read $pipe]
            if {[catch {close $pipe} message]} {
                lappend failures "$deck: [string trim "$output $message"]"
            }
        }
        if {[llength $failures]} {
            error "osc::run_decks: [join $failures {; }]"
        }
    }
}

# Run a list of points split over two decks, return one dict each
proc osc::run_points {dir header netlist points {name osc}} {
    return [finish_points [start_points $dir $header $netlist $points $name]]
}

# Start a list of points split over two decks in the background
proc osc::start_points {dir header netlist points {name osc}} {
    file mkdir $dir
    set halves [list [lrange $points 0 [expr {([llength $points] + 1) / 2 - 1}]] \
                     [lrange $points [expr {([llength $points] + 1) / 2}] end]]
    set jobs {}
    set files {}
    set part 0
    foreach half $halves {
        if {[llength $half] == 0} {
            continue
        }
        set deck [file join $dir ${name}_$part.sp]
        lappend files {*}[deck $deck $header $netlist $half]
        lappend jobs [bench::launch $deck]
        incr part
    }
    return [dict create jobs $jobs files $files]
}

# Wait for the points of osc::start_points and measure them
proc osc::finish_points {started} {
    bench::wait [dict get $started jobs]
    return [lmap file [dict get $started files] {measure $file}]
}

# Run one short oscillator transient at the given codes and control voltage
proc osc::run_point {dir header netlist coarse fine tailcode vctrl} {
    file mkdir $dir
    set point [dict create coarse $coarse fine $fine tail $tailcode vctrl $vctrl]
    set deck [file join $dir osc_point.sp]
    set files [deck $deck $header $netlist [list $point]]
    wave::run $deck
    set result [measure [lindex $files 0]]
    if {![dict get $result oscillates]} {
        error "osc::run_point: no oscillation at coarse $coarse fine $fine tail $tailcode vctrl $vctrl"
    }
    return $result
}

# Pick the coarse band and fine code for a target and fit Kvco there
# The band search at mid-range vctrl finds the last band above the target, as
# the controller does, and the neighbouring band is kept where it lies nearer.
# The fine code nearest the target at mid-range follows from fine codes 0 and
# 7, as the controller's fine search would leave it, and Kvco is then read
# 50 mV either side of the lock voltage on that code. The points of each round
# run side by side.
proc osc::fit {dir header netlist {target 4.0e9}} {
    variable default_coarse
    variable default_fine
    variable default_tail
    variable nodesets
    set mid 0.9
    if {$nodesets eq ""} {
        prepare_nodesets [file join $dir nodes] $header $netlist \
            [dict create coarse $default_coarse fine $default_fine tail $default_tail vctrl $mid]
    }

    # Search the coarse bands
    set search [band_search [list osc::fit_bands $dir $header $netlist $mid] $target]
    set coarse [dict get $search coarse]
    set f_coarse [dict get $search frequencies $coarse]

    # Choose the fine code from the ends of the fine bank
    lassign [fit_points $dir $header $netlist [list [list $coarse 0 $mid] [list $coarse 7 $mid]]] f_low f_high
    set fine [fine_code $f_coarse [expr {($f_high - $f_low) / 7.0}] $target]

    # Read Kvco either side of the lock voltage
    set fit [lock_window [list osc::fit_pair $dir $header $netlist $coarse $fine] $mid $target]
    set v_lock [dict get $fit v_lock]
    if {$v_lock < 0.35 || $v_lock > 1.45} {
        error "osc::fit: coarse code $coarse, fine code $fine reaches [expr {$target / 1e9}] GHz only at vctrl [format %.3f $v_lock] V"
    }
    return [dict create coarse $coarse fine $fine tail $default_tail kvco [dict get $fit kvco] v_lock $v_lock]
}

# Last band above the target, searched in rounds of up to width codes
# measure is called with a list of coarse codes and returns their frequencies.
# Each round splits the codes still open into equal parts, so with band
# frequencies that fall with the code it ends on the code that the
# controller's binary search reaches. Code 0 is never a trial, as there. A
# round that puts a band above the target over one below it fails, because
# the bands would then not fall with the code. The band above the result is
# kept where it lies nearer the target, and a last round runs whichever of
# the two is not known yet.
proc osc::band_search {measure target {codes 16} {width 3}} {
    if {![string is integer -strict $width] || $width < 1} {
        error "osc::band_search: width '$width' is not a positive whole number"
    }
    set known [dict create]
    set rounds {}
    set low 0
    set high [expr {$codes - 1}]
    while {$low < $high} {
        set count [expr {$high - $low + 1}]
        set trials {}
        for {set part 1} {$part <= $width} {incr part} {
            set code [expr {$low + $count * $part / ($width + 1)}]
            if {$code > $low && $code ni $trials} {
                lappend trials $code
            }
        }
        set known [band_round $measure $trials $known]
        lappend rounds $trials

        # Narrow the open codes
        foreach code $trials {
            if {[dict get $known $code] > $target} {
                set low [expr {max($low, $code)}]
            } else {
                set high [expr {min($high, $code - 1)}]
            }
        }
        if {$low > $high} {
            set table [lmap code [lsort -integer [dict keys $known]] {
                format "%d at %.4f GHz" $code [expr {[dict get $known $code] / 1e9}]
            }]
            error "osc::band_search: the bands do not fall with the code ([join $table {, }])"
        }
    }
    set above $low

    # Run the result and the band above when not known
    set missing {}
    foreach code [list $above [expr {$above + 1}]] {
        if {$code < $codes && ![dict exists $known $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        set known [band_round $measure $missing $known]
        lappend rounds $missing
    }

    # Keep the nearer of the two
    set coarse $above
    if {$above + 1 < $codes} {
        set next [expr {$above + 1}]
        if {abs([dict get $known $next] - $target) < abs([dict get $known $above] - $target)} {
            set coarse $next
        }
    }
    return [dict create coarse $coarse above $above frequencies $known rounds $rounds]
}

# Measure one round of the band search and add it to the known bands
proc osc::band_round {measure codes known} {
    set frequencies [{*}$measure $codes]
    if {[llength $frequencies] != [llength $codes]} {
        error "osc::band_search: the measurement gave [llength $frequencies] frequencies for the codes $codes"
    }
    foreach code $codes frequency $frequencies {
        if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
            error "osc::band_search: the frequency of coarse code $code is '$frequency'"
        }
        dict set known $code $frequency
    }
    return $known
}

# Fine code whose frequency at mid-range lies nearest the target
# f_default is the frequency at the default code, and step the change per code.
proc osc::fine_code {f_default step target} {
    variable default_fine
    foreach value [list $f_default $step $target] {
        if {![string is double -strict $value] || $value != $value} {
            error "osc::fine_code: '$value' is not a number"
        }
    }
    if {$step == 0} {
        error "osc::fine_code: the fine bank does not move the frequency"
    }
    set best $default_fine
    for {set code 0} {$code < 8} {incr code} {
        set error [expr {abs($f_default + $step * ($code - $default_fine) - $target)}]
        if {$error < abs($f_default + $step * ($best - $default_fine) - $target)} {
            set best $code
        }
    }
    return $best
}

# Frequencies of coarse codes at the default fine code
proc osc::fit_bands {dir header netlist vctrl codes} {
    variable default_fine
    return [fit_points $dir $header $netlist [lmap code $codes {list $code $default_fine $vctrl}]]
}

# Frequencies of the fit's codes at two control voltages
proc osc::fit_pair {dir header netlist coarse fine v_low v_high} {
    return [fit_points $dir $header $netlist [list [list $coarse $fine $v_low] [list $coarse $fine $v_high]]]
}

# Kvco and lock voltage from two points on a band
proc osc::lock_slope {v_low f_low v_high f_high target} {
    foreach value [list $v_low $f_low $v_high $f_high $target] {
        if {![string is double -strict $value] || $value != $value} {
            error "osc::lock_slope: '$value' is not a number"
        }
    }
    if {$v_high <= $v_low} {
        error "osc::lock_slope: the points at $v_low and $v_high V are not in rising order"
    }
    set kvco [expr {($f_high - $f_low) / ($v_high - $v_low)}]
    if {$kvco <= 0} {
        error "osc::lock_slope: the frequency does not rise with vctrl from $v_low to $v_high V"
    }
    return [dict create kvco $kvco v_lock [expr {$v_low + ($target - $f_low) / $kvco}]]
}

# Kvco read at the lock voltage plus and minus span
# measure is a command that takes two control voltages and returns their
# frequencies. The pair moves to each new lock voltage until that lies within
# half the span of the pair's centre, so Kvco is the slope across the point
# where the loop settles rather than across mid-range.
proc osc::lock_window {measure v_guess target {span 0.05} {tries 3}} {
    for {set try 1} {$try <= $tries} {incr try} {
        set v_low [expr {$v_guess - $span}]
        set v_high [expr {$v_guess + $span}]
        set frequencies [{*}$measure $v_low $v_high]
        if {[llength $frequencies] != 2} {
            error "osc::lock_window: the measurement gave '$frequencies', not two frequencies"
        }
        lassign $frequencies f_low f_high
        set fit [lock_slope $v_low $f_low $v_high $f_high $target]
        if {abs([dict get $fit v_lock] - $v_guess) <= 0.5 * $span} {
            return [dict merge $fit [dict create v_low $v_low v_high $v_high f_low $f_low f_high $f_high pairs $try]]
        }
        set v_guess [dict get $fit v_lock]
    }
    error "osc::lock_window: the lock voltage still lies more than [expr {0.5 * $span}] V from the pair after $tries pairs"
}

# Run points of the fit side by side, each in its own folder
# points holds the coarse code, fine code and vctrl of each. Every started
# run is waited for before a failure is raised, so that none is left running.
proc osc::fit_points {dir header netlist points} {
    variable default_tail

    # Write every deck
    set decks {}
    set files {}
    set names {}
    foreach point $points {
        lassign $point coarse fine vctrl
        set folder [file join $dir fit_c${coarse}_f${fine}_[format %.3f $vctrl]]
        file mkdir $folder
        set deck [file join $folder osc_point.sp]
        set spec [dict create coarse $coarse fine $fine tail $default_tail vctrl $vctrl]
        lappend files [lindex [deck $deck $header $netlist [list $spec]] 0]
        lappend decks $deck
        lappend names [format "coarse %d, fine %d at vctrl %.3f V" $coarse $fine $vctrl]
    }

    # Start them and wait for all
    set jobs {}
    set failures {}
    foreach deck $decks name $names {
        if {[catch {wave::start $deck} job]} {
            lappend failures "$name: $job"
            break
        }
        lappend jobs $job
    }
    set finished {}
    foreach job $jobs name [lrange $names 0 [llength $jobs]-1] {
        if {[catch {wave::finish $job} message]} {
            lappend failures "$name: $message"
            lappend finished 0
        } else {
            lappend finished 1
        }
    }

    # Measure the runs that finished
    set frequencies {}
    foreach file $files name $names point $points done $finished {
        if {$done ne "1"} {
            continue
        }
        if {[catch {measure $file} result]} {
            lappend failures "$name: $result"
            continue
        }
        if {![dict get $result oscillates]} {
            lappend failures "$name: no oscillation"
            continue
        }
        set frequency [dict get $result freq_hz]
        lappend frequencies $frequency
        lassign $point coarse fine vctrl
        puts "osc fit: coarse [format %2d $coarse], fine $fine at vctrl [format %.3f $vctrl] V runs at [format %.4f [expr {$frequency / 1e9}]] GHz"
    }
    flush stdout
    if {[llength $failures]} {
        error "osc::fit: [join $failures {; }]"
    }
    return $frequencies
}

# Join continuation lines and drop comments of SPICE text
proc osc::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line "" line
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Nets and subcircuit of an instance line, or nothing for other elements
proc osc::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} [string tolower $line]] {
        if {[string first = $word] < 0} {
            lappend words $word
        }
    }
    if {[string index [lindex $words 0] 0] ne "x" || [llength $words] < 3} {
        return {}
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# Subcircuit definitions of SPICE text, each as its ports and lines
proc osc::subckts {text} {
    set definitions [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set definitions $name [dict create ports $ports lines {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne ""} {
                    dict with definitions $name {
                        lappend lines $line
                    }
                }
            }
        }
    }
    return $definitions
}

# Thin-oxide kit devices: the 1.8 V transistors and varactors
proc osc::thin_oxide {subckt} {
    return [regexp {^sky130_fd_pr__((special_)?[np]fet_01v8|cap_var)} $subckt]
}

# Thin-oxide devices under one instance, each as its path and terminal nets
proc osc::devices_under {definitions path subckt nets} {
    if {[thin_oxide $subckt]} {
        return [list [list $path $nets]]
    }
    if {![dict exists $definitions $subckt]} {
        return {}
    }
    set ports [dict get $definitions $subckt ports]
    if {[llength $ports] != [llength $nets]} {
        error "osc::devices_under: $path connects [llength $nets] nets to the [llength $ports] ports of $subckt"
    }
    set map [dict create 0 0 gnd 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set found {}
    foreach line [dict get $definitions $subckt lines] {
        set parsed [instance $line]
        if {[llength $parsed] == 0} {
            continue
        }
        lassign $parsed name local child
        set mapped {}
        foreach net $local {
            lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : "$path.$net"}]
        }
        lappend found {*}[devices_under $definitions $path.$name $child $mapped]
    }
    return $found
}

# Thin-oxide devices of every block on the drain nets of a deck
# A block counts when a port sits on a drain or on a net that a capacitor at
# the top level couples to a drain. Included files give the subcircuits.
proc osc::drain_devices {text {drains {drv_p drv_n}}} {
    set definitions [dict create]
    set top {}
    set inside 0
    foreach line [logical_lines $text] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".include"} {
            set file [string trim [lindex $line 1] {"'}]
            set handle [open $file r]
            set definitions [dict merge $definitions [subckts [::read $handle]]]
            close $handle
        } elseif {$word in {.subckt .control}} {
            set inside 1
        } elseif {$word in {.ends .endc}} {
            set inside 0
        } elseif {!$inside} {
            lappend top $line
        }
    }
    set definitions [dict merge $definitions [subckts $text]]

    # Grow the drain nets through coupling capacitors
    set nets [string tolower $drains]
    set grown 1
    while {$grown} {
        set grown 0
        foreach line $top {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set parsed [instance $line]
            if {[string index [lindex $words 0] 0] eq "c"} {
                set pair [lrange $words 1 2]
            } elseif {[llength $parsed] && [string match sky130_fd_pr__cap_mim* [lindex $parsed 2]]} {
                set pair [lrange [lindex $parsed 1] 0 1]
            } else {
                continue
            }
            lassign $pair a b
            foreach {here there} [list $a $b $b $a] {
                if {$here in $nets && $there ni $nets && $there ni {0 gnd}} {
                    lappend nets $there
                    set grown 1
                }
            }
        }
    }

    set devices {}
    foreach line $top {
        set parsed [instance $line]
        if {[llength $parsed] == 0} {
            continue
        }
        lassign $parsed name local subckt
        set attached 0
        foreach net $local {
            if {$net in $nets} {
                set attached 1
            }
        }
        if {$attached} {
            lappend devices {*}[devices_under $definitions $name $subckt $local]
        }
    }
    if {[llength $devices] == 0} {
        error "osc::drain_devices: no thin-oxide device found on [join $drains {, }]"
    }
    return $devices
}

# Nets to save for a device list, without ground
proc osc::device_nets {devices} {
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 1] {
            if {$net ni {0 gnd} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Largest terminal-to-terminal voltage of each device between t0 and t1, worst first
proc osc::device_stress {path devices t0 t1} {
    set data [wave::read $path]
    set t [dict get $data time]
    set rows {}
    foreach device $devices {
        lassign $device name nets
        set columns {}
        foreach net $nets {
            if {$net in {0 gnd}} {
                continue
            }
            if {![dict exists $data v($net)]} {
                error "osc::device_stress: $path has no v($net) for $name"
            }
            lappend columns [dict get $data v($net)]
        }
        set grounded [expr {[llength $columns] < [llength $nets]}]
        set worst -Inf
        for {set k 0} {$k < [llength $t]} {incr k} {
            set time [lindex $t $k]
            if {$time < $t0 || $time > $t1} {
                continue
            }
            set low [expr {$grounded ? 0.0 : Inf}]
            set high [expr {$grounded ? 0.0 : -Inf}]
            foreach column $columns {
                set value [lindex $column $k]
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
            set worst [expr {max($worst, $high - $low)}]
        }
        if {$worst == -Inf} {
            error "osc::device_stress: no sample of $name between $t0 and $t1"
        }
        lappend rows [list $name $worst]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

# Run points to steady state, each in its own deck, with the stress of every drain device
# A point whose amplitude still drifts by more than the limit over the drift
# span is run again for twice as long, up to the number of tries.
proc osc::run_steady {dir header netlist points {name steady} {nets {}} {probes {}}} {
    variable steady_kick
    variable steady_stop
    variable steady_tries
    variable drift_span
    variable drift_limit
    variable window
    file mkdir $dir

    set devices [drain_devices [subsystem $header $netlist]]
    foreach net [device_nets $devices] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }

    set stops {}
    set waiting {}
    foreach point $points {
        lappend waiting [llength $stops]
        lappend stops $steady_stop
    }
    set results [lrepeat [llength $points] {}]
    for {set try 1} {$try <= $steady_tries && [llength $waiting]} {incr try} {
        set decks {}
        set files {}
        foreach index $waiting {
            set point [dict remove [lindex $points $index] settle]
            dict set point settle [expr {[lindex $stops $index] - $window}]
            set kick [expr {[dict exists $point kick] ? [dict get $point kick] : $steady_kick}]
            set deck [file join $dir ${name}_${index}_$try.sp]
            lappend files [lindex [deck $deck $header $netlist [list $point] $kick $nets $probes] 0]
            lappend decks $deck
        }
        puts "osc steady: try $try, [llength $decks] points to [join [lmap index $waiting {expr {[lindex $stops $index] * 1e9}}] {, }] ns"
        flush stdout
        run_decks $decks

        set still {}
        foreach index $waiting file $files {
            set result [measure $file]
            if {![dict get $result oscillates]} {
                error "osc::run_steady: no oscillation at point $index ([lindex $points $index])"
            }
            if {![dict exists $result tank_drift_pct]} {
                error "osc::run_steady: $file is too short for the drift span"
            }
            set t1 [lindex $stops $index]
            dict set result data_file $file
            dict set result nets_file [file rootname $file]_nets.txt
            set rows [device_stress [dict get $result nets_file] $devices [expr {$t1 - $drift_span}] $t1]
            dict set result stress_rows $rows
            dict set result stress_devices [llength $rows]
            dict set result stress_max_v [lindex $rows 0 1]
            dict set result stress_worst [lindex $rows 0 0]
            dict set result stop_s $t1
            lset results $index $result
            if {abs([dict get $result tank_drift_pct]) > $drift_limit} {
                lappend still $index
                lset stops $index [expr {2 * $t1}]
            }
        }
        set waiting $still
    }
    if {[llength $waiting]} {
        set drifts [lmap index $waiting {format %.2f [dict get [lindex $results $index] tank_drift_pct]}]
        error "osc::run_steady: points [join $waiting {, }] still drift by [join $drifts {, }]% after $steady_tries tries"
    }
    return $results
}

# Find the operating point at one point and keep it as .nodeset lines
# The tank nodes are left out, because the decks set them with .ic.
proc osc::prepare_nodesets {dir header netlist point} {
    variable nodesets
    file mkdir $dir
    set dump [file join $dir nodes.txt]
    file delete $dump
    set text [point_lines [list $point]]
    append text [list_line listing [list $dump]]
    wave::run [place osc_nodes.sp [file join $dir nodes.sp] $header $netlist $text]
    set nodesets [nodeset_lines $dump]
    return [llength [split [string trim $nodesets] \n]]
}

# Turn an ngspice "print all" listing into .nodeset lines of node voltages
proc osc::nodeset_lines {path} {
    if {![file exists $path]} {
        error "osc::nodeset_lines: no file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines "* operating point of an earlier run, as a starting guess\n"
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "osc::nodeset_lines: $path has an unreadable line '$line'"
        }
        if {[regexp {[#@()]} $name] || $name in {tank_p tank_n}} {
            continue
        }
        append lines ".nodeset v($name)=$value\n"
        incr count
    }
    if {$count == 0} {
        error "osc::nodeset_lines: $path holds no node voltage"
    }
    return $lines
}

# Drop the .nodeset lines of nodes under one instance
proc osc::nodesets_outside {text instance} {
    set kept ""
    foreach line [split $text \n] {
        if {![string match -nocase ".nodeset v($instance.*" $line]} {
            append kept $line\n
        }
    }
    return [string trimright $kept \n]\n
}

# Start-up kick for a tail code, close to the coil current of its amplitude
# The amplitude grows with the code up to the triode edge and little beyond,
# so the kick stops at the top code's 0.13 V.
proc osc::kick_for {code} {
    return [expr {min(0.0025 * $code, 0.13)}]
}

# Run tail codes from steady state with the detector read at the end
# point gives the band, fine code and vctrl. Returns one dict a code, the
# run_steady figures with the peak detector's reading and the code added.
proc osc::trial_runs {dir header netlist point codes {vdd ""}} {
    variable drift_span
    if {$vdd eq ""} {
        set vdd [bench::supply $header]
    }
    set points {}
    foreach code $codes {
        lappend points [dict merge $point [dict create tail $code kick [kick_for $code]]]
    }
    set folder [file join $dir tail_[join $codes _]]
    set results [run_steady $folder $header $netlist $points tail $peakdet::nets $peakdet::probes]
    set readings {}
    foreach code $codes result $results {
        set data [dict merge [wave::read [dict get $result data_file]] [wave::read [dict get $result nets_file]]]
        set t1 [dict get $result stop_s]
        set reading [peakdet::reading $data [expr {$t1 - $drift_span}] $t1 $vdd]
        lappend readings [dict merge $result $reading [dict create code $code]]
    }
    return $readings
}

# Codes that the SAR may try next, down to depth tried bits
# A bit whose trial lies under the minimum is kept without a trial, as in
# amp_cal, and takes no depth.
proc osc::sar_frontier {result mask min_code depth known} {
    if {$mask == 0 || $depth == 0} {
        return {}
    }
    set trial [expr {$result | $mask}]
    set next [expr {$mask >> 1}]
    if {$trial < $min_code} {
        return [sar_frontier $trial $next $min_code $depth $known]
    }
    if {[dict exists $known $trial]} {
        set after [expr {[dict get $known $trial] ? $result : $trial}]
        return [sar_frontier $after $next $min_code $depth $known]
    }
    set codes [list $trial]
    foreach after [list $trial $result] {
        foreach code [sar_frontier $after $next $min_code [expr {$depth - 1}] $known] {
            if {$code ni $codes} {
                lappend codes $code
            }
        }
    }
    return $codes
}

# Amplitude SAR of the controller on bias[5:0], as amp_cal runs it
# command is called with a list of tail codes and must return, for each, 1
# when amp_hi was seen high and 0 when not. Each call asks for every code
# that the next depth tried bits may need, so that its runs can go in
# parallel; depth 1 asks for the controller's trials one at a time. A result
# under min_code or at the top code sets cal_fail and returns default_code.
proc osc::sar {command {depth 2} {min_code ""} {default_code ""}} {
    variable min_tail_code
    variable default_tail
    if {$min_code eq ""} {
        set min_code $min_tail_code
    }
    if {$default_code eq ""} {
        set default_code $default_tail
    }
    set known [dict create]
    set trials {}
    set calls {}
    set result 0
    for {set mask 32} {$mask > 0} {set mask [expr {$mask >> 1}]} {
        set trial [expr {$result | $mask}]
        if {$trial < $min_code} {
            set result $trial
            continue
        }
        if {![dict exists $known $trial]} {
            set codes [sar_frontier $result $mask $min_code $depth $known]
            set answers [{*}$command $codes]
            if {[llength $answers] != [llength $codes]} {
                error "osc::sar: [llength $answers] answers for the [llength $codes] codes $codes"
            }
            foreach code $codes answer $answers {
                if {$answer ni {0 1}} {
                    error "osc::sar: the answer for code $code is '$answer', not 0 or 1"
                }
                dict set known $code $answer
            }
            lappend calls $codes
        }
        set tripped [dict get $known $trial]
        lappend trials [list $trial $tripped]
        if {!$tripped} {
            set result $trial
        }
    }
    set fail [expr {$result < $min_code || $result == 63}]
    return [dict create code [expr {$fail ? $default_code : $result}] cal_fail $fail result $result \
        trials $trials calls $calls]
}

# Tail code that the SAR reaches with the transistor peak detector
# point gives coarse, fine and vctrl; every trial runs the oscillator with its
# loads and peakdet from steady state through trial_runs. The result is the
# dict of osc::sar with runs added, the trial_runs dict of every code run.
# Call prepare_nodesets first, or every deck finds its operating point alone.
proc osc::calibrated_code {dir header netlist point {depth 2}} {
    variable calibration_runs
    set calibration_runs [dict create]
    set command [list apply {{dir header netlist point vdd codes} {
        set answers {}
        foreach reading [osc::trial_runs $dir $header $netlist $point $codes $vdd] {
            dict set osc::calibration_runs [dict get $reading code] $reading
            lappend answers [dict get $reading tripped]
            puts [format "osc calibration: tail code %2d swings %.3f V, edge margin %+.3f V, amp_hi %s" \
                [dict get $reading code] [dict get $reading amplitude] [dict get $reading margin] \
                [expr {[dict get $reading tripped] ? "high" : "low"}]]
            flush stdout
        }
        return $answers
    }} $dir $header $netlist $point [bench::supply $header]]
    set search [sar $command $depth]
    dict set search runs $calibration_runs
    return $search
}

# Worst device of each top-level block among stress rows, and how many rows exceed a limit
# Returns a dict of block to its worst row, and the count.
proc osc::block_stress {rows limit} {
    set worst_of [dict create]
    set over 0
    foreach row $rows {
        lassign $row device value
        if {![string is double -strict $value]} {
            error "osc::block_stress: $device has no stress value ($value)"
        }
        set block [lindex [split $device .] 0]
        if {![dict exists $worst_of $block] || $value > [lindex [dict get $worst_of $block] 1]} {
            dict set worst_of $block $row
        }
        if {$value > $limit} {
            incr over
        }
    }
    return [list $worst_of $over]
}
