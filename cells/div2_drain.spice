* First divide-by-2 on a drain

.subckt div2_drain drv q qb vdd vss

* Drain coupling
xccpl drv a sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, several times the first gate so most of the drain swing reaches it

* Input amplifier
* The cell runs from its own 1.525 V regulator, where a standard PMOS and a
* low-Vt NMOS do not both conduct at an inverter's trip point at ss, -40 C.
* The first two stages are therefore low-Vt NMOS with resistor loads. Each
* stage biases itself through a high resistor from its output, so that no
* supply-referred divider sets the load on the drain.
xrl1 vdd b1 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2 kOhm, gain near 2.5 at 4.5 GHz into the next stage
xrf1 b1 a vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 130 kOhm self-bias, pole near 40 MHz, far below the lowest band
xmn1 b1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, about 0.4 mA at its self-bias point
xcc2 b1 a2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, so the second stage biases itself apart from the first
xrl2 vdd b2 vss sky130_fd_pr__res_high_po_0p35 l=2 $ as xrl1
xrf2 b2 a2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrf1
xmn2 b2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmn1

* The last stage is a low-Vt inverter at its own trip point, which the clock
* driver's trip point follows closely enough for a full-swing clock.
xcc3 b2 a3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcc2
xrf3 b3 a3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrf1
xmp3 b3 a3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ low Vt at the kit's shortest length for it, wide enough to swing b3 near the rails at 4.7 GHz
xmn3 b3 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about the PMOS's current at the trip point
xmpd clk b3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ full-swing clock into the TSPC gates within a quarter period at ss, -40 C
xmnd clk b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weaker than the PMOS, which is nearly off at b3's high level

* Input latch, transparent while clk is low
xmp4 p1 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the clocked device in the stack
xmp5 n1 clk p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clk is full swing here, so a standard PMOS at 0.15 um suffices
xmn4 n1 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low Vt, discharges n1 within the low phase at 1.525 V

* Precharged stage
xmp6 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge of the small n2
xmn5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt in every TSPC NMOS for speed at 1.525 V
xmn6 x2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn5

* Output latch, transparent while clk is high
xmp7 s3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 um left s3 short of the rail at 4.7 GHz at ss, -40 C
xmn7 s3 n2 x3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn5
xmn8 x3 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn5

* Output buffer
xmp9 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on s3
xmn9 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on s3
xmp10 q s4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ full swing into the second div2's clock, about 25 fF, at 1.525 V
xmn10 q s4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS for a mid-rail trip point
xmp11 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb is lightly loaded
xmn11 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ qb is lightly loaded

* Estimated wire loads
cwire_drv drv vss 2f
cwire_a a vss 0.5f
cwire_b1 b1 vss 0.5f
cwire_a2 a2 vss 0.5f
cwire_b2 b2 vss 0.5f
cwire_a3 a3 vss 0.5f
cwire_b3 b3 vss 0.3f
cwire_clk clk vss 1f
cwire_n1 n1 vss 0.3f
cwire_n2 n2 vss 0.3f
cwire_s3 s3 vss 0.3f
cwire_s4 s4 vss 0.3f
cwire_q q vss 1f
cwire_qb qb vss 1f
.ends div2_drain
