# Replica switch gate on vdd

The replica branch copies the output branch so that the amplifier sets the UP source to the DN sink's current at vctrl. Its NMOS switch first had its gate on vdd (1.8 V), while the detector drives the real DN switch to 1.6 V. Above about 1 V of vctrl the DN switch works as a cascode, so the replica sink saw 0.2 V more drain voltage than the main sink. UP came out 1 to 2% above DN at tt and ff, and 3.5% at ss with vctrl at 1.45 V. Scaling the replica to a quarter had added its own 1%.

The replica is now full size and its switch gate comes from a divider of nine equal xhigh_po units at 8/9 of vdd. UP and DN now agree within 0.2% at tt, 1.3% at ss and 0.6% at ff from 0.35 to 1.45 V (pump alone with an ideal 20 uA reference, schematic).
