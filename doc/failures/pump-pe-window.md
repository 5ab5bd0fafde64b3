# Phase-error window swallowed its own pulse

The flag compares the exclusive part of up and dn with a copy delayed by about 200 ps. With four inverters of l = 0.5 um, later 0.25 um, the delayed copy only rose as the 250 ps pulse ended, so the AND never fired and pe stayed low. Minimum-length inverters of 0.42/0.84 um set the window instead. A 250 ps error now raises pe at tt and ff in either direction, and a 150 ps error does not. At ss a reference 250 ps ahead of fb does not raise pe, so the window there is longer than 250 ps for up (detector alone, schematic).
