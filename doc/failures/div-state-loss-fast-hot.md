# div2 loses its state at 125 MHz in ff at 125 C

A div2 clocked by a 125 MHz square wave (0 to 1.8 V, 100 ps edges, 50 ohm) divides correctly at tt, ss (125 C), ff (-40 C) and at tt, 125 C, but at the fast-hot crossing (ff models, 125 C, 1.89 V) it is wrong in 10 of 11 output periods. The low-threshold clocked PMOS devices leak about 0.6 uA/um with zero gate drive, so n1 and n2, which float for 4 ns while clk is high, drift past the next gate's threshold. Keepers were tried. A weak NMOS keeper on s3 is harmless, but keepers on n1 and n2 fight the precharge and cost the first div2 its 4.7 GHz at ss, -40 C, even when gated by clk. This case is unmet. The ref/2 and fb/2 instances would need a static divide-by-2 of their own, which changes the rule that all four instances are one cell.

The reference divider is now div2_static, a static master-slave stage on vdd, and the feedback divider that makes
cnt_clk is div2_keeper, a TSPC stage of its own with keepers and high-Vt clocked PMOS devices, so the first div2
keeps its speed. Both divide correctly at 125 MHz and at 12.5 MHz at ff, 125 C with vdd at 1.71 and 1.89 V, while
the plain div2 beside them is still wrong in 17 of 18 periods (doc/logic_clocks.md, `make logic-clocks`).
