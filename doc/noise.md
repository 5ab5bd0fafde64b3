# Jitter and ripple budgets

Benco's integrated jitter and its jitter under supply ripple are budgets built from transistor runs at the typical corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an estimate from simulated sensitivities and device noise, never a measured random jitter.

The Tcl procedures `noise::budget` (lib/noise.tcl) and `ripple::budget` (lib/ripple.tcl) run the decks, and both take the same arguments: a run folder, the corner's header and netlist, and the fit that the model bench makes (coarse, fine and tail codes, Kvco, the lock voltage, and the pump current and filter it measured). `noise::budget` also takes the path of the figure to draw and the name of the run. Each returns a dictionary of figures (jitter_ps and ripple_pp_ps, with their terms). The oscillator's runs and the pump's noise run are kept in memory, so the second budget in one bench reuses them. The decks are plain ngspice files under benches/, and the procedures only set their `.param` lines and point their includes at the corner's files, so you can open a deck in a run folder and run it by hand. Every run takes one of the machine's ngspice slots through lib/wave.tcl.

`ripple::start`, which the model bench calls before both budgets, starts every run that needs no other run's result at once, each in its own folder and slot: the kicked oscillator run and its reference, the tank deck, the detector's transient, the edge noise deck, the six other oscillator runs with held offsets and the regulators' AC run. The noise sources deck and the three delay runs need the reference run's bias points and drain levels, so they start as soon as it ends. The kicked run and its reference are 16.3 ns of the same deck (benches/noise_osc.sp), and the six runs with offsets stop at 14 ns, where their frequency window ends. The budgets take the tail code that the model bench's lock from reset ends at (34 at tt), not the default code 40. The model bench starts them beside its lock run on the code that its model's calibration gives, and the edge noise deck and the detector's transient during its own fit (model page, Running by hand).

