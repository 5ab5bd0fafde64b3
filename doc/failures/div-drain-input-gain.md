# First divider's input amplifier too weak at ss

A drain-coupled first divider with a self-biased inverter and a 1 to 2 to 4 taper into the TSPC clock was driven
by a 0.3 V, 4.5 GHz sine at ss, 125 C, 1.71 V (hand run, schematic). The first stage gained only about 1.4 into
its larger load and the clock reached only 0.70 to 1.76 V, so the divider was wrong in 19 periods. The fix uses
three equal stages with low-Vt NMOS, each loaded by the next of the same size, ahead of the clock driver.
