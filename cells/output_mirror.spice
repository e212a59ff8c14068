* low-voltage cascoded pmos mirror from the summing node to iout; a matched diode takes the dumped pieces
.subckt output_mirror vdd vss vbn vcn sum dump iout

* summing diode and its copy
xd1 nd sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 to 5 ua; vsg 0.9 v at ss -20 c
xd2 sum vco nd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and long: low vsg, and 2 mv of dibl between the two drains
xo1 no sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xd1
xo2 iout vco no vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xd2, so both see one vds

* dump diode at the voltage of the summing node
xdd dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three of xd1: the dump carries about three times the sum

* cascode gate
xcb1 nc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 static units: 1 ua for the cascode gate diode
xcb2 vco vcn nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascodes, one per static unit
xcd vco vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long narrow diode leaves about 0.35 v across xd1 and xo1

* estimated wire loads
cw1 sum vss 10f
cw2 dump vss 10f
cw3 iout vss 10f
cw4 nd vss 2f
cw5 no vss 2f
cw6 vco vss 2f
.ends output_mirror
