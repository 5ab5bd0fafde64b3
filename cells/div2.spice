* TSPC divide-by-2

.subckt div2 clk q qb vdd vss

* Input latch, transparent while clk is low
* clocked PMOS is low-Vt, for speed on the 1.6 V rail at ss, -40 C
xmp1 p1 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the clocked device in the stack
xmp2 n1 clk p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls n1 up within the short low phase at ss, -40 C
xmn1 n1 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ n1 only drives one 1 um gate

* Precharged stage
xmp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full precharge of n2 at ss, -40 C; sets most of the input capacitance
xmn2 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small to keep n2 light
xmn3 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clk high reaches 1.87 V, so 1 um is enough

* Output latch, transparent while clk is high
xmp4 s3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise of s3 into the 4 um input latch
xmn4 s3 n2 x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider loads n2 and loses 5 GHz at ss
xmn5 x3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmn4

* Output buffer
xmp6 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on s3
xmn6 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on s3
xmp7 q s4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the next div2 clock input, about 25 fF
xmn7 q s4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS for a mid-rail trip point
xmp8 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb is lightly loaded
xmn8 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ qb is lightly loaded

* Estimated wire loads
cwire_n1 n1 vss 0.3f
cwire_n2 n2 vss 0.3f
cwire_s3 s3 vss 0.3f
cwire_s4 s4 vss 0.3f
cwire_q q vss 1f
cwire_qb qb vss 1f
.ends div2