The oscillator runs keep reltol 1e-4 and a 2 ps maximum step, which holds their time step (see "Looser truncation error" in the loop bench's time note for what larger steps do to a 4 GHz tank). ngspice's trtol option does not shorten them, because the maximum step and not the truncation error sets the step: with trtol=30 the old 37 ns kick run took 10.0 minutes against 10.3 without it, on a busy machine, and moved the drain's impulse sensitivity by 0.5%.

The model bench calls both budgets at tt after its own fit. To run them alone, use `make budgets`, which takes the header and netlist that `signoff sim signoff/benco.toml model --corner tt` last wrote in your tree (or HEADER and NETLIST), and either runs `osc::fit` or takes the model bench's fit from FIT:

    make budgets HEADER=... NETLIST=... FIT="coarse 6 fine 5 tail 34 kvco 92.15e6 v_lock 0.8857 i_up 197.0e-6 i_dn 197.0e-6 r 18.46e3 c1 40.01e-12 c2 1.224e-12"

Its figures go to the terminal and its runs to build/budgets. It takes about as long as the budget stage of the model bench, or 3 minutes more for the band search and Kvco fit. Give tail as the code that the model bench's lock ends at, because without it the default code 40 is taken.

## Jitter

The phase noise at the output is the sum of eight sources, each shaped by the loop:

| Source | What is simulated | Shaping |
|---|---|---|
| Detector and pump | `.noise` of the pump's output current with both switches on and the output held at the lock voltage, to 20 GHz, folded by the detector's reset pulse | Z(s) Kvco/s over 1 + G |
| Filter | `.noise` at vctrl of the filter alone, vctrl left open | Kvco/s over 1 + G |
| Regulator | `.noise` at vdd_osc of ldo A with the bias block, at the oscillator's mean load, times the oscillator's pushing by vdd_osc | 1/(1 + G) |
| Oscillator | device noise at the tank, between the tail and the drains, and at the tail, through the impulse sensitivity of each | 1/(1 + G) |
| Gate bias | `.noise` at vgate from the bias block and the tail's replica, times the oscillator's pushing by vgate | 1/(1 + G) |
| Reference buffer | `.noise` of the detector's two inverters on ref, each at its trip point, over the slope of its input edge | G/(1 + G), times N |
| Detector's gates | the same for the detector's two inverters on fb, each flop's set, q and qb gates and the pump drive's two stages | G/(1 + G), times N |
| Divider | the same for the first divider's three-stage input amplifier on the drain's sine | G/(1 + G), times N |

The loop gain is G = Icp Kvco Z(s) / (N s) with half a reference period of delay. It takes Kvco, Icp and R, C1 and C2 from the fit, so that the budgets see the model's loop. A fit without the pump and filter takes Icp from the pump's operating point and the filter as drawn (18.46 kOhm, 40 pF, 1.2 pF). The density is integrated from 10 kHz to 100 MHz and divided by 2 pi times 4.0 GHz.

### Pump

The pump's noise reaches the filter only while the reset pulse holds both switches on, a share d of the reference period (0.038 at tt). Such a gate passes the noise near each harmonic k of the reference down to low offsets with the weight d^2 sinc^2(k d), so noise far wider than the reference keeps d of its density, and noise narrower than the reference, such as the mirror's and bias block's flicker, keeps about d squared. The budget folds the measured spectrum with these weights out to 20 GHz, and the harmonics past that take its last density, so that white noise keeps d exactly (see the failure note "Pump noise folded with the duty cycle"). The reset pulse's width comes from the detector's transient at lock, as the mean on-time of the two flops.

### Oscillator

The oscillator's impulse sensitivity comes from one kicked run against a reference run. Both are the same deck, which starts the tank near its full amplitude, and the reference is the pushing run without offsets, so the difference of their zero crossings holds the kicks' phase steps without the start's drift (see "Pair noise kicked from ground into the drain"). From 4 ns on, a kick comes every 0.3 ns in rounds of four, the tank differentially, the pair from the tail into the positive drain, the tail from ground, and the pair again, ten rounds in all, so the pair takes 20 kicks and the tank and the tail 10 each. Each kick is a Gaussian of 4 ps sigma, which sets no breakpoint in ngspice, and each node's kicks alternate in sign. The crossings within 0.1 ns after a kick are left out and the rest up to the next kick averaged, and the step of each kick is fitted as a Fourier series to the second harmonic that follows the charge, beside an offset that does not (see "Phase offset at every kick").

Another oscillator run holds 100 uA from the tail into the positive drain from the operating point on. Its frequency shift against the reference run gives the DC term of the pair's sensitivity, c0 = 2 pi df / I, which carries the pair's flicker noise, and the budget prints it beside the kicks' DC term (isf_pair_c0_held and isf_pair_c0).

The tank and the tail see stationary noise, taken as the short-circuit noise current of the network at that node from `.noise`. For the tank the pair is held off by grounding its gate bias, with the tail at the lock code (see "Tank noise deck finds no operating point at tail code 0"), and the same deck's AC run gives the tank's differential admittance near the carrier. The pair's noise follows the cycle, so a copy of one half of the pair, with its body on its source as the core's p-well is on the tail, is biased at 16 points of a cycle of the reference run, and the density at 1 GHz is taken as its white part. The flicker part reaches the phase only through the mean of the sensitivity weighted by each point's flicker amplitude.

### Hand estimates

The budget prints every term beside a hand estimate, a first-order formula from a few device and circuit quantities of the same run, so that you can tell a wrong spectrum or transfer from a real noise source. The quantities that the other runs do not give are operating-point figures, which the sources deck writes to hand_op.txt (ldo A's error amplifier, the tail replica's amplifier and replica, and the tail's resistance) and the edge deck to edge_gm.txt (the transconductance of each stage's switching devices at its trip point). The channel noise factor gamma is the long-channel 2/3 throughout.

The tank's parallel resistance R and loaded Q come from its admittance at the running frequency, Q = f0 (dB/df) / (2 G), and Leeson's formula gives L(f) = (4 F k T R / V0^2) (f0 / (2 Q f))^2 with the tank's amplitude V0, with F = 1 for the tank. For the pair, F is 4 gamma I R / (pi V0) for a cross-coupled pair with tail current I, times kB / kC^2, because the gate sees the tank's swing over kB, which lengthens the time both halves conduct by kB, and the drain's noise reaches the tank through the drain transformer, divided by kC^2 in power (the fully decoupled tank paper, Section III-A). kB and kC are read as the tank's swing over the gate's and the drain's in the reference run.

The tail's resistor legs carry 4 k T / R_tail, with R_tail the held tail voltage over its current in the sources deck. The pair passes the tail's current to the tank as i sw(t) / 2, where sw switches between -1 and 1 with a fundamental of 4 / pi, so noise near 2 f0 lands beside the carrier with 1 / pi^2 of its density. It reaches the tank through the drain transformer as the pair's own noise does, which gives F = R / (pi^2 R_tail kC^2) in Leeson's formula.

The regulator's figure is the input noise of ldo A's error amplifier, 2 (4 k T gamma / gm1) (1 + gm3 / gm1) for its input pair on a mirror, times the closed-loop gain vdd_osc / vref squared. It is taken as white and turned into phase by the pushing, Kpush^2 / f^2. The gate bias takes the input noise of the tail replica's amplifier in the same way, times (1 + 1 / (gm_rep R_rep))^2 because the replica's gate-source voltage follows the current that its source voltage sets. The gate filter's resistor adds its 4 k T R, and the filter's pole (100 kOhm and 2 pF, 800 kHz) cuts both.

Each gate on an edge's path adds 4 k T gamma / (gm_n + gm_p) at its trip point, over the stage's noise bandwidth, which is the integral of its gain squared over the gain at the signal (pi/2 times the output pole for a single pole). Divided by the input's slope squared, this is the variance sigma^2 of the edge's crossing, and sampled once a reference period it is white at 2 sigma^2 / f_ref. The divider takes the gm of its first amplifier stage, and its bandwidth is referred to the gain at 4.0 GHz, as in the budget. The pump's hand estimate is 2 pi N / Icp times the folded current noise, and the filter's is the resistor's 4 k T R on vctrl, Kvco^2 / f^2 in phase.

Each hand figure in fs takes the loop as a brick wall at its unity-gain frequency, a high-pass for the oscillator, the filter, the regulator and the gate bias, and a low-pass for the pump and the edges. The spot figures are open-loop phase noise at 1 MHz for the oscillator and the supplies, and closed-loop at 100 kHz for the pump and the edges.

### Edges and pushing

The edge noise deck (benches/noise_edges.sp) takes each gate that an edge passes through on its way to the pump, with the sizes that pfd.spice gives it, and holds its switching input at its own trip point by a noiseless 1 GOhm from its output. The noise source reaches the input through 1 F, so that above 1 kHz the gate is open loop at the bias point it crosses on the edge, and copies of the gates that load it in the detector hang on its output. The first divider's input amplifier biases itself, so it is run whole from a drain stand-in. The slope of every gate's input edge comes from the detector's transient at lock, read where it crosses that gate's trip point, and the drain's slope is 2 pi f a from the reference run's drain swing.

Each gate's output noise is referred to its input through its low-frequency gain (the divider's through its gain at 4 GHz, because its input is coupled through a capacitor whose pole lies near 40 MHz) and divided by the slope squared. The edge samples that noise once a reference period. Below half the reference frequency it moves the crossing directly, and what lies above, band-limited by the gate's own response, folds into a white floor of twice its variance over the reference frequency. The timing noise reaches the output as the reference's does, through G/(1 + G) and times (2 pi 4.0 GHz) squared. The detector's reset path is left out, because it ends both pulses together and moves no net charge, and so are the second divider, div8 and the first divider's latches, whose inputs are full-swing edges of 20 to 50 ps. The reference's own source lies outside Benco.

