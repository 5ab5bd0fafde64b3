* Benco loop model, lock from reset

* Oscillator fit
.param band0=4.45g band1=4.40g band2=4.34g band3=4.29g band4=4.23g band5=4.18g band6=4.12g band7=4.07g
.param band8=4.01g band9=3.96g band10=3.90g band11=3.85g band12=3.79g band13=3.74g band14=3.68g band15=3.63g
.param fine_step=-16meg kvco=120meg vc0=0.9 tdiv=0
.param amp0=0 amp16=0.8 amp32=1.6 amp48=2.2 amp63=2.6

* Peak detector trip, tank differential amplitude in V
.param amp_trip=2.0

* Pump and filter fit
.param icp_up=200u icp_dn=200u r_filter=18.46k c1=40p c2=1.2p vmid=0.9 r_hold=10k

.param fref=125meg vlogic=1.8 t_reset=100n

* Controller clock, the reference halved, and reset
vclk clk 0 pulse(0 {vlogic} {0.5 / fref} 100p 100p {1 / fref - 100p} {2 / fref})
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vlogic})

* Peak detector, a comparator on the model's tank amplitude at the measured trip
bamp_hi amp_hi 0 v = {vlogic} * 0.5 * (1 + tanh((v(amp) - {amp_trip}) / 0.01))

* Controller in Icarus
aadc [clk cnt_clk rst_n amp_hi pe] [dclk dcnt_clk drst_n damp_hi dpe] to_logic
.model to_logic adc_bridge in_low=0.8 in_high=0.8 rise_delay=1p fall_delay=1p
actrl [dclk dcnt_clk drst_n damp_hi dpe]
+ [dc3 dc2 dc1 dc0 df2 df1 df0 db5 db4 db3 db2 db1 db0 dhold dcp_en dldo_en dlock
+  dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["build/cosim/model_ctrl.vvp"] delay=1p
adac [dc3 dc2 dc1 dc0 df2 df1 df0 db5 db4 db3 db2 db1 db0 dhold dcp_en dldo_en dlock]
+ [c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 hold cp_en ldo_en lock] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* Oscillator and dividers
nosc vctrl c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 fb cnt_clk phase amp 0 osc_fit
.model osc_fit benco_osc band0={band0} band1={band1} band2={band2} band3={band3} band4={band4}
+ band5={band5} band6={band6} band7={band7} band8={band8} band9={band9} band10={band10} band11={band11}
+ band12={band12} band13={band13} band14={band14} band15={band15} fine_step={fine_step} kvco={kvco} vc0={vc0}
+ amp0={amp0} amp16={amp16} amp32={amp32} amp48={amp48} amp63={amp63} fref={fref} vlogic={vlogic}
+ tdiv={tdiv}

* Detector and pump
npump vctrl phase cp_en pe 0 pump_fit
.model pump_fit benco_pump icp_up={icp_up} icp_dn={icp_dn} fref={fref} vlogic={vlogic}

* Filter with its hold switch to vmid
rfilter vctrl mid {r_filter}
cfilter1 mid 0 {c1}
cfilter2 vctrl 0 {c2}
vvmid vmid 0 {vmid}
shold vctrl vmid hold 0 hold_switch
.model hold_switch sw vt=0.9 vh=0.1 ron={r_hold} roff=1t

.ic v(vctrl)={vmid} v(mid)={vmid}

.options method=trap interp
.control
set num_threads=1
pre_osdi build/osdi/benco_osc.osdi
pre_osdi build/osdi/benco_pump.osdi
set wr_singlescale
set wr_vecnames
tran 1n 160u 0 160p
wrdata model_lock.txt v(phase) v(lock) v(vctrl) v(cp_en) v(hold) v(ldo_en) v(c3) v(c2) v(c1) v(c0) v(f2) v(f1) v(f0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
