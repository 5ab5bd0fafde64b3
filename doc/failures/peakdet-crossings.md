# Peak detector at the crossings

The first crossings run ramped the tail code from 20 to 56 in one run. Because vgate's replica filter cannot
follow a code a nanosecond, that ramp showed the tank collapsing at the step across the top bit at slow_cold and
gave a trip error of -76.5%. The detector bench now reads every code from its own steady state, and the crossings
run that bench (`make crossings`, schematic).

At slow_cold the trip lies within 10% of the edge (+8.2%, edge at code 25, trip at code 26, commit f9d0228).

At fast_hot the bench gives no trip. amp_hi reads high at every code that it ran, from code 40 up, although at code
40 the detector carries only 0.34 of its sink's current and the drains sit 0.39 V from the edge. The edge itself
lies between codes 58 and 59 (1.60 to 1.63 V differential), because the high resistors leave the tail at 7.7 mA at
code 40. So the detector's output stage holds amp_hi high when hot at 1.71 V, most likely from leakage in the level
shifter, and the amplitude calibration would end at its lowest code there. Run by hand with
`tclsh benches/crossings.tcl run peakdet fast_hot` (commit fa2a60b, 3.7 min). Not fixed.
