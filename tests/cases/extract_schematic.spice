* Two-device cell for the merge tests
.subckt pairs d s g vss top
xm d g s vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 $ four fingers
xv d g vss sky130_fd_pr__cap_var_lvt w=8 l=0.25 m=3 $ three fingers
xc top d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 top s sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr g vss vss sky130_fd_pr__res_high_po_0p35 l=20
.ends pairs
