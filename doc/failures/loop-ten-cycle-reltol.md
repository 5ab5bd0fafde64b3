# reltol of the ten-cycle runs

The ten-cycle runs and the settling run keep reltol at 1e-4, and the pre-run runs at 1e-3.

The run in lock and the run started 200 ps before lock were repeated at 1e-3 from the same snapshot at tt,
and the correction ratio of the early run came out at 0.963 against 0.964 at 1e-4. The feedback errors
moved by up to 3 ps and the change of vctrl by 0.04 mV. At first the looser runs did not look faster
(10 and 14 minutes against about 14 minutes each at 1e-4), but every run under the sign-off then shared a
single ngspice slot (see Loop bench time, One ngspice slot under the sign-off), so those times measured
the queue. With the slots fixed, the first 10 ns of the pre-run at tt took 83 s at 1e-4 and 36 s at
1e-3, on the same deck run side by side.

The ten-cycle runs were then moved to 1e-3, and at ss two of the three stopped with too small a time step
(the run in lock at 58.4 ns and the run started after lock at 18.6 ns, ngspice naming vset_cp_en's branch,
loop bench at ss, schematic, commit 16ecea6). They went back to 1e-4.

The pre-run had been kept at 1e-4 because its operating point from the tank kick failed to converge at ff
at 1e-3. On the present cells it converges at ff at 1e-3 (the pre-run deck of the tt run on the ff models
at 1.89 V and -40 C, run by hand), and at ss the whole pre-run ran at 1e-3 with 5 ps steps (see Pre-run
tank slower than the ten-cycle runs for the step). The pre-run only places the state that the ten-cycle
runs start from, so its looser tolerance does not reach their figures.

In the settling run, 1e-3 let the error wander by 10 ps from cycle to cycle, which is twice the settling
tolerance, so that run keeps 1e-4.
