Benco ldo bench, vdd_clk under the output buffer
* ldo B feeds outbuf, driven like the oscillator drains: they sit at 1.2 V and swing 0.67 V in opposite
* phase, each through 100 ohm. The first 250 ns cover the buffer's own start and the loop's recovery from
* the load step, and only the last 50 ns are kept.

* Corner and netlist, whose paths the ldo bench puts in place
.include header.spice
.include netlist.spice
.options method=trap

* supply
.param vdd=1.8

* bias with its pump diode, and a probe source on its supply and its iref
xbias iref vref vmid vtail vbias 0 bias
vbsense vdd vbias 0
visense iref idiode 0
xdiode idiode idiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

vdd vdd 0 {vdd}
xb vdd vclk vref vdd 0 ldo ratio=2.0
vdrp sdp 0 sin(1.2 0.67 4e9 0 0 0)
vdrn sdn 0 sin(1.2 0.67 4e9 0 0 180)
rdrp sdp drv_p 100
rdrn sdn drv_n 100
xout drv_p drv_n clk_p clk_n vclk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 300n 250n 5p
let idd = -i(vdd)
wrdata ldo_clk.txt v(vclk) v(clk_p) idd
.endc
.end
