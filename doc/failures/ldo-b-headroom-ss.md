# ldo B has no headroom at ss

At ss the vdd pin sits at 1.71 V, so ldo B's 1.60 V output leaves its pass device about 110 mV. The device is
then near triode, and ldo B rejects only 7.6 dB at 1 MHz at 7.3 mA (regulator rejection record, 7.5 dB in the hand deck below). At 125 C a
PMOS needs about four thermal voltages (137 mV) across it to saturate even in weak inversion, so no width of
pass device saturates at 1.60 V out of 1.71 V. ldo B at 2 mA still rejects only 14.6 dB there.

The attempts below keep the ldo cell and change ldo B's ratio, its pass device or its feedforward capacitor.
Each figure is the rejection from the vdd pin at 1 MHz at ldo B's rated 12 mA, from an AC deck of the bias
block, one regulator and a current load, as in benches/ripple_ldo.sp (hand deck, schematic, cells of commit
d3027f4 with the change named). The -40 C and fast-hot rows are the crossings' temperatures with the process's
own passives.

| Attempt | ss, 125 C | tt | ff, -40 C | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| 1. ratio 1.875 (1.516 V at ss) | 22.3 dB (27.1 at 9 mA) | 48.6 dB | 45.4 dB | 37.4 dB | |
| 2. ratio 1.875 with 30 or 40 pass units in place of 20 | 26.5 and 28.3 dB | | | | |
| 3. ratio 1.875 with Cf widened from 42 to 62 um | 34.6 dB | 26.5 dB | 29.4 dB | 23.2 dB | 24.5 dB |
| 4. ratio 1.8125 (1.466 V at ss) | 35.0 dB | 47.7 dB | 45.6 dB | 35.3 dB | 27.0 dB |

Only the fourth meets 30 dB at every corner. The third cancels the residue at ss and overshoots it at tt, as
the note on rejection at full load found for the other direction.

The fourth stops the output buffer. outbuf was sized for a 1.6 V supply at ss, -40 C, and from the divider speed
bench's smallest drain swing (0.3 V at 4 GHz, 250 fF a side, benches/outbuf.sp with the supply named, hand runs
of the outbuf bench) its outputs stay between -0.005 and 0.002 V on 1.45 V at ss, -40 C, between -0.023 and 0.014
V on 1.50 V, and reach only 1.216 V on 1.55 V. At ss, 125 C on 1.50 V they toggle with 2016 ps edges. The cause is
the buffer's taper, whose standard PMOS carries almost nothing until its gate is within about 0.4 V of ground. Three
changes to the buffer were tried on 1.44 V at ss, -40 C (hand decks, schematic), none kept:

1. Low-Vt PMOS (l=0.35) in the first taper stage. Its output swings 0.32 to 1.18 V, and the next stage's
   standard PMOS cannot lift its output above 0.16 V within a half period.
2. Two low-Vt NMOS stages with 2 kOhm loads in place of the gain stages. They give 0.13 to 1.37 V, but the
   self-biased taper start still swings only 0.2 to 1.15 V and the standard-PMOS taper behind it stays low.
3. Low-Vt PMOS in the first two taper stages. The second rests high (0.57 to 1.47 V) and the standard-PMOS
   stage behind it stays low.

Not fixed. ldo B needs its output near 1.45 V, and every block on vdd_clk must then work from 1.44 V at
ss, -40 C. The buffer needs a taper whose every PMOS is low-Vt or whose every input swings to the rails, and the
phase detector with its reference buffer, div8, the cnt_clk divider and power_good (which compares vdd_clk with 1.92 times vref) must be rerun
on that supply.
