* Output clock buffer

.subckt outbuf drv_p drv_n clk_p clk_n vdd_clk vss

* Positive side
xccpl_p drv_p a_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, six times the first gate so the drains' swing reaches it almost whole
xrbias_p b1_p a_p vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 130 kOhm self-bias, settles in about 10 ns and keeps the duty cycle centred
xmp1_p b1_p a_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 to 1 so the trip point stays near mid-rail at ss
xmn1_p b1_p a_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 to 1 with its PMOS
xmp2_p b2_p b1_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ taper of about 2.5
xmn2_p b2_p b1_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3 to 1 with its PMOS
xmp3_p b3_p b2_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ taper of about 2.5
xmn3_p b3_p b2_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 3 to 1 with its PMOS
xmp4_p clk_p b3_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ 250 fF at 4 GHz with 20 to 80% edges under 60 ps at ss
xmn4_p clk_p b3_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ fall matched to the PMOS rise

* Negative side, same sizes
xccpl_n drv_n a_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xccpl_p
xrbias_n b1_n a_n vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrbias_p
xmp1_n b1_n a_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmp1_p
xmn1_n b1_n a_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1_p
xmp2_n b2_n b1_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmp2_p
xmn2_n b2_n b1_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xmn2_p
xmp3_n b3_n b2_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ as xmp3_p
xmn3_n b3_n b2_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as xmn3_p
xmp4_n clk_n b3_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ as xmp4_p
xmn4_n clk_n b3_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as xmn4_p

* Estimated wire loads
* Drain wires to the buffer and the MIM bottom plate are lumped at the drain node.
cwire_drv_p drv_p vss 3f
cwire_drv_n drv_n vss 3f
cwire_a_p a_p vss 1f
cwire_a_n a_n vss 1f
cwire_clk_p clk_p vss 5f
cwire_clk_n clk_n vss 5f
.ends outbuf
