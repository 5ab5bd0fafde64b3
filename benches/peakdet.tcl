# Peak detector bench

set started [clock seconds]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]
source [file join $root lib peakdet.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "peakdet bench: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
set supply [dict get {tt 1.8 ss 1.71 ff 1.89} $corner]

# Ramp the tail code through the edge, one code every nanosecond
# The detector averages over about a nanosecond, so a slower ramp only costs time.
# The top code is held for the last 9 ns, because at ss the detector can trip
# several nanoseconds after the edge and the run must still see it.
set values [dict create vdd $supply start_code 20 stop_code 56 hold 5n dwell 1n kick 0.04 tstep 8p tstop 50n]
set deck [divider::prepare [file join $dir peakdet] [file join $root benches peakdet.sp] \
    $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $values]
puts "peakdet bench at $corner: tail code 20 to 56 on coarse 8, fine 4"
flush stdout
if {[catch {divider::run_in [file dirname $deck] $deck} message]} {
    puts stderr "peakdet bench: $message"
    exit 1
}

# Read the trip and the edge from the same run
set data [wave::read [file join $dir peakdet peakdet.txt]]
set rows [peakdet::cycles $data]
set t0 5e-9
lassign [lindex $rows end] last_time last_amplitude last_margin
puts [format "at the end of the run the tank swings %.3f V with an edge margin of %+.3f V, amp_hi at %.2f V" \
    $last_amplitude $last_margin [lindex [dict get $data v(amp_hi)] end]]
if {[catch {
    lassign [peakdet::edge_amplitude $rows $t0] edge_time edge
    lassign [peakdet::trip_amplitude $rows [dict get $data time] [dict get $data v(amp_hi)] $supply $t0] trip_time trip
} message]} {
    puts stderr "peakdet bench: $message"
    exit 1
}
puts [format "edge reached at %.2f ns, amp_hi rose at %.2f ns" [expr {$edge_time * 1e9}] [expr {$trip_time * 1e9}]]
wave::figure edge_vdiff_v $edge
wave::figure trip_vdiff_v $trip
wave::figure trip_error_pct [expr {100.0 * ($trip - $edge) / $edge}]
wave::figure edge_code [wave::at [dict get $data time] [dict get $data v(code)] $edge_time] %.0f
wave::figure trip_code [wave::at [dict get $data time] [dict get $data v(code)] $trip_time] %.0f
puts "finished in [expr {[clock seconds] - $started}] s"
