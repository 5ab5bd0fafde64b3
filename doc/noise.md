# Jitter and ripple budgets

Benco's integrated jitter and its jitter under supply ripple are budgets built from transistor runs at the typical corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an estimate from simulated sensitivities and device noise, never a measured random jitter.

The Tcl procedures `noise::budget` (lib/noise.tcl) and `ripple::budget` (lib/ripple.tcl) run the decks, and both take the same arguments: a run folder, the corner's header and netlist, and the fit that the model bench makes (coarse, fine and tail codes, Kvco, the lock voltage, and the pump current and filter it measured). `noise::budget` also takes the path of the figure to draw and the name of the run. Each returns a dictionary of figures (jitter_ps and ripple_pp_ps, with their terms). The oscillator's runs and the pump's noise run are kept in memory, so the second budget in one bench reuses them. The decks are plain ngspice files under benches/, and the procedures only set their `.param` lines and point their includes at the corner's files, so you can open a deck in a run folder and run it by hand. Every run takes one of the machine's ngspice slots through lib/wave.tcl.

The model bench calls both budgets at tt after its own fit. To run them alone, use `make budgets`, which takes the header and netlist that `signoff sim signoff/benco.toml model --corner tt` last wrote in your tree (or HEADER and NETLIST), and either runs `osc::fit` or takes the model bench's fit from FIT:

    make budgets HEADER=... NETLIST=... FIT="coarse 6 kvco 91.34e6 v_lock 0.745 i_up 196.5e-6 i_dn 196.5e-6 r 13e3 c1 40.01e-12 c2 1.224e-12"

Its figures go to the terminal and its runs to build/budgets. It takes about 15 minutes, or 3 more for the band search and Kvco fit.

## Jitter

The phase noise at the output is the sum of four sources, each shaped by the loop:

| Source | What is simulated | Shaping |
|---|---|---|
| Detector and pump | `.noise` of the pump's output current with both switches on and the output held at the lock voltage, times the share of the period that the reset pulse lasts | Z(s) Kvco/s over 1 + G |
| Filter | `.noise` at vctrl of the filter alone, vctrl left open | Kvco/s over 1 + G |
| Regulator | `.noise` at vdd_osc of ldo A with the bias block, at the oscillator's mean load, times the oscillator's pushing by vdd_osc | 1/(1 + G) |
| Oscillator | device noise at the tank, the drains and the tail, through the impulse sensitivity of each node | 1/(1 + G) |

The loop gain is G = Icp Kvco Z(s) / (N s) with half a reference period of delay. It takes Kvco, Icp and R, C1 and C2 from the fit, so that the budgets see the model's loop. A fit without the pump and filter takes Icp from the pump's operating point and the filter as drawn (13 kOhm, 40 pF, 1.2 pF). The density is integrated from 10 kHz to 100 MHz and divided by 2 pi times 4.0 GHz.

The oscillator's impulse sensitivity comes from one transient. It starts the tank near its full amplitude and then kicks the tank (differentially), the positive drain and the tail, eight times each at different phases. Each node's kicks alternate in sign, and the phase step at each kick is fitted as a Fourier series that follows the charge, beside an offset that does not (see the failure note "Phase offset at every kick"). The tank and the tail see stationary noise, taken as the short-circuit noise current of the network at that node from `.noise`. For the tank the pair is held off by grounding its gate bias, with the tail at the lock code (see "Tank noise deck finds no operating point at tail code 0"). The pair's noise follows the cycle, so a copy of one half of the pair is biased at 16 points of the cycle, read from the same transient, and the density at 1 GHz is taken as its white part. The flicker part reaches the phase only through the mean of the drain's sensitivity.

The oscillator's pushing comes from five more runs without kicks, which go in parallel: one as in lock, and one each with vdd_osc 20 mV higher, the drain loads' pin supply (vdd_div) 100 mV higher, vdd_clk 50 mV higher and vgate 10 mV higher. Each offset is held from the operating point on, and the frequencies are compared over 12 to 24 ns. The bank bias and the varactor wells follow vdd_osc with time constants of 3 to 5 ns, so a step read within a few nanoseconds gives the wrong figure (see "Pushing read across a supply step too soon"). The kick run still steps the three supplies at its end, and the budgets print those figures beside the held ones.

