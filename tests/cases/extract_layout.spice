* pairs, extracted by Magic
.subckt pairs d s g vss top
X0 s g d vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 s g d vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=2.0 ps=12.0 w=5 l=0.15
X4 d g vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
X5 d g vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
X6 d g vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
X7 top s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 top d sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 g vss vss sky130_fd_pr__res_high_po_0p35 l=20
Cw0 d g 5.0437e-16
Cw1 d s 3.90538e-15
.ends pairs
