* Benco loop bench, ten-cycle run on transistors
* Every block on transistors, started from the pre-run's snapshot with the pump
* steering onto vctrl (cp_en high). The reference's first edge comes
* loop_t_first after the start: 200 ps before or after the next feedback edge,
* or on it for the run in lock, which is the baseline of the other two.

* Corner, netlist, top level and kit cells, whose paths the loop bench puts in place
.include header.spice
.include netlist.spice
.include ../cells/benco.spice
.include stdcells.spice

* reltol 1e-4, as the architecture asks of these decks; at 1e-3 two of the
* three runs stopped at ss (note "reltol of the ten-cycle runs").
* bypass: reuse a device's last evaluation where its terminal voltages moved
* by less than the Newton tolerances. It cut these runs by 19% at tt and moved
* the correction ratios by under 0.2%. It is safe here because the start
* state sets every node, so the operating point cannot leave the bias block
* in its zero-current state, as it did in the pre-run (note "Loop bench time").
.options method=trap reltol=1e-4 bypass=1

* codes, 1 or 0, and the reference's timing and the run's end, set by the loop bench
.param code_c0=0 code_c1=0 code_c2=0 code_c3=0 code_f0=0 code_f1=0 code_f2=0
.param code_b0=0 code_b1=0 code_b2=0 code_b3=0 code_b4=0 code_b5=0 code_cp_en=1
.param loop_t_first=2e-9 loop_t_high=3.9e-9 loop_t_ref=8e-9 loop_t_end=85e-9

vsupply vdd 0 {vdd}
vsupply_a vdd_a 0 {vdd}
vsupply_b vdd_b 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} {loop_t_first} 100p 100p {loop_t_high} {loop_t_ref})
.include loop_top.inc
* the snapshot's node voltages, and sources that make up the inductor currents, written by the loop bench
.include start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(xtop.fb) v(clk_p) v(clk_n) v(xtop.vctrl) v(xtop.vdd_clk) i(vsupply) i(vsupply_a) i(vsupply_b)
tran 5p {loop_t_end} 0 5p
wrdata loop_ten_cycle.txt v(ref) v(xtop.fb) v(clk_p) v(clk_n) v(xtop.vctrl) v(xtop.vdd_clk) i(vsupply) i(vsupply_a) i(vsupply_b)
.endc
.end
