# Controller flow bench

set started [clock seconds]
set root [pwd]
source [file join $root lib wave.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib flow.tcl]

set bench::name flow

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        bench::fail "$name does not name a folder"
    }
}

# Work in the sign-off's run folder, or in build/ by hand
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
set results [file join $work results sky130hd ctrl base]
set reports [file join $work reports sky130hd ctrl base]
set logs [file join $work logs sky130hd ctrl base]

# Clear an earlier hand run, because make would keep its results
foreach name {logs objects reports results flow.log report.log} {
    file delete -force [file join $work $name]
}

# Run a command, echoing the flow's stages and keeping the rest in a log
proc run_logged {log_path command} {
    set log [open $log_path a]
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        close $log
        bench::fail "[lindex $command 0] failed to start: $pipe"
    }
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running (\S+\.tcl), stage (\S+)$} $line -> script stage]} {
            bench::say "stage $stage"
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        bench::fail "[lindex $command 0] failed, see $log_path: $message"
    }
}

# Run the stock flow to the final layout, then its KLayout DRC
set make [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
set flow_log [file join $work flow.log]
bench::say "running the flow in $work"
run_logged $flow_log [concat $make finish]
bench::say "running KLayout DRC"
run_logged $flow_log [concat $make drc]

# Report slack, power, antennas and area on the final database
bench::say "writing the sign-off report"
set summary_path [file join $reports signoff.rpt]
set ::env(FLOW_RESULTS) $results
set ::env(FLOW_REPORT) $summary_path
set ::env(FLOW_ANTENNA_REPORT) [file join $reports signoff_antennas.rpt]
run_logged [file join $work report.log] \
    [list openroad -no_init -exit [file join $root flow report.tcl]]

# Read the reports
if {[catch {
    set summary [flow::summary [flow::read_report $summary_path]]
    set route_errors [flow::route_drc [flow::read_report [file join $reports 5_route_drc.rpt]] \
        [flow::read_report [file join $logs 5_2_route.log]]]
    set klayout_errors [flow::klayout_drc [flow::read_report [file join $reports 6_drc.lyrdb]]]
    set finish_setup [flow::finish_setup [flow::read_report [file join $reports 6_finish.rpt]]]
    set figures [flow::figures $summary $route_errors $klayout_errors $finish_setup]
} message]} {
    bench::fail $message
}

# Print the area and the slack at each corner
lassign [dict get $summary die] width height
bench::say [format "die %.2f x %.2f um (%.0f um2), standard cells %.0f um2" \
    $width $height [expr {$width * $height}] [dict get $summary cell_area]]
dict for {corner checks} [dict get $summary slack] {
    bench::say [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" \
        $corner [dict get $checks max] [dict get $checks min]]
}
bench::say "router DRC $route_errors, KLayout DRC $klayout_errors"
wave::figure die_area_um2 [expr {$width * $height}] %.0f
wave::figure cell_area_um2 [dict get $summary cell_area] %.0f

foreach {name format} {drc_errors %.0f antenna_violations %.0f setup_slack_ns %.4f hold_slack_ns %.4f power_mw %.4f} {
    wave::figure $name [dict get $figures $name] $format
}
bench::say [format "finished in %.1f minutes, %.1f CPU minutes" \
    [expr {([clock seconds] - $started) / 60.0}] [expr {[wave::child_seconds] / 60.0}]]
