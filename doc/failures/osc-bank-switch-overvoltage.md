# Coarse bank switch nodes above 1.98 V

The coarse bank's off switch nodes were first pulled up to vdd_osc (1.2 V). They follow the tank through their MIM capacitors by about 0.7 of its swing, so at tail code 63 (2.6 V tank differential, tt, schematic) a node reached 2.11 V against a grounded gate, over the 1.98 V allowed for thin oxide.

The bank nodes now rest at vbank, 0.8 V from a divider on vdd_osc with a 2 pF MIM to ground. At the top tail code the highest switch node sits near 1.7 V and the lowest near -0.25 V, which keeps the switch off and its junction well short of conduction. A thick-oxide switch was not needed.
