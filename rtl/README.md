# Loop controller

The controller ctrl brings the loop up from reset and watches it once locked. It runs on clk, the reference halved
to 62.5 MHz, except for one counter on cnt_clk, the feedback halved. That counter counts in Gray code, and a
two-flop synchroniser hands its count to clk, where every other part of the design lives. The flags amp_hi and pe
also pass through two flops each before use. Every output is registered, so no decode glitch reaches the analog
blocks.

## Start-up sequence

After reset the sequence starts by itself, because the enable bit resets high. The codes sit at coarse 8, fine 4
and bias 40 until a step changes them.

| State | Code | What happens | Time at default parameters |
|---|---|---|---|
| IDLE | 0 | ldo_en low, hold high, cp_en low | one cycle, or while enable is clear |
| SOFTSTART | 1 | ldo_en high while ldo A's reference ramps | 20.0 us |
| COARSE | 2 | binary search of coarse[3:0], then the nearer of the two bands around the target is kept | 18.4 us, 23.0 us when band 0 must be counted |
| FINE | 3 | binary search of fine[2:0] in the same way | 50.7 us, 67.6 us when code 0 must be counted |
| AMPCAL | 4 | successive approximation of bias[5:0] against amp_hi | up to 9.0 us |
| ACQUIRE | 5 | hold low, cp_en high, the loop acquires | 10.0 us |
| LOCKED | 6 | lock after 256 clk cycles in a row without pe | 4.1 us, time-out 40.0 us from the start of ACQUIRE |

hold stays high and cp_en low in every state before ACQUIRE. In the logic bench the whole sequence takes 112.7 us
from the release of reset, and lock comes 14.1 us after ACQUIRE begins.

## Band search

Each trial code settles for 32 cycles (0.5 us) and then cnt_clk is counted over a window of clk cycles: 256 for
a coarse trial and 1024 for a fine one. At 4.0 GHz fb/2 and ref/2 are both 62.5 MHz, so the target count equals
the window length. A higher code switches in more capacitance and lowers the frequency, so a trial whose count
exceeds the window keeps its bit.

