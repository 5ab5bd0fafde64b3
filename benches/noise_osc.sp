Benco oscillator impulse sensitivity and supply pushing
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

* charge kicks, one node after another, every node's kicks alternating in sign
.param q_tank=15f q_drain=10f q_tail=50f
.param t_first=5n period_kick=3.094n width_kick=10p count_pair=4

* supply steps after the kicks
.param dv_osc=20m dv_div=100m dv_clk=50m t_ramp=300p
.param t_osc=31n t_div=33n t_clk=35n dc_osc=0 dc_div=0 dc_clk=0 dc_gate=0

* kicks, tank differential, then drain, then tail
* Triangles of width_kick carry q into the node. The pulse width is 1 fs
* rather than 0, because ngspice reads a zero width as the whole run. Each
* node's kicks alternate in sign so that any effect that does not follow the
* sign of the charge, such as the integrator's own error at a kick, can be
* told apart from the node's sensitivity.
ikick_tank_plus tank_n tank_p pulse(0 {2*q_tank/width_kick} {t_first} {width_kick/2} {width_kick/2} 1f {2*period_kick} {count_pair})
ikick_tank_minus tank_p tank_n pulse(0 {2*q_tank/width_kick} {t_first+period_kick} {width_kick/2} {width_kick/2} 1f {2*period_kick} {count_pair})
ikick_drain_plus 0 drv_p pulse(0 {2*q_drain/width_kick} {t_first+period_kick/3} {width_kick/2} {width_kick/2} 1f {2*period_kick} {count_pair})
ikick_drain_minus drv_p 0 pulse(0 {2*q_drain/width_kick} {t_first+4*period_kick/3} {width_kick/2} {width_kick/2} 1f {2*period_kick} {count_pair})
ikick_tail_plus 0 tail pulse(0 {2*q_tail/width_kick} {t_first+2*period_kick/3} {width_kick/2} {width_kick/2} 1f {2*period_kick} {count_pair})
ikick_tail_minus tail 0 pulse(0 {2*q_tail/width_kick} {t_first+5*period_kick/3} {width_kick/2} {width_kick/2} 1f {2*period_kick} {count_pair})

* start the tank near its full amplitude
* The op puts V/4.3 Ohm through the coil, and that current sets the first swing.
.ic v(tank_p)=0.08 v(tank_n)=-0.08

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n drv_p xcore.gate_p tail vdd_osc vsense_tail#branch
tran 2p 37n 0 2p
wrdata noise_osc.txt v(tank_p) v(tank_n) v(drv_p) v(xcore.gate_p) v(tail) v(vdd_osc) i(vsense_tail)
.endc
.end
