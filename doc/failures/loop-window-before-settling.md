# Ten-cycle window opened before the clock path settled

With the window opening 45 ns into the run, clk_p and clk_n made only 9 to 30 full swings in the first two
feedback periods instead of 32 (loop bench, schematic, tt). When the oscillator starts, the output buffer's
load on ldo B jumps from its operating-point value, and vdd_clk sags from 1.62 V to about 1.48 V and needs
about 70 ns to recover. While it sags, the buffer's output peaks near 1.06 V in some cycles and misses the
80% threshold.

The window now opens at the first feedback edge after 80 ns. The sag itself is a start-up event that the
product goes through once, well before lock, so it is not counted as a lock failure.
