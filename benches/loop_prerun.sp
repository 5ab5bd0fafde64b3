* Benco loop bench, pre-run on transistors from the warm-up's state
* The pre-run goes on at 5 ps, the ten-cycle runs' step, from the state that
* benches/loop_warm.sp wrote: trapezoidal steps of 10 ps ran the tank 0.4%
* slow against 5 ps (note "Pre-run tank slower than the ten-cycle runs"). It
* writes a snapshot every 0.5 ns from loop_first, over a reference
* period on either side of the reference's shift, from which the loop bench
* picks a quiet one for the ten-cycle runs. Times count from the warm-up's end.

* Corner, netlist, top level and kit cells, whose paths the loop bench puts in place
.include header.spice
.include netlist.spice
.include ../cells/benco.spice
.include stdcells.spice

* the warm-up's options (benches/loop_warm.sp)
.options method=trap reltol=1e-3 rshunt=1e12

* codes, 1 or 0, the first pause and the run's end, set by the loop bench
.param code_c0=0 code_c1=0 code_c2=0 code_c3=0 code_f0=0 code_f1=0 code_f2=0
.param code_b0=0 code_b1=0 code_b2=0 code_b3=0 code_b4=0 code_b5=0 code_cp_en=0
.param loop_first=10e-9 loop_stop=33e-9

vsupply vdd 0 {vdd}
vsupply_a vdd_a 0 {vdd}
vsupply_b vdd_b 0 {vdd}
* reference pulses of 1 ns on the pre-run's edges, written by the loop bench
.include reference.spice
.include loop_top.inc
* the warm-up's node voltages, and sources that make up the inductor currents, written by the loop bench
.include start.spice

* The run pauses at each snapshot time, writes the state and goes on. The
* loop bench writes the snapshots' files and pause times into
* snapshots.spice as it computed them, because a time that the control block
* computes itself reaches the stop command rounded to a few digits, and the
* stop sets a breakpoint there.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(xtop.fb) v(xtop.xpump.xpfd.qup) v(xtop.xpump.xpfd.qdn) v(xtop.vctrl) v(xtop.vdd_clk) v(xtop.vdd_osc) v(xtop.tank_p) v(xtop.tank_n) i(l.xtop.xcoil.lhalf_p) i(l.xtop.xcoil.lhalf_n) i(l.xtop.xchoke.lhalf_p) i(l.xtop.xchoke.lhalf_n)
stop when time > {loop_first}
tran 5p {loop_stop} 0 5p
.include snapshots.spice
wrdata prerun.txt v(ref) v(xtop.fb) v(xtop.xpump.xpfd.qup) v(xtop.xpump.xpfd.qdn) v(xtop.vctrl) v(xtop.vdd_clk) v(xtop.vdd_osc) v(xtop.tank_p) v(xtop.tank_n) i(l.xtop.xcoil.lhalf_p) i(l.xtop.xcoil.lhalf_n) i(l.xtop.xchoke.lhalf_p) i(l.xtop.xchoke.lhalf_n)
.endc
.end
