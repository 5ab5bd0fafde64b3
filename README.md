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
 vdd 1.8 V ─► bias ─► ldo A ─► vdd_osc 1.20 V (oscillator, tail, choke tap, peak detector)
                    ├► ldo B ─► vdd_clk 1.60 V (outbuf, second div2, div8, div2_keeper, pfd, power_good)
                    └► ldo C ─► vdd_div 1.525 V (div2_drain and its dummy), from ldo B's input pin
```

## Results

Figures come from the schematic netlists in cells/ or from the loop model fitted to them, at the corner named, in
the sign-off run of commit adbd5e9 on a clean clone (the CI run named under Bench time) unless the row names
another run. None comes from an extracted layout, because no block is drawn yet. Jitter is an estimate from
simulated noise densities and the oscillator's simulated impulse sensitivity, not a periodic noise analysis.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| cover_low (GHz) | at most 3.92 | 3.609 | 3.432 | 3.81 | osc bench |
| cover_high (GHz) | at least 4.08 | 4.368 | 4.181 | 4.574 | osc bench |
| band_overlap (%) | at least 20 | 43.1 | 27.65 | 49.81 | osc bench |
| tank_swing (V, stretch) | at least 2.4 | 1.948, missed | 1.46, missed | 2.296, missed | osc bench, default tail code 40 |
| core_vgd (V, stretch) | at most 1.8 | 1.205 | 0.9452 | 1.416 | osc bench |
| ref_spur (dBc) | at most -42 | -79.61 | -81.61 | -78.49 | pump bench |
| phase_error (ps) | within 80 | -17.88 | 14.22 | -26.23 | pump bench |
| phase_error_mismatch (ps) | within 80, 10 samples | -57.1 to -3.9 |  |  | pump bench, seeded mismatch at tt |
| jitter (ps, estimate) | at most 1.5 (stretch 1.2) | 0.8322 |  |  | model bench at tt, noise budget |
| ripple_jitter (ps p-p) | at most 8 | 15.33, unmet |  |  | model bench at tt, ripple budget |
| phase_margin (deg) | at least 50 | 67.17 | 67.79 | 65.19 | model bench |
| bandwidth (MHz) | 0.9 to 2.1 | 1.168 | 0.9274 | 1.262 | model bench |
| lock_time (us) | at most 150 | 112.8 | 112.8 | 111.3 | model bench, lock from reset |
| lock_settle (us) | at most 10 | 1.576 | 2.128 | 1.296 | loop bench, settling run |
| lock_count | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs |
| lock_correction | 0.5 to 2.0 | 0.972 and 0.935 | 0.783 and 0.741 | 0.995 and 0.953 | loop bench, ten-cycle runs before and after lock |
| model_agreement (%) | at most 20 | 3.488 | 11.34 | 5.125 | loop bench against the model |
| power (mW) | at most 45 | 36.27 |  |  | loop bench, ten-cycle run |
| logic_bench, logic_reset, logic_cases | 0, 0, at least 6 | 0, 0, 16 |  |  | logic bench |
| flow rows and logic_power |  | not built yet |  |  | controller flow |

The calibrated tail code that the amplitude SAR reaches with the transistor peak detector is 34, 38 and 29 at tt, ss and ff in the osc bench, where the tank swings 1.64, 1.337 and 1.785 V. The loop bench runs the same SAR at its own lock voltage and reaches 34, 35 and 30, and its ten-cycle runs start at those codes. At tt the loop drew 1.929 mA from vdd, 9.494 mA through ldo A and 8.726 mA through ldo B. The jitter estimate at tt is 722.6 fs from the oscillator, 395.6 fs from the detector and pump, 63.3 fs from the filter, 60.8 fs from the gate bias, 57.5 fs from the regulator, 45.4 fs from the first divider's input amplifier, 26.3 fs from the detector's gates and 8.3 fs from the reference buffer, at the tail code 34 that the model's lock from reset ends at. Of the ripple figure, 13.53 ps comes from the first divider on the vdd pin.

Every row that is not met, and every part of the specification that is not built yet, stands in signoff/pending
with its best figure and reason. CI prints that list.

## Bench time

Wall time and ngspice core-minutes of each bench, from the .ci/run of commit adbd5e9 on a clean clone on this
8-core machine (2026-12-21, 14:35 to 15:42 UTC), where the benches run side by side and wait for the machine's
eight ngspice slots. The wall times include those waits. The whole .ci/run took 67 minutes (exit 0, SIGNOFF OPEN
on both configurations, every failure in the pending list, and the three planted faults caught), against the 35
minutes that design review L3 asks for and the 120 at which CI is stopped, so the bench cost stands in the
pending list.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc, minutes (core-minutes) | 8.0 (11.6) | 21.6 (21.6) | 7.8 (11.3) |
| pump | 2.7 (1.6) | 2.8 (1.7) | 3.3 (1.9) |
| model | 18.3 (45.3) | 14.1 (11.3) | 4.9 (7.1) |
| loop | 40.8 (73.6) | 49.8 (74.4) | 36.2 (69.9) |
| logic | 0.2 | | |

The ten mismatch samples of the pump bench took 2.3 to 4.9 minutes each (1.5 to 2.2 core-minutes). The model
bench at tt carries the jitter and ripple budgets. The loop bench spends most of its time in the amplitude SAR
(three rounds of three oscillator runs, 12 minutes at tt) and in the three ten-cycle runs at reltol 1e-4. The
faults took 8 minutes after the benches, most of it in the model bench at tt with the bias fault (7.9 minutes,
27.4 core-minutes). The peak detector bench feeds no locked row, so the sign-off does not run it; `make peakdet`
runs it at tt, and its page gives every corner.

## Getting started

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`. Two commands cover the daily work:

