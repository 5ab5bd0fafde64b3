# Oscillator core coverage bench

set started [clock seconds]
set library [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $library osc.tcl]

# Take this bench's place in the slot queue
# The plan is the osc bench's for its band stage, with every slot busy.
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
set plan_bands 2.0
wave::set_deadline [file join $library .. signoff osc_core.toml] core $plan_bands

# Read the run's folder and netlists
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "core bench: $name is not set"
        exit 1
    }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set core_netlist [file normalize $::env(SIGNOFF_NETLIST)]
file mkdir $dir

proc fail {message} {
    puts stderr "core bench: $message"
    exit 1
}

proc say {message} {
    global corner started
    puts "core bench at $corner, [expr {[clock seconds] - $started}] s: $message"
    flush stdout
}

# Put the blocks around the core beside its extraction, from their schematics
# The sign-off judges only the drawn core here, so the blocks that the
# oscillator needs around it come from cells/ and not from the run's netlist.
set blocks {pfd cp lpf osc_tail coil choke div2 div2_drain div2_keeper div2_static div8 bias ldo outbuf peakdet power_good}
set netlist [file join $dir core_and_blocks.spice]
set text "* drawn core with its surrounding blocks\n.include $core_netlist\n"
foreach block $blocks {
    set path [file normalize [file join $library .. cells $block.spice]]
    if {![file readable $path]} {
        fail "no schematic for $block at $path"
    }
    append text ".include $path\n"
}
if {[catch {osc::write_text $netlist $text} message]} {
    fail $message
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
say "operating point at the default codes"
set default_point [dict create coarse $osc::default_coarse fine $fine tail $tail vctrl 0.9]
if {[catch {osc::prepare_nodesets [file join $dir nodes] $header $netlist $default_point} count]} {
    fail $count
}
say "$count node voltages kept as .nodeset"

# Run the band ends
say "[llength $points] band points in two decks"
if {[catch {osc::run_points $dir $header $netlist $points core} results]} {
    fail $results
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
    fail $coverage
}
if {[catch {wave::figure cover_high_ghz [dict get $coverage cover_high_ghz]} message]} {
    fail $message
}

set seconds [expr {[clock seconds] - $started}]
puts [format "core bench: finished in %d s, %.1f core-minutes of ngspice" $seconds [expr {[wave::child_seconds] / 60.0}]]
