# Pump noise folded with the duty cycle

The jitter budget scaled the pump's noise density by the share of the reference period that the reset pulse lasts, d = 0.038 at tt, and gave the pump 415.2 fs (CI run of 7e01d38, model bench at tt, schematic). That holds only for noise far wider than the reference. Noise narrower than the reference, such as the mirror's and the bias block's flicker, keeps only d squared of its density, because the gate passes it like a slow signal.

The budget now folds the pump's spectrum with the gate's Fourier weights d^2 sinc^2(k d), one for each harmonic k of the reference, as the edge noise is folded. The pump's `.noise` runs to 20 GHz, so that the weights out past the first null near 3.3 GHz meet a measured density, and the harmonics past its end take its last density so that white noise still keeps d. On the same pump spectrum the folding gives 179.1 fs in place of 415.2 fs, and 12.9 times less density at 100 kHz (model bench at tt, da2986a). Most of the pump's density below 1 MHz is flicker, and what remains of its white floor folds down with about d.
