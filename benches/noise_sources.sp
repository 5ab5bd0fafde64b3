Benco noise sources at lock
.include "header.spice"
.include "netlist.spice"

* lock voltage, pump levels, regulator load
.param vlock=0.778 vhigh=1.6 i_osc=10.6m i_clk=7.3m
.param vmid_hold=0.9

* tail code and the tail's mean voltage in oscillation
.param b5=1 b4=0 b3=1 b2=0 b1=0 b0=0 v_tail=0.3

* pair finger geometry, copied from osc_core by the script
.param pair_w=320 pair_l=0.15 pair_nf=64 pair_ad=46.4 pair_as=47.9 pair_pd=56 pair_ps=58

* pair bias, drain gate source, at each phase of the cycle
.param vd0=1.2 vg0=0.8 vs0=0.3
.param vd1=1.2 vg1=0.8 vs1=0.3
.param vd2=1.2 vg2=0.8 vs2=0.3
.param vd3=1.2 vg3=0.8 vs3=0.3
.param vd4=1.2 vg4=0.8 vs4=0.3
.param vd5=1.2 vg5=0.8 vs5=0.3
.param vd6=1.2 vg6=0.8 vs6=0.3
.param vd7=1.2 vg7=0.8 vs7=0.3
.param vd8=1.2 vg8=0.8 vs8=0.3
.param vd9=1.2 vg9=0.8 vs9=0.3
.param vd10=1.2 vg10=0.8 vs10=0.3
.param vd11=1.2 vg11=0.8 vs11=0.3
.param vd12=1.2 vg12=0.8 vs12=0.3
.param vd13=1.2 vg13=0.8 vs13=0.3
.param vd14=1.2 vg14=0.8 vs14=0.3
.param vd15=1.2 vg15=0.8 vs15=0.3

vvdd vdd 0 dc {vdd} ac 1
vhigh high 0 {vhigh}

* pump with both switches on, output held at the lock voltage
* The held output's current is read through a zero-volt source, and the
* current-controlled source turns it into a noiseless voltage of 1 V/A.
xbias_pump iref_pump vref_pump vmid_pump vtail_pump vdd 0 bias
xcp_on high 0 high 0 out_on iref_pump vdd vdd 0 cp
vsense_pump out_on out_hold 0
vhold_pump out_hold 0 dc {vlock} ac 1
hpump pump_isc 0 vsense_pump 1

* pump with UP alone, for Icp
xbias_up iref_up vref_up vmid_up vtail_up vdd 0 bias
xcp_up high 0 0 high out_up iref_up vdd vdd 0 cp
vhold_up out_up 0 {vlock}

* filter with the hold switch open, vctrl left open
* A noiseless teraohm gives vctrl its DC level.
xlpf vctrl vmid_lpf 0 vdd 0 lpf
vmid_lpf vmid_lpf 0 dc {vmid_hold} ac 1
rdc_lpf vctrl vlock_lpf 1e12 noisy=0
vlock_lpf vlock_lpf 0 {vlock}

* regulators at the oscillator's and the clock domain's mean load
xbias_ldo iref_ldo vref_ldo vmid_ldo vtail_ldo vdd 0 bias
xiref_ldo iref_ldo iref_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xldo_a vdd vdd_osc vref_ldo vdd 0 ldo ratio=1.5
xldo_b vdd vdd_clk vref_ldo vdd 0 ldo ratio=2.0
iload_a vdd_osc 0 {i_osc}
iload_b vdd_clk 0 {i_clk}

* tail at its code, held at its mean voltage
* The replica takes its reference from the regulators' bias block. Its gate
* output drives only its own filter here. Below 100 MHz the core's and the
* detector's gate resistors pass vgate's noise to the gates whole.
xtail tail_t vgate_t vtail_ldo b5_t b4_t b3_t b2_t b1_t b0_t vdd 0 osc_tail
vb5 b5_t 0 {1.8*b5}
vb4 b4_t 0 {1.8*b4}
vb3 b3_t 0 {1.8*b3}
vb2 b2_t 0 {1.8*b2}
vb1 b1_t 0 {1.8*b1}
vb0 b0_t 0 {1.8*b0}
vsense_tail tail_t tail_hold 0
vhold_tail tail_hold 0 dc {v_tail} ac 1
htail tail_isc 0 vsense_tail 1

