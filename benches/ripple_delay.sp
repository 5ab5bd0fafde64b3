Benco divider and buffer delay against their supplies
.include "header.spice"
.include "netlist.spice"

* drain stand-ins, 4 GHz sines in antiphase through 100 Ohm each
.param f_drain=4e9 v_drain=1.2 a_drain=0.67 vhigh=1.6 vfirst=1.525

* supply offsets, one raised in each of the runs beside the base run
.param dv_div=0 dv_clk=0
vdiv vdd_div 0 {vfirst+dv_div}
vclk vdd_clk 0 {vhigh+dv_clk}

vdrain_p source_p 0 sin({v_drain} {a_drain} {f_drain})
vdrain_n source_n 0 sin({v_drain} {-a_drain} {f_drain})
rdrain_p source_p drv_p 100
rdrain_n source_n drv_n 100

* output buffer into its loads
xoutbuf drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f

* first divider on ldo C's 1.525 V, then the second and div8 on vdd_clk
xdiv_first drv_p q_first qb_first vdd_div 0 div2_drain
xdiv_second q_first q_second qb_second vdd_clk 0 div2
xdiv8 q_second fb vdd_clk 0 div8

* fb loaded by the counter divider and by the detector's input inverter into its second
* The rest of the detector hangs behind those two gates and would double the run's time.
xdivfb fb cnt_clk cnt_clkb vdd_clk 0 div2_keeper
xfb1 fb fbn vdd_clk 0 pfd_inv wn=1 wp=2
xfb2 fbn ckf vdd_clk 0 pfd_inv wn=2 wp=4
cwire_fb fb 0 8f
cwire_first q_first 0 4f
cwire_second q_second 0 4f

* dummy first divider on the other drain
xdiv_dummy drv_n q_dummy qb_dummy vdd_div 0 div2_drain
xdummy_load q_dummy 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drv_p clk_p q_first q_second fb vdd_div vdd_clk
tran 1p 14n 0 1p
wrdata ripple_delay.txt v(drv_p) v(clk_p) v(q_first) v(q_second) v(fb) v(vdd_div) v(vdd_clk)
.endc
.end
