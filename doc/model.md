# Loop model

The loop model is a behavioural ngspice loop that is fitted to transistor runs of the blocks at the corner
being judged. It runs the lock from reset with the SystemVerilog controller in Icarus through d_cosim, and
gives the phase margin, bandwidth and lock time of the specification's model rows. The model bench
(benches/model.tcl) makes the transistor runs, fits the model and runs it, all at one corner.

## Model

| Part | Model | Fitted from |
|---|---|---|
| Oscillator | models/benco_osc.va. Frequency is the band table at the coarse code plus the fine step times (fine − 4) plus Kvco times (vctrl − 0.9 V). The excess phase is integrated, and fb and cnt_clk are smooth square waves of the divided phase. | 16 coarse bands at vctrl 0.9 V, then Kvco from vctrl 0.8 and 1.0 V and the fine step from fine codes 0 and 7 on the landing band |
| Tank amplitude | A table over tail codes 0, 16, 32, 48 and 63, linear between them | Oscillator runs at tail codes 16, 32, 48 and 63 on the landing band |
| Peak detector | Comparator of the model's tank amplitude at 2.0 V peak differential | A stand-in, see below |
| Detector and pump | models/benco_pump.va. The pump's charge per cycle is averaged, so the current is Icp times the phase error over 2 pi, with the UP and DN currents apart. pe is raised while the error exceeds 200 ps. | Pump currents at the lock voltage (benches/model_blocks.sp) |
| Filter | R, C1 and C2, with the hold switch to vmid | One AC point of the lpf cell at 2 MHz, and the hold switch's resistance and vmid at the operating point |
| Dividers | Divide by 32 in the oscillator model, with the stage delays as a fixed offset | First div2, second div2 and div8 driven by a 4 GHz sine of the measured drain swing (benches/model_dividers.sp) |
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
| pm_deg, bw_mhz | Phase margin and unity-gain frequency of the open-loop gain Icp R Kvco with the filter, N = 32 and a half-period sampling delay, from an AC run of benches/model_gain.sp at the landing band's Kvco. Icp is the mean of the UP and DN currents. |
| lock_us | The later of the lock flag rising for good and the phase error settling for good within 100 ps of its final value, from reset, in benches/model_lock.sp. The final value is the mean over the last microsecond of the 160 us run. |
| step_settle_us | Time for the model's phase error to settle within 5 ps after a 0.5 ns step from lock, as the settling run of the loop bench is judged (benches/model_step.sp) |

The bench also prints the fitted parameters (Kvco, the fine step, both pump currents, R, C1, C2, the stage
delays and the buffer's swing in the delay run), and the lock flag and settling times apart.

## Agreement with the settling run

model::agreement_pct in lib/model.tcl compares the settling run with the model's response to the same step.
It is the largest difference of the two per-cycle error sequences over the first 3 us, each taken from its
own final value (the mean over its last microsecond), in percent of the settling run's initial error from
its final value. Taking each sequence from its own final value leaves out the static phase error, which the
averaged pump model does not have.

## Peak detector stand-in

Until the transistor peak detector is built, amp_hi comes from the model's tank amplitude against a trip of
2.0 V peak differential, which is the plan's amplitude at the triode edge. The amplitude per tail code comes
from short oscillator runs of 2.7 ns. A run whose amplitude has not settled within 5% is left out, and the
table is drawn through zero and the settled runs. Replace amp_trip in benches/model.tcl with the peak
detector's trip once it is measured.

## Running by hand

Every simulation is a plain deck under benches/ whose .param lines the bench sets. The bench writes each
deck's filled-in copy to its run folder, where you can open and rerun it. Run `make all` first, which
compiles the Verilog-A models and the controller for co-simulation, then `make model` for the typical corner.
The bench takes about 10 core-minutes a corner, most of it in the 24 oscillator runs.
