Benco power-up, vdd ramped from 0 with the controller in Icarus

* Corner and netlist, written beside this deck by benches/power_up.tcl
.include header.spice
.include netlist.spice
.include cells_hd.spice

.param vdd=1.8
.param tstop=13u
.param r_source=1
.param l_source=1n
.param period=8n

* Supply pin through the package, the reset pin's test input and the restart request
* stimulus.spice is written beside this deck for each run. It holds vsupply, which ramps from 0 or
* starts at the supply, vpin, which is high except where the run pulses the reset pin, and vrestart.
.include stimulus.spice
rsupply supply supply_r {r_source}
lsupply supply_r vdd {l_source}

* Reference through 50 ohm with 100 ps edges
* The reference driver sits on its own supply, so it swings fully from the start.
vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100p} {period})
rref_source ref_source ref 50

* Bias on the vdd pin
* A kit resistor at the pump's input voltage takes iref.
xbias iref vref vmid vgate vdd 0 bias
xiref_load iref 0 0 sky130_fd_pr__res_high_po_0p35 l=34 $ about 35 kOhm, 0.7 V at 20 uA

* Top level's regulators, clk divider and reset gate, all on the vdd pin
* The oscillator is left off ldo A's output to keep the run short. It cannot draw current before
* ldo_en rises, because ldo A holds vdd_osc at ground through its discharge device until then.
xsupply ref clk rst_pin rst_n ldo_en vref vdd_osc vdd_clk vdd_div vdd vdd vdd 0 benco_supply

* Power-on reset, kit RC and the test input into a kit AND gate
* The RC lags the ramp by about 8 us at ss, so the gate, whose threshold follows vdd, releases rst_pin
* near the end of the ramp, earlier at tt and ff where the resistor is lower.
xpor_r vdd por 0 sky130_fd_pr__res_xhigh_po_0p35 l=117 $ about 800 kOhm
xpor_c por 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF
xpin_buf pin_source 0 0 vdd vdd pin sky130_fd_sc_hd__buf_2
xpor_gate por pin 0 0 vdd vdd rst_pin sky130_fd_sc_hd__and2_2

* Controller input buffers on vdd
xclk_buf clk 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_4
xrst_buf rst_n 0 0 vdd vdd rst_tree sky130_fd_sc_hd__buf_2
* cnt_clk, amp_hi and pe stay low while the oscillator is off
vquiet quiet 0 0

* Controller in Icarus
* The restart request drives the register port, which is digital, so it enters without a buffer.
aadc [clk_tree quiet rst_tree quiet quiet restart] [dclk dcnt_clk drst_n damp_hi dpe drestart] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
actrl [dclk dcnt_clk drst_n damp_hi dpe drestart] [dldo_en dlock dstate2 dstate1 dstate0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["power_up_ctrl.vvp"] delay=1p
adac [dldo_en] [set_ldo_en] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* State for the record only, into no load
astate [dstate2 dstate1 dstate0] [state2 state1 state0] to_analog

* ldo_en through a kit buffer on vdd
* The codes, hold and cp_en reach no block here, so they are left out of the wrapper's outputs.
xset_ldo_en set_ldo_en 0 0 vdd vdd ldo_en sky130_fd_sc_hd__buf_2

.options method=trap reltol=3e-3
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop
wrdata power_up.txt v(vdd) v(clk) v(rst_pin) v(rst_n) v(ldo_en) v(vdd_clk) v(vdd_div) v(vref) v(vdd_osc) v(por) v(state2) v(state1) v(state0)
.endc
.end