```
make test      # sets up (Verilog-A models, the controller for co-simulation, the Python environment), then runs the tests
make signoff   # the main job: every bench at every corner, judged against the specification's limits
```

`make signoff` runs `signoff run signoff/benco.toml`. The last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
`signoff run signoff/osc_core.toml` judges the drawn oscillator core, which is not drawn yet, so its row stands
open. To run one bench at one corner, use `signoff sim signoff/benco.toml <bench> --corner tt`, or the make
targets below.

| Target | What it runs |
|---|---|
| `make model`, `make loop`, `make peakdet` | That sign-off bench at tt |
| `make logic` | The controller's self-checking Icarus bench |
| `make rtl-check` | Yosys synthesis of the controller to generic cells |
| `make budgets` | The jitter and ripple budgets at tt from a model bench run's header and netlist |
| `make ldo-rejection CORNER=tt` | Regulator rejection from 1 kHz to 1 GHz (Regulator rejection page) |
| `make divider-speed`, `make logic-clocks`, `make outbuf` | Block runs outside CI, recorded under doc/ |
| `make crossings` | Each block's shortest bench at slow-cold and fast-hot, recorded in the crossings page |
| `make power-up`, `make power-up-repeats` | The transistor power-up run with the controller in d_cosim, and its design review F2 repeats (Power-up page) |
| `make plots` | The tuning curves and lock transient from a model bench run |

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off command. It runs every bench at every corner and judges the figures against the specification's limits; only SIGNOFF PASS is signed off |
| ngspice 45 | Every simulation, one thread a run, with d_cosim for the controller in the loop model |
| OpenVAF | Compiles the Verilog-A oscillator and pump models in models/ |
| Icarus Verilog | The logic bench, and the controller in the loop model through d_cosim |
| Yosys (with read_slang) | Synthesis check of the controller |
| Tcl 8.6 with tcltest | Benches, measurement code and its tests |
| Python 3 with numpy, scipy and matplotlib | The noise budget and the plots, in build/venv (`make venv`) |
| SKY130 PDK (sky130A) | Device models and the standard cells used at the block edges |
| make, patch | Build, and the planted faults of the sign-off |

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level benco.spice |
| rtl/ | The controller in SystemVerilog, one module a file |
| models/ | Verilog-A oscillator and pump models for the loop model and the settling run |
| benches/ | Sign-off benches (osc, peakdet, pump, model, loop, logic), their ngspice decks, and the runs outside CI |
| lib/ | Measurement code shared by the benches, the noise budget and the plot generator |
| tests/ | Tests of the measurement code, their input files in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | The datasheet, block pages, the design review table, plots, and a note for each design failure in doc/failures/ |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| osc | The oscillator with coil, choke, tail, bias, ldo A and every drain load, at every coarse band at both ends of vctrl, at the default and top tail codes, and at the code that the amplitude SAR reaches with the transistor peak detector, each from steady state, and ldo A's load sweep | cover_low_ghz, cover_high_ghz, overlap_pct, tank_vdiff_v, vgd_max_v, calibrated_code, and device stress per block on the drains |
| peakdet | The oscillator and peak detector at each tail code from steady state, closing in on the triode edge and amp_hi's rise | edge and trip amplitudes, trip_error_pct |
| pump | Kvco from two short oscillator runs, then pfd, cp, lpf and bias on transistors in a loop around the phase-domain oscillator, and the step of vctrl when cp_en rises; ten seeded mismatch samples at tt | spe_ps, spur_dbc, enable_step_mv, pump currents |
| model | Band table, Kvco, pump, filter, divider and buffer delays and the detector's trip code on transistors, fitted into the behavioural loop with the controller in Icarus; at tt also the jitter and ripple budgets | pm_deg, bw_mhz, lock_us, jitter_ps and ripple_pp_ps with their terms |
| loop | The settling run from the model's 500 ps phase step with pfd, cp, lpf and bias on transistors, its agreement with the model, and three ten-cycle runs on the whole top level from a steady-state snapshot | settle_us, agreement_pct, count_errors, correction_ratio, power_mw |
| logic | The controller's self-checking Icarus bench around a behavioural oscillator and detector | failures, unknown_outputs, cases |
