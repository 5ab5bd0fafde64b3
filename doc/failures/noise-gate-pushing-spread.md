# Gate bias pushing within the spread between runs

The jitter and ripple budgets read the oscillator's pushing by vgate from the frequency difference between a
16.3 ns run with a held offset on vgate and the run without offsets. The model bench at tt gave -3.506 MHz/V at
da2986a and -0.012 MHz/V in the clean-clone CI run of c03873b (schematic). Before the runs were shortened it gave
-6.617 MHz/V from a held offset in the 24 ns runs of 7e01d38. The gate bias term of the jitter budget followed,
from 19.7 fs to 10.5 fs to 0.036 fs.

## Cause

vgate moves the frequency so little that the shift under the held offset is about as large as the change between
runs of the same method. The likely source is the start-up's drift, which the frequency over the 8 to 16 ns
window still carries; no run has yet checked that.

## Fix

Not fixed yet. A larger held offset on vgate, or a longer window, would put the shift above the spread, at the
cost of another run or a longer one. The term is small against the jitter limit either way (19.7 fs at most in
these runs, against 1.5 ps), and it stands in the pending list as gate-pushing.

## Attempt: offsets either side of the operating point

Copies of the bench's pushing deck at tt, on the files of the model bench run of dcffd10 (coarse 6, fine 5,
tail code 34, vctrl 0.818 V, extracted core), held vgate at more offsets. Each shift is the frequency over 8
to 16 ns against the run without offsets (4.008161 GHz), with the tank amplitude and tail current over 14 to
16 ns:

| vgate offset (mV) | Frequency shift (kHz) | Tank amplitude (V) | Tail current (mA) |
|---|---|---|---|
| -20 | -970 | 1.600 | 8.687 |
| 0 | 0 | 1.737 | 9.423 |
| +10 (the bench's run) | -42 | 1.793 | 9.747 |
| +20 | -424 | 1.839 | 10.038 |

The frequency falls on both sides. The three shifts fit f = a v + b v^2 with a = +13.6 MHz/V and b = -1.74 GHz/V^2
to within 4 kHz, so the frequency peaks about 4 mV above the operating point, and a one-sided offset reads a
chord whose sign and size follow the offset: -4.2 MHz/V from +10 mV, -21.2 from +20 mV and +48.5 from -20 mV.
The chord from +10 mV lies 17 MHz/V under the slope, and the runs of earlier commits, whose operating points
sat at other distances from the peak, spread as the chord does. The difference across the operating point
removes the even part: (f+ - f-) / 40 mV gives +13.65 MHz/V.

The budgets now take the pushing by vgate from two runs held 10 mV above and 10 mV below the operating point,
(f+ - f-) / 20 mV, and print the one-sided chord beside it as push_gate_chord_hz_per_v. The extra run is paid
for by stopping the runs with offsets at 14 ns and reading their frequencies over 8 to 14 ns, which moved the
other pushing figures of that run by 1% (vdd_osc) to 16% (vdd_div), inside their spread.

Runs of this deck made outside the sign-off's ngspice settings (its .spiceinit, which sets ngbehavior=hsa)
start from another operating point, with vgate 13.5 mV lower, and their frequency sits 1.3 MHz lower from the
first nanosecond on. A hand run must take the sign-off's start-up file (SPICE_USERINIT_DIR set to the spice
folder of the run it copies) to be compared with the bench's runs.
