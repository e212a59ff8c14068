* two-level tree of nmos current-steering pairs: the comparators at -1.2 and +1.2 choose inner or outer, the one
* at 0 chooses the side; p0 outer negative, p1 inner negative, p2 inner positive, p3 outer positive
.subckt steer vdd vss vbp vcp ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump

* each pair shares its source, so its two shares always add up to one whatever the gate waveforms. the gates
* rise to two standard diode drops and 0.2 v. the lower pairs are narrow standard devices and the upper ones wide lvt,
* so the upper sources sit about 0.2 v above the piece nodes and every pair stays saturated

* negative side
xa0 nl qlb p0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt and narrow: a vgs 0.2 v above the upper pairs keeps both saturated
xb0 ndl ql p0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xa1 nl ql p1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xb1 ndl qlb p1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xal sum qmb nl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 0.35 v of vds at 5 ua
xbl dump qm nl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xal
xcl dump vh ndl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds ndl at the level of nl, so both halves of a pair see one vds

* positive side
xa2 nr qhb p2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xb2 ndr qh p2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xa3 nr qh p3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xb3 ndr qhb p3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa0
xar sum qm nr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xal
xbr dump qmb nr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xal
xcr dump vh ndr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xcl

* gate level for the dump cascodes, a copy of a comparator output stack
xrs1 vh vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 160 na as in segment_cmp
xr2 vh nr2 vss sky130_fd_pr__res_high_po_0p35 l=1250 $ as in segment_cmp
xd2 nr2 nr2 nd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in segment_cmp
xd1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in segment_cmp
xch vh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf against the kicks of the cascode sources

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
cw9 vh vss 10f
cw11 nd1 vss 2f
cw15 nr2 vss 2f
.ends steer
