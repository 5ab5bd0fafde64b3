Benco tank noise with the pair off
.include "header.spice"
.include "netlist.spice"
.include "stdcells.spice"
.include "oscillator.inc"

* codes and lock voltage
.param c3=0 c2=1 c1=1 c0=1 f2=1 f1=0 f0=0 b5=1 b4=0 b3=1 b2=0 b1=0 b0=0
.param vtune=0.778

* no preload and no supply steps
.param i_preload=0 dv_osc=0 dv_div=0 dv_clk=0 t_ramp=300p t_osc=1 t_div=1 t_clk=1
.param dc_osc=0 dc_div=0 dc_clk=0 dc_gate=0

* hold the pair off through its gate bias
* Tail code 0 leaves the replica's source and the pair's tail without a DC
* path, and ngspice finds no operating point. The tail stays at the lock code
* and vgate is grounded instead, so the pair is off with its sources at
* ground. Above 1 GHz the 2 pF gate filter grounds vgate at lock as well.
vgate_off vgate 0 0

* short the tank and read the current through the short
* With the pair off the network is passive apart from the regulators, and
* the short-circuit current is its Norton noise as the tank sees it. The
* same short, given 1 V of AC after the noise run, gives the tank's
* admittance for its Q.
vshort tank_p tank_n dc 0 ac 0
htank tank_isc 0 vshort 1

* input source for .noise, which needs one with an AC value
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(tank_isc) vnoise_in dec 40 1e9 2e10
setplot noise1
wrdata tank_noise.txt onoise_spectrum

* differential admittance near the carrier, the current into tank_p per volt
alter vshort acmag=1
ac lin 81 3.6e9 4.4e9
let y_re = -real(i(vshort))
let y_im = -imag(i(vshort))
wrdata tank_admittance.txt y_re y_im
.endc
.end
