# Power-up

<!-- Written by benches/power_up.tcl (make power-up and make power-up-repeats). Edit the script, not this page. -->

At power-up the controller's clock (clk) comes from div2_static, a static divider on vdd that halves the
reference, while ldo B (vdd_clk) and the bias block (vref) start by themselves. The controller raises ldo_en,
which soft-starts ldo A and the oscillator, once its reset is released and it has seen a few clock edges. This
run shows that clk toggles before ldo_en rises, so the controller never waits on a supply that it enables
itself, and that vref and vdd_clk have settled by the time ldo_en rises.

The bias block cannot run until vdd covers the source-gate voltage of its PMOS mirrors, 1.2 to 1.4 V. The
beta multiplier's start-up device is low-Vt, so that it also acts cold at 1.71 V, and a kick on the core's
mirror gate turns the core on as soon as the multiplier runs. A replica string with four times the current
drives the filter capacitors of vref, vmid and vtail for about 4 us, after which the output filters take over.

The controller's reset (rst_n) comes from the top level's reset pin (rst_pin) through the power_good cell, which
holds it low until vdd_clk has stayed above 1.92 times vref (about 1.54 V, 96% of ldo B's output) for about
0.7 us. This holds on the 10 us ramp of this run. On a slower ramp (100 us) the gate releases rst_n early,
with vdd_clk well below 1.54 V, because vref is itself still rising, so hold rst_pin low until vdd is within
its range. Once vdd_clk is good, rst_n follows rst_pin within a few gate delays. The power-on RC of this run
releases rst_pin earlier at tt and ff, where its resistor is lower, than ldo B comes up, so without the cell
ldo_en would rise while vdd_clk is still below its band.

The repeats of design review F2 start from steady state at the full supply and pulse the reset pin, or set
the restart bit, while the controller is in FINE. A reset pulse clears the controller, so ldo_en falls and
ldo A discharges vdd_osc, and the sequence starts again at SOFTSTART when the pin is released. The restart bit
sends the controller to SOFTSTART with ldo_en held high. In both, clk must keep its period and vref and vdd_clk
must stay in their bands, because neither depends on the controller.

## Running it

Run `make power-up` for the corners and `make power-up-repeats` for the repeats. Both targets compile the
controller for Icarus and run benches/power_up.tcl, which runs the deck benches/power_up.sp once for each row
below, one after the other, in build/power_up/, and rewrites this page after each run. The runs stay outside CI.
`tclsh benches/power_up.tcl --record` measures the run folders again and rewrites the page without running
ngspice, and lists a run without a finished folder as a failure. ngspice runs in the sign-off's
HSPICE-compatible mode (ngbehavior=hsa), in which a kit device of nf fingers carries nf times the current of
one, from the start-up file that the script writes in build/power_up/spice. To repeat a run by hand, run
`SPICE_USERINIT_DIR=../spice ngspice -b power_up.sp` in its run folder.

## Setup

The deck instantiates benco_supply from the top level (cells/benco.spice), which holds ldo A, ldo B,
div2_static and power_good with their wire loads, and the bias block beside it, all on the vdd pin. The
controller runs in Icarus through d_cosim in a wrapper (benches/power_up_ctrl.sv) that also brings out its
state and lets the deck write the restart bit, and it reads its inputs at a fixed 0.9 V threshold. clk reaches
it through a kit clkbuf_4 on vdd and rst_n through a kit buf_2, and ldo_en leaves it through a kit buf_2 on
vdd into ldo A's enable. cnt_clk, amp_hi and pe are held low, so the band search counts nothing and runs
through its steps at their planned length.

The oscillator, the pump, the feedback dividers and the output buffer are left out to keep the run short. With
the oscillator on ldo A's output, a trial of the first half microsecond ran about three times slower. ldo A holds
vdd_osc at ground through its discharge device until ldo_en rises. The corner runs end about a microsecond
after ldo_en rises, while ldo A's soft start, whose time constant is near 6 us, is still under way (vdd_osc
column). They therefore end before the oscillator starts and show nothing of that start, which the osc bench's
start-up margin covers. ldo B carries only its own output capacitor, and iref flows into a kit resistor of
about 35 kOhm, near the pump's input voltage.

| Setting | Value |
|---|---|
| vdd pin | ramped from 0 to the corner's supply over 10.0 us, through 1 ohm and 1.0 nH |
| Reference | 125 MHz through 50 ohm with 100 ps edges, swinging to the corner's supply from the start |
| rst_pin | a kit RC on vdd (res_xhigh_po_0p35, l = 117 um, about 800 kOhm, and a 70 um square cap_mim_m3_1, about 10 pF) and a test input through a kit buf_2, into a kit and2_2 on vdd |
| rst_n | rst_pin through the top level's power_good cell |
| Controller | default counts (SOFTSTART 1250 clk cycles) |
| Run length | 13.0 us, time step at most 1 ns, trap integration |

The repeats differ as follows.

| Setting | Value |
|---|---|
| vdd pin | at the corner's supply from the DC operating point |
| Test input | low until 0.5 us, so that the controller starts from reset; in the pulse run low again from 4.8 us for 0.2 us |
| Restart bit | in the restart run, written through the register port with enable and auto_relock for 24 ns from 4.8 us |
| Controller | short counts (SOFTSTART 125 clk cycles, settle 4, windows 16 and 32), which put FINE from about 4.0 to 5.8 us; the states and their order are those of the default counts |
| Run length | 5.8 us |