The oscillator's pushing comes from the reference run and five more runs without kicks, with vdd_osc 20 mV higher, the drain loads' pin supply (vdd_div) 100 mV higher, vdd_clk 50 mV higher, and vgate 10 mV higher and 10 mV lower. Each offset is held from the operating point on, and the frequencies are compared over 8 to 14 ns. The lock's tail code lies just under the detector's trip, where the frequency folds over against vgate, so the pushing by vgate is the difference of its two runs over 20 mV, and the one-sided chord from the upper run is printed beside it as push_gate_chord_hz_per_v (see "Gate bias pushing within the spread between runs"). The bank bias and the varactor wells follow vdd_osc with time constants of 3 to 5 ns, so a step read within a few nanoseconds gives the wrong figure (see "Pushing read across a supply step too soon"). The kicked run carries no supply steps. The pushing by vdd_clk and vdd_div shifts the frequency by 4 to 70 kHz, about as much as the runs' own spread from one window to the next, so those two figures are known to about 50% only. The two vgate runs lie 281 kHz apart at tt.

The oscillator deck (benches/noise_osc.sp, with benches/oscillator.inc) carries every load that the top level puts on the drains: outbuf with 250 fF on each output, div2_drain on drv_p into the second div2, an identical div2_drain on drv_n whose output carries a copy of the second divider's clock load, and peakdet with its output into a kit buffer. vdd_div feeds the detector's output stage, the one drain load that sits on the pin itself. Both first dividers sit on ldo C (vdd_first in the deck), whose rejection keeps their load's slope against the pin small. The tail's replica amplifier stays on the unstepped pin, and its path from the pin to vgate is taken from the AC run.

