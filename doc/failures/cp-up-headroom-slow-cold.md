# UP current short at vctrl 1.45 V at the slow-cold crossing

The pump's crossing run at slow_cold (ss, -40 C, 1.71 V, resistors and capacitors low, schematic) put UP 21.8% below DN at vctrl 1.45 V, against the 2% that Benco architecture (section Blocks) sets over vctrl 0.35 to 1.45 V. That run had started ngspice without the sign-off's HSPICE-compatible mode (ngbehavior=hsa). Without it the 20-finger sinks carry 12 times the current of the reference diode's two fingers instead of 10, so Icp came out near 300 uA. In the sign-off's mode the same cell gives 231.6 uA UP against 239.4 uA DN at 1.45 V (-3.3%), and -0.9% and -1.1% at 0.35 and 0.9 V, which still misses the rule.

## Cause

At 1.45 V only 0.26 V is left between vdd and vctrl for the UP source, its enable switch and its steering switch. The low resistors raise Icp to about 240 uA there. The 6 um steering switch dropped 0.19 V and the 24 um enable switch 39 mV, so the source was left with 34 mV. The replica amplifier pulled pbias down to 0.24 V to hold the current, and in deep triode a few millivolts of residual error between rep and vctrl move the source's current by several percent. DN has room to spare at that end of the range.

## Attempt, not kept

Widening the UP steering pair (xsup, xsupd) and the replica's copy (xrsup) to 18 um in three fingers, and the UP enable switch (xensp) and its copy (xrensp) to 48 um in eight fingers, leaves the source 0.17 V at 1.45 V at slow_cold with pbias at 0.46 V. In the crossing run that followed, UP and DN agreed within 1.4% at slow_cold and 1.1% at fast_hot over vctrl 0.35 to 1.45 V, and operating-point runs in the sign-off's mode gave at most 1.1% at tt, ss and ff.

The wider pair puts three times the gate load on the detector's UP drive, which was sized for about 10 fF, and the pump bench moved as follows (`signoff sim signoff/benco.toml pump --corner X`, schematic, with the drawn core extracted for the gain fit; before from dcffd10, after from an exported copy of ec44f91 with only cells/cp.spice changed).

| Figure | Corner | 6 um pair | 18 um pair |
|---|---|---|---|
| spe_ps | tt | -18.39 | -10.17 |
| spe_ps | ss | +7.12 | +31.33 |
| spe_ps | ff | -26.02 | -22.10 |
| spe_ps, 10 seeded mismatch samples | tt | -57.17 to -8.93 | -61.33 to +7.01 |
| spe_ps, 10 seeded mismatch samples | ff | -78.09 to -18.0 | -134.4 to -10.0 |
| spur_dbc | tt | -80.46 | -72.82 |
| enable_step_mv | tt | 0.0059 | 0.0186 |

At ff the fifth mismatch sample went from -78.1 to -134.4 ps and was still moving by 19 ps at the end of its window, far outside the 80 ps that the phase error rows allow, although the sign-off judges the samples at tt only. The change was therefore not kept, and the pump stays at -3.3% at 1.45 V at slow_cold. A 12 um pair with the detector's UP drive resized in cells/pfd.spice for the larger load was not run, and is the next attempt.

## Attempts

The figures below are UP against DN at vctrl 1.45 V at slow_cold, from operating-point runs of the pump currents deck. The first column of results was run without the HSPICE mode, like the crossing run that found the fault, and is kept only to rank the sizes.

| UP steering pair | UP enable switch | Without HSPICE mode | Sign-off's mode |
|---|---|---|---|
| 6 um | 24 um | -21.8% | -3.3% |
| 12 um | 24 um | -2.4% | not run |
| 6 um | 48 um | -13.2% | not run |
| 12 um | 48 um | -2.1% | not run |
| 18 um | 24 um | -2.0% | not run |
| 24 um | 24 um | -1.7% | not run |
| 18 um | 48 um | -1.6% | -1.4% |
| 24 um | 48 um | -1.4% | not run |

Beyond 18 um little is gained, because about -1% between UP and DN remains at every vctrl at 1.71 V. That remainder is present at 0.35 V as well, so it does not come from the source's headroom.

## Simulator mode of the runs outside CI

The crossing runs and the transistor power-up run had started ngspice without a start-up file, so every fingered device in them (the pump's sinks, the regulators' pass units, the oscillator's and the buffer's fingered devices) was sized wrongly. Other rows moved as well, for example the oscillator's default band at slow_cold from 4.119 to 4.361 GHz, and ldo B and ldo C at no load at fast_hot from +2.02% and +2.03% to +1.98% and +1.99%. Those runs also took libraries from a working tree in which other changes were under way, so only the pump's shift is shown to come from the mode alone. Both scripts now write a start-up file that selects the sign-off's HSPICE mode and point SPICE_USERINIT_DIR at it. The power-up page was written again from runs in that mode, which had the wider UP pair of the attempt above in the tree. The crossings page stays at its earlier run, because its pump row came from the wider pair.
