# Output capacitor for the real loads broke the no-load loop

vdd_clk carries outbuf's charge of about 1 pC each half cycle at 4 GHz, so the output capacitor went from 10 pF to 100 pF for B and 50 pF for A. With the first cut's loop this dropped the phase margin at no load to 13 degrees for B and 20 degrees for A at tt (ac deck, schematic). The output pole at no load fell to about 2 MHz, set by the divider and the drain conductance of the pass device, while the unity-gain frequency stayed near 10 MHz.

Lowering the tail current restores the margin but costs about 1 dB of rejection for every 3 degrees gained. The loop that was kept has a fixed tail of about 50 uA, a 4.6 pF capacitor in series with 3.9 kOhm from the gate to vin, which adds a zero without letting the gate drift from vin, and 8.5 pF across the top divider resistor. The smallest margin over no load, 0.3, 1, 3 and 8 mA and full load is 47 degrees at tt and ss and 48 at ff (ldo testbench and ac deck, schematic).

In the transient of ldo B with outbuf driven like the drains, vdd_clk settles at 1.617 V with 1.2 mV peak to peak of 4 GHz ripple at tt, so 100 pF leaves a wide margin against the 20 to 30 mV that the buffer can afford. At ss the regulator sits 95 mV from dropout, and vdd_clk reads 1.610 V, still rising by about 1 mV every 20 ns, 300 ns after the drive starts.
