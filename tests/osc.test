# Oscillator measurement tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib osc.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
file mkdir $cases

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Round every value of a dict for comparison
proc rounded {result keys {format %.3f}} {
    set values {}
    foreach key $keys {
        lappend values $key [format $format [dict get $result $key]]
    }
    return $values
}

# Coverage of band tables

test coverage-overlapping "bands of 100 MHz stepping by 60 MHz overlap by 40%" -body {
    set bands {}
    for {set k 0} {$k < 5} {incr k} {
        set low [expr {3.80 + 0.06 * $k}]
        lappend bands [list $low [expr {$low + 0.10}]]
    }
    rounded [osc::coverage $bands] {cover_low_ghz cover_high_ghz overlap_pct}
} -result {cover_low_ghz 3.800 cover_high_ghz 4.140 overlap_pct 40.000}

test coverage-descending "bands may fall with code and come as high, low" -body {
    set bands {{4.20 4.10} {4.15 4.05} {4.10 4.00} {4.05 3.95}}
    rounded [osc::coverage $bands] {cover_low_ghz cover_high_ghz overlap_pct}
} -result {cover_low_ghz 3.950 cover_high_ghz 4.200 overlap_pct 50.000}

test coverage-worst-first "the least overlap is found at the start of the table" -body {
    set bands {{3.90 4.00} {3.99 4.09} {4.04 4.14}}
    format %.2f [dict get [osc::coverage $bands] overlap_pct]
} -result 10.00

test coverage-worst-last "the least overlap is found at the end of the table" -body {
    set bands {{3.90 4.00} {3.95 4.05} {4.04 4.14}}
    format %.2f [dict get [osc::coverage $bands] overlap_pct]
} -result 10.00

test coverage-narrower "overlap is taken against the narrower band" -body {
    set bands {{3.90 4.10} {4.05 4.15}}
    format %.2f [dict get [osc::coverage $bands] overlap_pct]
} -result 50.00

test coverage-gap "a gap gives a negative overlap and splits the coverage" -body {
    set bands {{3.80 3.90} {3.92 4.02} {4.05 4.15}}
    rounded [osc::coverage $bands] {cover_low_ghz cover_high_ghz overlap_pct}
} -result {cover_low_ghz 3.920 cover_high_ghz 4.020 overlap_pct -30.000}

test coverage-above "with no band at 4.0 GHz the nearest stretch is returned" -body {
    set bands {{4.10 4.20} {4.15 4.25} {3.70 3.80}}
    rounded [osc::coverage $bands] {cover_low_ghz cover_high_ghz}
} -result {cover_low_ghz 4.100 cover_high_ghz 4.250}

test coverage-below "the nearer stretch wins from below too" -body {
    set bands {{3.85 3.95} {3.90 3.97} {4.20 4.30}}
    rounded [osc::coverage $bands] {cover_low_ghz cover_high_ghz}
} -result {cover_low_ghz 3.850 cover_high_ghz 3.970}

test coverage-dead-band "a band that never oscillated counts as a full gap" -body {
    set bands {{3.90 4.00} {} {4.00 4.10}}
    rounded [osc::coverage $bands] {overlap_pct cover_low_ghz cover_high_ghz}
} -result {overlap_pct -100.000 cover_low_ghz 3.900 cover_high_ghz 4.100}

test coverage-garbled "a band with a word in it fails" -body {
    osc::coverage {{3.9 4.0} {3.95 fast}}
} -returnCodes error -match glob -result "*bad frequency*"

test coverage-triple "a band of three values fails" -body {
    osc::coverage {{3.9 4.0} {3.95 4.05 4.1}}
} -returnCodes error -match glob -result "*not a pair*"

test coverage-short "one band is not a table" -body {
    osc::coverage {{3.9 4.0}}
} -returnCodes error -match glob -result "*at least two*"

# Code bits

test bits-order "bits come most significant first" -body {
    list [osc::bits 8 4] [osc::bits 1 4] [osc::bits 40 6]
} -result {{1 0 0 0} {0 0 0 1} {1 0 1 0 0 0}}

test bits-range "a code too wide for its field fails" -body {
    osc::bits 16 4
} -returnCodes error -match glob -result "*does not fit*"

# Waveform measurement of one point

# Write an oscillator-shaped waveform file with known swings
proc synthetic {path frequency tank drain gate {gate_offset 0.8} {grow 0}} {
    set names {time v(tank_p) v(tank_n) v(drv_p) v(drv_n) v(xcore.gate_p) v(xcore.gate_n) v(tail) i(vsense_tail) v(vdd_osc) v(vctrl) v(xcore.vara_p) v(xcore.vara_n) v(xcore.varb_p) v(xcore.varb_n)}
    foreach node [lrange $osc::junction_nodes 3 end] {
        lappend names v($node)
    }
    set text "[join $names]\n"
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 3500} {incr i} {
        set t [expr {$i * 1e-12}]
        set scale [expr {1.0 + $grow * $t / 3.5e-9}]
        set s [expr {sin(2 * $pi * $frequency * $t) * $scale}]
        # gate_p follows tank_n, drain_p follows tank_p
        set row [list $t [expr {$tank * $s}] [expr {-$tank * $s}] \
            [expr {1.2 + $drain * $s}] [expr {1.2 - $drain * $s}] \
            [expr {$gate_offset - $gate * $s}] [expr {$gate_offset + $gate * $s}] \
            0.1 0.011 1.2 0.9 [expr {1.2 + 0.5 * $s}] [expr {1.2 - 0.5 * $s}] \
            [expr {0.8 + 0.5 * $s}] [expr {0.8 - 0.5 * $s}]]
        foreach node [lrange $osc::junction_nodes 3 end] {
            lappend row [expr {0.8 + 0.6 * $s}]
        }
        append text "[join $row]\n"
    }
    write_file $path $text
}

