# Detector and pump gain doubled near zero error

With the pump's enable fixed, vctrl moved 61.7 mV in the ten-cycle run started before lock at tt, against
28.5 mV predicted, and -35.9 mV against -41.5 mV in the run started after lock (loop bench, schematic),
and the settling run sat at -20 ps before it stepped to +2 ps at 3.9 us. A run of the detector, pump and
bias with the pump output held at the lock voltage and the feedback edge moved in steps showed why. The
charge per cycle rose by 374 to 423 uA times the error between -50 and +50 ps, and by only 185 to 190 uA
beyond 150 ps. The later flop's qb was still at 0.32 V when the reset arrived, because its weak qb gate
pulls the drive and flag logic down slowly, so the later pulse was shorter than the earlier by about 45
ps more than the error. The slow rise of up in the UP drive added to this. Its dump switch stayed partly
on through a short UP pulse, but not through a long one.

The flop's qb gate is now as strong as its q gate, and one long-channel inverter holds the reset for
about 300 ps. The charge then rises by 183 to 211 uA times the error from -300 to +300 ps at tt. The DN
drive's dn stage is narrower, so that DN turns off as late as UP. That puts the error at zero charge at
-16, +19 and -24 ps at tt, ss and ff. These figures come from runs of the detector, pump, bias and ldo B
with the pump output held at the lock voltage (schematic), which are not kept as a bench. The pump
bench's spe_ps is the figure that counts.
