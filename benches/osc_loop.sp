Benco oscillator loop gain at the pair's gates by double injection

* The netlist is the corner's with the pair's gates of osc_core opened onto
* the injection sources vinj and iinj.
.include header.spice
.include netlist.spice
.include stdcells.spice
.options method=trap

.include osc_subsystem.sp

* Operating point of an earlier run, written by the bench
.include start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Codes, mode and output file, written by the bench
.include points.spice

set index = 1
.include osc_codes.sp
op

* Voltage injection, the n side at the mode's phase
alter @v.xcore.vinj_p[acmag] = 1
alter @v.xcore.vinj_n[acmag] = 1
alter @v.xcore.vinj_n[acphase] = $phase_n
ac dec 200 0.2e9 20e9
let tv = -v(xcore.gate_p)/v(xcore.gp_open)

* Current injection
alter @v.xcore.vinj_p[acmag] = 0
alter @v.xcore.vinj_n[acmag] = 0
alter @i.xcore.iinj_p[acmag] = 1
alter @i.xcore.iinj_n[acmag] = 1
alter @i.xcore.iinj_n[acphase] = $phase_n
ac dec 200 0.2e9 20e9
let iz = v.xcore.vinj_p#branch
let ti = iz/(1 - iz)

* Combine the two into the loop gain
let ret = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_re = -real(ret)
let loop_im = -imag(ret)
wrdata $loop_file loop_re loop_im
.endc
.end
