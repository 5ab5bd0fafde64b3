# Peak detector

peakdet tells the amplitude calibration when the pair's drains reach the edge of triode. A pair device leaves
saturation when its drain falls a threshold below its gate, so the detector trips when the lowest drain voltage
falls to the highest gate voltage minus the pair's threshold. amp_hi is then high on vdd.

## Design

The pair's gates lie inside osc_core, so peakdet makes its own copy of each gate from the tank through a MIM
divider, crossed as in the core and biased from vgate through 22 kOhm. A copy taken from the drains would follow
the fine code, because the fine bank sits on the drains and moves their ratio to the tank. Only MIM capacitors
touch the tank, and the two dividers load each tank side with about 36 fF.

Each detector is an NMOS of the pair's flavour and length with its source on a drain and its gate on the copy of
that side's gate. It conducts near the drain's minimum once the gate-drain voltage nears a threshold. The two
detectors share a drain (dsum) that a low-Vt PMOS diode on vdd holds well above the drain's lowest level, so only
the gate-drain voltage sets their current. A PMOS mirror of the same size copies that current into hit against an
NMOS sink, and two inverters on vdd turn hit into amp_hi.

The detectors' current at the edge is not the same at every corner. It rises three to five times from the slow to
the fast process and falls with temperature, because the detector sits near its threshold at the edge, where the
kit's corners move its current at a given gate-drain voltage. The sink therefore has its gate on vdd_osc, well
above its threshold, where mobility sets its current, so that it too rises with the process corner and falls
with temperature. It draws about 2.3, 1.7 and 3.3 uA at tt, ss and ff (DC, drain at 0.8 V). A copy of the sink
with its drain on vdd_osc gives the bench the sink's current in saturation, whatever hit does.

The mirror pair is 1/2 um. A 2 um length keeps the copy within 3% of the diode hot and fast (DC, 1 to 3 uA),
where a 0.5 um pair copied up to 1.8 times as much. The narrow width keeps dsum's capacitance small, so that the
comparison settles soon after the start-up kick of each run. At fast_hot, at code 54, where the detector draws
half of the sink, hit falls below 0.3 V within 14 ns, while a 4/2 um pair left it high at the end of the 20 ns
run (see the note on the detector at the crossings).

Both detectors sit in one p-well over deep n-well, and the well is tied to the pair's tail, as the pair's own
well is. A drain's peak then lies across the pair's Vds and not across a junction to the substrate, which would
see the whole drain voltage (2.03 V at the top code at ff, over the 1.98 V device rule). The well needs no bias of
its own and follows the tail at every code and corner.

A detector's threshold carries the body effect of the drain's level above the tail, which is the pair's Vds at
the drain's minimum. The detector is wide and draws the sink's current below its threshold, and the two about
cancel, so the copy swings as much as the gate (0.36 of the single-ended tank swing).

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| tank_p, tank_n | in | tank | Tank nodes, through MIM only |
| drv_p, drv_n | in | drains | The pair's drains |
| tail | in | tail | The pair's tail, which holds the detectors' p-well |
| vgate | in | bias | The pair's gate bias |
| amp_hi | out | vdd | High once the drains reach the edge of triode |
| vdd_osc | supply | 1.20 V | The detectors' well's deep n-well and the sink's gate |
| vdd | supply | 1.8 V | Diode, mirror and output inverters |

## Bench

The peakdet bench (benches/peakdet.tcl) runs the oscillator with its coil, choke, tail, bias block, both
regulators and every load on the drains, on coarse band 8 and fine code 4 with vctrl at 0.9 V. Each tail code is
a run of its own that starts from the operating point of that code, with a kick near its amplitude, and lasts
20 ns at an 8 ps step. A code cannot change within a run, because vgate comes through the replica's gate filter
(about 100 kOhm and 2 pF) and would lag the code by hundreds of nanoseconds. Every figure is read over the last
2 ns, where the swing moves by less than 0.5%.

Each run gives the differential amplitude, the edge margin and whether amp_hi rose above half of vdd. The margin
is min(Vd) minus max(Vg) plus the pair's threshold as the kit's model reports it at the instant of max(Vg), on
the worse side. The bench starts at codes 28, 36 and 44 and runs up to four codes at a time, chosen from straight
lines through the codes already read, until both the edge and the rise of amp_hi lie between neighbouring codes.

| Figure | Meaning |
|---|---|
| edge_vdiff_v | Amplitude where the margin falls through zero, interpolated between its two codes |
| trip_low_vdiff_v, trip_high_vdiff_v | Amplitudes of the last code with amp_hi low and the first with amp_hi high |
| trip_error_low_pct, trip_error_high_pct | Their error against the edge |
| trip_error_pct | The larger of the two, which must lie within 10% |
| edge_code, trip_code | First code past the edge, first code with amp_hi high |
| runs | Codes run |

The trip is known only to lie between the two codes around the rise of amp_hi, so its error is judged at the
end farther from the edge. You can run the bench with `make peakdet`, and every deck stays in its run folder.

## Results

