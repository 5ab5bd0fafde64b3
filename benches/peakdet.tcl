# Peak detector bench

set started [clock seconds]
set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library osc.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "peakdet bench: $name is not set"
        exit 1
    }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
file mkdir $dir

proc fail {message} {
    puts stderr "peakdet bench: $message"
    exit 1
}

proc say {message} {
    global corner started
    puts "peakdet bench at $corner, [expr {[clock seconds] - $started}] s: $message"
    flush stdout
}

# Run up to four codes at once, each from steady state
# Every code is a run of its own, because vgate's replica filter (about
# 100 kOhm and 2 pF) cannot follow a code that changes within a run. A step
# of 8 ps puts the sampled peaks within 0.5% of the swing.
set osc::width 4
set point [dict create coarse $osc::default_coarse fine $osc::default_fine vctrl 0.9 step 8e-12]
set lowest 16
set highest 63
set rounds 5

say "operating point at the default codes"
if {[catch {osc::prepare_nodesets [file join $dir nodes] $header $netlist \
        [dict merge $point [dict create tail $osc::default_tail]]} count]} {
    fail $count
}

# Close in on the edge and the trip until each lies between neighbouring codes
set readings [dict create]
set codes {28 36 44}
for {set round 1} {[llength $codes]} {incr round} {
    if {$round > $rounds} {
        fail "the edge and the trip are not between neighbouring codes after $rounds rounds"
    }
    say "round $round, tail codes [join $codes {, }]"
    if {[catch {osc::trial_runs [file join $dir round$round] $header $netlist $point $codes} results]} {
        fail $results
    }
    foreach reading $results {
        set code [dict get $reading code]
        dict set readings $code $reading
        puts [format "tail code %2d: %.3f V differential, edge margin %+.3f V, detector at %.3g of the sink, amp_hi %s, drift %+.2f%%" \
            $code [dict get $reading amplitude] [dict get $reading margin] [dict get $reading ratio] \
            [expr {[dict get $reading tripped] ? "high" : "low"}] [dict get $reading tank_drift_pct]]
    }
    if {[catch {peakdet::next_codes $readings $lowest $highest} codes]} {
        fail $codes
    }
}

# Read the edge and the trip between their codes
if {[catch {
    lassign [peakdet::crossing $readings edge] edge_below edge
    lassign [peakdet::crossing $readings trip] trip_below trip fraction
} message]} {
    fail $message
}
if {$fraction < 0 || $fraction > 1} {
    puts [format "note: the detector current crosses the sink's %.2f of the way from code %d to %d, outside the codes where amp_hi rises" \
        $fraction $trip_below [expr {$trip_below + 1}]]
}
puts [format "edge between codes %d and %d, amp_hi rises between codes %d and %d" \
    $edge_below [expr {$edge_below + 1}] $trip_below [expr {$trip_below + 1}]]

wave::figure edge_vdiff_v $edge
wave::figure trip_vdiff_v $trip
wave::figure trip_error_pct [expr {100.0 * ($trip - $edge) / $edge}]
wave::figure edge_code [expr {$edge_below + 1}] %d
wave::figure trip_code [expr {$trip_below + 1}] %d
wave::figure trip_low_vdiff_v [dict get $readings $trip_below amplitude]
wave::figure trip_high_vdiff_v [dict get $readings [expr {$trip_below + 1}] amplitude]
wave::figure runs [dict size $readings] %d
set seconds [expr {[clock seconds] - $started}]
wave::figure peakdet_bench_s $seconds %d
say "finished in $seconds s"
