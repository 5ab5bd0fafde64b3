* Benco settling run
* Detector, pump, filter, bias and regulator B stay on transistors; the
* oscillator and dividers are the phase-domain model that the loop bench fits
* at this corner. The reference edge starts at time zero, and the feedback
* edge follows the reference's 50% point by the model's step, as in the
* model's own step run. Loads follow the top level: the static divider on ref,
* the keeper divider and wire on fb, and on vctrl its wire and the varactor
* network seen through its coupling capacitors. vtail and vref drive only
* gates elsewhere.

* Corner, netlist, top level and kit cells, whose paths the loop bench puts in place
.include header.spice
.include netlist.spice
.include ../cells/benco.spice
.include stdcells.spice

* At the default reltol of 1e-3 the error wandered by 10 ps from cycle to
* cycle, twice the settling tolerance. No device bypass: this deck finds its
* own operating point, and with bypass the pre-run's put the bias block in its
* zero-current state (note "Loop bench time").
.options method=trap reltol=1e-4

* Fitted oscillator, reference, start and checks, set by the loop bench
* The loop bench writes each value into the text as it computed it.
.param loop_f0=4e9 loop_kvco=90e6 loop_divide=32 loop_phi0=0
.param loop_t_high=3.9e-9 loop_t_ref=8e-9 loop_v_start=0.9
.param loop_first=1.25e-6 loop_limit=11e-6 loop_step=0.25e-6 loop_hold=1e-6 loop_spread=0.0039

vsupply vdd 0 {vdd}
vsupply_b vdd_b 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 0 100p 100p {loop_t_high} {loop_t_ref})
rref_source ref_source ref 50

xpump ref fb vctrl pe hold cp_en vref vmid vtail vdd_clk vdd 0 benco_pump
xldob vdd_b vdd_clk vref vdd 0 ldo ratio=2.0
nosc vctrl fb phase 0 phase_osc_model
.model phase_osc_model phase_osc f0={loop_f0} kvco={loop_kvco} vc0=0.9 n={loop_divide} vhigh=1.6 cin=0 phi0={loop_phi0}
vset_hold set_hold 0 0
xset_hold set_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vset_cp_en set_cp_en 0 {vdd}
xset_cp_en set_cp_en 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2

* next stages
xdivref ref clk clkb vdd 0 div2_static
xdivfb fb cnt_clk cnt_clkb vdd_clk 0 div2_keeper
xvaractors vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
cwire_vctrl vctrl 0 10f
cwire_fb fb 0 8f
cwire_clk clk 0 6f
cwire_cnt cnt_clk 0 6f
cwire_clkb clkb 0 2f
cwire_cntb cnt_clkb 0 2f

.ic v(vctrl)={loop_v_start} v(xpump.xlpf.mid)={loop_v_start} v(xpump.xpfd.qup)=0 v(xpump.xpfd.qdn)=0

* The run is checked every loop_step from loop_first and ends once the
* model's phase output has stayed within loop_spread over the last
* loop_hold, which bounds the spread of the edge errors, or at loop_limit.
.control
set num_threads=1
pre_osdi ../build/osdi/phase_osc.osdi
set wr_singlescale
set wr_vecnames
save ref fb phase vctrl xpump.xlpf.mid vdd_clk vref vmid vtail xpump.iref xpump.xcp.pbias xpump.xcp.rep xpump.xcp.dump xpump.xpfd.qup xpump.xpfd.qdn
let check = {loop_first}
let last = {loop_limit}
let spread_limit = {loop_spread}
let done = 0
stop when time > {loop_first}
tran 50p {loop_limit} 0 100p
while done = 0
    let from = check - {loop_hold}
    meas tran phase_low min v(phase) from=$&from to=$&check
    meas tran phase_high max v(phase) from=$&from to=$&check
    let spread = phase_high - phase_low
    echo settling check at $&check s: phase spread $&spread rad
    if spread < spread_limit
        let done = 1
    else
        if check >= last
            let done = 1
        else
            let check = check + {loop_step}
            if check > last
                let check = last
            end
            delete all
            stop when time > $&check
            resume
        end
    end
end
wrdata settle.txt v(ref) v(fb) v(vctrl)
wrdata settle_nodes.txt v(xpump.xlpf.mid) v(vdd_clk) v(vref) v(vmid) v(vtail) v(xpump.iref) v(xpump.xcp.pbias) v(xpump.xcp.rep) v(xpump.xcp.dump) v(xpump.xpfd.qup) v(xpump.xpfd.qdn)
.endc
.end
