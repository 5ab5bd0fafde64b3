# Waveform measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib wave.tcl]

# Make a sampled sine
proc sine {frequency amplitude offset t_end step} {
    set t {}
    set v {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set time [expr {$i * $step}]
        lappend t $time
        lappend v [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $time)}]
    }
    return [list $t $v]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set scratch [makeDirectory wave_scratch]

test frequency-sine "4 GHz sine measures 4 GHz" -body {
    lassign [sine 4e9 0.5 0.9 5e-9 1e-12] t v
    format %.4f [expr {[wave::frequency $t $v 0.9 0 5e-9] / 1e9}]
} -result 4.0000

test frequency-too-few-edges "two edges are not a frequency" -body {
    lassign [sine 1e9 0.5 0.9 1.5e-9 1e-12] t v
    wave::frequency $t $v 0.9 0 1.5e-9
} -returnCodes error -match glob -result "*rising edges*"

test crossings-rise-fall "rise and fall are told apart" -body {
    set t {0 1 2 3 4}
    set v {0 1 0 1 0}
    list [wave::crossings $t $v 0.5 rise] [wave::crossings $t $v 0.5 fall] [llength [wave::crossings $t $v 0.5 both]]
} -result {{0.5 2.5} {1.5 3.5} 4}

test crossings-bad-edge "unknown edge fails" -body {
    wave::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result "*edge must be*"

test mean-square "duty-cycle 25% square averages to a quarter" -body {
    set t {0 1 1 4 4 5 5 8}
    set v {1 1 0 0 1 1 0 0}
    format %.4f [wave::mean $t $v 0 8]
} -result 0.2500

test mean-outside "a window outside the data fails" -body {
    wave::mean {0 1 2} {0 0 0} 0 3
} -returnCodes error -match glob -result "*outside*"

test extremes-order "extremes come back as low then high" -body {
    wave::extremes {0 1 2 3} {0.2 -0.7 1.3 0.1} 0 3
} -result {-0.7 1.3}

test at-interpolates "interpolation between samples" -body {
    wave::at {0 1 2} {0 10 30} 1.5
} -result 20.0

test read-good "a wrdata file with names reads back" -body {
    set path [write_file [file join $scratch good.txt] " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n"]
    set data [wave::read $path]
    list [dict get $data v(a)] [dict get $data v(b)]
} -result {{1 3} {2 4}}

test read-missing "a missing file fails" -body {
    wave::read [file join $scratch none.txt]
} -returnCodes error -match glob -result "*no file*"

test read-garbled "a garbled row fails" -body {
    set path [write_file [file join $scratch bad.txt] " time v(a)\n 0 1\n 1e-9 x\n"]
    wave::read $path
} -returnCodes error -match glob -result "*non-number*"

test read-short-row "a short row fails" -body {
    set path [write_file [file join $scratch short.txt] " time v(a)\n 0 1\n 1e-9\n"]
    wave::read $path
} -returnCodes error -match glob -result "*fields*"

test read-no-header "a file without names fails" -body {
    set path [write_file [file join $scratch noheader.txt] " 0 1\n 1e-9 2\n"]
    wave::read $path
} -returnCodes error -match glob -result "*header*"

test figure-nan "a figure with no number fails" -body {
    wave::figure spe_ps nan
} -returnCodes error -match glob -result "*no number*"

test run-error "an ngspice error fails the run" -body {
    set deck [write_file [file join $scratch broken.sp] "broken deck\nX1 a b nosuchcell\n.tran 1n 2n\n.end\n"]
    wave::run $deck
} -returnCodes error -match glob -result "*wave::run*"

test range-error-recovered "a range error that gmin stepping recovers from is dropped" -body {
    wave::recovered_range_errors "Error: 2192.29 out of range for cosh\n    in line b.xcore.xvar_n20.bcg\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nDone"
} -result "\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nDone"

test range-error-product "a product out of range in the same stepping is dropped too" -body {
    wave::recovered_range_errors "Error: 11795 out of range for cosh\n    in line b.xcore.xvar_nb.bcg\n\nNote: Starting dynamic gmin stepping\n\nError: 7.13914e+307, 8 out of range for *\n    in line b.xcore.xvar_na.bcg\n\nNote: Dynamic gmin stepping completed\nDone"
} -result "\nNote: Starting dynamic gmin stepping\n\n\nNote: Dynamic gmin stepping completed\nDone"

test range-error-kept "a range error with no completed stepping after it stays" -body {
    wave::recovered_range_errors "Error: 2192.29 out of range for cosh\n    in line b.x1.bcg\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed"
} -match glob -result "Error: 2192.29*"

test range-error-later-method "a range error recovered by true gmin stepping after a failed dynamic one is dropped" -body {
    wave::recovered_range_errors "Error: 1796.84 out of range for cosh\n    in line b.x1.bcg\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nError: -3498.35 out of range for cosh\n    in line b.x1.bcg\nNote: True gmin stepping completed"
} -result "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed"

test range-error-other "another error before the stepping completes stays" -body {
    wave::recovered_range_errors "Error: 2192.29 out of range for cosh\n    in line b.x1.bcg\nError: singular matrix\nNote: Dynamic gmin stepping completed"
} -match glob -result "Error: 2192.29*singular*"

test start-finish-error "a background run with an error fails when it is finished" -body {
    set deck [write_file [file join $scratch broken_bg.sp] "broken deck\nX1 a b nosuchcell\n.tran 1n 2n\n.end\n"]
    wave::finish [wave::start $deck]
} -returnCodes error -match glob -result "*wave::run*"

test start-finish-good "two background runs finish with their logs" -body {
    set decks {}
    foreach name {good_a good_b} {
        lappend decks [write_file [file join $scratch $name.sp] "good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"]
    }
    set jobs [lmap deck $decks {wave::start $deck}]
    lmap job $jobs {file tail [wave::finish $job]}
} -result {good_a.log good_b.log}

test pause-dropped "a requested pause is no failure" -body {
    wave::requested_pauses "Initial Transient Solution\n1 : condition met: stop  when time > 5e-09\ndoAnalyses: pause requested\n\ntran simulation interrupted\nDone"
} -result "Initial Transient Solution\n1 : condition met: stop  when time > 5e-09\nDone"

test pause-stale-message "a stale message at a requested pause is no failure" -body {
    wave::requested_pauses "1 : condition met: stop  when time > 8e-08\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n17: condition met: stop  when time > 8.05e-08\ndoAnalyses: pause requested\n\nsimulation interrupted\nDone"
} -result "1 : condition met: stop  when time > 8e-08\n17: condition met: stop  when time > 8.05e-08\nDone"

test pause-other-interrupt "an interrupt without a stop condition stays" -body {
    wave::requested_pauses "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
} -result "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"

test stop-resume-run "a deck that stops and resumes passes the check" -body {
    set deck [write_file [file join $scratch resume.sp] "resume deck\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\nset num_threads=1\nstop when time > 5n\ntran 10p 20n\ndelete all\nresume\n.endc\n.end\n"]
    file tail [wave::run $deck]
} -result resume.log

test control-plain "a control block holds one thread and the wrdata settings around its body" -body {
    wave::control "\nop\nif 1\n    wrdata out.txt v(a)\nend\n"
} -result ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\nif 1\n    wrdata out.txt v(a)\nend\n.endc"

test control-osdi "a control block loads a compiled model before the run" -body {
    lindex [split [wave::control "tran 1p 1n" model.osdi] \n] 2
} -result "pre_osdi model.osdi"

# Fake ngspice that records when it starts and ends
set fake [makeDirectory wave_fake]
set record [file join $fake record.txt]
write_file [file join $fake ngspice] "#!/bin/sh\necho \"start \$(date +%s.%N) \$2\" >> $record\nsleep 0.5\necho \"end \$(date +%s.%N)\" >> $record\n"
file attributes [file join $fake ngspice] -permissions 0755
set real_path $env(PATH)
set real_slots [array get env BENCO_NGSPICE_*]

# Return the most fake runs that were running at once
proc most_at_once {record} {
    set handle [open $record r]
    set events {}
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line kind time
        lappend events [list $time [expr {$kind eq "start" ? 1 : -1}]]
    }
    close $handle
    set running 0
    set most 0
    foreach event [lsort -real -index 0 $events] {
        incr running [lindex $event 1]
        set most [expr {max($most, $running)}]
    }
    return $most
}

