# Model bench time

The model bench at tt took 30.1 minutes and 31.6 core-minutes of ngspice in the clean-clone CI run of 9470d42
(20.7 and 10.0 at ss, 19.4 and 6.4 at ff), against the architecture's 12 core-minutes a corner. The regulator
fault (tests/faults/ldo_bias_resistor_length.patch) runs it once more at tt after every other bench, 6.4
minutes and 19.9 core-minutes alone on the machine, so its length at tt lies on the path of the whole CI.

## Cause

Most of the 30 minutes in the CI run were waits for slots behind the loop bench. The files of that run show the
band table's two decks taking 15 minutes, the landing, detector, pump and delay runs about 6, the lock run 1
and the budgets 9.5. Alone on the machine the stages still followed each other where none needs the other's
result. The delay deck waited for the landing and pump runs and then ran 60 ns, because ldo B starts it
without its switching load. The budgets waited for the lock run, and the ripple budget's three delay runs
went one after another in one deck. Most of the core-minutes are the budgets' oscillator runs, seven of
16.3 ns at reltol 1e-4 and a 2 ps step, about 2.3 minutes each, which no change here shortens without
moving their figures.

## Attempt

| Change | Gain |
|---|---|
| The band table in four decks and the landing points in two | about 20 s of wall at tt, more where slots are free |
| The delay deck started after the band table, beside the landing and detector runs | its whole length of wall |
| The delay deck started with ldo B and ldo C under load, 24 ns in place of 60 ns (note "Output buffer stops while its bias settles at ss") | 45 against 95 core-seconds (the two decks side by side at tt, on the files of the run before) |
| The edge noise deck at the start and the detector's transient after the landing runs, at tt | their length of wall |
| The budgets started beside the lock run, on the tail code that model::calibrated_code gives from the fitted table and trip level | the lock run's 45 s of wall at tt |
| The ripple budget's delay runs in three decks side by side | two thirds of their wall |
| The pushing runs with offsets stopped at 14 ns, read over 8 to 14 ns | pays for the second vgate run |
| div8 and fb's loads in the delay runs (note "Budget coverage of the later dividers and ldo C's load") | costs about 0.8 core-minutes |

Each stage prints its time as it ends. The lock ended on the predicted code in every run made here.

## Figures

The runs were made on this 8-core machine while other sessions kept its ngspice slots busy, so their minutes
hold long waits, most of them for the band table, and their core-minutes stretch with the load. Before is
dcffd10 as committed, after is dcffd10 with this change, both `signoff sim signoff/benco.toml model` from a
copy of the tree with only these files changed.

| Run | Minutes | Core-minutes of ngspice |
|---|---|---|
| tt, before | 18.1 | 31.0 |
| tt, after | 16.2 | 41.3 |
| ss, before | 14.8 | 11.5 |
| ss, after | 16.4 | 11.6 |

At ss the delays moved as the model page gives (Start under load), and every other figure kept its digits. At
tt the fit's figures moved only in the delays, the buffer's swing and lock_settle_us (99.81 to 99.82 us). The
budgets' figures moved with the two-sided vgate runs and div8, as the budgets' page lists.

Alone on the machine the stages' own times, from the early stages of these runs and from the fault run,
give about 2.9 minutes for the fit and 0.75 for the lock before the change, and about 1.8 minutes for the fit
with the lock hidden behind the budgets after it. With the budgets at about 2.8 minutes either way, the fault's
rerun at tt would take about 4.7 minutes in place of 6.4, an estimate that a clean-clone CI run must confirm.

The core-minutes did not fall. Pairs of decks run side by side on the busy machine, under the sign-off's
ngspice settings, give the cost of each change at equal load:

| Deck | Before (core-s) | After (core-s) |
|---|---|---|
| Delay deck at tt | 95, 60 ns | 45, 24 ns |
| Ripple delay runs, three | 38 | 87, with div8 |
| Pushing runs with offsets | 5 x 208, 16.3 ns | 6 x 187, 14 ns |

The sum is about 80 core-seconds more at tt. The rest of the rise from 31.0 to 41.3 core-minutes between the
two bench runs is not in the decks and is put down to the machine's load, which the two runs did not share. A
run on a quiet machine must show it. The budgets' oscillator runs hold about 25 of the bench's core-minutes at tt under that
load, and the 12 a corner of the architecture cannot be met while they keep their length, reltol and step.
