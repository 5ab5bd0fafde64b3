* Benco loop model, pump and filter on transistors

.include corner_header.spice
.include corner_netlist.spice

.param v_lock=0.9 vdd_clk=1.6

vsupply vdd 0 {vdd}
vhigh high 0 {vdd_clk}

* UP alone, with its own bias block
vout_up out_up 0 {v_lock}
xbias_up iref_up vref_up vmid_up vgate_up vdd 0 bias
xcp_up high 0 0 high out_up iref_up vdd vdd 0 cp

* DN alone
vout_dn out_dn 0 {v_lock}
xbias_dn iref_dn vref_dn vmid_dn vgate_dn vdd 0 bias
xcp_dn 0 high high 0 out_dn iref_dn vdd vdd 0 cp

* Steer the operating point to the started bias blocks, because they have an off state as well
.nodeset v(vref_up)=0.8 v(vref_dn)=0.8

* Filter with the hold switch open, 1 A of AC into vctrl
iac 0 vctrl_ac dc 0 ac 1
vmid_ac vmid_ac 0 {v_lock}
rdc vctrl_ac vmid_ac 1g
xlpf_ac vctrl_ac vmid_ac 0 vdd 0 lpf

* Filter with the hold switch closed, 10 mV across it
vmid_hold vmid_hold 0 0.9
vhold_drive vctrl_hold vmid_hold 10m
xlpf_hold vctrl_hold vmid_hold vdd vdd 0 lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_up = i(vout_up)
let i_dn = -i(vout_dn)
let vmid = v(vmid_up)
let r_hold = 0.01 / abs(i(vhold_drive))
wrdata model_blocks_op.txt i_up i_dn vmid r_hold
ac lin 1 2meg 2meg
let vctrl_re = real(v(vctrl_ac))
let vctrl_im = imag(v(vctrl_ac))
let mid_re = real(v(xlpf_ac.mid))
let mid_im = imag(v(xlpf_ac.mid))
wrdata model_blocks_ac.txt vctrl_re vctrl_im mid_re mid_im
.endc
.end
