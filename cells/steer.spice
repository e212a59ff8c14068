* two-level tree of nmos current-steering pairs: the comparators at -1.2 and +1.2 choose inner or outer, the one
* at 0 chooses the side; p0 outer negative, p1 inner negative, p2 inner positive, p3 outer positive
.subckt steer vdd vss vbp ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump base base_mid

* each pair shares its source, so its two shares always add up to one. every switch is the same lvt device;
* the comparator at 0 stands its output stacks on base_mid, so the upper gates sit higher by the lift and
* the lower switches keep that much vds whatever the corner and the current

* negative side
xa0 nl qlb p0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short for little load on the comparators, wide enough for about 0.1 v of vdsat at 10 ua
xb0 ndl ql p0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xa1 nl ql p1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xb1 ndl qlb p1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xal sum qmb nl vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xbl dump qm nl vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xcl dump vh ndl vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds ndl at the level of nl, so both halves of a pair see one vds

* positive side
xa2 nr qhb p2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xb2 ndr qh p2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xa3 nr qh p3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xb3 ndr qhb p3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xar sum qm nr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xbr dump qmb nr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xa0
xcr dump vh ndr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xcl

* gate level of the dump cascodes: half a comparator output stack on base_mid, the high level of qm
xhs vh vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.12 ua, half of a comparator load
xhd vh vh rh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one finger of the comparator diode
xhr rh base_mid vss sky130_fd_pr__res_high_po_0p35 l=2200 $ twice the comparator resistor

* levels under the comparator output stacks: 0.96 ua in all, 0.4 ua of it from base_mid
xbase base vss vss sky130_fd_pr__res_high_po_0p35 l=320 $ 320 kohm: base near 0.31 v, so a high level puts the piece nodes near 0.5 v
xlift base_mid base vss sky130_fd_pr__res_high_po_0p35 l=600 $ 600 kohm: the upper gates 0.24 v above the lower ones, which leaves the lower switches their vds while the upper gates pass their common level
.ends steer
