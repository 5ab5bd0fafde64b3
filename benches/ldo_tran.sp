Benco ldo bench, power-up and soft start
* Power-up of ldo B and C on a 10 us supply ramp, then the soft start and release of ldo A through its
* enable, driven by a kit buffer, each regulator at its rated load

* Corner and netlist, whose paths the ldo bench puts in place
.include header.spice
.include netlist.spice
.options method=trap

* supply, rated loads, enable times and the run's end
.param vdd=1.8
.param r_a=70.59 r_b=133.3 r_c=508.3
.param t_enable=30e-6 t_enable_end=3.00001e-05 t_disable=55e-6 t_disable_end=5.50001e-05 t_stop=60e-6

* bias with its pump diode, and a probe source on its supply and its iref
xbias iref vref vmid vtail vbias 0 bias
vbsense vdd vbias 0
visense iref idiode 0
xdiode idiode idiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include stdcells.spice
vdd vdd 0 pwl 0 0 10u {vdd}
ven enin 0 pwl 0 0 {t_enable} 0 {t_enable_end} {vdd} {t_disable} {vdd} {t_disable_end} 0
xbuf enin 0 0 vdd vdd ena sky130_fd_sc_hd__buf_2
xa vdd oa vref ena 0 ldo ratio=1.5
ra oa 0 {r_a}
xb vdd ob vref vdd 0 ldo ratio=2.0
rb ob 0 {r_b}
xc vdd oc vref vdd 0 ldo ratio=1.90625
rc oc 0 {r_c}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {t_stop} 0 20n
let vin = v(vdd)
wrdata ldo_tran.txt vin v(vref) v(oa) v(ob) v(oc)
.endc
.end
