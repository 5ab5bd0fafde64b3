# Loop bench time

The loop bench took 59, 48 and 70 minutes at tt, ss and ff in the last sign-off run, against a target of
15 minutes a corner.

## One ngspice slot under the sign-off

The sign-off sets OMP_NUM_THREADS=1 for its benches, and `nproc` obeys that variable, so wave::slots gave
every bench under the sign-off a single slot. All of their ngspice runs then queued for slot 0, whatever
the machine's load. The three ten-cycle runs and the settling run, which the bench starts side by side,
ran one after the other. A bench waiting at the head of the queue for slot 0 also held up every hand run
behind it, although seven slots were free. In the first tt run of the fixed phase step, the oscillator
fit's operating point and first band took 4 minutes in the queue, and later runs stood still for minutes
with one ngspice process on the machine.

The slots now count every core (`nproc --all`), and a test sets OMP_NUM_THREADS=1 and checks the count.

A head of the queue that counts fewer slots than the others still holds them all up while it waits for a
busy slot, and runs from trees that still count one slot did so for minutes on the shared machine. A run
that has waited 5 s for the queue now also looks for a free slot itself, every 5 s, while the head keeps
looking every 0.2 s. The number of ngspice processes stays bounded by the slots, and a test checks that
a run which can take a second slot is not held up by a head that waits for the first.

## Time by stage at tt

Loop bench at tt, schematic, commit a0597c9, with the slots fixed and the machine shared with other runs:

| Stage | Minutes |
|---|---|
| Oscillator fit, 6 band and Kvco runs | 1.6 |
| Pump and filter fit, model step | under 0.1 |
| Pre-run to 89.5 ns at reltol 1e-4 | 20.5 |
| Three ten-cycle runs side by side at reltol 1e-4 | 17.7 |
| Settling run to 2.75 us, beside the pre-run | 8 |
| Whole bench | 39.8 |

The pre-run then moved to reltol 1e-3 with 5 ps steps, and its snapshots start at 58 ns instead of 80 ns
(see reltol of the ten-cycle runs, and Pre-run tank slower than the ten-cycle runs). At ss it took
7.4 minutes. In the pre-run at tt the tank amplitude settles within 40 ns of the kick and vdd_osc within
60 ns. vdd_clk sags to 1.39 V when the output buffer starts and recovers with a time constant of about
25 ns, so it still rises by 0.6 mV/ns at 60 ns at tt and by 1.2 mV/ns at ss. That drift is common to the
three ten-cycle runs, so it drops out of the correction ratio.

The ten-cycle runs stay at reltol 1e-4 and take 18 to 24 minutes side by side, so the bench took
28.9 minutes at ss and 33.7 at ff (commit acb3b8e, shared machine), against the target of 15. At 1e-3 they would
take under half as long, but two of them failed to converge at ss.

The settling run at reltol 1e-4 costs about 3 minutes a microsecond at tt. A larger maximum step does not
help (0.5 us took 111 s at 200 ps against 117 s at 100 ps), because the error control sets the step. It
runs beside the pre-run and the ten-cycle runs, and a corner that does not settle runs the full 11 us,
about 33 minutes, and then sets the bench's time.

## Looser truncation error

The three ten-cycle decks of the CI run of f5b16dc at tt were run again from the same snapshot with ngspice's
trtol raised from 7 to 30, reltol and the 5 ps maximum step unchanged (decks run by hand side by side, schematic).
The Newton iterations fell from about 2.6 per picosecond to 1.4, and each run took 9.3 minutes on a shared
machine against 23 in the CI run. The steps grew from 3.2 ps to 4.6 ps on average, and the figures moved
with them.

| Figure | trtol 7 (CI run) | trtol 30 |
|---|---|---|
| correction_ratio, reference early | 0.978 | 1.170 |
| correction_ratio, reference late | 0.933 | 1.129 |
| Last error of the early run (ps) | 95.9 | 118.2 |
| Current from the vdd pin (mA) | 1.94 | 2.03 |

Trapezoidal steps of 4.6 ps run a 4 GHz tank about 0.1% slow, which is 9 ps a reference period, so the
ten-cycle decks keep the default trtol. Their cost stays near 12 core-minutes each, or about 110 of the
loop bench's core-minutes over the three corners.

