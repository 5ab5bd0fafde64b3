# Tail current follows the pair's threshold

The pair's gates took a fixed 0.8 V tap of the bias block, so the tail node sat at 0.8 V less the pair's Vgs and the tail current at a given code followed the threshold. At code 40 the sign-off run of d7f53ab (schematic) read 5.7, 10.2 and 13.4 mA at ss, tt and ff, and the tank swung 0.80, 1.89 and 2.62 V. At ss the output buffer stopped, and at ff the top code put Vds at 1.99 V.

The gates now take vgate from a replica in osc_tail. A diode-connected copy of two of the pair's fingers (1/64 of the pair) sits on copies of the tail legs 64 times higher, switched by the same code bits, and a small amplifier holds the replica's source at vtail, 0.2 V from the bias block. The pair then runs at the replica's current density with its sources near vtail, and the tail current is vtail over the code's resistance. The tail legs were doubled in resistance, so code 40 still gives about 11 mA.

With vtail taken from the bandgap string, the poly's corner spread was left, and the swing widens it further because the average current of a swinging pair rises with its amplitude. At steady state code 40 gave 8.3, 11.2 and 12.7 mA at ss, tt and ff, and ss was 25.5% below tt (explore runs, schematic). vtail is now a copy of the bandgap current in generic poly, whose sheet rises faster with temperature than the high poly of the tail. It read 0.232, 0.203 and 0.183 V at ss, tt and ff (DC run, before the final trim). After the trim and the change of the pair's body (see the note on the drain-to-body voltage), code 40 gives 9.62, 11.24 and 12.18 mA at ss, tt and ff, 14.4% below and 8.4% above tt, and the top code gives 14.41, 15.31 and 15.89 mA (osc bench at each corner, schematic, steady state).

Note that this tilt helps at the corners that the sign-off runs, where slow comes with hot and fast with cold. At the crossings (slow and cold, fast and hot) it adds to the spread, so the crossing runs must read the tail current too.
