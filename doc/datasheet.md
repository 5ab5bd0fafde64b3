# Benco datasheet

Benco is a 4.0 GHz integer-N charge-pump PLL on SKY130 for the forwarded clock of an 8 Gb/s-per-pin DDR die-to-die transmitter. It multiplies a 125 MHz reference by 32 with an NMOS cross-coupled LC oscillator whose tank is fully decoupled from the pair by MIM capacitive transformers, so the tank can swing further than the pair's 1.8 V devices would allow. The oscillator runs from a regulator of its own, and a SystemVerilog controller brings the loop up from reset with a band search, an amplitude calibration and lock detection.

The IP comes in two parts. The analog macro (subcircuit benco) holds the phase detector, charge pump, loop filter, oscillator, dividers, output buffer, bias block, three regulators and the reset gate. The oscillator core is drawn by a Magic script from the PDK's device generators, and the other blocks are SPICE schematics with junction areas and estimated wire loads. The controller (module ctrl) is synthesisable RTL, to be placed and routed with the stock OpenROAD flow on sky130hd. The flow script in flow/ runs it, and the sign-off's flow bench reads its DRC, antenna, slack and power reports.

The tank coil and the drain choke are pi models and are not drawn. You must provide a center-tapped coil of 2.0 nH differential with a Q of 11 at 4 GHz, its tap on vss, and a center-tapped choke of 7.0 nH differential with a Q of about 8, its tap on vdd_osc.

## Pins

The analog macro has these pins.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference, driven through 50 ohm with 100 ps edges |
| clk_p, clk_n | out | 4.0 GHz differential clock, for 250 fF on each side |
| clk | out | 62.5 MHz controller clock, ref halved by a static divider on vdd |
| cnt_clk | out | Feedback halved, on vdd_clk, counted by the band search |
| rst_pin | in | Reset, active low |
| rst_n | out | Reset to the controller, held low by the reset gate until vdd_clk has stayed above 1.92 times vref for about 0.7 us, and then following rst_pin. The gate compares against vref, which is still rising on a slow supply ramp, so hold rst_pin low until vdd is within its range. |
| amp_hi | out | Peak detector flag, high when the drains reach the triode edge |
| pe | out | Phase-error flag of the detector, on vdd_clk |
| c3..c0 | in | Coarse bank code from the controller |
| f2..f0 | in | Fine bank code from the controller |
| b5..b0 | in | Tail current code from the controller |
| hold | in | Holds vctrl at vmid while high |
| cp_en | in | Enables the charge pump |
| ldo_en | in | Enables ldo A, which soft-starts vdd_osc |
| vdd | supply | 1.8 V within 5% |
| vdd_a | supply | Input of ldo A, 1.8 V within 5% |
| vdd_b | supply | Input of ldo B and ldo C, 1.8 V within 5% |
| vss | supply | Ground |

The controller has these ports. Connect clk, cnt_clk, rst_n, amp_hi and pe to the macro's pins of the same names, coarse to c3..c0, fine to f2..f0 and bias to b5..b0, with bit 0 on the pin numbered 0. The register port and lock go to your host logic.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 62.5 MHz, ref halved |
| cnt_clk | in | 1 | Feedback halved, used only by the band-search counter |
| rst_n | in | 1 | Asynchronous reset, released through two flops in each clock domain |
| amp_hi | in | 1 | Peak detector flag, synchronised inside |
| pe | in | 1 | Phase-error flag, synchronised inside |
| reg_addr | in | 4 | Register address |
| reg_wdata | in | 8 | Write data, taken on the rising clk edge while reg_we is high |
| reg_we | in | 1 | Write enable |
| reg_rdata | out | 8 | Read data, one clk cycle after reg_addr |
| coarse | out | 4 | Coarse bank code |
| fine | out | 3 | Fine bank code |
| bias | out | 6 | Tail current code |
| hold | out | 1 | Holds the loop filter |
| cp_en | out | 1 | Enables the pump |
| ldo_en | out | 1 | Enables ldo A |
| lock | out | 1 | Loop locked |

Every controller output is registered. Note that pe and cnt_clk swing to vdd_clk (1.6 V) and enter logic on vdd.

## Supplies

