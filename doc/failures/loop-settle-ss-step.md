# Late step of the settling error at ss

A settling run at ss was reported to sit near 18 ps from 1.9 to 3.8 us and then step to about 40 ps by
4.2 us, and the bias filters and the pump amplifier's input pair handover near 1.1 V were named as
candidates. The step does not appear on the present cells.

The ss settling deck of the loop bench was run by hand to 5.2 us, with the bias outputs and the pump's
internal nodes saved (schematic, ss, the ss fit of Kvco 95.16 MHz/V and lock at 1.117 V). Cut at 4.5 us it
gives the figures of the sign-off run of d7f53ab, a settling time of 2.18 us and a final error of 19.1 ps.
The results are listed below.

| Time (us) | Error (ps) | vctrl (V) | Filter node (V) |
|---|---|---|---|
| 0.10 | 604.6 | 1.2462 | 1.1131 |
| 0.48 | -9.4 | 1.1360 | 1.1411 |
| 0.77 | -53.5 | 1.1168 | 1.1348 |
| 1.54 | -1.6 | 1.1158 | 1.1211 |
| 2.30 | 15.3 | 1.1174 | 1.1180 |
| 3.36 | 19.0 | 1.1176 | 1.1174 |
| 5.18 | 19.4 | 1.1176 | 1.1173 |

The error rises slowly from 15 to 19 ps between 2.3 and 3.4 us while the filter node relaxes onto vctrl
through the filter resistor, and it then holds within 0.5 ps to the end. vref, vmid, vgate and iref do not
move in the fourth digit at any time, because the operating point is already their steady state, so
the bias filters play no part. vctrl crosses 1.11 to 1.12 V twice in the first 2 us, and the replica
node follows it within 3 mV throughout, with no step in pbias.

The step was therefore not reproduced, and its cause is not found. The slow rise between 2.3 and 3.4 us
matters for the stop rule, because the error stays within 5 ps for 1 us by 3.25 us and the run then
reports a final error of 17.3 ps instead of 19.4 ps.
