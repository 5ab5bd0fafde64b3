* Benco loop model, phase step from lock

* Oscillator fit
.param band0=4.45g band1=4.40g band2=4.34g band3=4.29g band4=4.23g band5=4.18g band6=4.12g band7=4.07g
.param band8=4.01g band9=3.96g band10=3.90g band11=3.85g band12=3.79g band13=3.74g band14=3.68g band15=3.63g
.param fine_step=-16meg kvco=120meg vc0=0.9 tdiv=0
.param amp0=0 amp16=0.8 amp32=1.6 amp48=2.2 amp63=2.6

* Pump and filter fit
.param icp_up=200u icp_dn=200u r_filter=18.46k c1=40p c2=1.2p

* Codes and start
.param coarse=8 fine=4 bias=40 v_start=0.9 step_time=500p
.param fref=125meg vlogic=1.8
.param phi0={-2 * 3.141592653589793 * step_time * fref}

* Codes as logic levels
vc3 c3 0 {vlogic * (floor(coarse / 8) - 2 * floor(coarse / 16))}
vc2 c2 0 {vlogic * (floor(coarse / 4) - 2 * floor(coarse / 8))}
vc1 c1 0 {vlogic * (floor(coarse / 2) - 2 * floor(coarse / 4))}
vc0 c0 0 {vlogic * (coarse - 2 * floor(coarse / 2))}
vf2 f2 0 {vlogic * (floor(fine / 4) - 2 * floor(fine / 8))}
vf1 f1 0 {vlogic * (floor(fine / 2) - 2 * floor(fine / 4))}
vf0 f0 0 {vlogic * (fine - 2 * floor(fine / 2))}
vb5 b5 0 {vlogic * (floor(bias / 32) - 2 * floor(bias / 64))}
vb4 b4 0 {vlogic * (floor(bias / 16) - 2 * floor(bias / 32))}
vb3 b3 0 {vlogic * (floor(bias / 8) - 2 * floor(bias / 16))}
vb2 b2 0 {vlogic * (floor(bias / 4) - 2 * floor(bias / 8))}
vb1 b1 0 {vlogic * (floor(bias / 2) - 2 * floor(bias / 4))}
vb0 b0 0 {vlogic * (bias - 2 * floor(bias / 2))}
vcp_en cp_en 0 {vlogic}

* Oscillator and dividers
nosc vctrl c3 c2 c1 c0 f2 f1 f0 b5 b4 b3 b2 b1 b0 fb cnt_clk phase amp 0 osc_fit
.model osc_fit benco_osc band0={band0} band1={band1} band2={band2} band3={band3} band4={band4}
+ band5={band5} band6={band6} band7={band7} band8={band8} band9={band9} band10={band10} band11={band11}
+ band12={band12} band13={band13} band14={band14} band15={band15} fine_step={fine_step} kvco={kvco} vc0={vc0}
+ amp0={amp0} amp16={amp16} amp32={amp32} amp48={amp48} amp63={amp63} fref={fref} vlogic={vlogic}
+ phi0={phi0} tdiv={tdiv}

* Detector and pump
npump vctrl phase cp_en pe 0 pump_fit
.model pump_fit benco_pump icp_up={icp_up} icp_dn={icp_dn} fref={fref} vlogic={vlogic}

* Filter
rfilter vctrl mid {r_filter}
cfilter1 mid 0 {c1}
cfilter2 vctrl 0 {c2}

.ic v(vctrl)={v_start} v(mid)={v_start}

.options method=trap

.control
set num_threads=1
pre_osdi build/osdi/benco_osc.osdi
pre_osdi build/osdi/benco_pump.osdi
set wr_singlescale
set wr_vecnames
tran 160p 4.5u 0 160p
wrdata model_step.txt v(phase) v(vctrl)
.endc
.end
