# Loop model

The loop model is a behavioural ngspice loop that is fitted to transistor runs of the blocks at the corner
being judged. It runs the lock from reset with the SystemVerilog controller in Icarus through d_cosim, and
gives the phase margin, bandwidth and lock time of the specification's model rows. The model bench
(benches/model.tcl) makes the transistor runs, fits the model and runs it, all at one corner.

## Model

| Part | Model | Fitted from |
|---|---|---|
| Oscillator | models/benco_osc.va. Frequency is the band table at the coarse code plus the fine step times (fine − 4) plus Kvco times (vctrl − 0.9 V). The excess phase is integrated, and fb and cnt_clk are smooth square waves of the divided phase. | 16 coarse bands at vctrl 0.9 V, then on the landing band the fine step from fine codes 0 and 7 and Kvco at the lock point (see below) |
| Tank amplitude | A table over tail codes 0, 16, 32, 48 and 63, linear between them | The steady amplitudes of the detector runs, drawn through zero |
| Peak detector | Comparator of the model's tank amplitude at the trip level | Steady-state runs of the oscillator with the transistor peak detector at four tail codes on the landing band, see below |
| Detector and pump | models/benco_pump.va. The pump's charge per cycle is averaged, so the current is Icp times the phase error over 2 pi, with the UP and DN currents apart. pe is raised while the error exceeds 200 ps. | Pump currents at the lock voltage (benches/model_blocks.sp) |
| Filter | R, C1 and C2, with the hold switch to vmid | One AC point of the lpf cell at 2 MHz, and the hold switch's resistance and vmid at the operating point |
| Dividers | Divide by 32 in the oscillator model, with the stage delays as a fixed offset | First div2, second div2 and div8 driven by a 4 GHz sine of the measured drain swing (benches/model_dividers.sp), timed as under Stage delays |
| Controller | rtl/ctrl.sv, compiled with benches/model_ctrl.sv into build/cosim/model_ctrl.vvp | |

The detector's error is wrapped to one reference period, so a cycle slip costs one cycle as in the circuit.
The frequency-detecting extension of the tri-state detector is not modelled, because the band search leaves
less than one fine step of frequency error, which the loop pulls in within its phase range.

The oscillator runs from time zero in the model, so the regulator's soft-start only sets the length of the
SOFTSTART state. The band table is read at the default tail code, and the tail code does not move the
frequency in the model.

## Figures

| Figure | Meaning |
|---|---|
| pm_deg, bw_mhz | Phase margin and unity-gain frequency of the open-loop gain Icp R Kvco with the filter, N = 32 and a half-period sampling delay, from an AC run of benches/model_gain.sp at the Kvco of the lock point. Icp is the mean of the UP and DN currents. |
| kvco_mhz_v, vctrl_lock_v, fine_code | Kvco at the lock point, the lock voltage and the fine code that it is read on |
| kvco_mid_mhz_v | The slope between vctrl 0.8 and 1.0 V on fine code 4, which gives the first estimate of the lock voltage |
| loop_gain_pct | Icp R Kvco against 2π N times 1.5 MHz, the gain that puts the crossover of a loop without its zero and pole on 1.5 MHz |
| delay_first_ps, delay_second_ps, delay_div8_ps, delay_outbuf_ps | Stage delays, see Stage delays |
| lock_us | The later of the lock flag rising for good and the phase error settling for good within 100 ps of its final value, from reset, in benches/model_lock.sp. The final value is the mean over the last microsecond of the 160 us run. |
| step_settle_us | Time for the model's phase error to settle within 5 ps after a 0.5 ns step from lock, as the settling run of the loop bench is judged (benches/model_step.sp) |

A figure that the model cannot give is left out with a note in the log, so that its row fails as unmeasured:
lock_us when the lock flag is low at the end of the run or the error has not settled, and step_settle_us when
the step has not settled by the end of its 4.5 us run. A pump current under 50 uA is noted and the bench goes
on. Any simulation that fails still stops the bench.

