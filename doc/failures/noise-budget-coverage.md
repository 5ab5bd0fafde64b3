# Budget coverage of the later dividers and ldo C's load

The jitter budget's edge noise covers the reference buffer, the detector's gates and the first divider's
input amplifier (13.9 fs at tt, model bench at c211ad1, schematic, estimate). It leaves out the second
divider, div8, the first divider's latches and the detector's reset path. The ripple budget left out div8's
delay on vdd_clk (-420 ps/V at tt in the divider speed record, behind ldo B's rejection) and the first
dividers' load on ldo C (pending list, noise-coverage).

## Ripple budget

div8 now hangs on the second divider in the ripple budget's delay deck, with fb loaded by the counter
divider, the detector's input inverter and the inverter behind it, and 8 fF of wire, as in the top level.
Its delay from the second divider's output to fb, per volt of vdd_clk, adds to the second divider's in the
feedback term, which the loop passes through G/(1 + G). Only the detector's first two gates are copied,
because the whole detector on fb doubled the deck's time. The three delay runs now go side by side, and
each of them takes 2.3 times as long as before (29 against 12.7 core-seconds, hand runs at tt on the files of
the model bench run of dcffd10 under the sign-off's ngspice settings), about 0.8 core-minutes more for the
budget at tt. In the model bench at tt on dcffd10 with this deck, div8's delay moves by -440.1 ps/V (-420 ps/V
in the divider speed record), the second divider's by -139.8 ps/V with div8 on its output (-107.9 ps/V
without), and the feedback term of the ripple figure rises from 0.046 to 0.249 ps of 0.873 ps.

The first dividers' load on the drains moves by 0.012 fF per volt of vdd through ldo C (divider speed
record, Load on the drain, tt). Both dividers together put half of that across the drains, which the drain
transformer (kC = 1.431) divides by kC^2 at the tank. Against the tank's 0.864 pF (R = 406.9 Ohm, Q = 8.857 at
4.008 GHz, model bench at tt of dcffd10) this pushes the frequency by about -7 Hz per volt of vdd, against
0.058 MHz/V from the pin for every other path. The term is left out, and the page says so.

## Jitter budget

The second divider, div8 and the first divider's latches are still left out. Their inputs are full-swing
edges of 20 to 50 ps, so each adds timing noise of the kind that the detector's gates give, and they would
need their own stages in the edge noise deck, with their input slopes from a transient of the divider chain.
The detector's reset path ends both pulses together and moves no net charge, so it stays out. The row stays
open.
