* pmos copy of the summing node to iout; an nmos follower drives the shared gate line, so the summing node
* sits a follower vgs above it and the steering tree keeps its headroom at 1.62 v
.subckt output_mirror vdd vss vbn vcn sum dump gpf gp iout

* summing device and its copy, standard vt for their smaller matching constant
xd1 sum gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers of 5/10: 200 um2 a device, long for a low output conductance without a cascode
xo1 iout gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 copy of xd1

* gate-line follower; the pin sum is its gate, gpf its source, joined to gp in the top
xf gpf sum vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low vgs: sum sits about 0.45 v above the gate line
xfb1 nf vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=38 mult=38 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.5 ua: the line falls at this current on a step up
xfb2 gpf vcn nf vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=38 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* the summing node is the dominant pole of the follower loop, as the input pin is in input_mirror
xcc sum vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf: 45 degrees of margin needs the loop crossing below 1.5 mhz at x = +2.5

* dump diode near the voltage of the summing node
xdd dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide lvt: the dump carries about three times the sum and sits near it

* estimated wire loads
cw1 sum vss 10f
cw2 dump vss 10f
cw3 iout vss 10f
cw4 gp vss 10f
cw5 nf vss 2f
.ends output_mirror
