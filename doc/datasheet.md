# Benco datasheet

Benco is a 4.0 GHz integer-N charge-pump PLL on SKY130 for the forwarded clock of an 8 Gb/s-per-pin DDR die-to-die transmitter. It multiplies a 125 MHz reference by 32 with an LC oscillator whose tank is decoupled from the pair by MIM transformers, runs the oscillator from a regulator of its own, and brings itself up from reset with a SystemVerilog controller.

Every figure below comes from the .ci/run of commit 6eee666 on a clean clone, at the corners tt (25 C, 1.80 V), ss (125 C, 1.71 V) and ff (-40 C, 1.89 V). The oscillator core is drawn, and every run simulates its extraction (capacitance only) with the other blocks as schematic netlists. The source column says whether a figure comes from such a run, marked "extracted core", or from the loop model fitted to those runs. Jitter is an estimate from simulated noise densities and the oscillator's simulated impulse sensitivity, with the pump's noise folded by the detector gate's Fourier weights.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference |
| clk_p, clk_n | out | 4.0 GHz differential clock, 250 fF a side |
| clk | out | 62.5 MHz controller clock, ref halved by a static divider on vdd |
| cnt_clk | out | fb halved, for the controller's band search |
| rst_pin | in | Reset pin, low to reset |
| rst_n | out | Reset to the controller, held low by power_good until vdd_clk has stayed above 1.92 vref for about 0.7 us |
| amp_hi | out | Peak detector's flag, to the controller's amplitude SAR |
| pe | out | Phase-error flag of the detector |
| c3..c0, f2..f0, b5..b0 | in | Coarse, fine and tail codes from the controller |
| hold, cp_en, ldo_en | in | Filter hold, pump enable, oscillator regulator enable |
| vdd | supply | 1.8 V within 5% |
| vdd_a, vdd_b | supply | Input of ldo A, and input of ldo B and ldo C |
| vss | supply | Ground |

## Performance

| Parameter | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency covered | GHz | 3.649 | 3.482 | 3.834 | extracted core |
| Highest frequency covered | GHz | 4.33 | 4.167 | 4.511 | extracted core |
| Least band overlap | % | 35.96 | 23.01 | 43.57 | extracted core |
| Fine code at lock | | 5 | 4 | 5 | extracted core |
| Kvco at the lock point | MHz/V | 89.85 | 53.89 | 88.06 | extracted core |
| Calibrated tail code |  | 32 | 37 | 28 | extracted core |
| Tank amplitude at the calibrated code | V | 1.569 | 1.351 | 1.738 | extracted core |
| Pump current (UP) | uA | 196.8 | 169.5 | 226.6 | extracted core |
| Filter R | kOhm | 18.46 | 21.55 | 15.86 | extracted core |
| Static phase error | ps | -18.39 | 7.122 | -26.02 | extracted core |
| Reference spur | dBc | -80.46 | -84.46 | -79.92 | extracted core |
| Phase margin | deg | 67.78 | 69.07 | 68.2 | model |
| Loop bandwidth | MHz | 1.555 | 0.9541 | 1.528 | model |
| Lock time from reset | us | 112.8 | 112.8 | 111.3 | model |
| Settling time after a 500 ps phase step | us | 1.72 | 2.328 | 1.536 | extracted core, settling run with the oscillator model |
| Output count errors over ten cycles |  | 0 | 0 | 0 | extracted core |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | ps | 0.1995 | | | model from noise of runs with the extracted core |
| Jitter for 30 mV of 1 MHz ripple on vdd | ps p-p | 0.3868 | | | model from sensitivities of runs with the extracted core |
| Power in lock | mW | 37.95 | 33.73 | 41.79 | extracted core, at the loop bench's calibrated codes 33, 34 and 30 |

The specification's limits, and which rows are met, are in the README's results table. Rows that are not met stand in the pending list, among them ldo B's rejection at ss and the controller's flow figures.

## Supplies

| Domain | Source | Nominal | Current at tt |
|---|---|---|---|
| vdd | pin | 1.8 V | 0.6562 mA |
| vdd_osc | ldo A | 1.20 V | 9.138 mA |
| vdd_clk | ldo B | 1.60 V | 11.29 mA, with ldo C |
| vdd_div | ldo C, from ldo B's input | 1.525 V | |

ldo A holds 1.211, 1.21 and 1.198 V at 17 mA and ldo B 1.614, 1.615 and 1.593 V at 12 mA at tt, ss and ff (osc bench). ldo C feeds only the first divider and its dummy. The regulators' rejection across frequency is on the Regulator rejection page.

## Area

The oscillator core is the one drawn block. It takes 44,491 um2, and its extraction adds 2,380 fF of wiring capacitance (the sign-off run of signoff/osc_core.toml in the same CI run), about 160 fF on each tank node, 180 fF on each drain and 105 fF on each gate (Layout page). The coil and choke stay outside it as pi models. The other blocks and the controller are not drawn, so no area is given for them, and the controller's OpenROAD flow is not built yet.
