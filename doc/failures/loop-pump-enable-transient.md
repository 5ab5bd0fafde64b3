# Pump enabled inside the ten-cycle window

The ten-cycle runs hold cp_en low until half a reference cycle after the pre-run's feedback edge and then
raise it. vctrl then fell by about 180 mV over the ten cycles in both runs, whatever the sign of the phase
error, and the correction ratios came out at -1.90 and +2.88 (sign-off run of commit 792c48f, loop bench,
schematic, tt). The first pump disabled itself by pulling its sink mirror gate to ground and its source
gate to vdd. On enable the sinks followed the iref diode at once, but the sources waited for the replica
amplifier, whose 5 uA output slews the large source gate, so the pump sank current for tens of
nanoseconds.

Running the pump from the start was tried and dropped. The operating point then left the detector's DN
output high, vctrl fell by 0.5 V before the first reference edge, and the feedback edges no longer
followed the pre-run's, which is run with the pump off.

The pump now keeps its sources, sinks and replica biased at all times, and cp_en only steers. Each
current passes through a series switch that cp_en holds on, and while cp_en is low a second switch takes
it straight to the dump, which the dump buffer holds at vctrl. The replica carries a copy of each series
switch, so UP and DN stay matched. The pump bench prints the step of vctrl when cp_en rises with the
detector idle (enable_step_mv) and the output current with cp_en low and both switches on
(icp_disabled_ua).
