# Late step of the settling error at ss

A settling run at ss was reported to sit near 18 ps from 1.9 to 3.8 us and then step to about 40 ps by
4.2 us, and the bias filters and the pump amplifier's input pair handover near 1.1 V were named as
candidates. No step appears on the present cells. What remains is a slow rise of the error onto its
final value, which is the closed loop's slow mode and which the model shows as well.

## Cause of the slow rise

The slow rise is the filter's capacitor node relaxing onto vctrl through the zero resistor. While the node
sits above vctrl, the resistor carries a current that the pump must make up every cycle, so the phase
error sits below its final value by that current's share of Icp. At ss, 1 mV across 15.2 kOhm needs about
3 ps of error at 170 uA. The table below is from the settling run of the loop bench at ss (schematic,
commit 5be84d5), with each error taken from its own final value (the settling run's 18.6 ps, the
model's -0.1 ps).

| Time (us) | Settling run (ps) | Model (ps) | Filter node less vctrl (mV) |
|---|---|---|---|
| 1.0 | -70.0 | -53.0 | 18.21 |
| 1.4 | -35.6 | -24.8 | 9.69 |
| 1.8 | -13.0 | -10.2 | 3.60 |
| 2.2 | -3.6 | -3.9 | 0.92 |
| 2.6 | 0.0 | -1.4 | -0.03 |
| 3.0 | 0.9 | -0.5 | -0.26 |

The settling run and the model decay alike from 1.8 us on, so the rise is the loop's own response and
no block steps. The error is within 5 ps of its final value from 2.11 us, and the run ends at 3.25 us
with a final error of 18.6 ps. vref and iref hold within 0.01 mV and vdd_clk within 0.2 mV from 0.2 us to the end. The dump
buffer's output sits 28 mV below vctrl at ss (1.100 V against 1.128 V), most likely because at 1.13 V and 125 C only
its NMOS input pair works. It drifts by less than 1 mV after 2 us, and adds to the static error rather than
to its settling.

## Earlier report

The reported step came from runs that started with the feedback edge 7.5 ns ahead of the reference. The
detector's DN flop then held the pump on until the first reference edge, and vctrl fell to about 0.09 V,
far outside the phase step that the model makes. The settling run now starts as the model's step does,
with the reference edge at time zero and the feedback edge 500 ps behind its 50% point, and the step did not
return. The old start was not run again, so its cause is not found.