| Domain | Source | Nominal | Feeds |
|---|---|---|---|
| vdd | pin | 1.8 V within 5% | Bias block, pump, filter hold switch, tail bias replica, clk divider, reset gate, peak detector comparison, controller |
| vdd_osc | ldo A from vdd_a, soft-started by ldo_en | 1.20 V | Oscillator core, tail, choke center tap, peak detector |
| vdd_clk | ldo B from vdd_b, on from power-up | 1.60 V | Output buffer, second and third dividers, cnt_clk divider, phase detector and its reference buffer, reset gate sense |
| vdd_div | ldo C from vdd_b, on from power-up | 1.525 V | First divider on the drains and its dummy |

All three regulators are the same cell with their own reference taps. In the osc bench of the clean-clone CI run of 1b1dd1e, ldo A holds 1.211, 1.213 and 1.203 V at 17 mA, and ldo B 1.614, 1.619 and 1.6 V at 12 mA, at tt, ss and ff. Their rejection from the 1.8 V input across frequency is given on the Regulator rejection page and under Plots below.

The power-up run (Power-up page) ramps vdd, vdd_a and vdd_b together from one source. Separate ramps of the three pins have not been run. The reference must run before rst_pin is released, because the controller's clock is the reference halved.

## Operation

After reset the controller starts the sequence by itself, because the enable bit resets high. The codes sit at coarse 8, fine 4 and bias 40 until a step changes them. hold stays high and cp_en low in every state before ACQUIRE, so the pump never runs on a code that is still being searched.

| State | STATUS code | What happens | Time at default parameters |
|---|---|---|---|
| IDLE | 0 | ldo_en low, hold high, cp_en low | one cycle, or while enable is clear |
| SOFTSTART | 1 | ldo_en high while ldo A's reference ramps | 20.0 us |
| COARSE | 2 | Binary search of the coarse code, then the nearer of the two bands around 4.0 GHz is kept | 18.4 us, or 23.0 us when band 0 must be counted |
| FINE | 3 | Binary search of the fine code in the same way | 50.7 us, or 67.6 us when code 0 must be counted |
| AMPCAL | 4 | Successive approximation of the tail code against amp_hi | up to 9.0 us |
| ACQUIRE | 5 | hold low, cp_en high, the loop acquires | 10.0 us |
| LOCKED | 6 | Lock detection, described below | 4.1 us to lock |

The loop model's time from reset to lock at each corner is the lock_time row under Results.

### Band search

Each trial code settles for 32 clk cycles (0.5 us), and then cnt_clk is counted over a window of 256 clk cycles for a coarse trial or 1024 for a fine one. At 4.0 GHz the count equals the window. A higher code adds capacitance and lowers the frequency, so a trial whose count exceeds the window keeps its bit. A count below three quarters of the window is also judged too fast, because it means that the cnt_clk divider is dropping edges on a band it cannot follow. The last count can be read in registers 5 and 6.

### Amplitude calibration

The calibration tries each bit of the tail code from the top for 94 clk cycles (1.5 us). A bit is kept when amp_hi stays low through the last 32 cycles of its trial, so the result is the highest code below the triode edge. Codes under 24 are never applied, because they may not start the oscillator on the top band at ss.

### Lock and loss of lock

Lock is judged by phase, not by count. lock rises after 256 clk cycles in a row without pe, and the running difference of the clk and cnt_clk counts is latched at that moment. Lock is lost on eight flagged cycles in a row, or when the count difference moves by two or more from the latched value (a cycle slip). Loss of lock drops lock and sets the sticky lol flag. With auto_relock set, the sequence restarts at COARSE. A loop that shows no lock within 40.0 us of entering ACQUIRE is treated as a loss of lock.

### Special cases

- If no tail code reaches the triode edge, or every code is past it, cal_fail is set, the tail code returns to 40 and the sequence goes on.
- If the band search ends on code 0 or on the top code, or a count shows a divider that cannot follow, search_fail is set and the sequence goes on with the nearest band it could count.
- In manual mode the written codes drive the outputs, and the sequence goes from SOFTSTART to ACQUIRE without searching. Clearing manual in ACQUIRE or LOCKED restarts at COARSE.
- Writing restart runs the sequence again from SOFTSTART and clears lol, cal_fail and search_fail, with ldo_en held high. To soft-start ldo A again, clear enable and set it again.

## Registers

Register writes in the first two clk cycles after reset is released are lost, because the reset synchroniser still holds the register block. Unused addresses read 0.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart, 2 auto_relock, 3 manual | read and write, restart reads 0 | 0x05 |
| 1 | STATUS | 0 lock, 1 lol, 2 cal_fail, 3 search_fail, 6:4 state | read, write 1 to bit 1 to clear lol | 0x00 |
| 2 | COARSE | 3:0 code | read the code on the outputs, write the manual code | 8 |
| 3 | FINE | 2:0 code | read the code on the outputs, write the manual code | 4 |
| 4 | BIAS | 5:0 code | read the code on the outputs, write the manual code | 40 |
| 5 | COUNT_LOW | 7:0 of the last band-search count | read | 0 |
| 6 | COUNT_HIGH | 15:8 of the last band-search count | read | 0 |

