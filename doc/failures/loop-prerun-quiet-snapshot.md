# No quiet snapshot in the pre-run at ss

The ten-cycle runs start from a pre-run snapshot in which the reference is low and both detector flops are
reset, no edge came within 1.2 ns before, and the next feedback edge is far enough ahead for the first
reference edge of every run. At ss no snapshot qualified (loop bench at ss, schematic, commit 7b97031).

The detector had the feedback edge 2.93 ns after each reference edge, but its DN flop led: each feedback
edge set DN, and DN stayed set until the next reference edge 5.07 ns later. Both a leading DN flop and a
leading UP flop are stable for the same phase, and which one runs depends on the edges at start-up. With
DN leading, the quiet spell runs from the reference edge to the next feedback edge, which left 0.23 ns
after the guard and the lead against snapshots every 0.5 ns.

The pre-run's reference now shifts by half a period once, with one extra edge, and the snapshots cover a
period on either side of the shift. If the feedback edge falls in the first half period after a reference
edge, two feedback edges come before the next reference edge, DN leads, and the shift puts the feedback
edge in the second half period, where a leading DN flop leaves a quiet spell of at least 0.8 ns after the
1.2 ns guard and the 2.0 ns lead. If it falls in the second half period, the stretch before the shift already holds that
spell, whichever flop leads. The snapshot picked at ss then came after the shift (loop bench at ss,
commit 5be84d5).

The lead itself grew from 1.5 to 2.0 ns in the same run. With the next feedback edge 1.68 ns after the
snapshot, the run started 200 ps before lock had its first reference edge 1.48 ns in, and the 1 ns mean of
vctrl that ends 0.5 ns before that edge began before time zero.
