.subckt piece_inner_pos vdd vss vbn vcn vbp vcp gin gic out

* squarer input, ix = centring - copy
xic1 nc gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 of the input, 24 input units
xic2 s gic nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit
xce1 nce vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=7.985 m=72 mult=72 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.886 ua = 2.4 ua + 0.8 ua m, m = 0.607: the square term tilts up by 0.0046 of 2 ua per unit of x about the centre, which lowers the piece at x = 0 and leaves it at x = +1.2
xce2 s vcp nce vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=72 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* squarer and its bias
xib1 nib vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=7 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ib = 0.192 ua: five units lengthened so that the a copies give the fitted a
xib2 g vcp nib vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xsq vss vcn s g d4 squarer
xp4 n4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i4 diode, two units of 1/4: wide enough that d4 leaves m4 saturated at 2.5 ib, ss -20 c, and long for matching (pfet lvt has twice the avt of nfet)
xp4c d4 vcp n4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascoded as its copies, so both see one vsd

* a term: 3/2 of i3 + i4 sourced into out, i3 folded
xa4 na4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i4 copy, 3 units of the diode's 2
xa4c out vcp na4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode from the bias line
xa3 na3 s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ i3 copy, 3 fingers of the 4 of m3
xa3c f3 vcn na3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode from the bias line
xf3 nf3 f3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold diode in the units of the i4 diode: at 0.8 ua, ss -20 c, 0.5/4 units left both fold devices 0.14 v in triode
xf3c f3 vcp nf3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its cascode, wide and short so that its vsg leaves the diode its vsd: l=1 left the diode 44 mv in triode at x = +1.2, ff on 1.62 v
xb3 nb3 f3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ folded i3 copy, 1:1
xb3c out vcp nb3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode from the bias line, as xf3c so that both see one vsd


* reference squarer at ix = 0: i3 = i4 there, so 2 a i4 of it takes the constant 2 a ib of the square term
* away again, and with it the part of that constant that moves with corner and supply
xrb1 nrb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=7 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ib, as xib1
xrb2 gr vcp nrb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xsr vss vcn sr gr d4r squarer
xr4 n4r d4r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp4
xr4c d4r vcp n4r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp4c
xra3 nra3 sr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=12 mult=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 a i3r sunk: twice the fingers of an i3 copy
xra3c out vcn nra3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode from the bias line

* b term
xbc1 nb gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=41 mult=41 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 41/60 of the input, at the input unit's own length; the concave square path adds 0.014 of slope
xbc2 out gic nb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=41 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit

* c term, 0.847 ua sourced
xk1 nk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=7.93 m=21 mult=21 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 21 static units, lengthened to give 0.847 ua: with the centre, the piece meets the inner negative one at x = 0 midway in their gap's drift over the corners, supply and temperature ends included
xk2 out vcp nk vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=21 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

.ends piece_inner_pos
