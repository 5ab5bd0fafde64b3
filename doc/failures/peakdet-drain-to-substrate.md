# Detector's source sees the drain peak against the substrate

Each edge detector has its source on a drain and its body on the common substrate. At the top tail code at ff
the drains peak at 2.03 V, so xdet_p reads 2.033 V and xdet_n 2.019 V between source and body, over the 1.98 V
rule (osc bench at ff, schematic, steady state, commit 8569862). At the calibrated code (29) the same devices
read 1.75 V, and at tt and ss they stay under 1.95 V at the top code. The pair avoids this because its p-well
sits on the tail.

An own p-well on the drain forward-biases on the drain's peak (see the note on the detector's well), so the attempt
put both detectors in one p-well over deep n-well. Two xhigh_po resistors from vdd_osc hold the well near 0.1 V,
with a 50 fF MIM to ground against the detectors' junctions. The well then lies below the drain's lowest level at
every code, and the source-to-body voltage at the drains' 2.03 V peak drops to about 1.93 V. Because the body sits
higher, the detector's threshold falls, and at tt the detector reads 1.32 of the sink at code 33 (margin +0.028 V),
so the trip moved one code early, from code 34 to code 33 (table below).

The detector bench was run again at every corner (`signoff sim signoff/benco.toml peakdet --corner <corner>`,
schematic, commit a00f7a3). The trip stays within 10% of the edge at every corner, but sits one code earlier at tt
and ss than before.

| Corner | Trip code before | Trip code now | Error now |
|---|---|---|---|
| tt | 34 | 33 | -7.4% to -2.9% |
| ss | 39 | 38 | -8.5% to -4.0% |
| ff | 30 | 30 | -2.2% to +1.7% |

A larger sink (for example 1.5 uA in place of 1 uA) would move the trip back by about one code, but it was not
run. The calibrated code at ss should fall with the trip, from 38 to 37 (not run) (1.28 V differential, about 0.45 V on a drain).

The osc bench at ff (`signoff sim signoff/benco.toml osc --corner ff`, schematic, commit 63d9ed2, which carries
this detector and the fourth divider attempt, later reverted) still reads xdet_p at 1.983 V at the top code,
because the well sits at 0.068 V at ff, not 0.1 V, and the drains peak near 2.05 V. At the calibrated code (29),
which now lies right below the trip, the level shifter's PMOS devices (xmlp1, xmlp2) read 2.203 V, against 1.890 V
before. A level-shifter node passes a rail by about 0.3 V, most likely because the comparison toggles within the
run once the detector conducts a little earlier. Not fixed. A well nearer 0.15 V (a shorter top resistor) would
give the detector margin at the top code, and a larger sink would move the trip and the calibrated code back to
where the level shifter stays still. Both need the detector bench at every corner again.

The raised well was not kept. It swaps a 3 mV miss at the top code for a 0.22 V miss at the calibrated code,
where the part runs, so the detector stays on the substrate as in commit 8569862 and the row stays in the pending
list. The next attempt is the well nearer 0.15 V with the larger sink, run at every corner.
