* Low-dropout regulator

.subckt ldo vin vout vref en vss ratio=1.5

* enable inverter
xen1 enb en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference switch and ramp filter
* The ramp resistor scales with ratio: A (1.5) gets 2.4 MOhm, tau near 6 us, for its soft start, and B (2.0)
* gets 0.22 MOhm so that it follows the supply at power-up.
xss1 vref en vrs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrss1 vrs vr1 vss sky130_fd_pr__res_xhigh_po_0p35 l={150*(2.05-ratio)}
xrss2 vr1 vr2 vss sky130_fd_pr__res_xhigh_po_0p35 l={150*(2.05-ratio)}
xrss3 vr2 vr3 vss sky130_fd_pr__res_xhigh_po_0p35 l={150*(2.05-ratio)}
xrss4 vr3 vrf vss sky130_fd_pr__res_xhigh_po_0p35 l={150*(2.05-ratio)}
xcss vrf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, large against the pair's gate-drain charge, small enough not to pull vref down at en

* ramp start at the pair's threshold
* While en is low, vrf is held at the gate voltage of a copy of the input device, so the ramp starts where the
* pair begins to conduct instead of spending most of the soft start below it.
xrpre enb vpre vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ about 5 uA, only while en is low
xpre vpre vpre vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same device as xm1 and xm2
xss2 vrf enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail bias, off with en
xrbias vin nbr vss sky130_fd_pr__res_xhigh_po_0p35 l=88 $ about 1.9 uA into the diode
xbs1 nbr en nbd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs2 nbd enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier
* A fixed tail of about 50 uA sets the loop gain at 1 MHz, and the gate lead network below keeps it stable
* at no load. A load-current boost of the tail latched the amplifier near dropout at ss.
xm1 ga fb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold, so the ramp is followed from about 0.5 V
xm2 gp vrf tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 ga ga vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, to keep ga high at 1.71 V
xm4 gp ga vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 tail nbd vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 26 times xbd

* pass device, twenty units of 100 um, sized for 12 mA at 110 mV with the gate near 0.6 V at ss
* The units are one kit instance with m=20, which ngspice expands into twenty devices, and the kit's
* mult=20, which scales its mismatch as for twenty. A DC and load-step run of the regulator gave the
* same output to ten digits as twenty instances, and one instance evaluates once a Newton iteration.
xpass vout gp vin vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=126 ps=138.9 mult=20 m=20
xpu gp en vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate lead network to vin
* The output pole sits near 2 MHz at no load with the large output capacitor. Cc and Rz add a zero there and
* keep the gate tied to vin at high frequency, which holds the rejection.
xcc vin nz sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, about the pass device's own gate capacitance
xrz nz gp vss sky130_fd_pr__res_high_po_1p41 l=15 $ about 3.9 kOhm

* feedback divider, 400 uA so that the pass device keeps enough gm at no load
xrbot fb vss vss sky130_fd_pr__res_high_po_1p41 l=7.49 $ 2 kOhm
xrtop vout fb vss sky130_fd_pr__res_high_po_1p41 l={(ratio-1)*8.696-1.206} $ the 1.206 um head equivalent keeps the ratio exact
xcff vout fb sky130_fd_pr__cap_mim_m3_1 w=65 l=65 $ 8.5 pF, phase lead near the unity-gain frequency at light load

* ripple feedforward
* The pass device's drain conductance lets vin ripple through, and the loop leaves it at about +80 degrees,
* rising with frequency. Cf puts the derivative of vin on fb, so the loop drives an opposite correction. Its
* size sits between the no-load and full-load residue of B and leaves A, with half of B's Rtop, close to both.
xcf vin fb sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF

* output discharge and decoupling
xdis vout enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Ten units whose length scales with ratio: 50 pF on vdd_osc for A and 100 pF on vdd_clk for B. B carries
* outbuf's charge of about 1 pC each half cycle at 4 GHz, which 100 pF holds to about 10 mV.
xcout0 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout1 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout2 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout3 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout4 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout5 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout6 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout7 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout8 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}
xcout9 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l={100*(ratio-1)}

* estimated wire loads
* The gate wire runs along the twenty pass units.
cwire_gp gp vss 40f
cwire_ga ga vss 5f
cwire_fb fb vss 5f
cwire_vrf vrf vss 5f
cwire_tail tail vss 3f

.ends ldo
