Benco edge noise of the detector's gates and the first divider
.include "header.spice"
.include "netlist.spice"

* clock domain and the drain stand-in's level
.param vhigh=1.6 v_drain=1.2

vclk vdd_clk 0 {vhigh}

* Each stage below is one gate of an edge's path, copied with the sizes that
* pfd.spice gives it. Its switching input is held at its own trip point by a
* noiseless 1 GOhm from its output, and the noise source reaches it through
* 1 F, so above 1 kHz the stage is open loop at the bias point it crosses on
* an edge. The other inputs sit at the level that lets the edge through, and
* each output drives copies of the gates that load it in the detector.

* reference buffer, first inverter (xref1), into xref2
vin_ref1 src_ref1 0 dc 0 ac 1
cin_ref1 src_ref1 in_ref1 1
rfb_ref1 out_ref1 in_ref1 1e9 noisy=0
xref1 in_ref1 out_ref1 vdd_clk 0 pfd_inv wn=1 wp=2
xload_ref1 out_ref1 free_ref1 vdd_clk 0 pfd_inv wn=2 wp=4

* reference buffer, second inverter (xref2), into the flop's clock and the flag logic
vin_ref2 src_ref2 0 dc 0 ac 1
cin_ref2 src_ref2 in_ref2 1
rfb_ref2 out_ref2 in_ref2 1e9 noisy=0
xref2 in_ref2 out_ref2 vdd_clk 0 pfd_inv wn=2 wp=4
xload_ref2_ckb out_ref2 free_ref2_ckb vdd_clk 0 pfd_inv
xload_ref2_set out_ref2 vdd_clk vdd_clk free_ref2_set vdd_clk 0 pfd_nand3 wn=1.8 wp=1.3
xload_ref2_clr out_ref2 free_ref2_clr vdd_clk 0 pfd_inv wn=0.42 wp=0.84 l=0.3
xload_ref2_samp out_ref2 free_ref2_samp vdd_clk 0 pfd_inv

* flop, slave set gate (xsets) on the clock, master and reset high
vin_set src_set 0 dc 0 ac 1
cin_set src_set in_set 1
rfb_set out_set in_set 1e9 noisy=0
xset in_set vdd_clk vdd_clk out_set vdd_clk 0 pfd_nand3 wn=1.8 wp=1.3
xload_set out_set vdd_clk free_set vdd_clk 0 pfd_nand2 wn=1.3 wp=2.6

* flop, q gate (xq) on the set, qb high
vin_q src_q 0 dc 0 ac 1
cin_q src_q in_q 1
rfb_q out_q in_q 1e9 noisy=0
xq in_q vdd_clk out_q vdd_clk 0 pfd_nand2 wn=1.3 wp=2.6
xload_q_qb vdd_clk out_q free_q_qb vdd_clk 0 pfd_nand2 wn=1.3 wp=2.6
xload_q_reset out_q vdd_clk free_q_reset vdd_clk 0 pfd_nand2

* flop, qb gate (xqb) on q, reset high
vin_qb src_qb 0 dc 0 ac 1
cin_qb src_qb in_qb 1
rfb_qb out_qb in_qb 1e9 noisy=0
xqb vdd_clk in_qb out_qb vdd_clk 0 pfd_nand2 wn=1.3 wp=2.6
xload_qb_drive out_qb free_qb_drive vdd_clk 0 pfd_inv wn=0.65 wp=1.3
xload_qb_sense out_qb free_qb_sense vdd_clk 0 pfd_inv wn=0.42 wp=0.84
xload_qb_only free_qb_sense out_qb free_qb_only vdd_clk 0 pfd_nand2 wn=0.42 wp=0.42

* pump drive, first inverter (xi1), into the UP drive's second
vin_drive src_drive 0 dc 0 ac 1
cin_drive src_drive in_drive 1
rfb_drive out_drive in_drive 1e9 noisy=0
xdrive in_drive out_drive vdd_clk 0 pfd_inv wn=0.65 wp=1.3
xload_drive out_drive free_drive vdd_clk 0 pfd_inv wn=5 wp=0.42

