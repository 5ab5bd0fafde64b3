# Static phase error under mismatch

<!-- Written by lib/pump_mismatch.tcl (make pump-mismatch). Edit the script, not this page. -->

The specification holds the static phase error within 80 ps at every corner, including the seeded mismatch run.
The sign-off runs the pump bench's 10 mismatch samples at tt alone, so `make pump-mismatch` runs the same bench
at tt, ss and ff with 10 samples each (`signoff sim signoff/benco.toml pump --corner tt,ss,ff --samples 10`)
and writes this page from that run, whatever its figures. The run takes about 15 minutes on 8 cores.

Each error is the mean of fb's rising edge less the reference's over the last 20 of 50 cycles of the pump
bench's closed loop, and a negative error means that fb leads. The detector, pump, filter, bias block and ldo B
are schematic, and the phase model takes the gain of the drawn core's extraction. fb comes from div8's output
stage on vdd_clk, and ldo B carries 10 mA beside the detector, as in lock. vdd_clk is the mean of ldo B's
output in that run. It follows the bias block's vref, which moves with mismatch, and the detector's balance
follows vdd_clk.

Figures from the run of `make pump-mismatch` at commit ec73186 on 2026-12-24.

| Run | tt error (ps) | tt vdd_clk (V) | ss error (ps) | ss vdd_clk (V) | ff error (ps) | ff vdd_clk (V) |
|---|---|---|---|---|---|---|
| Nominal | -6.887 | 1.615 | 15.62 | 1.619 | -13.27 | 1.601 |
| Sample 1 | -23.13 | 1.61 | -10.48 | 1.613 | -26.76 | 1.597 |
| Sample 2 | -6.914 | 1.634 | 11.13 | 1.639 | -13.39 | 1.618 |
| Sample 3 | -30.07 | 1.622 | -14.25 | 1.627 | -32.98 | 1.608 |
| Sample 4 | -41.83 | 1.614 | -32.31 | 1.623 | -44.92 | 1.597 |
| Sample 5 | -26.48 | 1.581 | -9.244 | 1.594 | -38.9 | 1.562 |
| Sample 6 | -16.37 | 1.628 | 2.966 | 1.628 | -21.0 | 1.616 |
| Sample 7 | -0.4997 | 1.613 | 21.94 | 1.62 | -8.364 | 1.597 |
| Sample 8 | -12.97 | 1.594 | 15.9 | 1.594 | -17.18 | 1.584 |
| Sample 9 | -21.46 | 1.639 | -7.095 | 1.644 | -28.07 | 1.624 |
| Sample 10 | -1.683 | 1.648 | 20.75 | 1.651 | -9.866 | 1.633 |
| Worst sample | -41.83 | | -32.31 | | -44.92 | |
| Samples outside -80 to 80 ps | 0 of 10 | | 0 of 10 | | 0 of 10 | |
