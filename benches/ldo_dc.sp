Benco ldo bench, DC and dropout
* Every regulator at no load and at its rated load, swept from the corner supply down to 1.0 V

* Corner and netlist, whose paths the ldo bench puts in place
.include header.spice
.include netlist.spice
.options method=trap

* supply, and the rated loads as resistors: 17 mA at 1.20 V, 12 mA at 1.60 V and 3 mA at 1.525 V
.param vdd=1.8
.param r_a=70.59 r_b=133.3 r_c=508.3

* bias with its pump diode, and a probe source on its supply and its iref
xbias iref vref vmid vtail vbias 0 bias
vbsense vdd vbias 0
visense iref idiode 0
xdiode idiode idiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

vdd vdd 0 {vdd}
xa0 vdd oa0 vref vdd 0 ldo ratio=1.5
xa1 vdd oa1 vref vdd 0 ldo ratio=1.5
ra1 oa1 0 {r_a}
xb0 vdd ob0 vref vdd 0 ldo ratio=2.0
xb1 vdd ob1 vref vdd 0 ldo ratio=2.0
rb1 ob1 0 {r_b}
xc0 vdd oc0 vref vdd 0 ldo ratio=1.90625
xc1 vdd oc1 vref vdd 0 ldo ratio=1.90625
rc1 oc1 0 {r_c}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdd {vdd} 1.0 -0.002
let vin = v(vdd)
let vref = v(vref)
let vmid = v(vmid)
let vtail = v(vtail)
let iref = i(visense)
let ibias = i(vbsense)
wrdata ldo_dc.txt vin vref vmid vtail iref ibias v(oa0) v(oa1) v(ob0) v(ob1) v(oc0) v(oc1)
.endc
.end
