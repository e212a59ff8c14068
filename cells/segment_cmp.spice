* current comparator: controller copy c (sink) against a 0.6 ua threshold, switching at 0.608 ua rising and 0.6 ua falling
.subckt segment_cmp vdd vss vbp vcp c q qb

* threshold 0.6 ua
xt1 nt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.6 ua, 15 static units
xt2 c vcp nt vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* hysteresis: 8 na more while q is low
xh1 nh1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five static units in series, 8 na
xh2 nh2 vbp nh1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh3 nh3 vbp nh2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh4 nh4 vbp nh3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh5 nh5 vbp nh4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xhs c q nh5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size

* decision
xi1p a c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gate limits the crowbar current on a slow input
xi1n a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xi1p
xi2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2n b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xi2p

* cross-coupled nor pair: q and qb are both low while they change, so the pmos steering switches
* make before they break and no piece is ever cut off
xq1p nq b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ q = nor(b, qb); long gates give the switches edges of about 0.1 us, so the piece nodes move slowly
xq2p q qb nq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1p
xq1n q b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1p
xq2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1p
xb1p nb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ qb = nor(a, q)
xb2p qb q nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xb1p
xb1n qb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xb1p
xb2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xb1p

* estimated wire loads
cw1 c vss 10f
cw2 q vss 10f
cw3 qb vss 10f
cw5 a vss 2f
cw6 b vss 2f
cw4 nt vss 2f
.ends segment_cmp
