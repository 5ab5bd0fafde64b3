# Tank noise deck finds no operating point at tail code 0

The model bench at tt failed in the jitter budget because the tank noise deck never reached an operating point. ngspice stopped on "out of range for cosh" in the kit varactor, and gmin stepping, source stepping and the transient operating point all failed (model bench at tt, commit cd090d2, schematic). The deck switched the tail off with code 0 so that the pair would be off. Since the tail took its gate bias from a replica, code 0 also switches off every replica leg, so the replica's source and the pair's tail have no DC path at all, and vgate is left to leakage. On its own, the tail block at code 0 settles with vgate at 2.14 V, above the 1.8 V supply. Runs with one node at a time held showed that both floating nodes have to be defined before the operating point converges. Nodesets from the lock point, more load on ldo A and removing the detector or the dividers did not help.

The deck now keeps the tail at the fit's code, so that the replica and the tail legs are biased as in lock, and grounds vgate through a source. The pair is then off with its sources at ground. Above 1 GHz, where the tank's noise is read, the tail's 2 pF gate filter already grounds vgate at lock, so the source changes nothing there. A tail code of 0 set through the control registers leaves vgate without a defined level in the chip as well (osc_tail, not fixed here).
