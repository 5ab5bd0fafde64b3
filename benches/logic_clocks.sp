Benco logic clock dividers, static clk divider and TSPC cnt_clk divider with keepers

* Corner and netlist, written beside this deck by benches/logic_clocks.tcl
.include header.spice
.include netlist.spice
.include cells_hd.spice

.param vdd=1.8
.param supply_clk=1.6
.param period=8n
.param tstop=170n

vvdd vdd 0 {vdd}
vvdd_clk vdd_clk 0 {supply_clk}

* Reference and feedback through 50 ohm with 100 ps edges
vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100p} {period})
rref_source ref_source ref 50
vfb_source fb_source 0 pulse(0 {supply_clk} 1n 100p 100p {period / 2 - 100p} {period})
rfb_source fb_source fb 50

* Dividers, each loaded by a clock buffer of the controller
xstatic ref clk clkb vdd 0 div2_static
xkeeper fb cnt_clk cnt_clkb vdd_clk 0 div2_keeper
xplain fb plain_q plain_qb vdd_clk 0 div2
xload_clk clk 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_4
xload_cnt cnt_clk 0 0 vdd_clk vdd_clk cnt_tree sky130_fd_sc_hd__clkbuf_4
xload_plain plain_q 0 0 vdd_clk vdd_clk plain_tree sky130_fd_sc_hd__clkbuf_4

.options method=trap
.csparam tstop={tstop}
.csparam period={period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = $&period / 400
tran $&step $&tstop
wrdata logic_clocks.txt v(ref) v(fb) v(clk) v(cnt_clk) v(plain_q) v(xkeeper.n1) v(xkeeper.n2) v(xkeeper.s3)
.endc
.end
