# Detector reset pulse too long

The first detector cut stretched its reset with four long-channel inverters (l = 0.3 um) behind the AND of both flops. At typical the overlap of up and dn at the pump came out at 660 ps, more than twice the 150 to 300 ps window, and the flops' outputs rose slowly because each fanned out to the reset gate, the flag logic and the pump drive.

The fix has three parts. The pump drive and the flag logic now take the flops' qb, which rises one gate after the reset falls. The master latches, which are off the timing path, were shrunk to unload the reset line. The stretch is four minimum-length inverters. The overlap was then 261 ps at tt, 247 ps at ss and 273 ps at ff at the pump's inputs (detector alone at 1.6 V, schematic). After the pump drive was skewed (see the note on the UP steering node) the reset pulse is taken from the flops' qb: 242 ps at tt and 226 ps at ss.
