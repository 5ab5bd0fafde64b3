# Buffer delay slope read across a whole period

The ripple budget gave the output buffer 2.01 ps of its 18.65 ps from a delay slope of 4792 ps/V on vdd_clk (CI run of f5b16dc, model bench at tt, schematic). The slope was a measurement error. The delay deck times the buffer from the drain's rise through its mean to the next rise of clk_p through half of vdd_clk, and with the new outbuf that delay is only 8.36 ps. With vdd_clk 50 mV higher the output edge moves 10.3 ps earlier and lands before its input edge, so it was paired with the input edge one drain period (250 ps) earlier and read 248.03 ps. The slope was that whole period over 50 mV.

The delay deck was run by hand at tt on the model bench's header and this tree's netlist (commit ebb8833, drain stand-in at 1.16 V mean and 0.68 V swing, schematic, 0.7 minutes). Timed at the middle of clk_p's own swing instead of half of vdd_clk, the delays read 8.20 and 248.11 ps, so the level was not the cause.

Each delay change between two runs is now taken within half the input's period, which the deck measures from the drain and from the first divider's output. The buffer's slope becomes -207 ps/V in that run, near the -193 ps/V of the earlier buffer, and the buffer term falls to about 0.1 ps through ldo B's rejection. The first and second dividers' delays lie far from a period edge and do not change.
