# Regulator rejection

Both regulators take their reference from the bias block, which runs from the vdd pin, so ripple reaches vdd_osc and vdd_clk both through the pass device and through vref. The rejection below is the transfer from the vdd pin to each output with the bias block in place and each regulator at its mean load in lock (ldo A 10.6 mA, ldo B 7.3 mA). The table also gives the pair's gate bias (vgate, through the bias block's vtail and the tail's replica amplifier at tail code 40) and vref. The architecture asks for at least 30 dB at 1 MHz from the ldo.

You run it with `make ldo-rejection CORNER=tt`, and again for ss and ff, after a `signoff sim` run at that corner has written its header and netlist (or name them with HEADER and NETLIST). Each run is an AC sweep of benches/ripple_ldo.sp from 1 kHz to 1 GHz, the deck that the ripple budget reads at 1 MHz. Once all three corners have run, the table goes to build/ldo_rejection/table.md and the plot to doc/ldo_rejection.png.

## Results

Rejection from vdd in dB, schematic, commit 4dd988b (tt with the header and netlist of the model bench's sign-off run at commit cd090d2, ss and ff with those of `signoff sim signoff/benco.toml peakdet` at each corner; the cells are the same). Each corner took about a minute.

| Output | Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | 1 GHz |
|---|---|---|---|---|---|---|---|---|
| ldo A (vdd_osc) | tt | 41.2 | 42.0 | 55.9 | 50.4 | 33.4 | 0.3 | 21.8 |
| ldo A (vdd_osc) | ss | 36.6 | 38.0 | 60.1 | 56.5 | 24.2 | 5.3 | 23.0 |
| ldo A (vdd_osc) | ff | 36.5 | 37.0 | 46.6 | 35.1 | 19.7 | -1.1 | 20.3 |
| ldo B (vdd_clk) | tt | 37.3 | 37.5 | 43.3 | 41.2 | 22.7 | 7.6 | 26.5 |
| ldo B (vdd_clk) | ss | 25.2 | 25.4 | 24.3 | 7.6 | 2.6 | 2.5 | 19.0 |
| ldo B (vdd_clk) | ff | 34.8 | 35.0 | 39.4 | 44.8 | 28.5 | 5.0 | 26.3 |
| vgate | tt | 26.8 | 26.8 | 27.0 | 36.2 | 60.7 | 77.5 | 80.8 |
| vgate | ss | 23.6 | 23.6 | 24.0 | 35.5 | 60.9 | 77.2 | 80.8 |
| vgate | ff | 27.7 | 27.7 | 27.9 | 35.3 | 59.3 | 77.5 | 81.4 |
| vref | tt | 45.5 | 45.8 | 51.3 | 57.0 | 59.1 | 59.4 | 59.7 |
| vref | ss | 40.4 | 40.8 | 47.8 | 56.5 | 60.9 | 60.8 | 61.7 |
| vref | ff | 42.6 | 42.8 | 47.1 | 55.7 | 57.6 | 58.2 | 58.1 |

![Rejection of ldo A and ldo B from the vdd pin at tt, ss and ff](ldo_rejection.png)

ldo A meets 30 dB at 1 MHz at every corner, with 35.1 dB at ff the least. ldo B meets it at tt and ff but gives only 7.6 dB at ss, where 1.71 V leaves its pass device about 110 mV at 7.3 mA and close to triode (see the failure note "Rejection of ldo B at full load"). Both regulators pass nearly all of the ripple between 50 and 100 MHz, where the loop has run out of gain and the output capacitor has not yet taken over. ldo A even gains 1.1 dB there at ff. These figures come from the AC run at fixed loads and do not include the load's own response to its supply.
