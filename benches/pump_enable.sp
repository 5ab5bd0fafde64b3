Benco pump enable step

.include header.spice
.include netlist.spice
.include ../cells/benco.spice
.include stdcells.spice
.options method=trap reltol=1e-4

* Enable from t_enable to t_on, and the run's end, set by the bench
.param v_lock=0.9 t_enable=20n t_on=20.1n t_stop=200n

.include pump_blocks.sp

* The detector sees no edge, so the pump's switches rest on the dump and only cp_en moves
vref_in ref 0 0
vfb_in fb 0 0
* the varactor network seen through its coupling capacitors
xvaractors vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
ven_in cp_en_in 0 pwl(0 0 {t_enable} 0 {t_on} {vdd})
xcp_en cp_en_in 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2

* Start at the lock voltage with the detector's flops reset
.ic v(vctrl)={v_lock} v(xpump.xlpf.mid)={v_lock} v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The bench writes t_stop into this line, because a .tran card run by run
* takes other time steps than the tran command
tran 50p {t_stop} 0 250p
wrdata pump_enable.txt v(vctrl) v(cp_en)
.endc
.end
