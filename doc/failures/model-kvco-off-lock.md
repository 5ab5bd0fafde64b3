# Kvco read away from the lock point

The model bench, and the oscillator fit of the loop and pump benches, read Kvco between vctrl 0.8 and 1.0 V on
fine code 4. The loop does not lock there. The controller's fine search leaves the fine code whose frequency at
mid-range lies nearest 4.0 GHz, and the loop then settles near mid-range on that code. On fine code 4 the lock
voltage is 0.770 V at tt and 1.252 V at ss, and at ss the varactor's slope there is only 36.2 MHz/V against the
72.6 MHz/V read between 0.8 and 1.0 V. The crossover read from that slope (0.93 MHz at ss in the sign-off run of
823987c) was therefore neither the crossover at fine code 4 (0.50 MHz) nor the one where the loop locks.

On the codes that the search leaves (fine 5, 3 and 4 at tt, ss and ff), the lock voltage is 0.896, 0.975 and
0.907 V, Kvco 50 mV either side of it is 89.8, 61.6 and 99.3 MHz/V, and the crossover with the 13 kOhm filter
was 1.142, 0.796 and 1.262 MHz. So ss lay below the specification's 0.9 MHz. These figures come from hand runs
of the model bench's band, landing, pump and loop-gain procedures on the schematic, with the fit of commit
86021cd and the 13 kOhm filter, not from a sign-off run.

Icp R follows vref, as intended (2.56, 2.58 and 2.52 V at tt, ss and ff), so the spread of the crossover is
the spread of Kvco at the lock point. The ss varactor bends over near 1 V, and its Kvco at lock is 69% of
tt's. No choice of Icp or R moves ss against tt.

Both fits now pick the fine code as the search does, from fine codes 0 and 7 at mid-range, find the lock
voltage on it, and read Kvco 50 mV either side, moving the pair until the lock voltage lies within 25 mV of
its centre. The filter's R is 18.46 kOhm at tt (17.6 um of the same high poly, was 12.11 um), which centres
the crossover near 1.5 MHz and leaves ss and ff about 4% inside the 1.035 and 1.785 MHz that keep 15% of
margin to the limits. R alone was changed, so that the pump's currents, its matching and its headroom at the
ends of the vctrl range stay as they were, and the bias block's current-setting resistor is untouched.

The model bench at commit 86021cd (signoff sim, schematic) now gives a crossover of 1.555, 1.082 and 1.71 MHz
at tt, ss and ff, with 67.78, 68.74 and 67.97 degrees of phase margin. Icp R Kvco lies +8.2%, −25.1% and
+17.8% from 2π N times 1.5 MHz. Against tt's own gain, ss lies at −31%, outside the −27% that the loop gain
is held to, and no setting of Icp or R changes that.