The oscillator deck (benches/oscillator.inc) carries every load that the top level puts on the drains: outbuf with 250 fF on each output, div2_drain on drv_p into the second div2, an identical div2_drain on drv_n whose output carries a copy of the second divider's clock load, and peakdet with its output into a kit buffer. vdd_div feeds both first dividers and the detector's output stage, which are the loads that sit on the pin itself. The tail's replica amplifier stays on the unstepped pin, and its path from the pin to vgate is taken from the AC run.

The script lib/noise_budget.py does the arithmetic with numpy and scipy, and draws the phase noise by source. It runs in its own Python environment under build/venv, which `make venv` installs.

## Ripple

The ripple budget is 30 mV of 1 MHz on the vdd pin, peak to peak at the buffer output. Each path is taken from the pin:

| Path | Sensitivity | From the pin |
|---|---|---|
| Oscillator pushing | frequency change per volt on vdd_osc, vdd_div, vdd_clk and vgate, with the dividers, dummy, detector and buffer on the drains | ldo A with the bias block for vdd_osc, the pin itself for vdd_div, ldo B for vdd_clk, the bias block and the tail's replica for vgate, as complex transfers at 1 MHz from an AC run |
| First divider delay | delay of div2_drain from the drain to its output per volt of its supply, with its dummy on the other drain | the pin |
| Second divider delay | its own delay per volt of vdd_clk | ldo B |
| Buffer delay | delay from the drain to clk_p per volt of vdd_clk | ldo B |

The AC run (benches/ripple_ldo.sp) holds both regulators at their mean loads and the tail at the fit's code, with the pair's sources held at 0.2 V and the gate resistors stood in for by 1.3 pF. The same deck gives the regulators' rejection from 1 kHz to 1 GHz at every corner (see "Regulator rejection").

The pushing phasors are added, turned into phase at 1 MHz and high-passed by |1/(1 + G)|. The divider delays sit inside the loop and reach the output through |G/(1 + G)|, and the buffer's delay reaches it directly. The four terms are then added in magnitude, which assumes the worst alignment of their phases.

## Results

All figures come from the schematic at tt, through `make budgets` with the code of commit cc0ba05 (run on a copy of the tree) and the header and netlist of the model bench's sign-off run (`signoff sim signoff/benco.toml model --corner tt`, commit cd090d2) and that run's fit: coarse 6, fine 4, tail code 40, Kvco 91.34 MHz/V, vctrl 0.745 V at lock, Icp 196.5 uA, R 13 kOhm, C1 40.01 pF and C2 1.224 pF. The run took 832 s. The oscillator ran at 4.010 GHz with a tank amplitude of 1.96 V and a tail current of 11.3 mA, the reset pulse lasted 305 ps, and the loop's unity-gain frequency was 1.157 MHz with 67.1 degrees of phase margin.

| Jitter source | fs rms | Share of the variance (%) |
|---|---|---|
| Oscillator | 850 | 70.8 |
| Detector and pump | 443 | 19.2 |
| Gate bias | 312 | 9.5 |
| Filter | 63 | 0.4 |
| Regulator | 34 | 0.1 |
| Total (estimate) | 1011 | |

Of the oscillator's 850 fs, the pair gives 849, the tank 45 and the tail 20. The gate bias term is the noise at vgate from the bias block and the replica amplifier (63 nV/sqrt(Hz) at 1 MHz), through the oscillator's pushing by vgate of -78.6 MHz/V. The specification's limit is 1.5 ps and its stretch 1.2 ps. The pair's share has grown from 280 fs in the previous record (commit 634d71a), with the replica gate bias and the detector and dividers on the drains, and the loop is slower than then (1.157 against 1.41 MHz), so it filters less of the oscillator. The pump's operating point gives 237.8 uA against the model's 196.5 uA, and with it the budget would have read 1.38 MHz and a lower jitter.

