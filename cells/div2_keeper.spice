* TSPC divide-by-2 with keepers

.subckt div2_keeper clk q qb vdd vss

* Input latch, transparent while clk is low
xmp1 p1 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 125 MHz needs no more
xmp2 n1 clk p1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high Vt, because n1 also floats low while clk is high and a keeper there races the evaluation
xmn1 n1 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ must overcome the n1 keeper

* Precharged stage
xmp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high Vt for the same reason on n2
xmn2 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the stack must overcome the n2 keeper
xmn3 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn2

* Output latch, transparent while clk is high
xmp4 s3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ must overcome the s3 keeper
xmn4 s3 n2 x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp4
xmn5 x3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmn4

* Keepers
* A 125 MHz half-period is long enough at ff, 125 C for leakage to flip a
* floating node. n1 floats high while clk is high and s3 is low, and n2 is
* then its complement. n2 floats high while clk is high and n1 is low, and s3
* is then its complement. s3 floats in either state while clk is low.
xmk1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to xmn1 by about 4 to 1
xmk2 n2 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to the xmn2 and xmn3 stack
xmk3 s3 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback inverter from s4
xmk4 s3 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmk3

* Output buffer
xmp6 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp7 q s4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller's cnt_clk tree input
xmn7 q s4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimated wire loads
cwire_n1 n1 vss 0.3f
cwire_n2 n2 vss 0.3f
cwire_s3 s3 vss 0.3f
cwire_s4 s4 vss 0.3f
cwire_q q vss 1f
cwire_qb qb vss 1f
.ends div2_keeper
