* class-ab current conveyor; a half-line unit is two nfet_01v8 of w=0.5 l=12 in series, since the kit's models
* stop at l = 20: a pmos and an nmos follower share their sources at the pin, and a replica stack
* sets their gates, so the pin stays at m while the followers hand the input on to the two half lines.
* every half-line cascode, here and in its copies, has its gate on the half line itself: a fixed cascode
* line cannot keep the units and their cascodes in saturation from q to full scale
.subckt splitter vdd vss vbn vcn vbp vcp iin hp hn

* level of the pin
xms1 nms vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.2 ua
xms2 m vcp nms vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xmr m r vss sky130_fd_pr__res_high_po_0p35 l=60 $ lifts m about 30 mv above a unit vgs
xmda r_1 r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one half-line unit at its full-scale current, so m follows hp at x = +2.5 over the corners
xmdb r r r_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment of xmd

* replica stack of the followers
xbt gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 80 na sets q
xrn gn gn m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of xxn
xrp gp gp m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of xxp
xbb gp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 80 na; no cascode, gp sits under 0.1 v at ss

* followers at the pin
xxp hp gp iin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the pin moves little between q and 5 ua
xxn gq gn iin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see xxp

* positive half line, the diode of 25 units
xmna mn_1 hp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-line unit; 25 for a gain of 0.4 onto 10 units
xmnb nmn hp mn_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment of xmn
xmnc hp hp nmn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-line cascode unit: lvt and wide, so the unit below keeps the difference of their vgs

* negative side, a cascoded pmos diode and its copy
xmp nmp gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 m=25 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 na a unit at full scale, gm/id 5.5 to 6.3 for the pmos matching constant
xmpc gq vpc nmp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode; its drain closes the diode. narrow: its vsg at q must exceed the follower's shift by its vdsat
xmf nmf gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 m=25 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy: a fold of 0.4 onto a diode of 10 units would double the nmos ratio error and slow hn
xmfc hn vpc nmf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode, as xmpc

* negative half line, the diode of 25 units
xhna hn_1 hn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-line unit, as xmn
xhnb nhn hn hn_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment of xhn
xhnc hn hn nhn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmnc

* cascode gate of the pmos diode, a follower's vgs below gq, so that it follows the diode from q to full scale
xvf vdd gq vpc vpc sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ deep n-well, body on its source; wide and short for a shift of about 0.17 v hot
xvn1 vpc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 80 na, a low density for xvf; no cascode, vpc falls to 0.3 v at ss

* estimated wire loads
cw1 iin vss 10f
cw2 hp vss 10f
cw3 hn vss 10f
cw6 gq vss 10f
cw9 m vss 10f
cw10 gn vss 2f
cw11 gp vss 2f
cw12 nmn vss 2f
cw13 nmp vss 2f
cw14 nmf vss 2f
cw15 nhn vss 2f
cw16 vpc vss 2f
cw17 r vss 2f
cw18 nms vss 2f
.ends splitter
