# CI over 40 minutes with the drawn core

With the drawn core's extraction in every bench and its own configuration beside the other, the clean-clone .ci/run of 6eee666 took about 44 minutes against the 40 asked. The sign-off of signoff/benco.toml took 42.6 minutes: the loop bench at ss ended at 36.0 minutes and the four faults took 6.5 after it. The benches used about 290 core-minutes, 34 more than the run of c52f99e on the schematic core, most of them in the loop bench's ten-cycle runs at tt and ss (52.1 and 62.6 core-minutes against 46.3 and 49.6).

Hand runs of the ten-cycle deck at ss, 4 ns from its snapshot, could not tell the extraction's cost from the spread between repeats. The merged extraction took 9150 Newton iterations and the schematic core 11000 for the same 4 ns. Their times per iteration were 3.8 to 4.7 ms for the extraction and 3.1 to 3.8 ms for the schematic core over two or three repeats each, which differed by up to 24% among themselves, and removing every wiring capacitor or writing the devices in the schematic's order gave times within the same range. Eight copies of one deck run side by side took 1.37 times as long each as one alone, so the ten-cycle runs, which take about 20 minutes each with every slot busy, stretch further as more of them overlap.

Attempt: the loop bench at ss was given its stage times on the drawn core as its plan (commit 1c1ae7a), which put it ahead of every other bench in the slot queue. Its SAR still took 6.9 minutes, because each trial waits for a running ngspice process to end before it gets a slot, and its ten-cycle runs then overlapped those of tt and ff. The loop bench ended at 42.1 to 42.6 minutes at all three corners, the osc bench at tt and ff was held behind it past its 35-minute limit, and the run was stopped at 45 minutes. The plans went back to those of 6eee666.

The clean-clone run of 9470d42, with the plans of 6eee666 again, printed the same figures and took 48.7 minutes: the loop bench at ss ended at 41.0 minutes and the osc bench at tt and ff at 28.2 and 28.3, so the length moves by several minutes between runs of the same benches on this machine.

The pre-run at ss ran its first 50 ns in 131 s with 10 ps steps against 226 s with its 5 ps steps (hand runs of its deck from the run of 9470d42, two side by side on an idle machine). A warm-up at the coarser step, with the last stretch before the snapshots at 5 ps from a snapshot of its own, would save about 2 minutes on the path of the loop bench at ss. It is not built, because it moves the state that the ten-cycle runs start from.

The overrun stays in the pending list. What would shorten it is less work on the path of the loop bench at ss, whose SAR, pre-run and ten-cycle runs follow each other, and a shorter model bench at tt, which the regulator fault runs again after every other bench.

## With the controller's flow

The clean-clone run of 8053436, the first with the flow bench, ended SIGNOFF PASS on signoff/benco.toml but took 58 minutes. Its benches used about 380 core-minutes: the loop bench 217 (69.2, 79.1 and 69.2), the model bench 67.5 with 46.9 at tt, the osc bench 44.1, the pump bench and its samples 30.5, the core bench 8.2 and the flow 9.8 CPU minutes. Since the run of 9470d42 the pre-run warms up at coarser steps (e5989a7), and the osc and model benches run their stages side by side (2bef0c5, 85b9940). Hand runs of those benches on the shared machine were shorter, but in the CI run every bench's core-minutes rose, because more runs side by side stretch each run on this machine, and the model bench's budget runs, due earlier, went ahead of the loop bench's ten-cycle runs at tt, which then took 34 minutes.

At about 380 core-minutes, eight cores need 48 minutes at full use, so the run cannot meet 45 minutes without less work in the benches. What remains is the loop bench's ten-cycle runs (about 8 Newton iterations a time point on 781 MOSFETs, note "Loop bench time"), the model bench's eight budget runs at tt, and the osc bench at ss.

## Pass units as one instance, and bypass in the ten-cycle runs

The regulators' twenty pass units are now one kit instance with m=20 and mult=20 (note "Pass device as one instance has no model"), and the loop bench's ten-cycle runs let ngspice bypass settled device evaluations (note "Loop bench time"). The clean-clone .ci/run of 9acea9d then took 36.4 minutes, with the drawn core's configuration and the controller's flow: the sign-off of signoff/benco.toml 35.3 minutes (the faults 4.2 of them) and SIGNOFF PASS, that of signoff/osc_core.toml 2.8 minutes beside it. Its figures are those of the run of 8053436 to the third or fourth digit (correction ratios 0.912 and 0.8693, 0.8495 and 0.8242, 0.9262 and 0.8809 at tt, ss and ff against 0.9108 and 0.8694, 0.8481 and 0.8266, 0.9281 and 0.8802; power 38.03 against 37.97 mW).

| Bench | Core-minutes, 8053436 | Core-minutes, 9acea9d | Minutes, 9acea9d |
|---|---|---|---|
| loop tt, ss, ff | 69.2, 79.1, 69.2 | 38.1, 43.9, 35.0 | 31.0, 27.9, 25.6 |
| model tt, ss, ff | 46.9, 12.9, 7.7 | 25.0, 8.0, 4.8 | 20.4, 17.9, 14.9 |
| osc tt, ss, ff | 11.7, 20.9, 11.5 | 7.1, 13.2, 6.9 | 17.7, 16.5, 17.2 |
| pump, 3 corners and 10 samples | 30.5 | 23.0 | 9.6 to 11.8 |
| core tt, ss, ff | 8.2 | 5.6 | 1.5 to 2.5 |
| flow | 9.8 (CPU) | 8.2 (CPU) | 7.2 |

The one instance of m=20 cut every deck that holds the regulators by more than its 57 fewer devices suggest: the osc bench, which takes no bypass, fell from 44.1 to 27.2 core-minutes, likely because with fewer devices each run holds less of the shared cache and the eight runs side by side stretch each other less; that was not measured. The whole run now fits the 45 minutes asked with the flow and the 40 asked before it; the loop and model benches stay over their shares of the architecture's budget (pending list).
