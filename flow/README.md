# Controller flow

The controller ctrl (rtl/) is hardened on sky130hd with the stock OpenROAD-flow-scripts, from synthesis to the
final GDS. Yosys reads the SystemVerilog through its built-in slang front end with SYNTH_ARGS = -noabc. The die is
square at 55% core utilization with a 4 um margin between the core and the die edge. The flow places, builds both
clock trees and routes on two threads (NUM_CORES = 2), and repairs setup and hold at the slow and fast corners
together, with a hold margin of 0.1 ns.

| File | Contents |
|---|---|
| config.mk | The flow's design configuration |
| ctrl.sdc | Clocks, port delays, derates and the crossing exceptions |
| report.tcl | The sign-off report on the final database: slack at each corner, typical power, antennas and area |

## Running the flow

You run the flow with `make flow`, which works in build/flow, or as the sign-off's command bench with
`signoff sim signoff/benco.toml flow`, which works in the bench's run folder. Either one clears the earlier run's
results first, because make would otherwise keep them. Nothing is written into the repository. The bench runs the
flow to its final layout, then the flow's KLayout DRC, then report.tcl in OpenROAD, and prints the figures below.
A report that is missing or cannot be read fails the bench.

The flow's `make lvs` fails as installed, so the controller has no LVS run.

## Corners

| Corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup and hold repair, setup_slack_ns, hold_slack_ns |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold repair, setup_slack_ns, hold_slack_ns |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | power_mw only |

Both repair corners lie outside the 1.71 to 1.89 V of vdd, so the slack is judged with margin on the supply.
The parasitics come from OpenRCX on the routed layout.

## Constraints

Both clocks (clk and cnt_clk) are 62.5 MHz (16 ns) with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every
cell and net delay is derated by 5%, early and late. The register port and every output are timed against clk with
4 ns of outside delay and no hold allowance. Inputs are driven by sky130_fd_sc_hd__buf_4 and outputs load 10 fF.

Two kinds of path carry exceptions. The Gray count from cnt_clk into the two-flop synchroniser on clk is held to
one period with clock latency ignored, and its hold check is dropped. The asynchronous inputs (amp_hi, pe and
rst_n) are held to one period into their synchronisers, with no hold check. The SDC names only ports and clocks.

## Figures

| Figure | Read from | Rule |
|---|---|---|
| drc_errors | the router's 5_route_drc.rpt, checked against the last count in its log, plus the markers in KLayout's 6_drc.lyrdb | sum of both |
| antenna_violations | check_antennas on 6_final.odb, in signoff.rpt | nets in violation |
| setup_slack_ns | signoff.rpt, checked against 6_finish.rpt within 0.01 ns | worst of slow and fast |
| hold_slack_ns | signoff.rpt | worst of slow and fast |
| power_mw | report_power at the typical corner, in signoff.rpt | total |

The power is a vectorless estimate at OpenSTA's default switching activity, with both clocks at 62.5 MHz.

## Results

These figures come from `signoff sim signoff/benco.toml flow` on the routed layout with extracted parasitics.

| Item | Value |
|---|---|
| Die | 205.84 x 205.84 um (42,370 um2) |
| Standard cells, fill left out | 24,361 um2 in 2,925 cells, 518 of them taps |
| Router and KLayout DRC | 0 and 0 |
| Antenna violations | 0 |
| Setup slack, slow and fast | 3.293 ns and 9.465 ns |
| Hold slack, slow and fast | 0.287 ns and 0.095 ns |
| Power at typical | 2.819 mW |
| Wall time (CPU time) | 6.0 minutes (9.2 minutes) beside other work at a load of about 12 |
