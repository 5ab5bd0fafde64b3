# Varactor loss dominated the tank

The first core used four sky130_fd_pr__cap_var_lvt devices of w = 20 um, l = 0.5 um a side, coupled through 400 fF. The tank's differential parallel resistance at 4.6 GHz was 349 ohm with the pair off, and 551 ohm with the varactors removed, so the varactors alone loaded it with about 950 ohm. The start-up margin was 1.0 and the pair would not start at the default tail code.

The kit model gives these varactors a Q between 1 and 7 at 4 GHz in accumulation, and Q falls roughly with the square of the width because the gate resistance runs along w. The core now uses twenty devices of w = 8 um, l = 0.25 um a side (Q of 3.6 or more), in two groups behind 200 fF each. Each varactor instance costs simulation time because its charge is a behavioural expression, so the count was not raised further.
