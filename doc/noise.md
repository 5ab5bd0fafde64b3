# Jitter and ripple budgets

Benco's integrated jitter and its jitter under supply ripple are budgets built from transistor runs at the typical corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an estimate from simulated sensitivities and device noise, never a measured random jitter.

The Tcl procedures `noise::budget` (lib/noise.tcl) and `ripple::budget` (lib/ripple.tcl) run the decks, and both take the same arguments: a run folder, the corner's header and netlist, and the fit that the model bench makes (coarse, fine and tail codes, Kvco, the lock voltage, and the pump current and filter it measured). `noise::budget` also takes the path of the figure to draw and the name of the run. Each returns a dictionary of figures (jitter_ps and ripple_pp_ps, with their terms). The oscillator's runs and the pump's noise run are kept in memory, so the second budget in one bench reuses them. The decks are plain ngspice files under benches/, and the procedures only set their `.param` lines and point their includes at the corner's files, so you can open a deck in a run folder and run it by hand. Every run takes one of the machine's ngspice slots through lib/wave.tcl.

`ripple::start`, which the model bench calls before both budgets, starts every run that needs no other run's result at once, each in its own folder and slot: the kick run, the five pushing runs, the tank deck, the detector's transient, the edge noise deck and the regulators' AC run. The noise sources deck and the delay deck need the kick run's bias points and drain levels, so they start as soon as it ends. The kick run is the longest (about 7 minutes with the machine nearly idle in the CI run of f5b16dc, 9.8 to 11.5 with other benches running) and sets the budgets' wall time, so the model bench at tt needs its own fit (about 3 minutes) plus about 8 minutes. The budgets take the tail code that the model bench's lock from reset ends at (34 at tt), not the default code 40.

ngspice's trtol option does not shorten the kick run, because its time step is held by the 2 ps maximum and not by the truncation error. With trtol=30 and the same reltol and maximum step, the kick run at tt (coarse 6, fine 4, tail code 34, vctrl 0.745 V, schematic, this tree's netlist) took 10.0 minutes against 10.3 without it, on a busy machine, and moved the drain's impulse sensitivity by 0.5%, so the budgets do not use it. Ending the kick run before its supply steps would save a sixth of it, but the last stretch of edges then changes and the tank's sensitivity moves by 11%, so the steps stay. Reading the pushing runs over 8 to 16 ns instead of 12 to 24 ns would save a third of their time, but in the run under Results it moves the pushing by vgate from +15.9 to +20.4 MHz/V and by vdd_clk from -2.01 to -1.45 MHz/V, so the runs keep their length. The same comparison shows that the pushing by vgate at tail code 34 is known to about 30% only, which could move the gate bias term of the jitter by up to about 20 fs and the total by about 2 fs.

The model bench calls both budgets at tt after its own fit. To run them alone, use `make budgets`, which takes the header and netlist that `signoff sim signoff/benco.toml model --corner tt` last wrote in your tree (or HEADER and NETLIST), and either runs `osc::fit` or takes the model bench's fit from FIT:

    make budgets HEADER=... NETLIST=... FIT="coarse 6 tail 34 kvco 92.17e6 v_lock 0.7663 i_up 196.6e-6 i_dn 196.7e-6 r 13e3 c1 40.01e-12 c2 1.224e-12"

Its figures go to the terminal and its runs to build/budgets. It takes as long as the kick run and about a minute more, or 3 more for the band search and Kvco fit. Give tail as the code that the model bench's lock ends at, because without it the default code 40 is taken.

## Jitter

The phase noise at the output is the sum of eight sources, each shaped by the loop:

