* up-down translinear squarer of the halves: sqrt(i3) + sqrt(i4) = 2 sqrt(ib) in strong inversion, so with ix
* entering s, i3 - i4 = ix and i3 + i4 = 2 ib + ix^2 / (8 ib)
.subckt half_squarer vss vcn s g d4

* translinear quad in deep n-well, bodies on sources
* the kit's models stop at l = 20 um, so each device of l = 32 is two segments of 16 in series, both with
* their body on the source of the pair
xm1a m1_1 m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 fingers of 0.42/32: 215 um2 for a loop offset near 0.2% of 2 ua
xm1b n1 m m1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment of xm1
xm2a m2_1 g m m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xm1
xm2b g g m2_1 m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment of xm2
xm3a m3_1 s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xm1; the i3 copies are whole fingers of it
xm3b n3 s m3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment of xm3
xm4a m4_1 g s s sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xm1
xm4b d4 g m4_1 s sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment of xm4

* diode cascodes
* m1 and m3 are cascoded from vcn so that m3 sits at the drain voltage of its copies
xm1c m vcn n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one per four fingers, as the copy cascodes
xm3c s vcn n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one per four fingers, as the copy cascodes

* estimated wire loads
cw1 s vss 10f
cw2 g vss 2f
cw3 d4 vss 2f
cw4 m vss 2f
cw5 n1 vss 2f
cw6 n3 vss 2f
.ends half_squarer
