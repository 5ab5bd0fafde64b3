# Oscillator pair does not start with its gates at 0.60 V

The kit's sky130_fd_pr__nfet_01v8 at L = 0.15 um, in 5 um fingers, has a threshold near 0.73 V at a drain voltage of 1.2 V (typical corner, schematic). With the gates biased at 0.60 V, the 320 um pair carries about 0.2 mA at rest, its gm is a few mS, and the loop gain at the tank mode stays far below one, so no band oscillates. This was seen in the osc bench at tt with the bias block's 0.6 V tap, where every point showed no oscillation.

The fix is to bias the gates at 0.80 V. With that, the pair rests near 2.5 mA a side at the default tail code, the small-signal start-up margin at the default codes is about 1.4 at tt, and the triode edge falls at about 2.0 V of tank differential swing as planned. The bias block's vgate output has to come from its 0.8 V tap. Until that change is in, the osc bench will report no oscillation.
