# Charge kicks that stayed on

The first kick deck gave each kick source `pulse(0 I td tr tf 0 per)`, a triangle with no flat top. ngspice reads a zero pulse width as the default, which is the whole run, so every kick became a step of 2 to 4 mA that stayed on. After the drain and tail kicks vdd_osc rose by 160 mV within 5 ns and the tank amplitude fell from 1.97 to 1.25 V, which looked like a regulator upset (kick deck at tt, schematic).

The kicks now have a width of 1 fs, and each source fires a set number of times.
