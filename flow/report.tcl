# Controller sign-off report

set results $::env(FLOW_RESULTS)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load the flow's corners and the typical one
define_corners slow fast typical
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $libs/sky130_fd_sc_hd__tt_025C_1v80.lib

# Load the routed design with its extracted parasitics
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(FLOW_REPORT) w]

# Write the worst slack at each corner
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts $out "Corner: $corner"
    foreach check {max min} {
        set slack [sta::worst_slack_scene $scene $check]
        puts $out [format "worst slack %s %.4f" $check [expr {$slack * 1e9}]]
    }
    puts $out ""
}

# Write the power at the typical corner
puts $out "Corner: typical"
close $out
report_power -corner typical -digits 4 >> $::env(FLOW_REPORT)
set out [open $::env(FLOW_REPORT) a]
puts $out ""

# Check antennas on the final database
set antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]
puts $out "antenna net violations $antenna_nets"

# Write the die and standard-cell areas, fill cells left out
lassign [ord::get_die_area] x0 y0 x1 y1
puts $out [format "die %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
        set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
    }
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts $out [format "standard cells %.1f um2" [expr {$cell_area / $dbu / $dbu}]]
close $out
