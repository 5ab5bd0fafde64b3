# Load-current tail boost latched ldo B at ss

The first cut boosted the error amplifier's tail with a copy of the pass current, so that the loop gain rose with the load. With the larger output capacitor a stronger boost was tried to raise the rejection of B at full load. At ss (1.71 V, 125 C) ldo B then settled at 1.68 V with a 181 uA tail: the pass gate sits low near dropout, the copy device carries a large current, and the diode of the PMOS mirror (|Vth| near 1 V at l=1) pulls ga so low that the input device on the feedback side leaves saturation and can no longer lift the gate.

The boost also bought little, about 2 dB at full load for B at tt, because that loss comes from the drain conductance of the pass device rather than from the amplifier. The tail is now fixed at about 50 uA from a resistor, and the mirror devices are w=16 so that ga stays high at 1.71 V.
