# Closed-loop run time

A detector transient with a 2 ps step limit took 43 s for 40 ns, and the first closed loop (detector, pump, filter, bias, regulator B and the phase-domain oscillator) took 110 s for 400 ns with a 50 ps limit. At that rate a settling run of a few microseconds would cost ten core-minutes a corner.

The bench now lets the step grow to 250 ps between edges, keeps reltol at 1e-4 (1e-3 moved the phase error by 5 ps), and starts in lock with vctrl at the 4.0 GHz voltage and the edges aligned. The loop settles from the aligned start to within 1 ps of its final error in about 35 cycles, so the bench runs 50 reference cycles and averages the last 20.

The band search and Kvco fit that the bench shares with the loop bench run six or seven oscillator decks one after another, each about 18.6 s alone at tt, of which about 9 s is spent reading the kit's models and standard cells. At 70 cycles the closed loop took 171 s, and the whole bench 315 s alone at tt (command log of the pump bench and a hand run of one fit deck, schematic, tt).
