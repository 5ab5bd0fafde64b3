# Pair's drain peak against a grounded body

Once the stress scan counted every pair of terminals, the pair's drain-to-body voltage set the limit. With the bodies on the substrate, the drains peaked at 2.06 V at the top tail code at ff and 1.97 V at tt, while Vds stayed at 1.89 and 1.74 V (steady-state runs, schematic, before the body change).

Both pair devices now sit in one p-well over deep n-well, with the well on the tail, so the drain peak falls across Vds. The replica in osc_tail gets the same treatment, so that its threshold keeps matching the pair's without body effect. The p-well and deep n-well junctions are modelled with the kit's parasitic diodes, and the deep n-well is tied to vdd_osc in the core and to vdd in the tail.

The junction check of the drains now measures the tail against the drains, because the drains' p-well is no longer the substrate.
