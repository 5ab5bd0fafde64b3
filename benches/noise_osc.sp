Benco oscillator kicks and pushing
.include "header.spice"
.include "netlist.spice"
.include "stdcells.spice"
.include "oscillator.inc"
.options method=trap reltol=1e-4

* codes and lock voltage
.param c3=0 c2=1 c1=1 c0=1 f2=1 f1=0 f0=0 b5=1 b4=0 b3=1 b2=0 b1=0 b0=0
.param vtune=0.778

* op-only sink that stands in for the oscillation's extra current
.param i_preload=5.8m

* one offset, held from the operating point on, and no supply steps
* The bank bias and the varactor wells follow vdd_osc with time constants of
* 3 to 5 ns, so a step read within a few nanoseconds misses most of their
* effect. An offset that is already in the operating point has settled.
.param dc_osc=0 dc_div=0 dc_clk=0 dc_gate=0 i_hold=0
.param dv_osc=0 dv_div=0 dv_clk=0 t_ramp=300p t_osc=1 t_div=1 t_clk=1

* stop time, shorter for the runs that give only a frequency
.param t_stop=16.3n
.csparam run_stop={t_stop}

* held current from the tail into the positive drain
ihold tail drv_p {i_hold}

* charge kicks, the tank, the pair, the tail and the pair again in every round
* Each kick is a Gaussian of sigma_kick, which sets no breakpoint, so the run
* without charges takes the same time steps up to the first kick and serves
* as the reference of the kicked run. The pair's kicks go from the tail into
* the drain, the path of its channel noise. Each node's kicks alternate in sign.
* Every brace below stands in parentheses, because ngspice pastes a brace's
* text into a B source's expression as it stands.
.param q_tank=0 q_pair=0 q_tail=0
.param t_first=4n slot=0.3n rounds=10 sigma_kick=4p
btank tank_n tank_p i=({q_tank/(2.5066283*sigma_kick)}) * exp(-0.5 * ((time - ({t_first}) - ({4*slot}) * floor((time - ({t_first})) / ({4*slot}) + 0.5)) / ({sigma_kick}))^2)
+ * (1 - 2 * (floor((time - ({t_first})) / ({4*slot}) + 0.5) - 2 * floor(floor((time - ({t_first})) / ({4*slot}) + 0.5) / 2)))
+ * u((time - ({t_first})) / ({4*slot}) + 0.5) * u(({rounds}) - 0.5 - (time - ({t_first})) / ({4*slot}))
bpair tail drv_p i=({q_pair/(2.5066283*sigma_kick)}) * exp(-0.5 * ((time - ({t_first+slot}) - ({2*slot}) * floor((time - ({t_first+slot})) / ({2*slot}) + 0.5)) / ({sigma_kick}))^2)
+ * (1 - 2 * (floor((time - ({t_first+slot})) / ({2*slot}) + 0.5) - 2 * floor(floor((time - ({t_first+slot})) / ({2*slot}) + 0.5) / 2)))
+ * u((time - ({t_first+slot})) / ({2*slot}) + 0.5) * u(({2*rounds}) - 0.5 - (time - ({t_first+slot})) / ({2*slot}))
btail 0 tail i=({q_tail/(2.5066283*sigma_kick)}) * exp(-0.5 * ((time - ({t_first+2*slot}) - ({4*slot}) * floor((time - ({t_first+2*slot})) / ({4*slot}) + 0.5)) / ({sigma_kick}))^2)
+ * (1 - 2 * (floor((time - ({t_first+2*slot})) / ({4*slot}) + 0.5) - 2 * floor(floor((time - ({t_first+2*slot})) / ({4*slot}) + 0.5) / 2)))
+ * u((time - ({t_first+2*slot})) / ({4*slot}) + 0.5) * u(({rounds}) - 0.5 - (time - ({t_first+2*slot})) / ({4*slot}))

* start the tank near its full amplitude
* The op puts V/4.3 Ohm through the coil, and that current sets the first swing.
.ic v(tank_p)=0.08 v(tank_n)=-0.08

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n drv_p xcore.gate_p tail vdd_osc vsense_tail#branch
tran 2p $&run_stop 0 2p
let vdiff = v(tank_p) - v(tank_n)
wrdata noise_osc.txt vdiff v(drv_p) v(xcore.gate_p) v(tail) v(vdd_osc) i(vsense_tail)
.endc
.end
