# Output count lost a swing at each feedback edge

The first count of output cycles started every feedback period in an unknown state. A swing that was
already rising through the 20% threshold when the period began was then never counted, and clk_n showed
31 cycles in every other period (loop bench, schematic, tt). The count now carries the output's state in
from before the period and counts a swing where it reaches the 80% threshold, so each swing falls in exactly
one period. The loop measurement tests hold a case that straddles the period's start.
