* Phase-frequency detector

* Gates of the detector
.subckt pfd_inv a y vdd vss wn=0.65 wp=1.3 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.9 wp=1.0
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1.2 wp=1.0
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn+0.3} ps={wn+0.3}
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand3

* Flip-flop with its data tied high and an active-low reset
* The reset gates the slave's set, so that it wins over a clock edge.
.subckt pfd_flop ck q qb rb vdd vss
xckb ck ckb vdd vss pfd_inv
* The master is off the timing path, so it is small to unload the reset
xsetm ckb rb sbm vdd vss pfd_nand2 wn=0.42 wp=0.42
xm sbm mb m vdd vss pfd_nand2 wn=0.42 wp=0.42
xmb rb m mb vdd vss pfd_nand2 wn=0.42 wp=0.42
xsets ck m rb sbs vdd vss pfd_nand3 wn=1.8 wp=1.3 $ clock-to-output path
xq sbs qb q vdd vss pfd_nand2 wn=1.3 wp=2.6
xqb rb q qb vdd vss pfd_nand2 wn=1.3 wp=2.6 $ drives the pump drive and the flag logic
.ends pfd_flop

* Edge-triggered D flip-flop, rising edge
.subckt pfd_dff d ck q vdd vss
xn1 n4 n2 n1 vdd vss pfd_nand2
xn2 n1 ck n2 vdd vss pfd_nand2
xn3 n2 ck n4 n3 vdd vss pfd_nand3
xn4 n3 d n4 vdd vss pfd_nand2
xq n2 qb q vdd vss pfd_nand2
xqb q n3 qb vdd vss pfd_nand2
.ends pfd_dff

* Complementary switch drive
* outb goes through an always-on transmission gate so that both outputs
* see two stages. wn and wp skew the out stage, wnb and wpb the outb stage.
.subckt pfd_drive q out outb vdd vss wn=1.3 wp=2.6 wnb=1.3 wpb=2.6
xi1 q qn vdd vss pfd_inv wn=0.65 wp=1.3
xi2 qn out vdd vss pfd_inv wn={wn} wp={wp}
xtn q vdd qt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xi1's delay
xtp q vss qt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 qt outb vdd vss pfd_inv wn={wnb} wp={wpb}
.ends pfd_drive

.subckt pfd ref fb up upb dn dnb pe vdd_clk vss

* Input buffers, identical on both inputs
xref1 ref refn vdd_clk vss pfd_inv wn=1 wp=2 $ the 50 ohm source sees 10 fF
xref2 refn ckr vdd_clk vss pfd_inv wn=2 wp=4 $ fans out to the flop and the flag logic
xfb1 fb fbn vdd_clk vss pfd_inv wn=1 wp=2
xfb2 fbn ckf vdd_clk vss pfd_inv wn=2 wp=4
* matches the flag logic's load on ckr
xfbload ckf fbdummy vdd_clk vss pfd_inv wn=0.65 wp=1.3

* Detector flops
xup ckr qup qupb rb vdd_clk vss pfd_flop
xdn ckf qdn qdnb rb vdd_clk vss pfd_flop

* Reset
* The outputs are taken from the flops' qb, which rises one gate after rb
* falls. The four inverters hold the later flop's qb low for about 300 ps,
* so that its pulse reaches the rail and both pump switches are fully on.
* With a 200 ps reset the later pulse was cut off before it settled, and the
* detector's gain near zero error rose to twice its value at 300 ps.
xboth qup qdn rst0 vdd_clk vss pfd_nand2
xrd1 rst0 rst1 vdd_clk vss pfd_inv wn=0.42 wp=0.84 l=0.3 $ long channel sets most of the stretch
xrd2 rst1 rst2 vdd_clk vss pfd_inv wn=0.42 wp=0.84
xrd3 rst2 rst3 vdd_clk vss pfd_inv wn=0.65 wp=1.3
xrd4 rst3 rb vdd_clk vss pfd_inv wn=2 wp=4 $ drives eight flop gates

* Pump drive
* Each output drives 10 fF of switch gate and 5 fF of wire. up rises slowly,
* so the UP dump switch stays partly on at the start of each UP pulse, and
* upb rises slowly, so the UP switch turns off late. dn falls slowly for the
* same late turn-off of DN, which sets the zero-error charge near zero.
xdrvup qupb upb up vdd_clk vss pfd_drive wn=5 wp=0.42 wnb=5 wpb=0.42 $ fast fall, slow rise
xdrvdn qdnb dnb dn vdd_clk vss pfd_drive wn=0.8 wp=4 wnb=0.42 wpb=4 $ fast rise, so the DN switches make before they break

* Exclusive part of up and dn
* Take the flag from the flops' qb, ahead of the skewed pump drive
xupsense qupb upsense vdd_clk vss pfd_inv wn=0.42 wp=0.84
xdnsense qdnb dnsense vdd_clk vss pfd_inv wn=0.42 wp=0.84
xonlyup upsense qdnb onlyupb vdd_clk vss pfd_nand2 wn=0.42 wp=0.42
xonlydn dnsense qupb onlydnb vdd_clk vss pfd_nand2 wn=0.42 wp=0.42
xexcl onlyupb onlydnb excl vdd_clk vss pfd_nand2

* Pass only an exclusive pulse longer than 200 ps
xpd1 excl pd1 vdd_clk vss pfd_inv wn=0.42 wp=0.84 $ four stages set the 200 ps window
xpd2 pd1 pd2 vdd_clk vss pfd_inv wn=0.42 wp=0.84
xpd3 pd2 pd3 vdd_clk vss pfd_inv wn=0.42 wp=0.84
xpd4 pd3 pd4 vdd_clk vss pfd_inv wn=0.42 wp=0.84
xlong excl pd4 longb vdd_clk vss pfd_nand2

* Hold the flag through the reference high phase
* The flag clears while the reference is low, after the sampling flop has
* taken it at the falling edge, so the clear is delayed by four stages.
xclr1 ckr clr1 vdd_clk vss pfd_inv wn=0.42 wp=0.84 l=0.3
xclr2 clr1 clr2 vdd_clk vss pfd_inv wn=0.42 wp=0.84 l=0.3
xclr3 clr2 clr3 vdd_clk vss pfd_inv wn=0.42 wp=0.84 l=0.3
xclr4 clr3 keep vdd_clk vss pfd_inv wn=0.42 wp=0.84 l=0.3
xflag longb flagb flag vdd_clk vss pfd_nand2
xflagb flag keep flagb vdd_clk vss pfd_nand2

* Sample the flag at the reference falling edge
xsampck ckr sampck vdd_clk vss pfd_inv
xsample flag sampck peq vdd_clk vss pfd_dff
xpe1 peq pen vdd_clk vss pfd_inv
xpe2 pen pe vdd_clk vss pfd_inv wn=1 wp=2 $ drives the controller's synchroniser

* Estimated wire loads
cwire_ckr ckr vss 3f
cwire_ckf ckf vss 3f
cwire_rb rb vss 4f
.ends pfd
