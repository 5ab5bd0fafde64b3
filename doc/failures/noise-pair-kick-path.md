# Pair noise kicked from ground into the drain

The jitter budget gave the cross-coupled pair 649.6 fs of the 0.777 ps at tt, about -100 dBc/Hz at 1 MHz in lock, and 360 times the tank's variance (CI run of 7e01d38, model bench at tt, schematic). Leeson's formula with the tank's Q and amplitude allows a few times the tank's variance. Three errors in the method added up.

- The pair's kicks went from ground into the drain, while a half's channel noise flows from its drain to the tail. When the half conducts, its own transconductance returns most of a charge drawn from the tail to its drain, so the drain-to-tail sensitivity is far smaller than the drain's alone. The fundamental of the sensitivity fell from 7.5e11 to 2.0e11 rad/C when the kicks were moved.
- The DC term, through which the pair's flicker noise reaches the phase, came from 8 kicks for 6 unknowns, with the start's drift fitted as a cubic across the whole run. It read -3.8e10 rad/C, and 628 fs of the 649.6 fs was flicker through it.
- The noise copies of the pair had their bodies at ground, while the core's p-well sits on the tail, so each copy ran with 0.2 to 0.3 V of back bias and too little current. With the bodies on their sources the copies' white noise rises by 10 to 40% at the points where the half conducts.

The kicked run is now the pushing deck with charges, and the pushing run without offsets is its reference, so the difference of their zero crossings holds the kicks' steps without the start's drift. The kicks are Gaussians that set no breakpoint, and both runs take the same time steps up to the first kick. Forty kicks go in one 16.3 ns run, twenty of them from the tail into the drain. A pushing run with 100 uA held from the tail into the drain checks the DC term, 2 pi df / I. The copies' bodies sit on their sources.

In the model bench at tt at commit da2986a (schematic) the pair gives 37.0 fs (-124.6 dBc/Hz at 1 MHz open loop, against -125.3 from Leeson), and the jitter estimate is 0.2035 ps. The kicks' DC term reads 2.04e10 rad/C, and the held current gives 8.05e9 rad/C. With the held current's figure in place of the kicks', the pair would give 49.3 fs and the total 0.207 ps.