# Start three fake runs at once and count the most that overlapped
proc run_three {count} {
    global fake record scratch
    file delete $record
    set ::env(BENCO_NGSPICE_SLOT_DIR) [file join $fake slots_$count]
    set ::env(BENCO_NGSPICE_SLOTS) $count
    set jobs {}
    foreach name {one two three} {
        lappend jobs [wave::start [write_file [file join $scratch slot_$name.sp] "slot deck\n.end\n"]]
    }
    foreach job $jobs {
        wave::finish $job
    }
    return [most_at_once $record]
}

test slots-one "with one slot the runs take turns" -setup {
    set env(PATH) "$fake:$real_path"
} -body {
    run_three 1
} -cleanup {
    set env(PATH) $real_path
} -result 1

test slots-two "with two slots at most two run at once" -setup {
    set env(PATH) "$fake:$real_path"
} -body {
    run_three 2
} -cleanup {
    set env(PATH) $real_path
} -result 2

test slots-wait "a run waits for a held slot and then runs" -setup {
    set env(PATH) "$fake:$real_path"
    file delete $record
    set env(BENCO_NGSPICE_SLOT_DIR) [file join $fake held]
    set env(BENCO_NGSPICE_SLOTS) 1
    file mkdir $env(BENCO_NGSPICE_SLOT_DIR)
    exec flock [file join $env(BENCO_NGSPICE_SLOT_DIR) slot0] sleep 2 &
    after 200
} -body {
    set begun [clock milliseconds]
    wave::run [write_file [file join $scratch slot_wait.sp] "slot deck\n.end\n"]
    set waited [expr {[clock milliseconds] - $begun}]
    list [expr {$waited >= 1700}] [most_at_once $record]
} -cleanup {
    set env(PATH) $real_path
} -result {1 1}

