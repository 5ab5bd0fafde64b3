* Triode-edge peak detector

.subckt peakdet tank_p tank_n drv_p drv_n tail vgate amp_hi vdd_osc vdd vss

* Gate replicas
* Each replica takes its own divider from the tank, crossed like the core's gate
* transformer so that rep_p follows gate_p, because the drains' ratio to the
* tank moves with the fine code. The replica swings about as much as the gate,
* because the wide detector already draws the sink's current below its
* threshold, which offsets the body effect of the drain's level above the tail.
xctop_p tank_n rep_p sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ 56 fF, with the detector's gate about 34 fF, the replica swings as the gate
xctop_n tank_p rep_n sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ as xctop_p
xcbot_p rep_p vss sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 68 fF, sets the replica's ratio with xctop_p and the detector's gate
xcbot_n rep_n vss sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ as xcbot_p
xrrep_p rep_p vgate vss sky130_fd_pr__res_high_po_0p35 l=20 $ 22 kOhm, as the core's gate bias
xrrep_n rep_n vgate vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrrep_p

* Edge detectors
* A detector conducts once its gate, a copy of the pair's gate, rises about a
* threshold above the drain. Both sit in one p-well over deep n-well with the
* well on the pair's tail, as the pair's own well is, so that a drain's peak
* falls across the pair's Vds and not across a junction to the substrate.
xdet_p dsum rep_p drv_p tail sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.6 pd=24 ps=29 $ same flavour and length as the pair
xdet_n dsum rep_n drv_n tail sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.6 pd=24 ps=29 $ as xdet_p
xwell tail vdd_osc sky130_fd_pr__model__parasitic__diode_pw2dn area=96 perim=40 $ p-well of both detectors and a tap, 12 by 8 um
xdnw vss vdd_osc sky130_fd_pr__model__parasitic__diode_ps2dn area=252 perim=64 $ deep n-well on vdd_osc, 18 by 14 um

* Current comparison on vdd
* The diode sits on vdd, so dsum stays above the drains' lowest level at the
* edge even slow and cold, and the detectors stay in saturation.
xmdiode dsum dsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for headroom, 2 um long so the mirror copies within 3% hot and fast, narrow so dsum settles within 10 ns of a kick
xmmirror hit dsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmdiode

* Sink
* The sink's gate sits on vdd_osc, well above threshold, where mobility sets
* its current. It then falls with temperature and rises with the process
* corner, as the detector's current at the edge does.
xmsink hit vdd_osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2.3 uA at tt, 1.7 uA at ss and 3.3 uA at ff
xmsink_copy vdd_osc vdd_osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ held in saturation, so the detector bench reads the sink's current on both sides of the trip

* Output inverters on vdd
xmpi hitb hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmni hitb hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpo amp_hi hitb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller's synchroniser
xmno amp_hi hitb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimated wire loads
cwire_rep_p rep_p vss 1f
cwire_rep_n rep_n vss 1f
cwire_drv_p drv_p vss 2f
cwire_drv_n drv_n vss 2f
cwire_tail tail vss 3f
cwire_dsum dsum vss 2f
cwire_hit hit vss 1f
cwire_hitb hitb vss 1f
cwire_amp_hi amp_hi vss 5f
.ends peakdet
