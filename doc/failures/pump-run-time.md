# Closed-loop run time

A detector transient with a 2 ps step limit took 43 s for 40 ns, and the first closed loop (detector, pump, filter, bias, regulator B and the phase-domain oscillator) took 110 s for 400 ns with a 50 ps limit. At that rate a settling run of a few microseconds would cost ten core-minutes a corner.

The bench now lets the step grow to 250 ps between edges, keeps reltol at 1e-4 (1e-3 moved the phase error by 5 ps), and starts in lock with vctrl at the 4.0 GHz voltage and the edges aligned. It runs 70 reference cycles and averages the last 30, which takes about 110 s at tt. The loop settles from the aligned start to within 1 ps of its final error in about 35 cycles.
