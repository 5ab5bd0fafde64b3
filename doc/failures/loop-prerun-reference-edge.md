# Pre-run stopped at a reference edge

With the drawn core's extraction in the loop, the loop bench's pre-run at tt stopped at 26.0 ns, the start of its fourth reference edge, with "timestep too small" and ngspice's step cut below 1e-23 s. The clean-clone CI run of 793db3c failed there, and `signoff sim` of the loop bench at tt repeated it. The same deck run by hand without the sign-off's ngspice settings, and the same deck with a different core netlist, went past the edge, which is why a hand rerun first seemed not to repeat it.

Runs of the deck to 27 ns under the sign-off's settings (all at tt, hand runs of the pre-run deck that `signoff sim` wrote):

- the merged extraction, varactors as m=10: stopped at 26.0 ns, node xdiv2a_dummy.x2, with range errors from the varactor's log(cosh()) on the way down;
- the varactors as ten instances each: the same stop at the same time point, node xpump.xpfd.rst1, with no range error on the way down, so the multiplier is not the cause;
- 40 Newton iterations a time point in place of 10: the same stop, and the same time points before it;
- a 1 TOhm shunt from every node to ground (`rshunt`): through the edge, and on to 58 ns in a run of the whole pre-run deck. With the shunt in the bench, the clean-clone CI run of 6eee666 went through the whole pre-run at tt, ss and ff.

The last accepted point lay on the breakpoint at 26.0 ns with every probed node quiet, and the next step failed at every size, so the fault is in ngspice's first step after that breakpoint. What inside ngspice makes that step fail was not found.

Fix: the pre-run alone carries `rshunt=1e12`, a picoamp at a volt on every node, far below every current of the loop. The ten-cycle runs, whose figures are judged, keep their options and start from the pre-run's snapshots. The shunt changes the pre-run's time points, so it is not shown to remove the cause, only to carry this deck through; a stop of the same kind elsewhere fails its bench, as every ngspice error does.
