# Jitter and ripple budgets at tt

set started [clock seconds]
set root [pwd]
source [file join $root lib osc.tcl]
source [file join $root lib ripple.tcl]

proc fail {message} {
    puts stderr "budgets: $message"
    exit 1
}

proc say {text} {
    puts "budgets: $text"
    flush stdout
}

# Read the options
set corner_dir [file join $root build signoff benco.sim.model spec model tt]
if {[catch {noise::options $argv [dict create \
        -header [file join $corner_dir header.spice] \
        -netlist [file join $corner_dir cells.spice] \
        -fit "" \
        -dir [file join $root build budgets]]} options]} {
    fail $options
}
set header [file normalize [dict get $options -header]]
set netlist [file normalize [dict get $options -netlist]]
set dir [file normalize [dict get $options -dir]]
foreach path [list $header $netlist] {
    if {![file exists $path]} {
        fail "no $path; run make model first, or name a header and a netlist that signoff sim built"
    }
}
file mkdir $dir

# Take the fit from the options, or run osc::fit
# A fit from the model bench needs coarse, kvco and v_lock. Fine defaults to
# the code that the model bench gives the budgets, and tail to the default
# code, so give tail as the code that the model bench's lock ends at.
set given [dict get $options -fit]
if {$given ne ""} {
    if {[catch {dict size $given}] } {
        fail "-fit must be a list of names and values, not '$given'"
    }
    set fit [dict merge [dict create fine $osc::default_fine tail $osc::default_tail] $given]
    foreach key {coarse fine tail kvco v_lock} {
        if {![dict exists $fit $key]} {
            fail "-fit lacks $key"
        }
    }
    foreach key {kvco v_lock} {
        if {![string is double -strict [dict get $fit $key]] || [dict get $fit $key] <= 0} {
            fail "-fit gives $key a value that is not a positive number: [dict get $fit $key]"
        }
    }
    set source "given"
} else {
    say "band search and Kvco fit"
    if {[catch {osc::fit [file join $dir fit] $header $netlist 4.0e9} fit]} {
        fail $fit
    }
    set source "osc::fit"
}
say "fit ($source): coarse [dict get $fit coarse], fine [dict get $fit fine], tail [dict get $fit tail], Kvco [format %.2f [expr {[dict get $fit kvco] / 1e6}]] MHz/V, lock at [format %.4f [dict get $fit v_lock]] V"
say "header $header"
say "netlist $netlist"

# Jitter budget, an estimate
set noise_dir [file join $dir noise]
say "jitter budget from .noise and the impulse sensitivity, an estimate"
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    set commit "no commit"
}
if {[catch {ripple::start $noise_dir $header $netlist $fit} message]} {
    fail $message
}
if {[catch {noise::budget $noise_dir $header $netlist $fit [file join $dir phase_noise.png] "make budgets at tt, commit $commit"} jitter]} {
    fail $jitter
}
dict for {name value} $jitter {
    wave::figure $name $value
}

# Ripple budget
say "ripple budget for 30 mV of 1 MHz ripple on vdd"
if {[catch {ripple::budget $noise_dir $header $netlist $fit} ripple]} {
    fail $ripple
}
dict for {name value} $ripple {
    wave::figure $name $value
}
say "finished in [expr {[clock seconds] - $started}] s"
