# Feedback edge jumps at ss as vdd_clk recovers

div8 was a ripple counter of three transmission-gate flops, with the top bit (q2) retimed by a fourth flop on
div4_q (clk, about 1 GHz) to make fb. At ss (125 C, resistors and capacitors high) the ripple through the three
bits took about one clk period, so q2 changed close to the edge that was to sample it. While vdd_clk was low
the retiming flop missed that edge and took q2 one period later. As ldo B recovered, the ripple became fast
enough for the earlier edge, and fb moved one clk period early, less the change in delay.

## Evidence

In the pre-run at ss the feedback divider passed only 29 tank cycles in one period, between the feedback
edges at 68.74 and 75.96 ns, while the tank ran steadily at 250.0 ps (loop bench at ss, schematic,
commit 16ecea6, and the same at commit 5be84d5). The pre-run's snapshots, 0.5 ns apart, showed q2 reaching
the retiming flop's output (q3) about 1.3 ns after it rose in the first two periods and about 0.5 ns after
it in the third, with vdd_clk at 1.545 V at 66 ns and 1.557 V at 76 ns.

In the loop a period in which fb jumps counts 29 output cycles instead of 32. The loop bench at ss gave
count_errors 3 at commit acb3b8e and 7 in the CI run of f5b16dc, where the run in lock also moved vctrl by
178 mV (schematic).

The divider deck (benches/divider_speed.sp) shows the race directly. With the old div8 at ss, 125 C, a
4.46 GHz drain stand-in and vdd_clk at 1.6 V, q2 changed 22 ps after one rising edge of clk and 11 ps before
another (hand run of that deck, schematic, old cell of commit ebb8833).

## Fix

div8 is now a synchronous twisted ring (Johnson counter) of four of the same flops, every one clocked by clk.
Each flop takes another flop's output, so every flop input changes one clock-to-q delay after the edge, and
fb is buffered from the last flop as before. A ring of four has eight unused states, which form a second
cycle whose outputs are not a clean divide-by-8. Bit 2 therefore takes q1 and (q0 or q2) in place of q1, one
AOI21 gate, which is the same on the count's states and sends every unused state into the count within five
clocks. A binary synchronous counter was tried first, but its three-high PMOS stack for bit 2 did not reach
the rail in time at ss, -40 C. Its bit 2 input stood at 1.27 V at the sampling edge and fb stopped (hand run of
the deck at 4.46 GHz with vdd_clk at 1.6 V).

## Figures

The divider deck timed the new div8 at each process's top band plus 5% with vdd_clk at 1.6 V
(`make divider-speed`, schematic, commit ce36f48, recorded in First divider speed). Every fb period lasted eight clk
periods. The table gives the nearest change of any flop input after and before a rising edge of clk, at half
of vdd_clk, and fb's delay after clk.

| Corner | Input | After clk | Before clk | fb after clk |
|---|---|---|---|---|
| ss, 125 C | 4.46 GHz | 235 ps | 506 ps | 402 ps |
| ss, -40 C | 4.46 GHz | 244 ps | 482 ps | 421 ps |
| tt, 25 C | 4.67 GHz | 193 ps | 539 ps | 333 ps |
| ff, -40 C | 4.86 GHz | 166 ps | 562 ps | 287 ps |
| ff, 125 C | 4.86 GHz | 159 ps | 569 ps | 277 ps |

A flop's master closes up to 113 ps after clk at ss, -40 C and 76 ps after it at ff, 125 C (hand runs of
the deck), so the benches ask for 150 ps on both sides. The divider entry of `make crossings` (run for that block alone, commit ce36f48) gave
the same figures at slow_cold (244, 482 and 421 ps) and fast_hot (159, 569 and 277 ps), with no bad period.
In hand runs of the same deck at ss, 125 C with vdd_clk at 1.45 V the nearest changes were 285 ps after and
420 ps before clk.

fb's delay moves by -420 ps/V with vdd_clk at tt (356 ps at 1.55 V, 314 ps at 1.65 V). Hand runs of the deck
with the old cell gave 344 and 303 ps (-410 ps/V), and 386 ps at ss, 125 C against 402 ps now. The extra
16 ps are put down to the load of four flops on clk in place of two, which was not measured apart.

The loop bench at ss (`signoff sim signoff/benco.toml loop --corner ss`, commit f945c2b, schematic, 38.9
minutes) gave count_errors 0 and correction_ratio 0.7456 and 0.7856. The run in lock moved vctrl by
-0.07 mV. In its pre-run every fb period after the first counted 32 tank cycles, from 8.8 to 80.8 ns, while
vdd_clk rose from 1.465 to 1.572 V.
The same run after merging the ten-cycle runs' calibrated tail code (commit a1745b3, tail code 35, 38.2
minutes) gave count_errors 0 and correction_ratio 0.7445 and 0.7852, with vctrl moving -5.2 mV in lock.