| Source | What is simulated | Shaping |
|---|---|---|
| Detector and pump | `.noise` of the pump's output current with both switches on and the output held at the lock voltage, times the share of the period that the reset pulse lasts | Z(s) Kvco/s over 1 + G |
| Filter | `.noise` at vctrl of the filter alone, vctrl left open | Kvco/s over 1 + G |
| Regulator | `.noise` at vdd_osc of ldo A with the bias block, at the oscillator's mean load, times the oscillator's pushing by vdd_osc | 1/(1 + G) |
| Oscillator | device noise at the tank, the drains and the tail, through the impulse sensitivity of each node | 1/(1 + G) |
| Gate bias | `.noise` at vgate from the bias block and the tail's replica, times the oscillator's pushing by vgate | 1/(1 + G) |
| Reference buffer | `.noise` of the detector's two inverters on ref, each at its trip point, over the slope of its input edge | G/(1 + G), times N |
| Detector's gates | the same for the detector's two inverters on fb, each flop's set, q and qb gates and the pump drive's two stages | G/(1 + G), times N |
| Divider | the same for the first divider's three-stage input amplifier on the drain's sine | G/(1 + G), times N |

The loop gain is G = Icp Kvco Z(s) / (N s) with half a reference period of delay. It takes Kvco, Icp and R, C1 and C2 from the fit, so that the budgets see the model's loop. A fit without the pump and filter takes Icp from the pump's operating point and the filter as drawn (18.46 kOhm, 40 pF, 1.2 pF). The density is integrated from 10 kHz to 100 MHz and divided by 2 pi times 4.0 GHz.

The oscillator's impulse sensitivity comes from one transient. It starts the tank near its full amplitude and then kicks the tank (differentially), the positive drain and the tail, eight times each at different phases. Each node's kicks alternate in sign, and the phase step at each kick is fitted as a Fourier series that follows the charge, beside an offset that does not (see the failure note "Phase offset at every kick"). The tank and the tail see stationary noise, taken as the short-circuit noise current of the network at that node from `.noise`. For the tank the pair is held off by grounding its gate bias, with the tail at the lock code (see "Tank noise deck finds no operating point at tail code 0"). The pair's noise follows the cycle, so a copy of one half of the pair is biased at 16 points of the cycle, read from the same transient, and the density at 1 GHz is taken as its white part. The flicker part reaches the phase only through the mean of the drain's sensitivity.

The edge noise deck (benches/noise_edges.sp) takes each gate that an edge passes through on its way to the pump, with the sizes that pfd.spice gives it, and holds its switching input at its own trip point by a noiseless 1 GOhm from its output. The noise source reaches the input through 1 F, so that above 1 kHz the gate is open loop at the bias point it crosses on the edge, and copies of the gates that load it in the detector hang on its output. The first divider's input amplifier biases itself, so it is run whole from a drain stand-in. The slope of every gate's input edge comes from the detector's transient at lock, read where it crosses that gate's trip point, and the drain's slope is 2 pi f a from the kick run's drain swing.

Each gate's output noise is referred to its input through its low-frequency gain (the divider's through its gain at 4 GHz, because its input is coupled through a capacitor whose pole lies near 40 MHz) and divided by the slope squared. The edge samples that noise once a reference period. Below half the reference frequency it moves the crossing directly, and what lies above, band-limited by the gate's own response, folds into a white floor of twice its variance over the reference frequency. The timing noise reaches the output as the reference's does, through G/(1 + G) and times (2 pi 4.0 GHz) squared. The detector's reset path is left out, because it ends both pulses together and moves no net charge, and so are the second divider, div8 and the first divider's latches, whose inputs are full-swing edges of 20 to 50 ps. The reference's own source lies outside Benco.

The oscillator's pushing comes from five more runs without kicks, which go in parallel: one as in lock, and one each with vdd_osc 20 mV higher, the drain loads' pin supply (vdd_div) 100 mV higher, vdd_clk 50 mV higher and vgate 10 mV higher. Each offset is held from the operating point on, and the frequencies are compared over 12 to 24 ns. The bank bias and the varactor wells follow vdd_osc with time constants of 3 to 5 ns, so a step read within a few nanoseconds gives the wrong figure (see "Pushing read across a supply step too soon"). The kick run still steps the three supplies at its end, and the budgets print those figures beside the held ones.

