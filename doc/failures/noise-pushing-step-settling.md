# Pushing read across a supply step too soon

The ripple budget took the oscillator's pushing from steps of vdd_osc, of the drain loads' supply and of vdd_clk at 31, 33 and 35 ns in the kick run, each read 0.7 to 1.9 ns after its step. Across that time the frequency was still settling from the vdd_osc step. The bank bias (2.4 over 4.6 kOhm with 2 pF) and the varactor wells (22 kOhm with 200 fF) follow vdd_osc with time constants of 3 to 5 ns, and in the kick run the frequency rose by 1.0 MHz within a nanosecond of the 20 mV step and then fell steadily for more than 5 ns, past the two later steps. The step figures were +31 MHz/V on vdd_osc, -4.7 MHz/V on the drain loads' supply and -4.3 MHz/V on vdd_clk (budgets at tt, commit 4dd988b, schematic), and the last two were mostly this settling, not the loads. The oscillator term of the ripple budget came to 8.1 ps from them.

The budgets now take the pushing from four more oscillator runs without kicks, one with no offset and one with each offset held from the operating point on, and compare their frequencies over 12 to 24 ns. The runs go in parallel. Their differences held within 0.01 MHz over every 4 ns window from 4 to 24 ns, while the frequency itself drifted by 2 MHz after the start. At tt they give -27.9 MHz/V on vdd_osc, -0.61 MHz/V on the drain loads' supply and -0.96 MHz/V on vdd_clk (budgets at tt, commit 5ef9cc8), and the oscillator term falls to 1.4 ps. A fifth run with vgate held 10 mV higher was added afterwards, and the gate bias path raises the term to 2.9 ps. The drain load's slope from the divider speed bench, 1.5 fF/V for each first divider, predicts about -0.7 MHz/V through the fine bank's 13 MHz step, which agrees with the held offset. The kick run kept its steps for comparison until the kicks moved to a run of their own against a reference run, without steps (see "Pair noise kicked from ground into the drain").
