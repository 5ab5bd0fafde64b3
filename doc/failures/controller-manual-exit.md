# Leaving manual mode applied stale codes with the pump running

Clearing manual while locked switched the outputs from the written codes to the search's registers in LOCKED, with
hold low and cp_en high. After a manual boot those hold the reset codes, so 7/4/36 became 8/4/40, 69 MHz off the
target at mid-range, while lock was still high, and the controller stayed in LOCKED without a search (logic bench,
RTL of ea40e0d, auto_relock clear).

A change of manual from 1 to 0 in ACQUIRE or LOCKED now restarts the sequence at COARSE without setting lol. The
manual codes are held one cycle longer than manual itself, so hold rises and cp_en falls on the edge at which the
codes change. The manual_exit case checks that no other code reaches the outputs while cp_en, lock or a low hold
is seen, the restart at COARSE, and the lock on the searched codes (commit 2abf7db).
