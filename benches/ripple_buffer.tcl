# Output buffer under ripple through ldo B

set started [clock seconds]
set root [pwd]
source [file join $root lib ripple.tcl]

# Take the typical corner's header and netlist from the last model bench run
set corner_dir [file join $root build signoff benco.sim.model spec model tt]
lassign $argv header netlist
if {$header eq ""} {
    set header [file join $corner_dir header.spice]
}
if {$netlist eq ""} {
    set netlist [file join $corner_dir cells.spice]
}
foreach path [list $header $netlist] {
    if {![file exists $path]} {
        puts stderr "ripple buffer: no $path; run make model first, or name a header and a netlist"
        exit 1
    }
}

set dir [file join $root build ripple_buffer]
file mkdir $dir
puts "ripple buffer: 30 mV of 1 MHz on vdd, ldo B and outbuf for 1 us"
flush stdout
if {[catch {ripple::buffer_check $dir $header $netlist} result]} {
    puts stderr "ripple buffer: $result"
    exit 1
}
dict for {name value} $result {
    wave::figure $name $value
}
puts "ripple buffer: finished in [expr {[clock seconds] - $started}] s"
