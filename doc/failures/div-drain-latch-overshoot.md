# First divider's latch node swings past the rails

Coupling the first divider and its dummy to the drains through MIM took the drain peak off their gates, but the
osc bench still finds their thin-oxide devices over the 1.98 V rule at every tail code (schematic, steady state,
`signoff sim signoff/benco.toml osc` at commit 8569862). The worst is xmn4, whose drain n1 swings from -0.29 to
2.13 V at tt. The same devices read 2.15 V at tt and 2.00 V at ss whether the tank swings 1.58 V (the calibrated
code) or 2.46 V (the top code), so the overshoot comes from the divider's own clock, not from the drains.

n1 is the output of the input latch. While clk is high, xmp5 is off and n1 holds its level on little more than
the gate of xmn5, so the full-swing clk edge couples through xmp5's gate-drain overlap and lifts n1 above vdd, or
pushes it below ground. xmn5, xmp5 and xmn7 follow.

The attempts below were made on a hand deck that drives the cell as the divider speed bench does (a sine about
1.2 V behind 100 ohm, the second div2 and div8 on a 1.6 V pin), at the top band plus 5% of each corner, and
reads the largest voltage between the terminals of every device over the last 20 input cycles (schematic). In
that deck the cell as it was reads 2.151 V at tt, 1.997 V at ss and 2.263 V at ff, close to the osc bench. At ff
the supply is 1.89 V, so every node may pass the rails by only 90 mV, and the clock driver's own output (clk)
already reaches 2.03 V.

1. Dummy devices with source and drain shorted, half the width of the clocked device and gated by b3, the clock's
   complement, on n1, p1 (PMOS, 2 um), n2 (PMOS, 1 um) and x3 (NMOS, 0.5 um). n1 then stays between -0.11 and
   1.78 V at ff. The worst device reads 1.940 V at tt, 1.929 V at ss and 2.087 V at ff (xmn5). A dummy on x2 made
   its undershoot worse (-0.42 V), because b3 leads clk and the dummy kicks x2 while it floats, so it was left
   out. `make divider-speed` (commit 19056b8) then fails at ss. At 125 C the second div2 miscounts from 4.45 GHz,
   at -40 C from 4.70 GHz, so the highest correct point at both temperatures falls short of the 4.46 GHz required.
2. The same dummies with the whole cell behind a 240 ohm high_po resistor and a 1 pF MIM, so that the cell's own
   current lowers its supply most at ff. The worst device reads 1.868 V at ff, but the first divider no longer
   divides at ss (125 C and -40 C) at 4.46 GHz from 0.30 V, nor at -40 C from 0.45 V.
3. A 150 ohm resistor in its place reads 1.938 V at ff and also fails at ss, -40 C, because the input amplifier
   loses gain on the lower supply.
4. The 150 ohm resistor with the three gain stages left on vdd, so that only the clock driver, the latches and the
   output buffer sit on the dropped supply, reads 2.004 V at ff (xmn5). With 240 ohm it reads 1.953 V at ff,
   1.895 V at tt and 1.827 V at ss, and the first divider divides at ss, -40 C, 4.46 GHz. `make divider-speed`
   (commit 63d9ed2) fails at ss all the same. The first divider miscounts from 4.45 GHz at 125 C, and the second
   div2, clocked by q on the lowered supply, miscounts from 4.00 GHz at 125 C and from 4.45 GHz at -40 C.
   In the osc bench at ff (commit 63d9ed2) the same cell reads 2.088 to 2.129 V (xmp5) on the real drains, so
   the hand deck's drive understates the stress at ff.

Not fixed. The cell is back at its main version (commit e98db18), because every version that meets the rule at ff
loses the speed at ss. The fault is not the drain's swing but the margin at ff, where the 1.89 V supply leaves
90 mV for every edge. A cell that meets both would need a lowered supply for the latches with its own level
shifter back to vdd at q, or a latch form without floating nodes whose clock edges are slowed, and both cost
the speed that ss lacks. The smallest calibrated drain swing (1.35 V differential at ss over the osc bench's
kc_ratio of 1.41, about 0.48 V) is larger than the 0.30 V that the speed bench drives, which leaves some room.

Fixed by the lowered supply named above, taken from a regulator of the divider's own. The first divider and
its dummy run from ldo C at 1.525 V nominal (commit 6b7f5ab), so n1's overshoot starts from that rail and not
from the 1.89 V pin. The osc bench reads both dividers' worst device (xmn4) at 1.823 to 1.829 V at tt and ff
over the default, calibrated and top codes (`signoff sim signoff/benco.toml osc` at tt and ff, commit
c211ad1, schematic), and at 1.775 V at ss (the osc bench run by hand at commit ee41dd6 with the header and
netlist that `signoff sim` wrote at ss, whose own run was stopped by its 35-minute time-out while it waited for
ngspice slots). The divider keeps its speed at ss (note "First divider stops on a regulated supply at ss,
-40 C").