## The SAR in the loop bench

The ten-cycle runs now start at the code that the amplitude SAR reaches with the transistor detector, and the
loop bench runs that SAR itself, because benches share no results. In the CI run of adbd5e9 its three rounds
of three 20 ns oscillator runs took 12 minutes at tt with every slot busy, and the bench took 40.8, 49.8 and
36.2 minutes at tt, ss and ff (73.6, 74.4 and 69.9 core-minutes of ngspice), against 15 minutes a corner.

The SAR's 12 minutes are the slot queue, not the runs. Its round of three 20 ns runs at tt (codes 33, 34 and 35,
coarse 6, vctrl 0.766 V, 8 ps steps, header and netlist of the CI run of adbd5e9, run by hand with
osc::trial_runs on an idle machine) took 43 s and 1.0 core-minute with the operating point. Ending the runs at
12 ns saves a third of that, but raises the drift over the last 2 ns from under 0.08% to 0.29% and the
amplitude by 1.5%, so the runs keep 20 ns. With the benches side by side the whole run is set by its
core-minutes, about 380 in the CI run of adbd5e9 with the faults, and the loop bench's three corners hold 218 of them.

## Time by stage at ss

The table below gives the loop bench at ss (schematic, `signoff sim` with three ngspice slots on a machine that
other benches kept fully loaded) before and after KLU and the queue order described below. Core-minutes of a
stage come from the CPU time of its ngspice processes, sampled every 5 s, and the whole bench's from its own
last line. The run at d3027f4 reproduced the CI run of adbd5e9 figure for figure (correction ratios 0.7826 and
0.7406, settle_us 2.128, agreement_pct 11.34), so its 105.7 core-minutes against the CI run's 74.4 come from
the machine's load, not from the decks.

| Stage | d3027f4, default solver | 4b06acf, KLU, first in the queue |
|---|---|---|
| Oscillator fit, 7 runs | under 1 | 0.8 |
| Amplitude SAR, 9 runs of 20 ns, default solver in both | about 14 | 13.7 |
| Settling run to 3.25 us | 9.7 | 9.7 |
| Pre-run to 81 ns | 12.1 | 10.5 |
| Ten-cycle runs, lock, before and after | 22.6, 22.4 and 24.8 | 21.1, 18.9 and 19.8 |
| Whole bench, core-minutes | 105.7 | 95.7 |
| Whole bench, minutes | 50.5 | 45.2 |

The SAR's three rounds took 11.8 and 10.6 minutes of the bench's time, the pre-run 12.2 and 11.1, and the
ten-cycle runs side by side 25.5 and 21.7. The sampling of the first run began after five of its nine SAR runs
had finished, so its SAR figure is the rest of the bench's total. The settling run has since gone back to the
deck of d3027f4, so its figures are those of the first column. KLU gave the whole ten-cycle runs 1.17 times, the
pre-run 1.15 times and the settling run nothing, far from the 1.7 times that 3.8 ns of a ten-cycle deck showed
at tt. The loop bench therefore still costs about 96 core-minutes at ss on a loaded machine,
against about 40 a corner.

## KLU in the transient decks

