# Peak detector trips early once each code is settled

The first detector bench raised the tail code by one every nanosecond in a single run. vgate reaches the pair
through the replica's gate filter (about 100 kOhm and 2 pF), so it stayed near its value at the starting code
and the amplitudes of that run were not those of the codes. It read the trip 14.8%, 15.4% and 5.4% late at tt,
ss and ff (peakdet bench at commit 78710c7, schematic).

The bench now runs each code from its own operating point to steady state. At commit 8d11ea9 (schematic,
`signoff sim signoff/benco.toml peakdet`), with the gate copy swinging about a fifth more than the gate, amp_hi
rose one to three codes before the edge at every corner:

| Corner | Edge (V) | Trip between (V) | Error |
|---|---|---|---|
| tt | 1.618 | 1.500 and 1.573 | -7.3% to -2.8% |
| ss | 1.398 | 1.216 and 1.280 | -13.0% to -8.4% |
| ff | 1.834 | 1.638 and 1.713 | -10.7% to -6.6% |

The extra swing of the copy had been sized for the body effect and the overdrive, but the wide detector already
draws its 1 uA well below its threshold. The fix lowers the copy's swing to that of the gate (0.36 of the
single-ended tank swing), with 56 fF from the tank and 68 fF to ground, which keeps the load on each tank side near
36 fF. Because the trip lies where the copy's peak less the drain's minimum reaches a fixed level, this moves it by
the same fraction at every corner. See the detector's page for the results.