The oscillator deck (benches/oscillator.inc) carries every load that the top level puts on the drains: outbuf with 250 fF on each output, div2_drain on drv_p into the second div2, an identical div2_drain on drv_n whose output carries a copy of the second divider's clock load, and peakdet with its output into a kit buffer. vdd_div feeds the detector's output stage, the one drain load that sits on the pin itself. Both first dividers sit on ldo C (vdd_first in the deck), whose rejection keeps their load's slope against the pin small. The tail's replica amplifier stays on the unstepped pin, and its path from the pin to vgate is taken from the AC run.

The script lib/noise_budget.py does the arithmetic with numpy and scipy, and draws the phase noise by source. It runs in its own Python environment under build/venv, which `make venv` installs.

## Ripple

The ripple budget is 30 mV of 1 MHz on the vdd pin, peak to peak at the buffer output. Each path is taken from the pin:

| Path | Sensitivity | From the pin |
|---|---|---|
| Oscillator pushing | frequency change per volt on vdd_osc, vdd_div, vdd_clk and vgate, with the dividers, dummy, detector and buffer on the drains | ldo A with the bias block for vdd_osc, the pin itself for vdd_div, ldo B for vdd_clk, the bias block and the tail's replica for vgate, as complex transfers at 1 MHz from an AC run |
| First divider delay | delay of div2_drain from the drain to its output per volt of its supply, with its dummy on the other drain | ldo C |
| Second divider delay | its own delay per volt of vdd_clk | ldo B |
| Buffer delay | delay from the drain to clk_p per volt of vdd_clk | ldo B |

The AC run (benches/ripple_ldo.sp) holds the three regulators at their mean loads and the tail at the fit's code, with the pair's sources held at 0.2 V and the gate resistors stood in for by 1.3 pF. The same deck gives the regulators' rejection from 1 kHz to 1 GHz at every corner (see "Regulator rejection").

The pushing phasors are added, turned into phase at 1 MHz and high-passed by |1/(1 + G)|. The divider delays sit inside the loop and reach the output through |G/(1 + G)|, and the buffer's delay reaches it directly. The four terms are then added in magnitude, which assumes the worst alignment of their phases.

## Results

All figures come from the schematic at tt, from the model bench in the clean-clone .ci/run of commit a479520,
with the fit of that run: coarse 6, fine 5, tail code 34 (where the lock from reset ends), Kvco 90.5 MHz/V read
50 mV either side of the lock voltage of 0.893 V, Icp 197 uA, R 18.46 kOhm, C1 40.01 pF and C2 1.224 pF. The
oscillator ran at 4.013 GHz with a tank amplitude of 1.664 V and a tail current of 9.195 mA, the reset pulse
lasted 305 ps, and the loop's unity-gain frequency was 1.567 MHz with 67.7 degrees of phase margin. The bench
took 12.1 minutes and 31.3 core-minutes of ngspice, beside the other benches.

| Jitter source | fs rms | Share of the variance (%) |
|---|---|---|
| Oscillator | 648.5 | 70.2 |
| Detector and pump | 413.7 | 28.6 |
| Filter | 63.0 | 0.66 |
| Regulator | 50.3 | 0.42 |
| Detector's gates | 27.1 | 0.12 |
| Divider | 15.9 | 0.04 |
| Gate bias | 9.2 | 0.01 |
| Reference buffer | 8.5 | 0.01 |
| Total (estimate) | 774.2 | |

Of the oscillator's 648.5 fs, the pair gives 647.3, the tank 34.9 and the tail 18.3. The specification's limit is
1.5 ps and its stretch 1.2 ps. The divider term is the first divider's input amplifier on ldo C (45.4 fs when it
ran from the vdd pin).

![Closed-loop phase noise by source](noise_phase_noise.png)

