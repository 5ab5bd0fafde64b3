# Oscillator figures read before steady state

The osc bench read the default and top tail codes 10 ns after a small start-up kick, and the bands 1.5 ns after it. When the pair starts, its average current rises well above its rest value and ldo A, with 50 pF on its output, dips and then rings back. In the sign-off run of d7f53ab (schematic) vdd_osc still read 1.08 V at the top code at ss, and a raw waveform of the top code at tt was still rising about 0.5% a nanosecond at the end of its window. The swing, current and stress figures could therefore be low.

The bench now reads every amplitude, current, supply and stress figure from runs of the default and top codes that end at steady state. Each starts with a coil current close to the one that its amplitude needs (0.10 V across the coil's series resistance at the default code, 0.13 V at the top code), runs for 20 ns, and prints the change of the tank's swing between the last two nanoseconds (tank_drift_pct, tank_drift_top_pct). A point that moves more than 0.5% is run again for twice as long, and the bench fails if it still moves. At tt, code 40, vdd_osc dips to 1.12 V at 3 ns, overshoots to 1.205 V at 10 ns and is within 0.5% of its final value after about 17 ns, while the swing follows it (explore run, schematic).

The band points measure frequency only. With the larger kick their frequency is within 0.4 MHz of the steady value from 0.5 ns on, so they now run for 1.7 ns (0.5 ns to settle and a 1.2 ns window) at 50 steps a cycle.

Every deck used to spend about 7 s of its run in gmin stepping at each operating point, because the kit varactor's expression overflows on the first Newton iterates. The bench now finds the operating point once at the default codes and passes it to every later deck as .nodeset lines, which brings that time under a second.