test measure-figures "a 4 GHz tank of 1 V a side measures 2 V differential" -body {
    synthetic [file join $cases osc_measure.txt] 4e9 1.0 0.667 0.4
    set result [osc::measure [file join $cases osc_measure.txt]]
    list [format %.4f [expr {[dict get $result freq_hz] / 1e9}]] \
        [rounded $result {tank_vdiff_v drain_peak_v vds_max_v vgd_max_v tail_ma vjunction_max_v}]
} -result {4.0000 {tank_vdiff_v 2.000 drain_peak_v 1.867 vds_max_v 1.767 vgd_max_v 1.467 tail_ma 11.000 vjunction_max_v -0.100}}

test measure-gate-drain "Vgd adds the drain and gate swings, which are in antiphase" -body {
    synthetic [file join $cases osc_measure.txt] 4e9 1.0 0.5 0.3 0.6
    format %.3f [dict get [osc::measure [file join $cases osc_measure.txt]] vgd_max_v]
} -result 1.400

test measure-still "a tank that barely moves does not oscillate" -body {
    synthetic [file join $cases osc_measure.txt] 4e9 0.01 0.007 0.004
    dict get [osc::measure [file join $cases osc_measure.txt]] oscillates
} -result 0

test measure-no-kick "a run whose kick never reached the tank fails" -body {
    synthetic [file join $cases osc_measure.txt] 4e9 0.001 0.0007 0.0004
    osc::measure [file join $cases osc_measure.txt]
} -returnCodes error -match glob -result "*no start-up kick*"

test measure-growing "a growing swing is flagged as not settled" -body {
    synthetic [file join $cases osc_measure.txt] 4e9 1.0 0.667 0.4 0.8 0.5
    dict get [osc::measure [file join $cases osc_measure.txt]] settled
} -result 0

test measure-missing "a missing waveform file fails" -body {
    osc::measure [file join $cases osc_absent.txt]
} -returnCodes error -match glob -result "*no file*"

test measure-garbled "a file without the tank columns fails" -body {
    write_file [file join $cases osc_garbled.txt] "time v(out)\n0 0\n4e-9 1\n"
    osc::measure [file join $cases osc_garbled.txt]
} -returnCodes error -match glob -result "*not known*"

# Loop-gain modes

# Write a loop gain with zero phase at 2 and 4 GHz
proc loop_file {path} {
    set text "frequency loop_re loop_im\n"
    foreach {f re im} {
        1.0e9 0.05 0.10
        1.9e9 0.30 0.02
        2.1e9 0.30 -0.02
        3.0e9 0.50 0.50
        3.9e9 1.50 0.10
        4.1e9 1.40 -0.10
        6.0e9 0.10 -0.50
        8.0e9 -0.20 0.10
        9.0e9 -0.10 -0.10
    } {
        append text "$f $re $im\n"
    }
    write_file $path $text
}

test modes-crossings "only falling zero-phase crossings with positive real part count" -body {
    loop_file [file join $cases osc_loop.txt]
    set modes {}
    foreach mode [osc::modes [file join $cases osc_loop.txt]] {
        lappend modes [format %.2f [expr {[lindex $mode 0] / 1e9}]] [format %.3f [lindex $mode 1]]
    }
    set modes
} -result {2.00 0.300 4.00 1.450}

test modes-garbled "a loop file without loop columns fails" -body {
    write_file [file join $cases osc_loop_garbled.txt] "frequency gain\n1e9 1\n2e9 2\n"
    osc::modes [file join $cases osc_loop_garbled.txt]
} -returnCodes error -match glob -result "*not known*"

# Amplitude drift over the last two nanoseconds

# Write a 4 GHz tank whose amplitude steps from a to b 1 ns before its end
proc stepped {path a b {length 3.5e-9}} {
    set names {time v(tank_p) v(tank_n) v(drv_p) v(drv_n) v(xcore.gate_p) v(xcore.gate_n) v(tail) i(vsense_tail) v(vdd_osc) v(vctrl) v(xcore.vara_p) v(xcore.vara_n) v(xcore.varb_p) v(xcore.varb_n)}
    foreach node [lrange $osc::junction_nodes 3 end] {
        lappend names v($node)
    }
    set text "[join $names]\n"
    set pi [expr {acos(-1)}]
    set last [expr {round($length / 1e-12)}]
    for {set i 0} {$i <= $last} {incr i} {
        set t [expr {$i * 1e-12}]
        set amplitude [expr {$t < $length - 1e-9 ? $a : $b}]
        set s [expr {sin(2 * $pi * 4e9 * $t)}]
        set row [list $t [expr {0.5 * $amplitude * $s}] [expr {-0.5 * $amplitude * $s}] \
            [expr {1.2 + 0.3 * $amplitude * $s}] [expr {1.2 - 0.3 * $amplitude * $s}] \
            [expr {0.9 - 0.2 * $amplitude * $s}] [expr {0.9 + 0.2 * $amplitude * $s}] \
            0.3 0.011 1.2 0.9 1.2 1.2 0.8 0.8]
        foreach node [lrange $osc::junction_nodes 3 end] {
            lappend row 0.8
        }
        append text "[join $row]\n"
    }
    write_file $path $text
}

test drift-rising "a swing that grows by 1% in the last nanosecond drifts by +0.99%" -body {
    stepped [file join $cases osc_drift.txt] 2.0 2.02
    format %.2f [dict get [osc::measure [file join $cases osc_drift.txt]] tank_drift_pct]
} -result 0.99

test drift-falling "a swing that shrinks by 2% drifts by -2.04%" -body {
    stepped [file join $cases osc_drift.txt] 2.0 1.96
    format %.2f [dict get [osc::measure [file join $cases osc_drift.txt]] tank_drift_pct]
} -result -2.04

