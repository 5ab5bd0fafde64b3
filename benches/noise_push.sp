Benco oscillator frequency under held supply offsets
.include "header.spice"
.include "netlist.spice"
.include "stdcells.spice"
.include "oscillator.inc"
.options method=trap reltol=1e-4

* codes and lock voltage
.param c3=0 c2=1 c1=1 c0=1 f2=1 f1=0 f0=0 b5=1 b4=0 b3=1 b2=0 b1=0 b0=0
.param vtune=0.778

* op-only sink, as in the kick deck
.param i_preload=5.8m

* one supply offset, held from the operating point on, and no steps
* The bank bias and the varactor wells follow vdd_osc with time constants of
* 3 to 5 ns, so a step read within a few nanoseconds misses most of their
* effect. An offset that is already in the operating point has settled.
.param dc_osc=0 dc_div=0 dc_clk=0 dc_gate=0
.param dv_osc=0 dv_div=0 dv_clk=0 t_ramp=300p t_osc=1 t_div=1 t_clk=1

* start the tank near its full amplitude
.ic v(tank_p)=0.08 v(tank_n)=-0.08

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n vdd_osc
tran 2p 24n 0 2p
let vdiff = v(tank_p) - v(tank_n)
wrdata noise_push.txt vdiff v(vdd_osc)
.endc
.end