The bench also prints the fitted parameters (Kvco, the fine step, both pump currents, R, C1, C2, the stage
delays and the buffer's swing in the delay run), and the lock flag and settling times apart.

## Kvco at the lock point

The loop locks near mid-range on the fine code that the controller's fine search leaves, the code whose
frequency at vctrl 0.9 V lies nearest 4.0 GHz. Kvco is read there, because the varactor's slope changes
along vctrl, most of all at ss, where it falls from 72.6 MHz/V between 0.8 and 1.0 V to 36 MHz/V at 1.25 V.
The bench runs the landing band at vctrl 0.8 and 1.0 V on fine code 4 and at fine codes 0 and 7 at 0.9 V.
These give the fine step, the fine code and a first lock voltage on that code. Two runs 50 mV either side of
the first lock voltage then give Kvco and the lock voltage. When the lock voltage lies more than 25 mV from
the centre of the pair, the pair is run again around it, up to three pairs in all. osc::fit, which the loop
and pump benches use, picks its fine code in the same way from its own runs at 0.9 V and starts its first
pair at 0.9 V. The lock from reset must end on the codes that Kvco was read on, and the bench notes it in the
log when it does not.

Icp R follows vref, because the pump's current is vref over a resistor of the same high poly as the filter's
R. The spread of the loop gain over the corners is therefore the spread of Kvco at the lock point, and R is
chosen to put the crossover near 1.5 MHz at tt with equal margins at ss and ff. loop_gain_pct measures the
gain against 2π N times 1.5 MHz, and must stay between −27% and +37%.

## Stage delays

Every stage on the path turns a rising input edge into a rising output edge. The buffer has six inverters,
and each divider switches on its clock's rise. The drive edge is taken where drv_p rises through its mean,
the first divider's edge where div2_q rises through half of its own rail (vdd_div, from ldo C), the later dividers' where their outputs rise
through half of vdd_clk, and the buffer's where clk_p rises through the middle of its own swing. The first
divider and the buffer take longer than one drain period (250 ps), so each output edge is paired with the
latest input edge that lies at least the stage's minimum delay before it and at most one input period more.
The minimum delay is 185 ps for the first divider and 150 ps for the buffer, about 50 and 100 ps under the
fastest hand readings below, and the windows end about 50 and 27 ps after the slowest. The second divider and div8 are faster than one period of their own input, and
their windows start at zero. A stage fails the bench when a delay lies within a tenth of its window of
either end, or when the delays spread over more than half the window, because such a delay can belong to the
neighbouring input edge. Timing from the latest input edge alone read the buffer at 57.8, 69.8 and 144.2 ps
at tt, ss and ff. At ff its delay lies close to one period and the pairing switched during the run between
the right edge and the next one.

The first divider runs from ldo C at 1.525 V, so its output is timed at half of vdd_div. Timed at half of vdd, as before, its delay read 331.9 ps at tt and the second divider's 237.7 ps (clean-clone CI run of a479520). The same deck at half of vdd_div gives 324.5 and 246.0 ps, and their sum moves by under 1 ps (measure_delays on that run's tt header and netlist, commit d82b84c, schematic).

The table gives the hand reading of one edge at each corner, made on a copy of benches/model_dividers.sp at
the model bench's own drain levels with every inner node of the buffer and the first divider saved (commit
86021cd, schematic). The clk_p edge that follows 10 ns is traced back stage by stage, each node timed at the
middle of its own swing. A coupling capacitor passes the edge with a few picoseconds of lead or lag, and each
gate delays it. The bench rows of the table are the mean from 4 to 18 ns of the same waveforms, as the bench read them then.

