* current comparator: controller copy c (sink) against a 0.6 ua threshold, switching at 0.608 ua rising and 0.6 ua falling;
* its outputs swing from ground to the steering rail vhi
.subckt segment_cmp vdd vss vbn vbp vcp vhi c q qb

* threshold 0.6 ua
xt1 nt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.6 ua, 15 static units
xt2 c vcp nt vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* hysteresis: 8 na more while q is low (a low)
xh1 nh1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five static units in series, 8 na
xh2 nh2 vbp nh1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh3 nh3 vbp nh2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh4 nh4 vbp nh3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh5 nh5 vbp nh4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xhs c a nh5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size; driven from a, which swings the full supply

* decision
xi1p a c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gate limits the crowbar current on a slow input
xi1n a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xi1p
xi2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2n b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xi2p

* cross-coupled nand pair on the steering rail. an output rises through a resistor in about 0.15 us and
* falls on a starved pull-down; each nand sees the other output through a delay longer than that rise, so
* both outputs are at the rail while the steering pairs hand over and the piece nodes hardly move.
* slow edges also keep the gate-drain charge of the steering pairs out of the summing node.
xq1p qr b vhi vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q = nand(b, qbd); lvt in a well on the rail, which is only about 1.2 v
xq2p qr qbd vhi vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see xq1p
xrq qr q vss sky130_fd_pr__res_high_po_0p35 l=1200 $ 1.2 mohm into about 35 ff of steering gates: 40 ns
xq3n q vst nq1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 80 na: a fall of about 0.5 us; on top, so the stack below cannot share charge with q
xq1n nq1 b nq2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small: the starving source sets the edge
xq2n nq2 qbd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1n
xb1p qbr a vhi vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb = nand(a, qd)
xb2p qbr qd vhi vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see xq1p
xrb qbr qb vss sky130_fd_pr__res_high_po_0p35 l=1200 $ see xrq
xb3n qb vst nb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq3n
xb1n nb1 a nb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1n
xb2n nb2 qd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1n

* starving bias of its own, so that the edges kick no shared bias line
xsb1 nsb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 80 na, 2 static units
xsb2 vst vcp nsb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xsd vst vst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sized as the starving devices
xcst vst vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf absorbs the kicks of the starving gates

* feedback delays of about 0.1 us on a rising output: starved first inverter, plain second
xdq1p qx q vhi vhi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdq1s qx vst nqx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 80 na into about 12 ff
xdq1n nqx q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdq2p qd qx vhi vhi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdq2n qd qx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdb1p qbx qb vhi vhi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq1p
xdb1s qbx vst nqbx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq1s
xdb1n nqbx qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq1n
xdb2p qbd qbx vhi vhi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq2p
xdb2n qbd qbx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq2n

* estimated wire loads
cw1 c vss 10f
cw2 q vss 10f
cw3 qb vss 10f
cw5 a vss 2f
cw6 b vss 2f
cw4 nt vss 2f
cw7 nq1 vss 2f
cw8 nb1 vss 2f
cw9 qx vss 10f
cw10 qd vss 2f
cw11 qbx vss 10f
cw12 qbd vss 2f
cw13 qr vss 2f
cw15 vst vss 2f
cw16 nsb vss 2f
cw14 qbr vss 2f
.ends segment_cmp
