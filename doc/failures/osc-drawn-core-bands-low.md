# Drawn core's bands fell below the coverage at ss

The first extraction of the drawn core put about 160 fF of wiring on each tank node, 180 fF on each drain and 105 fF on each gate, against the 20, 15 and 10 fF that the schematic estimated. Most of it is the fringe between each MIM's top plate and its bottom plate, the metal5 tank bus over the plates, and the coupling between alternate source and drain columns of the wide switches and the pair (94 fF from cs3 to vss alone). The highest band at ss then reached only 3.916 GHz, against the 4.08 GHz that the coverage asks for, while ff still reached down to 3.670 GHz.

A rise of about 5.5% at every corner fits both ends, which is about 180 fF less on each tank node. The fixed tank capacitor (130 fF a side) was removed, and the drain capacitor to ground went from 500 to 340 fF, which puts the drain divider back near kC = 1.42 with the drawn wiring. The core bench on the extraction now reads 4.167 GHz at ss as the top of the coverage, and the osc bench at tt covers 3.646 to 4.329 GHz (both `signoff sim` runs at a833779, extracted layout).

The varactor band did not follow. Its node carries about 50 fF of wiring, and the tank's wiring dilutes it, so Kvco at the lock point fell from 63.4 to 53.9 MHz/V at ss and the loop gain from 22.9% to 34.5% below the loop gain of 2 pi N times 1.5 MHz (model bench at ss, `signoff sim` at a833779). The bandwidth at ss is 0.954 MHz, inside its 0.9 MHz limit. The loop gain spread stays in the pending list.
