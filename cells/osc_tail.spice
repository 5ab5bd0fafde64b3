* Switched-resistor tail
.subckt osc_tail tail b5 b4 b3 b2 b1 b0 vdd_osc vss

* binary legs of poly resistor and switch, code 40 gives 11 mA at tt
* Legs above bit 2 repeat the bit 2 resistor, because shorter poly would be
* mostly contact resistance and track the others poorly over corners.

* bit 0
xr0 tail leg0 vss sky130_fd_pr__res_high_po_5p73 l=7.1 $ about 470 ohm, 0.25 mA a step at tt
xsw0 leg0 b0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ on resistance a tenth of the leg

* bit 1
xr1 tail leg1 vss sky130_fd_pr__res_high_po_5p73 l=2.95 $ half of bit 0
xsw1 leg1 b1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.2 ps=13.2 $ twice bit 0

* bit 2
xr2 tail leg2 vss sky130_fd_pr__res_high_po_5p73 l=0.88 $ a quarter of bit 0
xsw2 leg2 b2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=14.3 ps=14.3 $ four times bit 0

* bit 3
xr3_0 tail leg3 vss sky130_fd_pr__res_high_po_5p73 l=0.88 $ two bit 2 resistors
xr3_1 tail leg3 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xsw3 leg3 b3 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=13.92 pd=16.6 ps=16.6 $ eight times bit 0

* bit 4
xr4_0 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=0.88 $ four bit 2 resistors
xr4_1 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr4_2 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr4_3 tail leg4 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xsw4 leg4 b4 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=27.84 pd=21.3 ps=21.3 $ sixteen times bit 0

* bit 5
xr5_0 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88 $ eight bit 2 resistors
xr5_1 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr5_2 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr5_3 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr5_4 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr5_5 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr5_6 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xr5_7 tail leg5 vss sky130_fd_pr__res_high_po_5p73 l=0.88
xsw5 leg5 b5 vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=64 ad=55.68 as=55.68 pd=30.6 ps=30.6 $ 32 times bit 0

* estimated wire loads
cwire_tail tail vss 20f
.ends osc_tail
