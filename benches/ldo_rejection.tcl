# Regulator rejection across frequency

set root [pwd]
source [file join $root lib ripple.tcl]
source [file join $root lib ldo.tcl]
source [file join $root lib divider.tcl]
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
# -corner takes one corner or a list of them. tt, ss and ff use the header and netlist that signoff sim
# last wrote at that corner, unless -header and -netlist name them. The crossings write their own header
# as make crossings does, and take -netlist or the netlist of any sign-off run.
if {[catch {noise::options $argv [dict create -corner "" -header "" -netlist "" \
        -dir [file join $root build ldo_rejection] -png [file join $root doc ldo_rejection.png]]} options]} {
    say $options 1
}
set requested [dict get $options -corner]
set dir [file normalize [dict get $options -dir]]
set corners {tt ss ff slow_cold fast_hot}
set required {tt ss ff}
set crossings [dict create slow_cold {ss -40 1.71 low} fast_hot {ff 125 1.71 high}]
set band {1e4 1e8}
set frequencies {1e4 1e5 1e6 1e7 1e8}
set labels {{10 kHz} {100 kHz} {1 MHz} {10 MHz} {100 MHz}}
set regulators {osc "ldo A (vdd_osc)" clk "ldo B (vdd_clk)" div "ldo C (vdd_div)"}
set references {gate vgate ref vref}
# Full load is each regulator's rated current: A feeds the oscillator, B the clock domain and C both first dividers
set loads [dict create full {i_osc 17m i_clk 12m i_div 3m} none {i_osc 0 i_clk 0 i_div 0}]
set load_names {full "Full load" none "No load"}

proc newest {pattern} {
    set found [lsort -decreasing -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} \
        [glob -nocomplain $pattern]]
    return [lindex $found 0]
}

# Name of a figure for one frequency label
proc slug {label} {
    return [string tolower [string map {{ } {}} $label]]
}

# Check the requested corners
foreach corner $requested {
    if {$corner ni $corners} {
        say "-corner takes [join $corners {, }], not $corner" 1
    }
}
if {[llength $requested] > 1 && [dict get $options -header] ne ""} {
    say "-header names the header of one corner only" 1
}

# Find each corner's header and netlist
set sources [dict create]
foreach corner $requested {
    set header [dict get $options -header]
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [newest [file join $root build signoff * spec * $corner cells.spice]]
        if {$netlist eq ""} {
            set netlist [newest [file join $root build signoff * spec * * cells.spice]]
        }
    }
    if {$header eq "" && [dict exists $crossings $corner]} {
        file mkdir [file join $dir $corner]
        lassign [dict get $crossings $corner] process temp vdd passives
        set header [divider::corner_header [file join $dir $corner header.spice] $process $temp $vdd $passives]
    } elseif {$header eq ""} {
        set header [newest [file join $root build signoff * spec * $corner header.spice]]
        if {$header eq ""} {
            say "no header for $corner under build/signoff; run signoff sim at $corner first, or name -header and -netlist" 1
        }
        set netlist [file join [file dirname $header] cells.spice]
    }
    if {$netlist eq ""} {
        say "no netlist under build/signoff for $corner; run signoff sim first, or name -netlist" 1
    }
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            say "no $path" 1
        }
    }
    dict set sources $corner [list [file normalize $header] [file normalize $netlist]]
}

# Take the sign-off's ngspice start-up file
# The kit's fingered devices (the pass units have nf=20) only scale with nf in the sign-off's HSPICE mode
# (ngbehavior=hsa), so a run without that file sizes them wrongly. The file is taken from SPICE_USERINIT_DIR,
# or else from the sign-off run that wrote the first netlist.
set startup ""
if {[llength $requested] > 0} {
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set netlist [lindex [dict get $sources [lindex $requested 0]] 1]
        set ::env(SPICE_USERINIT_DIR) [file normalize [file join [file dirname $netlist] .. .. .. spice]]
    }
    set startup [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
    if {![file exists $startup]} {
        say "no ngspice start-up file $startup; name a netlist that signoff sim wrote, or set SPICE_USERINIT_DIR" 1
    }
    set handle [open $startup r]
    set startup_text [read $handle]
    close $handle
    if {![regexp -line {^\s*set\s+ngbehavior\s*=\s*hsa\s*$} $startup_text]} {
        say "$startup does not set ngbehavior=hsa" 1
    }
    say "ngspice start-up file $startup"
}

# Start both loads at every requested corner
set commit [exec git -C $root rev-parse --short HEAD]
set decks {}
dict for {corner files} $sources {
    lassign $files header netlist
    say "$corner: header $header"
    say "$corner: no load and full load (ldo A 17 mA, ldo B 12 mA, ldo C 3 mA), 10 kHz to 100 MHz"
    foreach load [dict keys $loads] {
        set run_dir [file join $dir $corner $load]
        file delete -force $run_dir
        if {[catch {noise::launch ripple_ldo.sp $run_dir $header $netlist [dict get $loads $load]} deck]} {
            say $deck 1
        }
        lappend decks $corner $load $deck
    }
    set handle [open [file join $dir $corner source.txt] w]
    puts $handle "header = $header\nnetlist = $netlist\nstartup = $startup\ncommit = $commit"
    close $handle
}