The script lib/noise_budget.py does the arithmetic with numpy and scipy, and draws the phase noise by source. It runs in its own Python environment under build/venv, which `make venv` installs.

## Ripple

The ripple budget is 30 mV of 1 MHz on the vdd pin, peak to peak at the buffer output. Each path is taken from the pin:

| Path | Sensitivity | From the pin |
|---|---|---|
| Oscillator pushing | frequency change per volt on vdd_osc, vdd_div, vdd_clk and vgate, with the dividers, dummy, detector and buffer on the drains | ldo A with the bias block for vdd_osc, the pin itself for vdd_div, ldo B for vdd_clk, the bias block and the tail's replica for vgate, as complex transfers at 1 MHz from an AC run |
| First divider delay | delay of div2_drain from the drain to its output per volt of its supply, with its dummy on the other drain | ldo C |
| Second divider and div8 delay | their own delays per volt of vdd_clk, added, with the detector and the counter divider on fb | ldo B |
| Buffer delay | delay from the drain to clk_p per volt of vdd_clk | ldo B |

The delay deck (benches/ripple_delay.sp) runs three times side by side: as set, with the first divider's supply 50 mV higher, and with vdd_clk 50 mV higher. Each delay is the mean over 8 to 14 ns. The buffer and the first divider take longer than a drain period, so their output edges are paired with the drive edge at least 150 and 185 ps before them, as in the model bench, and the slopes are taken within half of each input's period. The first dividers' load on the drains follows ldo C by 0.012 fF per volt of vdd (divider speed record, Load on the drain), which moves the frequency by about 7 Hz/V from the pin, so it is left out.

The AC run (benches/ripple_ldo.sp) holds the three regulators at their mean loads and the tail at the fit's code, with the pair's sources held at 0.2 V and the gate resistors stood in for by 1.3 pF. The same deck gives the regulators' rejection from 1 kHz to 1 GHz at every corner (see "Regulator rejection").

The pushing phasors are added, turned into phase at 1 MHz and high-passed by |1/(1 + G)|. The divider delays sit inside the loop and reach the output through |G/(1 + G)|, and the buffer's delay reaches it directly. The four terms are then added in magnitude, which assumes the worst alignment of their phases.

