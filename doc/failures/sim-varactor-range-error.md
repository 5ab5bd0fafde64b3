# Varactor range error during the operating point

Every oscillator deck printed "Error: ... out of range for cosh" from the kit varactor's charge expression,
and the benches, which stop on any simulator error, failed before measuring (osc, pump and loop benches,
schematic, tt). ngspice prints it while it steps gmin for the operating point, when a rejected Newton
iterate puts a wild voltage across a varactor. The stepping then completes and the operating point is sound.

The run checker now drops such a range error only where a completed stepping method follows it in the
log. Any other error, and a range error with no completed stepping after it, still fails the run.
