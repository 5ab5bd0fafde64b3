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
nosc vctrl fb phase 0 pump_osc
.model pump_osc phase_osc f0={f_target} kvco={kvco} vc0={v_lock} n={divide} fref={fref} vhigh={vdd_clk} cin={c_vctrl} phi0={phi0}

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
wrdata pump_loop.txt v(ref) v(fb) v(vctrl) v(phase)
.endc
.end
