# Regulator rejection

Every regulator takes its reference from the bias block, which runs from the vdd pin, so ripple reaches vdd_osc, vdd_clk and vdd_div both through the pass device and through vref. The rejection below is the transfer from the vdd pin to each output with the bias block in place and each regulator at its rated load (ldo A 17 mA, ldo B 12 mA, ldo C 3 mA). ldo C feeds only the first divider and its dummy, which draw about 1 mA each at 4 GHz (First divider speed). The table also gives the pair's gate bias (vgate, through the bias block's vtail and the tail's replica amplifier at tail code 40) and vref. The architecture asks for at least 30 dB at 1 MHz from every regulator at every corner at full load.

You run it with `make ldo-rejection CORNER=tt`, and again for ss and ff, after a `signoff sim` run at that corner has written its header and netlist (or name them with HEADER and NETLIST). Each run is an AC sweep of benches/ripple_ldo.sp from 1 kHz to 1 GHz at the rated loads. The ripple budget reads the same deck at 1 MHz at the mean loads in lock. Once all three corners have run, the table goes to build/ldo_rejection/table.md and the plot to doc/ldo_rejection.png.

## Results

Rejection from vdd in dB, schematic. tt was run at commit c211ad1 with the header and netlist of `signoff sim signoff/benco.toml osc --corner tt`, and ss and ff at commit ee41dd6 with the header and netlist that `signoff sim signoff/benco.toml osc` wrote at ss and ff. The cells are the same at both commits. Each corner took about 10 s.

| Output | Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | 1 GHz |
|---|---|---|---|---|---|---|---|---|
| ldo A (vdd_osc) | tt | 40.9 | 41.8 | 53.9 | 49.1 | 34.5 | -2.0 | 20.6 |
| ldo A (vdd_osc) | ss | 36.3 | 37.9 | 57.6 | 52.0 | 25.5 | 2.4 | 22.1 |
| ldo A (vdd_osc) | ff | 37.1 | 37.6 | 47.8 | 42.2 | 31.2 | -1.5 | 18.5 |
| ldo B (vdd_clk) | tt | 35.9 | 36.1 | 40.9 | 30.7 | 16.6 | 3.8 | 23.3 |
| ldo B (vdd_clk) | ss | 22.7 | 22.9 | 20.6 | 5.1 | 1.8 | 1.1 | 15.2 |
| ldo B (vdd_clk) | ff | 34.8 | 35.0 | 39.6 | 44.4 | 29.5 | 2.1 | 24.5 |
| ldo C (vdd_div) | tt | 39.1 | 39.4 | 47.4 | 43.1 | 21.0 | 14.0 | 28.5 |
| ldo C (vdd_div) | ss | 33.9 | 34.5 | 48.0 | 39.0 | 18.5 | 15.4 | 28.3 |
| ldo C (vdd_div) | ff | 35.6 | 35.8 | 42.6 | 46.0 | 29.8 | 9.8 | 27.7 |
| vgate | tt | 26.8 | 26.8 | 27.0 | 36.2 | 60.7 | 77.5 | 80.8 |
| vgate | ss | 23.6 | 23.6 | 24.0 | 35.5 | 60.9 | 77.2 | 80.8 |
| vgate | ff | 27.7 | 27.7 | 27.9 | 35.3 | 59.2 | 77.4 | 81.4 |
| vref | tt | 45.5 | 45.8 | 51.6 | 54.8 | 56.4 | 56.7 | 57.0 |
| vref | ss | 40.4 | 40.9 | 48.1 | 54.9 | 58.2 | 58.3 | 59.1 |
| vref | ff | 42.9 | 43.1 | 48.0 | 53.8 | 54.9 | 55.3 | 55.4 |

![Rejection of ldo A, ldo B and ldo C from the vdd pin at tt, ss and ff](ldo_rejection.png)

ldo A and ldo C meet 30 dB at 1 MHz at every corner, with 42.2 dB (ldo A at ff) and 39.0 dB (ldo C at ss) the least. ldo B meets it at tt and ff but gives only 5.1 dB at ss, where 1.71 V leaves its pass device about 110 mV at 12 mA and close to triode (see the failure note "ldo B has no headroom at ss"). ldo C has about 180 mV at ss and a light load, so its pass device stays saturated. Every regulator passes most of the ripple between 20 and 100 MHz, where the loop has run out of gain and the output capacitor has not yet taken over. These figures come from the AC run at fixed loads and do not include the load's own response to its supply.
