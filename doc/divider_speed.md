# First divider speed

The first divider (div2_drain) and its dummy run from ldo C at 1.525 V. The cell takes a drain through a MIM
capacitor into two low-Vt NMOS stages with resistor loads, then a low-Vt inverter at its own trip point and a
driver clock a TSPC divide-by-2. Every stage biases itself through a high resistor, so that its input rests at
its own operating point and not at a level set by a supply. The same cell, as a dummy, loads the other drain.

This page is written by `make divider-speed` (benches/divider_speed.tcl, deck benches/divider_speed.sp), which
runs outside CI. Every figure comes from the schematic, at commit c211ad1. A sine of 0.30 V amplitude about 1.2 V, behind 100 ohm,
stands in for the drain. That is the smallest drain swing that the divider is designed for. The first divider
runs from ldo C with the bias block, both on vdd, so its supply is ldo C's own level at each corner and
temperature. It is loaded by the second div2, which drives div8, and both run from a 1.6 V pin supply in place
of ldo B. A division is correct when every output period in the 48 input cycles after the first 4 ns lasts exactly
two input periods (four for the second div2). The first divider must divide correctly up to the top band of its
process corner plus 5%, from the oscillator's sign-off run (4.45, 4.25 and 4.63 GHz at tt, ss and ff). The
sweep includes that frequency.

div8 is a twisted ring of four transmission-gate flops, all on the second div2's output (clk), and fb is
buffered from the last flop. It is timed at the same top frequencies over 160 input cycles. Every input of its
flops (qn3, q0, d2 and q2) must change at least 150 ps after a rising edge of clk and at least 150 ps
before the next, with no bad fb period against a ratio of 8. Both windows and fb's delay are timed at half of vdd_clk.

## Highest frequency divided correctly

| Run | Process | Temperature | vdd | ldo C | Highest correct | Required | Met |
|---|---|---|---|---|---|---|---|
| divider_speed ss_125 | ss | 125 C | 1.71 V | 1.531 V | 4.90 GHz | 4.46 GHz | yes |
| divider_speed ss_m40 | ss | -40 C | 1.71 V | 1.501 V | 4.70 GHz | 4.46 GHz | yes |
| divider_speed tt_25 | tt | 25 C | 1.8 V | 1.519 V | 5.30 GHz | 4.67 GHz | yes |
| divider_speed ff_m40 | ff | -40 C | 1.89 V | 1.505 V | 5.30 GHz | 4.86 GHz | yes |
| divider_speed ff_125 | ff | 125 C | 1.71 V | 1.533 V | 5.30 GHz | 4.86 GHz | yes |

## div8 timing

| Run | Input | Bad fb periods | Nearest input after clk | Nearest input before clk | fb after clk | Met |
|---|---|---|---|---|---|---|
| divider_speed ss_125 | 4.46 GHz | 0 | 235 ps (q2) | 506 ps (d2) | 402 ps | yes |
| divider_speed ss_m40 | 4.46 GHz | 0 | 244 ps (q0) | 481 ps (d2) | 421 ps | yes |
| divider_speed tt_25 | 4.67 GHz | 0 | 193 ps (q0) | 538 ps (d2) | 333 ps | yes |
| divider_speed ff_m40 | 4.86 GHz | 0 | 166 ps (q2) | 561 ps (d2) | 288 ps | yes |
| divider_speed ff_125 | 4.86 GHz | 0 | 159 ps (q2) | 569 ps (d2) | 277 ps | yes |

At tt, 25 C and 4 GHz, fb's delay after clk is 356.0 ps with vdd_clk at 1.55 V and 314.0 ps at
1.65 V, which is -420 ps/V.

## Load on the drain

The first divider's load on the drain at 4 GHz at tt is 8.21 fF with vdd at 1.71 V and
8.21 fF at 1.89 V, through ldo C, which is 0.012 fF/V of vdd for one divider.

## Every point

Bad periods count the output periods that did not last exactly the divide ratio. The input capacitance is the
first divider's load on the drain at the fundamental, taken from the source current. The current is the first
divider's draw from ldo C.

