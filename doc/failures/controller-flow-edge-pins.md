# Controller flow: edge pins against the VSS grid

At 40% utilisation with the flow's default core margin of 1 um, the detailed router kept 10 met3 spacing violations through 20 iterations, each between a pin on the die's right edge (x = 232.84 um) and the VSS grid.

The core margin was set to 4 um (CORE_MARGIN in flow/config.mk), after which the controller routes with no router or KLayout DRC errors. Utilisation was then raised to 55%, which took the die from 239.99 um to 205.84 um square.
