# Output buffer stuck high after new gain stages

Two equal gain stages with low-Vt NMOS were put ahead of the old 3 to 1 taper, so that a 0.3 V drain swing would
reach the rails (outbuf.sp by hand, schematic). At ss, 125 C the outputs then swung only from 0.74 to 1.67 V.
The self-biased first stage rests at its own trip point, which the low-Vt NMOS puts well below that of the
standard-Vt taper, so the taper saw a signal centred below its threshold and its output stayed high for most of
each cycle. The fix gives every stage a low-Vt NMOS at half the PMOS width, so that all trip points agree. The
outputs then swing from rail to rail with 20 to 80% edges of 44 ps or less at tt and ss.
