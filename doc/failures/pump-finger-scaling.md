# Pump current 16% low in the sign-off's simulator mode

The pump bench printed 168 uA for both UP and DN at tt, against the planned 200 uA. The sink had been
sized at 17 fingers against the reference diode's 2 while the cell was simulated in plain ngspice, where
the kit's multi-finger devices do not scale with the finger count: 20 fingers there carry 12 times the
current of 2. The sign-off runs ngspice in its HSPICE-compatible mode (ngbehavior=hsa), in which a device
of nf fingers carries exactly nf times the current of one finger. The first sizing therefore gave a
ratio of 8.4 in every sign-off run.

The main and replica sinks now have 20 fingers, an exact 10:1 mirror of the 20 uA reference. In the
sign-off's mode the pump delivers 187, 197 and 198 uA at vctrl 0.35, 0.78 and 1.45 V at tt, with UP and
DN within 0.2% of each other (operating point, schematic). Any cell sized by a run outside the sign-off
must be rechecked in that mode, because its own benches and the sign-off can disagree on fingered
devices.
