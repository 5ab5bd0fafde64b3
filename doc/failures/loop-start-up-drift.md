# Oscillator start-up moved vctrl in the ten-cycle window

In the ten-cycle runs at tt, vctrl sat 15.6 mV below the filter's capacitor node when the pump was
enabled, 87 ns after the 0.2 V kick that starts the oscillator. About 1.2 uA was still drawn from vctrl,
most likely by the varactor network as the oscillator's amplitude settled, and that current through the filter
resistor relaxed during the ten cycles. It added the same 10 to 20 mV to the change of vctrl in both
runs, so the correction ratio read high in one run and low in the other (loop bench, schematic, probe run
of the before run).

The loop bench now runs a third deck beside the two ten-cycle runs, with the pump held off to the end,
and takes each run's change of vctrl less the held run's change at the same times. The held run keeps the
pre-run's reference phase, so its detector sees errors of about 4 ns, and at ff its vctrl wanders by
about 10 mV within the window, so the two runs' baselines differ there (+13.9 and -23.0 mV over their
samples, loop bench of this change at ff, schematic). Starting the transistor runs from the oscillator's
steady amplitude would remove the drift itself, and would also cut the run time.

The ten-cycle runs now start from a snapshot of a pre-run that has run 80 ns past the kick, with the pump
running from the first time point, and the baseline is a third run started from the same snapshot with its
reference edge on the feedback edge. Each run's change of vctrl and its predicted change are both taken
less those of the run in lock. A further cause of scattered ratios was found on the way. vctrl carries
about 36 mV peak to peak at 8 GHz from the varactors, so a single sample read up to 18 mV off, and the
samples are now the mean over 1 ns. On the same waveforms at tt, point samples gave ratios of 0.92 and
1.47, and 1 ns means gave 0.96 and 0.92 (tt run of this change, schematic).
