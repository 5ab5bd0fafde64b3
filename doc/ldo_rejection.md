# Regulator rejection

Every regulator takes its reference from the bias block, which runs from the vdd pin, so ripple reaches vdd_osc, vdd_clk and vdd_div both through the pass device and through vref. The rejection below is the transfer from the vdd pin to each output with the bias block in place, once with no load on any regulator and once with each at its full rated load (ldo A 17 mA, ldo B 12 mA, ldo C 3 mA). ldo C feeds only the first divider and its dummy, which draw about 1 mA each at 4 GHz (First divider speed). The architecture asks for at least 30 dB at 1 MHz from every regulator at every corner at full load (Benco architecture, section Supply domains).

## Running it

You run `make ldo-rejection CORNER=tt`, and again for ss and ff, after a `signoff sim` run at that corner has written its header and netlist, or you name them with HEADER and NETLIST. The two crossings of the page "Block runs at the crossings" need no sign-off run of their own, because the run writes their headers as `make crossings` does:

    tclsh benches/ldo_rejection.tcl -corner "slow_cold fast_hot"

Each corner is two AC runs of benches/ripple_ldo.sp from 10 kHz to 100 MHz at 40 points a decade, one at no load and one at full load, and takes a few seconds. The ripple budget reads the same deck at 1 MHz at the mean loads in lock. Once tt, ss and ff have data, the run writes build/ldo_rejection/table.md and curves.txt, and lib/ldo_plot.py draws doc/ldo_rejection.png from curves.txt. Crossings that have run are added to both.

| Option | Default | Meaning |
|---|---|---|
| -corner | none | tt, ss, ff, slow_cold or fast_hot, or a list of them; with none, only the table and plot are redrawn |
| -header | newest sign-off header at the corner | header of one corner |
| -netlist | netlist beside the header, or the newest sign-off netlist for a crossing | netlist, which is the same at every corner |
| -dir | build/ldo_rejection | run folder |
| -png | doc/ldo_rejection.png | plot |

The run takes the sign-off's ngspice start-up file from SPICE_USERINIT_DIR, or else from the sign-off run that wrote the netlist, and stops if it finds none. The pass units have nf=20, and only the sign-off's HSPICE mode (ngbehavior=hsa) scales a fingered device by its finger count (note "Pump current 16% low in the sign-off's simulator mode"). The table that this page held before was run without that file, and its figures at 1 MHz differ from those below by up to 2.4 dB.

## Results

Rejection from vdd in dB, schematic, from `make ldo-rejection` at commit 1b1dd1e under the sign-off's start-up file, with the header and netlist that the osc bench used at tt, ss and ff in the clean-clone CI run of 1b1dd1e, and the crossings with that run's netlist. The last column is the least rejection between 10 kHz and 100 MHz and the frequency where it lies. The crossings (slow-cold is ss at -40 C, fast-hot ff at 125 C, both at 1.71 V) are outside the sign-off.

### Full load

| Output | Corner | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Least (MHz) |
|---|---|---|---|---|---|---|---|
| ldo A (vdd_osc) | tt | 55.3 | 51.2 | 51.5 | 31.6 | -1.9 | -2.5 (89.1) |
| ldo A (vdd_osc) | ss | 52.4 | 54.4 | 54.0 | 24.9 | 2.6 | -2.0 (66.8) |
| ldo A (vdd_osc) | ff | 41.0 | 46.1 | 43.2 | 33.4 | -1.8 | -1.8 (100) |
| ldo A (vdd_osc) | slow-cold | 8.4 | 22.6 | 44.5 | 27.3 | -3.0 | -3.0 (100) |
| ldo A (vdd_osc) | fast-hot | 48.9 | 47.8 | 32.4 | 22.0 | 2.5 | -0.9 (63.1) |
| ldo B (vdd_clk) | tt | 47.9 | 39.8 | 31.5 | 17.0 | 4.0 | 1.3 (63.1) |
| ldo B (vdd_clk) | ss | 23.9 | 19.3 | 4.6 | 1.6 | 1.0 | 0.3 (47.3) |
| ldo B (vdd_clk) | ff | 38.6 | 39.7 | 42.5 | 28.7 | 2.3 | 0.8 (79.4) |
| ldo B (vdd_clk) | slow-cold | 5.5 | 11.1 | 24.3 | 8.6 | 1.0 | 0.7 (79.4) |
| ldo B (vdd_clk) | fast-hot | 24.3 | 19.1 | 4.3 | 1.5 | 1.1 | 0.3 (47.3) |
| ldo C (vdd_div) | tt | 55.9 | 47.4 | 41.2 | 20.1 | 14.2 | 5.5 (39.8) |
| ldo C (vdd_div) | ss | 47.9 | 45.6 | 37.8 | 18.1 | 15.3 | 6.2 (31.6) |
| ldo C (vdd_div) | ff | 39.7 | 41.9 | 45.1 | 27.9 | 10.1 | 4.6 (56.2) |
| ldo C (vdd_div) | slow-cold | 6.0 | 13.0 | 34.3 | 19.4 | 10.9 | 4.0 (53.1) |
| ldo C (vdd_div) | fast-hot | 44.4 | 41.0 | 26.5 | 13.7 | 14.6 | 5.7 (29.9) |

### No load

