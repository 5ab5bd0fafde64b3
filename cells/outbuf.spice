* Output clock buffer

.subckt outbuf drv_p drv_n clk_p clk_n vdd_clk vss

* Positive side
* Two equal gain stages with low-Vt devices on both sides come first, because
* the drains can swing as little as 0.3 V. At ss, -40 C a standard PMOS and a
* low-Vt NMOS need about 1.5 V between them, so on 1.6 V such an inverter
* rests near subthreshold at its trip point and gains less than one at 4 GHz.
xccpl_p drv_p a_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF, several times the first gate so the drains' swing reaches it almost whole
xrbias_p b1_p a_p vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 130 kOhm self-bias, settles in about 10 ns and keeps the duty cycle centred
xmp1_p b1_p a_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ low Vt at the kit's shortest length for it, gain about 2 at 4 GHz at ss, -40 C
xmn1_p b1_p a_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, about the PMOS's current at the trip point
xmp2_p b2_p b1_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ as xmp1
xmn2_p b2_p b1_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1

* The taper's trip point differs from the gain stages' and moves with the
* corner, so it is coupled through MIM and biases itself.
xccpl3_p b2_p a3_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF, five times the taper's first gate
xrbias3_p b3_p a3_p vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrbias_p
xmp3_p b3_p a3_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ slightly larger, starts the taper
xmn3_p b3_p a3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vt and 2 to 1 in every taper stage, so its trip points agree
xmp4_p b4_p b3_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ taper of about 2.5
xmn4_p b4_p b3_p vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ as xmn3_p
xmp5_p b5_p b4_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ taper of about 2.5
xmn5_p b5_p b4_p vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74 $ as xmn3_p
xmp6_p clk_p b5_p vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ 250 fF at 4 GHz with 20 to 80% edges under 60 ps at ss
xmn6_p clk_p b5_p vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=8 ad=5.22 as=6.53 pd=38.32 ps=47.9 $ as xmn5_p

* Negative side, same sizes
xccpl_n drv_n a_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xccpl_p
xrbias_n b1_n a_n vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrbias_p
xmp1_n b1_n a_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ as xmp1_p
xmn1_n b1_n a_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1_p
xmp2_n b2_n b1_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ as xmp2_p
xmn2_n b2_n b1_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn2_p
xccpl3_n b2_n a3_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xccpl3_p
xrbias3_n b3_n a3_n vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrbias3_p
xmp3_n b3_n a3_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmp3_p
xmn3_n b3_n a3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmn3_p
xmp4_n b4_n b3_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmp4_p
xmn4_n b4_n b3_n vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ as xmn4_p
xmp5_n b5_n b4_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ as xmp5_p
xmn5_n b5_n b4_n vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74 $ as xmn5_p
xmp6_n clk_n b5_n vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ as xmp6_p
xmn6_n clk_n b5_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=8 ad=5.22 as=6.53 pd=38.32 ps=47.9 $ as xmn6_p

* Estimated wire loads
* Drain wires to the buffer and the MIM bottom plate are lumped at the drain node.
cwire_drv_p drv_p vss 3f
cwire_drv_n drv_n vss 3f
cwire_a_p a_p vss 1f
cwire_a_n a_n vss 1f
cwire_b1_p b1_p vss 0.5f
cwire_b1_n b1_n vss 0.5f
cwire_b2_p b2_p vss 0.5f
cwire_b2_n b2_n vss 0.5f
cwire_a3_p a3_p vss 1f
cwire_a3_n a3_n vss 1f
cwire_b3_p b3_p vss 0.5f
cwire_b3_n b3_n vss 0.5f
cwire_b4_p b4_p vss 0.5f
cwire_b4_n b4_n vss 0.5f
cwire_b5_p b5_p vss 0.5f
cwire_b5_n b5_n vss 0.5f
cwire_clk_p clk_p vss 5f
cwire_clk_n clk_n vss 5f
.ends outbuf