## Results

All figures come from the schematic at tt, from the model bench (`signoff sim signoff/benco.toml model --corner tt --schematic`) at commit da2986a, with three ngspice slots of its own, and with the fit of that run: coarse 6, fine 5, tail code 34 (where the lock from reset ends), Kvco 92.15 MHz/V read 50 mV either side of the lock voltage of 0.886 V, Icp 197 uA, R 18.46 kOhm, C1 40.01 pF and C2 1.224 pF. The oscillator ran at 4.008 GHz with a tank amplitude of 1.686 V and a tail current of 9.33 mA, the reset pulse lasted 305 ps, and the loop's unity-gain frequency was 1.594 MHz with 67.6 degrees of phase margin. The bench took 10.5 minutes and 23.9 core-minutes of ngspice, 3.4 minutes for its fit and loop figures and 7.1 for the budgets.

| Jitter source | fs rms | Share of the variance (%) | Hand estimate |
|---|---|---|---|
| Detector and pump | 179.1 | 77.5 | 133.9 fs; -112.9 dBc/Hz at 100 kHz against the budget's -112.7 |
| Filter | 63.6 | 9.8 | 50.2 fs (4 k T R (Kvco / f)^2 above the crossover) |
| Regulator | 47.2 | 5.4 | 19.2 fs (14.1 nV/sqrt(Hz) on vdd_osc); -127.2 dBc/Hz at 1 MHz open loop against the budget's -123.3 |
| Oscillator, pair | 37.0 | | 24.0 fs (Leeson, F = 2.42); -125.3 dBc/Hz at 1 MHz open loop against the budget's -124.6 |
| Oscillator, tank | 20.2 | | 15.4 fs (Leeson, F = 1); -129.1 dBc/Hz at 1 MHz open loop against the budget's -130.0 |
| Oscillator, tail | 11.5 | | 12.2 fs (Leeson, F = 0.63); -131.2 dBc/Hz at 1 MHz open loop against the budget's -134.8 |
| Oscillator, all | 43.7 | 4.6 | 31.1 fs (the three above, added in power) |
| Detector's gates | 27.2 | 1.8 | 4.0 fs (thermal noise only); -144.9 dBc/Hz at 100 kHz against the budget's -124.8 |
| Divider | 15.8 | 0.6 | 5.3 fs; -142.4 dBc/Hz at 100 kHz against the budget's -135.7 |
| Gate bias | 10.5 | 0.3 | 2.2 fs; -139.0 dBc/Hz at 1 MHz open loop against the budget's -136.2 |
| Reference buffer | 8.5 | 0.2 | 1.2 fs (thermal noise only); -155.2 dBc/Hz at 100 kHz against the budget's -134.8 |
| Total (estimate) | 203.5 | | 147.8 fs (all hand figures added in power) |

The budget's figures are those of the model bench. The hand figures come from the budget script at commit c6f465a, run on that bench's files, with the sources deck and the edge deck of that commit run alone on the bench's header, netlist and parameters to write the operating-point figures that the hand estimates need (hand_op.txt and edge_gm.txt). The two decks were not run through the whole bench. Every file they share with the bench's run matches it exactly, so the budget's own figures did not move.

The tank's admittance gives R = 409 Ohm and Q = 8.8 with the pair off, and the reference run gives kB = 2.71 and kC = 1.47. The hand estimates for the tank and pair leave out flicker noise and take the loop as a brick wall, which is why their fs figures fall below the budget's while the spot figures agree within 1 dB. Of the pair's 37.0 fs, 35.8 fs is white noise and 9.4 fs flicker. The kicks give the pair's DC term as 2.04e10 rad/C, about a tenth of its fundamental of 2.0e11 rad/C, and the held current gives 8.05e9 rad/C. The sign agrees and the size does not, so the pair's flicker part is known to about a factor of two: with the held current's DC term the pair would give 49.3 fs and the total 0.207 ps. The tank's DC term reads 2.7% of its fundamental, where the oscillator's symmetry gives zero.

