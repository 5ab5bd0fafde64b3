* Switched-resistor tail with replica gate bias
.subckt osc_tail tail vgate vtail b5 b4 b3 b2 b1 b0 vdd vss

* binary legs of poly resistor and switch, code 40 gives 11 mA at tt
* Legs above bit 2 repeat the bit 2 resistor, because shorter poly would be
* mostly contact resistance and track the others poorly over corners.

* bit 0
xr0 tail leg0 vss sky130_fd_pr__res_high_po_5p73 l=16.0 $ about 980 ohm
xsw0 leg0 b0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ on resistance a twentieth of the leg

* bit 1
xr1 tail leg1 vss sky130_fd_pr__res_high_po_5p73 l=7.36 $ half of bit 0
xsw1 leg1 b1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.2 ps=13.2 $ twice bit 0

* bit 2
xr2 tail leg2 vss sky130_fd_pr__res_high_po_5p73 l=3.04 $ a quarter of bit 0
xsw2 leg2 b2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=14.3 ps=14.3 $ four times bit 0

* bit 3
xr3_0 tail leg3 vss sky130_fd_pr__res_high_po_5p73 l=3.04 $ two bit 2 resistors
xr3_1 tail leg3 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xsw3 leg3 b3 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=13.92 pd=16.6 ps=16.6 $ eight times bit 0

* bit 4
xr4_0 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=3.04 $ four bit 2 resistors
xr4_1 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr4_2 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr4_3 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xsw4 leg4 b4 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=27.84 pd=21.3 ps=21.3 $ sixteen times bit 0

* bit 5
xr5_0 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04 $ eight bit 2 resistors
xr5_1 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr5_2 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr5_3 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr5_4 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr5_5 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr5_6 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xr5_7 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=3.04
xsw5 leg5 b5 vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=64 ad=55.68 as=55.68 pd=30.6 ps=30.6 $ 32 times bit 0

* replica of two pair fingers, 1/64 of the pair's width
* The replica's source sits on a copy of the tail 64 times higher, switched by
* the same bits, and the amplifier holds that source at vtail. The pair then
* runs at the replica's current density with its sources near vtail, so the
* tail current is vtail over the code's resistance whatever the threshold.
xrep vrep vrep rtail rtail sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 $ two of the pair's 5 um fingers, body on its source as the pair's
xrep_well rtail vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=22 $ own p-well over deep n-well
xrep_dnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32

* replica legs, narrow poly of the same sheet, 64 times each tail leg
xrr0 rtail rleg0 vss sky130_fd_pr__res_high_po_0p35 l=61.9
xrsw0 rleg0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 64 times the tail switch's resistance
xrr1 rtail rleg1 vss sky130_fd_pr__res_high_po_0p35 l=30.5
xrsw1 rleg1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr2 rtail rleg2 vss sky130_fd_pr__res_high_po_0p35 l=14.76
xrsw2 rleg2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr3 rtail rleg3 vss sky130_fd_pr__res_high_po_0p35 l=6.9
xrsw3 rleg3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr4 rtail rleg4 vss sky130_fd_pr__res_high_po_0p35 l=2.97
xrsw4 rleg4 b4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrr5 rtail rleg5 vss sky130_fd_pr__res_high_po_0p35 l=1.0
xrsw5 rleg5 b5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* replica feed from vdd
xfeed vrep amp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ 200 uA at the top code with 0.5 V across it at ss

* amplifier bias, about 4 uA
xrbias pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=35
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail atail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier, low-threshold PMOS inputs because both sit near 0.2 V
xin_r amir rtail atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_t amp vtail atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_a amir amir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmir_b amp amir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tie the compensation capacitor to vdd, so that the feed's gate follows vdd
* above the loop's bandwidth and the replica current does not.
xcomp amp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, dominant pole

* gate filter
xrgf vrep vgate vss sky130_fd_pr__res_xhigh_po_0p35 l=17 $ about 100 kohm
xcgf vgate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, corner near 800 kHz

* estimated wire loads
cwire_tail tail vss 20f
cwire_vrep vrep vss 5f
cwire_rtail rtail vss 5f
cwire_amp amp vss 3f
.ends osc_tail
