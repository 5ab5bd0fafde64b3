# Peak detector misses at both crossings

The peakdet run of `make crossings` ramps the tail code from 20 to 56 on coarse 8, fine 4 (benches/peakdet.sp, schematic).

At the slow-cold crossing the drains reach the triode edge at code 28, with 1.654 V of differential swing, but amp_hi rises only at code 35, 7 ns later. Between the two, at the step from code 31 to 32, the tank's swing falls from 1.94 V to 0.39 V within about 2 ns and then recovers, so the trip is read at 0.388 V and the trip error is -76.5%. The collapse follows the step in which the five lower tail bits turn off and the top bit turns on, and the replica bias of the tail has not been looked at through that step.

At the fast-hot crossing the resistors are high, so the tail draws only 7.7 mA at code 40 against 13.1 mA at the slow-cold crossing. At code 56 the tank swings 1.498 V with the edge still 0.061 V away, so the drains never reach the edge in the ramp and the run gives no figure. The amplitude calibration would end at its top code there.

Not fixed. Both cases must be looked at with the calibration: the ramp should go on to code 63, and the step across the top bit should be run with the replica amplifier's response in view.
