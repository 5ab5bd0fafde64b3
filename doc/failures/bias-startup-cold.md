# Bias block stays off at ss, -40 C

At the slow-cold crossing (ss, -40 C, 1.71 V, resistors and capacitors low) the pump-current run of `make crossings` found the bias block off: vref at 4 mV and the pump's UP and DN currents near 30 pA at every vctrl. The same block in the regulator load sweep of the same run started, with vref at 0.791 V, so at this corner the block has two DC states and the operating point can land in either.

A 10 us supply ramp from 0 to 1.71 V (bias and cp alone, run by hand) ends in the off state at ss, -40 C with the resistors and capacitors low, and also with them high. The same ramp starts the block at tt, 25 C, at ss, 125 C, at ff, -40 C and at the fast-hot crossing (vref 0.804, 0.805, 0.786 and 0.806 V). So the fault is in the transistors at ss and cold, and not in the passives.

## Cause

In the off state the start-up injector (xms3) stays on, with its gate su at 1.54 V, and holds pb and nb together near 0.56 V. The sense NMOS (xms2) that should turn the injector off once nb rises is a standard-Vt device, whose threshold at ss, -40 C is about 0.82 V, so at 0.56 V it stays off. The beta multiplier's own NMOS diode (xmn1) carries almost nothing at that gate voltage, and the core amplifier's tail (xma5, also on nb) is off too, so the bandgap core does not start either. This is the false state of the earlier bias start-up note, which the stronger sense NMOS removed at tt but not at ss and cold.

## Attempts

A low-Vt NMOS as the injector (xms3) was tried on a copy of the netlist. It did not start the block at ss, -40 C, and it made the ramp at ff, -40 C end in the off state as well, so it was not kept.

Not fixed. The block must start at every corner that the specification's ranges allow, so a start-up that does not depend on nb reaching a standard threshold (for example a sense device of low Vt with an injector sized against it, checked by a ramp at every corner and the crossings) is the next step. Every bench that runs the bias block depends on this change, so it needs the sign-off at every corner.
