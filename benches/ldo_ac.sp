Benco ldo bench, rejection and loop gain
* Rejection from vdd, then loop gain from a probe in vref, of every regulator at four loads:
* index 0 no load, 1 the rated load, 2 and 3 the light loads of 1 and 3 mA (0.3 and 1 mA for ldo C)

* Corner and netlist, whose paths the ldo bench puts in place
.include header.spice
.include netlist.spice
.options method=trap

* supply and load resistors
.param vdd=1.8
.param r_a1=70.59 r_a2=1200 r_a3=400
.param r_b1=133.3 r_b2=1600 r_b3=533.3
.param r_c1=508.3 r_c2=5083 r_c3=1525

* bias with its pump diode, and a probe source on its supply and its iref
xbias iref vref vmid vtail vbias 0 bias
vbsense vdd vbias 0
visense iref idiode 0
xdiode idiode idiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

vdd vdd 0 dc {vdd} ac 0
vprobe vref vrefl 0 ac 0
xa0 vdd oa0 vrefl vdd 0 ldo ratio=1.5
xa1 vdd oa1 vrefl vdd 0 ldo ratio=1.5
ra1 oa1 0 {r_a1}
xa2 vdd oa2 vrefl vdd 0 ldo ratio=1.5
ra2 oa2 0 {r_a2}
xa3 vdd oa3 vrefl vdd 0 ldo ratio=1.5
ra3 oa3 0 {r_a3}
xb0 vdd ob0 vrefl vdd 0 ldo ratio=2.0
xb1 vdd ob1 vrefl vdd 0 ldo ratio=2.0
rb1 ob1 0 {r_b1}
xb2 vdd ob2 vrefl vdd 0 ldo ratio=2.0
rb2 ob2 0 {r_b2}
xb3 vdd ob3 vrefl vdd 0 ldo ratio=2.0
rb3 ob3 0 {r_b3}
xc0 vdd oc0 vrefl vdd 0 ldo ratio=1.90625
xc1 vdd oc1 vrefl vdd 0 ldo ratio=1.90625
rc1 oc1 0 {r_c1}
xc2 vdd oc2 vrefl vdd 0 ldo ratio=1.90625
rc2 oc2 0 {r_c2}
xc3 vdd oc3 vrefl vdd 0 ldo ratio=1.90625
rc3 oc3 0 {r_c3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vdd ac=1
ac dec 40 1e3 1e9
let oa0_re = real(v(oa0))
let oa0_im = imag(v(oa0))
let oa1_re = real(v(oa1))
let oa1_im = imag(v(oa1))
let oa2_re = real(v(oa2))
let oa2_im = imag(v(oa2))
let oa3_re = real(v(oa3))
let oa3_im = imag(v(oa3))
let ob0_re = real(v(ob0))
let ob0_im = imag(v(ob0))
let ob1_re = real(v(ob1))
let ob1_im = imag(v(ob1))
let ob2_re = real(v(ob2))
let ob2_im = imag(v(ob2))
let ob3_re = real(v(ob3))
let ob3_im = imag(v(ob3))
let oc0_re = real(v(oc0))
let oc0_im = imag(v(oc0))
let oc1_re = real(v(oc1))
let oc1_im = imag(v(oc1))
let oc2_re = real(v(oc2))
let oc2_im = imag(v(oc2))
let oc3_re = real(v(oc3))
let oc3_im = imag(v(oc3))
wrdata ldo_ac_psrr.txt oa0_re oa0_im oa1_re oa1_im oa2_re oa2_im oa3_re oa3_im ob0_re ob0_im ob1_re ob1_im ob2_re ob2_im ob3_re ob3_im oc0_re oc0_im oc1_re oc1_im oc2_re oc2_im oc3_re oc3_im
alter vdd ac=0
alter vprobe ac=1
ac dec 40 1e3 1e9
let xa0_re = real(v(xa0.fb)/v(xa0.vrf))
let xa0_im = imag(v(xa0.fb)/v(xa0.vrf))
let xa1_re = real(v(xa1.fb)/v(xa1.vrf))
let xa1_im = imag(v(xa1.fb)/v(xa1.vrf))
let xa2_re = real(v(xa2.fb)/v(xa2.vrf))
let xa2_im = imag(v(xa2.fb)/v(xa2.vrf))
let xa3_re = real(v(xa3.fb)/v(xa3.vrf))
let xa3_im = imag(v(xa3.fb)/v(xa3.vrf))
let xb0_re = real(v(xb0.fb)/v(xb0.vrf))
let xb0_im = imag(v(xb0.fb)/v(xb0.vrf))
let xb1_re = real(v(xb1.fb)/v(xb1.vrf))
let xb1_im = imag(v(xb1.fb)/v(xb1.vrf))
let xb2_re = real(v(xb2.fb)/v(xb2.vrf))
let xb2_im = imag(v(xb2.fb)/v(xb2.vrf))
let xb3_re = real(v(xb3.fb)/v(xb3.vrf))
let xb3_im = imag(v(xb3.fb)/v(xb3.vrf))
let xc0_re = real(v(xc0.fb)/v(xc0.vrf))
let xc0_im = imag(v(xc0.fb)/v(xc0.vrf))
let xc1_re = real(v(xc1.fb)/v(xc1.vrf))
let xc1_im = imag(v(xc1.fb)/v(xc1.vrf))
let xc2_re = real(v(xc2.fb)/v(xc2.vrf))
let xc2_im = imag(v(xc2.fb)/v(xc2.vrf))
let xc3_re = real(v(xc3.fb)/v(xc3.vrf))
let xc3_im = imag(v(xc3.fb)/v(xc3.vrf))
wrdata ldo_ac_loop.txt xa0_re xa0_im xa1_re xa1_im xa2_re xa2_im xa3_re xa3_im xb0_re xb0_im xb1_re xb1_im xb2_re xb2_im xb3_re xb3_im xc0_re xc0_im xc1_re xc1_im xc2_re xc2_im xc3_re xc3_im
.endc
.end