# Print each run's figures as it finishes
foreach {corner load deck} $decks {
    if {[catch {noise::await $deck} message]} {
        noise::await_all
        say "$corner, $load: $message" 1
    }
    set data [wave::read [file join [file dirname $deck] ripple_ldo.txt]]
    say "$corner, [string tolower [dict get $load_names $load]]: finished"
    foreach {name label} $regulators {
        set f [dict get $data frequency]
        set re [dict get $data ${name}_re]
        set im [dict get $data ${name}_im]
        foreach frequency $frequencies text $labels {
            wave::figure ${corner}_${name}_${load}_[slug $text]_db [ldo::rejection_db $f $re $im $frequency] %.1f
        }
        lassign [ldo::worst_rejection $f $re $im {*}$band] least where
        wave::figure ${corner}_${name}_${load}_least_db $least %.1f
        wave::figure ${corner}_${name}_${load}_least_mhz [expr {$where / 1e6}] %.3g
    }
}

# Gather every corner whose runs are complete
set ready {}
foreach corner $corners {
    set complete 1
    foreach load [dict keys $loads] {
        if {![file exists [file join $dir $corner $load ripple_ldo.txt]]} {
            set complete 0
        }
    }
    if {$complete && [file exists [file join $dir $corner source.txt]]} {
        lappend ready $corner
    }
}
foreach corner $required {
    if {$corner ni $ready} {
        say "corners with data: [join $ready {, }]; the table and plot wait for [join $required {, }]"
        say "finished in [expr {[clock seconds] - $started}] s"
        exit 0
    }
}

# Read every run, on one frequency grid
set runs [dict create]
set grid {}
foreach corner $ready {
    foreach load [dict keys $loads] {
        set data [wave::read [file join $dir $corner $load ripple_ldo.txt]]
        set f [dict get $data frequency]
        if {$grid eq ""} {
            set grid $f
        } elseif {[llength $f] != [llength $grid]} {
            say "$corner, $load: [llength $f] frequencies, not [llength $grid]; rerun every corner" 1
        } else {
            foreach a $f b $grid {
                if {abs($a - $b) > 1e-6 * $b} {
                    say "$corner, $load: the frequency grid differs at $a Hz; rerun every corner" 1
                }
            }
        }
        dict set runs $corner $load $data
    }
}

# Write the tables
set table [open [file join $dir table.md] w]
set head "| Output | Corner | [join $labels { | }] | Least (MHz) |\n|---|---|[string repeat ---| [expr {[llength $frequencies] + 1}]]"
proc row {data name label corner} {
    global frequencies band
    set f [dict get $data frequency]
    set re [dict get $data ${name}_re]
    set im [dict get $data ${name}_im]
    set cells {}
    foreach frequency $frequencies {
        lappend cells [format %.1f [ldo::rejection_db $f $re $im $frequency]]
    }
    lassign [ldo::worst_rejection $f $re $im {*}$band] least where
    lappend cells "[format %.1f $least] ([format %.3g [expr {$where / 1e6}]])"
    return "| $label | [string map {_ -} $corner] | [join $cells { | }] |"
}
foreach load [dict keys $loads] {
    puts $table "[dict get $load_names $load]\n\n$head"
    foreach {name label} $regulators {
        foreach corner $ready {
            puts $table [row [dict get $runs $corner $load] $name $label $corner]
        }
    }
    puts $table ""
}
puts $table "Gate bias and reference at full load\n\n$head"
foreach {name label} $references {
    foreach corner $ready {
        puts $table [row [dict get $runs $corner full] $name $label $corner]
    }
}
close $table
say "wrote [file join $dir table.md]"

# Write the curves in dB for the plot
set columns [list frequency]
set values [list $grid]
foreach {name label} $regulators {
    foreach load [dict keys $loads] {
        foreach corner $ready {
            set data [dict get $runs $corner $load]
            lappend columns ${name}_${load}_$corner
            lappend values [ldo::rejection_curve [dict get $data ${name}_re] [dict get $data ${name}_im]]
        }
    }
}
set curves [file join $dir curves.txt]
set handle [open $curves w]
puts $handle [join $columns " "]
for {set index 0} {$index < [llength $grid]} {incr index} {
    puts $handle [join [lmap column $values {format %.6g [lindex $column $index]}] " "]
}
close $handle
say "wrote $curves"

# Draw the plot, naming the commits of the runs
set commits {}
foreach corner $ready {
    set handle [open [file join $dir $corner source.txt] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^commit = (\S+)$} $text -> run_commit]} {
        say "$corner/source.txt names no commit" 1
    }
    if {$run_commit ni $commits} {
        lappend commits $run_commit
    }
}
if {![file executable $noise::python]} {
    say "$noise::python is missing; run make venv" 1
}
if {[catch {exec $noise::python [file join $root lib ldo_plot.py] $curves --png [dict get $options -png] \
        --run "make ldo-rejection, commit [join $commits {, }]" 2>@1} message]} {
    say $message 1
}
puts $message
say "finished in [expr {[clock seconds] - $started}] s"
