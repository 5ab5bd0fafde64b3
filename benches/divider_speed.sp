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

* vdd_clk is a pin supply here, in place of ldo B
vvdd vdd 0 {vdd}
vvdd_clk vdd_clk 0 {supply_clk}

* Drain stand-in, 1.2 V with a sine behind 100 ohm
vdrain source 0 sin(1.2 {amplitude} {frequency})
rdrain source drv_p 100

* First divider and its next stages
xfirst drv_p q1 qb1 vdd 0 div2_drain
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
let idd = -i(vvdd)
wrdata divider_speed.txt v(drv_p) v(q1) v(q2) v(fb) v(xcounter.qn3) v(xcounter.q0) v(xcounter.d2) v(xcounter.q2) iin idd
.endc
.end