| Stage delay (ps) | tt | ss | ff |
|---|---|---|---|
| Drive level and swing (V) | 1.128, 0.681 | 1.141, 0.596 | 1.123, 0.761 |
| drv_p to xbuf.a_p | 1.7 | 2.5 | −0.6 |
| xbuf.a_p to b1_p | 41.5 | 44.1 | 36.5 |
| b1_p to b2_p | 48.5 | 57.5 | 36.0 |
| b2_p to a3_p | 0.2 | 2.8 | −0.6 |
| a3_p to b3_p | 51.0 | 56.1 | 38.0 |
| b3_p to b4_p | 72.0 | 79.4 | 60.3 |
| b4_p to b5_p | 40.1 | 43.7 | 29.6 |
| b5_p to clk_p | 66.9 | 86.9 | 49.7 |
| Buffer, hand reading of one edge | 321.9 | 373.0 | 249.0 |
| Buffer, bench (delay_outbuf_ps) | 307.8 | 319.8 | 249.4 |
| drv_p to xdiv2a.a, a to clk, clk to div2_q | −2.0, 110.4, 191.0 | −1.6, 139.7, 247.0 | −1.8, 84.0, 151.1 |
| First divider, hand reading of one edge | 299.5 | 385.1 | 233.3 |
| First divider, bench (delay_first_ps) | 294.4 | 380.7 | 227.9 |

The first divider's delay holds within about 2 ps over the run, and its clock-to-output delay alternates
between two values on alternate edges.

### Start under load

At the operating point the dividers and the buffer are still and draw only a fraction of their running
current. A deck that starts there sees vdd_clk fall by about 0.19 V as the stages start, and ldo B takes
hundreds of nanoseconds to recover. While it recovers the buffer slows, and at ss clk_p stopped toggling from
about 10 to 16 ns (note "Output buffer stops while its bias settles at ss"). The delay deck therefore holds
two current sinks on vdd_clk and vdd_div at the operating point only (i_clk_load and i_div_load, dropped to
zero over the first 20 ps), so that both regulators start at their running load. The delays are read from 12
to 24 ns, and the bench fails if vdd_clk moves by more than 0.5% between the two halves of that window. The
sinks are set per corner in benches/model.tcl from hand runs of the deck with ammeters at both regulator
outputs, 35 to 40 ns after the start (commit 9470d42, drain levels of that commit's CI run).

| Corner | ldo B sink (mA) | ldo C sink (mA) | vdd_clk, 40 to 60 ns without sinks (V) | vdd_clk, 12 to 24 ns with sinks (V) |
|---|---|---|---|---|
| tt | 6.8 | 0.78 | 1.583 | 1.613 |
| ss | 6.1 | 0.68 | 1.545 | 1.613 |
| ff | 7.0 | 0.76 | 1.582 | 1.594 |

The 60 ns deck that read from 40 ns did so on a vdd_clk that was still 12 to 68 mV low and rising, so its
delays were long. The same drain levels give, in ps:

| Stage | tt, 40 to 60 ns | tt, with sinks | ss, 40 to 60 ns | ss, with sinks | ff, 40 to 60 ns | ff, with sinks |
|---|---|---|---|---|---|---|
| First divider | 324.5 | 323.1 | 377.2 | 374.1 | 275.5 | 275.0 |
| Second divider | 246.0 | 240.6 | 308.6 | 294.9 | 207.0 | 205.1 |
| div8 | 364.0 | 351.4 | 453.8 | 421.0 | 313.4 | 309.0 |
| Buffer | 261.1 | 255.2 | 305.4 | 293.8 | 222.5 | 220.0 |

The columns without sinks are the CI run of 9470d42. Those with sinks are `signoff sim signoff/benco.toml
model` at tt and ss on dcffd10 with this deck, and a hand run of the deck at ff on the files of the CI run
under the sign-off's ngspice settings. All of them use the schematic of every block except the oscillator
core, whose extraction the runs used. With the sinks the buffer toggles from the first nanosecond on at every
corner, and the deck runs 24 ns in place of 60 ns. The model's divider delay (tdiv, the sum of the three
dividers) falls by 20 ps at tt and 50 ps at ss, which leaves pm_deg, bw_mhz and step_settle_us unchanged in
their printed digits at tt and ss.

