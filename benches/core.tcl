# Oscillator core coverage bench

set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library osc.tcl]

lassign [bench::start core] dir header core_netlist

# Take this bench's place in the slot queue
# The plan is the osc bench's for its band stage, with every slot busy.
set plan_bands 2.0
wave::set_deadline [file join $library .. signoff osc_core.toml] core $plan_bands

# Put the blocks around the core beside its extraction, from their schematics
# The sign-off judges only the drawn core here, so the blocks that the
# oscillator needs around it come from cells/ and not from the run's netlist.
set netlist [file join $dir core_and_blocks.spice]
if {[catch {bench::place_deck core_blocks.sp $netlist [dict create core.spice $core_netlist]} message]} {
    bench::fail $message
}

set fine $osc::default_fine
set tail $osc::default_tail
set vctrl_low 0.35
set vctrl_high 1.45

# Collect both vctrl ends of every coarse band
set points {}
for {set code 0} {$code < 16} {incr code} {
    foreach vctrl [list $vctrl_low $vctrl_high] {
        lappend points [dict create coarse $code fine $fine tail $tail vctrl $vctrl]
    }
}

# Find the operating point once for every later deck
bench::say "operating point at the default codes"
set default_point [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 0.9]
if {[catch {osc::prepare_nodesets [file join $dir nodes] $header $netlist $default_point} count]} {
    bench::fail $count
}
bench::say "$count node voltages kept as .nodeset"

# Run the band ends
bench::say "[llength $points] band points in two decks"
if {[catch {osc::run_points $dir $header $netlist $points core} results]} {
    bench::fail $results
}

# Build the band list
set bands {}
for {set code 0} {$code < 16} {incr code} {
    lassign [lrange $results [expr {2 * $code}] [expr {2 * $code + 1}]] low high
    if {[dict get $low oscillates] && [dict get $high oscillates]} {
        set f_low [expr {[dict get $low freq_hz] / 1e9}]
        set f_high [expr {[dict get $high freq_hz] / 1e9}]
        lappend bands [list $f_low $f_high]
        puts [format "coarse %2d: %.4f to %.4f GHz" $code $f_low $f_high]
    } else {
        lappend bands {}
        puts "coarse $code: no oscillation at one end of vctrl"
    }
}

# Find the coverage around 4.0 GHz
if {[catch {osc::coverage $bands} coverage]} {
    bench::fail $coverage
}
if {[catch {wave::figure cover_high_ghz [dict get $coverage cover_high_ghz]} message]} {
    bench::fail $message
}

bench::finish