The ten-cycle runs and the pre-run take `.options klu`. The whole loop bench has run with KLU at ss only. At tt
and ff only the operating point and first 3 ns of the pre-run and the first 1 ns of the run in lock were run
with it (the decks of the run at ss on those corners' models, by hand), and both converged. Every other deck
keeps the default solver, for the reasons below.

- Settling run: KLU saved it nothing at ss (9.73 core-minutes against 9.72) and moved agreement_pct from 11.34
  to 11.39. The pump bench's decks hold the same blocks and stay on the default solver too.
- Kick run of the jitter budget: with KLU its transient stopped at 6.04 ns with too small a time step at
  xcore.varb_p, after the varactor's log(cosh()) went out of range (model bench at tt, schematic, 4ed332b).
- Pushing runs: the run as in lock finished in 2.7 core-minutes against 4.8, but between 12 and 24 ns it ran
  at 4.006159 GHz against 4.004865 GHz with the default solver (the same deck run by hand). That 1.3 MHz is
  large against the shifts that the pushing figures are read from.
- Oscillator decks with .nodeset lines (the oscillator fit, the loop bench's SAR, the osc bench, the pump
  bench's fit): KLU cannot place the nodesets of the varactors' internal nodes cg_int1, and the oscillator fit
  stopped with "out of memory" (loop bench at ss, 4ed332b). With those four nodesets left out, the operating
  point of the same deck diverged. The SAR trial at code 35 of the loop bench at ss ran in 42 s with KLU and
  without any nodesets, against about 2 minutes, but after 20 ns its tank read 1.458 V against 1.507 V and its
  edge margin +64 mV against -18 mV (the same deck run by hand), so the SAR could end on another code.
- Oscillator decks of the model bench, which carry no nodesets: with KLU the model bench at tt took
  40.9 core-minutes and 18.1 minutes (fdd7690, schematic) with pm_deg 67.18, bw_mhz 1.169 and lock_us 112.8 as
  before, but the lock voltage that the budgets take moved in its fifth digit. jitter_ps read 0.8358 against
  0.8322 in the CI run of adbd5e9, the gate bias term 64.6 fs against 60.8 and ripple_pp_ps 15.36 against
  15.33. No saving of those decks could be told from the machine's load, so they went back.
- Noise decks, because KLU breaks .noise.

| Figure at ss | d3027f4, default solver | 4b06acf, KLU |
|---|---|---|
| correction_ratio, reference before lock | 0.7826 | 0.7855 |
| correction_ratio, reference after lock | 0.7406 | 0.7454 |
| vctrl moved in the run in lock (mV) | -8.63 | -5.74 |
| count_errors | 0 | 0 |
| power_mw | 32.51 | 32.65 |
| settle_us | 2.128 | 2.128 |
| agreement_pct | 11.34 | 11.39 |
| calibrated_code | 35 | 35 |

The pre-run with KLU reached a tank amplitude of 1.483 V against 1.476 V, and the ten-cycle runs started from
the snapshot at 77.5 ns in place of 64.5 ns, on the other side of the reference shift. The run in lock then moved
by 2.9 mV less, while both correction ratios moved by under 0.7%, which is what the run in lock is there for.

## Queue order

A first attempt let the loop bench's runs take every free slot ahead of the other benches'. With three slots
shared by the loop bench at ss and the other benches run by hand, the model bench at tt passed its 45 minutes
and the pump bench at tt its 25 (4b06acf, schematic), the model bench in its budget runs and the pump bench in
its oscillator fit, while the loop bench held every slot. The sign-off starts at most one bench command a
core and times each from its own start, so a bench that waits for slots uses up its own limit. A fixed order
of benches therefore only chooses which one runs out of time.

The slots are now handed out by deadline. Each bench sets BENCO_NGSPICE_DEADLINE to its start plus the time
limit that signoff/benco.toml gives it (wave::set_deadline), and a waiting run leaves a ticket in the slot
folder named by that deadline. The run with the earliest deadline takes the next free slot, runs with equal
deadlines go in the order they came, and hand runs with no deadline go last. A short bench that started
early (the pump's samples, the osc bench) is then served before a long one that started later, and the loop
bench, whose limit is the longest, takes what the others leave until its own deadline comes nearest. The
number of ngspice processes stays bounded by the slots, and tests/wave.test checks the order, the bound, a
run with no deadline and a ticket left by a run that died.

## Three ten-cycle runs

The bench keeps the run in lock. At ss the pre-run's vdd_clk still rises by 20 mV over its last 21.5 ns, and in
the run in lock vctrl moves by -8.6 mV over ten cycles, from the pump's static error and that drift together
(loop bench at ss, d3027f4). Both are common to the three runs and cancel against the run in lock. Taken without
it, each run against its own start, the same waveforms give correction ratios of 0.988 and 0.628 in place of
0.783 and 0.741, and those of the run at 4b06acf 1.001 and 0.615 in place of 0.786 and 0.745. The difference of the run before and the run after lock also cancels the common part, but it
gives one ratio (0.763) for UP and DN together, so a pump whose DN half delivered nothing would still read
about 0.5 and pass. A drift term fitted to each run does not help either, because over ten cycles the predicted
change and the drift both grow steadily and cannot be told apart.

## KLU taken out of the ten-cycle decks

In the clean-clone .ci/run of 29ea226 the loop bench at ss stopped in its run in lock at the first step:
"1087.99 out of range for cosh" in the varactor xtop.xcore.xvar_pb, then "Timestep too small" at 1e-14 s on
xtop.xcore.xvar_pa.p2. The same deck run by hand from that run's folder went on past 8 ns, with KLU and without
it. It failed again, at the same step, only under the sign-off's ngspice start-up file (ngbehavior=hsa,
norefvalue, numdgt=10) and with KLU. Without KLU, under that file, it ran 150 s of transient with no error. KLU
gave these decks only 1.15 times, so the pre-run and the ten-cycle runs went back to the default solver, and
no deck of the project selects KLU now. A deck tried by hand must take the sign-off's start-up file
(SPICE_USERINIT_DIR set to the run's build/signoff/NAME/spice folder) to behave as it does in the sign-off.

## Time in the CI run of a479520

With the slots handed out by deadline and the default solver in every deck, the clean-clone .ci/run of a479520
gave the loop bench 22.8, 30.0 and 24.2 minutes at tt, ss and ff, and 44.5, 48.1 and 43.4 core-minutes. The
loop bench at ss started about 5 minutes into the sign-off and finished within its limit, against the CI run of
823987c, where it passed its 60-minute limit. Its stages at ss ran one after the other: oscillator fit to
8.3 minutes, amplitude SAR to 12.4, pre-run to 17.7, and the three ten-cycle runs side by side to 30.0. The
fit now also reads the fine bank's ends and Kvco at the lock point, and takes about 7 minutes of wall time
against 1.6 before. The core-minutes are still above the 40 a corner asked, and the ss bench sits at half of
its limit, not under it.

## Fit points side by side

osc::fit runs the points of each round side by side, each in its own folder and ngspice slot. The coarse search
asks for codes 4, 8 and 12 and then for the three codes inside the interval left, which reaches the last band
above the target that the controller's binary search reaches, provided the band frequency falls with the code.
A round in which it does not stops the fit. The fine bank's ends form one round and each pair of the Kvco fit
another, so at ss the fit takes five rounds and twelve runs, where it took ten runs one after the other. Codes
12 and 1 are the two runs that the binary search did not need.

The loop bench at ss was run with commit 52a213c through `signoff sim`, with four ngspice slots of its own on a
machine that other work kept at a load of about three (schematic). It gave coarse 3, fine 3, 60.84 MHz/V at
0.9703 V, calibrated code 34, correction ratios 0.8894 and 0.8725, settle_us 2.248, agreement_pct 8.52 and
33.66 mW, and every other figure it prints, as in the CI run of a479520. The waveforms of the four fit decks
compared (coarse 3 at fine 0 and 4, and the last pair) are byte for byte the same.

| Stage ends at (minutes) | CI run of a479520 | 52a213c, own four slots |
|---|---|---|
| Oscillator fit | 8.3 | 0.4 |
| Amplitude SAR | 12.4 | 4.3 |
| Pre-run | 17.7 | 9.1 |
| Ten-cycle runs, whole bench | 30.0 | 18.1 |
| Core-minutes of ngspice | 48.1 | 45.3 |

The fit took 24 s from its operating point to the end of its last pair, about 5 s a round. The SAR and the
pre-run took about as long as in the CI run (3.9 and 4.8 minutes against 4.1 and 5.3), while each fit point of
the CI run took 50 s. Most of the fit's 8.3 minutes there was therefore spent waiting for slots, and its saving
in a loaded sign-off is set by the queue, which hands the loop bench's runs out last.

## Time in the CI run of 1b63ce0

The clean-clone .ci/run of 1b63ce0, with the fit's rounds side by side and the bias fault aimed at the pump
bench, passed in 38.7 minutes and about 228 core-minutes with the faults (exit 0, SIGNOFF OPEN). The faults took
2.8 minutes, against 9.2 before. The loop bench took 23.0, 30.6 and 22.3 minutes at tt, ss and ff (41.4, 46.3 and
41.0 core-minutes), so at ss it still passed half of its limit.

The sign-off starts the bench commands in the order of the specification's rows (osc, pump and its samples,
model, loop), whatever the order of the benches in signoff/benco.toml, and the loop bench at ss started 4.5
minutes in. Under the deadline order it then came last in the queue. Its fit took until 8.0 minutes of its own
time while the osc bench's SARs, three trials a corner side by side, and the model benches held the slots, its
SAR until 12.1, the pre-run until 17.0, and the ten-cycle runs 13.6 minutes more beside the other corners' and
the model bench's budget runs. The other benches finished far inside half of their limits: the osc bench at ss
in 11.7 of 35 minutes, the model bench at tt in 11.3 of 45 and the pump runs in under 2.5 of 25.

## Queue by latest start

A bench is now due at half of its time limit, and each of its runs queues by the latest time at which the bench
can start the work it still plans and be done when due. The loop, osc, model and pump benches give their
planned minutes per stage from the stage times above (wave::plan), so the loop bench, with the least time to
spare, goes ahead of the model benches and the pump samples, which have the most. The loop bench's settling run
is off the path to its ten-cycle runs and queues by its own length. The osc bench's SAR now runs its six trials
one after another, as the controller does, which leaves the slots that its three-wide rounds held to the loop
bench's fit and SAR. Every trial is the same deck at the same code as before, so the calibrated code is the same
where the detector's flag rises with the code.

The clean-clone .ci/run of 7e01d38 took 38.5 minutes and about 242 core-minutes with the faults. The loop bench
took 19.7, 25.3 and 29.1 minutes at tt, ss and ff (46.0, 52.5 and 44.8 core-minutes), each under half of its
limit, and at ss its fit ended at 0.7 minutes and its ten-cycle runs started at 12.3, against 8.0 and 17.0 in
the run of 1b63ce0. The other benches gave up some of their spare time: the model bench at ff took 13.5 minutes
against 7.5, and the pump runs 2.6 against 1.6, both still far under half of their limits. The ten-cycle runs at
ff, last in the queue among the three corners, ran from 12.2 to 29.1 minutes of their bench's time, because the
nine ten-cycle runs of the three corners share eight slots. The loop bench's core-minutes rose with the load and
stay above the 40 a corner asked.

## Every bench command at once

In the CI run of 7e01d38 the sign-off started at most eight bench commands at once, in the order of the
specification's rows, so the loop benches started 5.2 to 5.6 minutes in, after the pump's ten samples. The
sign-off now runs with `-j 24`, and every bench starts at once. In the CI run of d049565 the loop bench at ff
still planned 10 minutes for its ten-cycle runs, which took 19.5 minutes side by side with the others, so its
oscillator fit waited 6.4 minutes in the queue and the bench finished at 33.2 minutes, past half of its limit.
The model benches at ss and ff waited about 9 minutes for a slot for their lock runs behind the nine ten-cycle
runs, and finished at 25 minutes against 22.5. The run took 40.5 minutes.

The plans now follow that run's stage times (ten-cycle runs 19.5 minutes at ff and 13 at tt and ss, settling run
10, model figures at ss and ff 11). In the CI run of c03873b the ten-cycle runs started at 9.5, 11.7 and 6.9
minutes at tt, ss and ff, the loop bench finished at 26.1, 29.9 and 26.0 minutes, and the whole run took 37.3
minutes and about 244 core-minutes, with the regulator fault's model bench at tt (6.4 minutes) among the faults.
The osc bench at tt and ff, whose SAR trials queued behind the ten-cycle runs, then took 20.0 minutes against
half of its limit of 17.5 (pending list).

## Profile of the ten-cycle deck

A 2 ns stretch of the ten-cycle deck in lock at ss from the CI run of 9470d42, run alone with `rusage all` under the sign-off's ngspice settings, took 11.2 s of transient: 4090 Newton iterations over 509 accepted and 122 rejected time points, 8.0 s of it in device evaluation and 1.6 s in factoring, over 4623 equations and 781 MOSFETs. The deck takes about 8 Newton iterations a time point, and still 6 at reltol 1e-3. Without the sign-off's start-up file it took 9683 iterations. Taking blocks out to find a cause moved the iteration count by 20% either way without a pattern, and driving every static code from one shared buffer per level raised it, so no block was found that the iterations could be pinned on. BSIM4 bypass (`.options bypass=1`) cut the time by 19% with more iterations, and is not used, because the correction ratios move with changes of that size in the solver.

The pre-run warms up at 10 ps steps to 48 ns and goes on at 5 ps from that state (e5989a7). A hand run of the loop bench at ss printed correction ratios of 0.8481 and 0.8266 against 0.8479 and 0.8273 before, and the same steady-state report within 0.4 mV.

## Device bypass in the loop's transistor decks

A hand run of the loop bench at tt on an idle machine (`signoff sim` at 4b033e3, extracted core) took
19.2 minutes and 52 core-minutes: the three ten-cycle runs side by side 11.8 core-minutes each, the
settling run 6.1, the pre-run 4.4 (2.4 of it the warm-up), the SAR's nine trials 4.1 and the fit 0.6.

The ten-cycle decks of that run were run again from the same snapshot, eight side by side, with
`.options bypass=1`, which lets ngspice reuse a device's last evaluation where its terminal voltages
moved by less than the Newton tolerances. The run in lock took 523 s against 661 s, and with the
regulators' pass units as one instance (note "Pass device as one instance has no model") 514 s. The
feedback errors moved by at most 0.6 ps, count_errors stayed 0, and the correction ratios read 0.9112
and 0.8706 against 0.9107 and 0.8691 (the same model values in both). The settling deck with bypass took
286 s against 343 s, settle_us read 1.704 against 1.720 us and the final error -19.30 against -19.32 ps.
Bypass then went into the settling run, the pre-run and the ten-cycle runs, and in the clean-clone CI run
of 365056c the pre-run's tank read 0.000 V at tt, ss and ff: its warm-up had started with vdd_osc near
0.1 V and vdd_clk near 0.7 V. The operating point of that run's warm-up deck, found again by hand, put
vref at 0.016 V with bypass and 0.804 V without: bypass let the operating point settle on the bias
block's zero-current state, so both regulators had no reference. The bench's own checks did not stop it
there, and the run was stopped. Only the ten-cycle runs keep bypass, because their start state sets every
node, which pins the bias block where the pre-run left it. The settling run, which finds its own
operating point as the pre-run does, and the pre-run itself run without it.

The pushing decks of the model bench's jitter budget do not. With bypass their gate pushing read
11.26 MHz/V against 14.06, the held-current term 1414 against 1669 MHz/A and the supply pushing -34.45
against -33.13 MHz/V, because those figures are frequency differences of 0.1 to 0.7 MHz between runs, the
size of the error that bypass lets through at reltol 1e-4. On the amplitude SAR's decks, at reltol 1e-3,
bypass saved about 9% with a spread as large between trials, and they keep full evaluation too.

## The run in lock kept

Dropping the run in lock would save a third of the ten-cycle runs. The three runs of the CI run of 8053436 were
measured again offline three ways (lib/loop.tcl with that run's model values): against the run in lock, each
run against its own start, and each against its own start with the settling run's final error, the pump's
static offset, taken out of the errors before the prediction.

| Ratio, before and after lock | tt | ss | ff |
|---|---|---|---|
| against the run in lock (as signed off) | 0.911, 0.869 | 0.848, 0.827 | 0.928, 0.880 |
| each against its own start | 1.124, 0.691 | 0.998, 0.716 | 1.182, 0.675 |
| own start, static offset taken out | 1.002, 0.773 | 1.054, 0.687 | 1.000, 0.797 |

The offset explains the spread at tt and ff but not at ss, where it is +8.5 ps. Sampled once a cycle, vctrl in
the run in lock of the hand run at tt of 4b033e3 rose by 3.2, 5.6, 6.8 and 7.8 mV over its first four cycles
while the model predicted -0.2 to -2.3 mV from its errors, and then followed the prediction's slope. That
common start transient of the pump and filter, about +8 to +16 mV over the ten cycles in all three runs, is
what the run in lock removes, so it stays.
