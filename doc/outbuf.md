# Output buffer

Each side of outbuf takes one drain through a MIM capacitor into a self-biased inverter, and two equal low-Vt
gain stages then a taper of about 2.5 drive 250 fF. Every stage has a low-Vt NMOS at half the PMOS width, so
that each trip point sits where the self-bias puts the first and the duty cycle stays near half.

This page is written by `make outbuf` (benches/outbuf.tcl, deck benches/outbuf.sp), which runs outside CI.
Every figure comes from the schematic. Sines of 0.30 V amplitude about 1.2 V, in antiphase behind 100 ohm each,
stand in for the drains at 4.0 GHz. That is the smallest drain swing that the buffer is
designed for. vdd_clk is a 1.6 V pin supply in place of ldo B, and each output drives 250 fF. The outputs must
pass 20% and 80% of vdd_clk, with 20 to 80% edges under 60 ps, over the last four nanoseconds of a 14 ns run.

| Run | Process | Temperature | vdd | Output low | Output high | Slowest edge | vdd_clk current |
|---|---|---|---|---|---|---|---|
| outbuf tt_25 | tt | 25 C | 1.8 V | -0.051 V | 1.661 V | 44.3 ps | 7.82 mA |
| outbuf ss_125 | ss | 125 C | 1.71 V | -0.041 V | 1.632 V | 45.7 ps | 7.73 mA |
| outbuf ff_m40 | ff | -40 C | 1.89 V | -0.048 V | 1.666 V | 40.9 ps | 7.88 mA |
| outbuf ss_m40 | ss | -40 C | 1.71 V | -0.000 V | 0.000 V | no swing | 0.22 mA |
| outbuf ff_125 | ff | 125 C | 1.71 V | -0.030 V | 1.645 V | 39.0 ps | 8.51 mA |

A row that does not swing or misses 60 ps is a listed miss, kept in the table.
