# Bias and ldo B not up when ldo_en rises

In the power-up run at ss, 125 C, 1.71 V (`make power-up`, run power_up ss_125_1.71, schematic, commit cd090d2),
clk toggled from 4.58 us at vdd 0.78 V and ldo_en rose at 12.48 us, so the controller's clock did not wait on
ldo B. But when ldo_en rose, vref was 0.437 V against 0.80 V and vdd_clk 0.068 V against 1.60 V. vref passed
1 mV only at 8.97 us, with vdd at 1.53 V, and then rose at about 0.1 V/us.

## Cause

A run of the bias block and ldo B alone under the same ramp (study deck in build/, ss, 125 C, 1.71 V,
schematic) shows two causes.

The bandgap core's mirror gate bg was the node that held the block off. Its capacitor to vdd keeps the mirrors
off while vdd ramps, and only the core amplifier pulls bg down, with about 1 uA from its half of a tail that
sits in triode at ss. The core's start-up device xmp8 lifts na, but the diode clamps na at one Vbe, so it cannot
speed this up. The beta multiplier ran from 7.5 us (vdd 1.28 V), yet the core carried no current until 9.0 us
(vdd 1.54 V).

Once the core ran, its 8.3 uA branch had to charge the output filters (about 10 pF on vref and 5 pF each on
vmid and vtail) through the string and the filter resistors, with a time constant near 3 us. ldo B follows
vref through its own ramp filter, and its input pair conducts only above about 0.5 V, so vdd_clk lagged further.

At tt and ff the multiplier itself is the limit. Its PMOS need 1.31 V (tt) and 1.37 V (ff, -40 C) of
source-gate voltage at 6 uA, so it cannot leave its start-up state before vdd reaches about 1.55 V and 1.70 V.
This floor is set by the kit's PMOS thresholds. It is not moved here, because lower-threshold or wider mirrors
would move the operating point.

A second fault showed once the bias block was fixed. The bench's power-on RC uses a kit resistor, which is
lower at tt and ff, so it released the reset pin at 10.54 us at tt and 8.38 us at ff (vdd 1.58 V). At ff that
is before the multiplier can run, and ldo_en rose with vref and vdd_clk still at 0 V.

## Fix

The bias block (cells/bias.spice) gets three additions, none of which carries current once it is up:

- A kick on bg. An inverter on ny drives a small NMOS (about 10 uA) that pulls bg down while the core carries
  less than the sink of the existing start-up detector. The core now starts as soon as the multiplier runs.
- A replica string. Four copies of the output mirror feed four copies of the output string, whose taps drive
  the vref and vmid capacitors through low-threshold switches, while a third switch bypasses the vtail filter
  resistor. This drives the filters at four times the current and a quarter of the impedance.
- A settle timer. An RC of about 4 us keeps the replica on while the multiplier or the core is still starting
  and for about 4 us after both run. At the end the taps open first and the replica's foot opens over about
  1 us, because a sudden release kicked bg through the copies and dipped vref by 5 mV. The dip is now 2 mV.

A new cell, power_good (cells/power_good.spice), holds the controller's reset until vdd_clk is good. It compares
vdd_clk, divided, with vref, so it trips at 1.93 vref (1.536 to 1.558 V over tt, ss and ff, slow-ramp study
deck) and lets go again only below 1.61 vref. The reset is released once vdd_clk has stayed above the trip for
about 0.7 us. Its outputs are held through NMOS and capacitors to vdd during the ramp, so rst_out stays low from
the first 0.5 V of vdd. It draws 6.6 to 8.3 uA from vdd and 1.6 uA from vdd_clk. The cell sits between the reset
pin and the controller's rst_n and needs vdd_clk and vref from the top level.

The operating point did not move. In the ldo bench's DC deck (benches/ldo.tcl, ldo_dc.sp, headers from
divider::corner_header) before and after the change, vref, iref and vmid are unchanged to the four digits that
the bench prints at tt, ss and ff, and so is vtail except for one count at ss (0.2156 V to 0.2155 V). The bias
block's supply current rose by 0.06 uA at ss (leakage of the new devices) and by less than 0.01 uA at tt and ff.
An operating-point deck of the bias block alone gives changes below 0.001% in all four. The same bench shows ldo B ready after 10.98, 10.79 and 10.88 us at tt, ss and ff, against
18.07, 20.81 and 16.38 us before.

With both fixes the power-up run passes at tt, ss and ff (`make power-up` at commit fc5c618, runs power_up
tt_25_1.8, ss_125_1.71 and ff_m40_1.89, schematic, 38 minutes for the three). The Results section of Power-up
holds every figure.

| Corner | rst_pin release | rst_n release | ldo_en rise | vref settled (3%) | vdd_clk settled (5%) | vref at ldo_en | vdd_clk at ldo_en |
|---|---|---|---|---|---|---|---|
| tt, 25 C, 1.8 V | 10.538 us | 12.034 us | 12.089 us | 9.954 us | 10.828 us | 0.8050 V | 1.609 V |
| ss, 125 C, 1.71 V | 12.418 us | 12.421 us | 12.482 us | 9.440 us | 10.544 us | 0.8050 V | 1.616 V |
| ff, -40 C, 1.89 V | 8.381 us | 11.685 us | 11.745 us | 10.292 us | 10.864 us | 0.7940 V | 1.588 V |

With the bias fix alone (commit be2b1ed), ss passed with the same figures, but ldo_en rose at 10.60 us at tt,
with vdd_clk at 1.478 V, and at 8.43 us at ff, with vref and vdd_clk at 0 V.

The bias block and ldo B were also run alone (study decks in build/, schematic) at ss, -40 C, 1.89 V and at ff,
125 C, 1.71 V, and with ramps of 1 us and 100 us at ss and ff and of 30 us and 100 us at tt and ff. vref reached
its final value at every one. At ss, -40 C, 1.89 V the core starts only near 9.5 us and vdd_clk reaches 1.50 V at
12 us, so the power_good cell is what keeps ldo_en in order there. That corner is not part of the sign-off set.
