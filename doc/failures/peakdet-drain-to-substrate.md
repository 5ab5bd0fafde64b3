# Detector's source sees the drain peak against the substrate

Each edge detector had its source on a drain and its body on the common substrate. At the top tail code at ff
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

## Well on the pair's tail

The third attempt gives the detectors the pair's own arrangement. Both sit in one p-well over deep n-well, and the
well is tied to the pair's tail instead of a bias of its own, so peakdet gains a tail port. A drain's peak then
lies across the pair's Vds, which the core already holds under the rule. The well needs no resistors or capacitor
and cannot drift from its bias as the 0.1 V well did at ff. A resistor-biased well near 0.15 V, the attempt named
above, would leave the detector only about 0.08 V under the rule at ff (an estimate, not run) and would move with
the resistors' corner, while the tail follows the pair. The tail moves between about 0.17 and 0.36 V, and the drain
stays above it at every code and corner, by at least 34 mV (top code at ff), so the junction between the detector's
source and its well never conducts. The well (12 by 8 um) and its deep n-well (18 by 14 um) are modelled with the
kit's parasitic diodes, with 3 fF of wire on the tail.

The body now sits at the tail, so the detector's threshold falls by the body effect of the tail's level. With the
1 uA sink the trip moved one code early at tt, as with the 0.1 V well, and a larger sink moves it back. At 2 uA, ss
still tripped one code early, with hit between 0.49 and 0.63 V at code 38, near the inverter's threshold, where
amp_hi toggled and the level shifter's PMOS read 1.779 V over the last 2 ns of that run. The comparison at ss
switches near 1.1 uA of detector current against the 2 uA sink, most likely because the hot 0.5 um mirror copies
more than the diode carries (see the note on the detector at the crossings). At 2.5 uA (1.25 times the 2 uA
reference) hit sits at 0.15 to 0.20 V at code 38 and the trip returns to code 39. ff trips one code early at every
sink tried, because its detector already draws 3.2 uA at code 29, and a sink that holds code 29 low would leave
tt's code 34 (3.3 uA) at the switching point. The detector still works on its principle, since its body effect now
comes from the pair's Vds at the drain's minimum, and the sink sets how far below its threshold it draws the
reference current.

The detector bench ran at each step (`signoff sim signoff/benco.toml peakdet --corner <corner>`, schematic). The
runs of commits 6690c20 and 859e780 have the same cells and benches (859e780 changes a unit test only). Commit
61d3cd9, the kept cell with 0.25 um less junction perimeter on the sink, gave the same codes, errors within
0.1 point and the same osc bench figures within 1 mV at every corner.

| Sink | Commit | Corner | Edge code | Trip code | Error |
|---|---|---|---|---|---|
| 1 uA | 9b213a7 | tt | 34 | 33 | -6.7% to -2.3% |
| 2 uA | 6690c20 | tt | 34 | 34 | -2.3% to +2.0% |
| 2 uA | 859e780 | ss | 39 | 38 | -8.0% to -3.6% |
| 2 uA | 859e780 | ff | 30 | 29 | -6.4% to -2.3% |
| 2.5 uA | 2cf44db | tt | 34 | 34 | -2.4% to +2.0% |
| 2.5 uA | 2cf44db | ss | 39 | 39 | -3.7% to +0.2% |
| 2.5 uA | 2cf44db | ff | 30 | 29 | -6.3% to -2.4% |

The osc bench ran at ff at commit 859e780 and at tt, ss and ff at commits 61d3cd9 and 2cf44db
(`signoff sim signoff/benco.toml osc --corner <corner>`, schematic). Every device of the detector and its level
shifter stays within 1.98 V at the calibrated and top codes at every corner. The detectors read the pair's Vds, and
the level shifter's devices read vdd. Figures at commit 2cf44db (V):

| Corner | Calibrated code | xdet_p, calibrated | xdet_p, top code | Worst peakdet device, calibrated | Worst peakdet device, top code |
|---|---|---|---|---|---|
| tt | 33 | 1.363 | 1.710 | 1.800 (xmls1) | 1.804 (xmls2) |
| ss | 38 | 1.293 | 1.530 | 1.710 (xmls1) | 1.713 (xmls2) |
| ff | 28 | 1.423 | 1.860 | 1.890 (xmls1) | 1.895 (xmls2) |

The level shifter's PMOS devices xmlp1 and xmlp2 read 1.800, 1.710 and 1.890 V at both codes. The run at 859e780
gave the same figures at ff within 1 mV. The osc rows cover_low, cover_high, band_overlap and core_vgd are met at
every corner. tank_swing, a stretch row missed before, reads 1.581, 1.348 and 1.715 V. Because ff trips one code
early, its calibrated code falls from 29 to 28 and its calibrated amplitude from 1.797 V (osc bench at commit
8569862) to 1.715 V.

The well on the tail is kept. It closes the detector's part of the drain stress at every corner and keeps the trip
within 10% of the edge, at the cost of one code at ff.
