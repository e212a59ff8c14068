* differential-pair current comparator: the controller copy sunk from c and a 0.6 ua threshold meet in two
* matched pmos diodes, whose voltages drive an nmos pair. q is high when the copy exceeds the threshold
.subckt segment_cmp vdd vss vbn vcn vbp c q qb base

* threshold 0.6 ua
xt1 nt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 15 static units
xt2 t vcn nt vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* current to voltage
xdc c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=8: four times the area of l=2 and gm/id 9.3 for 14.3 at ss, so the diodes' offset turns into a third of the current; vsg 0.83 v at ss (0.9 v at 1.1 ua) still leaves the pair and its tail their room
xdt t t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xdc

* first stage
xm1 d1 c s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair: 16 um2 for 1.9 mv of offset, lvt for the headroom under the diodes
xm2 o1 t s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see xm1
xs1 s1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.16 ua; no cascode, which would leave the pair no room at ss
xl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror load, narrow and long: gm/id 7 for 11 and 3.4 um2, so its offset reaches the pair's gates as 2.3 mv, not 5.6; its pole stays near 60 ns
xl2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ see xl1

* second stage: o1 against the diode of the mirror, which is where o1 sits at balance. the pair's currents are
* mirrored onto the outputs, because its own level follows vdd and the outputs' follow ground
xm3 e3 o1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pair
xm4 e4 d1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see xm3
xs2 s2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.2 ua
xe3 e3 e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short: little gate load, and a fast mirror pole
xe4 e4 e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xe3
xmq q e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of xe4 into q
xmb qb e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of xe3 into qb

* output levels: a stack of a diode and a resistor on base, fed with 0.24 ua when high and 0.04 ua when low.
* the diode copies a lower steering switch at 3.4 ua and sits on the same source voltage, so a high output
* puts the piece nodes at the top of the resistor, whatever the corner
xqs q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one static unit keeps the low level defined
xqd q q rq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two fingers: the density of a steering switch at 3.4 ua
xqr rq base vss sky130_fd_pr__res_high_po_0p35 l=1100 $ 1.1 mohm: 0.26 v over base when high, 0.04 v when low
xbs qb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xqs
xbd qb qb rb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xqd
xbr rb base vss sky130_fd_pr__res_high_po_0p35 l=1100 $ see xqr
.ends segment_cmp
