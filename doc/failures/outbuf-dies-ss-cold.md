# Output buffer loses its swing at ss, -40 C

At 4 GHz on a 1.6 V supply, the four-inverter chain met 20 to 80% edges under 60 ps at tt, ss (125 C) and ff (-40 C), but at the slow-cold crossing (ss models, -40 C) the output stayed within 0.05 V of ground. Widening the PMOS to three times the NMOS and raising the first stage fixed ss at 125 C but not this crossing.

The buffer then started with two equal low-Vt gain stages, so that it reached the rails from a 0.3 V drain swing at tt, ss (125 C), ff (-40 C) and at ff, 125 C. At the slow-cold crossing the outputs toggled for the first few nanoseconds and then stopped, once the self-bias had settled. Coupling the third stage through a MIM with a self-bias of its own was tried and did not help, and neither did NMOS devices at a third of the PMOS width in place of a half.

## Cause

At ss, -40 C the standard PMOS has a threshold of 0.86 V and the low-Vt NMOS 0.66 V (operating point of one device each at 1.6 V). Together they need about 1.5 V, so on 1.6 V a self-biased inverter rests near subthreshold at its trip point. A single PMOS of the gain stages carried 1 uA with its gate at 0.8 V, where a low-Vt PMOS of the same width at 0.35 um carried 44 uA. In the failing run (outbuf.sp by hand at ss, -40 C, resistors and capacitors low) the first stage turned a 0.52 V peak-to-peak input into 0.60 V, the second stage gave 0.68 V centred 0.12 V below the taper's trip point, and the taper's first stage only dipped from 1.63 to 1.24 V. Driven by a full-swing square in place of the gain stages, the same taper reached the rails with a 56 ps rise, so the gain stages were at fault.

## Fix

The two gain stages now use the kit's low-Vt PMOS (pfet_01v8_lvt, 5.4/0.35 um) beside the low-Vt NMOS, and a second MIM with a 130 kOhm self-bias couples them into the taper, because their trip point no longer matches the taper's. Each gain stage then gains about 2 at 4 GHz at ss, -40 C. `make outbuf` meets 20 to 80% edges under 60 ps in every run of doc/outbuf.md, the slow-cold crossing included (49.4 ps with resistors and capacitors low, 47.2 ps with them high). The longer PMOS doubles the first stage's gate, so each drain's load at 4 GHz rises from 9.7 to 14.6 fF at tt (outbuf.sp by hand, from the source current), which lowers the oscillator's bands slightly. The osc bench has not been rerun with the new buffer.
