# Peak detector in its own p-well forward-biases on the drain peak

The first peak detector put each edge detector in an isolated p-well tied to its source, the drain, so that its
threshold would carry no body effect and match the pair's. In an oscillator run at tt with the tail code held at
44 (peakdet.sp by hand, schematic), the detector's output node sat near 1.0 V even with the drains 0.12 V past
the edge. When the drain rises to its peak of 1.86 V, the well, tied to it, lies 0.8 V above the detector's
other diffusion at about 1.0 V, and that junction conducts and pulls the node up every cycle.

The fix puts the detectors on the common substrate. Their threshold then carries the body effect of the drain's
lowest level, about 80 mV more than the pair's at its source, and each detector is sized so that it draws the
reference current about that far below its threshold.
