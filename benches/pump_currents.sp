Benco pump currents with the output held at one voltage

.include header.spice
.include netlist.spice

.param supply=1.8 vdd_clk=1.6 v_out=0.9

* Each pump has its own bias block, and its gates are driven from a vdd_clk pin
vsupply vdd 0 {supply}
vhigh high 0 {vdd_clk}
vout_up out_up 0 {v_out}
vout_dn out_dn 0 {v_out}

* UP alone
xbias_up iref_up vref_up vmid_up vtail_up vdd 0 bias
xcp_up high 0 0 high out_up iref_up vdd vdd 0 cp

* DN alone
xbias_dn iref_dn vref_dn vmid_dn vtail_dn vdd 0 bias
xcp_dn 0 high high 0 out_dn iref_dn vdd vdd 0 cp

* UP and DN both on, pump disabled
vout_off out_off 0 {v_out}
xbias_off iref_off vref_off vmid_off vtail_off vdd 0 bias
xcp_off high 0 high 0 out_off iref_off 0 vdd 0 cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_up = i(vout_up)
let i_dn = -i(vout_dn)
let i_off_up = i(vout_off)
let v_one = v(vdd)
wrdata pump_currents.txt v_one i_up i_dn i_off_up
.endc
.end