The figure is drawn by lib/noise_budget.py in the model bench at tt of that run (phase_noise.png in the bench's
folder, copied here), an estimate on the schematic.

| Ripple path | Sensitivity | Transfer at 1 MHz | ps peak to peak |
|---|---|---|---|
| Oscillator pushing | -45.97 MHz/V on vdd_osc, -0.008 MHz/V on vdd_div, -1.63 MHz/V on vdd_clk, -3.03 MHz/V on vgate | ldo A -53.4 dB, ldo B -43.2 dB, vgate -36.1 dB, 0.12 MHz/V from the pin in all, loop high-pass 0.64 | 0.185 |
| First divider delay | -299.8 ps/V on vdd_div | ldo C -41.1 dB, loop low-pass 1.04 | 0.164 |
| Second divider delay | -107.9 ps/V | ldo B, loop low-pass | 0.046 |
| Buffer delay | -211.6 ps/V | ldo B | 0.088 |
| Total | | | 0.483 |

The steps at the end of the kick run read +21.6, -3.24 and -5.88 MHz/V for vdd_osc, vdd_div and vdd_clk, against
the held offsets above.

The ripple row is met (limit 8 ps). It stood at 15.3 ps while the first divider ran from the vdd pin, with
13.5 ps of it from that divider's delay (see the failure note "First divider's delay follows vdd"). The
first divider and its dummy now run from ldo C, so its slope of -299.8 ps/V reaches the pin only through ldo C's
41.1 dB.

The transient of ldo B with outbuf under the 30 mV, 1 MHz sine on vdd (`make ripple-buffer`, after `make model`) checks the buffer term. It runs the bias block and ldo B with the buffer and a 2.5 mA load for the rest of the clock domain, drives the buffer with the drain stand-ins at the levels of the kick run, and fits a 1 MHz sine to the buffer's delay and to vdd_clk from 100 ns on.

| Transient | Buffer delay, ps peak to peak | vdd_clk ripple, mV peak to peak |
|---|---|---|
| ldo B and outbuf at tt, 1.02 us, commit 9d4c2a2 (484 s) | 0.30 | 1.41 |

The buffer's delay follows vdd_clk at the rate of the delay deck, but vdd_clk carries 3.3 times the ripple that the AC run predicts (0.43 mV), so the budget's figure for this path is low by about that factor. The AC run loads ldo B with a steady 7.3 mA and no switching buffer. Either way the buffer's share stays far below the limit, as the design review (case F6) asked to be shown.

## Planted fault

tests/faults/iref_resistor_length.patch draws the bias block's current-setting resistor ten times too long. On a copy of the tree with the code of commit 801c4e9 and the patch applied, the model bench at tt (`signoff sim signoff/benco.toml model --corner tt`, schematic, 21.8 minutes) gave Icp of 21.0 uA, a unity-gain frequency of 0.213 MHz with 33 degrees of phase margin and an integrated jitter of 3.89 ps (oscillator 3788 fs, pump 681 fs), above the 1.5 ps limit. The first choice, the same resistor drawn from the extra-high sheet poly, only brought Icp to 28.3 uA and the jitter to 1.35 ps (noise bench at commit c63a648), so it was not kept.

The sign-off now aims this fault at the pump current rows of signoff/benco.toml (150 to 250 uA about the architecture's 200 uA), which the pump bench judges in about 1.5 minutes a corner. Aimed at the jitter row, it ran the whole model bench at tt, 9.1 minutes and 29 core-minutes at the end of the clean-clone .ci/run of a479520. With the patch on a copy of the tree at a4f2345, the pump bench at tt printed an UP current of 21.1 uA (`signoff sim signoff/benco.toml pump --corner tt --samples 0`, schematic).

## What is not included

- The detector's reset path, the second divider, div8 and the first divider's latches (see Jitter).
- Correlation between the terms of the ripple budget, which are added in magnitude.
