# Phase error under mismatch tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib pump_mismatch.tcl]

# Two samples a corner keep the runs short
set limits {min -80 max 80 samples 2}

# Write a run folder of values and bench logs
# errors holds, by corner, the nominal error and the samples' errors
proc make_run {errors {skip ""} {no_vdd_clk ""}} {
    set run [makeDirectory pump_mismatch_run]
    file delete -force [file join $run spec]
    set lines [list row,where,value,unit,netlist pump_current_up,tt,196.8,uA,schematic]
    set index 0
    dict for {corner list} $errors {
        set sample 0
        foreach error $list {
            set where [expr {$sample == 0 ? $corner : "$corner sample $sample"}]
            set folder [expr {$sample == 0 ? $corner : "${corner}_sample_$sample"}]
            if {$where ne $skip} {
                set row [expr {$sample == 0 ? "phase_error" : "phase_error_mismatch"}]
                lappend lines "$row,$where,$error,ps,schematic"
                file mkdir [file join $run spec pump $folder]
                set handle [open [file join $run spec pump $folder command.log] w]
                puts $handle "spe_ps = $error"
                if {$where ne $no_vdd_clk} {
                    puts $handle "vdd_clk_v = [format %.3f [expr {1.6 + 0.01 * $index}]]"
                }
                close $handle
            }
            incr sample
            incr index
        }
    }
    set handle [open [file join $run spec values.csv] w]
    puts $handle [join $lines \n]
    close $handle
    return $run
}

set errors {tt {-5 -30 12} ss {3 45 -90} ff {-1 -60 61}}

puts "running pump mismatch tests"

test worst-sign "the error furthest from zero keeps its sign, in either order" -body {
    lmap pair {{-60 61} {61 -60} {-61 60}} {pump_mismatch::worst $pair $limits}
} -result {{61 0} {61 0} {-61 0}}

test worst-outside "errors past either limit are counted" -body {
    pump_mismatch::worst {-81 79.9 80.5 -20} $limits
} -result {-81 2}

test worst-uneven "uneven limits are read each on its side" -body {
    pump_mismatch::worst {-30 45} {min -20 max 50 samples 2}
} -result {45 1}

test worst-none "no errors fail" -body {
    pump_mismatch::worst {} $limits
} -returnCodes error -match glob -result "*no errors*"

test collect-known "each corner's runs come back with their vdd_clk" -body {
    set found [pump_mismatch::collect [make_run $errors] 2]
    list [dict get $found tt nominal] [dict get $found ss 2] [dict get $found ff 1 spe_ps]
} -result {{spe_ps -5 vdd_clk_v 1.600} {spe_ps -90 vdd_clk_v 1.650} -60}

test table-rows "the table gives each sample and each corner's worst and count" -body {
    set table [pump_mismatch::table [pump_mismatch::collect [make_run $errors] 2] $limits]
    lrange [split $table \n] 2 end
} -result {{| Nominal | -5 | 1.600 | 3 | 1.630 | -1 | 1.660 |} {| Sample 1 | -30 | 1.610 | 45 | 1.640 | -60 | 1.670 |} {| Sample 2 | 12 | 1.620 | -90 | 1.650 | 61 | 1.680 |} {| Worst sample | -30 | | -90 | | 61 | |} {| Samples outside -80 to 80 ps | 0 of 2 | | 1 of 2 | | 0 of 2 | |}}

test collect-missing-sample "a missing sample fails" -body {
    pump_mismatch::collect [make_run $errors "ss sample 2"] 2
} -returnCodes error -match glob -result "*no phase error at ss for sample 2"

test collect-missing-nominal "a missing nominal run fails" -body {
    pump_mismatch::collect [make_run $errors ff] 2
} -returnCodes error -match glob -result "*no phase error at ff for its nominal run"

test collect-no-vdd-clk "a bench log without vdd_clk fails" -body {
    pump_mismatch::collect [make_run $errors "" "tt sample 1"] 2
} -returnCodes error -match glob -result "*prints no vdd_clk_v"

test collect-garbled "a garbled values file fails" -body {
    set run [make_run $errors]
    set handle [open [file join $run spec values.csv] a]
    puts $handle "phase_error,tt,fast,ps,schematic"
    close $handle
    pump_mismatch::collect $run 2
} -returnCodes error -match glob -result "*not a number*"

test row-read "the mismatch row's limits and samples come from the configuration" -body {
    pump_mismatch::row [file join [file dirname [file normalize [info script]]] ..] signoff/benco.toml
} -result {min -80 max 80 samples 10}

test row-missing "a configuration without the row fails" -body {
    pump_mismatch::row [file join [file dirname [file normalize [info script]]] ..] tests/cases/datasheet_core.toml
} -returnCodes error -match glob -result "*has no row phase_error_mismatch"

test collect-no-run "a missing run folder fails" -body {
    pump_mismatch::collect [file join [temporaryDirectory] no_such_run] 2
} -returnCodes error -match glob -result "no file *values.csv"

cleanupTests
