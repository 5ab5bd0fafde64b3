# Output buffer

Each side of outbuf takes one drain through a MIM capacitor into two equal gain stages of low-Vt PMOS and NMOS,
the first of which biases itself at its trip point. A second MIM capacitor couples them into a taper of about 2.5
with standard PMOS, whose first stage biases itself too, and the taper drives 250 fF. The low-Vt PMOS keeps the
gain stages out of subthreshold at ss, -40 C on 1.6 V. The taper has a bias of its own because its trip point
differs from the gain stages' and moves with the corner.

This page is written by `make outbuf` (benches/outbuf.tcl, deck benches/outbuf.sp), which runs outside CI, and
was last written from commit f67714e. Every figure comes from the schematic. Sines of 0.30 V amplitude about 1.2 V, in antiphase behind 100 ohm each,
stand in for the drains at 4.0 GHz. That is the smallest drain swing that the buffer is
designed for. vdd_clk is a 1.6 V pin supply in place of ldo B, and each output drives 250 fF. The outputs must
pass 20% and 80% of vdd_clk, with 20 to 80% edges under 60 ps, over the last four nanoseconds of a 14 ns run.
The resistors and capacitors follow the process (high at ss, low at ff) as in the sign-off corners, except in
the two runs at the crossings, where they lie the other way.

| Run | Process | Resistors and capacitors | Temperature | vdd | Output low | Output high | Slowest edge | vdd_clk current |
|---|---|---|---|---|---|---|---|---|
| outbuf tt_25 | tt | as process | 25 C | 1.8 V | -0.052 V | 1.646 V | 43.4 ps | 7.87 mA |
| outbuf ss_125 | ss | as process | 125 C | 1.71 V | -0.044 V | 1.589 V | 43.9 ps | 7.56 mA |
| outbuf ff_m40 | ff | as process | -40 C | 1.89 V | -0.048 V | 1.661 V | 40.6 ps | 8.03 mA |
| outbuf ss_m40 | ss | as process | -40 C | 1.71 V | -0.071 V | 1.511 V | 47.2 ps | 6.81 mA |
| outbuf ff_125 | ff | as process | 125 C | 1.71 V | -0.030 V | 1.641 V | 38.8 ps | 8.64 mA |
| outbuf ss_m40_rc_low | ss | low | -40 C | 1.71 V | -0.070 V | 1.562 V | 49.4 ps | 6.96 mA |
| outbuf ff_125_rc_high | ff | high | 125 C | 1.71 V | -0.030 V | 1.641 V | 38.8 ps | 8.64 mA |
