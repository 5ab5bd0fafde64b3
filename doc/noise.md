# Jitter and ripple budgets

Benco's integrated jitter and its jitter under supply ripple are budgets built from transistor runs at the typical corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an estimate from simulated sensitivities and device noise, never a measured random jitter.

The Tcl procedures `noise::budget` (lib/noise.tcl) and `ripple::budget` (lib/ripple.tcl) run the decks, and both take the same arguments: a run folder, the corner's header and netlist, and the dictionary that `osc::fit` returns. `noise::budget` also takes the path of the figure to draw and the name of the run. Each returns a dictionary of figures (jitter_ps and ripple_pp_ps, with their terms). The oscillator's kick run and the pump's noise run are kept in memory, so the second budget in one bench reuses them. The decks are plain ngspice files under benches/, and the procedures only set their `.param` lines and point their includes at the corner's files, so you can open a deck in a run folder and run it by hand. Run `make noise` to get both budgets at tt through the sign-off command. The bench takes about 10 minutes on one core, of which the band search and Kvco fit take 3.

## Jitter

The phase noise at the output is the sum of four sources, each shaped by the loop:

| Source | What is simulated | Shaping |
|---|---|---|
| Detector and pump | `.noise` of the pump's output current with both switches on and the output held at the lock voltage, times the share of the period that the reset pulse lasts | Z(s) Kvco/s over 1 + G |
| Filter | `.noise` at vctrl of the filter alone, vctrl left open | Kvco/s over 1 + G |
| Regulator | `.noise` at vdd_osc of ldo A with the bias block, at the oscillator's mean load, times the oscillator's pushing by vdd_osc | 1/(1 + G) |
| Oscillator | device noise at the tank, the drains and the tail, through the impulse sensitivity of each node | 1/(1 + G) |

The loop gain is G = Icp Kvco Z(s) / (N s) with half a reference period of delay. It takes Kvco from `osc::fit`, Icp from the pump's operating point, and R, C1 and C2 at 13 kOhm, 40 pF and 1.2 pF. The density is integrated from 10 kHz to 100 MHz and divided by 2 pi times 4.0 GHz.

The oscillator's impulse sensitivity comes from one transient. It starts the tank near its full amplitude and then kicks the tank (differentially), the positive drain and the tail, eight times each at different phases. Each node's kicks alternate in sign, and the phase step at each kick is fitted as a Fourier series that follows the charge, beside an offset that does not (see doc/failures/noise-kick-offset.md). The tank and the tail see stationary noise, taken as the short-circuit noise current of the network at that node from `.noise`. The pair's noise follows the cycle, so a copy of one half of the pair is biased at 16 points of the cycle, read from the same transient, and the density at 1 GHz is taken as its white part. The flicker part reaches the phase only through the mean of the drain's sensitivity. The same transient then steps vdd_osc, the pin supply of the drain loads (vdd_div) and vdd_clk, one after another, for the pushing.

The oscillator deck (benches/oscillator.inc) carries every load that the top level puts on the drains: outbuf with 250 fF on each output, div2_drain on drv_p into the second div2, an identical div2_drain on drv_n whose output carries a copy of the second divider's clock load, and peakdet with its output into a kit buffer. vdd_div feeds both first dividers and the detector's output stage, which are the drain loads that sit on the pin itself. The tail's replica amplifier stays on the unstepped pin, because its gate filter and the core's gate resistors take tens of nanoseconds to pass a step, and its path is taken from the AC run instead (see below).

The script lib/noise_budget.py does the arithmetic with numpy and scipy, and draws the phase noise by source. It runs in its own Python environment under build/venv, which `make venv` installs.

## Ripple

The ripple budget is 30 mV of 1 MHz on the vdd pin, peak to peak at the buffer output. Each path is taken from the pin:

| Path | Sensitivity | From the pin |
|---|---|---|
| Oscillator pushing | frequency step per volt on vdd_osc, on vdd_div and on vdd_clk, each with the dividers, dummy, detector and buffer on the drains | ldo A with the bias block for vdd_osc, the pin itself for vdd_div, ldo B for vdd_clk, as complex transfers at 1 MHz from an AC run |
| First divider delay | delay of div2_drain from the drain to its output per volt of its supply, with its dummy on the other drain | the pin |
| Second divider delay | its own delay per volt of vdd_clk | ldo B |
| Buffer delay | delay from the drain to clk_p per volt of vdd_clk | ldo B |

The AC run (benches/ripple_ldo.sp) also carries the tail at the fit's code, with the pair's sources held at 0.2 V and the gate resistors stood in for by 1.3 pF. It gives the transfer from the pin to vtail and on to vgate through the replica amplifier, which is reported as vtail_rejection_db and vgate_rejection_db.

The pushing phasors are added, turned into phase at 1 MHz and high-passed by |1/(1 + G)|. The divider delays sit inside the loop and reach the output through |G/(1 + G)|, and the buffer's delay reaches it directly. The four terms are then added in magnitude, which assumes the worst alignment of their phases.

