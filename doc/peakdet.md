# Peak detector

peakdet tells the amplitude calibration when the pair's drains reach the edge of triode. A pair device leaves
saturation when its drain falls a threshold below its gate, so the detector trips when the lowest drain voltage
falls to the highest gate voltage minus the pair's threshold. amp_hi is then high on vdd.

## Design

The pair's gates lie inside osc_core, so peakdet makes its own copy of each gate from the tank through a MIM
divider, crossed as in the core and biased from vgate through 22 kOhm. A copy taken from the drains would follow
the fine code, because the fine bank sits on the drains and moves their ratio to the tank. Only MIM capacitors
touch the tank, and the two dividers load each tank side with about 30 fF.

Each detector is an NMOS of the pair's flavour and length with its source on a drain and its gate on the copy of
that side's gate. It conducts near the drain's minimum once the gate-drain voltage nears a threshold. The two
detectors share a drain (dsum) that a low-Vt PMOS diode on vdd_osc holds near 0.8 V, above the drain's lowest
level, so only the gate-drain voltage sets their current. A mirror compares that current with a 1 uA reference,
and a level shifter turns the result into amp_hi on vdd.

A detector's threshold carries the body effect of the drain's level, and it needs some overdrive to reach the
reference, so it would trip late if its gate copy were exact. The copy therefore swings about a fifth more than
the gate, which moves the trip by about 90 mV of gate-drain voltage at the edge.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| tank_p, tank_n | in | tank | Tank nodes, through MIM only |
| drv_p, drv_n | in | drains | The pair's drains |
| vgate | in | bias | The pair's gate bias |
| amp_hi | out | vdd | High once the drains reach the edge of triode |
| vdd_osc | supply | 1.20 V | Detector, comparison and threshold inverters |
| vdd | supply | 1.8 V | Level shifter and output |

## Bench

The peakdet bench (benches/peakdet.tcl, deck benches/peakdet.sp) runs the oscillator with its coil, choke,
tail, bias block, both regulators and every load on the drains, on coarse band 8 and fine code 4 with vctrl at
0.9 V. It holds the tail code at 20 for 5 ns and then raises it by one code every nanosecond to 56, and reads both
results from the same run. For every tank cycle it takes the differential amplitude and the edge margin, which
is min(Vd) minus max(Vg) plus the pair's threshold as the kit's model reports it at the instant of max(Vg), on
the worse side. The edge amplitude (edge_vdiff_v) is where the margin first falls through zero, and the trip
amplitude (trip_vdiff_v) is the amplitude when amp_hi first rises through half of vdd. trip_error_pct is their
difference over the edge amplitude and must lie within 10%. You can run it with `make peakdet`, or open the deck
in a run folder and run it by hand.

## Results

Schematic, from `signoff sim signoff/benco.toml peakdet` at each corner at commit 78710c7, with vgate from the
tail's replica amplifier as in the top level.

| Corner | Edge (V, differential) | Trip (V, differential) | Error | Edge code | Trip code | Run time |
|---|---|---|---|---|---|---|
| tt | 1.557 | 1.788 | +14.8% | 42 | 45 | 234 s |
| ss | 1.384 | 1.598 | +15.4% | 51 | 56 | 239 s |
| ff | 1.808 | 1.905 | +5.4% | 36 | 37 | 169 s |

The error at tt and ss is above the 10% limit, so the detector trips late. With the gates at the former fixed
0.8 V the same bench gave +5.7% at tt and +1.6% at ff. At ss the drains now reach the edge inside the ramp, as
the replica bias was meant to achieve, but amp_hi rose only 5.6 ns after the edge, during the hold at code 56,
with the edge margin at about -0.11 V. The bench therefore holds the top code for the last 9 ns of the run.
The first run at ss, which stopped 1 ns after the top code was reached, saw amp_hi still rising at the end and
could not give a trip.

Note that vgate passes through the replica's gate filter (about 100 kOhm and 2 pF), which cannot follow a
ramp of one code every nanosecond. The amplitude at each code of this run is therefore not the settled
amplitude of that code. Edge and trip are read at the same instants, so their comparison holds, but the codes
are not those that the calibration would settle on.
