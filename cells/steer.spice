* two-level tree of nmos current-steering pairs: the comparators at -1.2 and +1.2 choose inner or outer, the one
* at 0 chooses the side; p0 outer negative, p1 inner negative, p2 inner positive, p3 outer positive
.subckt steer vdd vss vbp vcp ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump vgl vgu

* each pair shares its source, so its two shares always add up to one whatever the gate waveforms.
* the gates swing only to vgl (lower pairs) or vgu (upper pairs), which keeps every pair saturated and
* holds the piece nodes one vgs below the gate high level.

* negative side
xa0 nl qlb p0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 v vds at 5 ua keeps it saturated
xb0 ndl ql p0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xa1 nl ql p1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xb1 ndl qlb p1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xal sum qmb nl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xbl dump qm nl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xcl dump vgu ndl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds ndl at the level of nl, so both halves of a pair see one vds

* positive side
xa2 nr qhb p2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xb2 ndr qh p2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xa3 nr qh p3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xb3 ndr qhb p3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xar sum qm nr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xbr dump qmb nr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xa0
xcr dump vgu ndr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xcl

* gate rails: vgl is two nmos vgs, so the piece nodes sit one vgs above ground; vgu is 0.15 v higher
xrs1 nrs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=12 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.48 ua, 12 static units
xrs2 vgu vcp nrs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xru vgu vgl vss sky130_fd_pr__res_high_po_0p35 l=312 $ 312 kohm, 0.15 v between the rails for the upper pairs' vds
xd2 vgl vgl nd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ current density of a steering device at 5 ua
xd1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xd2
xcgl vgl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf holds the rail while a latch charges its gates
xcgu vgu vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcgl

* estimated wire loads
cw1 nl vss 2f
cw2 nr vss 2f
cw13 ndl vss 2f
cw14 ndr vss 2f
cw3 sum vss 10f
cw4 dump vss 10f
cw5 p0 vss 10f
cw6 p1 vss 10f
cw7 p2 vss 10f
cw8 p3 vss 10f
cw9 vgl vss 10f
cw10 vgu vss 10f
cw11 nd1 vss 2f
cw12 nrs vss 2f
.ends steer
