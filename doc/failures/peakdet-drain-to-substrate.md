# Detector's source sees the drain peak against the substrate

Each edge detector has its source on a drain and its body on the common substrate. At the top tail code at ff
the drains peak at 2.03 V, so xdet_p reads 2.033 V and xdet_n 2.019 V between source and body, over the 1.98 V
rule (osc bench at ff, schematic, steady state, commit 8569862). At the calibrated code (29) the same devices
read 1.75 V, and at tt and ss they stay under 1.95 V at the top code. The pair avoids this because its p-well
sits on the tail.

Not fixed. An own p-well on the drain forward-biases on the drain's peak (see the note on the detector's well),
so the fix would put both detectors in a p-well over deep n-well held near the tail's level, about 0.2 V, which
is below the drain's lowest level at every code. That needs a port or a local bias for the well, and the detector
bench must then be run again at every corner, because the body effect moves the trip.