## Agreement with the settling run

model::agreement_pct in lib/model.tcl compares the settling run with the model's response to the same step.
It is the largest difference of the two per-cycle error sequences over the first 3 us, each taken from its
own final value (the mean over its last microsecond), in percent of the settling run's initial error from
its final value. Taking each sequence from its own final value leaves out the static phase error, which the
averaged pump model does not have.

The model's step (benches/model_step.sp) starts at time zero with the feedback 0.5 ns behind a reference
edge, and its error is sampled at every reference edge from time zero. The settling run must start the same
way. A feedback edge that comes before the first reference edge sets the detector's DN flop, which then
holds the pump on until the reference arrives, so the run no longer starts as a clean phase step.
step_fit in benches/model.tcl builds the model for this comparison from the loop bench's own oscillator fit,
with only the pump and filter measured again.

## Peak detector trip

The trip is measured on whatever peakdet cell the netlist holds, with the oscillator, its coil, choke, tail,
bias block, both regulators and every drain load on transistors. A detector run holds one tail code on the
landing band with vctrl at 0.9 V, as the calibration sees it while hold is on, and runs for 18 ns, which ldo A
needs to recover from the oscillator's start. The run reads the tank amplitude over its last 1.2 ns and counts
amp_hi as high if it rises above half of vdd in its last 2 ns, as the calibration counts a trip seen anywhere
in its sample window. The tank starts from a kick of 0.01 V, so that its amplitude rises to the steady value
from below. After the overshoot of the usual 0.10 V kick the detector holds amp_hi high for many nanoseconds,
and at ss code 28 read high at a steady 0.92 V. The tail code must be held, because vgate comes through
the replica's 200 ns gate filter, so a ramp of the code, as in the peakdet bench, does not give the settled
answer of each code.

The trip code is the lowest code at which amp_hi is high. The first round runs codes 37 and 50, which split
the calibration range above the minimum code 24 in thirds, and the second round splits the bracket that
the first leaves in the same way, so the trip code ends within a bracket of about five codes. The rounds
run side by side with the landing, pump and delay runs. The model's comparator trips at its own table's
amplitude in the middle of the bracket, moved to half a code, so that the model's calibration ends inside
it. A code that trips below one that does not fails the bench, as does an amplitude table that does not rise
with the code. If no run trips, the level lies above the amplitude at code 63, and the model's calibration
ends in cal_fail, as the circuit's would.

The bench prints the bracket (trip_low_code, trip_high_code), the model's level (trip_vdiff_v) and the
bias code at the end of the lock run (bias_code).

## Results

Model fitted to the schematic, from `signoff sim signoff/benco.toml model --corner tt,ss,ff -j 3 --out
build/signoff/model_final` at commit 86021cd (ss and ff) and `signoff sim signoff/benco.toml model --corner
tt --out build/signoff/model_tt2` at commit eb93d16 (tt, with the jitter and ripple budgets). At tt the
jitter estimate is 0.7803 ps and the ripple budget 15.58 ps peak to peak.

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg | 67.78 | 68.74 | 67.97 |
| bw_mhz | 1.555 | 1.082 | 1.71 |
| loop_gain_pct | +8.248 | −25.1 | +17.76 |
| Coarse and fine code, Kvco read on them and at the lock's end | 6 and 5 | 3 and 3 | 11 and 4 |
| vctrl_lock_v | 0.8961 | 0.9754 | 0.9072 |
| kvco_mhz_v (kvco_mid_mhz_v) | 89.76 (92.17) | 61.58 (72.56) | 99.25 (99.22) |
| Icp (mean of UP and DN, uA), R (kOhm) | 197.1, 18.46 | 170.3, 21.55 | 225.7, 15.86 |
| lock_us | 112.8 | 112.8 | 111.3 |
| step_settle_us | 1.92 | 2.488 | 1.568 |
| Trip code bracket | (32, 37] | (37, 41] | (28, 32] |
| Steady amplitude at the bracket's ends (V) | 1.584, 1.889 | 1.559, 1.760 | 1.588, 1.853 |
| bias_code at the end of the lock run | 34 | 39 | 30 |
| Minutes, core-minutes of ngspice | 15.7, 28.5 | 38.8, 15.4 | 25.7, 9.2 |

