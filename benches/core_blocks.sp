* Drawn core with its surrounding blocks from their schematics

.include core.spice
.include ../cells/pfd.spice
.include ../cells/cp.spice
.include ../cells/lpf.spice
.include ../cells/osc_tail.spice
.include ../cells/coil.spice
.include ../cells/choke.spice
.include ../cells/div2.spice
.include ../cells/div2_drain.spice
.include ../cells/div2_keeper.spice
.include ../cells/div2_static.spice
.include ../cells/div8.spice
.include ../cells/bias.spice
.include ../cells/ldo.spice
.include ../cells/outbuf.spice
.include ../cells/peakdet.spice
.include ../cells/power_good.spice
