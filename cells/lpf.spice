* Loop filter

.subckt lpf vctrl vmid hold vdd vss

* Zero resistor, the same kind as the bias block's R_iref so that Icp R follows vref
xr vctrl mid vss sky130_fd_pr__res_high_po_0p35 l=17.6 $ 18.46 kOhm at typical, centres the crossover near 1.5 MHz on Kvco at lock

* C1, 40 pF in sixteen 2.5 pF plates
xc1_0 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF each, 2 fF/um^2 with the 0.15 um edge
xc1_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_2 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_3 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_4 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_5 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_6 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_7 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_8 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_9 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_10 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_11 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_12 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_13 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_14 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc1_15 mid vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* C2, 1.2 pF across the filter
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

* Hold switch to vmid
* l=0.3 keeps the off leakage at 125 C well under a nanoampere of pump current.
xholdn vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small beside R, so C1 reaches vmid with about R C1 = 0.75 us
xholdp vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Estimated wire loads
cwire_vctrl vctrl vss 20f
cwire_mid mid vss 20f
.ends lpf
