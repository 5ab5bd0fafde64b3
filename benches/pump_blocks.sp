* Detector, pump, filter, bias and regulator B, with the hold switch open
vsupply vdd 0 {vdd}
xpump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd 0 benco_pump
xldob vdd vdd_clk vref vdd 0 ldo ratio=2.0
vhold_in hold_in 0 0
xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
