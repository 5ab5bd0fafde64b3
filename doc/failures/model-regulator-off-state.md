# Regulator off state in the model's delay run

The model bench's divider run at tt failed with no divider edge, because regulator B sat at 0 V for the
whole run (model bench, schematic, tt). The run starts from an operating point, and ldo B and the bias
block each have a second solution with no current flowing. A change of the drain bias in the fourth digit
was enough for the solver to land on it, and the first run of the same deck had found the started state.

The divider and pump decks of the model now carry a .nodeset of vref at 0.8 V (and vdd_clk at 1.6 V in
the divider deck), which steers the operating point to the started regulator. The bench also fails when
vmid from the pump's bias block lies more than 0.1 V from 0.9 V, so that an unstarted bias block cannot
pass as a weak pump. It first failed on either pump current below 50 uA, which also stopped the bench on
a pump that is really weak with its bias started, so that the rows could not show it. Such a pump is now
noted and measured.
