* Current-steering charge pump

* Rail-to-rail transconductor for the replica bias and the dump buffer
* Both input pairs feed one output through mirrors, so that it keeps its gain
* over vctrl from 0.35 to 1.45 V at 1.71 V. out rises when inp rises above inn.
.subckt cp_amp inp inn out nb pb vdd vss

* NMOS pair, working from about 0.6 V up
xn1 n1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=1 for offset
xn2 n2 inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntail ntail nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 5 uA from the 20 uA diode
xpl1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pair's drain high at 1.45 V in
xpl2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo2 m2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2 m2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno2 out m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS pair, working up to about 1.1 V
xp1 p1 inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ l=1 for offset
xp2 p2 inn ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xptail ptail pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 uA, mirrors the bias diode
xnl1 p1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2 p2 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 out p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm3 m3 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm3 m3 m3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo3 out m3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_amp

.subckt cp up upb dn dnb vctrl iref en vdd vss

* Enable
* en only steers both currents into the dump. The sources, sinks and replica
* stay biased, so raising en leaves vctrl where it was.
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Reference diode for the 20 uA from the bias block
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3 $ unit of 3 um fingers, 0.16 V overdrive
cwire_iref iref vss 20f

* Amplifier bias, 5 uA each way
xbn pdiode iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbp pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Main current sources, 200 uA
* Twenty fingers of the diode's unit against its two at 20 uA. The switches
* and the enable switch drop about 0.45 V, so the sources run near the edge
* of triode at the ends of the vctrl range. The replica copies that drop,
* which keeps UP and DN matched, and Icp falls by 5% at vctrl 0.35 V.
xsink sn iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=20 ad=8.7 as=9.6 pd=64 ps=70
xsource sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.9 pd=130 ps=143 $ wide, so pbias stays near 0.68 V over the vctrl range

* Enable switches
* Each current reaches its steering pair through a series switch that en
* holds on, and goes straight to the dump while en is low. The steering
* pair's node then sits at the dump voltage, which the buffer holds at vctrl.
xensp sp enb spe vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=4.6 pd=28 ps=36 $ about 25 mV at 200 uA
xdisp sp en dump vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xensn sn en sne vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.7 as=3.5 pd=14 ps=28 $ about 15 mV at 200 uA
xdisn sn enb dump vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

* Steering switches
* The dump side holds each source's drain at vctrl while its pulse is off.
xsup vctrl upb spe vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ small gate charge; three times wider moved the phase error by only 4 ps
xsupd dump up spe vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xsdn vctrl dn sne vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ half the PMOS width for a similar drop
xsdnd dump dnb sne vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

* Replica switch gate at 8/9 of vdd, near the detector's 1.6 V high level
* With its gate on vdd the replica switch let its sink see 0.2 V more drain
* voltage than the main sink at high vctrl, and UP ran 1 to 2% above DN.
xrtop vdd vswitch vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ nine equal units, 4 uA
xrbot0 vswitch vsw1 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot1 vsw1 vsw2 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot2 vsw2 vsw3 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot3 vsw3 vsw4 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot4 vsw4 vsw5 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot5 vsw5 vsw6 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot6 vsw6 vsw7 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xrbot7 vsw7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8

* Replica branch, a copy of the output branch with both switches held on
* A scaled replica left 1% between UP and DN, so the copy is full size.
xrsink rn iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=20 ad=8.7 as=9.6 pd=64 ps=70
xrensn rn vdd rne vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.7 as=3.5 pd=14 ps=28 $ copies the enable switch's drop
xrsdn rep vswitch rne vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xrsup rep vss rpe vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrensp rp vss rpe vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=4.6 pd=28 ps=36
xrsource rp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.9 pd=130 ps=143

* Replica bias: pbias moves until rep equals vctrl
xreplica rep vctrl pbias iref pdiode vdd vss cp_amp
* Miller capacitor around the replica source, 1 pF for about 20 MHz of loop bandwidth
xcc pbias rep sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Dump buffer
xdumpamp vctrl dump dump iref pdiode vdd vss cp_amp
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ absorbs the pulse charge until the buffer catches up

* Estimated wire loads
cwire_sp sp vss 10f
cwire_sn sn vss 10f
cwire_spe spe vss 5f
cwire_sne sne vss 5f
cwire_pbias pbias vss 10f
.ends cp
