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
