# Restarting the transistor loop from a snapshot

The ten-cycle runs start from node voltages that the pre-run writes with wrnodev. Three ways of loading
them failed before the one in use.

With `uic`, the kit's MOSFETs do not start from their node voltages. In a two-inverter test with every
node given by .ic, the first inverter's output read 2.47 V at the first time point and 2.75 V five
picoseconds later, above the 1.8 V rail. The runs therefore load the snapshot as .ic without `uic`, so
that the operating point holds every node at its snapshot value.

That operating point makes every inductor a short. An inductor with both ends held is singular, so the
inner node of each coil and choke half (between the inductor and its series resistor) is left free. The
resistor alone then sets the inductor's current, 0.23 A in one coil half against a true 34 mA. A current
source from ground into each inner node makes up the difference and falls to zero over the first
picosecond. A source from the tank node to the inner node did the same at the operating point but
overflowed the varactor model on the first step, because it drew its current from the tank.

The kit varactor's charge is held on an internal node (cg_int1) that a behavioural source drives. Holding
it at its snapshot value made the first step overflow cosh (8e20) and the time step collapse at the
initial time point. Those nodes are left to the operating point.

Started this way at tt, tank, drain, vctrl, vdd_clk and vdd_osc, and the coil and choke currents,
followed the pre-run's continuation to within 2 mV and 0.7 mA over the first 200 ps, with a slow phase
drift after that from the pre-run's looser reltol (hand run of the loop bench's decks on the snapshot at
77 ns, schematic, tt).
