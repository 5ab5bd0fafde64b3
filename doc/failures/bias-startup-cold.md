# Bias block stays off at ss, -40 C

At the slow-cold crossing (ss, -40 C, 1.71 V, resistors and capacitors low) the pump-current run of `make crossings` found the bias block off: vref at 4 mV and the pump's UP and DN currents near 30 pA at every vctrl. The same block in the regulator load sweep of the same run started, with vref at 0.791 V, so at this corner the block has two DC states and the operating point can land in either.

A 10 us supply ramp from 0 to 1.71 V (bias and cp alone, run by hand, schematic) ends in the off state at ss, -40 C with the resistors and capacitors low, at ss, -40 C with them high, and at tt, -40 C. The same ramp starts the block at tt, 25 C, at ss, 125 C, at ff, -40 C, at the fast-hot crossing, and at ss, -40 C when it ramps to 1.89 V. So the fault needs a cold die at the low end of the supply, and it does not depend on the passives.

## Cause

In the off state the start-up injector (xms3) stays on, with its gate su at 1.54 V, and holds pb and nb together near 0.56 V. The sense NMOS (xms2) that should turn the injector off once nb rises is a standard-Vt device, whose threshold at ss, -40 C is about 0.82 V, so at 0.56 V it stays off. The beta multiplier's own NMOS diode (xmn1) carries almost nothing at that gate voltage, and the core amplifier's tail (xma5, also on nb) is off too, so the bandgap core does not start either. This is the false state of the earlier bias start-up note, which the stronger sense NMOS removed at tt but not at ss and cold.

## Fix

The sense NMOS (xms2) is now a low-Vt device of the same size, whose threshold at ss, -40 C is about 0.66 V. The ramp then starts the block at every case above. Where the old block started, vref is unchanged to 0.1 mV, and su ends below 3 mV, so the injector is off in operation.

| Ramp to | Process | Temperature | Resistors and capacitors | vref before | vref after |
|---|---|---|---|---|---|
| 1.71 V | ss | -40 C | low | 0.000 V | 0.791 V |
| 1.71 V | ss | -40 C | high | 0.000 V | 0.792 V |
| 1.71 V | tt | -40 C | typical | 0.000 V | 0.790 V |
| 1.89 V | ss | -40 C | high | 0.795 V | 0.795 V |
| 1.71 V | tt | 25 C | typical | 0.804 V | 0.804 V |
| 1.71 V | ss | 125 C | high | 0.805 V | 0.805 V |
| 1.71 V | ff | -40 C | low | 0.786 V | 0.786 V |
| 1.89 V | ff | -40 C | low | 0.794 V | 0.794 V |
| 1.71 V | ff | 125 C | high | 0.806 V | 0.806 V |
| 1.89 V | ff | 125 C | low | 0.807 V | 0.807 V |

A low-Vt NMOS as the injector (xms3), tried first on a copy of the netlist, did not start the block at ss, -40 C and made the ramp at ff, -40 C, 1.71 V end in the off state, so it was not kept. In `make crossings` the pump's currents at the slow-cold crossing are now 288 to 305 uA. The sign-off benches have not been rerun at every corner with the new device.