## Results

The table below is written by `make datasheet` from the values of a sign-off run of both configurations (signoff/benco.toml and signoff/osc_core.toml), with the limits of their limits files. Run it after `make signoff`, or name another run with RUN, COMMIT and LABEL. The Bench column names the bench that printed the figure, and the Source column says what that bench simulated:

- model is the behavioural loop, with a Verilog-A oscillator and the controller's RTL through d_cosim, fitted to transistor runs of that corner with the drawn core extracted.
- "schematic, osc_core extracted" is a transistor run of the schematics with the drawn core's extraction (capacitance only) in place of its schematic. The sign-off's own table calls these figures "on the schematic", because the other blocks are.
- "schematic with the oscillator and dividers modelled" is the loop bench's settling run, in which the pump, filter and bias are transistors and the oscillator and dividers are behavioural blocks fitted at that corner.
- extracted layout is a run of the drawn core's extraction alone.
- RTL is the logic bench in Icarus.

<!-- results table, written by lib/datasheet.tcl -->
Written by lib/datasheet.tcl from the clean-clone CI run of 1b1dd1e at commit 1b1dd1e.

| Row | Parameter | Limit | Unit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| cover_low | Lower end of the continuous coverage around 4.0 GHz | at most 3.92 | GHz | 3.649 | 3.482 | 3.833 | osc | schematic, osc_core extracted |
| cover_high | Upper end of the continuous coverage around 4.0 GHz | at least 4.08 | GHz | 4.33 | 4.167 | 4.511 | osc | schematic, osc_core extracted |
| band_overlap | Least overlap of adjacent coarse bands, in percent of the narrower band | at least 20 | % | 35.99 | 22.88 | 43.48 | osc | schematic, osc_core extracted |
| tank_swing | Tank differential amplitude, peak | at least 2.4 (stretch) | V | 1.571 | 1.41 | 1.751 | osc | schematic, osc_core extracted |
| core_vgd | Largest gate-drain voltage of the cross-coupled pair | at most 1.8 (stretch) | V | 1.039 | 0.9378 | 1.171 | osc | schematic, osc_core extracted |
| ref_spur | Reference spur at the oscillator output | at most -42 | dBc | -79.2 | -83.59 | -78.46 | pump | schematic, osc_core extracted |
| phase_error | Static phase error, untrimmed | -80 to 80 | ps | -6.887 | 15.62 | -13.27 | pump | schematic, osc_core extracted |
| phase_error_mismatch | Static phase error, untrimmed, with seeded mismatch | -80 to 80 | ps | -41.83 to -0.4997 (10 samples) |  |  | pump | schematic, osc_core extracted |
| jitter | Integrated jitter, 10 kHz to 100 MHz, estimate | at most 1.5 | ps | 0.2026 |  |  | model | model |
| jitter_stretch | Integrated jitter, stretch | at most 1.2 (stretch) | ps | 0.2026 |  |  | model | model |
| ripple_jitter | Output jitter, peak to peak, for 1 MHz ripple of 30 mV amplitude (60 mV peak to peak) on the 1.8 V input | at most 8 | ps | 0.8943 |  |  | model | model |
| phase_margin | Phase margin | at least 50 | deg | 67.81 | 69.09 | 68.21 | model | model |
| bandwidth | Loop bandwidth, the unity-gain frequency of the open-loop gain | 0.9 to 2.1 | MHz | 1.546 | 0.9391 | 1.51 | model | model |
| lock_time | Lock from reset, with soft-start, band search and amplitude calibration | at most 150 | us | 112.8 | 112.8 | 111.3 | model | model |
| lock_tt_settle | Settling run from a phase error, typical | at most 10 | us | 1.728 |  |  | loop | schematic with the oscillator and dividers modelled |
| lock_tt_count | Reference cycles without exactly 32 oscillator cycles, typical | at most 0 |  | 0 |  |  | loop | schematic, osc_core extracted |
| lock_tt_correction | Transistor correction over the model's, typical | 0.5 to 2 |  | 0.8579, 0.9173 |  |  | loop | schematic, osc_core extracted |
| lock_settle | Settling run from a phase error | at most 10 | us | 1.728 | 2.296 | 1.528 | loop | schematic with the oscillator and dividers modelled |
| lock_count | Reference cycles without exactly 32 oscillator cycles | at most 0 |  | 0 | 0 | 0 | loop | schematic, osc_core extracted |
| lock_correction | Transistor correction over the model's | 0.5 to 2 |  | 0.8579, 0.9173 | 0.8107, 0.856 | 0.8693, 0.9296 | loop | schematic, osc_core extracted |
| model_agreement | Model against the settling run on a phase step | at most 20 | % | 3.783 | 8.885 | 5.405 | loop | schematic with the oscillator and dividers modelled |
| power | Power from the 1.8 V input in lock, transistors | at most 45 | mW | 38.04 |  |  | loop | schematic, osc_core extracted |
| logic_bench | Logic bench | at most 0 |  | 0 |  |  | logic | RTL |
| logic_reset | Logic reset | at most 0 |  | 0 |  |  | logic | RTL |
| logic_cases | Logic cases | at least 16 |  | 19 |  |  | logic | RTL |
| flow_drc | Flow drc | at most 0 |  | 0 |  |  | flow | routed layout |
| flow_antenna | Flow antenna | at most 0 |  | 0 |  |  | flow | routed layout |
| flow_setup | Worst setup slack at the slow and fast corners, 5% derate | at least 0 | ns | 3.293 |  |  | flow | routed layout |
| flow_hold | Worst hold slack at the slow and fast corners, 5% derate | at least 0 | ns | 0.0952 |  |  | flow | routed layout |
| logic_power | Logic power at 62.5 MHz, typical | none (stretch) | mW | 2.8189 |  |  | flow | routed layout |
| pump_current_up | Pump UP current at the lock voltage | 150 to 250 | uA | 196.8 | 169.9 | 227.5 | pump | schematic, osc_core extracted |
| pump_current_dn | Pump DN current at the lock voltage | 150 to 250 | uA | 196.9 | 171.4 | 225.8 | pump | schematic, osc_core extracted |
| core_cover_high | Upper end of the continuous coverage around 4.0 GHz, with the drawn core extracted | at least 4.08 | GHz | 4.33 | 4.167 | 4.511 | core | extracted layout |
<!-- end of results table -->

