# reltol of the ten-cycle runs

The ten-cycle runs keep reltol at 1e-4. The run in lock and the run started 200 ps before lock were
repeated at 1e-3 from the same snapshot at tt, and the correction ratio of the early run came out at
0.963 against 0.964 at 1e-4. The feedback errors moved by up to 3 ps and the change of vctrl by 0.04 mV.
The looser runs were not clearly faster on the shared machine (10 and 14 minutes against about 14 minutes
each at 1e-4), so nothing was gained by changing. The pre-run cannot use 1e-3, because its operating
point from the tank kick failed to converge at ff at that setting (loop bench at ff, schematic).