A count below three quarters of the window is also judged too fast, and keeps its bit. Such a count means less
than 3.0 GHz, below every band of the bank (band 15 lies at 3.65, 3.46 and 3.85 GHz at tt, ss and ff in the model
bench's fit of the schematic, CI run of 7e01d38). It is what the divider feeding cnt_clk gives when it halves a
band that it cannot follow, because any band up to 6 GHz then counts under 192 of 256. The search therefore moves
away from that band, to higher codes and lower frequencies, and reaches the bands that the divider does follow.
Half the window would not do, because a band halved between 4.1 and 4.5 GHz counts 131 to 144.

When the binary search ends, both bands around the target have already been counted, except band 0, which is
counted then. The band whose count lies nearer the window length is kept. If the faster of the two gave a halved
count, its distance is unknown and the slower band is kept. The fine search starts from the chosen coarse band with
fine code 4. The last count can be read in registers 5 and 6.

search_fail is set, and the sequence goes on, in these cases:

- the target lies beyond the bank's range, so the search ends on code 0 or on the top code;
- a count falls below three quarters of the window;
- a count rises with the code by two or more against a band already counted, which also shows that the divider
  feeding cnt_clk has dropped edges.

In the last two cases the search still ends on the band nearest the target that it could count.

## Amplitude calibration

The SAR tries each bit of bias[5:0] from the top for 94 cycles (1.5 us). A bit is kept when amp_hi stays low
through the last 32 cycles of its time, so the result is the highest code below the triode edge. A trial below the
minimum code (MIN_BIAS, 24) is never applied. It is kept without being tried, because the amplitude only grows with
the code. If the result lies below the minimum, or is the top code 63, no code sits at the edge. cal_fail is then
set, the bias returns to the default code (40), and the sequence goes on.

A search that is left before it ends (restart written, enable cleared or manual set) also returns the bias to the
default code, so that no trial code stays on the tail through the next soft-start and band search. A restart
after a finished calibration keeps the calibrated code until the next calibration replaces it.

## Lock and loss of lock

Lock is asserted after 256 clk cycles in a row without pe. At that moment the running difference of the clk and
cnt_clk counts is latched. Lock is lost on eight flagged cycles in a row, or when that difference moves by two
counts or more from the latched value. One count is tolerated because the count may be sampled on the edge of a
cnt_clk change, which happens whenever the two clocks are in phase.

Loss of lock drops lock and sets the sticky lol flag. With auto_relock set, the sequence restarts at COARSE (at
ACQUIRE in manual mode). Otherwise it stays in LOCKED and asserts lock again after another 256 clean cycles.

A loop that never locks is caught by a time-out. When ACQUIRE and LOCKED together last TIMEOUT_CYCLES (2500 clk
cycles, 40.0 us) without lock, lol is set and the same restart follows as for a loss of lock. The count starts at
ACQUIRE, and again after each loss of lock or time-out. A normal lock needs the 10.0 us of ACQUIRE and 4.1 us of
clean cycles, and the loop settles well inside ACQUIRE. In the model bench (behavioural model, CI run of
7e01d38) the phase error stays within 100 ps of its final value from 0.15, 0.30 and 0.94 us after ACQUIRE begins
at tt, ss and ff, and lock comes 14.1 us after it at each corner. The time-out leaves about 26 us beyond a normal
lock, more than six lock-detector windows, for a slower acquisition. Without
auto_relock the controller stays in LOCKED with lol set, and the time-out repeats while lock stays low.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | ref/2, 62.5 MHz |
| cnt_clk | in | 1 | fb/2, only for the band-search counter |
| rst_n | in | 1 | asynchronous reset, released through two flops in each clock domain |
| amp_hi | in | 1 | peak detector at the triode edge |
| pe | in | 1 | phase-error flag of the pfd |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data, taken on the rising clk edge while reg_we is high |
| reg_we | in | 1 | write enable |
| reg_rdata | out | 8 | read data, one cycle after reg_addr |
| coarse | out | 4 | coarse bank code |
| fine | out | 3 | fine bank code |
| bias | out | 6 | tail code |
| hold | out | 1 | holds vctrl at vmid |
| cp_en | out | 1 | enables the pump |
| ldo_en | out | 1 | enables ldo A |
| lock | out | 1 | loop locked |

Note that register writes in the first two clk cycles after reset is released are lost, because the reset
synchroniser still holds the register block.

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (write 1, reads 0), 2 auto_relock, 3 manual | 0x05 |
| 1 | STATUS | 0 lock, 1 lol (sticky, write 1 to clear), 2 cal_fail, 3 search_fail, 6:4 state | 0x00 |
| 2 | COARSE | 3:0 code | 8 |
| 3 | FINE | 2:0 code | 4 |
| 4 | BIAS | 5:0 code | 40 |
| 5 | COUNT_LOW | last band-search count, bits 7:0 | 0 |
| 6 | COUNT_HIGH | last band-search count, bits 15:8 | 0 |

Reading registers 2 to 4 returns the codes on the outputs. Writing them sets the manual codes, which drive the
outputs while manual is set. In manual mode the sequence skips the searches and the calibration and goes from
SOFTSTART to ACQUIRE. Setting manual during a search ends it the same way.

Clearing manual in ACQUIRE or LOCKED restarts the sequence at COARSE, whatever auto_relock says, and does not set
lol. hold rises and cp_en falls on the same clk edge at which the manual codes are dropped, so the searched codes
never reach the oscillator with the pump running.

Writing restart runs the sequence again from SOFTSTART and clears lol, cal_fail and search_fail. ldo_en stays high.
To soft-start ldo A again, clear enable and set it again.

## Parameters

Every time in the sequence is a parameter of ctrl, so that a bench can shorten it. The defaults are the planned
values: SOFTSTART_CYCLES 1250, SETTLE_CYCLES 32, COARSE_WINDOW 256, FINE_WINDOW 1024, SAR_CYCLES 94,
SAR_SAMPLE_CYCLES 32, ACQUIRE_CYCLES 625, LOCK_CYCLES 256, TIMEOUT_CYCLES 2500, LOL_CYCLES 8, SLIP_COUNTS 2,
MIN_BIAS 24, DEFAULT_BIAS 40, DEFAULT_COARSE 8 and DEFAULT_FINE 4.

## Checks

`make rtl-check` reads rtl/ with Yosys's read_slang and synthesises ctrl to generic cells. `make logic` runs the
logic bench (benches/logic.tcl), which is also the sign-off's logic bench. It compiles ctrl with the testbench in
benches/logic/ under Icarus Verilog, closes the band search and the calibration around a behavioural oscillator,
pump and peak detector, and prints failures, unknown_outputs and cases.

| Case | What it checks |
|---|---|
| reset_test | outputs known and at their reset values with rst_n low and no clock, ldo_en rising after release |
| normal_lock | lock within 150 us, codes within 12 MHz of 4.0 GHz at vmid, bias one code under the edge |
| cal_unreachable | amp_hi never high: cal_fail, bias 40, lock |
| cal_every_code_past | amp_hi always high: cal_fail, bias 40, no code under 24 applied, lock |
| search_edge_top | band table 30% high in capacitance: search_fail, coarse 0 |
| search_edge_bottom | band table 30% low in capacitance: search_fail, coarse 15 |
| divider_limit | cnt_clk divider halving above 4.1 GHz: a halved coarse trial, search_fail during the coarse search, lock on the codes found without the limit |
| lock_count_edge | cnt_clk edges within 30 ps of the clk edge at lock: lock held for 40 us, no lol |
| slip_relock | two cnt_clk counts lost with pe clean: lol, restart at COARSE, lock again, lol cleared by a write |
| slip_no_relock | the same with auto_relock clear: lol, lock again in LOCKED |
| frequency_step | free-running frequency 100 MHz higher after lock: lol, a new coarse band, lock again |
| reset_restart | rst_n pulsed during FINE: reset values, then lock. Restart in lock: the calibrated bias kept up to AMPCAL. Restart on a trial code: bias 40 up to AMPCAL, then lock with the calibrated bias |
| manual_codes | written codes on the outputs, no search, lock |
| cp_en_stuck_low | pump stuck off: no lock, lol 40.0 us after ACQUIRE began, restart at COARSE, and lock in that retry once the pump works |
| vctrl_at_rail | vctrl held at 0.35 V: lol at 40.0 us and restart at COARSE twice (lol cleared between), then lock once vctrl is released |
| timeout_no_relock | pump stuck off with auto_relock clear: lol at 40.0 us, the loop stays in LOCKED on its codes, then locks there once the pump works |
| enable_cycle | enable cleared in lock shuts the loop down, and setting it again soft-starts and locks |
| ampcal_abort | restart, enable cleared and manual set on trial 48: bias 40 in each case up to the next AMPCAL, then lock with the calibrated bias |
| manual_exit | lock in manual mode on 7/4/36 without auto_relock, then manual cleared: no other code with cp_en, hold low or lock, restart at COARSE, lock on the searched codes, lol clear |

Every case also checks on each clock that cp_en is never high with hold, that the loop stays held through search
and calibration, and that no bias code under 24 is applied outside manual mode.
