# Replica amplifier passed vdd to vgate

The first replica amplifier had low-threshold PMOS inputs (w=4, l=1). Their common source sat only about 0.75 V above the 0.2 V inputs, near 0.94 V, while the output had to stay near 0.6 V to drive the feed. The input on the output side was then barely saturated, and the amplifier's gain was about 26. Because the feed's gate has to follow vdd, the replica's source moved by 38 mV and vgate by 52 mV for each volt on vdd (DC sweep at tt, with the pair's sources held at 0.2 V), which is -26 dB at 10 kHz and -35 dB at 1 MHz.

The inputs are now standard-threshold PMOS (w=8, l=1), which lifts their common source to about 1.36 V at tt and 1.24 V at ss, and the NMOS mirror is l=2. vgate now moves by about 10 mV per volt of vdd, -40 dB at 10 kHz and -46 dB at 1 MHz at tt (-38 and -46 dB at ss), and the replica's source sits within 1 mV of vtail (benches/tail_replica.sp, schematic). The same deck steps the code from 24 to 63. vgate first dips by 11 mV and then rises without overshoot, and 800 ns after the step it has covered 88% of its 55 mV change at tt. The gate filter of 100 kOhm and 2 pF sets most of that time.
