* First divide-by-2 on a drain

.subckt div2_drain drv q qb vdd vss

* Drain coupling and self-bias
* The input node takes its bias from its own inverter's trip point through
* a high resistor, so that no vdd-referred divider sets the load on the drain.
xccpl drv a sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, four times the first gate so most of the drain swing reaches it
xrbias b1 a vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 130 kOhm, pole near 40 MHz, far below the 3.4 GHz lowest band

* Input amplifier
* Three equal stages with low-Vt NMOS, because at ss a stage gains only about 2
* at 4.9 GHz, and equal sizes keep every trip point at the self-biased level.
xmp1 b1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt PMOS needs 0.35 um, too slow here
xmn1 b1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt for gain at 1.71 V, 125 C
xmp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmp1
xmn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1
xmp3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmp1
xmn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1
xmpd clk b3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the TSPC clock load, about 15 fF
xmnd clk b3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input latch, transparent while clk is low
xmp4 p1 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 n1 clk p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clk is full swing here, so a standard PMOS at 0.15 um suffices
xmn4 n1 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Precharged stage
xmp6 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output latch, transparent while clk is high
xmp7 s3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn7 s3 n2 x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 x3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffer
xmp9 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp10 q s4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn10 q s4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp11 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn11 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimated wire loads
cwire_drv drv vss 2f
cwire_a a vss 0.5f
cwire_b1 b1 vss 0.3f
cwire_b2 b2 vss 0.3f
cwire_b3 b3 vss 0.3f
cwire_clk clk vss 1f
cwire_n1 n1 vss 0.3f
cwire_n2 n2 vss 0.3f
cwire_s3 s3 vss 0.3f
cwire_s4 s4 vss 0.3f
cwire_q q vss 1f
cwire_qb qb vss 1f
.ends div2_drain