The clock counts as toggling from the first of 4 rising edges through half of vdd that are each
16.0 ns apart within 10%. rst_pin, rst_n and ldo_en rise where they cross half of the corner's supply.
vref and vdd_clk count as settled from the time after which they stay within 3% of 0.80 V and 5% of
1.60 V up to the end of the run. A corner passes when clk toggles before ldo_en rises, vref and
vdd_clk have settled before it, and they are within those bands when it rises.

A repeat passes when the event falls in FINE, the controller enters SOFTSTART again after it, and from
0.5 us before the event to the end of the run every clk period lies within 10% of 16.0 ns and
vref and vdd_clk stay within the bands above. The pulse run must also show rst_n and ldo_en falling after the
pulse starts and rising again after it ends, and the restart run must keep ldo_en above half of the supply.

## Results

Every figure comes from the schematic, in the runs of `make power-up` at commit ec73186.

| Run | Corner | clk first edge | vdd there | vdd_clk there | vref there | rst_pin release | rst_n release | ldo_en rise |
|---|---|---|---|---|---|---|---|---|
| power_up tt_25_1.8 | tt, 25 C, 1.8 V | 4.813 us | 0.866 V | 0.002 V | 0.0006 V | 10.387 us | 11.977 us | 12.025 us |
| power_up ss_125_1.71 | ss, 125 C, 1.71 V | 4.581 us | 0.783 V | 0.008 V | 0.0006 V | 11.953 us | 12.567 us | 12.626 us |
| power_up ff_m40_1.89 | ff, -40 C, 1.89 V | 4.861 us | 0.919 V | 0.001 V | 0.0006 V | 8.308 us | 11.693 us | 11.737 us |

| Run | vref settled | vdd_clk settled | vref at ldo_en | vdd_clk at ldo_en | vdd_osc at the end | ngspice time | Result |
|---|---|---|---|---|---|---|---|
| power_up tt_25_1.8 | 10.131 us | 10.884 us | 0.7991 V | 1.595 V | 0.795 V | 643 s | pass |
| power_up ss_125_1.71 | 10.100 us | 11.112 us | 0.8026 V | 1.602 V | 0.114 V | 592 s | pass |
| power_up ff_m40_1.89 | 10.493 us | 10.936 us | 0.7915 V | 1.580 V | 0.873 V | 722 s | pass |

The repeats come from the schematic, in the runs of `make power-up-repeats` at commit 411fa14, ec73186. Times are
in us from the start of the run, and the event falls at 4.8 us.

| Run | Corner | State at the event | rst_n falls | ldo_en falls | rst_n rises | ldo_en rises | SOFTSTART from | ldo_en lowest |
|---|---|---|---|---|---|---|---|---|
| power_up tt_25_1.8_pulse | tt, 25 C, 1.8 V | FINE | 4.800 | 4.801 | 5.000 | 5.049 | 5.033 | not judged |
| power_up tt_25_1.8_restart | tt, 25 C, 1.8 V | FINE | not judged | not judged | not judged | not judged | 4.825 | 1.796 V |
| power_up ss_125_1.71_pulse | ss, 125 C, 1.71 V | FINE | 4.801 | 4.801 | 5.001 | 5.050 | 5.034 | not judged |
| power_up ss_125_1.71_restart | ss, 125 C, 1.71 V | FINE | not judged | not judged | not judged | not judged | 4.826 | 1.707 V |
| power_up ff_m40_1.89_pulse | ff, -40 C, 1.89 V | FINE | 4.800 | 4.801 | 5.000 | 5.049 | 5.033 | not judged |
| power_up ff_m40_1.89_restart | ff, -40 C, 1.89 V | FINE | not judged | not judged | not judged | not judged | 4.825 | 1.885 V |

| Run | clk periods | vref | vdd_clk | vdd_osc at the event | vdd_osc at the end | ngspice time | Result |
|---|---|---|---|---|---|---|---|
| power_up tt_25_1.8_pulse | 16.00 to 16.00 ns | 0.7902 to 0.7937 V | 1.5963 to 1.5984 V | 0.962 V | 0.775 V | 187 s | pass |
| power_up tt_25_1.8_restart | 16.00 to 16.00 ns | 0.7921 to 0.7926 V | 1.5975 to 1.5980 V | 0.962 V | 0.998 V | 204 s | pass |
| power_up ss_125_1.71_pulse | 16.00 to 16.00 ns | 0.7923 to 0.7953 V | 1.6028 to 1.6053 V | 0.882 V | 0.713 V | 167 s | pass |
| power_up ss_125_1.71_restart | 16.00 to 16.00 ns | 0.7937 to 0.7940 V | 1.6031 to 1.6053 V | 0.882 V | 0.920 V | 183 s | pass |
| power_up ff_m40_1.89_pulse | 16.00 to 16.00 ns | 0.7841 to 0.7882 V | 1.5832 to 1.5864 V | 1.024 V | 0.835 V | 182 s | pass |
| power_up ff_m40_1.89_restart | 16.00 to 16.00 ns | 0.7863 to 0.7876 V | 1.5845 to 1.5867 V | 1.024 V | 1.057 V | 196 s | pass |