Jitter and ripple jitter are estimates at tt from simulated noise densities, regulator rejection and the oscillator's simulated impulse sensitivity, because ngspice has no periodic noise analysis. The mismatch row is held at tt alone, with ten seeded samples, and the Static phase error under mismatch page gives ten samples at each corner. The loop bench's count and correction rows come from ten reference cycles with every block on transistors, started in lock, once with the reference 200 ps ahead and once 200 ps behind.

In this run the sign-off of signoff/benco.toml ended SIGNOFF PASS, with every binding row met and the total-power goal at 40.85 mW against 45. The stretch row tank_swing is missed at every corner. The controller's power is a vectorless estimate at OpenSTA's default switching activity.

## Operating point

These figures are read from the same run (clean-clone CI run of 1b1dd1e) and are not generated. The lock point comes from the model bench and the calibrated amplitude from the osc bench, both with the drawn core extracted.

| Figure | Unit | tt | ss | ff |
|---|---|---|---|---|
| Coarse band at lock | | 6 | 3 | 11 |
| Fine code at lock | | 5 | 4 | 5 |
| vctrl at lock | V | 0.8184 | 0.9841 | 0.9259 |
| Kvco at the lock point | MHz/V | 89.32 | 52.87 | 86.59 |
| Loop gain from nominal | % | 7.593 | -35.54 | 3.206 |
| Filter resistor | kOhm | 18.46 | 21.55 | 15.86 |
| Calibrated tail code, osc bench | | 32 | 38 | 28 |
| Tank amplitude at that code, differential peak | V | 1.571 | 1.41 | 1.751 |
| Output buffer swing | V | 1.709 | 1.674 | 1.717 |

## Power

Power is measured in the loop bench's ten-cycle run in lock, on transistors, and each input pin's current is averaged over the ten cycles. The power of each pin is its current times the corner's supply (1.8, 1.71 and 1.89 V at tt, ss and ff).

<!-- power table, written by lib/datasheet.tcl -->
Written by lib/datasheet.tcl from the clean-clone CI run of 1b1dd1e at commit 1b1dd1e.

