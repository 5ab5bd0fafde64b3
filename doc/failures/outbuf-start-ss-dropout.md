# Output buffer stops while its bias settles at ss

In the model bench's delay deck at ss (benches/model_dividers.sp, drains at 1.141 V with 0.596 V of swing at
4 GHz, commit 86021cd, schematic), clk_p stops toggling from about 11 to 14 ns after the start and then
recovers. The buffer's two coupling capacitors and their 130 kOhm self-bias resistors settle over tens of
nanoseconds, and while they do the duty cycle at the taper's input moves. At ss the taper's b4_p then swings
only from 0 to about 0.85 V for some 3 ns, too short a high pulse to switch b5_p, which stays high. At tt and
ff the buffer keeps toggling, but its delay moves by about 60 and 50 ps over the same 18 ns.

No fix is made yet. The buffer must toggle through its own start, because the oscillator's amplitude and the
drains' mean both move at start-up and after each amplitude calibration step. A shorter self-bias time
constant, or a taper whose trip point follows the coupled stage's, are the candidates.
