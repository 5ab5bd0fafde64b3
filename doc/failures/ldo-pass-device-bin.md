# Pass device as one instance has no model

To cut the ten-cycle run time, the regulator's twenty 100 um pass units were merged into one
sky130_fd_pr__pfet_01v8 of w = 2000 um and nf = 400. ngspice then stopped with "could not find a valid
modelname", because the kit's model bins do not reach that width. The twenty units were restored.