test drift-steady "a steady swing does not drift" -body {
    stepped [file join $cases osc_drift.txt] 2.0 2.0
    format %.3f [dict get [osc::measure [file join $cases osc_drift.txt]] tank_drift_pct]
} -result 0.000

# Steady-state runs, with the simulator replaced by written waveforms

proc steady_netlist {path} {
    write_file $path {* test core
.subckt osc_core tank_p tank_n drv_p drv_n vctrl c3 c2 c1 c0 f2 f1 f0 tail vgate vdd_osc vss
xpair drv_p gate_p tail tail sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends osc_core
}
}

# Stand in for ngspice: the first try of a deck drifts by 2%, later tries hold
proc steady_runs {drifting_tries} {
    proc ::osc::run_decks {decks} [string map [list TRIES $drifting_tries] {
        foreach deck $decks {
            regexp {_(\d+)\.sp$} $deck -> try
            set root [file rootname $deck]
            set length [expr {$try == 1 ? 3.5e-9 : 7e-9}]
            stepped ${root}_0.txt 2.0 [expr {$try <= TRIES ? 1.96 : 2.0}] $length
            set text "time v(drv_p) v(xcore.gate_p) v(tail)\n"
            for {set i 0} {$i <= 70} {incr i} {
                set t [expr {$i * $length / 70}]
                append text "$t [expr {1.2 + 0.7 * sin($i)}] 0.9 0.3\n"
            }
            write_file ${root}_0_nets.txt $text
        }
    }]
}

test steady-retry "a point that still drifts runs again for twice as long" -body {
    steady_netlist [file join $cases osc_steady.spice]
    steady_runs 1
    set osc::steady_stop 3.5e-9
    set result [lindex [osc::run_steady [file join $cases osc_steady] [file join $cases osc_steady.spice] \
        [file join $cases osc_steady.spice] [list [dict create coarse 8 fine 4 tail 40 vctrl 0.9]]] 0]
    list [format %.1f [expr {[dict get $result stop_s] * 1e9}]] [format %.2f [dict get $result tank_drift_pct]] \
        [dict get $result stress_worst] [dict get $result stress_devices]
} -result {7.0 0.00 xcore.xpair 1}

test steady-gives-up "a point that drifts on every try fails" -body {
    steady_netlist [file join $cases osc_steady.spice]
    steady_runs 2
    set osc::steady_stop 3.5e-9
    osc::run_steady [file join $cases osc_steady] [file join $cases osc_steady.spice] \
        [file join $cases osc_steady.spice] [list [dict create coarse 8 fine 4 tail 40 vctrl 0.9]]
} -returnCodes error -match glob -result "*still drift by -2.04%*"

# Stress of the devices on the drains

# Write a netlist with blocks on the drains, through a MIM, and off them
proc stress_netlist {path} {
    write_file $path {* test blocks
.subckt pair d g s vss
xa d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xr d g vss sky130_fd_pr__res_high_po_0p35 l=2
.ends pair
.subckt stage in out vdd vss
xinner in mid vss vss pair
xp out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29
.ends stage
}
}

proc stress_deck {netlist} {
    return "title line
.include $netlist
xcore drv_p bias tail 0 pair
xcouple drv_n coupled sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdivider coupled out vdd 0 stage
xfar far out2 vdd 0 stage
cload drv_p 0 10f
xvar drv_n vctrl 0 sky130_fd_pr__cap_var_lvt w=8 l=0.25
.control
xignored drv_p x y 0 pair
.endc
.end
"
}

test drain-devices "blocks on the drains, behind a MIM, and kit devices at the top count" -body {
    stress_netlist [file join $cases osc_stress.spice]
    set devices [osc::drain_devices [stress_deck [file join $cases osc_stress.spice]]]
    lsort -index 0 $devices
} -result {{xcore.xa {drv_p bias tail 0}} {xdivider.xinner.xa {coupled xdivider.mid 0 0}} {xdivider.xp {out xdivider.mid vdd vdd}} {xvar {drv_n vctrl 0}}}

test drain-devices-none "a deck with nothing on the drains fails" -body {
    stress_netlist [file join $cases osc_stress.spice]
    osc::drain_devices "title\n.include [file join $cases osc_stress.spice]\nxfar far out vdd 0 stage\n.end\n"
} -returnCodes error -match glob -result "*no thin-oxide device*"

test drain-devices-ports "an instance with the wrong number of nets fails" -body {
    stress_netlist [file join $cases osc_stress.spice]
    osc::drain_devices "title\n.include [file join $cases osc_stress.spice]\nxcore drv_p bias 0 pair\n.end\n"
} -returnCodes error -match glob -result "*3 nets to the 4 ports*"

# Write node voltages of three devices, one of them grounded
proc stress_waves {path} {
    set text "time v(a) v(b) v(c) v(d)\n"
    foreach {t a b c d} {
        0e-9 1.0 0.0 0.5 0.2
        1e-9 1.9 0.1 0.5 0.3
        2e-9 0.2 1.6 0.5 0.9
        3e-9 1.0 0.0 2.5 0.2
    } {
        append text "$t $a $b $c $d\n"
    }
    write_file $path $text
}

test stress-worst-first "terminal stress is the largest spread of a device's nets, worst first" -body {
    stress_waves [file join $cases osc_stress.txt]
    set devices {{first {a b}} {second {c d}} {third {d 0}}}
    lmap row [osc::device_stress [file join $cases osc_stress.txt] $devices 0 2.5e-9] {
        list [lindex $row 0] [format %.2f [lindex $row 1]]
    }
} -result {{first 1.80} {third 0.90} {second 0.40}}

test stress-order "the worst device comes first whatever the listing order" -body {
    stress_waves [file join $cases osc_stress.txt]
    set devices {{third {d 0}} {second {c d}} {first {a b}}}
    lmap row [osc::device_stress [file join $cases osc_stress.txt] $devices 0 2.5e-9] {lindex $row 0}
} -result {first third second}

