# Regulator rejection across frequency

set root [pwd]
source [file join $root lib ripple.tcl]
source [file join $root lib ldo.tcl]
set started [clock seconds]

# Report progress, or a failure and stop
proc say {text {failed 0}} {
    if {$failed} {
        puts stderr "ldo rejection: $text"
        exit 1
    }
    puts "ldo rejection: $text"
    flush stdout
}

# Read the options
# Each corner takes the header and netlist that signoff sim last wrote for any
# bench at that corner, unless -header and -netlist name them.
if {[catch {noise::options $argv [dict create -corner "" -header "" -netlist "" \
        -dir [file join $root build ldo_rejection] -png [file join $root doc ldo_rejection.png]]} options]} {
    say $options 1
}
set corner [dict get $options -corner]
set dir [file normalize [dict get $options -dir]]
set corners {tt ss ff}
set frequencies {1e3 1e4 1e5 1e6 1e7 1e8 1e9}
set labels {{1 kHz} {10 kHz} {100 kHz} {1 MHz} {10 MHz} {100 MHz} {1 GHz}}
set outputs {osc "ldo A (vdd_osc)" clk "ldo B (vdd_clk)" div "ldo C (vdd_div)" gate "vgate" ref "vref"}
# Rated loads: A feeds the oscillator, B the clock domain and C both first dividers
set loads [dict create i_osc 17m i_clk 12m i_div 3m]

# Run the AC deck at one corner
if {$corner ne ""} {
    if {$corner ni $corners} {
        say "-corner must be one of $corners, not $corner" 1
    }
    set header [dict get $options -header]
    set netlist [dict get $options -netlist]
    if {$header eq ""} {
        set found [lsort -decreasing -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} \
            [glob -nocomplain [file join $root build signoff * spec * $corner header.spice]]]
        if {[llength $found] == 0} {
            say "no header for $corner under build/signoff; run signoff sim at $corner first, or name -header and -netlist" 1
        }
        set header [lindex $found 0]
        set netlist [file join [file dirname $header] cells.spice]
    }
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            say "no $path" 1
        }
    }
    set run_dir [file join $dir $corner]
    file delete -force $run_dir
    say "$corner: bias, ldo A at 17 mA, ldo B at 12 mA and ldo C at 3 mA, 1 kHz to 1 GHz"
    say "$corner: header $header"
    set deck [noise::prepare ripple_ldo.sp $run_dir $header $netlist $loads]
    if {[catch {noise::run $deck} message]} {
        say $message 1
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    set handle [open [file join $run_dir source.txt] w]
    puts $handle "header = $header\nnetlist = $netlist\ncommit = $commit"
    close $handle
    set data [wave::read [file join $run_dir ripple_ldo.txt]]
    foreach {name label} $outputs {
        foreach frequency $frequencies label $labels {
            set value [ldo::rejection_db [dict get $data frequency] [dict get $data ${name}_re] [dict get $data ${name}_im] $frequency]
            wave::figure ${name}_rejection_[string tolower [string map {{ } {}} $label]]_db $value %.1f
        }
    }
}

# Gather every corner that has run, and draw them once all three have
set ready {}
foreach name $corners {
    if {[file exists [file join $dir $name ripple_ldo.txt]]} {
        lappend ready $name
    }
}
if {[llength $ready] < [llength $corners]} {
    say "corners with data: [join $ready {, }]; the table and plot wait for $corners"
    say "finished in [expr {[clock seconds] - $started}] s"
    exit 0
}
set table [open [file join $dir table.md] w]
puts $table "| Output | Corner | [join $labels { | }] |"
puts $table "|---|---|[string repeat ---| [llength $frequencies]]"
foreach {name label} $outputs {
    foreach name_corner $corners {
        set data [wave::read [file join $dir $name_corner ripple_ldo.txt]]
        set cells {}
        foreach frequency $frequencies {
            lappend cells [format %.1f [ldo::rejection_db [dict get $data frequency] [dict get $data ${name}_re] [dict get $data ${name}_im] $frequency]]
        }
        puts $table "| $label | $name_corner | [join $cells { | }] |"
    }
}
close $table
say "wrote [file join $dir table.md]"
set commits {}
foreach name_corner $corners {
    set handle [open [file join $dir $name_corner source.txt] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^commit = (\S+)$} $text -> commit]} {
        say "$name_corner/source.txt names no commit" 1
    }
    if {$commit ni $commits} {
        lappend commits $commit
    }
}
set arguments [list rejection --png [dict get $options -png] --run "make ldo-rejection, commit [join $commits {, }]"]
foreach name_corner $corners {
    lappend arguments $name_corner=[file join $dir $name_corner ripple_ldo.txt]
}
if {[catch {noise::python $arguments} message]} {
    say $message 1
}
puts $message
say "finished in [expr {[clock seconds] - $started}] s"