* pump drive, second inverters (xi2) of UP and DN into a switch gate and its wire
vin_up src_up 0 dc 0 ac 1
cin_up src_up in_up 1
rfb_up out_up in_up 1e9 noisy=0
xup in_up out_up vdd_clk 0 pfd_inv wn=5 wp=0.42
cload_up out_up 0 15f
vin_dn src_dn 0 dc 0 ac 1
cin_dn src_dn in_dn 1
rfb_dn out_dn in_dn 1e9 noisy=0
xdn in_dn out_dn vdd_clk 0 pfd_inv wn=0.8 wp=4
cload_dn out_dn 0 15f

* first divider's input amplifier, biased by its own resistor, from a drain through 100 Ohm
vdrain src_drain 0 dc {v_drain} ac 1
rdrain src_drain drv 100 noisy=0
xdiv drv q_div qb_div vdd_div 0 div2_drain
vdd vdd 0 {vdd}
vdd_div vdd_div 0 1.525

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ref1 = v(in_ref1)
let ref2 = v(in_ref2)
let set = v(in_set)
let q = v(in_q)
let qb = v(in_qb)
let drive = v(in_drive)
let up = v(in_up)
let dn = v(in_dn)
let divider = v(xdiv.b3)
wrdata edge_op.txt ref1 ref2 set q qb drive up dn divider

* transconductance of each stage's switching devices, for the hand estimates
let ref1 = @m.xref1.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xref1.xp.msky130_fd_pr__pfet_01v8[gm]
let ref2 = @m.xref2.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xref2.xp.msky130_fd_pr__pfet_01v8[gm]
let set = @m.xset.xn1.msky130_fd_pr__nfet_01v8[gm] + @m.xset.xp1.msky130_fd_pr__pfet_01v8[gm]
let q = @m.xq.xn1.msky130_fd_pr__nfet_01v8[gm] + @m.xq.xp1.msky130_fd_pr__pfet_01v8[gm]
let qb = @m.xqb.xn2.msky130_fd_pr__nfet_01v8[gm] + @m.xqb.xp2.msky130_fd_pr__pfet_01v8[gm]
let drive = @m.xdrive.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xdrive.xp.msky130_fd_pr__pfet_01v8[gm]
let up = @m.xup.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xup.xp.msky130_fd_pr__pfet_01v8[gm]
let dn = @m.xdn.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xdn.xp.msky130_fd_pr__pfet_01v8[gm]
let divider = @m.xdiv.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
wrdata edge_gm.txt ref1 ref2 set q qb drive up dn divider

* each stage from 1 kHz to 20 GHz
noise v(out_ref1) vin_ref1 dec 20 1e3 2e10
noise v(out_ref2) vin_ref2 dec 20 1e3 2e10
noise v(out_set) vin_set dec 20 1e3 2e10
noise v(out_q) vin_q dec 20 1e3 2e10
noise v(out_qb) vin_qb dec 20 1e3 2e10
noise v(out_drive) vin_drive dec 20 1e3 2e10
noise v(out_up) vin_up dec 20 1e3 2e10
noise v(out_dn) vin_dn dec 20 1e3 2e10
noise v(xdiv.b3) vdrain dec 20 1e3 2e10
setplot noise1
wrdata edge_ref1.txt onoise_spectrum inoise_spectrum
setplot noise3
wrdata edge_ref2.txt onoise_spectrum inoise_spectrum
setplot noise5
wrdata edge_set.txt onoise_spectrum inoise_spectrum
setplot noise7
wrdata edge_q.txt onoise_spectrum inoise_spectrum
setplot noise9
wrdata edge_qb.txt onoise_spectrum inoise_spectrum
setplot noise11
wrdata edge_drive.txt onoise_spectrum inoise_spectrum
setplot noise13
wrdata edge_up.txt onoise_spectrum inoise_spectrum
setplot noise15
wrdata edge_dn.txt onoise_spectrum inoise_spectrum
setplot noise17
wrdata edge_divider.txt onoise_spectrum inoise_spectrum
.endc
.end