![Closed-loop phase noise by source](noise_phase_noise.png)

The figure is drawn by lib/noise_budget.py from the run above, an estimate on the schematic.

The model bench at tt in this tree (commit 83c7110, `signoff sim signoff/benco.toml model --corner tt`) got through its fit, the kick run, the noise sources and the tank deck, and then ran out of its 30 minutes while its pushing runs waited for ngspice slots. Its fit took 16 minutes and the budgets need about 14 more on a quiet machine. Its kick run, from the same header, netlist and deck parameters, found 4.0098 GHz and a tank amplitude of 1.99 V against 4.0103 GHz and 1.96 V here, so the kick run repeats to about 1% in amplitude between the sign-off environment and a hand run.

| Ripple path | Sensitivity | Transfer at 1 MHz | ps peak to peak |
|---|---|---|---|
| Oscillator pushing | -28.2 MHz/V on vdd_osc, -0.65 MHz/V on vdd_div, -1.01 MHz/V on vdd_clk, -78.6 MHz/V on vgate | ldo A -50.4 dB, ldo B -41.2 dB, vgate -36.2 dB, 1.46 MHz/V from the pin in all, loop high-pass 0.84 | 2.93 |
| First divider delay | -224 ps/V | the pin, loop low-pass 0.98 | 13.23 |
| Second divider delay | -111 ps/V | ldo B, loop low-pass | 0.06 |
| Buffer delay | -193 ps/V | ldo B | 0.10 |
| Total | | | 16.3 |

The steps at the end of the kick run read +31.4, -4.75 and -4.0 MHz/V for vdd_osc, vdd_div and vdd_clk, against the held offsets' -28.2, -0.65 and -1.01 MHz/V. Before the change the oscillator term was 8.1 ps. Of the 1.46 MHz/V that reaches the oscillator from the pin, 1.22 MHz/V comes through vgate, so the replica amplifier's rejection sets most of the oscillator term.

The ripple row is not met (limit 8 ps). Nearly all of it is the first divider's delay, which follows the pin by 224 ps/V (see the failure note "First divider's delay follows vdd"). Without it the total would be 3.1 ps. The oscillator's pushing through ldo A is small, because ldo A rejects the pin by 50.4 dB at 1 MHz.

The transient of ldo B with outbuf under the 30 mV, 1 MHz sine on vdd (`make ripple-buffer`, after `make model`) checks the buffer term. It runs the bias block and ldo B with the buffer and a 2.5 mA load for the rest of the clock domain, drives the buffer with the drain stand-ins at the levels of the kick run, and fits a 1 MHz sine to the buffer's delay and to vdd_clk from 100 ns on.

| Transient | Buffer delay, ps peak to peak | vdd_clk ripple, mV peak to peak |
|---|---|---|
| ldo B and outbuf at tt, 1.02 us, commit 9d4c2a2 (484 s) | 0.30 | 1.41 |

The buffer's delay follows vdd_clk at the rate of the delay deck, but vdd_clk carries 3.3 times the ripple that the AC run predicts (0.43 mV), so the budget's figure for this path is low by about that factor. The AC run loads ldo B with a steady 7.3 mA and no switching buffer. Either way the buffer's share stays far below the limit, as the design review (case F6) asked to be shown.

## Planted fault

tests/faults/iref_resistor_length.patch draws the bias block's current-setting resistor ten times too long. On a copy of the tree at commit c63a648 with the patch applied, the noise bench at tt gave Icp of 21.1 uA, a unity-gain frequency of 0.24 MHz and an integrated jitter of 1.63 ps (oscillator 1459 fs, pump 684 fs), above the 1.5 ps limit. The first choice, the same resistor drawn from the extra-high sheet poly, only brought Icp to 28.3 uA and the jitter to 1.35 ps, so it was not kept.

## What is not included

- The noise of the reference buffer, the detector's own gates and the dividers. The plan gives this path 150 fs.
- Correlation between the terms of the ripple budget, which are added in magnitude.
