# Bias and ldo B not up when ldo_en rises at ss

In the power-up run at ss, 125 C, 1.71 V (`make power-up`, run power_up ss_125_1.71, schematic), clk toggles
from 4.58 us at vdd 0.78 V and ldo_en rises at 12.48 us, so the controller's clock does not wait on ldo B. But
when ldo_en rises, vref is 0.437 V against 0.80 V and vdd_clk is 0.068 V against 1.60 V. Both are still rising
when the run ends at 13 us (vref 0.474 V, vdd_clk 0.19 V).

The bias block stays off for most of the ramp. vref passes 1 mV only at 8.97 us, with vdd at 1.53 V, and 100 mV at
9.74 us, with vdd at 1.67 V. From there it rises at about 0.1 V/us, well after vdd has settled. ldo B follows
vref, so vdd_clk lags further. The cause inside the bias block is not found yet. The run shows the late start of
the beta multiplier or the bandgap core at ss, 125 C, and a slow rise afterwards, but it does not show which
node sets either.

The power-on reset of the bench (a kit RC of about 8 us into a kit buffer) releases rst_n at 12.42 us. The
controller then enters SOFTSTART, which lasts 20 us before the band search starts, so vdd_clk has time to come
up before the dividers on it are counted. ldo A's soft start still begins while vref is low, and its ramp
follows vref as vref rises.

## Proposed fix

Not run yet. Release the controller's reset only once vref and vdd_clk are up, with a power-good detector on
vdd_clk beside the power-on RC, and find the node that holds the bias block off below 1.53 V at ss, 125 C. A
longer run of the same deck with tstop raised to 30 us would show when vref and vdd_clk settle.
