# Pump's UP current falls at vctrl 1.45 V at the slow-cold crossing

In the pump-current run of `make crossings` at the slow-cold crossing (ss, -40 C, 1.71 V, resistors and capacitors low, schematic), UP and DN match within 1.4% at vctrl 0.35 and 0.9 V, but at 1.45 V UP gives 246.0 uA against 305.4 uA for DN, 21.5% apart against the planned 2%. The low resistors raise Icp to about 300 uA there, against 197 uA at tt, and the cold PMOS source then runs out of headroom in the 0.26 V that is left above 1.45 V. At the fast-hot crossing the two stay within 1.2% over the whole range.

Not fixed. Icp times the filter resistor follows vref alone, so the loop gain is not moved by the higher current, but the source needs more headroom, or less current when the resistors are low, to hold the match at the top of the vctrl range.

These figures came from a crossing run that started ngspice without the sign-off's HSPICE mode. In that mode the same cell gives UP 3.3% below DN at 1.45 V, and the note "UP current short at vctrl 1.45 V at the slow-cold crossing" gives the cause and the attempt that followed.
