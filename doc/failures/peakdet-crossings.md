# Peak detector at the crossings

The first crossings run ramped the tail code from 20 to 56 in one run. Because vgate's replica filter cannot
follow a code a nanosecond, that ramp showed the tank collapsing at the step across the top bit at slow_cold and
gave a trip error of -76.5%. The detector bench now reads every code from its own steady state, and the crossings
run that bench (`make crossings`, schematic).

At slow_cold the trip lay within 10% of the edge (+8.2%, edge at code 25, trip at code 26, commit f9d0228), and
again at commit fa2a60b (`make crossings`, 4.9 min).

At fast_hot the bench gave no trip. amp_hi read high at every code that it ran, from code 40 up, although at code
40 the detector carried only 0.34 of its sink's current and the drains sat 0.39 V from the edge. The edge lies
between codes 58 and 59 (1.60 to 1.63 V differential), because the high resistors leave the tail at 7.7 mA at
code 40. Run by hand with `tclsh benches/crossings.tcl run peakdet fast_hot` (commit fa2a60b, 3.7 min).

## Cause at fast_hot

The level shifter was not at fault. In the runs of commit 28d60ee at fast_hot (same command, schematic), hit
itself sat at 0.81 V at code 44 with the detector at 0.25 uA against a sink of 0.59 uA, and the level shifter
followed it. Two faults in the current comparison held hit high:

- The mirror pair was 0.5 um long. Hot and fast, a lvt PMOS of that length carries 1 uA at only 0.1 V of
  gate drive, so the diode sat with 0.1 V across it while the mirror had 0.6 V, and drain-induced barrier
  lowering made the mirror the stronger. With the comparison alone at ff, 125 C and high resistors (DC, hit held
  at 0.6 V), 0.25 uA in the diode gave 0.49 uA in the mirror, and with no current at all the mirror still leaked
  0.13 uA.
- dsum recovered too slowly from the start-up kick. Each code's run starts with a kick near the tt amplitude,
  which pulls dsum to about 0.6 V at fast_hot. dsum then climbs back on the detectors' fraction of a uA through
  about 120 fF (the 20 fF capacitor and the gates of the mirror pair), with a time constant near 10 ns, and hit
  was still falling through the inverter's threshold at the end of the 20 ns run.

## Two attempts, not kept

Both attempts lengthened the mirror pair, and the second made it 2/1 um. With the comparison alone (DC, hit at 0.6 V, 0.25 to 1 uA in the diode) its
current lies within 4% of the diode's at tt, ss and ff and at slow_cold, and 8 to 18% above it at fast_hot,
where it leaks 17 nA. The second attempt also removed the capacitor on dsum, because
a detector pulse of 0.5 uA over a 250 ps cycle moves it by only a few mV on the devices' own capacitance. Both
raised the sink from 0.5 to 0.85 of the reference branch (xmsink 0.85/4 um), because the detector's current at the
edge is about five times larger at fast_hot (2.7 uA at code 59) than at ss (0.49 uA at code 40). At the old share
of 0.5 the detector's current at fast_hot in the runs of attempt 1 reaches the sink near code 53, six codes before
the edge (an estimate from those runs, not run).

| Attempt | Mirror pair | dsum capacitor | Sink share | fast_hot trip code | fast_hot error | tt trip code | tt error |
|---|---|---|---|---|---|---|---|
| 1 | 4/1 um | 20 fF | 0.85 | 46 | -27.9% | 36 | +9.0% |
| 2 | 2/1 um | none | 0.85 | 55 | -8.7% | 36 | +9.0% |

Attempt 1 still tripped 13 codes early at fast_hot, because the wider mirror pair slowed dsum further. The
figures come from `tclsh benches/crossings.tcl run peakdet fast_hot` (2.4 min for attempt 1, 4.0 min for attempt 2)
and `signoff sim signoff/benco.toml peakdet --corner tt` (3.7 and 2.3 min), all from the schematic. Both ran
on commit 28d60ee with the attempt's cell in place of the detector.

## slow_cold after the second attempt

The second attempt breaks the detector at slow_cold. `tclsh benches/crossings.tcl run peakdet slow_cold` (commit 28d60ee
with the cell of attempt 2, schematic, 3.2 min) puts the edge at code 25 (1.717 V) and the trip at code 36 (2.253 to 2.281 V), +32.8%. The
longer mirror pair needs more gate drive, so dsum sits lower, and cold and slow it lies only 0.04 V above the
drains' lowest level (0.552 V against 0.513 V at code 25, 0.408 V against 0.365 V at code 36). The detectors then
work in triode, their current grows only from 0.15 to 1.5 uA between codes 25 and 36, and it reaches the raised
sink eleven codes late. The next attempt should give dsum its headroom back without capacitance, for
example a shorter diode than mirror with a cascode on the mirror's drain, and must be run at both crossings and
at tt, ss and ff.

With that cell the trip also lies late at tt (two codes after the first code past the edge, +9.0%) and early at
fast_hot (-8.7%), each close to the 10% limit. The detector's current at the edge differs by about five times
between the corners, and a fixed
sink can only split the difference. A sink that rises with temperature would centre both, and was not tried.

Neither attempt is in the cell. The second trades a detector that never trips when hot for one that trips eleven
codes late when cold, and moves the calibrated code at tt two codes past the edge, so the detector stays as it was
and the fast_hot miss stays open.

## Rerun on the detector with its well on the tail

