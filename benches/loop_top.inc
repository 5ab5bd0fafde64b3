* Benco top level for the loop bench's transistor decks
* The reference source comes before this file and the start state after it, in
* the deck that includes it. The band, fine and bias codes and cp_en are
* parameters of that deck, 1 or 0, and reach the top level through kit
* buffers. Both outputs carry 250 fF, and rst_n and amp_hi a kit buffer each,
* as the controller loads them.

rref_source ref_source ref 50

xtop ref clk_p clk_n clk cnt_clk rst_pin rst_n amp_hi pe c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 hold cp_en ldo_en vdd vdd_a vdd_b 0 benco
cload_p clk_p 0 250f
cload_n clk_n 0 250f
xload_rst_n rst_n 0 0 vdd vdd rst_n_ctrl sky130_fd_sc_hd__buf_2
xload_amp_hi amp_hi 0 0 vdd vdd amp_hi_ctrl sky130_fd_sc_hd__buf_2
vset_rst_pin set_rst_pin 0 {vdd}
xset_rst_pin set_rst_pin 0 0 vdd vdd rst_pin sky130_fd_sc_hd__buf_2
vset_c0 set_c0 0 {code_c0*vdd}
xset_c0 set_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
vset_c1 set_c1 0 {code_c1*vdd}
xset_c1 set_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
vset_c2 set_c2 0 {code_c2*vdd}
xset_c2 set_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
vset_c3 set_c3 0 {code_c3*vdd}
xset_c3 set_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
vset_f0 set_f0 0 {code_f0*vdd}
xset_f0 set_f0 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
vset_f1 set_f1 0 {code_f1*vdd}
xset_f1 set_f1 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
vset_f2 set_f2 0 {code_f2*vdd}
xset_f2 set_f2 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
vset_b0 set_b0 0 {code_b0*vdd}
xset_b0 set_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vset_b1 set_b1 0 {code_b1*vdd}
xset_b1 set_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vset_b2 set_b2 0 {code_b2*vdd}
xset_b2 set_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vset_b3 set_b3 0 {code_b3*vdd}
xset_b3 set_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vset_b4 set_b4 0 {code_b4*vdd}
xset_b4 set_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
vset_b5 set_b5 0 {code_b5*vdd}
xset_b5 set_b5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
vset_hold set_hold 0 0
xset_hold set_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vset_ldo_en set_ldo_en 0 {vdd}
xset_ldo_en set_ldo_en 0 0 vdd vdd ldo_en sky130_fd_sc_hd__buf_2
vset_cp_en set_cp_en 0 {code_cp_en*vdd}
xset_cp_en set_cp_en 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
