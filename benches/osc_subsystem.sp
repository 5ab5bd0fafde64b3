* Benco oscillator with coil, choke, tail, regulators and loads

* chip supply pin
vvdd vdd 0 {vdd}

* bias, with the pump's input diode as the iref load
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* regulators
xldo_a vdd vdd_osc vref ldo_en 0 ldo ratio=1.5
xldo_b vdd vdd_clk vref vdd 0 ldo ratio=2.0
xldo_c vdd vdd_div vref vdd 0 ldo ratio=1.90625

* codes and enables through kit buffers, set by osc_codes.sp
vset_c3 set_c3 0 0
xbuf_c3 set_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
vset_c2 set_c2 0 0
xbuf_c2 set_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
vset_c1 set_c1 0 0
xbuf_c1 set_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
vset_c0 set_c0 0 0
xbuf_c0 set_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
vset_f2 set_f2 0 0
xbuf_f2 set_f2 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
vset_f1 set_f1 0 0
xbuf_f1 set_f1 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
vset_f0 set_f0 0 0
xbuf_f0 set_f0 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
vset_b5 set_b5 0 0
xbuf_b5 set_b5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
vset_b4 set_b4 0 0
xbuf_b4 set_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
vset_b3 set_b3 0 0
xbuf_b3 set_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vset_b2 set_b2 0 0
xbuf_b2 set_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vset_b1 set_b1 0 0
xbuf_b1 set_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vset_b0 set_b0 0 0
xbuf_b0 set_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vset_ldo_en set_ldo_en 0 0
xbuf_ldo_en set_ldo_en 0 0 vdd vdd ldo_en sky130_fd_sc_hd__buf_2

* control voltage through the filter's resistor, loaded by its C2
vtune tune 0 0.9
xrtune tune vctrl 0 sky130_fd_pr__res_high_po_0p35 l=12
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* oscillator
xcore tank_p tank_n drv_p drv_n vctrl c3 c2 c1 c0 f2 f1 f0 tail vgate vdd_osc 0 osc_core
* the drawn core's well junctions, which its extraction leaves out
xcore_well tail vdd_osc sky130_fd_pr__model__parasitic__diode_pw2dn area=734 perim=118
xcore_dnw 0 vdd_osc sky130_fd_pr__model__parasitic__diode_ps2dn area=860 perim=126
xcoil tank_p tank_n 0 0 coil
xchoke drv_p drv_n vdd_osc 0 choke
vsense_tail tail tail_s 0
xtail tail_s vgate vtail b5 b4 b3 b2 b1 b0 vdd 0 osc_tail

* loads on the drains
xoutbuf drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f
xdiv_first drv_p q_first qb_first vdd_div 0 div2_drain
xdiv_second q_first q_second qb_second vdd_clk 0 div2
* the dummy balances the drains, and its output carries the next stage's clock load
xdiv_dummy drv_n q_dummy qb_dummy vdd_div 0 div2_drain
xdummy_load q_dummy 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xpeakdet tank_p tank_n drv_p drv_n tail vgate amp_hi vdd_osc vdd 0 peakdet
xamp_load amp_hi 0 0 vdd vdd amp_hi_sync sky130_fd_sc_hd__buf_2
