# Static phase error from the UP steering node

With complementary drive that switched up and upb at the same time, the closed pump loop at tt settled with fb 40 to 49 ps ahead of the reference (ss 49 ps, ff 27 ps), although UP and DN agreed within 0.1% at DC and the detector's delays matched within 1 ps. A probe in series with the pump output showed UP charge in excess of DN during every reset overlap, about 4 fC from the UP steering node (the source's drain, which sits 0.4 V above vctrl) relaxing onto vctrl after it bumped up while both PMOS switches were half on. Switches three times wider moved the error by only 4 ps.

The UP drive is now skewed hard (fast fall, slow rise), so that upb falls well ahead of up and up rises slowly enough that the UP dump switch stays partly on through the reset overlap. The charge it diverts offsets the node's charge. The loop then settles at +9 ps at tt and ss (schematic, phase-domain oscillator at 120 MHz/V). Because up no longer rises fully in a short pulse, the phase-error flag now reads the flops' qb outputs, and the reset pulse is quoted from the flops (242 ps at tt, 226 ps at ss).