* one copy of a pair half at each bias point
* Each copy's body sits on its source, as the pair's p-well sits on the tail in the core.
xpair0 d0 g0 s0 s0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd0 dh0 0 {vd0}
vsense0 d0 dh0 0
vg0 g0 0 dc {vg0} ac 1
vs0 s0 0 {vs0}
hpair0 pair0 0 vsense0 1
xpair1 d1 g1 s1 s1 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd1 dh1 0 {vd1}
vsense1 d1 dh1 0
vg1 g1 0 dc {vg1} ac 1
vs1 s1 0 {vs1}
hpair1 pair1 0 vsense1 1
xpair2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd2 dh2 0 {vd2}
vsense2 d2 dh2 0
vg2 g2 0 dc {vg2} ac 1
vs2 s2 0 {vs2}
hpair2 pair2 0 vsense2 1
xpair3 d3 g3 s3 s3 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd3 dh3 0 {vd3}
vsense3 d3 dh3 0
vg3 g3 0 dc {vg3} ac 1
vs3 s3 0 {vs3}
hpair3 pair3 0 vsense3 1
xpair4 d4 g4 s4 s4 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd4 dh4 0 {vd4}
vsense4 d4 dh4 0
vg4 g4 0 dc {vg4} ac 1
vs4 s4 0 {vs4}
hpair4 pair4 0 vsense4 1
xpair5 d5 g5 s5 s5 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd5 dh5 0 {vd5}
vsense5 d5 dh5 0
vg5 g5 0 dc {vg5} ac 1
vs5 s5 0 {vs5}
hpair5 pair5 0 vsense5 1
xpair6 d6 g6 s6 s6 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd6 dh6 0 {vd6}
vsense6 d6 dh6 0
vg6 g6 0 dc {vg6} ac 1
vs6 s6 0 {vs6}
hpair6 pair6 0 vsense6 1
xpair7 d7 g7 s7 s7 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd7 dh7 0 {vd7}
vsense7 d7 dh7 0
vg7 g7 0 dc {vg7} ac 1
vs7 s7 0 {vs7}
hpair7 pair7 0 vsense7 1
xpair8 d8 g8 s8 s8 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd8 dh8 0 {vd8}
vsense8 d8 dh8 0
vg8 g8 0 dc {vg8} ac 1
vs8 s8 0 {vs8}
hpair8 pair8 0 vsense8 1
xpair9 d9 g9 s9 s9 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd9 dh9 0 {vd9}
vsense9 d9 dh9 0
vg9 g9 0 dc {vg9} ac 1
vs9 s9 0 {vs9}
hpair9 pair9 0 vsense9 1
xpair10 d10 g10 s10 s10 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd10 dh10 0 {vd10}
vsense10 d10 dh10 0
vg10 g10 0 dc {vg10} ac 1
vs10 s10 0 {vs10}
hpair10 pair10 0 vsense10 1
xpair11 d11 g11 s11 s11 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd11 dh11 0 {vd11}
vsense11 d11 dh11 0
vg11 g11 0 dc {vg11} ac 1
vs11 s11 0 {vs11}
hpair11 pair11 0 vsense11 1
xpair12 d12 g12 s12 s12 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd12 dh12 0 {vd12}
vsense12 d12 dh12 0
vg12 g12 0 dc {vg12} ac 1
vs12 s12 0 {vs12}
hpair12 pair12 0 vsense12 1
xpair13 d13 g13 s13 s13 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd13 dh13 0 {vd13}
vsense13 d13 dh13 0
vg13 g13 0 dc {vg13} ac 1
vs13 s13 0 {vs13}
hpair13 pair13 0 vsense13 1
xpair14 d14 g14 s14 s14 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd14 dh14 0 {vd14}
vsense14 d14 dh14 0
vg14 g14 0 dc {vg14} ac 1
vs14 s14 0 {vs14}
hpair14 pair14 0 vsense14 1
xpair15 d15 g15 s15 s15 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} nf={pair_nf} ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
vd15 dh15 0 {vd15}
vsense15 d15 dh15 0
vg15 g15 0 dc {vg15} ac 1
vs15 s15 0 {vs15}
hpair15 pair15 0 vsense15 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let icp = i(vhold_up)
let vdd_osc = v(vdd_osc)
let vdd_clk = v(vdd_clk)
wrdata noise_op.txt icp vdd_osc vdd_clk

