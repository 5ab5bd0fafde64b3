# First divider speed

This page is written by `make divider-speed` (benches/divider_speed.tcl), which runs outside CI.
Every figure comes from the schematic (cells/div2.spice and cells/div8.spice), with a sine source standing in
for the drains: 1.2 V DC, 0.67 V amplitude, through 100 ohm into the first div2's clock input. The first div2 is
loaded by the second div2, which drives div8. The second div2 and div8 run from a 1.6 V pin supply in place of ldo B.
A division is correct when every output period in the 48 input cycles after the first 2 ns lasts exactly two input periods
(four for the second div2). The first div2 must divide correctly up to the top band plus 5% (4.70 GHz).

## Highest frequency divided correctly

| Run | Process | Temperature | vdd | Highest correct | Required met |
|---|---|---|---|---|---|
| divider_speed ss_125 | ss | 125 C | 1.71 V | 5.30 GHz | yes |
| divider_speed ss_m40 | ss | -40 C | 1.71 V | 4.70 GHz | yes |
| divider_speed tt_25 | tt | 25 C | 1.8 V | 5.30 GHz | yes |
| divider_speed ff_m40 | ff | -40 C | 1.89 V | 5.30 GHz | yes |

## Every point

Bad periods count the output periods that did not last exactly the divide ratio. The input capacitance is the
first div2's load on the drain node at the fundamental, taken from the source current.

| Run | Input | First div2 bad periods | Second div2 bad periods | Input capacitance |
|---|---|---|---|---|
| divider_speed ss_125 | 3.60 GHz | 0 | 0 | 14.5 fF |
| divider_speed ss_125 | 4.00 GHz | 0 | 0 | 14.4 fF |
| divider_speed ss_125 | 4.45 GHz | 0 | 0 | 14.4 fF |
| divider_speed ss_125 | 4.70 GHz | 0 | 0 | 14.5 fF |
| divider_speed ss_125 | 5.00 GHz | 0 | 0 | 14.5 fF |
| divider_speed ss_125 | 5.30 GHz | 0 | 11 | 14.6 fF |
| divider_speed ss_m40 | 3.60 GHz | 0 | 0 | 11.7 fF |
| divider_speed ss_m40 | 4.00 GHz | 0 | 0 | 11.6 fF |
| divider_speed ss_m40 | 4.45 GHz | 0 | 0 | 11.6 fF |
| divider_speed ss_m40 | 4.70 GHz | 0 | 0 | 11.6 fF |
| divider_speed ss_m40 | 5.00 GHz | 23 | 11 | 11.7 fF |
| divider_speed ss_m40 | 5.30 GHz | 23 | 11 | 11.5 fF |
| divider_speed tt_25 | 3.60 GHz | 0 | 0 | 14.9 fF |
| divider_speed tt_25 | 4.00 GHz | 0 | 0 | 14.8 fF |
| divider_speed tt_25 | 4.45 GHz | 0 | 0 | 14.6 fF |
| divider_speed tt_25 | 4.70 GHz | 0 | 0 | 14.6 fF |
| divider_speed tt_25 | 5.00 GHz | 0 | 0 | 14.5 fF |
| divider_speed tt_25 | 5.30 GHz | 0 | 0 | 14.5 fF |
| divider_speed ff_m40 | 3.60 GHz | 0 | 0 | 16.3 fF |
| divider_speed ff_m40 | 4.00 GHz | 0 | 0 | 16.0 fF |
| divider_speed ff_m40 | 4.45 GHz | 0 | 0 | 15.8 fF |
| divider_speed ff_m40 | 4.70 GHz | 0 | 0 | 15.7 fF |
| divider_speed ff_m40 | 5.00 GHz | 0 | 0 | 15.6 fF |
| divider_speed ff_m40 | 5.30 GHz | 0 | 0 | 15.5 fF |
