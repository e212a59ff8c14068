* up-down translinear squarer: vgs1 + vgs2 = vgs3 + vgs4, so sqrt(i3) + sqrt(i4) = 2 sqrt(ib) in strong inversion
* ix enters s, i3 - i4 = ix, and i3 + i4 = 2 ib + ix^2 / (8 ib); the bias ib enters g from the piece
.subckt squarer vss vcn s g d4

* translinear quad, each device in deep n-well with its body on its source
xm1 n1 m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four fingers of 0.42/16: vgs about 0.64 v at 0.2 ua, ss -20 c, so two vgs and the cascoded bias fit 1.62 v; long for low output conductance
xm2 g g m m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as m1
xm3 n3 s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as m1; the i3 copies are its fingers
xm4 d4 g s s sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as m1

* the diodes m1 and m3 are cascoded from the bias line, so m3 sees the drain voltage of its copies. the
* output conductance of these devices is about 9%/v, which gave the i3 copies 4% too little without it
xm1c m vcn n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the copy cascodes, at the density of m1
xm3c s vcn n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the copy cascodes, at the density of m3
.ends squarer
