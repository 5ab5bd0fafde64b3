# First divider stops on a regulated supply at ss, -40 C

Moving the first divider and its dummy from the vdd pin to a regulator takes the supply from 1.71 V down to
about 1.5 V at the slow corner, because a regulator fed from 1.71 V needs about 200 mV across its pass device to
keep its rejection. The cell as it was (three self-biased inverters of a standard PMOS and a low-Vt NMOS, a
driver and a TSPC stage) then no longer divides at ss, -40 C.

The runs below drive the cell as the divider speed bench does (a 0.3 V sine about 1.2 V behind 100 ohm, the
second div2 and div8 on a 1.6 V pin), at the ss top band plus 5% (4.46 GHz), with the corner models at -40 C and
the first divider on an ideal source at the voltage named (hand decks, schematic, cells of commit d3027f4 with
the changes named). The 1.47 V row comes from `make divider-speed` at ss, -40 C alone, with the divider on ldo C
at ratio 1.875, and the 1.50 V row from a copy of that run's deck with ldo C at ratio 1.90625.

| Supply | Cell | Result |
|---|---|---|
| 1.71 V | as it was | divides (the divider speed record of commit ce36f48 reaches 4.70 GHz) |
| 1.60 V | as it was | no clock. The first gain stage passes 0.54 V peak to peak from 0.51 V at its input, and the third stage's output stays between 0.86 and 1.57 V, so the driver's standard PMOS never turns on |
| 1.44 V | low-Vt PMOS (l=0.35) in the gain stages and the driver | no clock. The stages still gain only about 1.2, and the third stage rests at 1.33 to 1.53 V |
| 1.44 V | two low-Vt NMOS stages with 2 kOhm loads, then a low-Vt inverter and the driver | a full-swing clock (-0.09 to 1.35 V), but the TSPC stage with standard devices does not divide |
| 1.47 V | as the row above, low-Vt NMOS in the TSPC stage, wider driver and pull-up of s3 | divides up to 4.46 GHz, fails at 4.70 GHz (divider speed bench with ldo C at ratio 1.875) |
| 1.50 V | the same cell | divides at 4.70 GHz, fails at 4.90 GHz |

The cause is the standard PMOS, whose threshold at ss, -40 C is near 1 V. At 1.44 V and 0.72 V on its gate a
10 um device carries 0.4 uA, against 57 uA for the low-Vt PMOS at l=0.35 and 141 uA for the low-Vt NMOS
(operating-point deck, schematic). A self-biased inverter of a standard PMOS and a low-Vt NMOS therefore rests
in subthreshold at its trip point and gains about one at 4.5 GHz.

Fixed in the cell of commit 6b7f5ab. Two low-Vt NMOS stages with resistor loads take the drain's swing to
about 1.1 V peak to peak, each biased by its own 130 kOhm resistor and the second coupled through MIM. A low-Vt
inverter at its own trip point and a 16 um driver give a full-swing clock, and the TSPC stage uses low-Vt NMOS
throughout. ldo C was raised from ratio 1.875 to 1.90625 (1.525 V nominal, 1.500 V at ss, -40 C), the highest
level at which it still rejects 30 dB at 1 MHz at 3 mA at ss, 125 C. The divider speed record gives the result.
