# Soft start is shorter than planned

The reference of each regulator was ramped by an 8 MOhm and 0.46 pF filter from 0 V, but the NMOS input pair of the error amplifier only conducts once the filtered reference passes about 0.55 V. The output stayed at zero and then jumped to about 70% of its value, and the 10 to 90% rise measured 4.7 us at tt instead of 10 to 15 us.

Three input stages were tried for a ramp that starts at 0 V (ac and transient decks, schematic, tt):

| Input stage | Result |
|---|---|
| PMOS-input pair, NMOS mirror | Gate of the pass device no longer follows vin, rejection at 1 MHz 5 to 18 dB |
| Native pair (nfet_03v3_nvt, l=0.9) with an lvt PMOS mirror | Follows from about 0.1 V, but a systematic offset of 25 to 55 mV at the output from the drain mismatch of the short native devices |
| Native pair at half the common mode | Needs a divider on vref, which loads the bias output, and the loop gain halves |

The amplifier now uses a low-threshold pair (nfet_01v8_lvt), and while en is low the ramp capacitor is held at the gate voltage of a copy of the input device. The ramp therefore starts where the pair begins to conduct, the dead time is gone, and the 10 to 90% rise is 8.6 us at tt, 12.5 us at ss and 5.9 us at ff, with 95% reached 14, 19 and 10 us after en (ldo testbench, schematic). The output still steps to about 0.8 V (65%) at en before it follows the ramp. The ramp is an RC exponential, so a longer rise at tt would push ss past the 20 us SOFTSTART.
