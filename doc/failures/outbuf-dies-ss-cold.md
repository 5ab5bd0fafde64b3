# Output buffer loses its swing at ss, -40 C

At 4 GHz on a 1.6 V supply, the four-inverter chain meets 20 to 80% edges under 60 ps at tt, ss (125 C) and ff (-40 C), but at the slow-cold crossing (ss models, -40 C) the output stays within 0.05 V of ground. The PMOS devices at ss, -40 C are too weak at 1.6 V for a stage to complete its swing in a 125 ps half period, so each stage's swing shrinks until the third stage no longer crosses the last stage's threshold. Widening the PMOS to three times the NMOS and raising the first stage fixed ss at 125 C but not this crossing. This case is unmet. A fix needs either more supply for outbuf (ldo B above 1.6 V) or lvt PMOS in the chain at the cost of input and internal capacitance.

The buffer now starts with two equal low-Vt gain stages, so that it reaches the rails from a 0.3 V drain swing at
tt, ss (125 C), ff (-40 C) and at ff, 125 C (doc/outbuf.md). The slow-cold crossing is still unmet. There the
outputs toggle for the first few nanoseconds and then stop, once the self-bias has settled, because a stage
gains less than one into the taper at 4 GHz on 1.6 V. Coupling the third stage through a MIM with a self-bias of
its own was tried and did not help, and neither did NMOS devices at a third of the PMOS width in place of a half.
