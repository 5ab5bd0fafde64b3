* Benco loop bench, pre-run warm-up on transistors
* The pre-run brings the oscillator and the regulators to steady state from a
* tank kick, with the pump steering into its dump (cp_en low), at the codes of
* the band search and the SAR. This first part warms up at 10 ps steps to
* 48 ns, where the reference has been low for 5 ns; the first 50 ns took 131 s
* at 10 ps against 226 s at 5 ps at ss. It writes its state and the inductor
* currents for the part that goes on at 5 ps (benches/loop_prerun.sp).

* Corner, netlist, top level and kit cells, whose paths the loop bench puts in place
.include header.spice
.include netlist.spice
.include ../cells/benco.spice
.include stdcells.spice

* reltol 1e-3: the pre-run only places the state that the ten-cycle runs
* start from (note "reltol of the ten-cycle runs").
* rshunt: on the drawn core ngspice stopped the pre-run at tt at its fourth
* reference edge with "timestep too small". A 1 TOhm shunt from every node to
* ground, a picoamp at a volt, carried the same deck through; it sits far
* below every current of the loop and only in the pre-run (note "Pre-run
* stopped at a reference edge").
* No device bypass: with it, this deck's operating point put the bias block
* in its zero-current state and ldo A and B near ground (note "Loop bench
* time").
.options method=trap reltol=1e-3 rshunt=1e12

* codes, 1 or 0, start voltage of the filter, and the warm-up's step and end, set by the loop bench
.param code_c0=0 code_c1=0 code_c2=0 code_c3=0 code_f0=0 code_f1=0 code_f2=0
.param code_b0=0 code_b1=0 code_b2=0 code_b3=0 code_b4=0 code_b5=0 code_cp_en=0
.param loop_v_start=0.9 loop_step=10e-12 loop_end=48e-9

vsupply vdd 0 {vdd}
vsupply_a vdd_a 0 {vdd}
vsupply_b vdd_b 0 {vdd}
* reference pulses of 1 ns on the pre-run's edges, written by the loop bench
.include reference.spice
.include loop_top.inc
.ic v(xtop.vctrl)={loop_v_start} v(xtop.xpump.xlpf.mid)={loop_v_start} v(xtop.tank_p)=0.1 v(xtop.tank_n)=-0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(l.xtop.xcoil.lhalf_p) i(l.xtop.xcoil.lhalf_n) i(l.xtop.xchoke.lhalf_p) i(l.xtop.xchoke.lhalf_n)
tran {loop_step} {loop_end} 0 {loop_step}
wrnodev warm.ic
wrdata warm.txt i(l.xtop.xcoil.lhalf_p) i(l.xtop.xcoil.lhalf_n) i(l.xtop.xchoke.lhalf_p) i(l.xtop.xchoke.lhalf_n)
.endc
.end
