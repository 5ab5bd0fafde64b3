* ss
.param vdd = 1.71
