Benco regulator load regulation, every regulator swept from no load to full load

* Corner and netlist, written beside this deck by the osc bench
.include header.spice
.include netlist.spice

.param vdd=1.8
.param load_a=17m
.param load_b=12m
.param load_c=3m

* chip supply and bias, with the pump's input diode as the iref load
vvdd vdd 0 {vdd}
xbias iref vref vmid vtail vdd 0 bias
viref iref iref_diode 0
xiref iref_diode iref_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* regulators, A enabled
xldo_a vdd vdd_osc vref vdd 0 ldo ratio=1.5
xldo_b vdd vdd_clk vref vdd 0 ldo ratio=2.0
xldo_c vdd vdd_div vref vdd 0 ldo ratio=1.90625

* Draw the loads in proportion to one swept fraction, so that one sweep covers them all
vfraction fraction 0 0
vsense_a vdd_osc sink_a 0
vsense_b vdd_clk sink_b 0
vsense_c vdd_div sink_c 0
bload_a sink_a 0 i={load_a * v(fraction)}
bload_b sink_b 0 i={load_b * v(fraction)}
bload_c sink_c 0 i={load_c * v(fraction)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfraction 0 1 0.025
let load_a_ma = i(vsense_a) * 1000
let load_b_ma = i(vsense_b) * 1000
let load_c_ma = i(vsense_c) * 1000
let iref_ua = i(viref) * 1e6
wrdata ldo_load.txt load_a_ma load_b_ma load_c_ma v(vdd_osc) v(vdd_clk) v(vdd_div) v(vref) v(vmid) v(vtail) iref_ua
.endc
.end