test stress-window "samples outside the window do not count" -body {
    stress_waves [file join $cases osc_stress.txt]
    format %.2f [lindex [osc::device_stress [file join $cases osc_stress.txt] {{second {c d}}} 0 3e-9] 0 1]
} -result 2.30

test stress-missing-net "a device whose net was not saved fails" -body {
    stress_waves [file join $cases osc_stress.txt]
    osc::device_stress [file join $cases osc_stress.txt] {{lost {a e}}} 0 3e-9
} -returnCodes error -match glob -result "*no v(e)*"

# Starting guesses from an operating point

test nodesets-read "node voltages become .nodeset lines, the tank and branches left out" -body {
    write_file [file join $cases osc_nodes.txt] "tank_p = 0.0\nvdd_osc = 1.2\nxcore.gate_p = 8.0e-01\nvvdd#branch = -1e-2\n"
    lrange [split [string trim [osc::nodeset_lines [file join $cases osc_nodes.txt]]] \n] 1 end
} -result {{.nodeset v(vdd_osc)=1.2} {.nodeset v(xcore.gate_p)=8.0e-01}}

test nodesets-garbled "an unreadable listing fails" -body {
    write_file [file join $cases osc_nodes.txt] "vdd_osc = high\n"
    osc::nodeset_lines [file join $cases osc_nodes.txt]
} -returnCodes error -match glob -result "*unreadable*"

test nodesets-missing "a missing listing fails" -body {
    osc::nodeset_lines [file join $cases osc_absent_nodes.txt]
} -returnCodes error -match glob -result "*no file*"

test nodesets-outside "nodesets under one instance are dropped" -body {
    osc::nodesets_outside ".nodeset v(xcore.gate_p)=0.8\n.nodeset v(vdd_osc)=1.2\n" xcore
} -result ".nodeset v(vdd_osc)=1.2\n"

# Remove the inputs written above
foreach name {osc_measure.txt osc_garbled.txt osc_loop.txt osc_loop_garbled.txt osc_drift.txt osc_stress.spice osc_stress.txt osc_nodes.txt osc_steady.spice osc_steady} {
    file delete -force [file join $cases $name]
}

# Amplitude SAR, with a stand-in detector that trips from a known code up

# Answer for each code whether it trips, and keep every call
proc stand_in {trip codes} {
    lappend ::asked $codes
    lmap code $codes {expr {$code >= $trip}}
}

proc search {trip {depth 2}} {
    set ::asked {}
    osc::sar [list stand_in $trip] $depth
}

test sar-middle "a detector that trips from code 45 leaves code 44" -body {
    set result [search 45]
    list [dict get $result code] [dict get $result cal_fail]
} -result {44 0}

test sar-low "a detector that trips from code 30 leaves code 29" -body {
    set result [search 30]
    list [dict get $result code] [dict get $result cal_fail]
} -result {29 0}

test sar-trials "one bit at a time the trials are those of amp_cal" -body {
    dict get [search 45 1] trials
} -result {{32 0} {48 1} {40 0} {44 0} {46 1} {45 1}}

test sar-lookahead "looking two bits ahead gives the same code in half the calls" -body {
    set one [search 37 1]
    set calls_one [llength $::asked]
    set two [search 37 2]
    list [dict get $one code] [dict get $two code] $calls_one [llength $::asked] [dict get $one trials] [dict get $two trials]
} -result {36 36 6 3 {{32 0} {48 1} {40 1} {36 0} {38 1} {37 1}} {{32 0} {48 1} {40 1} {36 0} {38 1} {37 1}}}

test sar-minimum "codes under the minimum are kept untried" -body {
    set result [search 27 1]
    list [dict get $result code] [dict get $result trials] [lsort -integer -unique [concat {*}$::asked]]
} -result {26 {{32 1} {24 0} {28 1} {26 0} {27 1}} {24 26 27 28 32}}

test sar-never-trips "a detector that never trips ends at the top code and falls back" -body {
    set result [search 64]
    list [dict get $result result] [dict get $result code] [dict get $result cal_fail]
} -result {63 40 1}

test sar-always-trips "a detector that always trips ends under the minimum and falls back" -body {
    set result [search 0]
    list [dict get $result result] [dict get $result code] [dict get $result cal_fail]
} -result {23 40 1}

test sar-lowest "a detector that trips from code 25 leaves the minimum code" -body {
    set result [search 25 3]
    list [dict get $result code] [dict get $result cal_fail]
} -result {24 0}

test sar-short-answer "an answer list of the wrong length fails" -body {
    osc::sar {apply {{codes} {return 0}}} 2
} -returnCodes error -match glob -result "*1 answers for the 3 codes*"

test sar-garbled-answer "an answer that is not 0 or 1 fails" -body {
    osc::sar {apply {{codes} {lmap code $codes {expr {"high"}}}}} 1
} -returnCodes error -match glob -result "*is 'high', not 0 or 1*"

test kick-scales "the kick follows the code up to the top code's" -body {
    list [osc::kick_for 40] [osc::kick_for 63]
} -result {0.1 0.13}

test supply-read "the corner supply comes from the header" -body {
    bench::supply [write_file [file join $cases header_vdd.spice] "* ss\n.param vdd = 1.71\n"]
} -result 1.71

test supply-missing "a header without vdd fails" -body {
    bench::supply [write_file [file join $cases header_none.spice] "* ss\n.param temp=125\n"]
} -returnCodes error -match glob -result "*no .param vdd*"

# Decks placed from benches/

