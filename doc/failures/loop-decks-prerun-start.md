# Loop bench's decks as plain files stopped the pre-run

The loop bench's decks were moved out of Tcl strings into plain decks under benches/: the top level's pins in one include, the pre-run's reference as two trains of pulses in place of its PWL, and the fitted values written into the deck as they are. A hand run of `signoff sim signoff/benco.toml loop --corner ss` at 85b9940 with that move stopped the pre-run's continuation at its first time step with "timestep too small; trouble with node vset_hold#branch", and its settling run, whose circuit and values had not changed, ended at 3.75 us against 3.50 us.

The cause was not found in the time left before the CI run. The move was taken back, and the loop bench keeps its decks in Tcl strings (pending list). One name collision was found and fixed on the way: a deck parameter named bias is read by ngspice as undefined, because the netlist holds a subcircuit of that name, so the tail code went in as tail_code.

## Second move

The second move keeps every element, value and control line of the Tcl-built decks, in the same order,
and changes only where the text lives. benches/loop_warm.sp, loop_prerun.sp, loop_ten_cycle.sp and
loop_settle.sp hold the decks, with the values that the bench computes as .param entries written into
the text as they stand, and benches/loop_top.inc the top level with its loads and code buffers, whose
levels are {code_X*vdd} with each code bit 1 or 0. What is data of one run, the pre-run's reference
points, the start state and the pre-run's snapshot schedule, goes into a file beside the deck that the
deck includes. A first version computed the snapshot pauses in the control block; ngspice hands such a
time to stop rounded to a few digits, and stop sets a breakpoint there, so from the first pause at 10.5 ns
the pre-run's waveforms moved in their tenth digit. The schedule is now written by the bench with the
times it computed.

Checked on the loop bench run at tt of 4b033e3 (hand run of `signoff sim`, extracted core): the decks that
the old and the new bench write from that run's files, with their includes written out, comment and
.param lines dropped and the code levels read from their parameters, are line for line the same, and the
warm-up and the pre-run run again from the new decks gave waveforms and snapshots byte for byte the same
as that run's. The ten-cycle and settling decks were compared as text only, not run again. The ldo bench's four decks moved the same way (benches/ldo_dc.sp, ldo_ac.sp, ldo_tran.sp,
ldo_clk.sp, `make ldo`), and at tt its 43 figures and every data file came out byte for byte the same.
