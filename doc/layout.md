# Oscillator core layout

The oscillator core (osc_core) is the one drawn block. layout/osc_core.tcl places the kit's own device generators in Magic and wires them with straight metal, and `make layout` writes build/layout/osc_core.gds. The coil and the choke stay pi models outside the cell. The cell is 392 by 113 um (44,491 um2), from the sign-off run of osc_core at a833779.

![Drawn oscillator core](osc_core_layout.png)

## Floorplan

The p half lies at negative x and the n half is its mirror image, with every generated cell flipped about the axis. From top to bottom the rows are:

| Row | Contents |
|---|---|
| Tank capacitors | The gate and drain transformers' tank-side MIMs, the coarse bank's MIMs and the varactors' coupling MIMs, under a metal5 tank bus with one via4 on each top plate |
| Drain and gate capacitors | The fine bank's MIMs and the drain capacitor under a metal5 drain bus, and the gate capacitor under a metal5 gate bus |
| vss rail | A contacted substrate tap with metal1 across the whole cell |
| Transistors | The pair in one p-well over deep n-well at the axis, the bank switches under their MIMs, and the varactors in two rows of five a group |
| Code buses | c0 to c3, f0 to f2 and vctrl on metal1 |
| Resistors | The bias resistors, each standing under its node |
| Bias buses | vbank, vdd_osc, vgate and a tapped vss bus |

Every MIM has its bottom plate (metal3) on the low-swing side: the drain, gate, switch or varactor node, or vss. Its plate-to-substrate capacitance then adds to a grounded leg of the divider and not to the tank. Each bottom plate reaches its devices as a metal3 strip straight down the column. The wide transistors are split into two rows of equal fingers, each with its own guard ring, and the two rows of a switch share the strip and a metal2 strap up to the vss rail.

The gate transformer crosses in the gap above the gate capacitors. Each tank-side gate MIM lies on the tank it is fed from, and its plate runs across the axis on metal2 to the far gate strip. Both lines take the same lengths of metal2 and metal3 and cross each other once, so the two halves see the same wiring.

The pair's p-well sits on the tail, inside a deep n-well whose n-well ring is tapped to vdd_osc. The extraction leaves out the p-well and deep n-well junctions, so the top level and the benches put them beside the core as kit diodes, 734 um2 from tail to vdd_osc and 860 um2 from vdd_osc to the substrate.

## Extraction

`make extract` runs the sign-off's own extraction (`signoff extract`), whose netlist carries every finger of every transistor as a device of its own, 512 transistors and 40 varactors in all. lib/extract.tcl then merges the parallel fingers of each device into one instance (the total w and the finger count for a transistor, m for a varactor), with the drain's areas taken from the schematic's drain side, and names each device after its schematic instance. Every wiring capacitor is kept. The merged netlist is build/extracted/osc_core_merged.spice, and both sign-off configurations simulate it. It runs the core bench in about a third of the time that the unmerged one takes (41 against 113 s at tt).

The first extraction showed about 160 fF of wiring on each tank node, which pulled the bands below the coverage at ss. The design was mended by removing the fixed tank capacitor and reducing the drain capacitor (note "Drawn core's bands fell below the coverage at ss").

## Sign-off

`signoff run signoff/osc_core.toml` checks DRC in KLayout and Magic, LVS with Magic and netgen, and extracts the core. The core bench prints cover_high_ghz from the extracted core at tt, ss and ff, with coil, choke, tail, bias, the regulators and every load on the drains around it as schematic. A planted fault draws the gate transformer uncrossed, and LVS must fail on it. In the clean-clone CI run of 6eee666 the configuration took 2.5 minutes beside the other one: LVS matched, the core bench read 4.33, 4.167 and 4.511 GHz at tt, ss and ff against the coverage's 4.08 GHz, and LVS failed on the planted fault.

Magic's full rules mark the gate of every varactor finger as a tap without a contact (licon.16). The kit's generator cell gives the same mark on its own, and the kit's KLayout deck passes the core, so that item stands in the pending list as a tool row. Antenna and density rules are not run on the core.
