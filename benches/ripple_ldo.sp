Benco regulator rejection from the vdd pin
.include "header.spice"
.include "netlist.spice"

* mean loads of the three domains in lock, and the ripple frequency
* ldo C carries both first dividers, about 1 mA each at 4 GHz at tt, rounded up.
.param i_osc=10.6m i_clk=7.3m i_div=2.4m f_ripple=1e6

* tail code at lock
.param b5=1 b4=0 b3=1 b2=0 b1=0 b0=0

vvdd vdd 0 dc {vdd} ac 1

* bias with the pump's input diode as its iref load
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* regulators at their mean loads
xldo_a vdd vdd_osc vref vdd 0 ldo ratio=1.5
xldo_b vdd vdd_clk vref vdd 0 ldo ratio=2.0
xldo_c vdd vdd_div vref vdd 0 ldo ratio=1.90625
iload_a vdd_osc 0 {i_osc}
iload_b vdd_clk 0 {i_clk}
iload_c vdd_div 0 {i_div}

* tail replica from vtail to the pair's gate bias
* The pair's sources are held at the tail reference and the core's and
* detector's gate resistors are stood in for by their capacitance, as in the
* replica's own deck, so that vgate shows the bias and amplifier path alone.
vb5 b5 0 {1.8*b5}
vb4 b4 0 {1.8*b4}
vb3 b3 0 {1.8*b3}
vb2 b2 0 {1.8*b2}
vb1 b1 0 {1.8*b1}
vb0 b0 0 {1.8*b0}
vsource tail 0 0.2
xtail tail vgate vtail b5 b4 b3 b2 b1 b0 vdd 0 osc_tail
cgate vgate 0 1.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e4 1e8
let osc_re = real(v(vdd_osc))
let osc_im = imag(v(vdd_osc))
let clk_re = real(v(vdd_clk))
let clk_im = imag(v(vdd_clk))
let div_re = real(v(vdd_div))
let div_im = imag(v(vdd_div))
let gate_re = real(v(vgate))
let gate_im = imag(v(vgate))
let ref_re = real(v(vref))
let ref_im = imag(v(vref))
let tail_re = real(v(vtail))
let tail_im = imag(v(vtail))
wrdata ripple_ldo.txt osc_re osc_im clk_re clk_im div_re div_im gate_re gate_im ref_re ref_im tail_re tail_im
.endc
.end
