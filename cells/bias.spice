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
xmp3 na bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ large for matching, because vref follows the branch currents one to one
xmp4 nbx bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp5 n09 bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units against xq1
xq2b vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 nbx ne vss sky130_fd_pr__res_high_po_0p35 l=12.36 $ dVbe/R0 near 4 uA
xr1a na n1a vss sky130_fd_pr__res_high_po_0p35 l=65 $ R1 near 10 R0 cancels the Vbe slope
xr1b n1a vss vss sky130_fd_pr__res_high_po_0p35 l=65
xr1c nbx n1c vss sky130_fd_pr__res_high_po_0p35 l=65
xr1d n1c vss vss sky130_fd_pr__res_high_po_0p35 l=65

* core amplifier, low-threshold pair because Vbe falls to 0.55 V at 125 C
xma1 ga nbx ta vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ offset reaches vref about seven times over, so 160 um2 each
xma2 bg na ta vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xma3 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the load adds little offset
xma4 bg ga vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma5 ta nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbg bg vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ dominant pole, and holds Vsg of the mirror against vdd ripple

* core start-up, injects into na while the core carries less than the sink
xmp6 ny bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn7 ny nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA threshold, above the 3.5 uA the diodes-off state can carry
xmp8 na ny vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output string, 0.9 and 0.8 V taps
xra n09 n08 vss sky130_fd_pr__res_high_po_0p35 l=9.585
xrb1 n08 n06 vss sky130_fd_pr__res_high_po_0p35 l=20.15
xrc n06 vss vss sky130_fd_pr__res_high_po_0p35 l=62.46

* tail reference, 0.2 V
* The resistor is generic poly, whose sheet rises faster with temperature than
* the high poly of the core and the tail. This tilts vtail up at the slow, hot
* corner and down at the fast, cold one, where the pair's swing and so its
* average current would otherwise spread the tail current further.
xmp9 n02 bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of xmp5
xrt n02 vss sky130_fd_pr__res_generic_po w=0.5 l=180.1 $ about 20 kohm, sets 11 mA at code 40 at tt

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

* kick bg down while the core carries less than the sink
* The amplifier alone discharges bg with about 1 uA of its tail, which keeps the core off until vdd is near its
* final value at ss. xmp8 cannot help there, because it only lifts na to one Vbe.
xmk1 kick ny vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, drives one gate
xmk2 kick ny vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk3 bg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 uA, slews bg in well under 1 us

* time the settle, high while the multiplier or the core is off and for about 4 us after both run
* On a slow ramp at tt and ff the multiplier and the core come up together, so ny alone never falls.
xmt1 timer ny vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the timer within tens of ns
xmt7 su_n su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, light load on su
xmt8 su_n su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt9 timer su_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmt1
xmt2 timer ny tr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small against xrtm, which sets the time
xrtm tr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=120 $ about 700 kOhm
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF
xmt3 settle_n timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long pair, little crowbar current on the slow edge
xmt4 settle_n timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt5 settle settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the three switches
xmt6 settle settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the filters from four copies of xmp5 into four copies of the output string
* While settle is high it drives the filter capacitors directly, at a quarter of the string's impedance and
* four times its current, so vref and vmid settle in under 1 us instead of about 3 us of the filters.
xmr1 rep09 bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copies of xmp5
xmr2 rep09 bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmr3 rep09 bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmr4 rep09 bg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrra1 rep09 rep08 vss sky130_fd_pr__res_high_po_0p35 l=9.585
xrrb1 rep08 rep06 vss sky130_fd_pr__res_high_po_0p35 l=20.15
xrrc1 rep06 repb vss sky130_fd_pr__res_high_po_0p35 l=62.46
xrra2 rep09 rep08 vss sky130_fd_pr__res_high_po_0p35 l=9.585
xrrb2 rep08 rep06 vss sky130_fd_pr__res_high_po_0p35 l=20.15
xrrc2 rep06 repb vss sky130_fd_pr__res_high_po_0p35 l=62.46
xrra3 rep09 rep08 vss sky130_fd_pr__res_high_po_0p35 l=9.585
xrrb3 rep08 rep06 vss sky130_fd_pr__res_high_po_0p35 l=20.15
xrrc3 rep06 repb vss sky130_fd_pr__res_high_po_0p35 l=62.46
xrra4 rep09 rep08 vss sky130_fd_pr__res_high_po_0p35 l=9.585
xrrb4 rep08 rep06 vss sky130_fd_pr__res_high_po_0p35 l=20.15
xrrc4 rep06 repb vss sky130_fd_pr__res_high_po_0p35 l=62.46

* release the replica
* The taps let go first. The foot then opens over about 1 us, because a sudden rise of rep09 to vdd kicks bg
* through the copies and dips vref by 5 mV.
xmr5 repb release vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 mV at 40 uA
xrr release settle vss sky130_fd_pr__res_xhigh_po_0p35 l=120 $ about 700 kOhm with xcr, about 1 us
xcr release vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xms4 vref settle rep08 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold to pass 0.9 V, l=0.5 for low leakage
xms5 vmid settle rep09 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6 vtail settle n02 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypasses xrft, both ends at 0.2 V

* estimated wire loads
cwire_settle settle vss 6f
cwire_rep08 rep08 vss 4f
cwire_rep09 rep09 vss 4f

.ends bias
