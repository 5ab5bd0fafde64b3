# ldo B 2.02% high at light load at the fast-hot crossing

In the regulator load sweep of `make crossings` (benches/ldo_load.sp, schematic) at the fast-hot crossing, vdd_clk is 1.632 V at no load and 1.620 V at 12 mA. The no-load value is 2.02% above 1.60 V, just outside the 2% that the plan sets for ldo A and that the crossings hold ldo B to as well. vref is 0.807 V there, which accounts for 0.9%, and the rest is the regulator's own error at light load. ldo A stays within 1.98%.

Not fixed. vdd_clk feeds the buffer, the later dividers and the detector, which all meet their benches on 1.6 V, so 32 mV more is not expected to matter, but no run at 1.632 V was made.

ldo C, the first divider's regulator, shows the same at the same crossing. In `make crossings` at commit ee41dd6
(schematic) vdd_div is 2.03% above its 1.525 V at no load and 1.550 V at 3 mA. Not fixed either. The divider
speed record runs the first divider from ldo C's own level at ff, 125 C (1.533 V) and it divides up to 5.30 GHz
there.

## In the sign-off's simulator mode

`make crossings` runs ngspice without the sign-off's start-up file, in which the fingered pass units are sized differently (note "Pump current 16% low in the sign-off's simulator mode"). The same load sweep (benches/ldo_load.sp at the fast-hot header, cells of commit dcffd10, schematic) under that file gives:

| Output | No load | Full load | Worst error |
|---|---|---|---|
| ldo A (vdd_osc) | 1.2231 V | 1.2138 V | +1.92% |
| ldo B (vdd_clk) | 1.6317 V | 1.6192 V | +1.98% |
| ldo C (vdd_div) | 1.5553 V | 1.5494 V | +1.99% |

vref reads 0.8069 V. In the sign-off's mode ldo B and ldo C therefore stay within 2%, by 0.3 mV and 0.2 mV. No circuit change was kept (note "ldo B has no headroom at ss", attempt 5), so nothing in the cell moves these figures. The buffered gate drive of that attempt (version 5b) would have given ldo B 1.6250 V at no load there (+1.56%). The crossings' ldo row must be rerun under the sign-off's start-up file before it is cleared.