The crossings were run again on the detector of commit ea40e0d, with its well on the pair's tail and the 2.5 uA
sink (`tclsh benches/crossings.tcl run peakdet fast_hot` and `slow_cold`, schematic). The bench now finds the trip
at fast_hot, but early, and the trip at slow_cold is late:

| Crossing | Edge code | Edge (V) | Trip code | Trip between (V) | Error | Run time |
|---|---|---|---|---|---|---|
| fast_hot | 59 | 1.611 | 53 | 1.405 and 1.436 | -12.8% | 2.3 min |
| slow_cold | 25 | 1.717 | 28 | 1.928 and 1.984 | +15.6% | 2.1 min |

amp_hi rose with the detector at 0.57 of the sink at fast_hot and at 1.4 to 1.7 of it at slow_cold, so the
mirror, by that reading, still copied about 1.8 times the diode's current hot and 0.65 times cold. dsum sat only 0.03 V above the
drains' lowest level at the edge at slow_cold (0.56 V against 0.53 V), where the diode on vdd_osc leaves no
headroom. The detector bench at tt, ss and ff on the same commit gave the figures of the detector's page before
this change (edge and trip codes 34 and 34, 39 and 39, 30 and 29).

## Attempts 3 to 6

The detectors and their gate copies are unchanged. The current comparison moves to vdd: a low-Vt PMOS diode on
vdd holds dsum, a PMOS mirror of the same size copies the detector's current into hit, and an NMOS sink pulls hit
down. Two inverters on vdd drive amp_hi, so the level shifter goes. With the diode on vdd, dsum sits at least
0.18 V above the drains' lowest level at the code before the trip at every corner and crossing (0.18 V at code 24
at slow_cold in attempt 6), and the detectors stay in saturation there. Past the edge at slow_cold their larger
current pulls dsum to within 0.03 to 0.07 V of the drains' lowest level, but they then carry 1.8 to 3.7 times the
sink. A
2 um mirror copies within 3% of the diode at every corner alone (DC, 1 to 3 uA, output at 0.85 V), against the
0.65 to 1.8 of the 0.5 um mirror.

With the detectors saturated, their current at the edge still changes about nine times over the corners, from
about 1.2 uA at ss to 11 uA at ff (an estimate from the current ratios of attempt 3's runs and the sink's DC
current), rising with the process corner and falling with temperature. A fixed current share cannot follow that, so each attempt changes the sink's bias:

| Attempt | Commit | Mirror pair | Sink |
|---|---|---|---|
| 3 | 78afa5f | 4/2 um lvt | 0.42/0.5 um, gate at 0.72 of vdd_osc from two xhigh_po resistors |
| 4 | 11d2ac7 | 4/2 um lvt | as 3, 2 um long |
| 5 | cbbc6fb | 1/2 um lvt | 0.42/5 um, gate on vdd_osc |
| 6 | 1567b5e | 1/2 um lvt | 0.42/7 um, gate on vdd_osc |

A sink near its zero-temperature-coefficient point (attempts 3 and 4) follows the process, but not the
detector's fall with temperature. Its gate on vdd_osc puts it well above threshold (attempts 5 and 6), where
mobility sets its current, so it falls with temperature too. A copy of the sink with its drain on vdd_osc gives
the bench the sink's current in saturation. In attempt 6 amp_hi is low at every code where the detector carries
less than 0.84 of the sink and high at every code where it carries more than 1.04, at every corner and crossing.

Attempt 4 missed at fast_hot for another reason. The 4/2 um mirror pair put about 140 fF on dsum, so after each
run's kick dsum took 15 ns to come back to its steady level, and hit was still falling at the end of the 20 ns
run at code 54, where the detector carried only 0.69 of the sink. With the 1/2 um pair of attempts 5 and 6 and
attempt 4's sink, the same code's hit falls below 0.3 V within 14 ns (osc::trial_runs at fast_hot by hand,
schematic).

Trip error against the edge, from `tclsh benches/crossings.tcl run peakdet <crossing>` and `signoff sim
signoff/benco.toml peakdet --corner <corner> --schematic`, all from the schematic at the commit of each attempt
(attempt 3 ran on the same cells before they were committed). Each cell gives edge code, trip code and the error
at the end farther from the edge:

| Attempt | tt | ss | ff | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 3 | 34, 35, +5.7% | 39, 42, +11.5% | 30, 30, -2.5% | 25, 25, +3.7% | 59, 60, +3.4% |
| 4 | 34, 34, -2.5% | 39, 39, -3.6% | 30, 29, -6.4% | 25, 24, -7.2% | 59, 54, -10.6% |
| 5 | 34, 35, +5.6% | 39, 41, +8.2% | 30, 30, -2.6% | 25, 25, +3.8% | 59, 57, -4.5% |
| 6 | 34, 34, -2.5% | 39, 40, +4.3% | 30, 29, -6.7% | 25, 25, +3.9% | 59, 56, -6.7% |

Bench times for attempt 6: 76, 259 and 89 s at tt, ss and ff, 128 s at slow_cold and 97 s at fast_hot.

Attempt 6 is kept. It trips within 10% of the edge at the three corners and both crossings, with 6.7% as its
largest error. From the current ratios of its runs, the sink would have to grow by about 60% or shrink by about
40% before a corner or crossing trips more than 10% from the edge (code 42 at ss, code 54 at fast_hot), an
estimate that was not run.
