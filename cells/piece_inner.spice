.subckt piece_inner vdd vss vsn vsnc vsp vspc vcn vcp h hc out

* units longer than the kit's models allow (20 um) are series segments of one gate

* squarer input, ix = centring - copy
xic1a ic1_1 h vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 half-line units, kx = 0.96 ua per unit of u
xic1b nic h ic1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=12 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xic1
xic2 s hc nic vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-line cascode unit
xce1a ce1_1 vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kx m = 0.72 ua at m = 0.75, 12 static units
xce1b nce vsp ce1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xce1
xce2 s vspc nce vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit

* squarer and its bias
xib1a ib1_1 vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=17.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ib = 0.345 ua: the quad sits in moderate inversion, where ib of the square law (0.271 ua for a = 3/2) gave a square term 1.2 to 1.3 times too large
xib1b nib vsp ib1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=17.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xib1
xib2 g vspc nib vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit
xsq vss vcn s g d4 half_squarer

* i4 diode
* the diode's gate is a follower's vgs below its drain. a plain standard-vt diode leaves d4 under s at ss,
* and an lvt one leaves its cascode no room hot. without the series rc on d4 the loop through the
* follower rings, because the gate line's pole lies under its crossing
xp4 n4 pg4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four i4 units
xp4c d4 vspc n4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascoded as its copies, so both see one vsd
xf4 vdd d4 pg4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift of about 0.5 v: more leaves the diode and its cascode too little room, less leaves m4 too little
xf4ba f4b_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one static unit, 0.18 ua; no cascode, pg4 falls to 0.33 v at ss
xf4bb f4b_2 vsn f4b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xf4b
xf4bc pg4 vsn f4b_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xf4b
xz4 d4 z4 vss sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kohm: its zero with xc4 sits near the pole of the follower and the gate line
xc4 z4 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf: the loop through the follower crosses below the pole of the gate line

* a term: 3/2 of i3 + i4 sourced into out, i3 folded
xa4 na4 pg4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i4 copy, 6 units of the diode's 4
xa4c out vspc na4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xa3a a3_1 s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=24 mult=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ i3 copy, 24 fingers of the 16 of m3
xa3b na3 s a3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=24 mult=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment of xa3
xa3c f3 vcn na3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one per four fingers, as in the quad
xf3 nf3 pf3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold diode, six i4 units
xf3c f3 vspc nf3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xff3 vdd f3 pf3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xf4: f3 at a plain diode's level leaves the i3 copy no room at ss
xff3ba ff3b_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xf4b
xff3bb ff3b_2 vsn ff3b_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xff3b
xff3bc pf3 vsn ff3b_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xff3b
xz3 f3 z3 vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm: 600 kohm left the fold loop 40 degrees at ss with the half near u = 0
xc3 z3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xc4
xb3 nb3 pf3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folded i3 copy, 1:1
xb3c out vspc nb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

* reference squarer at ix = 0
* i3 = i4 = ib there, so the 2 a i3r that it sinks takes the 2 a ib of the square term away at every corner
xrb1a rb1_1 vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=17.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ib, as xib1
xrb1b nrb vsp rb1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=17.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xrb1
xrb2 gr vspc nrb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit
xsr vss vcn sr gr d4r half_squarer
xr4 n4r pg4r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp4, so that d4r sits where d4 sits at ix = 0
xr4c d4r vspc n4r vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp4c
xfr vdd d4r pg4r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xf4
xfrba frb_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xf4b
xfrbb frb_2 vsn frb_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xfrb
xfrbc pg4r vsn frb_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xfrb
xzr d4r zr vss sky130_fd_pr__res_high_po_0p35 l=200 $ as xz4, for the smaller gate line of four units
xcr zr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xc4
xra3a ra3_1 sr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=48 mult=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 a i3r sunk, 48 fingers
xra3b nra3 sr ra3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=48 mult=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment of xra3
xra3c out vcn nra3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one per four fingers

* b term, 1.2 ua per unit of u
xbc1a bc1_1 h vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 m=15 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 half-line units: slope 0.600 for the fitted 0.599
xbc1b nb h bc1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=12 m=15 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xbc1
xbc2 out hc nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-line cascode unit

* constant, 0.359 ua sunk
xk1a k1_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16.067 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two static units, shortened so that the value at u = 0 sits just above zero: below it the piece would source, which the steering switch cannot pass
xk1b k1_2 vsn k1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16.067 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xk1
xk1c nk vsn k1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16.067 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xk1
xk2 out vsnc nk vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit

* estimated wire loads
cw1 out vss 10f
cw2 h vss 10f
cw3 hc vss 10f
cw4 pg4 vss 2f
cw5 pf3 vss 2f
cw6 f3 vss 2f
cw7 pg4r vss 2f
cw8 nic vss 2f
cw9 nce vss 2f
cw10 nb vss 2f
cw11 nk vss 2f
.ends piece_inner
