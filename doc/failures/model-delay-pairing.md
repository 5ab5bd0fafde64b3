# Stage delays paired with the wrong drive edge

The model bench printed delay_outbuf_ps 57.8, 69.8 and 144.2 at tt, ss and ff (sign-off run of 823987c), so
the buffer read slowest at the fastest corner. Each output edge was paired with the latest drive edge
before it, which reads a delay modulo one drain period (250 ps). A copy of the delay deck with every inner
node saved, run at the bench's drain levels (commit 86021cd, schematic), shows that the buffer takes 322,
373 and 249 ps for one edge at tt, ss and ff, and the first divider 300, 385 and 233 ps. Both are longer than
a period at tt and ss. At ff the buffer's delay drifts across 250 ps during the run, so its edges were paired
partly with the right drive edge and partly with the next one (0.9 to 249 ps), and the mean of the two gave
144.2 ps. The first divider read 44.4 and 130.7 ps at tt and ss, a period short, and its error passed into
the model's divider delay.

model::stage_delay now takes a window that starts at the stage's minimum delay (185 ps for the first
divider, 150 ps for the buffer) and spans one input period, and it fails on delays near either end of the
window or spread over more than half of it. The bench reads the buffer at 307.8, 319.8 and 249.4 ps and the
first divider at 294.4, 380.7 and 227.9 ps, within 16 ps of the hand readings except the ss buffer, whose
delay moves by about 90 ps over the run (model page, Stage delays).

The ripple budget (lib/ripple.tcl) pairs its own edges in the same latest-edge way. Its delay slopes are
taken within half a period (note "Buffer delay slope read across a whole period") and are right, but the
absolute buffer delay that it prints (buffer_delay_ps) is read modulo one period.

## In the ripple budget

The ripple budget printed buffer_delay_ps 11.58 at tt in the clean-clone CI run of 6eee666, one drain period
short of the model bench's 261.1 ps for the same buffer. Its delay runs now pair the buffer's and the first
divider's output edges inside the same windows as the model bench (model::stage_delay from 150 and 185 ps),
and print first_delay_ps beside buffer_delay_ps. The slopes are still taken within half a period, so they do
not change. tests/noise.test runs a 260 ps delay on a 250 ps period through both pairings and expects 260 ps
from the window and 10 ps from the latest edge. In the model bench at tt on dcffd10 with this change, the
buffer reads 261.6 ps and the first divider 327.7 ps in the delay runs, which hold vdd_clk at 1.6 V.
