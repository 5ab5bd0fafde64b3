# Benco datasheet

Benco is a 4.0 GHz integer-N charge-pump PLL on SKY130 for the forwarded clock of an 8 Gb/s-per-pin DDR die-to-die transmitter. It multiplies a 125 MHz reference by 32 with an LC oscillator whose tank is decoupled from the pair by MIM transformers, runs the oscillator from a regulator of its own, and brings itself up from reset with a SystemVerilog controller.

Every figure below comes from the .ci/run of commit c03873b on a clean clone, at the corners tt (25 C, 1.80 V), ss (125 C, 1.71 V) and ff (-40 C, 1.89 V). The source column says whether a figure comes from the schematic netlists or from the loop model fitted to them. No figure comes from an extracted layout, and no area is given, because no block is drawn yet. Jitter is an estimate from simulated noise densities and the oscillator's simulated impulse sensitivity, with the pump's noise folded by the detector gate's Fourier weights.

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
| Lowest frequency covered | GHz | 3.61 | 3.432 | 3.811 | schematic |
| Highest frequency covered | GHz | 4.368 | 4.181 | 4.576 | schematic |
| Least band overlap | % | 42.95 | 27.69 | 49.98 | schematic |
| Fine code at lock | | 5 | 3 | 4 | schematic |
| Kvco at the lock point | MHz/V | 91.53 | 63.4 | 100.5 | schematic |
| Calibrated tail code |  | 33 | 39 | 28 | schematic |
| Tank amplitude at the calibrated code | V | 1.579 | 1.401 | 1.712 | schematic |
| Pump current (UP) | uA | 197 | 169.5 | 226.5 | schematic |
| Filter R | kOhm | 18.46 | 21.55 | 15.86 | schematic |
| Static phase error | ps | -18.23 | 6.709 | -26.05 | schematic |
| Reference spur | dBc | -79.81 | -83.16 | -78.89 | schematic |
| Phase margin | deg | 67.66 | 68.63 | 67.94 | model |
| Loop bandwidth | MHz | 1.584 | 1.112 | 1.73 | model |
| Lock time from reset | us | 112.8 | 112.8 | 111.3 | model |
| Settling time after a 500 ps phase step | us | 1.728 | 2.216 | 1.48 | schematic |
| Output count errors over ten cycles |  | 0 | 0 | 0 | schematic |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | ps | 0.2032 | | | model from schematic noise |
| Jitter for 30 mV of 1 MHz ripple on vdd | ps p-p | 0.5533 | | | model from schematic sensitivities |
| Power in lock | mW | 38.67 | 33.68 | 42.02 | schematic, at the loop bench's calibrated codes 34, 34 and 30 |

The specification's limits, and which rows are met, are in the README's results table. Rows that are not met stand in the pending list, among them ldo B's rejection at ss and the controller's flow figures.

## Supplies

| Domain | Source | Nominal | Current at tt |
|---|---|---|---|
| vdd | pin | 1.8 V | 0.6597 mA |
| vdd_osc | ldo A | 1.20 V | 9.53 mA |
| vdd_clk | ldo B | 1.60 V | 11.29 mA, with ldo C |
| vdd_div | ldo C, from ldo B's input | 1.525 V | |

ldo A holds 1.211, 1.21 and 1.198 V at 17 mA and ldo B 1.614, 1.615 and 1.593 V at 12 mA at tt, ss and ff (osc bench). ldo C feeds only the first divider and its dummy. The regulators' rejection across frequency is on the Regulator rejection page.
