# Peak detector trips on the drain level, not on the gate-drain voltage

With the detectors pulling a node that a weak current source holds at vdd_osc, the trip did not move when the
pull-up current was cut from 2 uA to 0.5 uA (detector alone, driven by sines, tt and ss). The detector can pull
its node only down to the drain's lowest level, and the inverter that follows switches near 0.55 V, so amp_hi
rose only once the drain fell below the inverter's threshold, whatever the gate did.

The fix holds the detectors' common drain near 0.8 V with a low-Vt PMOS diode, so that they stay in saturation
and only the gate-drain voltage sets their current, and mirrors that current against a 2 uA reference. Alone,
the detector then trips at a gate-drain peak of 0.770, 0.736 and 0.780 V at tt, ss and ff, against the pair's
threshold of 0.755, 0.695 and 0.780 V at a source of 0.25 V.