test place-deck-params "parameters are set and the corner's files replace the include names" -body {
    set placed [bench::place_deck [file join $cases bench_deck.sp] [file join $cases bench_placed.sp] \
        [dict create header.spice /corner/header.spice netlist.spice [file join $cases bench_netlist.spice]] \
        [dict create v_out 0.35 load 6m]]
    set handle [open $placed r]
    set lines [split [read $handle] \n]
    close $handle
    list [lindex $lines 1] [string match */benches/pump_blocks.sp [lindex $lines 3]] [lindex $lines 4] [lindex $lines 8]
} -setup {
    write_file [file join $cases bench_netlist.spice] "* netlist\n"
    write_file [file join $cases bench_deck.sp] "title\n.include netlist.spice\n.include stdcells.spice\n.include pump_blocks.sp\n.param v_out=0.9 load=1m vdd_clk=1.6\n.control\nop\nwrdata bench_deck.txt v(a)\nwrdata other.txt v(b)\n.endc\n"
} -result [list ".include [file join $cases bench_netlist.spice]" 1 ".param v_out=0.35 load=6m vdd_clk=1.6" "wrdata [file join $cases other.txt] v(b)"]

test place-deck-data-name "data named after the template is named after the placed deck" -body {
    bench::place_deck [file join $cases bench_deck.sp] [file join $cases bench_copy.sp] \
        [dict create netlist.spice [file join $cases bench_netlist.spice]]
    set handle [open [file join $cases bench_copy.sp] r]
    set text [read $handle]
    close $handle
    regexp -line {^wrdata \S+} $text line
    set line
} -result "wrdata [file join $cases bench_copy.txt]"

test place-deck-state-files "wrnodev files go beside the placed deck, and a name the control block builds stays" -body {
    write_file [file join $cases bench_state.sp] "title\n.control\nwrnodev bench_state.ic\nwrnodev warm.ic\nwrnodev {\$file}.ic\n.endc\n"
    bench::place_deck [file join $cases bench_state.sp] [file join $cases bench_state_copy.sp] {}
    set handle [open [file join $cases bench_state_copy.sp] r]
    set lines [lrange [split [read $handle] \n] 2 4]
    close $handle
    set lines
} -result [list "wrnodev [file join $cases bench_state_copy.ic]" "wrnodev [file join $cases warm.ic]" {wrnodev {$file}.ic}]

test place-deck-literal "a literal parameter is written in place of its bare braces only" -body {
    write_file [file join $cases bench_literal.sp] "title\n.param phi0=0 t=1n\nv1 a 0 {phi0}\nv2 b 0 {phi0 + 1}\nv3 c 0 {t}\n.control\ntran 1p {phi0}\n.endc\n"
    bench::place_deck [file join $cases bench_literal.sp] [file join $cases bench_placed.sp] {} \
        [dict create phi0 -1.5707963267948966 t 2e-9] phi0
    set handle [open [file join $cases bench_placed.sp] r]
    set lines [lrange [split [read $handle] \n] 1 6]
    close $handle
    set lines
} -result {{.param phi0=-1.5707963267948966 t=2e-9} {v1 a 0 -1.5707963267948966} {v2 b 0 {phi0 + 1}} {v3 c 0 {t}} .control {tran 1p -1.5707963267948966}}

test place-deck-literal-unknown "a literal that is not among the parameters fails" -body {
    bench::place_deck [file join $cases bench_literal.sp] [file join $cases bench_placed.sp] {} \
        [dict create t 2e-9] phi0
} -returnCodes error -match glob -result "*literal phi0 is not among the parameters*"

test place-deck-unknown-param "a parameter that the deck does not have fails" -body {
    bench::place_deck [file join $cases bench_deck.sp] [file join $cases bench_placed.sp] \
        [dict create netlist.spice [file join $cases bench_netlist.spice]] [dict create v_outt 0.35]
} -returnCodes error -match glob -result "*has no .param v_outt*"

test place-deck-missing-include "an include that does not exist fails" -body {
    bench::place_deck [file join $cases bench_deck.sp] [file join $cases bench_placed.sp] \
        [dict create netlist.spice [file join $cases bench_absent.spice]]
} -returnCodes error -match glob -result "*bench_absent.spice, which does not exist*"

test place-deck-missing-deck "a deck that does not exist fails" -body {
    bench::place_deck [file join $cases bench_absent.sp] [file join $cases bench_placed.sp] {}
} -returnCodes error -match glob -result "*no deck*"

test wait-all "every run is waited for before the failures of a batch are raised" -setup {
    rename ::wave::finish ::wave::real_finish
    proc ::wave::finish {job} {
        lappend ::finished $job
        if {[string match *bad* $job]} {
            error "$job failed"
        }
    }
} -body {
    set ::finished {}
    set bench::jobs {first bad_second third}
    list [catch {bench::wait {first bad_second third}} message] $message $::finished $bench::jobs
} -cleanup {
    rename ::wave::finish {}
    rename ::wave::real_finish ::wave::finish
} -result {1 {bad_second failed} {first bad_second third} {}}

test spice-list "words are quoted for a set command, and a word with a space fails" -body {
    list [bench::spice_list {v(a) 1e-9}] [catch {bench::spice_list {{two words}}}]
} -result {{( "v(a)" "1e-9" )} 1}

test code-line "a digital input is driven through a kit buffer" -body {
    bench::code_line hold 0
} -result "vset_hold set_hold 0 0\nxset_hold set_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2"

# Oscillator decks

