# Regulator phase margin at no load

The first cut (100 uA divider, 50 pF output) had 10 degrees of phase margin at no load at tt. The gate pole and the output pole both sat below the unity-gain frequency when the pass device carried only the divider current. A Miller RC from the gate to the output restored 60 degrees but cut the 1 MHz rejection at full load from 37 dB to 26 dB, because the gate then no longer follows vin. The interim fix was a 400 uA divider, a 10 pF output capacitor and a tail current boosted by a 1:125 copy of the pass current.

That fix did not survive the real decoupling (see the note on the output capacitor). The regulator now keeps the 400 uA divider, uses a fixed tail, and gets its no-load margin from a series Rz and Cc from the gate to vin and a feedforward capacitor across the top divider resistor.
