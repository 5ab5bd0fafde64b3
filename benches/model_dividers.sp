* Benco loop model, divider and buffer delays on transistors

.include corner_header.spice
.include corner_netlist.spice

.param v_drain=1.2 a_drain=0.5 f_osc=4g r_drain=50 i_clk_load=0 i_div_load=0

vsupply vdd 0 {vdd}

* Bias and regulators B and C
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xldob vdd vdd_clk vref vdd 0 ldo ratio=2.0
xldoc vdd vdd_div vref vdd 0 ldo ratio=1.90625

* Steer the operating point to the started regulators, because they have an off state as well
.nodeset v(vdd_clk)=1.6 v(vdd_div)=1.525 v(vref)=0.8

* Op-only sinks for the stages' switching current
* The operating point finds the dividers and buffer still, drawing a fraction
* of their running current. These sinks make up the difference until the
* stages take over at t = 0, so ldo B and ldo C start under their running load
* and vdd_clk does not sag for the first 20 ns.
iload_clk vdd_clk 0 pwl(0 {i_clk_load} 20p 0)
iload_div vdd_div 0 pwl(0 {i_div_load} 20p 0)

* Drains, a differential sine through the tank's source resistance
vdrive_p drive_p 0 sin({v_drain} {a_drain} {f_osc} 0 0 0)
vdrive_n drive_n 0 sin({v_drain} {a_drain} {f_osc} 0 0 180)
rdrive_p drive_p drv_p {r_drain}
rdrive_n drive_n drv_n {r_drain}

* Feedback chain as in the top level, with the detector and counter divider as fb's load
xdiv2a drv_p div2_q div2_qb vdd_div 0 div2_drain
xdiv2a_dummy drv_n dummy_q dummy_qb vdd_div 0 div2_drain
xdummy_load dummy_q 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xdiv2b div2_q div4_q div4_qb vdd_clk 0 div2
xdiv8 div4_q fb vdd_clk 0 div8
xpfd 0 fb up upb dn dnb pe vdd_clk 0 pfd
xdivfb fb cnt_clk cnt_clkb vdd_clk 0 div2_keeper
cwire_fb fb 0 8f
cwire_div2 div2_q 0 4f
cwire_div4 div4_q 0 4f

* Output buffer with its load
xbuf drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drv_p div2_q div4_q fb clk_p vdd_clk vdd_div
tran 5p 24n 0 5p
wrdata model_dividers.txt v(drv_p) v(div2_q) v(div4_q) v(fb) v(clk_p) v(vdd_clk) v(vdd_div)
.endc
.end
