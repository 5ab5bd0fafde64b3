# Logic clock dividers

The controller's clock (clk) comes from div2_static, a static master-slave divider on vdd fed by the reference.
The band-search counter's clock (cnt_clk) comes from div2_keeper, a TSPC divider on vdd_clk with a keeper on
every node that floats in either clock phase. A TSPC stage without keepers (div2) loses its state at 125 MHz at
ff, 125 C, because its floating nodes leak away within a half-period.

This page is written by `make logic-clocks` (benches/logic_clocks.tcl, deck benches/logic_clocks.sp), which runs
outside CI. Every figure comes from the schematic. The reference and the feedback clock are driven through
50 ohm with 100 ps edges, and each output drives a kit clkbuf_4. The cnt_clk stage normally runs from ldo B at
1.6 V, and the cases at 1.71 V and 1.89 V run it from the chip supply to bracket the leakage. The plain TSPC stage
runs beside the keeper stage on the same input as a reference. A bad period is an output period that does not
last exactly two input periods, counted over 18 input periods after the first two.

| Run | Process | Temperature | vdd | cnt_clk supply | Input | clk divider bad periods | cnt_clk divider bad periods | Without keepers |
|---|---|---|---|---|---|---|---|---|
| logic_clocks ff_125_1.71_1.6_8ns | ff | 125 C | 1.71 V | 1.6 V | 125.0 MHz | 0 | 0 | 17 |
| logic_clocks ff_125_1.71_1.6_80ns | ff | 125 C | 1.71 V | 1.6 V | 12.5 MHz | 0 | 0 | 242 |
| logic_clocks ff_125_1.89_1.6_8ns | ff | 125 C | 1.89 V | 1.6 V | 125.0 MHz | 0 | 0 | 17 |
| logic_clocks ff_125_1.89_1.6_80ns | ff | 125 C | 1.89 V | 1.6 V | 12.5 MHz | 0 | 0 | 236 |
| logic_clocks ff_125_1.71_1.71_8ns | ff | 125 C | 1.71 V | 1.71 V | 125.0 MHz | 0 | 0 | 17 |
| logic_clocks ff_125_1.71_1.71_80ns | ff | 125 C | 1.71 V | 1.71 V | 12.5 MHz | 0 | 0 | 289 |
| logic_clocks ff_125_1.89_1.89_8ns | ff | 125 C | 1.89 V | 1.89 V | 125.0 MHz | 0 | 0 | 17 |
| logic_clocks ff_125_1.89_1.89_80ns | ff | 125 C | 1.89 V | 1.89 V | 12.5 MHz | 0 | 0 | 323 |
| logic_clocks ff_m40_1.89_1.6_8ns | ff | -40 C | 1.89 V | 1.6 V | 125.0 MHz | 0 | 0 | 0 |
| logic_clocks ff_m40_1.89_1.6_80ns | ff | -40 C | 1.89 V | 1.6 V | 12.5 MHz | 0 | 0 | 0 |
| logic_clocks ss_m40_1.71_1.6_8ns | ss | -40 C | 1.71 V | 1.6 V | 125.0 MHz | 0 | 0 | 0 |
| logic_clocks ss_m40_1.71_1.6_80ns | ss | -40 C | 1.71 V | 1.6 V | 12.5 MHz | 0 | 0 | 0 |
| logic_clocks ss_125_1.71_1.6_8ns | ss | 125 C | 1.71 V | 1.6 V | 125.0 MHz | 0 | 0 | 0 |
| logic_clocks ss_125_1.71_1.6_80ns | ss | 125 C | 1.71 V | 1.6 V | 12.5 MHz | 0 | 0 | 15 |
| logic_clocks tt_25_1.8_1.6_8ns | tt | 25 C | 1.8 V | 1.6 V | 125.0 MHz | 0 | 0 | 0 |
| logic_clocks tt_25_1.8_1.6_80ns | tt | 25 C | 1.8 V | 1.6 V | 12.5 MHz | 0 | 0 | 0 |
