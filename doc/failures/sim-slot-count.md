# One ngspice slot under signoff

Under `signoff sim` the benches took one ngspice slot, not eight, and every run on the machine queued
behind the one at the head of the queue while that run waited for slot 0 (model bench at ff, schematic,
commit cd090d2: its band deck waited for minutes with six slots free). signoff sets OMP_NUM_THREADS=1 for
a bench, and GNU nproc reports that number instead of the cores. wave::slots now counts the online cores
with getconf, and tests/wave.test checks the count with OMP_NUM_THREADS=1. Every worktree needs the fix,
because a bench with the old count still holds up the shared queue.
