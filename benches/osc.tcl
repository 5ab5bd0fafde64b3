# Oscillator bench

set started [clock seconds]
source [file join [file dirname [file normalize [info script]]] .. lib osc.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "osc bench: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
file mkdir $dir

set coarse_codes {}
for {set code 0} {$code < 16} {incr code} {
    lappend coarse_codes $code
}
set fine $osc::default_fine
set tail $osc::default_tail
set vctrl_low 0.35
set vctrl_high 1.45

# Collect every point of the run, each under a label
set labels {}
set points {}
foreach code $coarse_codes {
    foreach vctrl [list $vctrl_low $vctrl_high] {
        lappend labels "band $code $vctrl"
        lappend points [dict create coarse $code fine $fine tail $tail vctrl $vctrl]
    }
}
set default_point [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 0.9 settle 10e-9]
set special [dict create \
    minus [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 0.8] \
    plus [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 1.0] \
    fine_low [dict create coarse $osc::default_coarse fine 0 tail $tail vctrl 0.9] \
    fine_high [dict create coarse $osc::default_coarse fine 7 tail $tail vctrl 0.9]]
dict for {name point} $special {
    lappend labels $name
    lappend points $point
}

# Put one long point at the head of each deck so that both take about as long
set half [expr {([llength $points] + 2 + 1) / 2}]
set labels [linsert $labels 0 default]
set points [linsert $points 0 $default_point]
set labels [linsert $labels $half top]
set points [linsert $points $half [dict create coarse $osc::default_coarse fine $fine tail 63 vctrl 0.9 settle 10e-9]]

proc fail {message} {
    puts stderr "osc bench: $message"
    exit 1
}

puts "osc bench at $corner: [llength $points] transient points in two decks"
if {[catch {osc::run_points $dir $header $netlist $points osc} results]} {
    fail $results
}

# Sort the results by label
set result_of [dict create]
foreach label $labels result $results {
    dict set result_of $label $result
}
foreach name {default top minus plus fine_low fine_high} {
    set $name [dict get $result_of $name]
}

# Build the band table
set bands {}
set rows {}
foreach code $coarse_codes {
    set low [dict get $result_of "band $code $vctrl_low"]
    set high [dict get $result_of "band $code $vctrl_high"]
    if {[dict get $low oscillates] && [dict get $high oscillates]} {
        set f_low [expr {[dict get $low freq_hz] / 1e9}]
        set f_high [expr {[dict get $high freq_hz] / 1e9}]
        lappend bands [list $f_low $f_high]
        lappend rows [format "%d,%.5f,%.5f,%.4f,%.4f" $code $f_low $f_high \
            [dict get $low tank_vdiff_v] [dict get $high tank_vdiff_v]]
        puts [format "coarse %2d: %.4f to %.4f GHz" $code $f_low $f_high]
    } else {
        lappend bands {}
        lappend rows "$code,,,,"
        puts "coarse $code: no oscillation at one end of vctrl"
    }
}
set handle [open [file join $dir osc_bands.csv] w]
puts $handle "coarse,f_vctrl_0p35_ghz,f_vctrl_1p45_ghz,tank_vdiff_0p35_v,tank_vdiff_1p45_v"
puts $handle [join $rows \n]
close $handle

foreach {name result} [list default $default top $top "vctrl 0.8 V" $minus "vctrl 1.0 V" $plus \
        "fine code 0" $fine_low "fine code 7" $fine_high] {
    if {![dict get $result oscillates]} {
        fail "no oscillation at the $name point"
    }
}
if {![dict get $default settled]} {
    fail "the amplitude at the default point has not settled"
}

# Find the worst stress over every point at the default tail code
set stress [dict create vgd_max_v -Inf vds_max_v -Inf drain_peak_v -Inf vjunction_max_v -Inf vswitch_max_v -Inf vvaractor_max_v -Inf]
dict for {label result} $result_of {
    if {$label eq "top" || ![dict get $result oscillates]} {
        continue
    }
    dict for {name value} $stress {
        dict set stress $name [expr {max($value, [dict get $result $name])}]
    }
}

# Check the small-signal loop for modes other than the tank's
puts "osc bench at $corner: loop gain at the default codes"
if {[catch {osc::startup [file join $dir loop_default] $header $netlist $default_point} loop]} {
    fail $loop
}
puts "osc bench at $corner: loop gain at the lowest calibration code on the top band"
set lowest [dict create coarse 0 fine $fine tail $osc::min_tail_code vctrl $vctrl_high]
if {[catch {osc::startup [file join $dir loop_lowest] $header $netlist $lowest} loop_lowest]} {
    fail $loop_lowest
}
foreach mode [dict get $loop modes_differential] {
    puts [format "differential mode at %.3f GHz, loop gain %.3f" [expr {[lindex $mode 0] / 1e9}] [lindex $mode 1]]
}
foreach mode [dict get $loop modes_common] {
    puts [format "common mode at %.3f GHz, loop gain %.3f" [expr {[lindex $mode 0] / 1e9}] [lindex $mode 1]]
}

set coverage [osc::coverage $bands]
set kvco [expr {([dict get $plus freq_hz] - [dict get $minus freq_hz]) / 0.2 / 1e6}]
set fine_range [expr {([dict get $fine_low freq_hz] - [dict get $fine_high freq_hz]) / 1e6}]

wave::figure cover_low_ghz [dict get $coverage cover_low_ghz]
wave::figure cover_high_ghz [dict get $coverage cover_high_ghz]
wave::figure overlap_pct [dict get $coverage overlap_pct]
wave::figure tank_vdiff_v [dict get $default tank_vdiff_v]
wave::figure vgd_max_v [dict get $stress vgd_max_v]
wave::figure drain_peak_v [dict get $stress drain_peak_v]
wave::figure vds_max_v [dict get $stress vds_max_v]
wave::figure vjunction_max_v [dict get $stress vjunction_max_v]
wave::figure vswitch_max_v [dict get $stress vswitch_max_v]
wave::figure vvaractor_max_v [dict get $stress vvaractor_max_v]
wave::figure tail_ma [dict get $default tail_ma]
wave::figure vdd_osc_v [dict get $default vdd_osc_v]
wave::figure f_default_ghz [expr {[dict get $default freq_hz] / 1e9}]
wave::figure kvco_mhz_v $kvco
wave::figure kc_ratio [expr {[dict get $default tank_vdiff_v] / 2.0 / [dict get $default drain_swing_v]}]
wave::figure kb_ratio [expr {[dict get $default tank_vdiff_v] / 2.0 / [dict get $default gate_swing_v]}]
wave::figure fine_range_mhz $fine_range
wave::figure fine_lsb_mhz [expr {$fine_range / 7.0}]
wave::figure startup_margin [dict get $loop tank_margin]
wave::figure other_mode_margin [dict get $loop other_margin]
wave::figure startup_margin_lowest_code [dict get $loop_lowest tank_margin]
wave::figure tank_vdiff_top_v [dict get $top tank_vdiff_v]
wave::figure vgd_top_v [dict get $top vgd_max_v]
wave::figure vds_top_v [dict get $top vds_max_v]
wave::figure vswitch_top_v [dict get $top vswitch_max_v]
wave::figure vjunction_top_v [dict get $top vjunction_max_v]
wave::figure tail_top_ma [dict get $top tail_ma]
wave::figure vdd_osc_top_v [dict get $top vdd_osc_v]
puts "osc bench: finished in [expr {[clock seconds] - $started}] s"
