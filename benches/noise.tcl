# Noise and ripple bench

set started [clock seconds]
set root [pwd]
source [file join $root lib osc.tcl]
source [file join $root lib noise.tcl]
source [file join $root lib ripple.tcl]

proc fail {message} {
    puts stderr "noise bench: $message"
    exit 1
}

# Read the sign-off's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
file mkdir $dir

# Find the band and Kvco
if {[catch {osc::fit [file join $dir fit] $header $netlist 4.0e9} fit]} {
    fail $fit
}
puts "noise: corner $corner, coarse [dict get $fit coarse], Kvco [format %.1f [expr {[dict get $fit kvco] / 1e6}]] MHz/V, lock at [format %.3f [dict get $fit v_lock]] V"
flush stdout

# Jitter budget, an estimate
set png [file join $dir phase_noise.png]
if {[catch {noise::budget [file join $dir noise] $header $netlist $fit $png "noise bench at $corner"} jitter]} {
    fail $jitter
}
puts "noise: integrated jitter is an estimate from .noise and the impulse sensitivity, not a periodic noise analysis"
dict for {name value} $jitter {
    wave::figure $name $value
}

# Ripple budget
if {[catch {ripple::budget [file join $dir noise] $header $netlist $fit} ripple]} {
    fail $ripple
}
dict for {name value} $ripple {
    wave::figure $name $value
}
puts "noise: finished in [expr {[clock seconds] - $started}] s"