test point-lines "codes become buffer levels, most significant bit first, one list a control" -body {
    set lines [split [string trim [osc::point_lines [list \
        [dict create coarse 8 fine 1 tail 40 vctrl 0.9] [dict create coarse 1 fine 4 tail 5 vctrl 0.35]]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 3] [lindex $lines 4] [lindex $lines 6] \
        [lindex $lines 7] [lindex $lines 12] [lindex $lines 13] [lindex $lines 14]
} -result {15 {set level_c3 = ( "1.8" "0.0" )} {set level_c0 = ( "0.0" "1.8" )} {set level_f2 = ( "0.0" "1.8" )} {set level_f0 = ( "1.8" "0.0" )} {set level_b5 = ( "1.8" "0.0" )} {set level_b0 = ( "0.0" "1.8" )} {set level_ldo_en = ( "1.8" "1.8" )} {set vctrl = ( "0.9" "0.35" )}}

test deck-points "each point gets its step, stop time and files, and the kick follows the node sets" -body {
    set netlist [write_file [file join $cases osc_deck.spice] "* netlist\n"]
    set osc::nodesets ".nodeset v(vdd_osc)=1.2\n"
    set files [osc::deck [file join $cases osc_deck.sp] $netlist $netlist \
        [list [dict create coarse 8 fine 4 tail 40 vctrl 0.9] [dict create coarse 8 fine 4 tail 63 vctrl 0.9 settle 18.8e-9 step 8e-12]] \
        0.13 {amp_hi} {vth_p @m.xcore.xpair_p.msky130_fd_pr__nfet_01v8[vth]}]
    set osc::nodesets ""
    set handle [open [file join $cases osc_deck_points.spice] r]
    set points [read $handle]
    close $handle
    set handle [open [file join $cases osc_deck_start.spice] r]
    set start [read $handle]
    close $handle
    regexp -line {^set stops = .*$} $points stops
    regexp -line {^set steps = .*$} $points steps
    regexp -line {^set probe_columns = .*$} $points probes
    list [lmap file $files {file tail $file}] $stops $steps $probes $start
} -result {{osc_deck_0.txt osc_deck_1.txt} {set stops = ( "1.7e-9" "2e-8" )} {set steps = ( "5e-12" "8e-12" )} {set probe_columns = ( "vth_p" )} {.nodeset v(vdd_osc)=1.2
.ic v(tank_p)=0.13 v(tank_n)=-0.13
}}

proc core_netlist {path {pairs {p n}}} {
    set text "* cells\n.subckt bias a b\nr1 a b 1k\n.ends bias\n"
    append text ".subckt osc_core tank_p tank_n drv_p drv_n vctrl vss\n"
    foreach side $pairs {
        append text "xpair_$side drv_$side gate_$side tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
    }
    append text "xtb_$side tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends osc_core\n"
    append text ".subckt outbuf a b\nr1 a b 1k\n.ends outbuf\n"
    return [write_file $path $text]
}

test open-gates "each pair gate moves behind its own injection sources, and the rest of the netlist stays" -body {
    set opened [osc::open_gates [core_netlist [file join $cases osc_core_cells.spice]] [file join $cases osc_core_open.spice]]
    set handle [open $opened r]
    set text [read $handle]
    close $handle
    lrange [split $text \n] 4 end
} -result {{.subckt osc_core tank_p tank_n drv_p drv_n vctrl vss} {xpair_p drv_p gp_open tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15} {xpair_n drv_n gn_open tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15} {xtb_n tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4} {vinj_p gp_open gate_p dc 0 ac 0} {iinj_p 0 gp_open dc 0 ac 0} {vinj_n gn_open gate_n dc 0 ac 0} {iinj_n 0 gn_open dc 0 ac 0} {.ends osc_core} {.subckt outbuf a b} {r1 a b 1k} {.ends outbuf} {}}

test open-gates-one-pair "a core with one pair device fails" -body {
    osc::open_gates [core_netlist [file join $cases osc_core_cells.spice] p] [file join $cases osc_core_open.spice]
} -returnCodes error -match glob -result "*found 1 of the two pair devices*"

test open-gates-later-pair "a pair device of a later subcircuit is left alone" -body {
    set path [core_netlist [file join $cases osc_core_cells.spice] p]
    set handle [open $path a]
    puts $handle ".subckt other d vss\nxpair_n d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends other"
    close $handle
    osc::open_gates $path [file join $cases osc_core_open.spice]
} -returnCodes error -match glob -result "*found 1 of the two pair devices*"

test open-gates-no-core "a netlist without osc_core fails" -body {
    osc::open_gates [write_file [file join $cases osc_core_cells.spice] "* cells\n.subckt bias a b\n.ends\n"] \
        [file join $cases osc_core_open.spice]
} -returnCodes error -match glob -result "*no osc_core*"

foreach name {bench_deck.sp bench_literal.sp bench_placed.sp bench_copy.sp bench_state.sp bench_state_copy.sp bench_netlist.spice osc_deck.spice osc_deck.sp osc_deck_points.spice osc_deck_start.spice osc_core_cells.spice osc_core_open.spice} {
    file delete [file join $cases $name]
}

test block-stress-worst "each block keeps its worst device, whatever the order" -body {
    set rows {{xcore.xpair_p 1.70} {xdiv_first.xmn1 1.20} {xcore.xsw_c0 1.99} {xdiv_first.xmp1 1.50}}
    lassign [osc::block_stress $rows 1.98] forward over_forward
    lassign [osc::block_stress [lreverse $rows] 1.98] backward over_backward
    list [dict get $forward xcore] [dict get $forward xdiv_first] [dict get $backward xcore] \
        [dict get $backward xdiv_first] $over_forward $over_backward
} -result {{xcore.xsw_c0 1.99} {xdiv_first.xmp1 1.50} {xcore.xsw_c0 1.99} {xdiv_first.xmp1 1.50} 1 1}

test block-stress-limit "a device exactly at the limit is not over it" -body {
    lindex [osc::block_stress {{xcore.a 1.98} {xcore.b 2.10} {xpeakdet.c 2.00}} 1.98] 1
} -result 2

test block-stress-garbled "a row without a number fails" -body {
    osc::block_stress {{xcore.a high}} 1.98
} -returnCodes error -match glob -result "*no stress value*"

# Coarse band search, with a stand-in table of band frequencies

# Give the frequency of each code from a table and keep every call
proc band_table {table codes} {
    lappend ::asked $codes
    lmap code $codes {lindex $table $code}
}

# Bands that fall by 40 MHz a code from the given top
proc falling_bands {top} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {$top - 40e6 * $code}]
    }
    return $table
}

