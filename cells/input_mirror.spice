* cascoded nmos input mirror of 60 unit devices; a follower drives the gate line so the copies load it, not the pin
* the controller copies carry the threshold shifts, so every segment_cmp compares against 0.6 ua
.subckt input_mirror vdd vss vbn vcn vbp vcp iin gf gin gic clo cmid chi

* standing 6 ua, 150 pmos units
xps1 ns vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=150 mult=150 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static unit, 40 na each
xps2 iin vcp ns vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=150 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* input device, 60 units
xmi nd gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=60 mult=60 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit; 60 so that 0.4, 0.1, 0.7 and 0.117 are whole counts. nfet_01v8 of 1/1: its threshold spreads 4.5 mv a unit (3.36 mv um times the kit's width factor of 1.35; 1.71 at w = 0.5), against 7.7 mv for an lvt unit of 0.5/1. every unit on gin is this one
xmc iin gic nd vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=60 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit, holds vds of xmi equal to the copies

* input compensation: the pin is the dominant pole of the follower loop, so it is made slow enough that the
* gate-line pole lies well above the loop's crossing at x = +2.5, where the input device has its most gm
xcc iin vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pf with the 1 pf of the source: 60 degrees at 11 ua

* gate-line follower
xmf vdd iin gf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low vgs, which keeps the pin under the standing source
xfb1 nf vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=80 mult=80 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3.2 ua: the gate-line pole stays above the loop crossing at x = +2.5
xfb2 gf vcn nf vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=80 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* cascode gate line
xgb1 ng vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 ua
xgb2 gic vcp ng vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xgd gic gic vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow diode: gic about 0.22 v above a cascode vgs; at l = 4 the b copy cascodes of the concave pieces kept 48 mv at x = +1.2, ff on 1.62 v; l = 3 gives them 86 mv and leaves the units at least 0.11 v at each corner and crossing of the headroom bench

* controller copies, 6 units each
xcl1 nl gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
xcl2 clo gic nl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit
xcm1 nm gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
xcm2 cmid gic nm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit
xch1 nh gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
xch2 chi gic nh vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input cascode unit

* threshold shifts of 0.24 ua, 6 static units
xol1 nol vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sinks 0.24 ua, moves clo to x = -1.2
xol2 clo vcn nol vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xoh1 noh vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sources 0.24 ua, moves chi to x = +1.2
xoh2 chi vcp noh vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* estimated wire loads
cw1 iin vss 10f
cw2 gin vss 10f
cw3 gic vss 10f
cw4 clo vss 10f
cw5 cmid vss 10f
cw6 chi vss 10f
cw7 nd vss 2f
cw8 ns vss 2f
cw9 nf vss 2f
.ends input_mirror