## Results

From the noise bench at tt, schematic, commit 634d71a (`make noise`, 607 s), repeated at commit 100e649 (553 s) with the same figures to the third digit and a phase margin of 68.1 degrees. The oscillator ran at 4.009 GHz on coarse code 7 with a tank amplitude of 1.95 V, Kvco was 112.6 MHz/V, Icp 196.7 uA, the reset pulse 305 ps and the loop's unity-gain frequency 1.41 MHz.

| Jitter source | fs rms | Share of the variance (%) |
|---|---|---|
| Detector and pump | 409 | 66.7 |
| Oscillator | 280 | 31.2 |
| Filter | 70 | 2.0 |
| Regulator | 22 | 0.2 |
| Total (estimate) | 501 | |

Of the oscillator's 280 fs, the pair gives 279, the tank 23 and the tail 12. The specification's limit is 1.5 ps and its stretch 1.2 ps.

![Closed-loop phase noise by source](noise_phase_noise.png)

The figure is written by benches/noise.tcl through lib/noise_budget.py, and comes from the run above. It is an estimate from `.noise` and the impulse sensitivity, on the schematic.

| Ripple path | Sensitivity | Transfer at 1 MHz | ps peak to peak |
|---|---|---|---|
| Oscillator pushing | 20.0 MHz/V on vdd_osc, -5.28 MHz/V on the first divider's supply, -4.99 MHz/V on vdd_clk | ldo A -53.4 dB, ldo B -43.0 dB, 5.26 MHz/V from the pin, loop high-pass 0.72 | 9.04 |
| First divider delay | -99.9 ps/V | loop low-pass 1.04 | 6.26 |
| Second divider delay | -111 ps/V | ldo B, loop low-pass | 0.05 |
| Buffer delay | -179 ps/V | ldo B | 0.08 |
| Total | | | 15.4 |

Each pushing figure comes from a frequency step of 0.25 to 0.5 MHz, read over windows of 1.2 ns. Two kick runs with different kicks before the steps gave the same three figures within 12%. The ripple row is not met (limit 8 ps). Both large terms come from the first divider on vdd. Its clocked PMOS loads the drains by an amount that follows vdd, which pushes the oscillator by about 5 MHz/V (the first loop's design review, case L9, estimated 7 MHz/V with a dummy). Its delay also moves by 100 ps/V, three times what the plan's 2.0 ps for this path allowed. Coupling the divider to the drains through MIM with a quiet bias removes the load term, but the delay term alone uses 6.3 ps of the 8 ps, so the first divider must also move onto a regulated supply or be made far less sensitive to its own.

The transient of ldo B with outbuf under the 30 mV, 1 MHz sine on vdd (`make ripple-buffer`, after `make noise`) checks the buffer term. It runs the bias block and ldo B with the buffer and a 2.5 mA load for the rest of the clock domain, drives the buffer with the drain stand-ins at the levels of the kick run, and fits a 1 MHz sine to the buffer's delay and to vdd_clk from 100 ns on.

| Transient | Buffer delay, ps peak to peak | vdd_clk ripple, mV peak to peak |
|---|---|---|
| ldo B and outbuf at tt, 1.02 us, commit 9d4c2a2 (484 s) | 0.30 | 1.41 |

The buffer's delay follows vdd_clk at the 179 ps/V of the delay deck, but vdd_clk carries 3.3 times the ripple that the AC run predicts (0.43 mV), so the budget's 0.08 ps for this path is low by about that factor. The AC run loads ldo B with a steady 7.3 mA and no switching buffer. A fit of the same data from 300 ns, and one with a linear drift beside the sine, gave the same 0.30 ps, so ldo B's slow settling after the start does not explain the difference. Either way the buffer's share stays far below the limit, as the design review (case F6) asked to be shown.

## Planted fault

tests/faults/iref_resistor_length.patch draws the bias block's current-setting resistor ten times too long. On a copy of the tree at commit c63a648 with the patch applied, the noise bench at tt gave Icp of 21.1 uA, a unity-gain frequency of 0.24 MHz and an integrated jitter of 1.63 ps (oscillator 1459 fs, pump 684 fs), above the 1.5 ps limit. The first choice, the same resistor drawn from the extra-high sheet poly, only brought Icp to 28.3 uA and the jitter to 1.35 ps, so it was not kept.

## What is not included

- The noise of the reference buffer, the detector's own gates and the dividers. The plan gives this path 150 fs, which would raise the total to about 0.52 ps.
- The noise and ripple that reach the pair's gates through vgate. The bias block's vgate output is 65 dB below the pin at 1 MHz, but the oscillator's sensitivity to vgate is not measured, because the gate bias settles too slowly for a step in a short transient.
- The peak detector and the dummy first divider, which are not yet in the top level. The oscillator deck (benches/oscillator.inc) and the delay deck copy the drain loads of the top level and must follow it.
- Correlation between the terms of the ripple budget, which are added in magnitude.
