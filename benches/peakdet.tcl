# Peak detector bench

set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library osc.tcl]

lassign [bench::start peakdet] dir header netlist

# Take this bench's place in the slot queue from its time limit
wave::set_deadline [file join $library .. signoff benco.toml] peakdet

# Run up to four codes at once, each from steady state
# Every code is a run of its own, because vgate's replica filter (about
# 100 kOhm and 2 pF) cannot follow a code that changes within a run. A step
# of 8 ps puts the sampled peaks within 0.5% of the swing.
set osc::width 4
set point [dict create coarse $osc::default_coarse fine $osc::default_fine vctrl 0.9 step 8e-12]
set lowest 16
set highest 63
set rounds 5

bench::say "operating point at the default codes"
if {[catch {osc::prepare_nodesets [file join $dir nodes] $header $netlist \
        [dict merge $point [dict create tail $osc::default_tail]]} count]} {
    bench::fail $count
}

# Close in on the edge and the trip until each lies between neighbouring codes
set readings [dict create]
set codes {28 36 44}
for {set round 1} {[llength $codes]} {incr round} {
    if {$round > $rounds} {
        bench::fail "the edge and the trip are not between neighbouring codes after $rounds rounds"
    }
    bench::say "round $round, tail codes [join $codes {, }]"
    if {[catch {osc::trial_runs [file join $dir round$round] $header $netlist $point $codes} results]} {
        bench::fail $results
    }
    foreach reading $results {
        set code [dict get $reading code]
        dict set readings $code $reading
        puts [format "tail code %2d: %.3f V differential, edge margin %+.3f V, detector at %.3g of the sink, amp_hi %s, drift %+.2f%%" \
            $code [dict get $reading amplitude] [dict get $reading margin] [dict get $reading ratio] \
            [expr {[dict get $reading tripped] ? "high" : "low"}] [dict get $reading tank_drift_pct]]
    }
    if {[catch {peakdet::next_codes $readings $lowest $highest} codes]} {
        bench::fail $codes
    }
}

# Read the edge on the margin, and the trip as the codes around amp_hi's rise
# The trip is known only to lie between the amplitudes of those two codes, so
# its error is taken at the end farther from the edge.
if {[catch {
    lassign [peakdet::crossing $readings edge] edge_below edge
    lassign [peakdet::bracket $readings trip] trip_below trip_above
} message]} {
    bench::fail $message
}
puts [format "edge between codes %d and %d, amp_hi rises between codes %d and %d" \
    $edge_below [expr {$edge_below + 1}] $trip_below $trip_above]
set trip_low [dict get $readings $trip_below amplitude]
set trip_high [dict get $readings $trip_above amplitude]
if {[catch {peakdet::trip_error $edge $trip_low $trip_high} errors]} {
    bench::fail $errors
}
lassign $errors error_low error_high error_worst

wave::figure edge_vdiff_v $edge
wave::figure trip_low_vdiff_v $trip_low
wave::figure trip_high_vdiff_v $trip_high
wave::figure trip_error_low_pct $error_low
wave::figure trip_error_high_pct $error_high
wave::figure trip_error_pct $error_worst
wave::figure edge_code [expr {$edge_below + 1}] %d
wave::figure trip_code $trip_above %d
wave::figure runs [dict size $readings] %d
wave::figure peakdet_bench_s [bench::finish] %d
