# Pump enabled inside the ten-cycle window

The first ten-cycle runs held cp_en low until half a reference cycle before the window and then raised it.
vctrl then fell by about 180 mV over the ten cycles in both runs, whatever the sign of the phase error, and
the correction ratios came out at -2.3 and +2.9 (loop bench, schematic, tt). The pump's sinks follow the
iref diode at once, but the sources wait for the replica amplifier, whose 5 uA output slews the large source
gate, so the pump sank current for tens of nanoseconds after the enable.

The runs now keep cp_en high from the start, so the operating point already holds the settled pump bias, and
the reference runs from the start with the same offset from the feedback edges that the pre-run found. The
model's prediction takes in every pump pulse from the start of the run, so the earlier pulses' decay across
the window is predicted too.
