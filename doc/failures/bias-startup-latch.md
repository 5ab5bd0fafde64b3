# Bias start-up held the beta multiplier in a false state

The DC operating point of the bias block was correct, but a 10 us supply ramp at tt left vref at 0.15 V. The start-up pull-up (one PMOS, w=0.42 l=8) carried about 2.7 uA, more than the sense NMOS (w=1 l=1) could sink with nb near threshold. The injector therefore stayed on and clamped pb to nb at 0.61 V. The pull-up is now two long PMOS in series and the sense NMOS is w=8 l=1, so the injector turns off once nb rises. The ramp case is part of the ldo testbench transient (power-up of ldo B).
