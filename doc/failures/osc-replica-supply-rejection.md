# Replica amplifier passes part of vdd to vgate

The replica amplifier has low-threshold PMOS inputs (w=4, l=1). Their common source sits only about 0.75 V above the 0.2 V inputs, near 0.94 V at tt, while the output has to stay near 0.6 V to drive the feed. The input on the output side is then barely saturated, and the amplifier's gain is about 26. Because the feed's gate has to follow vdd, the replica's source moves by 38 mV and vgate by 52 mV for each volt on vdd (DC sweep at tt, with the pair's sources held at 0.2 V). The rejection from vdd to vgate is 26 dB at 10 kHz and 35 dB at 1 MHz at tt, and 20 and 32 dB at ss (benches/tail_replica.sp, schematic). For 30 mV of ripple at 1 MHz this leaves about 0.5 mV on vgate, or roughly 0.2% of the tail current.

Standard-threshold inputs (w=8, l=1) with an l=2 mirror lift the common source to about 1.36 V at tt and 1.24 V at ss. They gave 40 dB at 10 kHz and 46 dB at 1 MHz, with the replica's source within 1 mV of vtail. With them, though, every oscillator transient at ss took about three times as long (one band point took 43 s and 601 time points against 12 s and 367), and the osc bench at ss would have run for well over 15 minutes. The cause was not found, and the low-threshold inputs were kept. A folded or cascoded amplifier that holds its output against vdd is the next step if the ripple budget needs more.

The same deck steps the code from 24 to 63. With the standard-threshold inputs, vgate first dipped by about 10 mV, then rose without overshoot and covered 88% of its 55 mV change 800 ns after the step at tt, most of that time being the gate filter of 100 kOhm and 2 pF. With the low-threshold inputs that were kept, only the end points of the step were read (vgate 0.920 V before and 0.968 V 1 us after it, at tt), and the settling was not looked at.
