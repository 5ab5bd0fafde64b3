Benco output buffer from a small drain swing into 250 fF a side

* Corner and netlist, written beside this deck by benches/outbuf.tcl
.include header.spice
.include netlist.spice

.param supply=1.6
.param frequency=4.0e9
.param amplitude=0.3
.param tstop=14n

* vdd_clk is a pin supply here, in place of ldo B, so the current is the buffer's alone
vdd_clk vdd_clk 0 {supply}

* Drain stand-ins, 1.2 V with antiphase sines behind 100 ohm each
vdrain_p source_p 0 sin(1.2 {amplitude} {frequency})
vdrain_n source_n 0 sin(1.2 {-amplitude} {frequency})
rdrain_p source_p drv_p 100
rdrain_n source_n drv_n 100

xdut drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f

.options method=trap
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
let idd = -i(vdd_clk)
let iin_p = (v(source_p) - v(drv_p)) / 100
let iin_n = (v(source_n) - v(drv_n)) / 100
wrdata outbuf.txt v(drv_p) v(drv_n) v(clk_p) v(clk_n) idd iin_p iin_n
.endc
.end
