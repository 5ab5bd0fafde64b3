* Drain choke
.subckt choke drv_p drv_n ct vss

* series branch, 3.5 nH each half, Q about 8 at 4 GHz
lhalf_p drv_p mid_p 3.5n
rhalf_p mid_p ct 10
lhalf_n drv_n mid_n 3.5n
rhalf_n mid_n ct 10

* oxide to substrate at each end
cshunt_p drv_p sub_p 30f
rsub_p sub_p vss 100
cshunt_n drv_n sub_n 30f
rsub_n sub_n vss 100
.ends choke
