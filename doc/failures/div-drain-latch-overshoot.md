# First divider's latch node swings past the rails

Coupling the first divider and its dummy to the drains through MIM took the drain peak off their gates, but the
osc bench still finds their thin-oxide devices over the 1.98 V rule at every tail code (schematic, steady state,
`signoff sim signoff/benco.toml osc` at commit 8569862). The worst is xmn4, whose drain n1 swings from -0.29 to
2.13 V at tt. The same devices read 2.15 V at tt and 2.00 V at ss whether the tank swings 1.58 V (the calibrated
code) or 2.46 V (the top code), so the overshoot comes from the divider's own clock, not from the drains.

n1 is the output of the input latch. While clk is high, xmp5 is off and n1 holds its level on little more than
the gate of xmn5, so the full-swing clk edge couples through xmp5's gate-drain overlap and lifts n1 above vdd, or
pushes it below ground. xmn5, xmp5 and xmn7 follow.

Not fixed: the divider cell lies outside this work. A keeper on n1, or more capacitance there than xmp5's
overlap, would hold it within the rails.
