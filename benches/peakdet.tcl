# Peak detector bench

set started [clock seconds]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib wave.tcl]
source [file join $root lib divider.tcl]
source [file join $root lib peakdet.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "peakdet bench: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
set supply $::env(SIGNOFF_VDD)

# Ramp the tail code through the edge and read the trip and the edge from the same run
puts "peakdet bench at $corner: tail code 20 to 56 on coarse 8, fine 4"
flush stdout
if {[catch {peakdet::run [file join $dir peakdet] [file join $root benches peakdet.sp] \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $supply} result]} {
    puts stderr "peakdet bench: $result"
    exit 1
}
puts [format "at the end of the run the tank swings %.3f V with an edge margin of %+.3f V, amp_hi at %.2f V" \
    [dict get $result last_amplitude] [dict get $result last_margin] [dict get $result amp_hi_end]]
puts [format "edge reached at %.2f ns, amp_hi rose at %.2f ns" \
    [expr {[dict get $result edge_time] * 1e9}] [expr {[dict get $result trip_time] * 1e9}]]
wave::figure edge_vdiff_v [dict get $result edge]
wave::figure trip_vdiff_v [dict get $result trip]
wave::figure trip_error_pct [dict get $result trip_error_pct]
wave::figure edge_code [dict get $result edge_code] %.0f
wave::figure trip_code [dict get $result trip_code] %.0f
puts "finished in [expr {[clock seconds] - $started}] s"