* quantities for the hand estimates
* ldo A's error amplifier, the tail replica's amplifier and replica, and the tail's resistance
let ldo_gain = v(vdd_osc) / v(vref_ldo)
let ldo_gm_in = @m.xldo_a.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let ldo_gm_load = @m.xldo_a.xm3.msky130_fd_pr__pfet_01v8[gm]
let replica_gm_in = @m.xtail.xin_t.msky130_fd_pr__pfet_01v8_lvt[gm]
let replica_gm_load = @m.xtail.xmir_b.msky130_fd_pr__nfet_01v8[gm]
let replica_gm = @m.xtail.xrep.msky130_fd_pr__nfet_01v8[gm]
let replica_ohm = v(xtail.rtail) / @m.xtail.xrep.msky130_fd_pr__nfet_01v8[id]
let tail_ohm = v(tail_t) / abs(i(vsense_tail))
wrdata hand_op.txt ldo_gain ldo_gm_in ldo_gm_load replica_gm_in replica_gm_load replica_gm replica_ohm tail_ohm

* pump, filter, regulator A and tail from 1 kHz
* The pump and the tail run to 20 GHz. The detector's gate folds the pump's
* noise down from every harmonic of the reference out to about 1/(0.04 T_ref),
* and the tail's noise is read at f0 and 2 f0.
noise v(pump_isc) vhold_pump dec 20 1e3 2e10
noise v(vctrl) vmid_lpf dec 20 1e3 1e9
noise v(vdd_osc) vvdd dec 20 1e3 1e9
noise v(tail_isc) vhold_tail dec 20 1e3 2e10
setplot noise1
wrdata pump_noise.txt onoise_spectrum
setplot noise3
wrdata filter_noise.txt onoise_spectrum
setplot noise5
wrdata supply_noise.txt onoise_spectrum
setplot noise7
wrdata tail_noise.txt onoise_spectrum

* pair halves, 1 kHz to 1 GHz
noise v(pair0) vg0 dec 10 1e3 1e9
noise v(pair1) vg1 dec 10 1e3 1e9
noise v(pair2) vg2 dec 10 1e3 1e9
noise v(pair3) vg3 dec 10 1e3 1e9
noise v(pair4) vg4 dec 10 1e3 1e9
noise v(pair5) vg5 dec 10 1e3 1e9
noise v(pair6) vg6 dec 10 1e3 1e9
noise v(pair7) vg7 dec 10 1e3 1e9
noise v(pair8) vg8 dec 10 1e3 1e9
noise v(pair9) vg9 dec 10 1e3 1e9
noise v(pair10) vg10 dec 10 1e3 1e9
noise v(pair11) vg11 dec 10 1e3 1e9
noise v(pair12) vg12 dec 10 1e3 1e9
noise v(pair13) vg13 dec 10 1e3 1e9
noise v(pair14) vg14 dec 10 1e3 1e9
noise v(pair15) vg15 dec 10 1e3 1e9
setplot noise9
let point0 = noise9.onoise_spectrum
let point1 = noise11.onoise_spectrum
let point2 = noise13.onoise_spectrum
let point3 = noise15.onoise_spectrum
let point4 = noise17.onoise_spectrum
let point5 = noise19.onoise_spectrum
let point6 = noise21.onoise_spectrum
let point7 = noise23.onoise_spectrum
let point8 = noise25.onoise_spectrum
let point9 = noise27.onoise_spectrum
let point10 = noise29.onoise_spectrum
let point11 = noise31.onoise_spectrum
let point12 = noise33.onoise_spectrum
let point13 = noise35.onoise_spectrum
let point14 = noise37.onoise_spectrum
let point15 = noise39.onoise_spectrum
wrdata pair_noise.txt point0 point1 point2 point3 point4 point5 point6 point7 point8 point9 point10 point11 point12 point13 point14 point15

* gate bias from the bias block and the replica, 1 kHz to 1 GHz
noise v(vgate_t) vvdd dec 20 1e3 1e9
setplot noise41
wrdata gate_noise.txt onoise_spectrum
.endc
.end
