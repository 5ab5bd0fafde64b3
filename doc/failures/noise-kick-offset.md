# Phase offset at every kick

With every kick of one sign, the fitted impulse sensitivity of the tank had a mean of about a third of its fundamental, although a differential kick half a cycle later is the same as a kick of the other sign, so that mean must be near zero. A sign-independent phase step of about -3 mrad at each tank kick, -2.5 mrad at each drain kick and -1.5 to -2 mrad at each tail kick accounts for it (kick deck at tt, schematic, 2 ps steps). It is likely the integrator's own error across the kick's breakpoints, and it would have turned into a large false flicker upconversion.

Each node's kicks now alternate in sign, and the fit takes a Fourier series that follows the charge beside one offset that does not, and drops the offset. The tank's mean then falls to 5% of its fundamental.
