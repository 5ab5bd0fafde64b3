# Pass device as one instance has no model

To cut the ten-cycle run time, the regulator's twenty 100 um pass units were merged into one
sky130_fd_pr__pfet_01v8 of w = 2000 um and nf = 400. ngspice then stopped with "could not find a valid
modelname", because the kit's model bins do not reach that width. The twenty units were restored.

The twenty units are now one instance with the kit's mult=20 and ngspice's m=20, which expands it into
twenty devices that are evaluated once. A DC and load-step run of ldo B at tt gave the same output to ten
digits as the twenty instances. On the ten-cycle deck in lock at tt, with eight decks side by side, it cut
the run from 661 s to 610 s. On the model bench's pushing decks at tt the supply pushing moved by 0.2%
and the gate pushing by 0.8% (13.95 against 14.06 MHz/V), which is the size of the change that the order
of the floating-point sums alone makes in those small differences (hand runs of the decks of the
clean-clone CI run of 8053436).
