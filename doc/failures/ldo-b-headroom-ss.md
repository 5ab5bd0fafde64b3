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

## Attempt 5: buffered gate drive

The four attempts above moved ldo B's operating point. The fifth keeps 1.60 V and tries to raise the loop's gain at 1 MHz instead. The operating point at ss, 12 mA shows why that is needed (hand deck below, each of the twenty pass units): gm 2.39 mS, gds 5.60 mS, Vds 92 mV against a Vdsat of 0.29 V. The whole pass device has gm/gds = 0.43 (3.5 at tt and 4.9 at ff), so ripple through its drain conductance is reduced only by the loop gain (gm/gds) A β with β = 0.5. 30 dB needs an amplifier gain A of about 140 at 1 MHz. The five-transistor amplifier gives 78 at DC (gm 0.28 mS into 3.6 uS), and the pass gate with the lead network (about 8 pF) puts its pole near 70 kHz by hand. The loop gain from the probe below is 17 at 10 kHz and 1.2 at 1 MHz at ss, against 14.5 at 1 MHz at tt.

A source follower from vin now drives gp with a 100 uA sink (nfet_01v8, w=52 l=1, a copy of the tail bias), and the amplifier drives only the follower's gate. Every other device is kept. The decks are AC decks of the bias block, ldo B at ratio 2.0 and a current load as in benches/ripple_ldo.sp, with the loop gain taken from a probe in vref as in benches/ldo.tcl (hand decks, schematic, cells of commit dcffd10 with the change named, under the sign-off's ngspice start-up file). The phase margin is the least over no load and 12 mA at tt, ss and ff.

| Version | ss, 10 kHz | ss, 1 MHz | tt, 1 MHz | ff, 1 MHz | Least margin | ss, no load |
|---|---|---|---|---|---|---|
| Cell of dcffd10 | 22.6 dB | 5.0 dB | 31.3 dB | 45.4 dB | 48.0 deg | 1.627 V |
| 5a. Low-Vt follower (nfet_01v8_lvt, w=20 l=0.15) | 15.3 dB | 15.7 dB | 26.7 dB | 29.7 dB | -71 deg (ff, 12 mA) | 1.706 V, out of regulation |
| 5b. Native follower (nfet_03v3_nvt, w=40 l=0.5) and 1.8 pF (MIM, 30 by 30 um) from vin to the amplifier's output | 20.7 dB | 14.7 dB | 34.3 dB | 33.8 dB | 10.1 deg (tt, no load) | 1.623 V |
| 5c. As 5b with the input pair and its copy at w=64 l=4 | 24.1 dB | 13.1 dB | 33.5 dB | 32.8 dB | -10.6 deg (ff, 12 mA) | 1.618 V |

The low-Vt follower drops 0.69 V from gate to source at ss with its gate at 1.61 V, near the amplifier's top, so gp stops at 0.92 V instead of the 1.22 V that turns the pass device down at no load, and the output rises to 1.706 V. The native follower reaches it, and its loop gain at ss, 12 mA is 13.7 at 10 kHz and 4.2 at 1 MHz. Without a capacitor at the amplifier's output its loop has no dominant pole (margin -68 deg at tt, 12 mA), and 1.8 pF there trades the margin against the rejection at 1 MHz. The longer pair raises the rejection at 10 kHz by only 3.4 dB, because the loop gain at ss stays bounded by gm/gds.

The cheaper knobs were also measured in the same decks. A tail of twice or four times 50 uA (xm5 at w=52 or 104) gives 7.4 or 8.1 dB at ss and 36.0 or 28.1 deg of margin at ff. Three times the output capacitance (300 pF) leaves ss at 5.0 dB, because at 1 MHz 300 pF is 1.9 mS against the pass device's 112 mS.

Not kept. The buffer lifts ss from 5 to about 15 dB at 1 MHz, short of 30 dB, and its own pole and the output pole sit inside the loop's crossover at tt and ff, where gm/gds is 8 and 11 times larger than at ss. A regulator that meets 30 dB at ss at 1.60 V needs an amplifier gain of about 45 dB at 1 MHz with a stable loop from no load to 12 mA across corners, which this topology does not give. The lower rail above stays the way to a fix, and its blocker is outbuf at ss, -40 C.

Note that the earlier regulator rejection record was run without the sign-off's start-up file, in which the fingered pass units are sized differently, and the notes do not say which mode the hand decks of the first four attempts used. With the file, the cell of dcffd10 moves by less than 0.6 dB at 1 MHz at 12 mA (5.0, 31.3 and 44.1 dB at ss, tt and ff in `make ldo-rejection`).