| Input pin | Feeds | tt | ss | ff |
|---|---|---|---|---|
| vdd | Bias block, pump, filter, gate bias replica, clk divider, reset gate and the peak detector's comparison | 0.6551 mA, 1.179 mW | 0.5877 mA, 1.005 mW | 0.7429 mA, 1.404 mW |
| vdd_a | ldo A (vdd_osc) for the oscillator core, tail and peak detector | 9.177 mA, 16.52 mW | 8.547 mA, 14.62 mW | 9.892 mA, 18.7 mW |
| vdd_b | ldo B (vdd_clk) and ldo C (vdd_div) for the dividers, phase detector and output buffer | 11.3 mA, 20.34 mW | 10.64 mA, 18.19 mW | 11.66 mA, 22.04 mW |
| Total | loop bench, ten cycles in lock | 38.04 mW | 33.81 mW | 42.15 mW |
| vdd | controller logic, flow estimate | 2.8189 mW |  |  |
| Total with the logic | | 40.86 mW |  |  |
<!-- end of power table -->

The specification's total-power goal adds the controller's logic power from the flow to the power row at tt, against 45 mW, and the sign-off computed 40.85 mW.

## Area

The drawn core's area and wiring capacitance come from the sign-off's LVS and extraction of signoff/osc_core.toml in the same run. The coil, the choke and the undrawn analog blocks are not included.

<!-- area table, written by lib/datasheet.tcl -->
Written by lib/datasheet.tcl from the clean-clone CI run of 1b1dd1e at commit 1b1dd1e.

| Block | Area (um2) | Wiring (fF) | Source |
|---|---|---|---|
| osc_core | 44,491 | 2,380 | drawn, extracted layout |
| ctrl | 42,370 | | routed layout |
<!-- end of area table -->

## Plots

The tuning curves, the lock transient and the phase noise plot come from the model bench at tt of the clean-clone CI run of 1b1dd1e, drawn into doc/datasheet/ by `make datasheet` with lib/plots.py. The phase noise plot is drawn by lib/noise_budget.py inside the model bench and copied.

![Coarse bands at tt, model fit to runs with the drawn core extracted](datasheet/tuning_curves.png)

Each band is the model's straight line through the band's measured frequency at vctrl 0.9 V, with the Kvco measured on the landing band (coarse 6).

![Lock from reset at tt, loop model with the controller's RTL](datasheet/lock_transient.png)

The band search lands on coarse 6 and fine 5, and the calibration ends on tail code 34. When hold falls at 98.7 us, vctrl dips to -0.32 V and stays below ground for about 0.08 us before it settles near the lock voltage of 0.82 V. The model's pump is an averaged current with no output rail, so vctrl can go below ground in the model where the transistor pump could not. lock rises at 112.8 us.

![Closed-loop phase noise by source at tt, estimate](datasheet/phase_noise.png)

The phase noise is an estimate from .noise runs and the oscillator's impulse sensitivity with the drawn core extracted.

![Rejection of ldo A, ldo B and ldo C from the vdd pin at tt, ss and ff](ldo_rejection.png)

The regulator rejection comes from AC runs of the schematic regulators with the bias block, at no load and at rated load, made by `make ldo-rejection` at 1b1dd1e with the header and netlist of the osc bench at tt, ss and ff in the clean-clone CI run of 1b1dd1e, under the sign-off's ngspice settings (Regulator rejection page), and drawn by lib/ldo_plot.py. The sign-off itself does not run these AC runs. ldo B rejects only 4.6 dB at 1 MHz at ss at full load, against the architecture's 30 dB.

![Drawn oscillator core](osc_core_layout.png)

The layout picture is drawn by `make layout-plot` with lib/layout_plot.py at a833779. The layout that layout/osc_core.tcl draws at dcffd10 gives the same picture pixel for pixel.

## Limitations

These items are open in the sign-off's pending list, each with its figures and notes.

- The calibrated tank amplitude (Operating point) is below the stretch row at every corner, and below the architecture's 2.0 V within 20% at tt and ss.
- ldo B's rejection at 1 MHz at ss (see Plots) is low, because 1.71 V leaves its pass device near triode.
- At ss the loop gain (Operating point) lies outside the architecture's window of -27% to +37%, because the ss varactor bends over near 1 V, and the bandwidth lies close to its 0.9 MHz floor.
- At the crossings outside CI, in the sign-off's ngspice mode, the pump's UP current is 3.3% below DN at vctrl 1.45 V at slow_cold, and the oscillator's lowest band at slow_cold does not reach down to 3.92 GHz.
- The ripple budget leaves out the first dividers' load on ldo C, and the jitter budget leaves out the second divider, div8, the first divider's latches and the detector's reset path.
