# Power-up

<!-- Written by benches/power_up.tcl (make power-up). Edit the script, not this page. -->

At power-up the controller's clock (clk) comes from div2_static, a static divider on vdd that halves the
reference, while ldo B (vdd_clk) and the bias block (vref) start by themselves. The controller raises ldo_en,
which soft-starts ldo A and the oscillator, once its reset is released and it has seen a few clock edges. This
run shows that clk toggles before ldo_en rises, so the controller never waits on a supply that it enables
itself, and that vref and vdd_clk have settled by the time ldo_en rises.

The bias block cannot run until vdd covers the source-gate voltage of its PMOS mirrors, 1.2 to 1.4 V, so its
core starts near 1.25 V at ss, 125 C and near the top of the ramp at tt and ff. A kick on the core's mirror gate
turns the core on as soon as the beta multiplier runs, and a replica string with four times the current drives
the filter capacitors of vref, vmid and vtail for about 4 us, after which the output filters take over.

The controller's reset (rst_n) comes from the reset pin (rst_pin) through the power_good cell, which holds it
low until vdd_clk has stayed above 1.92 times vref (about 1.54 V, 96% of ldo B's output) for about 0.7 us. The
power-on RC of this run releases rst_pin earlier at tt and ff, where its resistor is lower, than ldo B comes up,
so without the cell ldo_en would rise while vdd_clk is still below its band.

## Running it

Run `make power-up`. The target compiles the controller for Icarus and runs benches/power_up.tcl, which runs the
deck benches/power_up.sp at each corner below, one after the other, in build/power_up/, and rewrites this page
after each corner. The run stays outside CI. `tclsh benches/power_up.tcl --record` measures the run folders
again and rewrites the page without running ngspice, and lists a corner without a finished run as a failure.
To repeat a corner by hand, run `ngspice -b power_up.sp` in that corner's run folder.

## Setup

The deck holds the schematics of the bias block, ldo A, ldo B, div2_static and power_good from cells/,
connected as in the top level benco, with power_good between the reset pin and the controller. The controller runs in Icarus through d_cosim with its default parameters and reads its inputs
at a fixed 0.9 V threshold. clk reaches it through a kit clkbuf_4 on vdd, and ldo_en leaves it through a kit
buf_2 on vdd into ldo A's enable. cnt_clk, amp_hi and pe are held low. The SOFTSTART count is not cut short,
because ldo_en rises as the controller enters SOFTSTART.

The oscillator, the pump, the feedback dividers and the output buffer are left out to keep the run short. With
the oscillator on ldo A's output, a trial of the first half microsecond ran about three times slower. ldo A holds
vdd_osc at ground through its discharge device until ldo_en rises. The run ends about a microsecond after
ldo_en rises, while ldo A's soft start, whose time constant is near 6 us, is still under way (vdd_osc column).
It therefore ends before the oscillator starts and shows nothing of that start, which the osc bench's
start-up margin covers. ldo B carries only its own output capacitor, and iref flows into a kit resistor of
about 35 kOhm, near the pump's input voltage.

| Setting | Value |
|---|---|
| vdd pin | ramped from 0 to the corner's supply over 10.0 us, through 1 ohm and 1.0 nH |
| Reference | 124.99999999999999 MHz through 50 ohm with 100 ps edges, swinging to the corner's supply from the start |
| rst_pin | a kit RC on vdd (res_xhigh_po_0p35, l = 117 um, about 800 kOhm, and a 70 um square cap_mim_m3_1, about 10 pF) into a kit buf_2 on vdd |
| rst_n | rst_pin through the power_good cell, which holds it low until vdd_clk is good |
| Run length | 13.0 us, time step at most 1 ns, trap integration |

The clock counts as toggling from the first of 4 rising edges through half of vdd that are each
16.0 ns apart within 10%. rst_pin, rst_n and ldo_en rise where they cross half of the corner's supply.
vref and vdd_clk count as settled from the time after which they stay within 3% of 0.80 V and 5% of
1.60 V up to the end of the run. A corner passes when clk toggles before ldo_en rises, vref and
vdd_clk have settled before it, and they are within those bands when it rises.

## Results

Every figure comes from the schematic, in the runs of `make power-up` at commit fc5c618.

| Run | Corner | clk first edge | vdd there | vdd_clk there | vref there | rst_pin release | rst_n release | ldo_en rise |
|---|---|---|---|---|---|---|---|---|
| power_up tt_25_1.8 | tt, 25 C, 1.8 V | 4.813 us | 0.866 V | 0.002 V | 0.0003 V | 10.538 us | 12.034 us | 12.089 us |
| power_up ss_125_1.71 | ss, 125 C, 1.71 V | 4.581 us | 0.783 V | 0.008 V | 0.0003 V | 12.418 us | 12.421 us | 12.482 us |
| power_up ff_m40_1.89 | ff, -40 C, 1.89 V | 4.869 us | 0.920 V | 0.001 V | 0.0003 V | 8.381 us | 11.685 us | 11.745 us |

| Run | vref settled | vdd_clk settled | vref at ldo_en | vdd_clk at ldo_en | vdd_osc at the end | ngspice time | Result |
|---|---|---|---|---|---|---|---|
| power_up tt_25_1.8 | 9.954 us | 10.828 us | 0.8050 V | 1.609 V | 0.793 V | 655 s | pass |
| power_up ss_125_1.71 | 9.440 us | 10.544 us | 0.8050 V | 1.616 V | 0.377 V | 818 s | pass |
| power_up ff_m40_1.89 | 10.292 us | 10.864 us | 0.7940 V | 1.588 V | 0.873 V | 809 s | pass |
