Benco detector reset pulse at lock
.include "header.spice"
.include "netlist.spice"

* lock voltage, reference period and edges
.param vlock=0.778 t_ref=8n t_edge=100p vhigh=1.6

vvdd vdd 0 {vdd}
vclk vdd_clk 0 {vhigh}

* reference and feedback in step, each through 50 Ohm
vref_source ref_source 0 pulse(0 {vdd} 2n {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref})
rref_source ref_source ref 50
vfb_source fb_source 0 pulse(0 {vhigh} 2n {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref})
rfb_source fb_source fb 50

* detector into the pump, whose output is held at the lock voltage
xpfd ref fb up upb dn dnb pe vdd_clk 0 pfd
xbias iref vref vmid vtail vdd 0 bias
xcp up upb dn dnb out iref vdd vdd 0 cp
vhold out 0 {vlock}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 31n 0 5p
wrdata noise_pfd.txt v(xpfd.qupb) v(xpfd.qdnb) v(ref) v(xpfd.refn) v(xpfd.ckr) v(xpfd.xup.sbs) v(xpfd.qup) v(xpfd.xdrvup.qn)
+ v(fb) v(xpfd.fbn) v(xpfd.ckf) v(xpfd.xdn.sbs) v(xpfd.qdn) v(xpfd.xdrvdn.qn)
.endc
.end
