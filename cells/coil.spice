* Tank coil
.subckt coil tank_p tank_n ct vss

* series branch, 1.0 nH each half, R sets Q 11 at 4 GHz with the shunt loss
lhalf_p tank_p mid_p 1.0n
rhalf_p mid_p ct 2.15
lhalf_n tank_n mid_n 1.0n
rhalf_n mid_n ct 2.15

* oxide to substrate at each end
cshunt_p tank_p sub_p 30f
rsub_p sub_p vss 200
cshunt_n tank_n sub_n 30f
rsub_n sub_n vss 200
.ends coil
