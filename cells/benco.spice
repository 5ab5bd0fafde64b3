* Benco top level

* Detector, pump, filter and bias
.subckt benco_pump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd vss
xpfd ref fb up upb dn dnb pe vdd_clk vss pfd
xcp up upb dn dnb vctrl iref cp_en vdd vss cp
xlpf vctrl vmid hold vdd vss lpf
xbias iref vref vmid vtail vdd vss bias
* estimated wire loads, pfd to pump
cwire_up up vss 5f
cwire_upb upb vss 5f
cwire_dn dn vss 5f
cwire_dnb dnb vss 5f
.ends benco_pump

* Regulators, logic clock and reset gate
* These come up from the vdd pin before the controller raises ldo_en, and the
* power-up bench runs this group on its own. ldo C feeds only the first
* divider and its dummy, at 1.525 V so that their latch overshoot stays inside
* the device rule, and shares ldo B's input pin.
.subckt benco_supply ref clk rst_pin rst_n ldo_en vref vdd_osc vdd_clk vdd_div vdd vdd_a vdd_b vss
xldoa vdd_a vdd_osc vref ldo_en vss ldo ratio=1.5
xldob vdd_b vdd_clk vref vdd vss ldo ratio=2.0
xldoc vdd_b vdd_div vref vdd vss ldo ratio=1.90625
xdivref ref clk clkb vdd vss div2_static
xpower_good rst_pin rst_n vdd_clk vref vdd vss power_good
* estimated wire loads
cwire_clk clk vss 6f
cwire_clkb clkb vss 2f
cwire_rst_pin rst_pin vss 4f
.ends benco_supply

* Whole PLL
.subckt benco ref clk_p clk_n clk cnt_clk rst_pin rst_n amp_hi pe c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 hold cp_en ldo_en vdd vdd_a vdd_b vss
xpump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd vss benco_pump

* regulators, A soft-started, B and C on from power-up, clk divider and reset gate
xsupply ref clk rst_pin rst_n ldo_en vref vdd_osc vdd_clk vdd_div vdd vdd_a vdd_b vss benco_supply

* oscillator
xcore tank_p tank_n drv_p drv_n vctrl c3 c2 c1 c0 f2 f1 f0 tail vgate vdd_osc vss osc_core
* the drawn core's well junctions, which its extraction leaves out
xcore_well tail vdd_osc sky130_fd_pr__model__parasitic__diode_pw2dn area=734 perim=118
xcore_dnw vss vdd_osc sky130_fd_pr__model__parasitic__diode_ps2dn area=860 perim=126
xcoil tank_p tank_n vss vss coil
xchoke drv_p drv_n vdd_osc vss choke
xtail tail vgate vtail b5 b4 b3 b2 b1 b0 vdd vss osc_tail

* output buffer, peak detector and feedback dividers
* The dummy first divider keeps the two drains equally loaded, and its output
* carries a copy of the second divider's clock load.
xbuf drv_p drv_n clk_p clk_n vdd_clk vss outbuf
xpeakdet tank_p tank_n drv_p drv_n tail vgate amp_hi vdd_osc vdd vss peakdet
xdiv2a drv_p div2_q div2_qb vdd_div vss div2_drain
xdiv2a_dummy drv_n dummy_q dummy_qb vdd_div vss div2_drain
xdummy_load dummy_q vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xdiv2b div2_q div4_q div4_qb vdd_clk vss div2
xdiv8 div4_q fb vdd_clk vss div8

* feedback count clock
xdivfb fb cnt_clk cnt_clkb vdd_clk vss div2_keeper

* estimated wire loads
cwire_vctrl vctrl vss 10f
cwire_fb fb vss 8f
cwire_div2 div2_q vss 4f
cwire_div4 div4_q vss 4f
cwire_cnt cnt_clk vss 6f
cwire_cntb cnt_clkb vss 2f
cwire_amp_hi amp_hi vss 10f
.ends benco
