# Feedback edge jumps at ss as vdd_clk recovers

In the pre-run at ss the feedback divider passed only 29 tank cycles in one period, between the feedback
edges at 68.74 and 75.96 ns, while the tank ran steadily at 250.0 ps (loop bench at ss, schematic,
commit 16ecea6, and the same at commit 5be84d5). The feedback edge came 0.78 ns early and then kept the new
phase.

The pre-run's snapshots, 0.5 ns apart, show the cause in div8. Its three ripple bits change one after the
other on each edge of div4_q, and the retiming flop samples the last bit, q2, on div4_q again to make fb.

| q2 rises (ns) | q3 rises (ns) | Delay (ns) |
|---|---|---|
| 59.0 to 59.5 | 60.5 to 61.0 | about 1.3 |
| 67.0 to 67.5 | 68.5 to 69.0 | about 1.3 |
| 75.0 to 75.5 | 75.5 to 76.0 | about 0.5 |

At ss the ripple through the three bits takes about one div4_q period (1 ns), so q2 changes close to a
div4_q edge. While vdd_clk was low the retiming flop missed that edge and took q2 at the next one. As
ldo B recovered (1.545 V at 66 ns, 1.557 V at 76 ns) the ripple became fast enough for the earlier edge,
and fb moved one div4_q period early, less the change in delay.

In the loop the same race turns supply noise on vdd_clk near that point into feedback jumps of most of a
nanosecond, and a period in which fb jumps counts 29 output cycles instead of 32, which fails lock_count.
Which side of the edge the divider ends on at ss depends on vdd_clk, and in the ten-cycle runs vdd_clk
still rises by about 40 mV over the window.

In the loop bench at ss with the present pre-run (schematic, commit acb3b8e) the ten-cycle runs started
from the snapshot at 73.5 ns, just before that early feedback edge, and counted 3 periods without 32 output
cycles (count_errors 3). The run in lock also moved vctrl by -41.6 mV where the run in lock at tt moved it
by 3.7 mV. The per-period counts and edges of that run were not kept, so the count errors are tied to the
race only by their corner, their timing and the pre-run's evidence above.

Not fixed. div8 is not a block of the loop bench's own, and the fix belongs in the divider: retime q2 on
the falling edge of div4_q, which lies half a period from where q2 changes at ss, or derive fb from a
counter whose last bit changes one flop delay after the clock.
