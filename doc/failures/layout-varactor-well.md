# Varactor wells too short for their gate contacts

Magic's full rules marked every varactor finger with varac.5 (n-well overlap of varactor poly under 0.15 um). The kit's generator ends each finger's n-well 15 nm past the poly of its gate contacts, and its guard ring sits 0.2 um further out, so the well could not be lengthened inside the generated cell.

The varactors are now generated without a guard ring. The script draws every finger's n-well 0.2 um longer at both ends and places contacted substrate tap strips above and below each group. The first try left 1.19 um between the wells of the two rows, under the 1.27 um n-well spacing, so the lower row moved down by 0.2 um.

Magic's full rules still mark the gate of every varactor finger as an uncontacted tap (licon.16). The kit's own generator cell gives the same mark on its own, and the kit's KLayout deck passes it, so that item stands in the pending list as a tool row.
