.subckt pair vdd vss a b
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xm2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy
r1 a vdd 1meg
.ends pair
.subckt top vdd vss a1 b1 a2 b2
x1 vdd vss a1 b1 pair
x2 vdd vss a2 b2 pair
xp b1 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends top