The times include waits for ngspice slots, because the three corners, the pump bench and a settling run
shared two slots. A hand run of the loop bench's oscillator fit, settling run and model step at ss on the same
tree (the bench's procedures sourced with loop_bench_no_main, schematic) settled in 2.232 us, against 2.496 us
for the model, and the two agreed within 8.564%. Its fit read 61.07 MHz/V at 0.9758 V on coarse 3 and fine 3.

## Tuning curves and lock transient

`make plots` draws both figures into doc/ from a finished model bench run. By default it reads the tt run
that `make model` leaves in build/signoff/benco.sim.model/spec/model/tt. Give another run folder with RUN
(or only another corner with CORNER), and the commit that the run was made at with COMMIT, because the run
folder does not record it and the label takes HEAD otherwise. The figures are generated by lib/plots.py
and must not be edited by hand.

The figures below come from the model bench at ff, `signoff sim signoff/benco.toml model --corner ff --out
build/signoff/model_ff_final`, at commit f579678, drawn with
`make plots RUN=build/signoff/model_ff_final/spec/model/ff COMMIT=f579678`.

![Oscillator frequency against vctrl for the 16 coarse bands at ff, model fit](tuning_curves.png)

The model bench runs each coarse band on the schematic at one vctrl (0.9 V) and fine code 4, and measures
Kvco on the landing band alone (coarse 11 at ff, 99.1 MHz/V from its runs at 0.8 and 1.0 V at commit
f579678, before Kvco was read at the lock point), so every band
is drawn as the model's straight line through its measured point with that Kvco. The lines show the
model's tuning over the pump's range of 0.35 to 1.45 V, not the schematic's, whose band ends the osc bench
measures.

![Lock from reset at ff, loop model with the controller in Icarus](lock_transient.png)

The lock transient is the model's own run (model_lock.txt). The band search passes coarse codes 8, 12 and 10
to land on 11 at 34 us, the fine search ends on code 4 at 90 us, and the amplitude calibration ends on bias
code 30. When hold falls at 97.2 us, vctrl jumps to 1.42 V, settles near 0.914 V within about 2 us, and the
lock flag rises for good at 111.3 us.

## Running by hand

Every simulation is a plain deck under benches/ whose .param lines the bench sets. The bench writes each
deck's filled-in copy to its run folder, where you can open and rerun it. Run `make all` first, which
compiles the Verilog-A models and the controller for co-simulation, then `make model` for the typical corner.
The 16 band runs are split over four decks that run side by side. They measure frequency from 1.0 ns, which
reads within 3 MHz of the value from 1.5 ns at tt.

The bench runs its stages side by side where one does not need another's result:

| Stage | Starts after | Runs beside |
|---|---|---|
| Band table, four decks | the start | the budgets' edge noise deck (tt) |
| Delay deck | the band table, at the landing band's drain levels | landing, pump and detector runs |
| Detector rounds 1 and 2 | the band table, then round 1 | landing and pump runs |
| Landing runs, two decks a step | the band table | detector rounds, delay deck |
| Budgets' detector transient (tt) | the lock voltage | the rest of the fit |
| Lock run | the fit | step run, budgets (tt) |
| Jitter and ripple budgets (tt) | the step run | lock run |

The budgets need the tail code that the lock ends at. model::calibrated_code runs the controller's amplitude
search on the fitted amplitude table and trip level, which gives that code before the lock run ends, and the
budgets start on it. If the lock ends on another code, the bench notes it, waits for the started runs and
runs the budgets again in noise_tail<code>, which costs their whole time. The bench prints each stage's time
as it ends, and its minutes and the core-minutes of its ngspice runs at the end.
