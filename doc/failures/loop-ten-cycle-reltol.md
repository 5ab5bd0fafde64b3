# reltol of the ten-cycle runs

The pre-run and the ten-cycle runs run at reltol 1e-3, and the settling run stays at 1e-4.

The run in lock and the run started 200 ps before lock were repeated at 1e-3 from the same snapshot at tt,
and the correction ratio of the early run came out at 0.963 against 0.964 at 1e-4. The feedback errors
moved by up to 3 ps and the change of vctrl by 0.04 mV. At first the looser runs did not look faster
(10 and 14 minutes against about 14 minutes each at 1e-4), but every run under the sign-off then shared a
single ngspice slot (see Loop bench time, One ngspice slot under the sign-off), so those times measured the queue.

With the slots fixed, the first 10 ns of the pre-run at tt took 83 s at 1e-4 and 36 s at 1e-3, on the
same deck run side by side. The whole pre-run took 20.5 minutes at 1e-4 and the three ten-cycle runs
17.7 minutes (loop bench at tt, schematic, commit a0597c9).

The pre-run was kept at 1e-4 before, because its operating point from the tank kick had failed to
converge at ff at 1e-3. On the present cells it converges at ff at 1e-3 (the pre-run deck of the tt run
above on the ff models at 1.89 V and -40 C, run by hand).

In the settling run, 1e-3 let the error wander by 10 ps from cycle to cycle, which is twice the settling
tolerance, so that run keeps 1e-4.
