# Amplitude read low while vdd_osc recovers from the kick

The osc bench first measured the default point 5 ns after the start-up kick and read 1.78 V of tank swing at 9.7 mA (tt, schematic, with ldo A, the bias block and outbuf in place). A 40 ns run of the same point showed why. When the oscillation starts, the pair's average current rises from its 5.4 mA rest value to about 11 mA within a few nanoseconds, and ldo A, with 50 pF on its output, lets vdd_osc fall from 1.21 V to 1.06 V at 2 ns before its loop pulls it back to 1.20 V by about 10 ns. Over that time the tail current and the swing are both low.

The default and top-code points were then run for 10 ns, after which the run read 2.06 V and 11.2 mA, within 2% of the 40 ns run. That was still short of steady state at other codes and corners, and the bench now runs those points until the swing has stopped moving (see the note on figures read before steady state).
