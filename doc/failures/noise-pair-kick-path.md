# Pair noise kicked from ground into the drain

The jitter budget gave the cross-coupled pair 649.6 fs of the 0.777 ps at tt, about -100 dBc/Hz at 1 MHz in lock, and 360 times the tank's variance (CI run of 7e01d38, model bench at tt, schematic). Leeson's formula with the tank's Q and amplitude allows a few times the tank's variance. Three errors in the method added up.

- The pair's kicks went from ground into the drain, while a half's channel noise flows from its drain to the tail. When the half conducts, its own transconductance returns most of a charge drawn from the tail to its drain, so the drain-to-tail sensitivity is far smaller than the drain's alone. The fundamental of the sensitivity fell from 7.5e11 to 2.0e11 rad/C when the kicks were moved.
- The DC term, through which the pair's flicker noise reaches the phase, came from 8 kicks for 6 unknowns, with the start's drift fitted as a cubic across the whole run. It read -3.8e10 rad/C, and 628 fs of the 649.6 fs was flicker through it.
- The noise copies of the pair had their bodies at ground, while the core's p-well sits on the tail, so each copy ran with 0.2 to 0.3 V of back bias and too little current. With the bodies on their sources the copies' white noise rises by 10 to 40% at the points where the half conducts.

The kicked run is now the pushing deck with charges, and the pushing run without offsets is its reference, so the difference of their zero crossings holds the kicks' steps without the start's drift. The kicks are Gaussians that set no breakpoint, and both runs take the same time steps up to the first kick. Forty kicks go in one 16.3 ns run, twenty of them from the tail into the drain. A pushing run with 100 uA held from the tail into the drain checks the DC term, 2 pi df / I. The copies' bodies sit on their sources.

In the model bench at tt at commit da2986a (schematic) the pair gives 37.0 fs (-124.6 dBc/Hz at 1 MHz open loop, against -125.3 from Leeson), and the jitter estimate is 0.2035 ps. The kicks' DC term reads 2.04e10 rad/C, and the held current gives 8.05e9 rad/C. With the held current's figure in place of the kicks', the pair would give 49.3 fs and the total 0.207 ps.

## Attempt on the DC term's disagreement

In the model bench at tt of dcffd10 (extracted core) the kicks give 2.331e10 rad/C and the held 100 uA gives
1.054e10 rad/C, 2.2 times apart (pending list, noise-pair-dc-term). Two causes were tried on that run's files.

The kicks' steps are read from 0.1 ns after each kick to the next. Read from 0.03, 0.06 and 0.15 ns instead
(the budget script's oscillator command on the same waves), the DC term is 2.42e10, 2.37e10 and 2.70e10 rad/C,
so a part of the step that the short read misses does not close the gap.

A copy of the pushing deck with the held current reversed (-100 uA, under the sign-off's ngspice settings)
shifts the frequency by -192.1 kHz against +167.7 kHz for +100 uA, which is 1.21e10 against 1.05e10 rad/C. The
held reading is therefore linear to within 14%, and the vgate fold of the note "Gate bias pushing within the
spread between runs" does not bend it. The held current also moves the tank amplitude by +22 and -23 mV and
the tail current by +19 and -21 uA, so the frequency that it gives carries the amplitude's own pushing,
which the kicks, read within 0.3 ns of each kick, do not see. That split is not measured yet, and the
row stays open. The budget keeps the kicks' value.