test slots-queue "runs that wait for one slot start in the order they came" -setup {
    set env(PATH) "$fake:$real_path"
    file delete $record
    set env(BENCO_NGSPICE_SLOT_DIR) [file join $fake queue]
    set env(BENCO_NGSPICE_SLOTS) 1
    file mkdir $env(BENCO_NGSPICE_SLOT_DIR)
    exec flock [file join $env(BENCO_NGSPICE_SLOT_DIR) slot0] sleep 1.5 &
    after 200
} -body {
    set jobs {}
    foreach name {first second third} {
        lappend jobs [wave::start [write_file [file join $scratch queue_$name.sp] "slot deck\n.end\n"]]
        after 300
    }
    foreach job $jobs {
        wave::finish $job
    }
    set handle [open $record r]
    set order {}
    foreach line [split [string trim [read $handle]] \n] {
        if {[lindex $line 0] eq "start"} {
            lappend order [file rootname [file tail [lindex $line 2]]]
        }
    }
    close $handle
    set order
} -cleanup {
    set env(PATH) $real_path
} -result {queue_first queue_second queue_third}

# Start fake runs with the given deadlines while one slot is held, and return their start order
proc deadline_order {folder names deadlines} {
    global env fake record scratch
    file delete $record
    set env(BENCO_NGSPICE_SLOT_DIR) [file join $fake $folder]
    set env(BENCO_NGSPICE_SLOTS) 1
    file mkdir $env(BENCO_NGSPICE_SLOT_DIR)
    exec flock [file join $env(BENCO_NGSPICE_SLOT_DIR) slot0] sleep 1.5 &
    after 200
    set jobs {}
    foreach name $names deadline $deadlines {
        set env(BENCO_NGSPICE_DEADLINE) $deadline
        lappend jobs [wave::start [write_file [file join $scratch ${folder}_$name.sp] "slot deck\n.end\n"]]
        after 300
    }
    foreach job $jobs {
        wave::finish $job
    }
    set handle [open $record r]
    set order {}
    foreach line [split [string trim [read $handle]] \n] {
        if {[lindex $line 0] eq "start"} {
            lappend order [string range [file rootname [file tail [lindex $line 2]]] [string length ${folder}_] end]
        }
    }
    close $handle
    return [list $order [most_at_once $record]]
}

test slots-deadline-first "a run with an earlier deadline takes a freed slot before runs that came earlier" -setup {
    set env(PATH) "$fake:$real_path"
} -body {
    deadline_order early {late later urgent} {2000000300 2000000200 2000000100}
} -cleanup {
    set env(PATH) $real_path
    array unset env BENCO_NGSPICE_DEADLINE
} -result {{urgent later late} 1}

test slots-deadline-last "a run with the latest deadline waits for one that came later" -setup {
    set env(PATH) "$fake:$real_path"
} -body {
    deadline_order late {slow fast} {2000000100 1999999900}
} -cleanup {
    set env(PATH) $real_path
    array unset env BENCO_NGSPICE_DEADLINE
} -result {{fast slow} 1}

