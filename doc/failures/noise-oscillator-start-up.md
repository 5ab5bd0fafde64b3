# The oscillator's start-up upsets ldo A for hundreds of nanoseconds

At the operating point the pair is balanced and draws about 4.8 mA. Once the tank swings, the average current is about 10.6 mA, and ldo A, with 50 pF on its output, first dips to 1.08 V and then overshoots past 1.35 V more than 15 ns later, still moving at the end of a 20 ns run (kick deck at tt, schematic). A run of that length at the 2 ps step that the kicks need would take far longer than the bench can spend.

The kick deck now starts the tank near its full amplitude, through the coil current that `.ic` sets at the operating point, and puts a 5.8 mA sink on vdd_osc that holds for the operating point only and is gone 20 ps into the run. The regulator then sees nearly the same current before and after the start. In a 12 ns run without kicks the frequency settled within 1 MHz in 5 ns and then drifted by 0.16 MHz over the last 3.5 ns, a slow drift that the fit of the kicks takes up.
