* Fully decoupled oscillator core
.subckt osc_core tank_p tank_n drv_p drv_n vctrl c3 c2 c1 c0 f2 f1 f0 tail vgate vdd_osc vss

* cross-coupled pair
* Both devices sit in one p-well over deep n-well, with the well on the tail.
* The drains peak near 2.06 V at the top tail code at ff, over the 1.98 V
* allowed against a grounded body, while Vds stays below 1.9 V.
xpair_p drv_p gate_p tail tail sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.9 pd=56 ps=58 $ 5 um fingers, start-up margin above 1.3 at the lowest code at ss
xpair_n drv_n gate_n tail tail sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.9 pd=56 ps=58 $ as xpair_p

* drain transformer
* The choke cancels about 450 fF of the drain shunt at 4 GHz, so the MIM to
* ground is larger than kC = 1.5 alone would ask for.
xctc_p tank_p drv_p sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06 $ 900 fF, tank to drain
xctc_n tank_n drv_n sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06 $ as xctc_p
xcdrv_p drv_p vss sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0 $ 340 fF, with the drawn drain wiring's 180 fF, pair, fine bank, loads and choke gives kC near 1.45
xcdrv_n drv_n vss sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0 $ as xcdrv_p

* gate transformer, crossed so that tank_n drives the gate under drv_p
xctb_p tank_n gate_p sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 600 fF, tank to gate
xctb_n tank_p gate_n sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ as xctb_p
xcgate_p gate_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 500 fF, with the pair's gate load gives kB 2.7
xcgate_n gate_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xcgate_p

* gate bias
xrgate_p gate_p vgate vss sky130_fd_pr__res_high_po_0p35 l=20 $ 22 kohm, a hundred times the gate node's reactance
xrgate_n gate_n vgate vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrgate_p

* varactor coupling and bias
* The two groups rest at vdd_osc and at vbank, so their C-V steps sit 0.4 V
* apart in vctrl and Kvco stays flatter across the control range. The wells
* sit on vctrl, so frequency rises with vctrl.
xcvca_p tank_p vara_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, sets the varactor band to about 100 MHz
xcvca_n tank_n vara_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ as xcvca_p
xcvcb_p tank_p varb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ as xcvca_p
xcvcb_n tank_n varb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ as xcvca_p
xrvara_p vara_p vdd_osc vss sky130_fd_pr__res_high_po_0p35 l=20 $ 22 kohm, negligible loss behind 200 fF
xrvara_n vara_n vdd_osc vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrvara_p
xrvarb_p varb_p vbank vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrvara_p
xrvarb_n varb_n vbank vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrvara_p

* varactors
* Ten short devices a group rather than one wide one, because the kit
* model's gate resistance runs along w and Q falls with its square. Each group
* is drawn as two rows of five and written as one instance with m=10, which
* simulates exactly as ten instances. The kit's own vm=10 read 3% less
* capacitance at 1 GHz than ten instances, so it is not used.
xvar_pa vara_p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25 m=10 $ short gate for Q, about 18 fF a device at full accumulation
xvar_pb varb_p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25 m=10 $ as xvar_pa
xvar_na vara_n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25 m=10 $ as xvar_pa
xvar_nb varb_n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25 m=10 $ as xvar_pa

* bank bias
* An off switch node rests at vbank and follows the tank by 0.6 to 0.7 of its
* swing. Resting at 0.8 V rather than vdd_osc keeps Vds under 1.98 V at the
* top tail code while the node stays above -0.25 V, so a thin-oxide switch
* holds. The divider is stiff against the 5 uA that each on node draws.
xrbank_top vdd_osc vbank vss sky130_fd_pr__res_high_po_0p35 l=2.0 $ 2.4 kohm over 4.6 kohm, 0.8 V at 170 uA
xrbank_bottom vbank vss vss sky130_fd_pr__res_high_po_0p35 l=4.1 $ with xrbank_top
xcbank_p vbank vss sky130_fd_pr__cap_mim_m3_1 w=21.92 l=21.92 $ 1 pF a side, holds vbank against the banks' coupled swing
xcbank_n vbank vss sky130_fd_pr__cap_mim_m3_1 w=21.92 l=21.92 $ as xcbank_p

