# Loop bench's decks as plain files stopped the pre-run

The loop bench's decks were moved out of Tcl strings into plain decks under benches/: the top level's pins in one include, the pre-run's reference as two trains of pulses in place of its PWL, and the fitted values written into the deck as they are. A hand run of `signoff sim signoff/benco.toml loop --corner ss` at 85b9940 with that move stopped the pre-run's continuation at its first time step with "timestep too small; trouble with node vset_hold#branch", and its settling run, whose circuit and values had not changed, ended at 3.75 us against 3.50 us.

The cause was not found in the time left before the CI run. The move was taken back, and the loop bench keeps its decks in Tcl strings (pending list). One name collision was found and fixed on the way: a deck parameter named bias is read by ngspice as undefined, because the netlist holds a subcircuit of that name, so the tail code went in as tail_code.
