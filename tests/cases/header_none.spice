* ss
.param temp=125
