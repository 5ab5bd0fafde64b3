# Nets joined only through the substrate and the p-well

The first layout matched the schematic in netgen, but the sign-off's LVS refused it. Each bank switch tied its source to its own guard ring, and nothing but the substrate joined those rings to the vss pin. The pair's two rows had their own tail bars, joined only through the shared p-well over deep n-well.

A vss rail with a substrate tap now runs across the core above the transistor rows. Every bank switch's ring rail has a metal2 strap up to it, the varactors' tap strips are strapped to it, and the bank bias capacitor's plate joins it to the vss bus under the resistors. The two rows of the pair have their tail bars joined on metal2 at the core's axis.