The tank, the pair, the tail, the pump and the filter agree with the budget within a factor of 1.6, and the regulator within 2.5. The tail's resistance reads 30.7 Ohm, which gives F = 0.63. The regulator's hand density of 14.1 nV/sqrt(Hz) (gm1 0.394 mS, gm3 0.226 mS, gain 1.508) lies below the 22 nV/sqrt(Hz) that `.noise` gives on vdd_osc from 0.3 to 30 MHz, because the feedback divider, the pass device and the amplifier's flicker noise are left out. Half of the budget's regulator variance also lies below the crossover, where the brick wall passes none.

Three hand figures fall further from the budget, each for a reason that the formula leaves out on purpose:

- The gate bias (2.2 against 10.5 fs). 97% of the budget's variance lies between 100 kHz and the crossover, where the gate filter passes the replica amplifier's flicker noise and the loop's high-pass 1/(1 + G) still passes part of it. The brick wall passes none of it. At 1 MHz the hand density lies within 2.8 dB of the budget's.
- The detector's gates and the reference buffer (4.0 against 27.2 fs and 1.2 against 8.5 fs). The gates' flicker noise moves the crossings directly below half the reference frequency, and at 1 MHz it is about seven times the folded white floor, which is why the budget's density at 100 kHz lies 20 dB above the thermal figure. The white floor itself is about 2.2 times the hand's 4 k T gamma / gm, which leaves out the short channel's excess noise. The closed loop G/(1 + G) also passes white noise over 1.95 times the crossover, where the brick wall takes it once.
- The divider (5.3 against 15.8 fs). Its input is coupled through a capacitor with a pole near 40 MHz, so flicker noise does not reach it. The first stage's load resistor, the later stages and the self-bias resistors make its folded noise 4.5 times the first stage's thermal noise, and the loop adds its factor of 1.95.

The specification's limit is 1.5 ps and its stretch 1.2 ps. Before the kicks moved to the tail and the pump's folding was corrected, the estimate was 0.777 ps at tt (CI run of 7e01d38, model bench at tt, schematic), with 649.6 fs from the pair, 34.7 fs from the tank and 415.2 fs from the pump (see the failure notes "Pair noise kicked from ground into the drain" and "Pump noise folded with the duty cycle").

![Closed-loop phase noise by source](noise_phase_noise.png)