test slots-deadline-none "a run with no deadline queues behind runs that have one" -setup {
    set env(PATH) "$fake:$real_path"
} -body {
    deadline_order none {hand bench} {{} 2000000000}
} -cleanup {
    set env(PATH) $real_path
    array unset env BENCO_NGSPICE_DEADLINE
} -result {{bench hand} 1}

test slots-deadline-bound "runs with mixed deadlines stay within the slots" -setup {
    set env(PATH) "$fake:$real_path"
    file delete $record
    set env(BENCO_NGSPICE_SLOT_DIR) [file join $fake bound]
    set env(BENCO_NGSPICE_SLOTS) 2
} -body {
    set jobs {}
    foreach {name deadline} {one 2000000500 two 2000000100 three {} four 2000000300 five 2000000100} {
        set env(BENCO_NGSPICE_DEADLINE) $deadline
        lappend jobs [wave::start [write_file [file join $scratch bound_$name.sp] "slot deck\n.end\n"]]
    }
    foreach job $jobs {
        wave::finish $job
    }
    set handle [open $record r]
    set runs [llength [regexp -all -inline {(?n)^start} [read $handle]]]
    close $handle
    list $runs [most_at_once $record]
} -cleanup {
    set env(PATH) $real_path
    array unset env BENCO_NGSPICE_DEADLINE
} -result {5 2}

test slots-deadline-stale "a ticket left by a run that died holds up no run" -setup {
    set env(PATH) "$fake:$real_path"
    file delete $record
    set env(BENCO_NGSPICE_SLOT_DIR) [file join $fake stale]
    set env(BENCO_NGSPICE_SLOTS) 1
    file mkdir [file join $env(BENCO_NGSPICE_SLOT_DIR) waiting]
    set dead [exec sh -c {sh -c 'echo $$' }]
    write_file [file join $env(BENCO_NGSPICE_SLOT_DIR) waiting 0000000001.1000000000000000000.1.$dead] ""
} -body {
    set begun [clock milliseconds]
    set env(BENCO_NGSPICE_DEADLINE) 2000000000
    wave::run [write_file [file join $scratch stale_run.sp] "slot deck\n.end\n"]
    list [expr {[clock milliseconds] - $begun < 3000}] [glob -nocomplain -directory [file join $env(BENCO_NGSPICE_SLOT_DIR) waiting] *]
} -cleanup {
    set env(PATH) $real_path
    array unset env BENCO_NGSPICE_DEADLINE
} -result {1 {}}

test deadline-garbled "a deadline that is not whole seconds fails" -body {
    set env(BENCO_NGSPICE_DEADLINE) 12.5
    wave::deadline
} -cleanup {
    array unset env BENCO_NGSPICE_DEADLINE
} -returnCodes error -match glob -result "*not a time in whole seconds*"

test deadline-unset "a run outside a bench has no deadline" -body {
    array unset env BENCO_NGSPICE_DEADLINE
    expr {[wave::deadline] == $wave::no_deadline}
} -result 1

set limits [file join [file dirname [file normalize [info script]]] cases bench_minutes.toml]

test bench-minutes-known "each bench's time limit is read from its own table" -body {
    list [wave::bench_minutes $limits short] [wave::bench_minutes $limits long]
} -result {5 60}

test bench-minutes-missing "a bench that the configuration lacks fails" -body {
    wave::bench_minutes $limits nokit_bench
} -returnCodes error -match glob -result "*has no bench nokit_bench*"

test bench-minutes-garbled "a bench whose limit is not a number fails" -body {
    wave::bench_minutes $limits garbled
} -returnCodes error -match glob -result "*no time limit in minutes*"

test bench-minutes-absent "a bench with no limit fails" -body {
    wave::bench_minutes $limits open
} -returnCodes error -match glob -result "*no time limit in minutes*"

test bench-minutes-no-file "a missing configuration fails" -body {
    wave::bench_minutes [file join $scratch none.toml] short
} -returnCodes error -match glob -result "*no such file*"

test set-deadline "a bench with no plan is due at half its limit from now" -body {
    set now [clock seconds]
    set deadline [wave::set_deadline $limits long]
    expr {$deadline - $now >= 1800 && $deadline - $now <= 1801 && [wave::deadline] == $deadline}
} -cleanup {
    array unset env BENCO_NGSPICE_DEADLINE
    array unset env BENCO_NGSPICE_DUE
} -result 1

test set-deadline-planned "a bench's runs queue by its due time less its planned minutes" -body {
    set now [clock seconds]
    set deadline [wave::set_deadline $limits long 20]
    expr {$deadline - $now >= 600 && $deadline - $now <= 601}
} -cleanup {
    array unset env BENCO_NGSPICE_DEADLINE
    array unset env BENCO_NGSPICE_DUE
} -result 1

