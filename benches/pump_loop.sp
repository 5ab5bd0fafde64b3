Benco pump closed loop

.include header.spice
.include netlist.spice
.include ../cells/benco.spice
.include stdcells.spice
.options method=trap reltol=1e-4

* Reference timing, oscillator gain and lock voltage, set by the bench
.param t_ref=8n fref=125meg t_first=1.95n t_high=3.9n t_stop=406n phi0=0
.param f_target=4g kvco=120meg v_lock=0.9 divide=32 vdd_clk=1.6 c_vctrl=50f

.include pump_blocks.sp

* Reference through a 50 Ohm source, with 100 ps edges that start at t_first
vref_source ref_source 0 pulse(0 1.8 {t_first} 100p 100p {t_high} {t_ref})
rref_source ref_source ref 50

* Phase-domain oscillator and divider at the measured gain
nosc vctrl fb_count phase 0 pump_osc
.model pump_osc phase_osc f0={f_target} kvco={kvco} vc0={v_lock} n={divide} fref={fref} vhigh={vdd_clk} cin={c_vctrl} phi0={phi0}
* The model's edge carries no charge of its own, so the time step could jump
* across it and move fb by up to 35 ps from cycle to cycle. This capacitor
* makes the step control follow the edge, and adds 1 ps with the 50 Ohm.
cedge fb_count 0 20f

* div8's last flop inverter and output stage on vdd_clk, so that fb swings to vdd_clk as in the top level
xqn3_p qn3 fb_count vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn3_n qn3 fb_count 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_qn3 qn3 0 0.5f
xfb_out qn3 fb vdd_clk 0 div8_out

* fb's other load, the count-clock divider, and the wires of div8 and the top level
xdivfb fb cnt_clk cnt_clkb vdd_clk 0 div2_keeper
cwire_fb fb 0 13f
cwire_cnt cnt_clk 0 6f
cwire_cntb cnt_clkb 0 2f

* The rest of ldo B's load in lock, the buffer and the dividers, about 10 mA
rload_clk vdd_clk 0 160

* cp_en, and the controller's synchroniser on pe
ven_in cp_en_in 0 {vdd}
xcp_en cp_en_in 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
xpe_load pe 0 0 vdd vdd pe_sync sky130_fd_sc_hd__buf_2

* Start in lock, with the detector's flops reset
.ic v(vctrl)={v_lock} v(xpump.xlpf.mid)={v_lock} v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0

.control
set num_threads=1
pre_osdi ../build/osdi/phase_osc.osdi
set wr_singlescale
set wr_vecnames
* The bench writes t_stop into this line, because a .tran card run by run
* takes other time steps than the tran command
tran 50p {t_stop} 0 250p
wrdata pump_loop.txt v(ref) v(fb) v(vctrl) v(phase) v(vdd_clk) v(xpump.xlpf.mid)
.endc
.end