The figure is drawn by lib/noise_budget.py in the model bench at tt of that run (phase_noise.png in the bench's folder, copied here), an estimate on the schematic.

| Ripple path | Sensitivity | Transfer at 1 MHz | ps peak to peak |
|---|---|---|---|
| Oscillator pushing | -43.48 MHz/V on vdd_osc, -0.054 MHz/V on vdd_div, -1.33 MHz/V on vdd_clk, -3.51 MHz/V on vgate | ldo A -53.4 dB, ldo B -43.2 dB, vgate -36.1 dB, 0.16 MHz/V from the pin in all, loop high-pass 0.63 | 0.245 |
| First divider delay | -299.9 ps/V on vdd_div | ldo C -41.1 dB, loop low-pass 1.04 | 0.165 |
| Second divider delay | -107.9 ps/V | ldo B, loop low-pass | 0.047 |
| Buffer delay | -211.2 ps/V | ldo B | 0.088 |
| Total | | | 0.544 |

The ripple row is met (limit 8 ps). It stood at 15.3 ps while the first divider ran from the vdd pin, with 13.5 ps of it from that divider's delay (see the failure note "First divider's delay follows vdd"). The first divider and its dummy now run from ldo C, so its slope of -299.9 ps/V reaches the pin only through ldo C's 41.1 dB.

### Figures that moved with the two-sided vgate runs and div8

`signoff sim signoff/benco.toml model --corner tt` on dcffd10 with the budgets as described here, against the same command before them (its figures equal those of the clean-clone CI run of 9470d42), extracted core, estimates. The shares of the variance and the spot densities follow the terms, and every other figure of the two budgets kept its printed digits.

| Figure | Before | After |
|---|---|---|
| push_gate_hz_per_v (MHz/V) | -4.202, one-sided over 8 to 16 ns | +14.06, two-sided over 8 to 14 ns |
| push_gate_chord_hz_per_v (MHz/V) | | -5.529, one-sided over 8 to 14 ns |
| push_osc_hz_per_v (MHz/V) | -33.48 | -33.13 |
| push_clk_mhz_per_v, push_div_mhz_per_v | -1.459, 0.04877 | -1.309, 0.04058 |
| gate_bias_fs (hand estimate) | 12.87 (2.674) | 43.05 (8.945) |
| regulator_fs | 36.81 | 36.42 |
| isf_pair_c0_held (rad/C) | 1.054e10 | 1.049e10 |
| jitter_ps | 0.1995 | 0.2036 |
| second_delay_ps_per_v | -107.9 | -139.8, with div8 on its output |
| div8_delay_ps_per_v | | -440.1 |
| div_delay_ps_per_v | -300.0 | -306.3 |
| buffer_delay_ps | 11.58, a drain period short | 261.6 |
| ripple_osc_pp_ps | 0.0891 | 0.369 |
| ripple_feedback_pp_ps | 0.0463 | 0.249 |
| ripple_pp_ps | 0.3868 | 0.873 |

The gate bias term grows with the slope, and the pushing by vgate through its 36.1 dB becomes the largest part of the pushing from the pin (0.239 MHz/V in all). div8 on vdd_clk adds more to the feedback term than the second divider did alone. Both budgets stay far inside their limits.

### Time

The budgets used to take a 37 ns kick run with supply steps at its end, which the held offsets had replaced, and five 24 ns pushing runs, 157 ns of oscillator transient in all. They then took seven runs of 16.3 ns, 114 ns in all with the held-current run. They now take the kicked run and its reference at 16.3 ns and six runs with offsets at 14 ns, 117 ns in all, and start beside the model bench's lock run (note "Model bench time").

| Model bench at tt, schematic | Minutes | Core-minutes of ngspice |
|---|---|---|
| CI run of 7e01d38, 37 ns kick run and 24 ns pushing runs | 10.5 | 31.0 |
| 9d00b21, own three slots, 20.4 ns runs, kicks 0.4 ns apart | 12.1 | 27.4 |
| da2986a, own three slots, 16.3 ns runs, kicks 0.3 ns apart | 10.5 | 23.9 |
| CI run of c03873b, 16.3 ns runs, eight slots shared with the other benches | 20.9 | 24.0 |
| dcffd10, extracted core, eight slots shared with other sessions' benches | 18.1 | 31.0 |
| dcffd10 with the two-sided vgate runs at 14 ns and div8, shared as above | 16.2 | 41.3 |

The CI run shared the machine's eight cores with the other benches, so its minutes are not those of three slots. The step from 20.4 to 16.3 ns moved jitter_ps from 0.2055 to 0.2035 ps and ripple_pp_ps from 0.5555 to 0.5438 ps, the pushing by vdd_osc from -44.08 to -43.48 MHz/V, the pair's sensitivity's rms from 1.564e11 to 1.558e11 rad/C and the tank's from 4.54e11 to 4.64e11 rad/C. The small terms moved more: the pair from 45.2 to 37.0 fs, with its DC term from 1.67e10 to 2.04e10 rad/C, the tail from 10.4 to 11.5 fs and the gate bias from 15.5 to 10.5 fs, with the pushing by vgate from -5.19 to -3.51 MHz/V, all inside the spreads given above. In the CI run of c03873b the pushing by vgate read -0.012 MHz/V and the gate bias term 0.036 fs, so that one-sided figure was known only to lie within the spread between runs. Those runs read the chord of a fold, and the two-sided runs above replaced it. With kicks 0.3 ns apart the tank's second harmonic, zero by symmetry, rose from 1.1% to 5.6% of its fundamental.

The transient of ldo B with outbuf under the 30 mV, 1 MHz sine on vdd (`make ripple-buffer`, after `make model`) checks the buffer term. It runs the bias block and ldo B with the buffer and a 2.5 mA load for the rest of the clock domain, drives the buffer with the drain stand-ins at the levels of the kick run, and fits a 1 MHz sine to the buffer's delay and to vdd_clk from 100 ns on.

| Transient | Buffer delay, ps peak to peak | vdd_clk ripple, mV peak to peak |
|---|---|---|
| ldo B and outbuf at tt, 1.02 us, commit 9d4c2a2 (484 s) | 0.30 | 1.41 |

The buffer's delay follows vdd_clk at the rate of the delay deck, but vdd_clk carries 3.3 times the ripple that the AC run predicts (0.43 mV), so the budget's figure for this path is low by about that factor. The AC run loads ldo B with a steady 7.3 mA and no switching buffer. Either way the buffer's share stays far below the limit, as the design review (case F6) asked to be shown.

## Planted fault

tests/faults/iref_resistor_length.patch draws the bias block's current-setting resistor ten times too long. The sign-off aims it at the pump current rows of signoff/benco.toml (150 to 250 uA about the architecture's 200 uA), which the pump bench judges in about 1.5 minutes a corner; with the patch on a copy of the tree at a4f2345, the pump bench at tt printed an UP current of 21.1 uA (`signoff sim signoff/benco.toml pump --corner tt --samples 0`, schematic). Before the budget's corrections the same fault gave an integrated jitter of 3.89 ps at tt (model bench on a copy of 801c4e9), mostly the pair's flicker noise through the loop's collapsed bandwidth.

