# Pump enabled inside the ten-cycle window

The ten-cycle runs hold cp_en low until half a reference cycle after the pre-run's feedback edge and then
raise it. vctrl then fell by about 180 mV over the ten cycles in both runs, whatever the sign of the phase
error, and the correction ratios came out at -2.3 and +2.9 (loop bench, schematic, tt). The pump's sinks
follow the iref diode at once, but the sources wait for the replica amplifier, whose 5 uA output slews the
large source gate, so the pump sinks current for tens of nanoseconds after the enable.

Running the pump from the start was tried and dropped. The operating point then left the detector's DN
output high, vctrl fell by 0.5 V before the first reference edge, and the feedback edges no longer
followed the pre-run's, which is run with the pump off. The fix still to be made is in the pump (a fast
enable of the source bias, or a bias that stays up while the switches are off). Until then the correction
rows stand in the pending list.