# The controller's binary search one code at a time, as the fit ran it before
proc binary_search {table target} {
    set coarse 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$coarse | (1 << $bit)}]
        if {[lindex $table $trial] > $target} {
            set coarse $trial
        }
    }
    if {$coarse < 15} {
        set next [expr {$coarse + 1}]
        if {abs([lindex $table $next] - $target) < abs([lindex $table $coarse] - $target)} {
            set coarse $next
        }
    }
    return $coarse
}

proc band_search {table {width 3}} {
    set ::asked {}
    osc::band_search [list band_table $table] 4.0e9 16 $width
}

puts "osc tests: coarse band search"

test band-search-middle "bands from 4.33 GHz leave code 8 at 4.01 GHz in two rounds" -body {
    set search [band_search [falling_bands 4.33e9]]
    list [dict get $search coarse] [dict get $search above] [dict get $search rounds] $::asked
} -result {8 8 {{4 8 12} {9 10 11}} {{4 8 12} {9 10 11}}}

test band-search-binary "every crossing gives the binary search's code in at most three rounds of three" -body {
    set differ {}
    set longest 0
    set widest 0
    for {set crossing -1} {$crossing <= 16} {incr crossing} {
        foreach offset {5e6 15e6 25e6 35e6} {
            set table [falling_bands [expr {4.0e9 + 40e6 * $crossing + $offset - 40e6}]]
            set search [band_search $table]
            if {[dict get $search coarse] != [binary_search $table 4.0e9]} {
                lappend differ [list $crossing $offset]
            }
            set longest [expr {max($longest, [llength [dict get $search rounds]])}]
            foreach round [dict get $search rounds] {
                set widest [expr {max($widest, [llength $round])}]
            }
        }
    }
    list $differ $longest $widest
} -result {{} 3 3}

test band-search-top "with every band above the target the search ends on code 15" -body {
    set search [band_search [falling_bands 4.9e9]]
    list [dict get $search coarse] [dict get $search rounds]
} -result {15 {{4 8 12} {13 14 15}}}

test band-search-bottom "with no band above the target code 0 is run in a third round and kept" -body {
    set search [band_search [falling_bands 3.95e9]]
    list [dict get $search coarse] [dict get $search above] [dict get $search rounds]
} -result {0 0 {{4 8 12} {1 2 3} 0}}

test band-search-nearer "the band above is taken when it lies nearer the target" -body {
    # code 5 runs at 4.03 GHz and code 6 at 3.99 GHz
    set search [band_search [falling_bands 4.23e9]]
    list [dict get $search above] [dict get $search coarse] [dict get $search rounds]
} -result {5 6 {{4 8 12} {5 6 7}}}

test band-search-farther "the band above is left when it lies farther from the target" -body {
    # code 5 runs at 4.01 GHz and code 6 at 3.97 GHz
    set search [band_search [falling_bands 4.21e9]]
    list [dict get $search above] [dict get $search coarse]
} -result {5 5}

test band-search-one-wide "one code a round asks for the binary search's trials" -body {
    set search [band_search [falling_bands 4.13e9] 1]
    list [dict get $search coarse] $::asked
} -result {3 {8 4 2 3}}

test band-search-rising "bands that rise with the code fail" -body {
    band_search [lreverse [falling_bands 4.33e9]]
} -returnCodes error -match glob -result "*do not fall with the code (4 at *"

test band-search-short "a measurement of the wrong length fails" -body {
    osc::band_search {apply {{codes} {list 4.1e9 3.9e9}}} 4.0e9
} -returnCodes error -match glob -result "*gave 2 frequencies for the codes 4 8 12*"

test band-search-garbled "a measurement that is not a frequency fails" -body {
    osc::band_search {apply {{codes} {list 4.1e9 fast 3.9e9}}} 4.0e9
} -returnCodes error -match glob -result "*coarse code 8 is 'fast'*"

test band-search-not-a-number "a frequency of NaN fails" -body {
    osc::band_search {apply {{codes} {list 4.1e9 NaN 3.9e9}}} 4.0e9
} -returnCodes error -match glob -result "*coarse code 8 is 'NaN'*"

# Points of the fit side by side, with the simulator replaced by written waveforms

# Stand in for ngspice: write a tank at the coarse code's frequency and
# fail the run of one folder
proc fit_runs {failing} {
    set ::finished {}
    rename ::wave::start ::wave::real_start
    rename ::wave::finish ::wave::real_finish
    proc ::wave::start {deck} {
        regexp {fit_c(\d+)_} $deck -> coarse
        synthetic [file rootname $deck]_0.txt [expr {4.33e9 - 40e6 * $coarse}] 1.0 0.667 0.4
        return $deck
    }
    proc ::wave::finish {job} [string map [list FAILING $failing] {
        lappend ::finished [file tail [file dirname $job]]
        if {[string match *FAILING* $job]} {
            error "wave::run: ngspice failed on $job"
        }
        return [file rootname $job].log
    }]
}

proc real_runs {} {
    rename ::wave::start {}
    rename ::wave::finish {}
    rename ::wave::real_start ::wave::start
    rename ::wave::real_finish ::wave::finish
}

