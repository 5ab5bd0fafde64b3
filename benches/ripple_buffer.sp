Benco output buffer under supply ripple through ldo B
.include "header.spice"
.include "netlist.spice"

* ripple on the pin, starting at its peak so that the op is a point on the wave
.param a_ripple=30m f_ripple=1e6
.param f_drain=4e9 v_drain=1.16 a_drain=0.68 i_rest=2.5m

vvdd vdd 0 dc {vdd} sin({vdd} {a_ripple} {f_ripple} 0 0 90)

* bias and ldo B, with the dividers and detector as a mean load beside the buffer
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xldo_b vdd vdd_clk vref vdd 0 ldo ratio=2.0
iload_b vdd_clk 0 {i_rest}

* drain stand-ins, 4 GHz sines in antiphase through 100 Ohm each
vdrain_p source_p 0 sin({v_drain} {a_drain} {f_drain})
vdrain_n source_n 0 sin({v_drain} {-a_drain} {f_drain})
rdrain_p source_p drv_p 100
rdrain_n source_n drv_n 100

* output buffer into its loads
xoutbuf drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drv_p clk_p vdd_clk vdd
tran 2p 1.02u 0 4p
wrdata ripple_buffer.txt v(drv_p) v(clk_p) v(vdd_clk) v(vdd)
.endc
.end
