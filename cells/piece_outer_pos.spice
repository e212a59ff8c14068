.subckt piece_outer_pos vdd vss vbn vcn vbp vcp gin gic out

* ix = centring - copy enters the squarer
xic1 nc gin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=24 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 of the input, 24 input units
xic2 s gic nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit
xce1 nce vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=97 mult=97 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3.88 ua = 2.4 ua + 0.8 ua m, m = +1.85
xce2 s vcp nce vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=97 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

xsq vdd vss vbp vcp s g d4 squarer
xp4 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i4 diode, holds d4 near g so that m4 sees the vds of m2

* i3 + i4 - 0.72 ua into the square diode
xp4c n4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i4 copy
xn4d n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i4 as nmos, sized as m3
xn4c1 n4x n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i4 copy
xn4c2 sq g n4x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on g, sized as m4, so its source sits at vgs3
xn3c1 n3x s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i3 copy, sized as m3
xn3c2 sq g n3x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on g, sized as m4, so its source sits at vgs4
xso1 nso vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=18 mult=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.72 ua: 2 ib less 0.08 ua that keeps the diode on
xso2 sq vcp nso vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xsqd nsd sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ square diode, 8 units
xsqdc sq vcp nsd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide cascode: the diode keeps the vsd of a unit

* coefficient mirrors
xsqo nsqo sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a term, 5/8 of the square
xsqoc out vcp nsqo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode as in the diode: the piece node sits near 0.5 v
xbc1 nb gin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ b term, 7/60 of the input
xbc2 out gic nb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit
xk1 nk vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=95 mult=95 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ c term, 3.8 ua sunk
xk2 out vcn nk vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=95 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xh1 nh1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a unit: 2 static units in series
xh2 nh2 vbn nh1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xhc out vcn nh2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* estimated wire loads
cw1 s vss 2f
cw2 g vss 2f
cw3 d4 vss 2f
cw4 sq vss 2f
cw10 nsd vss 2f
cw11 nsqo vss 2f
cw5 n4 vss 2f
cw6 nc vss 2f
cw7 out vss 10f
cw8 gin vss 10f
cw9 gic vss 10f
.ends piece_outer_pos
