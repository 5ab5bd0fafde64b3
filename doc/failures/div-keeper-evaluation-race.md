# Keepers on n1 and n2 race the evaluation of the cnt_clk divider

The first div2_keeper held each of n1, n2 and s3 with a weak inverter from a node that is its complement while
clk is high. At ff, 125 C (logic_clocks bench, schematic) it then divided wrongly in 8 of 9 periods at 125 MHz.
When clk rises with n1 high, n2 is still high for a moment, so the NMOS keeper on n1 turns on and discharges the
small n1 node within about 100 ps, before n2 has fallen. n2 then stops near 1.25 V and the stage never toggles.
Longer keepers (4 um) did not help, because n1 holds only about 2 fF.

The fix keeps only the keepers that hold a high level (PMOS on n1 gated by n2, PMOS on n2 gated by s3) and the
weak inverter on s3, and makes the two clocked PMOS devices (xmp2, xmp3) high-Vt, so that a node floating low
leaks up too slowly to matter. The stage now divides correctly at 125 MHz and at 12.5 MHz at ff, 125 C with
its supply at 1.6, 1.71 and 1.89 V (doc/logic_clocks.md).
