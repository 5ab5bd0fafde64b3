# Test runner
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own interpreter and collect its counts
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "[file tail $path] gave no totals"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "[file tail $path] skipped $skipped tests, which counts as failing"
        incr failed $skipped
    }
    incr passed $ok
    incr failed $bad
    if {$status && $bad == 0} {
        puts "[file tail $path] exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