test fit-points-order "each point runs in its own folder and returns its frequency in order" -setup {
    steady_netlist [file join $cases osc_fit.spice]
    fit_runs nothing
} -body {
    set netlist [file join $cases osc_fit.spice]
    set frequencies [osc::fit_points [file join $cases osc_fit] $netlist $netlist {{12 4 0.9} {4 4 0.9} {8 4 0.85}}]
    list [lmap frequency $frequencies {format %.2f [expr {$frequency / 1e9}]}] $::finished
} -cleanup {
    real_runs
} -result {{3.85 4.17 4.01} {fit_c12_f4_0.900 fit_c4_f4_0.900 fit_c8_f4_0.850}}

test fit-points-failure "a failed point fails the round by name once every run has ended" -setup {
    steady_netlist [file join $cases osc_fit.spice]
    fit_runs fit_c4_
} -body {
    set netlist [file join $cases osc_fit.spice]
    set status [catch {osc::fit_points [file join $cases osc_fit] $netlist $netlist {{4 4 0.9} {8 4 0.9} {12 4 0.9}}} message]
    list $status [string match "osc::fit: coarse 4, fine 4 at vctrl 0.900 V: wave::run: ngspice failed*" $message] $::finished
} -cleanup {
    real_runs
} -result {1 1 {fit_c4_f4_0.900 fit_c8_f4_0.900 fit_c12_f4_0.900}}

file delete -force [file join $cases osc_fit] [file join $cases osc_fit.spice]

# Kvco at the lock voltage

# Band of 4.0 GHz at 0.9 V with 120 MHz/V there and a curvature of 60 MHz/V^2
proc curved_band {v} {
    return [expr {4.0e9 + 120e6 * ($v - 0.9) + 60e6 * ($v - 0.9) * ($v - 0.9)}]
}

proc curved_pair {v_low v_high} {
    global pair_calls
    lappend pair_calls [format %.3f $v_low] [format %.3f $v_high]
    return [list [curved_band $v_low] [curved_band $v_high]]
}

puts "osc tests: Kvco at the lock voltage"

test lock-slope-known "two points 0.2 V apart give their slope and the crossing" -body {
    set fit [osc::lock_slope 0.8 3.98e9 1.0 4.02e9 3.99e9]
    list [format %.1f [expr {[dict get $fit kvco] / 1e6}]] [format %.3f [dict get $fit v_lock]]
} -result {200.0 0.850}

test lock-slope-order "points out of order fail rather than give a negative slope" -body {
    osc::lock_slope 1.0 4.02e9 0.8 3.98e9 4.0e9
} -returnCodes error -match glob -result "*not in rising order*"

test lock-slope-falling "a band that falls with vctrl fails" -body {
    osc::lock_slope 0.8 4.02e9 1.0 3.98e9 4.0e9
} -returnCodes error -match glob -result "*does not rise*"

test lock-slope-garbled "a missing frequency fails" -body {
    osc::lock_slope 0.8 {} 1.0 3.98e9 4.0e9
} -returnCodes error -match glob -result "*not a number*"

test lock-window-below "a lock below mid-range reads the slope there, not mid-range's 120 MHz/V" -body {
    set pair_calls {}
    # 3.9784 GHz lies at 0.7 V, where the slope is 96 MHz/V
    set fit [osc::lock_window curved_pair 0.70 3.9784e9]
    list [format %.2f [expr {[dict get $fit kvco] / 1e6}]] [format %.4f [dict get $fit v_lock]] $pair_calls
} -result {96.00 0.6984 {0.650 0.750}}

test lock-window-above "a lock above mid-range reads the larger slope there" -body {
    set pair_calls {}
    # 4.0264 GHz lies at 1.1 V, where the slope is 144 MHz/V
    set fit [osc::lock_window curved_pair 1.10 4.0264e9]
    list [format %.2f [expr {[dict get $fit kvco] / 1e6}]] [format %.4f [dict get $fit v_lock]] $pair_calls
} -result {144.00 1.0990 {1.050 1.150}}

test lock-window-moves "a first guess 0.1 V off moves the pair once" -body {
    set pair_calls {}
    set fit [osc::lock_window curved_pair 0.80 3.9784e9]
    list [format %.1f [expr {[dict get $fit kvco] / 1e6}]] [format %.3f [dict get $fit v_lock]] [dict get $fit pairs] $pair_calls
} -result {96.5 0.698 2 {0.750 0.850 0.654 0.754}}

test lock-window-gives-up "a lock voltage that keeps running away fails" -body {
    osc::lock_window {apply {{v_low v_high} {list 3.985e9 3.995e9}}} 0.9 4.0e9 0.05 2
} -returnCodes error -match glob -result "*after 2 pairs*"

test lock-window-garbled "a measurement that gives one frequency fails" -body {
    osc::lock_window {apply {{v_low v_high} {list 4.0e9}}} 0.9 4.0e9
} -returnCodes error -match glob -result "*not two frequencies*"

test fine-code-falling "a bank that lowers the frequency by 12 MHz a code moves 14 MHz high to code 5" -body {
    osc::fine_code 4.014e9 -12e6 4.0e9
} -result 5

test fine-code-rising "a bank that raises it by 8 MHz a code moves 17 MHz low to code 6" -body {
    osc::fine_code 3.983e9 8e6 4.0e9
} -result 6

test fine-code-stays "a default code within half a step keeps code 4" -body {
    list [osc::fine_code 4.005e9 -12e6 4.0e9] [osc::fine_code 3.995e9 -12e6 4.0e9]
} -result {4 4}

test fine-code-end "a target beyond the bank ends on the last code" -body {
    list [osc::fine_code 4.2e9 -12e6 4.0e9] [osc::fine_code 3.8e9 -12e6 4.0e9]
} -result {7 0}

test fine-code-flat "a bank that does not move the frequency fails" -body {
    osc::fine_code 4.0e9 0 4.0e9
} -returnCodes error -match glob -result "*does not move*"

test fine-code-garbled "a missing step fails" -body {
    osc::fine_code 4.0e9 {} 4.0e9
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
