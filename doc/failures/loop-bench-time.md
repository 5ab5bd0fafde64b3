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