test plan-order "more remaining work gives an earlier place, less a later one" -body {
    set env(BENCO_NGSPICE_DUE) 2000003000
    set long [wave::plan 30]
    set short [wave::plan 5]
    set again [wave::plan 30]
    list [expr {2000003000 - $long}] [expr {2000003000 - $short}] [expr {$again == $long}] [wave::deadline]
} -cleanup {
    array unset env BENCO_NGSPICE_DEADLINE
    array unset env BENCO_NGSPICE_DUE
} -result {1800 300 1 2000001200}

test plan-long-bench-first "a long bench with little spare time goes ahead of a short one with more" -body {
    set now [clock seconds]
    set short [wave::set_deadline $limits short 0.5]
    set long [wave::set_deadline $limits long 29]
    expr {$long < $short}
} -cleanup {
    array unset env BENCO_NGSPICE_DEADLINE
    array unset env BENCO_NGSPICE_DUE
} -result 1

test plan-no-due "a plan before the bench's due time is set fails" -body {
    array unset env BENCO_NGSPICE_DUE
    wave::plan 3
} -returnCodes error -match glob -result "*no due time*"

test plan-garbled "a plan that is not a number of minutes fails" -body {
    set env(BENCO_NGSPICE_DUE) 2000003000
    wave::plan soon
} -cleanup {
    array unset env BENCO_NGSPICE_DUE
} -returnCodes error -match glob -result "*not a number of minutes*"

test plan-negative "a negative plan fails" -body {
    set env(BENCO_NGSPICE_DUE) 2000003000
    wave::plan -2
} -cleanup {
    array unset env BENCO_NGSPICE_DUE
} -returnCodes error -match glob -result "*not a number of minutes*"

test plan-due-garbled "a due time that is not whole seconds fails" -body {
    set env(BENCO_NGSPICE_DUE) tomorrow
    wave::plan 2
} -cleanup {
    array unset env BENCO_NGSPICE_DUE
} -returnCodes error -match glob -result "*not a time in whole seconds*"

test slots-threads "the slot count is the machine's cores whatever OMP_NUM_THREADS says" -setup {
    array unset env BENCO_NGSPICE_*
    set threads [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
} -body {
    expr {[lindex [wave::slots] 1] == [exec nproc --all]}
} -cleanup {
    array unset env OMP_NUM_THREADS
    array set env $threads
    array set env $real_slots
} -result 1

test slots-narrow-head "a head that waits for one busy slot holds up no run that can take another" -setup {
    set env(PATH) "$fake:$real_path"
    file delete $record
    set env(BENCO_NGSPICE_SLOT_DIR) [file join $fake narrow]
    file mkdir $env(BENCO_NGSPICE_SLOT_DIR)
    exec flock [file join $env(BENCO_NGSPICE_SLOT_DIR) slot0] sleep 8 &
    after 200
} -body {
    set begun [clock milliseconds]
    set env(BENCO_NGSPICE_SLOTS) 1
    set narrow [wave::start [write_file [file join $scratch narrow_one.sp] "slot deck\n.end\n"]]
    after 300
    set env(BENCO_NGSPICE_SLOTS) 2
    wave::run [write_file [file join $scratch narrow_two.sp] "slot deck\n.end\n"]
    set waited [expr {[clock milliseconds] - $begun}]
    wave::finish $narrow
    set late [expr {[clock milliseconds] - $begun}]
    list [expr {$waited < 7000}] [expr {$late >= 7800}]
} -cleanup {
    set env(PATH) $real_path
} -result {1 1}

test slots-bad-count "a slot count that is not a whole number fails" -body {
    set env(BENCO_NGSPICE_SLOTS) none
    wave::slots
} -cleanup {
    array unset env BENCO_NGSPICE_*
    array set env $real_slots
} -returnCodes error -match glob -result "*positive whole number*"


test child-seconds-counts-children "a child that spins for CPU time is counted, once it has ended" -body {
    set before [wave::child_seconds]
    set wall [clock milliseconds]
    exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i + 1)); done}
    set spent [expr {[wave::child_seconds] - $before}]
    set elapsed [expr {([clock milliseconds] - $wall) / 1000.0}]
    list [expr {$spent > 0.2 * $elapsed}] [expr {$spent <= $elapsed + 0.05}]
} -result {1 1}

cleanupTests
