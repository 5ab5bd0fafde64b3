Benco first divider from a small drain swing

* Corner and netlist, written beside this deck by benches/divider_speed.tcl
.include header.spice
.include netlist.spice

.param vdd=1.8
.param frequency=4.0e9
.param amplitude=0.3
.param tstep=5p
.param tstop=14n
.param supply_clk=1.6

* vdd_clk is a pin supply here, in place of ldo B, and the first divider
* runs from ldo C with the bias block, as in the top level
vvdd vdd 0 {vdd}
vvdd_clk vdd_clk 0 {supply_clk}
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xldoc vdd vdd_div_reg vref vdd 0 ldo ratio=1.90625
vsense_div vdd_div_reg vdd_div 0
.nodeset v(vdd_div_reg)=1.525 v(vref)=0.8

* Drain stand-in, 1.2 V with a sine behind 100 ohm
vdrain source 0 sin(1.2 {amplitude} {frequency})
rdrain source drv_p 100

* First divider and its next stages
xfirst drv_p q1 qb1 vdd_div 0 div2_drain
xsecond q1 q2 qb2 vdd_clk 0 div2
xcounter q2 fb vdd_clk 0 div8
cpfd fb 0 10f

.options method=trap
.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
let iin = (v(source) - v(drv_p)) / 100
let idd = i(vsense_div)
wrdata divider_speed.txt v(drv_p) v(q1) v(q2) v(fb) v(xcounter.qn3) v(xcounter.q0) v(xcounter.d2) v(xcounter.q2) v(vdd_div) iin idd
.endc
.end