Schematic, from `signoff sim signoff/benco.toml peakdet --corner <corner> --schematic` at commit 1567b5e, with
vgate from the tail's replica amplifier as in the top level, and from `tclsh benches/crossings.tcl run peakdet
<crossing>` at the same commit for the crossings. The run times include waits for an ngspice slot.

| Corner | Edge (V, differential) | Trip between (V) | Error | Edge code | Trip code | Runs | Run time |
|---|---|---|---|---|---|---|---|
| tt | 1.619 | 1.578 and 1.647 | -2.5% to +1.8% | 34 | 34 | 6 | 76 s |
| ss | 1.399 | 1.402 and 1.459 | +0.2% to +4.3% | 39 | 40 | 7 | 259 s |
| ff | 1.833 | 1.711 and 1.786 | -6.7% to -2.6% | 30 | 29 | 6 | 89 s |
| slow_cold | 1.718 | 1.692 and 1.784 | -1.5% to +3.9% | 25 | 25 | 9 | 128 s |
| fast_hot | 1.608 | 1.501 and 1.538 | -6.7% to -4.4% | 59 | 56 | 11 | 97 s |

amp_hi is low at every code where the detector carries less than 0.84 of the sink and high at every code where
it carries more than 1.04. The trip lies within 10% of the edge at every corner and crossing, by 6.7% at worst.
The causes of the earlier misses are kept in the failure notes on the detector.

Note that the edge lies at 1.4 to 1.8 V differential, below the 2.0 V that the architecture plans at the edge.
The edge amplitude follows from vdd_osc, vgate, the pair's threshold and the drain and gate ratios (kc_ratio and
kb_ratio of the osc bench), not from the detector, so it belongs to the oscillator's design.

## Amplitude calibration on transistors

`osc::calibrated_code dir header netlist point ?depth?` in lib/osc.tcl runs the controller's amplitude SAR on
the transistor oscillator with its loads and this detector. point gives coarse, fine and vctrl (and may set
step). Each trial code is a steady-state run as in the bench above, and a trial counts as tripped when amp_hi
rises above half of vdd in its last 2 ns. The search follows amp_cal in the RTL: bits from the top, a trial under
code 24 kept without a run, and a result under 24 or at 63 setting cal_fail and returning code 40. The proc asks
for the trials of the next depth bits (two by default) at once, so that they run in parallel, and returns a dict.

| Key | Meaning |
|---|---|
| code | Code that the controller would apply |
| cal_fail | 1 when no code sits at the edge |
| result | SAR register at the end, before the fall-back |
| trials | Trial codes in the controller's order, each with 1 when amp_hi tripped |
| calls | Codes run by each batch, including trials that the search did not need |
| runs | For every code run, the steady-state figures with the detector's reading |

Call `osc::prepare_nodesets` first, or every deck finds its own operating point. The osc bench prints the code
(osc.calibrated_code, osc.cal_fail) at each corner, and reads the tank amplitude, tail current and every stress
figure at that code and at the top code.

Schematic, from `signoff sim signoff/benco.toml osc --corner <corner> --schematic` at commit 1567b5e, on coarse
band 8 and fine code 4 with vctrl at 0.9 V. The calibrated code's figures come from its SAR trial, at an 8 ps
step, and the top code's from a run at a 5 ps step. The run times include waits for an ngspice slot.

| Corner | Code | cal_fail | Amplitude (V) | Tail (mA) | Edge margin (V) | Top code amplitude (V) | Top code tail (mA) | Trials | Bench time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 33 | 0 | 1.579 | 8.88 | +0.024 | 2.460 | 15.41 | 6 | 317 s |
| ss | 39 | 0 | 1.401 | 9.12 | -0.002 | 2.090 | 14.42 | 6 | 573 s |
| ff | 28 | 0 | 1.712 | 8.64 | +0.068 | 2.738 | 15.93 | 5 | 257 s |

amp_hi was high at the top code at every corner. The calibrated code is the last code before the edge at tt, the
first code past it at ss, where the edge falls 2 mV short of code 39, and two codes before it at ff, where the
trip lies one code early. Before the comparison moved to vdd (commit 2cf44db) the codes were 33, 38 and 28, with
1.581, 1.348 and 1.715 V, so only ss moved, by one code and 0.053 V.

## Device stress on the drains

The osc bench finds every thin-oxide device in a block with a port on a drain, or behind a MIM on a drain, and
takes the largest voltage between any two of its terminals over the last 2 ns of the steady runs. It writes every
device to osc_stress.csv in its run folder and prints the worst device of each block at the calibrated and top
codes (stress_cal_core_v, stress_top_div_v and so on) against the 1.98 V rule.

Largest terminal voltage of the worst device in each block (V), from the same runs:

| Corner | Code | Core | First divider | Its dummy | outbuf | peakdet |
|---|---|---|---|---|---|---|
| tt | 33 | 1.818 | 1.828 | 1.826 | 1.611 | 1.801 |
| tt | 63 | 1.936 | 1.830 | 1.829 | 1.672 | 1.829 |
| ss | 39 | 1.735 | 1.775 | 1.774 | 1.622 | 1.711 |
| ss | 63 | 1.901 | 1.774 | 1.773 | 1.561 | 1.714 |
| ff | 28 | 1.902 | 1.824 | 1.821 | 1.635 | 1.891 |
| ff | 63 | 1.912 | 1.826 | 1.826 | 1.683 | 1.946 |

Every block stays within 1.98 V at both codes at every corner. Each detector reads the pair's own Vds, because its
well sits on the tail (1.860 V at the top code at ff). peakdet's worst device is an output inverter or the sink
at vdd, except at the top code at tt and ff, where hit rises 30 to 56 mV above vdd. At the top code at ff the
detectors pull dsum between 0.21 and 0.50 V every cycle, and hit follows through the mirror between 1.74 and
1.95 V, which puts the sink and the first inverter at 1.946 V, 34 mV under the rule. The failure notes on the first divider's latch node and on the detector's body give the
history of both blocks.
