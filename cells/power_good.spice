* Reset gate on vdd_clk power-good

.subckt power_good rst_in rst_out vdd_clk vref vdd vss

* divide vdd_clk
* sense crosses vref at vdd_clk = 1.92 vref, 96% of ldo B's output. Once good, xmh opens and adds xrx, which
* moves the trip down to 1.6 vref, so the output cannot chatter as vdd_clk creeps through the trip.
xrt vdd_clk sense vss sky130_fd_pr__res_xhigh_po_0p35 l=80 $ about 460 kOhm, 1.6 uA from vdd_clk
xrb sense nx vss sky130_fd_pr__res_xhigh_po_0p35 l=87
xrx nx vss vss sky130_fd_pr__res_xhigh_po_0p35 l=47
xmh nx bad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against xrx

* compare sense with vref
xrtail vdd nt vss sky130_fd_pr__res_xhigh_po_0p35 l=175 $ about 1 MOhm, 1 uA
xmt nt nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0 tail nt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 6 uA, so the pull-up below shifts the trip by only a few mV
xm1 bad sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=1 for a few mV of offset
xm2 ld vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 bad ld vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold bad high while vref and sense are both below the pair's threshold
* The capacitor holds it at vdd during the ramp, while the PMOS cannot conduct yet.
xmw1 bw1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series for about 0.3 uA, well under the tail
xmw2 bw2 vss bw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmw3 bad vss bw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb bad vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.14 pF

* delay good by about 0.7 us, and let bad act at once
* wait sits on a capacitor to vdd, so it follows the ramp and holds rst_out low through NMOS alone, which
* conduct from about 0.5 V of vdd where the PMOS do not.
xmd1 good bad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2 good bad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd3 wait good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets wait within tens of ns
xmd4 wait good wr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd wr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60 $ about 350 kOhm
xcd wait vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.6 pF

* release rst_out when rst_in is high and wait is low
xmi1 rst_in_n rst_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2 rst_in_n rst_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo1 no rst_in_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller's reset tree
xmo2 rst_out wait no vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 rst_out rst_in_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo4 rst_out wait vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
cwire_sense sense vss 2f
cwire_rst_out rst_out vss 10f

.ends power_good
