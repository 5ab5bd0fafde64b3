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

## In the sign-off

The clean-clone .ci/run of d84e6a2 failed the model bench at ss on this deck: the buffer's delays read 291.5 to
379.5 ps against a window of 150 to 400 ps, and the bench stopped. The deck's waveform showed the cause. ldo B
starts with no switching load at the operating point, and when the dividers and the buffer start, vdd_clk falls
from 1.61 V to 1.42 V by about 9 ns and recovers over the next 10 ns (1.545 V at 15 ns). The buffer's delay rose
from 235 ps to 376 ps as vdd_clk fell, and clk_p then stopped from 10.1 to 15.8 ns. The same deck run to 60 ns by
hand (header and netlist of that run, schematic) kept toggling at ss, which shows how close to its edge the
buffer runs there.

The deck now runs to 60 ns and the delays are read from 40 ns, where vdd_clk is within 2% of its steady value
at every corner. From those hand runs at 40 to 60 ns the delays read:

| Stage | tt | ss | ff |
|---|---|---|---|
| First divider (ps) | 331.3 | 381.8 | 285.4 |
| Second divider (ps) | 237.0 | 302.2 | 194.8 |
| div8 (ps) | 362.6 | 453.0 | 315.7 |
| Buffer (ps) | 260.4 | 306.5 | 219.6 |

ldo B's dip under a load step is a weakness of its own, and stays open with its headroom at ss.

## Attempt: start the regulators under load

The delay deck now holds op-only sinks of the stages' running current on vdd_clk and vdd_div (6.8, 6.1 and
7.0 mA on ldo B and 0.78, 0.68 and 0.76 mA on ldo C at tt, ss and ff), which fall to zero over the first
20 ps (model page, Start under load). ldo B then starts at its running load, and vdd_clk holds within 0.3%
of its settled level from about 8 ns on. The 60 ns deck's reading window from 40 ns still saw vdd_clk 30, 68
and 12 mV under that level at tt, ss and ff, and rising. With the sinks the deck runs 24 ns and reads from
12 ns. At ss clk_p misses two edges in the first nanosecond, while the buffer's self-bias settles, and then
toggles through the run with 1.669 V of swing (`signoff sim signoff/benco.toml model --corner ss` on dcffd10
with this deck). The buffer's delay there reads 293.8 ps against 305.4 ps from the old window.

This settles the delay deck's start. ldo B's dip under the real load step, when the oscillator and the
dividers start together, and the buffer's margin at the bottom of that dip stay open, because the deck no
longer passes through them.

## The buffer through the real start at ss

The warm-up deck of the loop bench at ss in the clean-clone CI run of 68afe64 (every block on transistors,
extracted core, calibrated tail code 34, pump steering into its dump) was run again by hand under the
sign-off's start-up file, with vdd_clk, both loaded outputs, the tank and fb saved. The oscillator, the
dividers and the buffer start together from the tank kick, and the tank is within 5% of its final 1.41 V
from 4 ns. vdd_clk then moves between 1.468 V (at 17.6 ns) and 1.587 V (at 22 ns) and settles near 1.52 V
only after about 40 ns. Over 250 ps windows, both outputs miss 20% or 80% of vdd_clk in most windows up to
40 ns, worst by 1.25 V (the output stands still), and they stop again at 36 to 38 ns while vdd_clk rises
from 1.49 to 1.56 V, not at its lowest. From 42 ns to the end at 48 ns both clear 20% and 80% by 0.29 to
0.31 V. fb made periods of 8.00 to 8.06 ns throughout, so the feedback path keeps counting while the buffer
stops. The buffer's stop in the first 40 ns of a start at ss stays open: it is not mended, and its cause,
the buffer's bias following vdd_clk's movement, is inferred from the timing, not shown.
