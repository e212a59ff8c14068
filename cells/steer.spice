* two-level steering tree of pmos switch pairs: the comparators at -1.2 and +1.2 choose inner or outer, the one
* at 0 chooses the side; a switch conducts while its gate is low
* p0 outer negative, p1 inner negative, p2 inner positive, p3 outer positive
.subckt steer vdd vss ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump

* negative side
xa0 p0 ql nl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: conducts with its source near 0.75 v at ss
xb0 p0 qlb dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xa1 p1 qlb nl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xb1 p1 ql dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xal nl qm sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xbl nl qmb dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0

* positive side
xa2 p2 qh nr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xb2 p2 qhb dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xa3 p3 qhb nr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xb3 p3 qh dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xar nr qmb sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0
xbr nr qm dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa0

* estimated wire loads
cw1 nl vss 2f
cw2 nr vss 2f
cw3 sum vss 10f
cw4 dump vss 10f
cw5 p0 vss 10f
cw6 p1 vss 10f
cw7 p2 vss 10f
cw8 p3 vss 10f
.ends steer
