# Divider check miscounted when the output edge lined up with an input edge

The first version of divider::bad_periods counted the input edges inside each output period. When the divider's delay was close to a whole number of input periods, as at 4.2 GHz at ss, 125 C, the output edge fell within a few picoseconds of an input edge, and a correct divide-by-2 was reported wrong in every period. The check now rounds each output period to a whole number of mean input periods, which does not depend on the delay, and a test covers an output delayed by exactly one input period.
