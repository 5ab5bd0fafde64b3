# Benco

Benco is a 4.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V. It clocks the forwarded-clock lane of an
8 Gb/s-per-pin DDR die-to-die transmitter from a 125 MHz reference. The oscillator is an NMOS cross-coupled LC
oscillator whose tank is fully decoupled from the pair by capacitive transformers of MIM capacitors, so that the
tank can swing more than the pair's 1.8 V devices tolerate. A regulator of its own feeds the oscillator, and a
SystemVerilog controller brings the loop up from reset: band search, amplitude calibration and lock detection.

```
 ref 125 MHz ─► pfd ─ up/dn ─► cp ─► lpf ─ vctrl ─► osc_core ◄─► coil (tank, pi model)
 (50 ohm, 100 ps)  ▲   └ pe ─┐          ▲ hold       │  ▲ ▲
                   │         │          │            │  │ └── osc_tail (6-bit code, replica gate bias)
                   │ fb      │          │            │  └──── choke (drain feed, pi model)
                   │ 125 MHz │          │            ├─ drv ─► outbuf ─► clk_p / clk_n (250 fF each)
                   │         │          │            ├─ drv ─► div2_drain ─► div2 ─► div8 ───────────┐
                   │         │          │            ├─ drv_n ─► div2_drain (dummy)                   │
                   └─────────┼──────────┼────────────┼──────────────────────────────────────────────┘
                             │          │            └─ drains, gates ─► peakdet ─► amp_hi
 ref ─► div2_static ─► clk 62.5 MHz ─► ctrl (SystemVerilog) ◄── amp_hi, pe, cnt_clk ◄── div2_keeper ◄── fb
                                 │       ▲ rst_n ◄── power_good ◄── rst_pin
                                 │ coarse[3:0] fine[2:0] bias[5:0] hold cp_en ldo_en
 vdd 1.8 V ─► bias ─► ldo A ─► vdd_osc 1.20 V (oscillator, tail, choke tap, peak detectors; their comparison on vdd)
                    ├► ldo B ─► vdd_clk 1.60 V (outbuf, second div2, div8, div2_keeper, pfd, power_good)
                    └► ldo C ─► vdd_div 1.525 V (div2_drain and its dummy), from ldo B's input pin
```

## Results

The oscillator core is drawn (layout/osc_core.tcl) and every bench simulates its extraction, with capacitance
only and parallel fingers merged. The other blocks are their schematic netlists in cells/. Figures come from the
sign-off run of commit 1b1dd1e on a clean clone at the corner named, unless the row names another run. The
osc, pump, model and loop figures are therefore on the extracted core, and the sign-off's own table calls them
"on the schematic" because the other sixteen blocks are. Jitter is an estimate from simulated noise densities
and the oscillator's simulated impulse sensitivity, not a periodic noise analysis.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| cover_low (GHz) | at most 3.92 | 3.649 | 3.482 | 3.833 | osc bench |
| cover_high (GHz) | at least 4.08 | 4.33 | 4.167 | 4.511 | osc bench |
| core_cover_high (GHz) | at least 4.08 | 4.33 | 4.167 | 4.511 | core bench (signoff/osc_core.toml) |
| band_overlap (%) | at least 20 | 35.99 | 22.88 | 43.48 | osc bench |
| tank_swing (V, stretch) | at least 2.4 | 1.571, missed | 1.41, missed | 1.751, missed | osc bench, calibrated tail code |
| core_vgd (V, stretch) | at most 1.8 | 1.039 | 0.9378 | 1.171 | osc bench, calibrated tail code |
| ref_spur (dBc) | at most -42 | -79.2 | -83.59 | -78.46 | pump bench |
| phase_error (ps) | within 80 | -6.887 | 15.62 | -13.27 | pump bench |
| phase_error_mismatch (ps) | within 80, 10 samples | -41.83 to -0.4997 | -32.31 to 21.94 | -44.92 to -8.364 | pump bench, seeded mismatch; ss and ff from make pump-mismatch at ec73186 |
| pump_current_up, pump_current_dn (uA) | 150 to 250 | 196.8, 196.9 | 169.9, 171.4 | 227.5, 225.8 | pump bench, the project's own rows |
| jitter (ps, estimate) | at most 1.5 (stretch 1.2) | 0.2026 |  |  | model bench at tt, noise budget |
| ripple_jitter (ps p-p) | at most 8 | 0.8943 |  |  | model bench at tt, ripple budget |
| phase_margin (deg) | at least 50 | 67.81 | 69.09 | 68.21 | model bench |
| bandwidth (MHz) | 0.9 to 2.1 | 1.546 | 0.9391 | 1.51 | model bench |
| lock_time (us) | at most 150 | 112.8 | 112.8 | 111.3 | model bench, lock from reset |
| lock_settle (us) | at most 10 | 1.728 | 2.296 | 1.528 | loop bench, settling run |
| lock_count | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs |
| lock_correction | 0.5 to 2.0 | 0.9173 and 0.8579 | 0.856 and 0.8107 | 0.9296 and 0.8693 | loop bench, ten-cycle runs before and after lock |
| model_agreement (%) | at most 20 | 3.783 | 8.885 | 5.405 | loop bench against the model |
| power (mW) | at most 45 | 38.04 |  |  | loop bench, ten-cycle run |
| logic_bench, logic_reset, logic_cases | 0, 0, at least 16 | 0, 0, 19 |  |  | logic bench |
| flow_drc, flow_antenna | 0, 0 | 0, 0 |  |  | flow bench, routed layout (router and KLayout) |
| flow_setup, flow_hold (ns) | at least 0 | 3.293, 0.0952 |  |  | flow bench, worst of slow and fast, 5% derate |
| logic_power (mW, stretch) |  | 2.819 |  |  | flow bench, typical, vectorless estimate |
| total_power_mw (goal) | at most 45 | 40.86 |  |  | power plus logic_power |