| Output | Corner | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Least (MHz) |
|---|---|---|---|---|---|---|---|
| ldo A (vdd_osc) | tt | 54.9 | 56.3 | 62.5 | 22.6 | 21.2 | 14.5 (22.4) |
| ldo A (vdd_osc) | ss | 59.1 | 60.6 | 49.8 | 17.5 | 22.9 | 16.7 (15) |
| ldo A (vdd_osc) | ff | 45.5 | 47.8 | 43.4 | 29.1 | 19.0 | 13.3 (33.5) |
| ldo A (vdd_osc) | slow-cold | 8.4 | 22.4 | 40.8 | 22.6 | 18.6 | 8.4 (0.01) |
| ldo A (vdd_osc) | fast-hot | 42.8 | 42.4 | 32.3 | 19.1 | 23.2 | 18.0 (20) |
| ldo B (vdd_clk) | tt | 55.0 | 47.8 | 38.8 | 17.9 | 26.7 | 17.9 (10) |
| ldo B (vdd_clk) | ss | 41.1 | 37.6 | 23.1 | 16.8 | 26.5 | 12.7 (4.22) |
| ldo B (vdd_clk) | ff | 44.5 | 44.8 | 44.3 | 21.7 | 24.2 | 17.0 (21.1) |
| ldo B (vdd_clk) | slow-cold | 5.6 | 10.9 | 29.3 | 15.8 | 23.8 | 5.6 (0.01) |
| ldo B (vdd_clk) | fast-hot | 37.5 | 34.0 | 19.0 | 15.0 | 26.7 | 9.9 (3.76) |
| ldo C (vdd_div) | tt | 54.4 | 49.0 | 39.9 | 17.4 | 26.0 | 17.3 (11.2) |
| ldo C (vdd_div) | ss | 53.3 | 48.9 | 39.4 | 20.4 | 27.5 | 20.0 (6.31) |
| ldo C (vdd_div) | ff | 45.0 | 45.7 | 46.5 | 23.1 | 23.5 | 16.5 (23.7) |
| ldo C (vdd_div) | slow-cold | 6.0 | 13.0 | 33.2 | 15.1 | 23.4 | 6.0 (0.01) |
| ldo C (vdd_div) | fast-hot | 44.3 | 41.9 | 32.0 | 22.0 | 27.7 | 20.5 (4.22) |

### Gate bias and reference

The pair's gate bias (vgate, through the bias block's vtail and the tail's replica amplifier at tail code 40) and vref, at full load:

| Output | Corner | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Least (MHz) |
|---|---|---|---|---|---|---|---|
| vgate | tt | 27.1 | 27.2 | 36.2 | 60.7 | 77.5 | 27.1 (0.0376) |
| vgate | ss | 23.9 | 24.1 | 35.5 | 60.6 | 77.1 | 23.9 (0.01) |
| vgate | ff | 27.9 | 28.0 | 35.0 | 59.3 | 77.5 | 27.9 (0.01) |
| vgate | slow-cold | 17.7 | 18.6 | 33.8 | 57.3 | 74.9 | 17.7 (0.01) |
| vgate | fast-hot | 7.0 | 7.4 | 19.0 | 52.9 | 79.2 | 7.0 (0.01) |
| vref | tt | 59.3 | 53.9 | 50.3 | 54.9 | 56.2 | 50.2 (1.26) |
| vref | ss | 59.6 | 51.1 | 51.2 | 56.6 | 57.6 | 50.1 (0.316) |
| vref | ff | 50.9 | 52.9 | 49.2 | 53.3 | 55.0 | 48.8 (1.68) |
| vref | slow-cold | 11.5 | 16.6 | 29.6 | 47.4 | 57.9 | 11.5 (0.01) |
| vref | fast-hot | 61.2 | 51.4 | 51.5 | 56.6 | 57.4 | 50.4 (0.299) |

![Rejection of ldo A, ldo B and ldo C from the vdd pin at no load and full load, at tt, ss, ff and both crossings](ldo_rejection.png)

ldo A and ldo C meet 30 dB at 1 MHz at full load at tt, ss and ff, with 43.2 dB (ldo A at ff) and 37.8 dB (ldo C at ss) the least. ldo B meets it at tt (31.5 dB) and ff (42.5 dB) but gives only 4.6 dB at ss, where 1.71 V leaves its pass device about 95 mV at 12 mA and deep in triode (note "ldo B has no headroom at ss"). At no load ldo B still gives 23.1 dB at ss. Every regulator passes most of the ripple between about 20 and 100 MHz at full load, where the loop has run out of gain and the output capacitor has not yet taken over, and ldo A shows up to 2.5 dB of gain near 90 MHz.

At the fast-hot crossing ldo B falls to 4.3 dB and ldo C to 26.5 dB at 1 MHz at full load, for the same reason as ldo B at ss. At the slow-cold crossing every output loses most of its rejection below 100 kHz (5 to 9 dB at 10 kHz), which follows vref (11.5 dB there).

These figures come from AC runs at fixed loads and do not include the load's own response to its supply.

## Effect on the ripple figure

The ripple budget runs at tt only. At the mean loads in lock the same deck gave ldo B 43.2 dB at 1 MHz at tt, as the model bench did, and 7.5 dB at ss (hand run of benches/ripple_ldo.sp at the ss header of the CI run of 68afe64 with tail code 37, start-up file as above, before the bias block's amplifier and mirrors grew). This estimate was not made again on the present cells. The budget's buffer and feedback terms scale with ldo B's transfer, and the oscillator's pushing by vdd_clk reaches the pin through it too. With tt's delay slopes and pushing (model bench at tt) and the regulators' transfers at ss, the terms become 5.34 ps (buffer), 2.84 ps (feedback), 0.81 ps (oscillator) and 0.09 ps (first divider), for 9.1 ps against the 8 ps limit. The same sum with tt's transfers gives the bench's 0.387 ps. This is an estimate, because the slopes at ss were not measured and the stages are slower there, so ldo B's rejection at ss would limit the ripple figure at ss.