On a copy of the tree at da2986a with the patch applied, the model bench at tt (`signoff sim signoff/benco.toml model --corner tt --schematic`, 10.3 minutes, 23.4 core-minutes) gave Icp of 21.1 uA, a unity-gain frequency of 0.235 MHz with 45.3 degrees of phase margin, an integrated jitter of 0.419 ps (pump 254 fs, regulator 226 fs, filter 191 fs, oscillator 125 fs, of which the pair 107 fs) and a ripple jitter of 0.350 ps. With the corrected budget this fault therefore moves no row that holds at tt alone. At tt it fails the bandwidth and phase margin rows, which hold at every corner.

tests/faults/ldo_bias_resistor_length.patch is a fault that a row holding at tt alone catches with the corrected budget. It draws the bias resistor of the regulators' error amplifier ten times too long, so the amplifier's tail falls from about 50 uA to a tenth. On a copy of the tree at da2986a with the patch applied, the model bench at tt (same command, 10.1 minutes, 23.1 core-minutes) gave a ripple jitter of 15.6 ps against the 8 ps limit, with ldo A, B and C rejecting 18.6, 12.2 and 16.3 dB at 1 MHz in place of 53.4, 43.2 and 41.1 dB (oscillator pushing 7.99 ps, first divider 2.88 ps, buffer 3.09 ps, second divider 1.65 ps). Its jitter estimate was 0.219 ps, and every other row of the bench was met. The regulators also sag under load, vdd_osc to about 1.07 V in the detector runs against 1.19 V without the patch. The sign-off aims it at the ripple_jitter row, so that a planted circuit fault is still caught by a row that holds at tt alone.

## What is not included

- The detector's reset path, the second divider, div8 and the first divider's latches in the jitter budget (see Jitter).
- The first dividers' load on ldo C in the ripple budget, about 7 Hz/V from the pin (see Ripple).
- Correlation between the terms of the ripple budget, which are added in magnitude.
- The pair's flicker noise beyond what its sensitivity's DC term and the copies' bias points give, which the two readings of that term bound to about a factor of two.