The drawn core takes 44,491 um2 (the sign-off's osc_core.area_um2), and its extraction puts 2,380 fF of wiring
capacitance on its nets (osc_core.wiring_fF), about 160 fF on each tank node, 180 fF on each drain and 105 fF on each gate
(the Layout page). Its configuration passes LVS, extraction and the core bench at every corner. KLayout's DRC
deck passes it, and Magic's full rules mark the 40 varactor gates as taps without a contact, a mark that the
kit's own varactor cell gives alone, so that item stands as a tool row in the pending list.

The pump current rows are the project's own, in signoff/benco.toml: the architecture sets Icp at 200 uA, and a
current outside 150 to 250 uA would move the loop gain past its window. The calibrated tail code that the
amplitude SAR reaches with the transistor peak detector is 32, 38 and 28 at tt, ss and ff in the osc bench, and
tank_swing and core_vgd are read there. The loop bench runs the same SAR at its own lock point and reaches 33,
34 and 30, and its ten-cycle runs start at those codes. The loop locks on the fine code that the band search
leaves (5, 4 and 5 at tt, ss and ff), and Kvco is read 50 mV either side of the lock voltage there: 89.32,
52.87 and 86.59 MHz/V at 0.818, 0.984 and 0.926 V in the model bench. Icp R Kvco then lies 7.6% above, 35.5%
below and 3.2% above the loop gain that puts the crossover at 1.5 MHz, so ss falls 40% below tt, outside the
architecture's window of -27% to +37% about tt (pending list), and its bandwidth of 0.939 MHz is just inside
the 0.9 MHz limit. At tt the loop drew 0.6551 mA from vdd, 9.177 mA through ldo A and 11.3 mA through ldo B
and ldo C together.

The jitter estimate at tt is 176.8 fs from the detector and pump, 62.6 fs from the filter, 44.2 fs from the
oscillator (pair 37.9, tank 19.9, tail 11.0), 41.6 fs from the gate bias, 34.4 fs from the regulator, 27.0 fs
from the detector's gates, 14.7 fs from the first divider's input amplifier and 8.5 fs from the reference
buffer. The budget prints a hand estimate beside every term; the page on the jitter and ripple budgets compares
them. The gate bias pushing is read from offsets of 10 mV either side of the operating point, +13.66 MHz/V,
because the frequency peaks close to it (the one-sided chord over +10 mV reads -6.1 MHz/V). The ripple figure takes div8's delay on vdd_clk (-495 ps/V),
and the first divider's term is 0.1721 ps. Every device on the drains stays within the 1.98 V rule at the
calibrated and the top code at every corner, the worst being the peak detector at 1.94 V at the top code at ff.

The controller runs through the stock OpenROAD flow on sky130hd (flow/) in a die of 205.84 um square
(42,370 um2, 24,361 um2 of standard cells), with no DRC or antenna violations, and 3.293 ns of
setup and 0.095 ns of hold slack, the worst of the slow and fast corners with a 5% derate. Its power of
2.819 mW is a vectorless estimate at OpenSTA's default activity. The sign-off of signoff/benco.toml in this run
ended SIGNOFF PASS. The datasheet (doc/datasheet.md) gives every row at tt, ss and ff with its source, the power
of each supply pin, the areas and the plots.

Every row that is not met, and every part of the specification that is not built yet, stands in signoff/pending
with its best figure and reason. CI prints that list.

## Bench time

Wall time and ngspice core-minutes of each bench, from the .ci/run of commit 1b1dd1e on a clean clone on this
8-core machine (2026-12-24, 06:09 UTC). The two configurations run side by side. The sign-off of
signoff/benco.toml starts every bench command at once (`-j 24`), and their ngspice runs share eight slots with
the core bench's. Each bench is due at half of its time limit, and a run waiting for a slot is served in the
order of the latest time at which its bench can start the work it still plans and be done when due. The wall
times include the waits. The whole .ci/run took 56.2 minutes: 54.7 of them the sign-off of signoff/benco.toml,
with the four planted faults caught in 6.3 minutes after its benches, and 5.0 the drawn core's configuration
beside it (exit 0, SIGNOFF PASS on signoff/benco.toml, SIGNOFF OPEN on the drawn core's configuration with its
tool row in the pending list). The benches used about 355 core-minutes with the flow's CPU minutes. That is
over the 40.3 minutes and 245 core-minutes of the run of 68afe64, and most of the rise is the machine: the loop
bench of 195892a, unchanged since 68afe64, took 62.0 core-minutes alone at ff on the same day against 40.5 in
that run. The pump bench's open-loop balance runs add about a core-minute to each of its 13 runs. The osc bench
ended at 31.7 of its 35 minutes, so this run stands in the pending list.

| Bench (limit) | tt | ss | ff |
|---|---|---|---|
| osc (35 minutes), minutes (core-minutes) | 31.7 (9.7) | 31.3 (19.7) | 30.2 (10.6) |
| pump (25) | 17.3 (3.7) | 15.8 (3.7) | 17.7 (4.2) |
| model (45) | 34.6 (29.9) | 31.1 (15.5) | 25.9 (8.4) |
| loop (60) | 45.4 (56.3) | 48.3 (66.5) | 41.3 (63.1) |
| core (20, signoff/osc_core.toml) | 3.8 (3.1) | 4.7 (3.3) | 3.5 (3.9) |
| logic (5) | 0.3 | | |
| flow (13), minutes (CPU minutes) | 10.9 (11.7) | | |

The ten mismatch samples of the pump bench took 15.9 to 17.8 minutes each (3.3 to 7.0 core-minutes), most of it
waiting for a slot. The model bench at tt carries the jitter and ripple budgets, which start beside its lock
run. The loop bench spends most of its core-minutes in its three ten-cycle runs at reltol 1e-4. The faults are judged by the pump, logic and
model benches: the bias fault read an UP current far below the pump current rows' floor of 150 uA, and the
regulator bias fault, a tenth of the error amplifier's current in every regulator, ran the model bench at tt
again. The drawn core's fault, the gate transformer drawn uncrossed, failed LVS. The peak detector bench feeds no
row, so the sign-off does not run it; `make peakdet` runs it at tt, and its page gives every corner.

## Getting started

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`. Two commands cover the daily work:

```
make test      # sets up (Verilog-A models, the controller for co-simulation, the Python environment), then runs the tests
make signoff   # the main job: every bench at every corner, judged against the specification's limits
```

`make signoff` runs `signoff run signoff/benco.toml -j 24` and then the drawn core's configuration. The first starts every bench command at once and leaves the
sharing of the cores to the benches' ngspice queue. The last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
`signoff run signoff/osc_core.toml` judges the drawn oscillator core: DRC, LVS, extraction and its core bench
at every corner. Both configurations simulate the core's merged extraction, which `make all` draws and
extracts first (`make layout`, `make extract`). To run one bench at one corner, use `signoff sim signoff/benco.toml <bench> --corner tt`, or the make
targets below.

| Target | What it runs |
|---|---|
| `make model`, `make loop`, `make peakdet` | That sign-off bench at tt |
| `make logic` | The controller's self-checking Icarus bench |
| `make rtl-check` | Yosys synthesis of the controller to generic cells |
| `make budgets` | The jitter and ripple budgets at tt from a model bench run's header and netlist |
| `make ldo CORNER=tt` | The regulator and bias bench: DC and dropout, rejection and loop gain, power-up and soft start, and vdd_clk under the output buffer, on the header and netlist of the osc bench's last `signoff sim` at that corner |
| `make ldo-rejection CORNER=tt` | Regulator rejection from 10 kHz to 100 MHz at no load and full load, also at the crossings (Regulator rejection page) |
| `make flow` | The controller through the stock OpenROAD flow on sky130hd, in build/flow |
| `make datasheet RUN=build/signoff/benco` | Rewrites the datasheet's results, power and area tables and its plots from a finished sign-off run of both configurations |
| `make divider-speed`, `make logic-clocks`, `make outbuf` | Block runs outside CI, recorded under doc/ |
| `make pump-mismatch` | The pump bench with ten seeded mismatch samples at tt, ss and ff, recorded in the Static phase error under mismatch page |
| `make crossings` | Each block's shortest bench at slow-cold and fast-hot, recorded in the crossings page |
| `make power-up`, `make power-up-repeats` | The transistor power-up run with the controller in d_cosim, and its design review F2 repeats (Power-up page) |
| `make plots` | The tuning curves and lock transient from a model bench run |
| `make layout`, `make extract` | The oscillator core drawn by Magic, and its extraction with parallel fingers merged (Layout page) |
| `make layout-plot` | The picture of the drawn core in doc/ |

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off command. It runs every bench at every corner and judges the figures against the specification's limits; only SIGNOFF PASS is signed off |
| ngspice 45 | Every simulation, one thread a run, with d_cosim for the controller in the loop model |
| OpenVAF | Compiles the Verilog-A oscillator and pump models in models/ |
| Icarus Verilog | The logic bench, and the controller in the loop model through d_cosim |
| Yosys (with read_slang) | Synthesis check of the controller |
| OpenROAD-flow-scripts (OpenROAD, Yosys, KLayout) at `$FLOW_HOME` | The controller's flow on sky130hd and its DRC |
| Tcl 8.6 with tcltest and tcllib | Benches, measurement code and its tests, and the datasheet's tables |
| Python 3 with numpy, scipy and matplotlib | The noise budget and the plots, in build/venv (`make venv`) |
| SKY130 PDK (sky130A) | Device models, the device generators of the drawn core, and the standard cells used at the block edges |
| Magic 8.3 | Draws the oscillator core from the kit's device generators; the sign-off also runs it for DRC, LVS and extraction, with netgen and KLayout |
| KLayout's Python ($PYTHON_EXE) | The picture of the drawn core |
| make, patch | Build, and the planted faults of the sign-off |

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level benco.spice |
| layout/ | The Magic script that draws the oscillator core |
| rtl/ | The controller in SystemVerilog, one module a file |
| flow/ | The controller's OpenROAD flow configuration, constraints and report script |
| models/ | Verilog-A oscillator and pump models for the loop model and the settling run |
| benches/ | Sign-off benches (osc, peakdet, pump, model, loop, logic, flow), their ngspice decks (osc_*, pump_*, core_blocks, loop_*, model_*, noise_*, ripple_*), and the runs outside CI |
| lib/ | Measurement code shared by the benches (lib/bench.tcl holds their start-up, progress, deck placement and background runs), the noise budget, the datasheet's table generator and the plot generators |
| tests/ | Tests of the measurement code, their input files in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | The datasheet, block pages, the design review table, plots, and a note for each design failure in doc/failures/ |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| osc | The oscillator with coil, choke, tail, bias, ldo A and every drain load, at every coarse band at both ends of vctrl, at the default and top tail codes, and at the code that the amplitude SAR reaches with the transistor peak detector, each from steady state, and ldo A's load sweep | cover_low_ghz, cover_high_ghz, overlap_pct, tank_vdiff_v, vgd_max_v, calibrated_code, and device stress per block on the drains |
| peakdet | The oscillator and peak detector at each tail code from steady state, closing in on the triode edge and amp_hi's rise | edge and trip amplitudes, trip_error_pct |
| pump | Kvco from two short oscillator runs, then pfd, cp, lpf, bias and ldo B on transistors in a loop around the phase-domain oscillator, with fb from div8's output stage on vdd_clk, started at the balance that two open-loop runs find, and the step of vctrl when cp_en rises; ten seeded mismatch samples at tt | spe_ps, spur_dbc, enable_step_mv, pump currents |
| model | Band table, Kvco, pump, filter, divider and buffer delays and the detector's trip code on transistors, fitted into the behavioural loop with the controller in Icarus; at tt also the jitter and ripple budgets | pm_deg, bw_mhz, lock_us, jitter_ps and ripple_pp_ps with their terms |
| loop | The settling run from the model's 500 ps phase step with pfd, cp, lpf and bias on transistors, its agreement with the model, and three ten-cycle runs on the whole top level from a steady-state snapshot | settle_us, agreement_pct, count_errors, correction_ratio, power_mw |
| core | The drawn core's extraction with coil, choke, tail, bias, the regulators and every drain load as schematic, at every coarse band at both ends of vctrl (signoff/osc_core.toml) | cover_high_ghz |
| logic | The controller's self-checking Icarus bench around a behavioural oscillator and detector | failures, unknown_outputs, cases |
| flow | The controller through the stock OpenROAD flow on sky130hd, KLayout DRC, and a report at slow, fast and typical | drc_errors, antenna_violations, setup_slack_ns, hold_slack_ns, power_mw |
