# Benco

Benco is a 4.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V. It clocks the forwarded-clock lane of an
8 Gb/s-per-pin DDR die-to-die transmitter from a 125 MHz reference. The oscillator is an NMOS cross-coupled LC
oscillator whose tank is fully decoupled from the pair by capacitive transformers of MIM capacitors, so that the
tank can swing more than the pair's 1.8 V devices tolerate. A regulator of its own feeds the oscillator.

```
 ref 125 MHz ─► pfd ─ up/dn ─► cp ─► lpf ─ vctrl ─► osc_core ◄─► coil (tank, pi model)
 (50 ohm, 100 ps)  ▲   └ pe                          │    ▲
                   │ fb 125 MHz                      │    └──── choke (drain feed, pi model)
                   │                                 ├─ drv ─► outbuf ─► clk_p / clk_n (250 fF each)
                   └──── div8 ◄── div2 ◄── div2 ◄────┘
 ref ─► div2 ─► clk 62.5 MHz           fb ─► div2 ─► cnt_clk          (for the controller, not built yet)
 vdd 1.8 V ─► bias ─► ldo A ─► vdd_osc 1.20 V (oscillator, tail, choke tap)
                    └► ldo B ─► vdd_clk 1.60 V (outbuf, later dividers, pfd)
```

## Results

Figures are from the schematic, at the corner named, and come from the sign-off run of commit d7f53ab on a
clean clone (CI run of this change).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| cover_low (GHz) | at most 3.92 | 3.631 | 3.450 | 3.846 | osc bench |
| cover_high (GHz) | at least 4.08 | 4.439 | 4.252 | 4.633 | osc bench |
| band_overlap (%) | at least 20 | 47.7 | 39.3 | 46.6 | osc bench |
| tank_swing (V, stretch) | above 2.4 | 1.89, unmet | 0.80, unmet | 2.62 | osc bench, default tail code 40 |
| core_vgd (V, stretch) | at most 1.8 | 1.36 | 1.08 | 1.68 | osc bench |
| ref_spur (dBc) | at most -42 | -78.7 | -76.8 | -78.1 | pump bench |
| phase_error (ps) | within 80 | -18.8 | 15.7 | -27.3 | pump bench |
| phase_error_mismatch (ps) | within 80, 10 samples | -63.9 to -9.0 | | | pump bench, seeded mismatch at tt |
| lock_tt_settle, lock_settle (us) | at most 10 | 1.58 | 2.18 | 1.36 | loop bench, settling run |
| lock_tt_count, lock_count | 0 | 0 | 20 of 20 periods, outbuf does not toggle, unmet | 0 | loop bench, ten-cycle runs |
| lock_tt_correction, lock_correction | 0.5 to 2.0 | 1.77 and 0.95 | 0.92 and 0.42, unmet | 1.12 and 0.57 | loop bench, ten-cycle runs (before lock, after lock) |
| power (mW) | at most 45 | 34.7 | | | loop bench, ten-cycle run before lock |
| jitter, ripple_jitter, phase_margin, bandwidth, lock_time, model_agreement | | not built yet | | | model bench |
| logic and flow rows | | not built yet | | | logic and flow benches |

In the sign-off run at tt the loop drew 0.78 mA from vdd, 11.21 mA through ldo A and 7.28 mA through ldo B.
The settling runs settled to -17.4, 19.1 and -26.5 ps at tt, ss and ff.

The pump delivers 197 uA at tt (170 uA at ss and 225 uA at ff, where Icp follows vref over the bias block's
resistor). Raising cp_en moves vctrl by at most 0.013 mV at any corner, and with cp_en low the output carries
at most 25 nA (pump bench, enable_step_mv and icp_disabled_ua).

Every figure above comes from the schematic netlists in cells/, simulated by the benches through the sign-off
command. None comes from an extracted layout, because no block is drawn yet, and none comes from the loop model,
which is not built yet. The rows that are not met, and every part of the specification that is not built yet,
stand in signoff/pending.

## Bench time

Wall time of each bench in minutes, from the same sign-off run on 8 cores, where the benches run side
by side. The whole .ci/run took 96 minutes, against the 35 minutes that the plan budgets and the 120 minutes at which CI is
stopped.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 17 | 12 | 17 |
| pump | 11 | 10 | 12 |
| loop | 59 | 48 | 70 |

The ten mismatch samples of the pump bench took 7 to 11 minutes each.

## Getting started

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`. Two commands cover the daily work:

```
make loop     # builds the behavioural model, then runs the loop bench at the typical corner
make test     # builds, then runs the tests of the project's own measurement code
```

`make signoff` runs the whole sign-off (`signoff run signoff/benco.toml`), which takes about an hour and a half
on 8 cores (see the bench time table). `signoff run signoff/osc_core.toml` judges the drawn oscillator core,
which is not drawn yet, so its one row stands open. `make divider-speed` sweeps the first divider's input at
the slow corners and rewrites the divider speed note in doc/.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off command. `signoff run signoff/benco.toml` runs every bench at every corner and judges the figures against the specification's limits. The last line of its output is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Every simulation, one thread a run |
| OpenVAF | Compiles the phase-domain oscillator model in models/ |
| Tcl 8.6 with tcltest | Benches, measurement code and its tests |
| SKY130 PDK (sky130A) | Device models and the kit's standard cells that preset the codes |
| make, patch | Build, and the planted fault of the sign-off |

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level benco.spice that the benches include |
| models/ | The phase-domain oscillator and divider in Verilog-A, used by the pump bench and the settling run |
| benches/ | The Tcl benches that the sign-off runs (osc, pump, loop) and own benches (ldo, outbuf, divider speed) |
| lib/ | Measurement code shared by the benches |
| tests/ | Tests of the measurement code, their input files, and the planted faults |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review table, the divider speed note and a note for each design failure |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| osc | The oscillator with coil, choke, tail, bias, ldo A and its real loads, at every coarse band at both ends of vctrl, and at the default and top tail codes | cover_low_ghz, cover_high_ghz, overlap_pct, tank_vdiff_v, vgd_max_v, and the device stress beside them |
| pump | Kvco from two short oscillator runs, then pfd, cp, lpf and bias on transistors with ldo B, in a loop around the phase-domain oscillator of that gain, and the step of vctrl when cp_en rises | spe_ps, spur_dbc, enable_step_mv, icp_up_ua, icp_dn_ua, icp_disabled_ua |
| loop | A band search and Kvco fit on the oscillator, the settling run (pfd, cp, lpf, bias and ldo B on transistors, oscillator and dividers as the fitted phase-domain model) from 0.5 ns off lock, and two ten-cycle runs with every block on transistors, started 200 ps before and 200 ps after lock, beside a third with the pump held off | settle_us, count_errors, correction_ratio (one for each run), power_mw with each supply's current |

The ten-cycle runs count full swings through 20% and 80% of vdd_clk at both loaded outputs between successive
feedback edges, so a cycle counts only when the output clock really toggles. The correction ratio compares the
change of vctrl, read 1 ns ahead of every reference edge, with the change that the filter's equations predict
from each cycle's measured phase error and the planned pump current. The change of vctrl in the run with the
pump held off is taken from each run's change first, because the oscillator's start-up still draws on vctrl
through the filter in the window.
