# Controller logic bench

set started [clock seconds]
set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib logic.tcl]

set bench::name logic

# Work in the sign-off's run folder, or in build/ by hand
if {[info exists ::env(SIGNOFF_DIR)]} {
    set run_dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run_dir [file join $root build logic]
}
file mkdir $run_dir

# Compile the controller with its testbench
set sources [concat [lsort [glob -nocomplain [file join $root rtl *.sv]]] \
                    [lsort [glob -nocomplain [file join $root benches logic *.sv]]]]
if {[llength $sources] < 2} {
    bench::fail "no sources under rtl/ or benches/logic/"
}
set image [file join $run_dir logic.vvp]
bench::say "compiling [llength $sources] files"
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    bench::fail "iverilog failed: $message"
}
if {$message ne ""} {
    puts $message
}

# Run it, echoing each case as it finishes
bench::say "running the testbench"
set log_path [file join $run_dir logic.log]
set log [open $log_path w]
if {[catch {open |[list vvp -n $image 2>@1] r} pipe]} {
    bench::fail "vvp failed to start: $pipe"
}
set text ""
while {[gets $pipe line] >= 0} {
    puts $log $line
    append text $line \n
    if {[regexp {^CASE (\S+) (PASS|FAIL)(?: (.*))?$} $line -> name result detail]} {
        bench::say [expr {$detail eq "" ? "$name: [string tolower $result]" : "$name: [string tolower $result] ($detail)"}]
    } elseif {[regexp {^NOTE (.+)$} $line -> note]} {
        bench::say "  $note"
    }
}
close $log
if {[catch {close $pipe} message]} {
    bench::fail "vvp failed: $message"
}

# Read the log
if {[catch {logic::parse $text} parsed]} {
    bench::fail "$parsed (log in $log_path)"
}
set figures [logic::figures $parsed]
dict for {name entry} [dict get $parsed cases] {
    if {[lindex $entry 0] eq "FAIL"} {
        bench::say "miss: $name"
    }
}

foreach name {failures unknown_outputs cases} {
    wave::figure $name [dict get $figures $name] %.0f
}
bench::say "finished in [expr {[clock seconds] - $started}] s"
