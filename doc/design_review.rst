Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show. The table keeps each failing case, its severity, the fix that the plan now
carries and the test or run that covers it. A second review of the plan added
cases R1 to R3, a review of the first transistor loop added L1 to L10, and a
review of the calibrated loop added C1 to C14, and a review of the pump
bench added S1.
Where a covering run leaves the case open, the pending list carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - A PMOS drain feed from a 1.50 V rail conducts backwards and clamps the
       drain swing, so the amplitude calibration ends at the top code.
     - high
     - Drains fed through a center-tapped choke from vdd_osc, outside the
       drawn core.
     - osc bench prints drain_peak_cal_v, vds_cal_v, vgd_cal_v and
       vjunction_cal_v at the calibrated code at every corner. amp_hi trips
       below the top code at every corner, at 1.35 to 1.80 V of differential
       swing, below the 1.8 V asked at tt and ss (pending list).
   * - F2
     - The controller's clock came from a supply that only the controller
       enables, so the part never started.
     - high
     - ldo B and bias start by themselves, and the div2 that makes clk runs
       on vdd. A start-up kick and replica settle in the bias block, and a
       power_good cell on vdd_clk in the reset path.
     - make power-up, vdd ramped over 10 us at tt, ss and ff with the
       sequencer in d_cosim (power-up record): clk toggles from 4.6 to
       4.9 us, ldo_en rises at 11.7 to 12.5 us after power_good releases
       rst_n, with vref within 3% and vdd_clk within 5%. The run was made
       again in the sign-off's HSPICE mode with power_good in the top level
       (power-up record): ldo_en rises at 12.03, 12.63 and 11.74 us at tt, ss
       and ff in the run of ec73186, and every run passes.
   * - F3
     - A 64-cycle count window resolves 62.5 MHz, coarser than the varactor
       band, so lock could assert with the pump off.
     - high
     - Lock judged by phase through the pfd's pe flag, loss of lock on eight
       flagged cycles or a count slip.
     - The logic bench's cases (normal lock, real slip with auto_relock,
       count sampled on a cnt_clk edge) and the model's lock from reset at
       tt, ss and ff.
   * - F4
     - A 20 ps test error is smaller than a legal static offset, so the
       correction could flip sign on a good loop.
     - high
     - Two ten-cycle runs started 200 ps before and 200 ps after lock, the
       model predicting from each cycle's measured error, and a ratio printed
       for each run.
     - loop bench at tt, ss and ff, which prints a ratio for each run; the
       fault updn_swap on the pump bench. The enable transient that spoiled
       the first ratios is case L2.
   * - F5
     - The band search can leave vctrl 0.3 to 0.4 V from mid-range.
     - medium
     - Count the neighbouring band and keep the nearer, fine LSB about
       16 MHz, loop gain budgeted at the worst landing point.
     - The logic bench's shifted band table (search_fail) and its normal
       lock case; the model's lock from reset at every corner.
   * - F6
     - The supply-ripple budget missed the buffer's delay and the loop's
       shaping of the oscillator term.
     - high
     - outbuf on ldo B, filtered regulator references, only the first div2
       on vdd.
     - model.ripple_pp_ps at tt, with each path's term and div8's delay on
       vdd_clk, and the ldo B transient with outbuf (make ripple-buffer):
       0.8943 ps against 8 in the clean-clone CI run of 1b1dd1e (model).
       ldo B's rejection at ss would put the figure near 9.1 ps there, an
       estimate, and the row is judged at tt only (pending list).
   * - F7
     - A TSPC divide-by-2 on 1.60 V cannot reach the top band at the slow
       corner.
     - high
     - The first div2 on vdd, driven by the drains' swing.
     - make divider-speed, recorded in the divider speed note (4.70 GHz at
       ss and -40 C is met with no margin), and count_errors of the loop bench
       at every corner, 0 at tt, ss and ff in the clean-clone CI run of
       1b1dd1e (transistors, extracted core).
   * - F8
     - The power budget carried the output buffer 4.4 mW low.
     - medium
     - outbuf on the 1.60 V rail, oscillator near 11 mA, 39.1 mW planned.
     - loop bench prints each domain's current beside power_mw.
   * - F9
     - The amplitude SAR's lower limit turns the oscillator off.
     - medium
     - A minimum tail code that still starts the oscillator on the top band
       at ss, and a return to the default code on cal_fail.
     - The osc block takes tail code 24 as the lowest calibration code, whose
       start-up margin on the top band at ss is at least 1.3 (osc bench). The
       logic bench's unreachable-calibration case (cal_fail, default code)
       and the transistor SAR's stand-in tests in both directions.
   * - F10
     - The CI time budget left out the fault reruns and the drawn core.
     - medium
     - Faults aimed at short rows, loop bench given 45 minutes.
     - CI prints each bench's time and core-minutes per corner and sample,
       and the README's bench-time table records the whole run of 1b1dd1e
       with the drawn core and the controller's flow: 56.2 minutes, over the
       45 asked on a machine about 1.5 times slower than for the 40.3 minutes
       of 68afe64 (pending list), with the four faults caught in 6.3 minutes
       after the benches and the drawn core's configuration beside them in
       5.0.
   * - R1
     - The slip detector can flag loss of lock while the loop is locked,
       because clk and cnt_clk edges can coincide in lock.
     - medium
     - Latch the count difference at lock and flag only a change of two or
       more counts, leaving single slips to pe.
     - The logic bench's case with the count sampled on a cnt_clk edge (no
       loss of lock), and the planted fault slip_one_count, which the logic
       bench catches.
   * - R2
     - No row checked that the output clock toggles at the slow and fast
       corners.
     - medium
     - count_errors counts full swings through 20% and 80% of vdd_clk at both
       loaded outputs between successive feedback edges.
     - loop bench at tt, ss and ff. It shows the case at ss, where the
       output buffer does not toggle from the drains' swing at the default
       tail code, and the row stands in the pending list.
   * - R3
     - Power and device stress can be measured at a tail code that the
       product does not use.
     - medium
     - Find the code that the amplitude SAR reaches with the transistor peak
       detector, and preset it in the osc amplitude run and the ten-cycle
       runs.
     - osc::calibrated_code runs the SAR on the transistor oscillator and
       peakdet from steady state. The osc bench prints calibrated_code and
       the amplitude, current and stress there. The loop bench runs the
       same SAR on its own band and lock voltage, and presets the code it
       reaches in the pre-run and the ten-cycle runs (34 at tt in the loop
       bench run of 283c0e2, schematic).
   * - L1
     - vgate is a fixed tap and the tail a resistor, so the tail current
       follows the threshold (5.7, 10.2 and 13.4 mA at code 40 at ss, tt
       and ff).
     - high
     - vgate from a replica of a pair finger on a copy of the tail resistor.
     - osc bench at tt, ss and ff: tail current at code 40 of 11.24, 9.62
       and 12.18 mA, and start-up margin at the lowest code of 1.62, 1.33 and
       2.05.
   * - L2
     - The pump's bias collapsed while cp_en was low, and its enable pulled
       vctrl down by about 180 mV in both ten-cycle runs.
     - high
     - The sources, sinks and replica stay biased, and cp_en only steers
       both currents into the dump.
     - The pump bench prints enable_step_mv and icp_disabled_ua at every
       corner, and the loop bench's correction ratios at tt.
   * - L3
     - The whole CI run took 72.6 minutes, with the loop bench near 40
       minutes a corner.
     - high
     - Transistor runs started from steady state, no more ngspice processes
       than cores (one slot a core, counted past signoff's
       OMP_NUM_THREADS).
     - CI prints each bench's time by corner, and the README's bench-time
       table names the run.
   * - L4
     - The TSPC dividers that make the logic clocks lose their state at
       125 MHz at ff, 125 C.
     - high
     - A static divider makes clk, and the cnt_clk stage gets keepers.
     - make logic-clocks, and the crossings record at both crossings: no
       bad period in either divider.
   * - L5
     - At ss the drains swing about 0.28 V at code 40 and outbuf does not
       toggle.
     - high
     - L1, and a buffer input that toggles from the smallest calibrated
       drain swing.
     - make outbuf: full swing from a 0.3 V drain swing at every corner and
       at both crossings (49.4 ps at slow_cold), and make divider-speed from
       the same swing. lock_count at ss comes from the loop bench.
   * - L6
     - The first div2 loads one drain only.
     - low
     - An identical dummy on drv_n.
     - Every bench's oscillator carries the dummy, and the osc bench prints
       its stress beside the first divider's.
   * - L7
     - Amplitude, current and stress are read before the oscillator and
       ldo A settle.
     - high
     - Read every such figure at steady state, and sweep ldo A's DC load to
       17 mA.
     - osc bench, with the amplitude's drift over the window; ldo A at
       17 mA reads 1.211, 1.210 and 1.198 V at tt, ss and ff.
   * - L8
     - The settling run stops at 4.5 us, before it settles at ss and ff.
     - medium
     - Run until settled, at most 11 us, and find the cause at ss and ff.
     - loop bench at tt, ss and ff (settle_us), and the note on the slow
       rise of the settling error at ss.
   * - L9
     - The first div2 and its dummy load the tank by an amount that vdd
       sets, which pushes the oscillator.
     - high
     - Couple both through MIM with a quiet bias.
     - The ripple budget's pushing from vdd_div with every drain load
       attached, held since the operating point: -0.65 MHz/V.
   * - L10
     - The first div2's clocked gates see the drain peak, over the 1.98 V
       rule at the top code.
     - high
     - As L9, and stress figures for every device on the drains.
     - osc bench prints stress_cal_*_v and stress_top_*_v for the core,
       first divider, dummy, outbuf and peakdet. With the first divider on
       ldo C and the detectors' well on the pair's tail, every device
       stays within the rule at both codes at tt, ss and ff: worst 1.936,
       1.900 and 1.912 V at the top code, in the core's varactor (CI run
       of 7e01d38).
   * - C1
     - The first divider sits on the vdd pin, so its delay moves by
       -228.5 ps/V (13.5 ps of the 15.3 ps ripple figure), and its latch
       node overshoots the rail to 2.15, 2.00 and 2.26 V at tt, ss and ff.
     - high
     - The first divider and its dummy run from ldo C, a third instance of
       the ldo cell at 1.525 V, with a low-threshold input amplifier that
       works from that rail.
     - model bench at tt, ripple_pp_ps 0.483 ps in the CI run of a479520,
       osc bench stress of both first dividers at tt, ss and ff (1.829,
       1.775 and 1.826 V at the top code in that run), make
       divider-speed at ss (4.90 GHz at 125 C and 4.70 GHz at -40 C from
       0.3 V of drain swing, against 4.46), and the crossings.
   * - C2
     - ldo B has about 110 mV across its pass device at ss, so it rejects
       only 7.6 dB at 1 MHz.
     - high
     - Not closed. A 1.5 V rail, a wider pass device and a wider
       feed-forward capacitor reach 22 to 35 dB at ss but lose tt, and a
       1.45 V rail stops outbuf at ss, -40 C.
     - make ldo-rejection at no load and full load under the sign-off's
       ngspice settings, cells of dcffd10 (schematic): ldo B 31.3, 5.0 and
       44.1 dB at 1 MHz at full load at tt, ss and ff (pending list, five
       attempts in the note on ldo B's headroom).
   * - C3
     - A band count halved by the divider behind cnt_clk is read as a slow
       band, so the search walks to band 0.
     - high
     - A count below three quarters of the window is judged too fast, and a
       halved faster neighbour loses to the slower band. The review's half
       window misses the case, because a band halved between 4.1 and 4.5 GHz
       counts 131 to 144 of 256.
     - Logic bench at commit 2abf7db (Icarus, RTL), divider_limit: coarse 4
       halved, search_fail, lock at 112.7 us on codes 7/3 as without the
       limit. The case fails on the controller of ea40e0d (no lock, codes
       0/0) and with the threshold at half the window.
   * - C4
     - ACQUIRE and LOCKED without lock wait for ever, with lock and lol low.
     - high
     - A time-out of 2500 clk cycles (40 us) from the start of ACQUIRE raises
       lol and, with auto_relock, restarts at COARSE. A normal lock comes
       14.1 us after ACQUIRE begins.
     - Logic bench at commit 2abf7db, cp_en_stuck_low, vctrl_at_rail and
       timeout_no_relock: lol 40.0 us after ACQUIRE, restart at COARSE (or
       LOCKED kept without auto_relock), and lock once the fault is removed.
       All three fail on the controller of ea40e0d. The model bench's lock
       deck at tt (behavioural model) gave lock_us 112.8 in the CI run of
       7e01d38, and 112.8 again when rerun with the controller of 2abf7db.
       In the clean-clone CI run of c03873b the model bench's lock from reset
       gave 112.8, 112.8 and 111.3 us at tt, ss and ff with that controller.
   * - C5
     - A search aborted mid-SAR keeps its trial code through the next band
       search.
     - medium
     - Leaving the search early returns the default code.
     - Logic bench at commit 2abf7db, ampcal_abort (restart, enable cleared
       and manual set on trial 48) and reset_restart (restart on trial 32):
       bias 40 up to the next AMPCAL, then lock with bias 36. Both fail on
       the controller of ea40e0d.
   * - C6
     - Leaving manual mode while locked applies stale codes with the pump
       running.
     - medium
     - Leaving manual mode restarts at COARSE, and hold rises on the edge at
       which the manual codes are dropped.
     - Logic bench at commit 2abf7db, manual_exit: no other code with cp_en
       high, restart at COARSE, lock on 7/3/36 92.7 us later, lol clear. It
       fails on the controller of ea40e0d (8/4/40 applied in LOCKED).
   * - C7
     - Logic bench cases that do not check what their names claim.
     - medium
     - Each case asserts its band, lock, lol, retry or bias, with at least
       16 cases.
     - Logic bench at commit 2abf7db: 19 cases, no failures. Seven new or
       strengthened cases fail on the controller of ea40e0d, and the planted
       slip fault still fails lock_count_edge.
   * - C8
     - Kvco is read between 0.8 and 1.0 V, away from the lock point, and
       the crossover sits at 1.17 MHz at tt and 0.927 MHz at ss.
     - high
     - Kvco read 50 mV either side of the lock voltage on the fine code
       that the search leaves, and the filter's R raised from 13.0 to
       18.46 kOhm to centre the crossover.
     - model bench bw_mhz 1.594, 1.093 and 1.733 MHz and pm_deg 67.6 to 68.7
       at tt, ss and ff (CI run of 7e01d38), the osc.test lock and
       fine-code tests, and the pump bench's spur and static error. The
       spread of the loop gain at ss stays open (pending list).
   * - C9
     - The pair's noise term is overstated by kicks that go from ground into
       the drain.
     - high
     - Kick between tail and drain, and check the DC term against a held
       current.
     - Model bench at tt at da2986a: 20 tail-to-drain kicks among 40 in one
       run against a reference run, the pair's DC term 2.04e10 rad/C from the
       kicks against 8.05e9 from 100 uA held from tail to drain, the copies'
       bodies on the tail, and the pair at 37.0 fs (-124.6 dBc/Hz at 1 MHz)
       beside Leeson's 24.0 fs (-125.3 dBc/Hz). test_noise_budget.py checks
       the DC term of a symmetric case and of a known one, and noise.test
       the held current's 2 pi df / I. Every term of the budget now has its
       hand estimate (budget script at c6f465a on that run's files). The
       tail gives 12.2 fs against 11.5 and the regulator 19.2 against 47.2,
       and the gate bias and edge terms, which leave out flicker noise, come
       out 3 to 7 times low (see "Results" in the jitter and ripple budgets).
       The clean-clone CI run of c03873b printed 0.2032 ps at tt with every
       term beside its hand estimate. The kicks' and the held current's DC
       terms disagree by 2.5 times (pending list). The bias fault no longer
       moves a row that holds at tt alone, so a regulator bias fault is
       aimed at ripple_jitter, which it moved to 15.72 ps in that run.
   * - C10
     - Band-limited pump noise is folded with the duty cycle instead of its
       square.
     - medium
     - Fold with the gate's Fourier weights.
     - Model bench at tt at da2986a: the pump at 179.1 fs in place of 415.2
       fs on the same spectrum, -112.7 dBc/Hz at 100 kHz beside 2 pi N / Icp
       times the folded current's -112.9. test_noise_budget.py folds white
       noise (d), noise inside the reference (d squared) and noise at one
       harmonic (d^2 sinc^2(k d)).
   * - C11
     - tank_swing and core_vgd are read at code 40, where the loop never
       runs.
     - medium
     - Both read at the calibrated code, and the 1.98 V rule still at the
       top code.
     - osc bench tank_vdiff_v and vgd_max_v at the calibrated code (1.579
       and 1.035 V at code 33 at tt in the CI run of c03873b).
   * - C12
     - amp_hi trips at every code from 40 up at fast-hot.
     - high
     - The current comparison moves to vdd with a 1/2 um low-Vt mirror, so
       the detectors keep their headroom and the copy holds within 3% hot,
       and the sink's gate sits on vdd_osc, so that its current follows the
       detectors' current at the edge over process and temperature.
     - Detector bench at tt, ss and ff and its crossings runs at slow-cold
       and fast-hot (commit 1567b5e, schematic): trip within 6.7% of the
       edge at all five, -2.5, +4.3, -6.7, +3.9 and -6.7%. The osc bench
       in the CI run of c03873b calibrated to codes 33, 39 and 28 with
       every device within 1.98 V.
   * - C13
     - The sign-off took 88 minutes and failed on the loop bench's time-out
       at ss.
     - high
     - The loop bench's SAR trials and oscillator fit run side by side,
       ngspice slots go to the run whose bench has the least time to spare
       against half of its limit, the osc bench's SAR runs one trial at a
       time, and the bias fault is judged by the pump bench. KLU was tried
       and taken out again. The sign-off starts every bench command at
       once, and the benches plan their queue places from the stage times
       of the previous CI run.
     - The clean-clone .ci/run of c03873b took 37.3 minutes and about 244
       core-minutes with four faults, one of which runs the model bench at
       tt again. With the drawn core the run of 6eee666 took about 44
       minutes and 290 core-minutes, and with the controller's flow the run
       of 8053436 took 58 minutes and about 380 core-minutes. With the
       regulators' pass units as one instance and device bypass in the
       ten-cycle runs, the run of 68afe64 took 40.3 minutes and about 245
       core-minutes (README's bench-time table), inside the 45 asked and the
       architecture's total of 252. The run of 1b1dd1e took 56.2 minutes and
       about 355 core-minutes, every bench inside its time-out, the osc bench
       at 31.7 of its 35 minutes (pending list). The loop and model benches
       stay over their own shares of the budget (pending list).
   * - C14
     - The buffer's delay pairs each output edge with the latest drive edge
       before it, so it reads a period short or switches between two edges.
     - medium
     - Each output edge is paired with the edge that caused it, within a
       window from the stage's minimum delay.
     - model.test delay tests near half and near a whole period in both
       polarities, and the hand readings in the model page.
   * - S1
     - vref's mismatch moves vdd_clk, and div8's slow fb edge makes the
       detector follow it, up to 96 ps at tt.
     - high
     - Larger bandgap amplifier and mirrors, tapered fb stage.
     - Pump bench with div8's stage, make pump-mismatch.

Cases not taken
---------------

The review of the first loop raised four more cases, which the plan does not
carry as faults of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Reason
   * - Output counts that slip across reference edges
     - The loop bench counts output swings between feedback edges, so a
       sliding phase cannot change the count.
   * - False slips while locked
     - Already a rule of ctrl from the second review (R1): the count
       difference is latched at lock, and only a change of two counts or
       more is flagged.
   * - cnt_clk from a static divider
     - The specification asks for a TSPC stage there, so it keeps that form
       with keepers (L4).
   * - The benches' run-time table
     - Taken as L3. The loop bench repeats the model's measurements, because
       benches share no results, and the calibrated code comes from short
       oscillator runs.

The review of the calibrated loop raised three more cases, which the plan
does not carry.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Reason
   * - Ripple read as 30 mV peak to peak
     - The 30 mV is taken as the amplitude (60 mV peak to peak), the harder
       reading.
   * - Agreement measured on fitted crossover frequencies
     - The specification asks for agreement on the response to a phase
       step, which the loop bench compares edge by edge.
   * - The minimum code instead of the default after cal_fail
     - The default code is the plan's, and C5 covers the longer exposure.