| Run | Input | First div2 bad periods | Second div2 bad periods | Input capacitance | ldo C current |
|---|---|---|---|---|---|
| divider_speed ss_125 | 3.60 GHz | 0 | 0 | 8.2 fF | 0.90 mA |
| divider_speed ss_125 | 4.00 GHz | 0 | 0 | 8.1 fF | 0.93 mA |
| divider_speed ss_125 | 4.45 GHz | 0 | 0 | 8.1 fF | 0.96 mA |
| divider_speed ss_125 | 4.46 GHz | 0 | 0 | 8.1 fF | 0.96 mA |
| divider_speed ss_125 | 4.70 GHz | 0 | 0 | 8.0 fF | 0.97 mA |
| divider_speed ss_125 | 4.90 GHz | 0 | 0 | 8.0 fF | 0.96 mA |
| divider_speed ss_125 | 5.10 GHz | 16 | 7 | 8.0 fF | 0.93 mA |
| divider_speed ss_125 | 5.30 GHz | 21 | 10 | 7.9 fF | 0.92 mA |
| divider_speed ss_m40 | 3.60 GHz | 0 | 0 | 8.4 fF | 0.87 mA |
| divider_speed ss_m40 | 4.00 GHz | 0 | 0 | 8.3 fF | 0.90 mA |
| divider_speed ss_m40 | 4.45 GHz | 0 | 0 | 8.3 fF | 0.92 mA |
| divider_speed ss_m40 | 4.46 GHz | 0 | 0 | 8.3 fF | 0.92 mA |
| divider_speed ss_m40 | 4.70 GHz | 0 | 0 | 8.2 fF | 0.92 mA |
| divider_speed ss_m40 | 4.90 GHz | 11 | 5 | 8.2 fF | 0.89 mA |
| divider_speed ss_m40 | 5.10 GHz | 22 | 11 | 8.2 fF | 0.83 mA |
| divider_speed ss_m40 | 5.30 GHz | 23 | 11 | 8.1 fF | 0.79 mA |
| divider_speed tt_25 | 3.60 GHz | 0 | 0 | 8.3 fF | 0.98 mA |
| divider_speed tt_25 | 4.00 GHz | 0 | 0 | 8.2 fF | 1.02 mA |
| divider_speed tt_25 | 4.45 GHz | 0 | 0 | 8.2 fF | 1.05 mA |
| divider_speed tt_25 | 4.67 GHz | 0 | 0 | 8.1 fF | 1.07 mA |
| divider_speed tt_25 | 4.70 GHz | 0 | 0 | 8.1 fF | 1.07 mA |
| divider_speed tt_25 | 4.90 GHz | 0 | 0 | 8.1 fF | 1.08 mA |
| divider_speed tt_25 | 5.10 GHz | 0 | 0 | 8.1 fF | 1.10 mA |
| divider_speed tt_25 | 5.30 GHz | 0 | 0 | 8.1 fF | 1.11 mA |
| divider_speed ff_m40 | 3.60 GHz | 0 | 0 | 8.2 fF | 1.06 mA |
| divider_speed ff_m40 | 4.00 GHz | 0 | 0 | 8.2 fF | 1.10 mA |
| divider_speed ff_m40 | 4.45 GHz | 0 | 0 | 8.1 fF | 1.15 mA |
| divider_speed ff_m40 | 4.70 GHz | 0 | 0 | 8.1 fF | 1.17 mA |
| divider_speed ff_m40 | 4.86 GHz | 0 | 0 | 8.1 fF | 1.18 mA |
| divider_speed ff_m40 | 4.90 GHz | 0 | 0 | 8.1 fF | 1.19 mA |
| divider_speed ff_m40 | 5.10 GHz | 0 | 0 | 8.1 fF | 1.20 mA |
| divider_speed ff_m40 | 5.30 GHz | 0 | 0 | 8.0 fF | 1.22 mA |
| divider_speed ff_125 | 3.60 GHz | 0 | 0 | 8.0 fF | 1.14 mA |
| divider_speed ff_125 | 4.00 GHz | 0 | 0 | 7.9 fF | 1.18 mA |
| divider_speed ff_125 | 4.45 GHz | 0 | 0 | 7.9 fF | 1.23 mA |
| divider_speed ff_125 | 4.70 GHz | 0 | 0 | 7.9 fF | 1.25 mA |
| divider_speed ff_125 | 4.86 GHz | 0 | 0 | 7.9 fF | 1.27 mA |
| divider_speed ff_125 | 4.90 GHz | 0 | 0 | 7.9 fF | 1.27 mA |
| divider_speed ff_125 | 5.10 GHz | 0 | 0 | 7.8 fF | 1.28 mA |
| divider_speed ff_125 | 5.30 GHz | 0 | 0 | 7.8 fF | 1.30 mA |
