# Static phase error under mismatch follows vdd_clk

The pump bench drove fb from the phase model through 50 ohm at a fixed 1.6 V with 60 ps edges. Driven as the top level drives it, from div8's output inverter on vdd_clk with the count divider and 13 fF of wire on fb and ldo B carrying 10 mA, the seeded mismatch row failed at tt. The ten samples read -95.51 to -14.0 ps, sample 5 beyond 80 ps with vdd_clk at 1.491 V and sample 4 at -76.29 ps, and the nominal run -39.26 ps (`signoff sim signoff/benco.toml pump --corner tt` at 7a7770d, schematic). The old bench had read -57.09 to -8.61 ps.

## Cause

Two things add up. vdd_clk is twice vref, and vref moved with mismatch by 32 mV one sigma (4.0%, operating points of the bias block and ldo B at tt over 16 seeds, run by hand). The bandgap core's amplifier offset reaches vref about seven times over, through dVbe/R0 and the output string, and its pair was 4 um by 1 um. The mirror copies of 8 um by 2 um added about as much. vdd_clk therefore spread from 1.49 to 1.76 V over the ten samples.

The detector's balance follows vdd_clk, and div8's single 2 um inverter made it follow twice as steeply. That inverter gave fb edges of 112 ps (20 to 80%) against the reference's 54 ps, and the slow edge delays the detector's fb buffer by about 27 ps more than the reference's buffer. Open-loop runs of the detector, pump and ldo B at tt with vctrl held at the lock voltage and vdd_clk forced (run by hand) put the zero-charge delay at -103 ps at 1.4 V and -39 ps at 1.6 V with that inverter, and at -38 ps and -6 ps with fb from a 50 ohm source whose edges match the reference's.

## Fix

- The core amplifier's pair is now 40 um by 4 um and its loads 8 um by 8 um, and every mirror copy on bg is 24 um by 6 um. vref's spread fell to 0.99% one sigma over the 38 of 40 seeds whose operating point converged normally (see the hazard below).
- The longer mirrors raised vref at the hot corners, by 8 mV at ss and 5 mV at the fast-hot crossing, which took the regulators past 2% there in `make crossings`. R0 is now 3% longer, which flattens the temperature slope, and the output strings and the tail resistor are 0.9% and 0.6% longer to restore vref and vtail. vref then reads 0.8039, 0.8076, 0.7964, 0.7893 and 0.8060 V at tt, ss, ff, slow-cold and fast-hot against 0.8039, 0.8057, 0.7930, 0.7887 and 0.8069 V before (bias block alone, by hand).
- div8's output is a stage of three tapered inverters (div8_out), which gives fb edges close to the reference's. The same open-loop runs read -38 ps at 1.4 V and -7.5 ps at 1.6 V.

The pump bench drives fb through div8_out and starts its loop at the balance of two open-loop runs. In `make pump-mismatch` at ec73186 (schematic) the nominal runs read -6.887, +15.62 and -13.27 ps at tt, ss and ff, and the ten samples -41.83 to -0.50 ps at tt, -32.31 to +21.94 ps at ss and -44.92 to -8.36 ps at ff, with vdd_clk within 1.56 to 1.65 V. The Static phase error under mismatch page gives every sample.

## The planted pump fault

The first clean-clone CI run after the change (70edb81) failed the updn_swap fault. With UP and DN swapped the open-loop step falls as fb comes later, and the balance stopped the bench with an error, so phase_error gave no value where the fault needs a missed one. The balance now returns its slope, and the bench starts the loop aligned when the slope is negative. The patched copy then reads -598.6 ps at tt, and the CI run of 1b1dd1e caught all four faults.

## A hazard seen on the way

In a hand-made operating-point deck of the bias block and ldo B, 2 of 40 seeds converged to a state with ldo B's ramp resistors at hundreds of volts and vref at 2.17 V, which a transient started from it kept. A supply ramp from zero reached the normal state at both seeds. The kit's xhigh_po resistors carry voltage coefficients, so the DC solution has such false roots. No sign-off bench has shown it.
