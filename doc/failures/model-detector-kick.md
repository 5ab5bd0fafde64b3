# Detector runs read amp_hi after the kick's overshoot

The model bench's first detector runs (direct run of benches/model.tcl at ss on the sign-off netlist,
schematic, commit 0d4f8db before its kick was changed) started the tank with the oscillator benches' usual
0.10 V kick. At ss that kick sets about 1.95 V of tank amplitude in the first nanosecond at any tail code.
amp_hi rose at once and was still high at the end of the 15 ns run at code 28, where the amplitude had
settled at 0.92 V, so every code read as tripped and the bracket closed on the minimum code.

The detector runs now start from a 0.01 V kick, so that the amplitude rises to its steady value from
below, and run for 18 ns, because ldo A's recovery from the oscillator's start comes later with the slower
start. Code 28 at ss then stays low at 0.95 V, and code 37 trips 12 ns into the run at about 1.53 V.

How long the detector holds amp_hi after the amplitude falls is not measured. The calibration samples
amp_hi over the last 0.5 us of each 1.5 us bit, after the previous trial's larger amplitude, so a hold of
that length would move the code that it reaches.
