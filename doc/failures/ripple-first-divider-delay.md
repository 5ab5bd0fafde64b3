# First divider's delay follows vdd

The ripple budget at tt is over its 8 ps limit, and its largest term is the delay of the first divider, which runs from the vdd pin. Its delay from the drain to q moves by -224 ps/V (delay deck at tt, two runs at vdd 1.80 and 1.85 V, ideal drain sources at the kick run's level and swing, schematic), which gives 13.2 ps peak to peak for 30 mV of 1 MHz ripple against 3.1 ps for every other path together (budgets at tt, schematic). The row needs the divider at about 83 ps/V or less. The path from the drain to the rising edge of q takes about 290 ps through nine stages (coupling and three self-biased gain stages, the clock driver, the TSPC stages and a two-inverter output buffer), and each stage's delay moves by about 0.75 of itself per volt. The gain stages and the clock driver give 35% of the change and the TSPC and its buffer 65%. The plan's 2.0 ps for this path needs about 32 ps/V.

Three attempts were made on the cell, each in the same delay deck at tt with the cell's ports unchanged. None was kept.

| Attempt | Delay against vdd | Notes |
|---|---|---|
| Current-mode master-slave divider (300 uA a latch, 1.6 kOhm loads, clock pair driven from the drain through the same 35 fF), self-biased inverter from one output to full swing | -264 ps/V | The latches alone move by -16 to -27 ps/V. The inverter, fed 0.5 V through 9 fF, adds nearly all the rest. |
| Same latches, NMOS pair with a PMOS mirror and one inverter to full swing | -100 ps/V with 280 uA in the pair, -87 to -89 ps/V with 560 uA | The drain load's slope falls from +1.6 to -0.4 fF/V, but both dividers draw 2.3 to 2.8 mA against 1.26 mA. The mirror's slow edge into the last inverter's vdd-scaled trip point sets the figure. |
| Same latches, other conversions: an extra inverter taper, a PMOS common-source stage, a cross-coupled PMOS load, the mirror stage on the master | -160 and -313 ps/V with the tapers; no full-swing output from the others | The kit's standard PMOS has a threshold near 1 V, so a 0.5 to 0.9 V current-mode swing cannot drive a PMOS stage from vdd. The mirror stage on the master stopped the division. One sizing left both latches balanced at the operating point, so that no division started in the run. |

The second attempt, with the load drawn 2% long in the slave to leave the balanced operating point, would give about 5.2 ps (-88 ps/V) and a ripple figure near 8.3 ps, still over the limit. It was not kept, also because it did not divide from a drain swing of 0.3 V at 3.6 GHz at any of tt, ss at 125 C and -40 C, or ff at -40 C and 125 C (divider speed deck, schematic): the clock pair is not switched by the 0.23 V that reaches it, and its output stayed high. The same sizing with the long load in the master instead settled into a mode that follows the clock without dividing, even at the kick run's 0.67 V swing. A current-mode first divider needs a larger clock swing at its pair, or a pair with less overdrive, and a guard against that mode, before it can stand in the design.

The limit is out of reach in this cell for now. The current-mode latches with the conversion to full swing on vdd_clk would leave about 20 to 27 ps/V, or 1.3 to 1.7 ps, but that needs a second supply port on div2_drain and a change at the top level.

Fixed by the way left above, with a regulator of the divider's own. The first divider and its dummy now run
from a third instance of the ldo cell (ldo C, 1.525 V nominal, commit 6b7f5ab), with a new input amplifier
that works on that supply (note "First divider stops on a regulated supply at ss, -40 C"). The ripple budget
takes the divider's delay slope against ldo C's output from the delay deck and multiplies it by ldo C's
transfer from the vdd pin at 1 MHz in the regulators' AC run, as it already did for the later dividers and the
buffer through ldo B. In `signoff sim signoff/benco.toml model --corner tt` at commit c211ad1 (schematic) the
delay moves by -299.9 ps/V, ldo C rejects 41.1 dB, and the term is 0.156 ps of a 0.936 ps total, against 8 ps.