* coarse bank on the tank, binary, each switch sized so that its off capacitance
* is about half its MIM, for on-state Q near 50 and a bounded off swing
xccs0_p tank_p cs0_p sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37 $ 61 fF, coarse step about 50 MHz at 4 GHz
xccs0_n tank_n cs0_n sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37 $ as xccs0_p
xsw0_p cs0_p c0 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=8 ps=10 $ 13 ohm on, 30 fF off
xsw0_n cs0_n c0 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=8 ps=10 $ as xsw0_p
xrcs0_p cs0_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 150 kohm, off-state bias with little loss
xrcs0_n cs0_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xccs1_p tank_p cs1_p sky130_fd_pr__cap_mim_m3_1 w=7.66 l=7.66 $ twice bit 0
xccs1_n tank_n cs1_n sky130_fd_pr__cap_mim_m3_1 w=7.66 l=7.66 $ twice bit 0
xsw1_p cs1_p c1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=16 pd=14 ps=16 $ twice bit 0
xsw1_n cs1_n c1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=16 pd=14 ps=16 $ twice bit 0
xrcs1_p cs1_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xrcs1_n cs1_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xccs2_p tank_p cs2_p sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 $ four times bit 0
xccs2_n tank_n cs2_n sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 $ four times bit 0
xsw2_p cs2_p c2 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.5 pd=25 ps=27 $ four times bit 0
xsw2_n cs2_n c2 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.5 pd=25 ps=27 $ four times bit 0
xrcs2_p cs2_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xrcs2_n cs2_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xccs3_p tank_p cs3_p sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47 $ eight times bit 0
xccs3_n tank_n cs3_n sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47 $ eight times bit 0
xsw3_p cs3_p c3 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.5 pd=47 ps=49 $ eight times bit 0
xsw3_n cs3_n c3 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.5 pd=47 ps=49 $ eight times bit 0
xrcs3_p cs3_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xrcs3_n cs3_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p

* fine bank on the drains, where a step reaches the tank reduced by kC squared
xcfs0_p drv_p fs0_p sky130_fd_pr__cap_mim_m3_1 w=4.49 l=4.49 $ 43 fF, fine step about 16 MHz
xcfs0_n drv_n fs0_n sky130_fd_pr__cap_mim_m3_1 w=4.49 l=4.49 $ as xcfs0_p
xswf0_p fs0_p f0 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.1 as=5.4 pd=5 ps=7 $ off capacitance about half the MIM
xswf0_n fs0_n f0 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.1 as=5.4 pd=5 ps=7 $ as xswf0_p
xrfs0_p fs0_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xrfs0_n fs0_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xcfs1_p drv_p fs1_p sky130_fd_pr__cap_mim_m3_1 w=6.41 l=6.41 $ twice bit 0
xcfs1_n drv_n fs1_n sky130_fd_pr__cap_mim_m3_1 w=6.41 l=6.41 $ twice bit 0
xswf1_p fs1_p f1 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=12 ad=8.1 as=9.5 pd=8 ps=10 $ twice bit 0
xswf1_n fs1_n f1 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=12 ad=8.1 as=9.5 pd=8 ps=10 $ twice bit 0
xrfs1_p fs1_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xrfs1_n fs1_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xcfs2_p drv_p fs2_p sky130_fd_pr__cap_mim_m3_1 w=9.12 l=9.12 $ four times bit 0
xcfs2_n drv_n fs2_n sky130_fd_pr__cap_mim_m3_1 w=9.12 l=9.12 $ four times bit 0
xswf2_p fs2_p f2 vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=24 ad=16.2 as=17.6 pd=15 ps=17 $ four times bit 0
xswf2_n fs2_n f2 vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=24 ad=16.2 as=17.6 pd=15 ps=17 $ four times bit 0
xrfs2_p fs2_p vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p
xrfs2_n fs2_n vbank vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrcs0_p

.ends osc_core
