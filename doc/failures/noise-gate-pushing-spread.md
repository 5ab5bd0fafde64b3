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
