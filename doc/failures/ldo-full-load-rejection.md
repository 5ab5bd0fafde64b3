# Rejection of ldo B at full load

At 12 mA and 200 mV across it, the pass device of B is close to triode: its drain conductance is 24 mS against a transconductance of 102 mS (schematic, tt). Ripple on vin then reaches vout through the drain, and the loop, whose gain at 1 MHz is about 15, only brought it to 24 dB at 1 MHz (ac deck, tt). A wider pass device gained 1 to 2.5 dB and lost 3 degrees of margin, a longer one (l=0.2 to 0.5) lowered the loop gain through its larger gate, and a stronger tail latched at ss (see the note on the tail boost).

The fix is a 3.5 pF capacitor from vin to fb. The residue that the loop leaves on vout lies near +80 degrees and rises with frequency, as does the current of this capacitor, so the loop drives a correction of the opposite phase across the band where its gain is large. Rejection at 1 MHz is now 40 dB idle and 30.6 dB at full load for B, and 54 and 49 dB for A (ldo testbench, schematic, tt), and 43 to 44 dB for both at ff. At ss, B is 95 mV from dropout at full load and rejects only 5 dB there, 25 dB idle.
