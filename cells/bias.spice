* Bias and reference

.subckt bias iref vref vmid vtail vdd vss

* beta multiplier
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cell, l=2 for matching
xmn2 pb nb rb vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=5.22 as=6.38 pd=40.6 ps=48.6 $ K=8 against xmn1
xrb rb vss vss sky130_fd_pr__res_high_po_0p35 l=16 $ about 17k, sets roughly 5 uA
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up, off once nb rises
xms1a sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series for about 1 uA
xms1b su vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 su nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ must overpower the pull-up with nb near threshold, and low Vt because the injector lifts nb only to about 0.56 V when cold at 1.71 V
xms3 pb su nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bandgap core, Vbe/R1 plus dVbe/R0 in every branch
xmp3 na bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ l=2 keeps the three branches matched over 0.3 V of drain spread
xmp4 nbx bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp5 n09 bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units against xq1
xq2b vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 nbx ne vss sky130_fd_pr__res_high_po_0p35 l=12 $ dVbe/R0 near 4 uA
xr1a na n1a vss sky130_fd_pr__res_high_po_0p35 l=65 $ R1 near 10 R0 cancels the Vbe slope
xr1b n1a vss vss sky130_fd_pr__res_high_po_0p35 l=65
xr1c nbx n1c vss sky130_fd_pr__res_high_po_0p35 l=65
xr1d n1c vss vss sky130_fd_pr__res_high_po_0p35 l=65

* core amplifier, low-threshold pair because Vbe falls to 0.55 V at 125 C
xma1 ga nbx ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 bg na ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 bg ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma5 ta nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbg bg vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ dominant pole, and holds Vsg of the mirror against vdd ripple

* core start-up, injects into na while the core carries less than the sink
xmp6 ny bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmn7 ny nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA threshold, above the 3.5 uA the diodes-off state can carry
xmp8 na ny vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output string, 0.9 and 0.8 V taps
xra n09 n08 vss sky130_fd_pr__res_high_po_0p35 l=9.5
xrb1 n08 n06 vss sky130_fd_pr__res_high_po_0p35 l=19.97
xrc n06 vss vss sky130_fd_pr__res_high_po_0p35 l=61.9

* tail reference, 0.2 V
* The resistor is generic poly, whose sheet rises faster with temperature than
* the high poly of the core and the tail. This tilts vtail up at the slow, hot
* corner and down at the fast, cold one, where the pair's swing and so its
* average current would otherwise spread the tail current further.
xmp9 n02 bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of xmp5
xrt n02 vss sky130_fd_pr__res_generic_po w=0.5 l=179 $ about 20 kohm, sets 11 mA at code 40 at tt

* output filters
xrfv n08 vref vss sky130_fd_pr__res_high_po_0p35 l=100
xcfv vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, corner near 80 kHz with the string
xrfm n09 vmid vss sky130_fd_pr__res_high_po_0p35 l=200
xcfm vmid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrft n02 vtail vss sky130_fd_pr__res_high_po_0p35 l=200 $ tail reference for the replica, 0.2 V
xcft vtail vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* iref, vref forced across R_iref
xmi1 gx nx ti vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 gi vref ti vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi3 gx gx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4 gi gx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi5 ti nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi6 nx gi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmi7 iref gi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ copy of xmi6, both drains near 0.7 V
xriref nx vss vss sky130_fd_pr__res_high_po_0p35 l=39 $ 0.8 V / 40k = 20 uA
xcgi gi vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias
