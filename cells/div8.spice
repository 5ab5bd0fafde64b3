* Synchronous divide-by-8

* Output stage
* fb's edges must come close to the reference's 55 ps (20 to 80%), so that the
* detector's two input buffers see like edges and their delays follow vdd_clk
* together. The stage tapers by three from a light load on the ring's qn3.
.subckt div8_out qn3 fb vdd vss
xmp1 a qn3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 a qn3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 b a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp3 fb b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fb carries the pfd input, the count divider and about 13 fF of wire
xmn3 fb b vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
cwire_a a vss 0.5f
cwire_b b vss 1f
.ends div8_out

.subckt div8 clk fb vdd_clk vss

* Transmission-gate master-slave flip-flop, rising edge
.subckt div8_flop d ck q qn vdd vss
* Local clock phases
xmp1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock inverters, light enough for the 1 GHz source
xmn1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Master, open while ck is low
xmn3 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gates, 1 GHz needs no more at ss
xmp3 d cki m vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp5 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long feedback inverters so the forward gates win
xmn5 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn6 mf cki m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp6 mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Slave, open while ck is high
xmn7 mb cki s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp7 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp8 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q drives the next stage and the slave keeper
xmn8 q s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp9 sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn9 sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn10 sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp10 sf cki s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp11 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qn feeds back to d and clocks the next bit
xmn11 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_m m vss 0.3f
cwire_s s vss 0.3f
cwire_q q vss 0.5f
cwire_qn qn vss 0.5f
.ends div8_flop

* Twisted ring of four flops, every one on clk
* Each flop takes another flop's output, so every input settles one clock-to-q delay after the edge at every
* corner. Bit 2 also needs bit 0 or its own bit, which sends the eight unused states into the count within five
* clocks.
xbit0 qn3 clk q0 qn0 vdd_clk vss div8_flop
xbit1 q0 clk q1 qn1 vdd_clk vss div8_flop
xbit2 d2 clk q2 qn2 vdd_clk vss div8_flop
xbit3 q2 clk q3 qn3 vdd_clk vss div8_flop

* Restore unused states, d2 = q1 and (q0 or q2)
xmn20 d2 qn1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the count passes through this device, as strong as the flop's inverters
xmn21 d2 qn0 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xmn22 x2 qn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp20 d2 qn1 y2 vdd_clk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the flop's PMOS
xmp21 y2 qn0 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp22 y2 qn2 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive the pfd's fb input from the last flop
xout qn3 fb vdd_clk vss div8_out

* Estimated wire loads
cwire_clk clk vss 2f
cwire_d2 d2 vss 0.5f
cwire_fb fb vss 5f
.ends div8
