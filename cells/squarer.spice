* up-down translinear squarer: vgs1 + vgs2 = vgs3 + vgs4, so sqrt(i3) + sqrt(i4) = 2 sqrt(ib) near square law
* ix enters node s; i3 - i4 = ix by kirchhoff, i3 + i4 - 2 ib is the square
.subckt squarer vdd vss vbp vcp s g d4

* bias ib = 0.4 im
xpb pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 static units
xpc g vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* translinear quad, each device in deep n-well with its body on its source
xm1 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w/l 1/4: vgs 0.60 v at ss -20 c keeps the stack in 1.62 v
xm2 g g m m sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as m1
xm3 s s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as m1
xm4 d4 g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as m1

.ends squarer
