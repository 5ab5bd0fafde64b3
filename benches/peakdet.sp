Benco peak detector on the running oscillator, tail code ramped

* Corner and netlist, written beside this deck by benches/peakdet.tcl
.include header.spice
.include netlist.spice
.include cells_hd.spice

.param vdd=1.8
.param coarse=8
.param fine=4
.param vctrl=0.9
.param start_code=16
.param stop_code=63
.param hold=6n
.param dwell=1n
.param kick=0.3
.param tstep=5p
.param tstop=60n

* chip supply, bias and regulators
vvdd vdd 0 {vdd}
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xldo_a vdd vdd_osc vref ldo_en 0 ldo ratio=1.5
xldo_b vdd vdd_clk vref vdd 0 ldo ratio=2.0

* Band, fine code and enable through kit buffers
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vset_ldo_en set_ldo_en 0 {vdd}
xbuf_ldo_en set_ldo_en 0 0 vdd vdd ldo_en sky130_fd_sc_hd__buf_2
bset_c3 set_c3 0 v={vdd * bit(coarse, 3)}
bset_c2 set_c2 0 v={vdd * bit(coarse, 2)}
bset_c1 set_c1 0 v={vdd * bit(coarse, 1)}
bset_c0 set_c0 0 v={vdd * bit(coarse, 0)}
bset_f2 set_f2 0 v={vdd * bit(fine, 2)}
bset_f1 set_f1 0 v={vdd * bit(fine, 1)}
bset_f0 set_f0 0 v={vdd * bit(fine, 0)}
xbuf_c3 set_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c2 set_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c1 set_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c0 set_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_f2 set_f2 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
xbuf_f1 set_f1 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
xbuf_f0 set_f0 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2

* Tail code, held at start_code and then raised by one every dwell
bcode code 0 v={min(stop_code, start_code + floor(max(0, time - hold) / dwell))}
bset_b5 set_b5 0 v={vdd * bit(v(code), 5)}
bset_b4 set_b4 0 v={vdd * bit(v(code), 4)}
bset_b3 set_b3 0 v={vdd * bit(v(code), 3)}
bset_b2 set_b2 0 v={vdd * bit(v(code), 2)}
bset_b1 set_b1 0 v={vdd * bit(v(code), 1)}
bset_b0 set_b0 0 v={vdd * bit(v(code), 0)}
xbuf_b5 set_b5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 set_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 set_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 set_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 set_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 set_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* Control voltage through the filter's resistor, loaded by its C2
vtune tune 0 {vctrl}
xrtune tune vctrl 0 sky130_fd_pr__res_high_po_0p35 l=12
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* Oscillator
xcore tank_p tank_n drv_p drv_n vctrl c3 c2 c1 c0 f2 f1 f0 tail vgate vdd_osc 0 osc_core
xcoil tank_p tank_n 0 0 coil
xchoke drv_p drv_n vdd_osc 0 choke
xtail tail vgate vtail b5 b4 b3 b2 b1 b0 vdd 0 osc_tail

* Loads on the drains
xoutbuf drv_p drv_n clk_p clk_n vdd_clk 0 outbuf
cload_p clk_p 0 250f
cload_n clk_n 0 250f
xdiv_first drv_p q_first qb_first vdd 0 div2_drain
xdiv_second q_first q_second qb_second vdd_clk 0 div2
xdiv_dummy drv_n q_dummy qb_dummy vdd 0 div2_drain
xdummy_load q_dummy 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xpeakdet tank_p tank_n drv_p drv_n vgate amp_hi vdd_osc vdd 0 peakdet
xamp_load amp_hi 0 0 vdd vdd amp_hi_sync sky130_fd_sc_hd__buf_2

* Kick the tank through the coil's current
.ic v(tank_p)={kick} v(tank_n)={-kick}
.options method=trap
.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n drv_p drv_n xcore.gate_p xcore.gate_n tail code amp_hi xpeakdet.hit xpeakdet.rep_p xpeakdet.rep_n xpeakdet.dsum @m.xcore.xpair_p.msky130_fd_pr__nfet_01v8[vth] @m.xcore.xpair_n.msky130_fd_pr__nfet_01v8[vth]
tran $&tstep $&tstop 0 $&tstep
let vth_p = @m.xcore.xpair_p.msky130_fd_pr__nfet_01v8[vth]
let vth_n = @m.xcore.xpair_n.msky130_fd_pr__nfet_01v8[vth]
wrdata peakdet.txt v(tank_p) v(tank_n) v(drv_p) v(drv_n) v(xcore.gate_p) v(xcore.gate_n) v(code) v(amp_hi) v(xpeakdet.hit) vth_p vth_n v(xpeakdet.rep_p) v(xpeakdet.rep_n) v(xpeakdet.dsum)
.endc
.end
