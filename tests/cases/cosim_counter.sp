* Co-simulation order test, a counter in Icarus

vclk clk 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 12n 0 12.1n 1.8)
aadc [clk rst_n] [dclk drst_n] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
acount [dclk drst_n] [dq3 dq2 dq1 dq0] counter
.model counter d_cosim simulation="ivlng" sim_args=["cosim_counter.vvp"] delay=1p
adac [dq3 dq2 dq1 dq0] [q3 q2 q1 q0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 100n
wrdata cosim_counter.txt v(q3) v(q2) v(q1) v(q0)
.endc
.end
