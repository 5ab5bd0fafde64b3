# Pre-run tank slower than the ten-cycle runs

With the pre-run at reltol 1e-3 and a 10 ps maximum step, the run in lock at ss was not in lock (loop bench
at ss, schematic, commit 5be84d5). Its feedback errors ran 29.4, -70.7, -112.0 and on to -176.2 ps over the
ten cycles, and vctrl fell by 33 mV while the loop pulled the oscillator back.

The tank's period was 250.8 ps in the pre-run and 249.9 ps in the run in lock, which started from the
pre-run's snapshot. Trapezoidal integration stretches a period by about (2 pi f h)^2 / 12, or 0.5% at
4 GHz with 10 ps steps and 0.13% with 5 ps steps. At reltol 1e-3 the error control lets the pre-run take
its full 10 ps, so its tank ran about 15 MHz slower than that of the ten-cycle runs, which take 5 ps, and the
feedback edges that the pre-run predicted came late. At reltol 1e-4 the steps had stayed below 10 ps, so the
tt run at that setting did not show it. In the same ss pre-run the feedback divider also passed only
29 tank cycles in one period, and clk_p made 31 swings in the first period of the run in lock.

The pre-run now takes 5 ps steps, the same 50 steps an oscillator cycle as the ten-cycle runs.
